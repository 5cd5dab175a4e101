dac_array capacitance matrix from low-frequency ac runs

* ----------------------------------------------------------------------------
* parameters_array.sp   array capacitances to T and B
* ----------------------------------------------------------------------------

* The sizes of the lone bridge and termination capacitors (bridge_w,
* bridge_l, term_w, term_l) are set from blocks/dac_array.sp by the script
* that runs this deck.
.param drive_top    = 1
.param drive_bridge = 0

* ----------------------------------------------------------------------------
* summing nodes and plates
* ----------------------------------------------------------------------------
* Every port is held at its level of a conversion through 10 Ohm, and T or B
* carries the 1 V ac drive. The current in each source is the capacitance to
* the driven node times omega, far below any effect of the 10 Ohm at 10 kHz.
vtop      top_in     0  dc {vcm}  ac {drive_top}
rtop      top_in     top     10
vbridge   bridge_in  0  dc 0      ac {drive_bridge}
rbridge   bridge_in  bridge  10
vvss      vss_in     0  0
rvss      vss_in     vss     10

* segments 8 to 14 at vref, every other plate at vss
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
* lone bridge and termination capacitors
* ----------------------------------------------------------------------------
* One kit MIM of each drawn size, alone, so that its own capacitance at the
* corner can be told from the wiring around it in the array.
vlone_b   lone_b_in  0  dc {vcm}  ac {drive_top}
rlone_b   lone_b_in  lone_b  10
vlone_bh  lone_bh_in 0  0
rlone_bh  lone_bh_in lone_bh 10
xlone_b   lone_b     lone_bh  sky130_fd_pr__cap_mim_m3_1  w={bridge_w}  l={bridge_l}

vlone_t   lone_t_in  0  dc 0      ac {drive_bridge}
rlone_t   lone_t_in  lone_t  10
vlone_th  lone_th_in 0  0
rlone_th  lone_th_in lone_th 10
xlone_t   lone_t     lone_th  sky130_fd_pr__cap_mim_m3_1  w={term_w}    l={term_l}

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
* Capacitances in F. A held node's source carries +j omega C, the driven
* node's source -j omega C of its whole capacitance.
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
let lone_bridge = -imag(i(vlone_b))/omega
print top_bridge top_total lone_bridge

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
let lone_term = -imag(i(vlone_t))/omega
print bridge_top bridge_total lone_term
.endc

.end
