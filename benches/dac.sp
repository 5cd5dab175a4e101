split DAC sub-DAC weight in LSB of the whole DAC

* ----------------------------------------------------------------------------
* dac.sp   sub-DAC and bottom-plate weights from top-plate steps
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include blocks/driver.sp
.include blocks/reset_switch.sp
.include blocks/comparator.sp

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------

vdd       vdd      0  {vdd}
vss       vss      0  0
vref_src  vref_in  0  {vref}
rref      vref_in  vref  10
vcm_src   vcm_in   0  {vcm}
rcm       vcm_in   vcm   1k

* ----------------------------------------------------------------------------
* top-plate reset
* ----------------------------------------------------------------------------
vreset    reset_src  0  pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
rreset    reset_src  reset_in  1k
xbuf_reset   reset_in  vss vss vdd vdd  reset    sky130_fd_sc_hd__buf_1
xinv_reset   reset_in  vss vss vdd vdd  reset_b  sky130_fd_sc_hd__inv_1
xreset    top  bridge  vcm  reset  reset_b  vdd  vss  reset_switch

* ----------------------------------------------------------------------------
* driver enables (conversion phase throughout)
* ----------------------------------------------------------------------------

vtrack    track_src  0  0
rtrack    track_src  track_in  1k
xbuf_en_b    track_in  vss vss vdd vdd  en_b  sky130_fd_sc_hd__buf_1
xinv_en      track_in  vss vss vdd vdd  en    sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* code sequence
* ----------------------------------------------------------------------------

* Windows of 1 us from 2 us: code 0, each sub bit alone, the four sub bits
* (code 15), b4, b5, each segment alone, code 1023 and code 0 again. Code 512
* is held through reset so that T stays inside the rails (0.3 to 1.5 V) for
* every code and the reset devices stay off.
vsub0  sub0_src  0  pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 7u 0
+                       7.001u {vdd} 8u {vdd} 8.001u 0 25u 0 25.001u {vdd}
+                       26u {vdd} 26.001u 0)
vsub1  sub1_src  0  pwl(0 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0 7u 0
+                       7.001u {vdd} 8u {vdd} 8.001u 0 25u 0 25.001u {vdd}
+                       26u {vdd} 26.001u 0)
vsub2  sub2_src  0  pwl(0 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 7u 0
+                       7.001u {vdd} 8u {vdd} 8.001u 0 25u 0 25.001u {vdd}
+                       26u {vdd} 26.001u 0)
vsub3  sub3_src  0  pwl(0 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0 25u 0
+                       25.001u {vdd} 26u {vdd} 26.001u 0)
vb4    b4_src    0  pwl(0 0 8u 0 8.001u {vdd} 9u {vdd} 9.001u 0 25u 0
+                       25.001u {vdd} 26u {vdd} 26.001u 0)
vb5    b5_src    0  pwl(0 0 9u 0 9.001u {vdd} 10u {vdd} 10.001u 0 25u 0
+                       25.001u {vdd} 26u {vdd} 26.001u 0)
vseg0  seg0_src  0  pwl(0 {vdd} 2u {vdd} 2.001u 0 10u 0 10.001u {vdd}
+                       11u {vdd} 11.001u 0 25u 0 25.001u {vdd} 26u {vdd}
+                       26.001u 0)
vseg1  seg1_src  0  pwl(0 {vdd} 2u {vdd} 2.001u 0 11u 0 11.001u {vdd}
+                       12u {vdd} 12.001u 0 25u 0 25.001u {vdd} 26u {vdd}
+                       26.001u 0)
vseg2  seg2_src  0  pwl(0 {vdd} 2u {vdd} 2.001u 0 12u 0 12.001u {vdd}
+                       13u {vdd} 13.001u 0 25u 0 25.001u {vdd} 26u {vdd}
+                       26.001u 0)
vseg3  seg3_src  0  pwl(0 {vdd} 2u {vdd} 2.001u 0 13u 0 13.001u {vdd}
+                       14u {vdd} 14.001u 0 25u 0 25.001u {vdd} 26u {vdd}
+                       26.001u 0)
vseg4  seg4_src  0  pwl(0 {vdd} 2u {vdd} 2.001u 0 14u 0 14.001u {vdd}
+                       15u {vdd} 15.001u 0 25u 0 25.001u {vdd} 26u {vdd}
+                       26.001u 0)
vseg5  seg5_src  0  pwl(0 {vdd} 2u {vdd} 2.001u 0 15u 0 15.001u {vdd}
+                       16u {vdd} 16.001u 0 25u 0 25.001u {vdd} 26u {vdd}
+                       26.001u 0)
vseg6  seg6_src  0  pwl(0 {vdd} 2u {vdd} 2.001u 0 16u 0 16.001u {vdd}
+                       17u {vdd} 17.001u 0 25u 0 25.001u {vdd} 26u {vdd}
+                       26.001u 0)
vseg7  seg7_src  0  pwl(0 {vdd} 2u {vdd} 2.001u 0 17u 0 17.001u {vdd}
+                       18u {vdd} 18.001u 0 25u 0 25.001u {vdd} 26u {vdd}
+                       26.001u 0)
vseg8  seg8_src  0  pwl(0 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0 25u 0
+                       25.001u {vdd} 26u {vdd} 26.001u 0)
vseg9  seg9_src  0  pwl(0 0 19u 0 19.001u {vdd} 20u {vdd} 20.001u 0 25u 0
+                       25.001u {vdd} 26u {vdd} 26.001u 0)
vseg10 seg10_src 0  pwl(0 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0 25u 0
+                       25.001u {vdd} 26u {vdd} 26.001u 0)
vseg11 seg11_src 0  pwl(0 0 21u 0 21.001u {vdd} 22u {vdd} 22.001u 0 25u 0
+                       25.001u {vdd} 26u {vdd} 26.001u 0)
vseg12 seg12_src 0  pwl(0 0 22u 0 22.001u {vdd} 23u {vdd} 23.001u 0 25u 0
+                       25.001u {vdd} 26u {vdd} 26.001u 0)
vseg13 seg13_src 0  pwl(0 0 23u 0 23.001u {vdd} 24u {vdd} 24.001u 0 25u 0
+                       25.001u {vdd} 26u {vdd} 26.001u 0)
vseg14 seg14_src 0  pwl(0 0 24u 0 24.001u {vdd} 26u {vdd} 26.001u 0)

