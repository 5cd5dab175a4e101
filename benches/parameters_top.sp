top-plate and bridge-node capacitance of the converter core in hold

* ----------------------------------------------------------------------------
* parameters_top.sp   T and B capacitance in hold by ac
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param drive_top    = 1
.param drive_bridge = 0

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdd       vdd       0  {vdd}
vss_src   vss_in    0  0
rvss      vss_in    vss   10
vcm_src   vcm_in    0  {vcm}
rcm       vcm_in    vcm   100

* ----------------------------------------------------------------------------
* summing nodes
* ----------------------------------------------------------------------------
* T and B are held at their levels in hold through 10 Ohm, and one of them
* carries the 1 V ac drive. The 10 kHz drive is far below the 9 MHz corner of
* the comparator's 40 kOhm and 0.46 pF, so T sees that capacitor whole.
vtop      top_in     0  dc {vcm}  ac {drive_top}
rtop      top_in     top     10
vbridge   bridge_in  0  dc 0      ac {drive_bridge}
rbridge   bridge_in  bridge  10

* ----------------------------------------------------------------------------
* DAC array
* ----------------------------------------------------------------------------
* The plates are held as the drivers hold them in hold, segments 8 to 14 at
* vref and every other plate at vss, each through its own source so that its
* share of the current can be taken out.
vseg0     seg0_in    0  0
vseg1     seg1_in    0  0
vseg2     seg2_in    0  0
vseg3     seg3_in    0  0
vseg4     seg4_in    0  0
vseg5     seg5_in    0  0
vseg6     seg6_in    0  0
vseg7     seg7_in    0  0
vseg8     seg8_in    0  {vref}
vseg9     seg9_in    0  {vref}
vseg10    seg10_in   0  {vref}
vseg11    seg11_in   0  {vref}
vseg12    seg12_in   0  {vref}
vseg13    seg13_in   0  {vref}
vseg14    seg14_in   0  {vref}
vb5       b5_in      0  0
vb4       b4_in      0  0
vsub3     sub3_in    0  0
vsub2     sub2_in    0  0
vsub1     sub1_in    0  0
vsub0     sub0_in    0  0

rseg0     seg0_in    seg0    10
rseg1     seg1_in    seg1    10
rseg2     seg2_in    seg2    10
rseg3     seg3_in    seg3    10
rseg4     seg4_in    seg4    10
rseg5     seg5_in    seg5    10
rseg6     seg6_in    seg6    10
rseg7     seg7_in    seg7    10
rseg8     seg8_in    seg8    10
rseg9     seg9_in    seg9    10
rseg10    seg10_in   seg10   10
rseg11    seg11_in   seg11   10
rseg12    seg12_in   seg12   10
rseg13    seg13_in   seg13   10
rseg14    seg14_in   seg14   10
rb5       b5_in      b5      10
rb4       b4_in      b4      10
rsub3     sub3_in    sub3    10
rsub2     sub2_in    sub2    10
rsub1     sub1_in    sub1    10
rsub0     sub0_in    sub0    10

xarray  top bridge seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10
+       seg11 seg12 seg13 seg14 b5 b4 sub3 sub2 sub1 sub0 vss  dac_array

* ----------------------------------------------------------------------------
* reset switch, open
* ----------------------------------------------------------------------------
* Logic levels through 1 kOhm into the kit buffers of sar_analog.
vreset    reset_s    0  0
vreset_b  reset_b_s  0  {vdd}
rreset    reset_s    reset_in    1k
rreset_b  reset_b_s  reset_b_in  1k
xb_reset    reset_in    vss vss vdd vdd  reset    sky130_fd_sc_hd__buf_2
xb_reset_b  reset_b_in  vss vss vdd vdd  reset_b  sky130_fd_sc_hd__buf_2

xreset    top  bridge  vcm  reset  reset_b  vdd  vss  reset_switch

* ----------------------------------------------------------------------------
* comparator in precharge, with its output buffers
* ----------------------------------------------------------------------------
vclk      clk_s      0  0
rclk      clk_s      clk_in  1k
xb_clk    clk_in     vss vss vdd vdd  clk  sky130_fd_sc_hd__buf_2

xcomp     top  vcm  clk  outp  outn  vdd  vss  comparator
xo_p      outp  vss vss vdd vdd  comp    sky130_fd_sc_hd__buf_1
xo_n      outn  vss vss vdd vdd  comp_n  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
* Capacitances in F, as in parameters_array.sp.
.control
set num_threads=1
set plates = ( seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 b5 b4 sub3 sub2 sub1 sub0 )

* T driven
ac lin 1 10k 10k
let omega = 2*pi*real(frequency)
foreach plate $plates
  let top_$plate = imag(i(v$plate))/omega
  print top_$plate
end
let top_bridge = imag(i(vbridge))/omega
let top_total = -imag(i(vtop))/omega
print top_bridge top_total

* B driven
alterparam drive_top = 0
alterparam drive_bridge = 1
reset
ac lin 1 10k 10k
let omega = 2*pi*real(frequency)
foreach plate $plates
  let bridge_$plate = imag(i(v$plate))/omega
  print bridge_$plate
end
let bridge_top = imag(i(vtop))/omega
let bridge_total = -imag(i(vbridge))/omega
print bridge_top bridge_total
.endc

.end
