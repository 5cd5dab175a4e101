* ----------------------------------------------------------------------------
* comparator.sp   dynamic-bias preamp, latch and SR output latch
* ----------------------------------------------------------------------------

.subckt comparator inp inm clk outp outn vdd vss

* clk high evaluates, clk low precharges. inp above inm pulls di_p down
* faster, which raises latch_p and sets outp.

* ----------------------------------------------------------------------------
* input isolation
* ----------------------------------------------------------------------------
* When clk rises, the tail falls and kicks both gates through Cgs. Tied
* straight to the array, the kick on T was shared with bottom plates behind
* driver resistance, so its size at the decision followed the code and moved
* the threshold by 8 mV over the range. Each gate now sits on its own 0.46 pF
* behind 40 kOhm, so both sides see the same kick during the decision. The
* 18 ns time constant settles within a half clock period.
xiso_rp inp     gate_p  vss  sky130_fd_pr__res_high_po_0p35  l=44
xiso_rn inm     gate_n  vss  sky130_fd_pr__res_high_po_0p35  l=44
xiso_cp gate_p  vss          sky130_fd_pr__cap_mim_m3_1      w=15  l=15
xiso_cn gate_n  vss          sky130_fd_pr__cap_mim_m3_1      w=15  l=15

* ----------------------------------------------------------------------------
* clock inverter
* ----------------------------------------------------------------------------
xck_p   clk_b   clk     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xck_n   clk_b   clk     vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* preamp
* ----------------------------------------------------------------------------
* The pair discharges di_p and di_n from vdd into the tail capacitor, and
* its current falls as bias rises. The tail is cut once the latch has
* decided, so a decision costs only the charge taken up to that point.

* input pair
* 12 um2 of gate per device for a trip point sigma of 1.8 mV over 30 tt
* mismatch samples. W/L = 33 keeps the pair in weak inversion (gm/ID = 22
* at tt), and the noise for a given charge falls as gm/ID rises.
xin_p   di_p    gate_p  tail  vss  sky130_fd_pr__nfet_01v8  w=20    l=0.6   nf=2
+       ad=5.8     as=2.9     pd=21.16 ps=10.58
xin_n   di_n    gate_n  tail  vss  sky130_fd_pr__nfet_01v8  w=20    l=0.6   nf=2
+       ad=5.8     as=2.9     pd=21.16 ps=10.58

* tail switch
* Long, so that it sets the current at the start of a decision.
xtail   tail    clk     tail_s  vss  sky130_fd_pr__nfet_01v8  w=0.6   l=1
+       ad=0.174   as=0.174   pd=1.74  ps=1.74

* stop
* Either buffered latch output cuts the tail once its side has won.
xstop_p tail_s  set_b   stop    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xstop_n stop    reset_b bias    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* tail capacitor
* Emptied while clk is low. The drop on di that it allows lies beyond the
* latch's threshold at ss_cold, where that threshold is highest, so the
* latch ends a normal decision, and the capacitor bounds the charge of one
* that the latch is slow to take. Drawn, the di and tail nodes each carry
* about 13 to 15 fF of wiring, which slowed the decision at ss_cold past
* 50 ns with 15 um x 15 um here, so the capacitor takes 17 um x 17 um.
xctail  bias    vss          sky130_fd_pr__cap_mim_m3_1      w=17  l=17
xrst_b  bias    clk_b   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* tail precharge
* A floating tail charges through the pair while clk is low, by an amount
* that depends on how long the phase lasts, and the charge it draws from the
* gates comes out of the floating T. Pulled to vdd, the tail starts every
* decision from one state and returns the pair's channel charge each cycle.
xpre_t  tail    clk     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* integration nodes
* The pair's noise averages over the charge taken from these nodes before
* the latch fires, which holds the estimate to 0.22 LSB rms at ff_hot, where
* the latch fires earliest. The latch's input gates add to the MIM.
xpre_p  di_p    clk     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xpre_n  di_n    clk     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xcdi_p  di_p    vss          sky130_fd_pr__cap_mim_m3_1      w=3.5 l=3.5
xcdi_n  di_n    vss          sky130_fd_pr__cap_mim_m3_1      w=3.5 l=3.5

* ----------------------------------------------------------------------------
* latch
* ----------------------------------------------------------------------------
* Both latch nodes are pulled to vss while clk is low. When clk rises, the
* cross-coupled PMOS are fully on, and the input PMOS start to charge the
* latch nodes once di has fallen by their threshold.

* latch supply switch
xl_tail ltail   clk_b   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15
+       ad=0.29    as=0.29    pd=2.58  ps=2.58

* cross-coupled PMOS
xlat_pp q_p     latch_n ltail vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+       ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xlat_pn q_n     latch_p ltail vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+       ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* input PMOS
* Low threshold, so that the latch fires after a small drop on di. At
* L = 1 one leaks 2 nA/um at ff_hot with di at vdd against 0.2 uA/um at
* L = 0.35, which charged the latch nodes before the preamp had any gain.
xl_ip   latch_p di_p    q_p   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1
+       ad=1.16    as=1.16    pd=8.58  ps=8.58
xl_in   latch_n di_n    q_n   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1
+       ad=1.16    as=1.16    pd=8.58  ps=8.58

* cross-coupled NMOS
xlat_np latch_p latch_n vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xlat_nn latch_n latch_p vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* latch reset
xrs_p   latch_p clk_b   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xrs_n   latch_n clk_b   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* inner node precharge
* The losing side's inner node is left low by a decision. Pulled to vdd
* while clk is low, both inner nodes, and through them ltail, start every
* decision from one state.
xpre_qp q_p     clk     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xpre_qn q_n     clk     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* latch buffers
* ----------------------------------------------------------------------------
* Both latch nodes rest at vss, so set_b and reset_b rest high and the SR
* latch holds through the precharge.
xbp_p   set_b   latch_p vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbp_n   set_b   latch_p vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbn_p   reset_b latch_n vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbn_n   reset_b latch_n vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* Two NAND gates hold the decision while the comparator precharges. Both
* inputs high leaves the state alone.

* outp = nand(set_b, outn)
xsp_a   outp    set_b   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xsp_b   outp    outn    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xsn_a   outp    set_b   sr_p  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xsn_b   sr_p    outn    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* outn = nand(reset_b, outp)
xrp_a   outn    reset_b vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xrp_b   outn    outp    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xrn_a   outn    reset_b sr_n  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xrn_b   sr_n    outp    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42

.ends comparator
