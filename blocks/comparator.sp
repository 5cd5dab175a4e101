* ----------------------------------------------------------------------------
* comparator.sp   StrongARM comparator with NAND SR latch
* ----------------------------------------------------------------------------

.subckt comparator inp inm clk outp outn vdd vss

* clk high evaluates, clk low precharges every inner node to vdd, the tail
* included. inp above inm pulls latch_p low and sets outp.

* ----------------------------------------------------------------------------
* input isolation
* ----------------------------------------------------------------------------
* When clk rises, the tail falls and kicks both gates through Cgs. Tied
* straight to the array, the kick on T was shared with bottom plates behind
* driver resistance, so its size at the decision followed the code and moved
* the threshold by 8 mV over the range. Each gate now sits on its own 0.46 pF
* behind 40 kOhm, so both sides see the same kick during the decision. The
* 18 ns time constant settles within a half clock period. The kT/C of the two
* capacitors (0.12 mV rms at tt) is about half the estimated noise.
xiso_rp inp     gate_p  vss  sky130_fd_pr__res_high_po_0p35  l=44
xiso_rn inm     gate_n  vss  sky130_fd_pr__res_high_po_0p35  l=44
xiso_cp gate_p  vss          sky130_fd_pr__cap_mim_m3_1      w=15  l=15
xiso_cn gate_n  vss          sky130_fd_pr__cap_mim_m3_1      w=15  l=15

* ----------------------------------------------------------------------------
* input pair
* ----------------------------------------------------------------------------
* 12 um2 of gate per device for a trip point sigma of 2.4 mV over 30 tt
* mismatch samples, so that four sigma fits the calibration ramp's 10 mV
* over-range (3 um2 gave about 3.6 mV). 10 uA per side is 0.44 uA/um, near
* gm/ID = 20 (tables/gmid_nfet_01v8.csv, L = 0.5 um), for low noise.
xin_p   int_p   gate_p  tail  vss  sky130_fd_pr__nfet_01v8  w=24    l=0.5   nf=4
+       ad=3.48    as=5.22    pd=13.16 ps=19.74
xin_n   int_n   gate_n  tail  vss  sky130_fd_pr__nfet_01v8  w=24    l=0.5   nf=4
+       ad=3.48    as=5.22    pd=13.16 ps=19.74

* tail
* Long, so that it sets the 21 uA of a decision and the pair sits in weak
* inversion. A decision at 0.45 mV still takes only 17 ns at ss_cold
* (tables/delay_comparator.csv).
xtail   tail    clk   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* tail precharge
* A floating tail recharged through the pair while clk was low, to 0.53 V
* after 625 ns and 0.69 V after a long precharge, and the charge it drew
* from the gates came out of the floating T but not out of vcm, so later
* decisions of a conversion tripped lower than the first. Pulled to vdd,
* the tail starts every decision from one state.
xpre_t  tail    clk   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* integration capacitors
* The pair's noise averages over the time it takes to pull these nodes down
* to the latch's threshold. 76 fF each makes that 5.2 ns at ff_hot, which
* holds the estimated noise there to 0.20 LSB rms with the network's.
* Simulation hazard: the slow ramp lets the time step grow before the latch
* regenerates, and at ngspice's default reltol the long gear steps can hold
* the latch at its balanced point (21 uA) for a whole clock phase. Benches
* that decide sub-mV inputs need reltol=1e-4 or tighter.
xint_cp int_p   vss          sky130_fd_pr__cap_mim_m3_1      w=6   l=6
xint_cn int_n   vss          sky130_fd_pr__cap_mim_m3_1      w=6   l=6

* ----------------------------------------------------------------------------
* cross-coupled latch
* ----------------------------------------------------------------------------
* Near-minimum devices keep the precharged capacitance, and so the energy of
* a decision, small.
xlat_np latch_p latch_n int_p vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29    as=0.29    pd=2.58  ps=2.58
xlat_nn latch_n latch_p int_n vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29    as=0.29    pd=2.58  ps=2.58
xlat_pp latch_p latch_n vdd   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29    as=0.29    pd=2.58  ps=2.58
xlat_pn latch_n latch_p vdd   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  nf=1
+       ad=0.29    as=0.29    pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* precharge
* ----------------------------------------------------------------------------
* The integration nodes are precharged too, so that no charge from the last
* decision is left to set the next one.
xpre_p  latch_p clk   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xpre_n  latch_n clk   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xpre_ip int_p   clk   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xpre_in int_n   clk   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* latch buffers
* ----------------------------------------------------------------------------
* A NAND input loads its latch node by an amount that depends on the stored
* state, which moved the trip point by millivolts from one decision to the
* next. The first inverters see the same state on both sides, as both latch
* nodes are precharged high.
xbp1_p  buf_p   latch_p vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbp1_n  buf_p   latch_p vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbp2_p  set_b   buf_p   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbp2_n  set_b   buf_p   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbn1_p  buf_n   latch_n vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbn1_n  buf_n   latch_n vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbn2_p  reset_b buf_n   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbn2_n  reset_b buf_n   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* Two NAND gates hold the decision while the StrongARM precharges. Both
* inputs high leaves the state alone.

* outp = nand(set_b, outn)
xsp_a   outp    set_b   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xsp_b   outp    outn    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xsn_a   outp    set_b   sr_p  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xsn_b   sr_p    outn    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* outn = nand(reset_b, outp)
xrp_a   outn    reset_b vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xrp_b   outn    outp    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xrn_a   outn    reset_b sr_n  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xrn_b   sr_n    outp    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* wire loads, estimated
* ----------------------------------------------------------------------------
cw_int_p   int_p    vss  1f
cw_int_n   int_n    vss  1f
cw_latch_p latch_p  vss  2f
cw_latch_n latch_n  vss  2f

.ends comparator
