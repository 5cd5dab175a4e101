* comparator_fingers.spice   pair drawn finger by finger, as extracted
.subckt comparator inp inm clk outp outn vdd vss
X0 di_p gate_p tail vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=10.58 as=1.45 ps=5.29 w=10 l=0.6
X1 di_n gate_n tail vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=10.58 as=1.45 ps=5.29 w=10 l=0.6
X2 di_p gate_n
+ tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.6
X3 di_n gate_p tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.6
X4 di_p vss di_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.6
X5 latch_p di_p q_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
X6 tail clk tail_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=1
Cw0 gate_p vss 1e-15
.ends comparator
