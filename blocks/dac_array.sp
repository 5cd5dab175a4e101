* ----------------------------------------------------------------------------
* dac_array.sp   split MIM capacitor DAC with bridge
* ----------------------------------------------------------------------------

.subckt dac_array top bridge seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9
+ seg10 seg11 seg12 seg13 seg14 b5 b4 sub3 sub2 sub1 sub0 vss

* The kit model sizes a MIM cap as (w + 0.15 um) x (l + 0.15 um) at nominal,
* so the 4 x 4 um unit is 34.4 fF at tt, 40.2 fF at cap high, 29.3 fF at cap
* low. Every unit is its own instance so that each draws its own mismatch.
* This netlist is the LVS reference of the drawn array. The benches simulate
* the array's extraction, so no wire load is estimated here.

* ----------------------------------------------------------------------------
* main array, top plates on top
* ----------------------------------------------------------------------------

* segment 0
xseg0_0   top     seg0    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg0_1   top     seg0    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg0_2   top     seg0    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg0_3   top     seg0    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 1
xseg1_0   top     seg1    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg1_1   top     seg1    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg1_2   top     seg1    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg1_3   top     seg1    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 2
xseg2_0   top     seg2    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg2_1   top     seg2    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg2_2   top     seg2    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg2_3   top     seg2    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 3
xseg3_0   top     seg3    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg3_1   top     seg3    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg3_2   top     seg3    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg3_3   top     seg3    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 4
xseg4_0   top     seg4    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg4_1   top     seg4    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg4_2   top     seg4    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg4_3   top     seg4    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 5
xseg5_0   top     seg5    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg5_1   top     seg5    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg5_2   top     seg5    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg5_3   top     seg5    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 6
xseg6_0   top     seg6    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg6_1   top     seg6    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg6_2   top     seg6    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg6_3   top     seg6    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 7
xseg7_0   top     seg7    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg7_1   top     seg7    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg7_2   top     seg7    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg7_3   top     seg7    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 8
xseg8_0   top     seg8    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg8_1   top     seg8    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg8_2   top     seg8    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg8_3   top     seg8    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 9
xseg9_0   top     seg9    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg9_1   top     seg9    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg9_2   top     seg9    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg9_3   top     seg9    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 10
xseg10_0  top     seg10   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg10_1  top     seg10   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg10_2  top     seg10   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg10_3  top     seg10   sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 11
xseg11_0  top     seg11   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg11_1  top     seg11   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg11_2  top     seg11   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg11_3  top     seg11   sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 12
xseg12_0  top     seg12   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg12_1  top     seg12   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg12_2  top     seg12   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg12_3  top     seg12   sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 13
xseg13_0  top     seg13   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg13_1  top     seg13   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg13_2  top     seg13   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg13_3  top     seg13   sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* segment 14
xseg14_0  top     seg14   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg14_1  top     seg14   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg14_2  top     seg14   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xseg14_3  top     seg14   sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* binary bits 5 and 4
xb5_0     top     b5      sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xb5_1     top     b5      sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xb4_0     top     b4      sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* ----------------------------------------------------------------------------
* bridge and sub-DAC, top plates on bridge
* ----------------------------------------------------------------------------

* Cb = 16/15 Cu less the extracted T-B coupling, with Cu as extracted: the
* unit's 34.45 fF of MIM plus the 0.195 fF that its met4 tap adds to its own
* bottom plate. The T-B coupling (0.212 fF) is almost all Cb's own tap, so
* Cb = 16/15 x 34.64 - 0.21 = 36.74 fF, which l = 4.275 gives at tt.
xbridge   top     bridge  sky130_fd_pr__cap_mim_m3_1  w=4  l=4.275

* sub bit 3
xsub3_0   bridge  sub3    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xsub3_1   bridge  sub3    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xsub3_2   bridge  sub3    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xsub3_3   bridge  sub3    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xsub3_4   bridge  sub3    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xsub3_5   bridge  sub3    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xsub3_6   bridge  sub3    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xsub3_7   bridge  sub3    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* sub bit 2
xsub2_0   bridge  sub2    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xsub2_1   bridge  sub2    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xsub2_2   bridge  sub2    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xsub2_3   bridge  sub2    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* sub bits 1 and 0
xsub1_0   bridge  sub1    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xsub1_1   bridge  sub1    sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xsub0_0   bridge  sub0    sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* Ct = Cu - Cpb with the extracted Cpb of 8.59 fF (B to vss and substrate,
* mostly the fringe of the met4 B teeth and strap, and Cb's bottom plate):
* 34.64 - 8.59 = 26.05 fF, l = 2.99. Cpb does not follow the MIM corners.
* The extracted DAC bench gives a sub-DAC weight of 15.986, 15.992 and
* 15.993 LSB at tt, ss_cold and ff_hot.
xterm     bridge  vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=2.99

* ----------------------------------------------------------------------------
* dummies
* ----------------------------------------------------------------------------

* As drawn: the ring around the main array and the sub-DAC, the column
* between them, the sub-DAC's lower rows and the one spare position of the
* 8 x 8 main grid. Both plates on vss, so LVS drops them on both sides.
xdummy0   vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy1   vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy2   vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy3   vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy4   vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy5   vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy6   vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy7   vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy8   vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy9   vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy10  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy11  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy12  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy13  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy14  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy15  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy16  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy17  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy18  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy19  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy20  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy21  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy22  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy23  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy24  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy25  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy26  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy27  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy28  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy29  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy30  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy31  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy32  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy33  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy34  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy35  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy36  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy37  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy38  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy39  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy40  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy41  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy42  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy43  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy44  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy45  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy46  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy47  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy48  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy49  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy50  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy51  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy52  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy53  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy54  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy55  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy56  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy57  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy58  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4
xdummy59  vss     vss     sky130_fd_pr__cap_mim_m3_1  w=4  l=4

.ends dac_array