rsub0  sub0_src  bit_sub0  1k
rsub1  sub1_src  bit_sub1  1k
rsub2  sub2_src  bit_sub2  1k
rsub3  sub3_src  bit_sub3  1k
rb4    b4_src    bit_b4    1k
rb5    b5_src    bit_b5    1k
rseg0  seg0_src  bit_seg0  1k
rseg1  seg1_src  bit_seg1  1k
rseg2  seg2_src  bit_seg2  1k
rseg3  seg3_src  bit_seg3  1k
rseg4  seg4_src  bit_seg4  1k
rseg5  seg5_src  bit_seg5  1k
rseg6  seg6_src  bit_seg6  1k
rseg7  seg7_src  bit_seg7  1k
rseg8  seg8_src  bit_seg8  1k
rseg9  seg9_src  bit_seg9  1k
rseg10 seg10_src bit_seg10 1k
rseg11 seg11_src bit_seg11 1k
rseg12 seg12_src bit_seg12 1k
rseg13 seg13_src bit_seg13 1k
rseg14 seg14_src bit_seg14 1k

* ----------------------------------------------------------------------------
* logic inverters and drivers
* ----------------------------------------------------------------------------

xinv_b4    bit_b4    vss vss vdd vdd  in_b4    sky130_fd_sc_hd__inv_1
xinv_b5    bit_b5    vss vss vdd vdd  in_b5    sky130_fd_sc_hd__inv_1
xinv_seg0  bit_seg0  vss vss vdd vdd  in_seg0  sky130_fd_sc_hd__inv_1
xinv_seg1  bit_seg1  vss vss vdd vdd  in_seg1  sky130_fd_sc_hd__inv_1
xinv_seg2  bit_seg2  vss vss vdd vdd  in_seg2  sky130_fd_sc_hd__inv_1
xinv_seg3  bit_seg3  vss vss vdd vdd  in_seg3  sky130_fd_sc_hd__inv_1
xinv_seg4  bit_seg4  vss vss vdd vdd  in_seg4  sky130_fd_sc_hd__inv_1
xinv_seg5  bit_seg5  vss vss vdd vdd  in_seg5  sky130_fd_sc_hd__inv_1
xinv_seg6  bit_seg6  vss vss vdd vdd  in_seg6  sky130_fd_sc_hd__inv_1
xinv_seg7  bit_seg7  vss vss vdd vdd  in_seg7  sky130_fd_sc_hd__inv_1
xinv_seg8  bit_seg8  vss vss vdd vdd  in_seg8  sky130_fd_sc_hd__inv_1
xinv_seg9  bit_seg9  vss vss vdd vdd  in_seg9  sky130_fd_sc_hd__inv_1
xinv_seg10 bit_seg10 vss vss vdd vdd  in_seg10 sky130_fd_sc_hd__inv_1
xinv_seg11 bit_seg11 vss vss vdd vdd  in_seg11 sky130_fd_sc_hd__inv_1
xinv_seg12 bit_seg12 vss vss vdd vdd  in_seg12 sky130_fd_sc_hd__inv_1
xinv_seg13 bit_seg13 vss vss vdd vdd  in_seg13 sky130_fd_sc_hd__inv_1
xinv_seg14 bit_seg14 vss vss vdd vdd  in_seg14 sky130_fd_sc_hd__inv_1
xinv_sub0  bit_sub0  vss vss vdd vdd  in_sub0  sky130_fd_sc_hd__inv_1
xinv_sub1  bit_sub1  vss vss vdd vdd  in_sub1  sky130_fd_sc_hd__inv_1
xinv_sub2  bit_sub2  vss vss vdd vdd  in_sub2  sky130_fd_sc_hd__inv_1
xinv_sub3  bit_sub3  vss vss vdd vdd  in_sub3  sky130_fd_sc_hd__inv_1

