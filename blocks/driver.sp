* ----------------------------------------------------------------------------
* driver.sp   tristate bottom-plate driver from vref
* ----------------------------------------------------------------------------

.subckt driver in en en_b bot vref vss

* One size serves every plate. At ss_cold a 4-unit segment settles to
* vref/10240 in 83 ns rising and 32 ns falling from the logic edge
* (tables/delay_driver.csv), far inside the 625 ns half clock period, so a
* per-plate size would only save gate area. PMOS gates swing to vdd
* above vref, which holds them hard off. Disabled, the driver draws under
* 11 pA from a plate anywhere in 0 to 1.2 V at ff, 1.9 V, 85 C.

* ----------------------------------------------------------------------------
* pull-up to vref
* ----------------------------------------------------------------------------

* twice the NMOS width, as |Vgs| is only vref
xp_switch  pmid  en_b  vref  vref  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+          ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xp_drive   bot   in    pmid  vref  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+          ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* ----------------------------------------------------------------------------
* pull-down to vss
* ----------------------------------------------------------------------------

* minimum width
xn_drive   bot   in    nmid  vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+          ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xn_switch  nmid  en    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+          ad=0.1218  as=0.1218  pd=1.42  ps=1.42

.ends driver