xdrv_b4    in_b4    en   en_b  b4    vref  vss  driver
xdrv_b5    in_b5    en   en_b  b5    vref  vss  driver
xdrv_seg0  in_seg0  en   en_b  seg0  vref  vss  driver
xdrv_seg1  in_seg1  en   en_b  seg1  vref  vss  driver
xdrv_seg2  in_seg2  en   en_b  seg2  vref  vss  driver
xdrv_seg3  in_seg3  en   en_b  seg3  vref  vss  driver
xdrv_seg4  in_seg4  en   en_b  seg4  vref  vss  driver
xdrv_seg5  in_seg5  en   en_b  seg5  vref  vss  driver
xdrv_seg6  in_seg6  en   en_b  seg6  vref  vss  driver
xdrv_seg7  in_seg7  en   en_b  seg7  vref  vss  driver
xdrv_seg8  in_seg8  en   en_b  seg8  vref  vss  driver
xdrv_seg9  in_seg9  en   en_b  seg9  vref  vss  driver
xdrv_seg10 in_seg10 en   en_b  seg10 vref  vss  driver
xdrv_seg11 in_seg11 en   en_b  seg11 vref  vss  driver
xdrv_seg12 in_seg12 en   en_b  seg12 vref  vss  driver
xdrv_seg13 in_seg13 en   en_b  seg13 vref  vss  driver
xdrv_seg14 in_seg14 en   en_b  seg14 vref  vss  driver

* sub drivers never float
xdrv_sub0  in_sub0  vdd  vss   sub0  vref  vss  driver
xdrv_sub1  in_sub1  vdd  vss   sub1  vref  vss  driver
xdrv_sub2  in_sub2  vdd  vss   sub2  vref  vss  driver
xdrv_sub3  in_sub3  vdd  vss   sub3  vref  vss  driver

* ----------------------------------------------------------------------------
* DAC array and comparator
* ----------------------------------------------------------------------------

xdac  top bridge seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11
+     seg12 seg13 seg14 b5 b4 sub3 sub2 sub1 sub0 vss  dac_array

* comparator as the top-plate load, held in precharge
xcomp      top  vcm  vss  outp  outn  vdd  vss  comparator

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(top) v(vref) v(seg0) v(b5)
tran 1n 27u

* top-plate levels, 50 ns before the end of each window
meas tran code0    find v(top) at=2.95u
meas tran on_sub0  find v(top) at=3.95u
meas tran on_sub1  find v(top) at=4.95u
meas tran on_sub2  find v(top) at=5.95u
meas tran on_sub3  find v(top) at=6.95u
meas tran code15   find v(top) at=7.95u
meas tran on_b4    find v(top) at=8.95u
meas tran on_b5    find v(top) at=9.95u
meas tran on_seg0  find v(top) at=10.95u
meas tran on_seg1  find v(top) at=11.95u
meas tran on_seg2  find v(top) at=12.95u
meas tran on_seg3  find v(top) at=13.95u
meas tran on_seg4  find v(top) at=14.95u
meas tran on_seg5  find v(top) at=15.95u
meas tran on_seg6  find v(top) at=16.95u
meas tran on_seg7  find v(top) at=17.95u
meas tran on_seg8  find v(top) at=18.95u
meas tran on_seg9  find v(top) at=19.95u
meas tran on_seg10 find v(top) at=20.95u
meas tran on_seg11 find v(top) at=21.95u
meas tran on_seg12 find v(top) at=22.95u
meas tran on_seg13 find v(top) at=23.95u
meas tran on_seg14 find v(top) at=24.95u
meas tran code1023 find v(top) at=25.95u
meas tran return   find v(top) at=26.95u

* The weights are worked out by durable_segments.dac_post from these levels.
set numdgt=10
print code0 on_sub0 on_sub1 on_sub2 on_sub3 code15 on_b4 on_b5 on_seg0 > dac_levels.txt
print on_seg1 on_seg2 on_seg3 on_seg4 on_seg5 on_seg6 on_seg7 on_seg8 on_seg9 >> dac_levels.txt
print on_seg10 on_seg11 on_seg12 on_seg13 on_seg14 code1023 return >> dac_levels.txt

* settling to 0.1 mV
* At 10 us segment 0 rises and b5 falls while the rest of the array holds T.
meas tran reference find v(vref) at=9.95u
let settled_high = reference - 1e-4
meas tran t_rise when v(seg0)=$&settled_high rise=1 from=10u
meas tran t_fall when v(b5)=1e-4 fall=1 from=10u
let settle_rise_ns = (t_rise - 10u)*1e9
let settle_fall_ns = (t_fall - 10u)*1e9
print settle_rise_ns settle_fall_ns
.endc

.end
