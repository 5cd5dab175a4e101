comparator resolution and burst offset on the floating top plate

* ----------------------------------------------------------------------------
* comparator.sp   decision time and burst offset on the DAC array
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* first rising clock edge, after a precharge as long as the frame's
.param first  = 7u
.param period = 1.25u

* top-plate level of each decision, from vcm
.param lev1 = 0  lev2 = 0  lev3 = 0  lev4 = 0  lev5  = 0
.param lev6 = 0  lev7 = 0  lev8 = 0  lev9 = 0  lev10 = 0

* With a 20 ns step limit, reltol=1e-4 and the default trtol, the trip points
* of ten identical decisions spread over 1.8 mV, so both are tightened.
.option reltol=1e-5 trtol=1

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdd       vdd       0  {vdd}
vref_src  vref_in   0  {vref}
rref      vref_in   vref  10
vcm_src   vcm_in    0  {vcm}
rcm       vcm_in    vcm   100

* ----------------------------------------------------------------------------
* top plate
* ----------------------------------------------------------------------------
* T is the array's top plate, set from the level source through a kit
* transmission gate. The gate closes 100 ns after each rising edge, once the
* decision is taken, and opens 300 ns before the next, so T floats through
* the end of the precharge and the decision and keeps the charge that the
* comparator takes from it then. At the falling edge the input pair gives
* its channel charge back to the gates (70 mV at ss_cold). The converter's
* reset switch, used here first, had not drained that charge from T when it
* opened, and the later decisions tripped 0.9 mV off the first. This gate is
* four times wider.
vlevel    level_in  0  pwl(0 {vcm+lev1}
+ {first+0*period+110n} {vcm+lev1}  {first+0*period+111n} {vcm+lev2}
+ {first+1*period+110n} {vcm+lev2}  {first+1*period+111n} {vcm+lev3}
+ {first+2*period+110n} {vcm+lev3}  {first+2*period+111n} {vcm+lev4}
+ {first+3*period+110n} {vcm+lev4}  {first+3*period+111n} {vcm+lev5}
+ {first+4*period+110n} {vcm+lev5}  {first+4*period+111n} {vcm+lev6}
+ {first+5*period+110n} {vcm+lev6}  {first+5*period+111n} {vcm+lev7}
+ {first+6*period+110n} {vcm+lev7}  {first+6*period+111n} {vcm+lev8}
+ {first+7*period+110n} {vcm+lev8}  {first+7*period+111n} {vcm+lev9}
+ {first+8*period+110n} {vcm+lev9}  {first+8*period+111n} {vcm+lev10})
rlevel    level_in  level  100

* Gate closed from the start, open from 1 us to 3 us for the LSB step, then
* open from 300 ns before each rising edge to 100 ns after it.
vswitch   switch_src 0  pwl(0 {vdd}  1u {vdd}  1.001u 0  3u 0  3.001u {vdd}
+ {first+0*period-300n} {vdd}  {first+0*period-299n} 0  {first+0*period+100n} 0  {first+0*period+101n} {vdd}
+ {first+1*period-300n} {vdd}  {first+1*period-299n} 0  {first+1*period+100n} 0  {first+1*period+101n} {vdd}
+ {first+2*period-300n} {vdd}  {first+2*period-299n} 0  {first+2*period+100n} 0  {first+2*period+101n} {vdd}
+ {first+3*period-300n} {vdd}  {first+3*period-299n} 0  {first+3*period+100n} 0  {first+3*period+101n} {vdd}
+ {first+4*period-300n} {vdd}  {first+4*period-299n} 0  {first+4*period+100n} 0  {first+4*period+101n} {vdd}
+ {first+5*period-300n} {vdd}  {first+5*period-299n} 0  {first+5*period+100n} 0  {first+5*period+101n} {vdd}
+ {first+6*period-300n} {vdd}  {first+6*period-299n} 0  {first+6*period+100n} 0  {first+6*period+101n} {vdd}
+ {first+7*period-300n} {vdd}  {first+7*period-299n} 0  {first+7*period+100n} 0  {first+7*period+101n} {vdd}
+ {first+8*period-300n} {vdd}  {first+8*period-299n} 0  {first+8*period+100n} 0  {first+8*period+101n} {vdd}
+ {first+9*period-300n} {vdd}  {first+9*period-299n} 0  {first+9*period+100n} 0  {first+9*period+101n} {vdd})
rswitch   switch_src switch_in  1k
xbuf_sw   switch_in  0 0 vdd vdd  switch    sky130_fd_sc_hd__buf_2
xinv_sw   switch_in  0 0 vdd vdd  switch_b  sky130_fd_sc_hd__inv_2
xset_n    top  switch    level  0    sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15
+         ad=1.16  as=1.16  pd=8.58  ps=8.58
xset_p    top  switch_b  level  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35
+         ad=1.16  as=1.16  pd=8.58  ps=8.58

* The converter's reset switch stays open, as through a conversion, and
* leaves the bridge node floating.
xreset    top  bridge  vcm  0  vdd  vdd  0  reset_switch

* ----------------------------------------------------------------------------
* DAC array
* ----------------------------------------------------------------------------
* The bottom plates are held through 2 kOhm, about a driver's resistance.
* Segments 8 to 14 sit at vref, every other plate at vss. Segment 0 steps to
* vref at 2 us while T floats, and its 64 LSB step gives the LSB at T.
vplate_low   plate_low_in   0  0
vplate_high  plate_high_in  0  {vref}
vplate_step  plate_step_in  0  pwl(0 0  2u 0  2.001u {vref}  3.5u {vref}  3.501u 0)

rseg0    plate_step_in  seg0   2k
rseg1    plate_low_in   seg1   2k
rseg2    plate_low_in   seg2   2k
rseg3    plate_low_in   seg3   2k
rseg4    plate_low_in   seg4   2k
rseg5    plate_low_in   seg5   2k
rseg6    plate_low_in   seg6   2k
rseg7    plate_low_in   seg7   2k
rseg8    plate_high_in  seg8   2k
rseg9    plate_high_in  seg9   2k
rseg10   plate_high_in  seg10  2k
rseg11   plate_high_in  seg11  2k
rseg12   plate_high_in  seg12  2k
rseg13   plate_high_in  seg13  2k
rseg14   plate_high_in  seg14  2k
rb5      plate_low_in   b5     2k
rb4      plate_low_in   b4     2k
rsub3    plate_low_in   sub3   2k
rsub2    plate_low_in   sub2   2k
rsub1    plate_low_in   sub1   2k
rsub0    plate_low_in   sub0   2k

xarray  top bridge seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10
+       seg11 seg12 seg13 seg14 b5 b4 sub3 sub2 sub1 sub0 0  dac_array

* ----------------------------------------------------------------------------
* clock
* ----------------------------------------------------------------------------
vclk      clk_src   0  pulse(0 {vdd} {first} 1n 1n {0.5*period-1n} {period})
rclk      clk_src   clk_in  1k
xclk      clk_in    0 0 vdd vdd  clk  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* comparator and its loads
* ----------------------------------------------------------------------------
xdut      top  vcm  clk  outp  outn  vdd  0  comparator

xbufp     outp  0 0 vdd vdd  compp  sky130_fd_sc_hd__buf_1
xbufn     outn  0 0 vdd vdd  compn  sky130_fd_sc_hd__buf_1

* wire loads, estimated for a route to the logic
cwclk     clk    0  20f
cwoutp    outp   0  10f
cwoutn    outn   0  10f
cwcmpp    compp  0  20f
cwcmpn    compn  0  20f

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
* Every run holds a burst of ten decisions with the frame's timing, the first
* after the long precharge. The trip point of each decision is found by a
* bisection of 13 runs over +-8 mV (2 uV last step, printed as search_mv),
* all ten searched at once. The offsets of decisions 2 to 10 are taken
* against the first. A run with the levels at
* each trip point +-0.5 LSB, alternating from +, then times decisions 2 to 10,
* each of which flips the SR latch. A crossing that is missing or late, or a
* wrong or lost decision, sets that decision's time to 1e6 ns.
.control
set num_threads=1
save v(clk) v(outp) v(outn) v(vdd) v(top)

let range = 8m
let low_side = 0*vector(10) - range
let high_side = 0*vector(10) + range

let step = 0
while step < 13
  let middle = (low_side + high_side)/2
  let level = middle[0]
  alterparam lev1 = $&level
  let level = middle[1]
  alterparam lev2 = $&level
  let level = middle[2]
  alterparam lev3 = $&level
  let level = middle[3]
  alterparam lev4 = $&level
  let level = middle[4]
  alterparam lev5 = $&level
  let level = middle[5]
  alterparam lev6 = $&level
  let level = middle[6]
  alterparam lev7 = $&level
  let level = middle[7]
  alterparam lev8 = $&level
  let level = middle[8]
  alterparam lev9 = $&level
  let level = middle[9]
  alterparam lev10 = $&level
  reset
  tran 20n 19.5u

  meas tran supply find v(vdd) at=50n
  let half = supply/2
  let k = 0
  while k < 10
    let rising = k + 1
    let edge = -1
    meas tran edge when v(clk)=$&half rise=$&rising
    if edge < 0
      echo "Error: clock edge $&rising not found"
    end
    let check = edge + 550n
    meas tran decided find v(outp) at=$&check
    if decided > half
      let high_side[k] = middle[k]
    else
      let low_side[k] = middle[k]
    end
    let k = k + 1
  end
  let step = step + 1
end

* a trip point on the edge of the search fails the run
let k = 0
while k < 10
  if low_side[k] <= -range | high_side[k] >= range
    let decision = k + 1
    echo "Error: trip point of decision $&decision outside +-8 mV"
  end
  let k = k + 1
end
let trip = (low_side + high_side)/2

* LSB at T from the segment 0 step of the last run
meas tran before_step find v(top) at=1.95u
meas tran after_step  find v(top) at=2.95u
let lsb = (after_step - before_step)/64

* offsets
let offset = trip - trip[0]
let lsb_mv = lsb*1e3
let trip_mv = trip[0]*1e3
let offset2_mv  = offset[1]*1e3
let offset3_mv  = offset[2]*1e3
let offset4_mv  = offset[3]*1e3
let offset5_mv  = offset[4]*1e3
let offset6_mv  = offset[5]*1e3
let offset7_mv  = offset[6]*1e3
let offset8_mv  = offset[7]*1e3
let offset9_mv  = offset[8]*1e3
let offset10_mv = offset[9]*1e3
let offset2_lsb  = offset[1]/lsb
let offset3_lsb  = offset[2]/lsb
let offset4_lsb  = offset[3]/lsb
let offset5_lsb  = offset[4]/lsb
let offset6_lsb  = offset[5]/lsb
let offset7_lsb  = offset[6]/lsb
let offset8_lsb  = offset[7]/lsb
let offset9_lsb  = offset[8]/lsb
let offset10_lsb = offset[9]/lsb
let burst_offset_mv  = vecmax(abs(offset))*1e3
let burst_offset_lsb = vecmax(abs(offset))/lsb
let search_mv = 2*range/2^13*1e3
print lsb_mv trip_mv search_mv
print offset2_mv offset3_mv offset4_mv offset5_mv offset6_mv offset7_mv offset8_mv offset9_mv offset10_mv
print offset2_lsb offset3_lsb offset4_lsb offset5_lsb offset6_lsb offset7_lsb offset8_lsb offset9_lsb offset10_lsb
print burst_offset_mv burst_offset_lsb

* decisions at +-0.5 LSB around each trip point, from + and alternating
let drive = trip + lsb/2
let k = 1
while k < 10
  let drive[k] = trip[k] + (1 - 2*(k % 2))*lsb/2
  let k = k + 1
end
let level = drive[0]
alterparam lev1 = $&level
let level = drive[1]
alterparam lev2 = $&level
let level = drive[2]
alterparam lev3 = $&level
let level = drive[3]
alterparam lev4 = $&level
let level = drive[4]
alterparam lev5 = $&level
let level = drive[5]
alterparam lev6 = $&level
let level = drive[6]
alterparam lev7 = $&level
let level = drive[7]
alterparam lev8 = $&level
let level = drive[8]
alterparam lev9 = $&level
let level = drive[9]
alterparam lev10 = $&level
reset
tran 20n 19.5u

meas tran supply find v(vdd) at=50n
let half = supply/2
let high = 0.9*supply
let low  = 0.1*supply
let worst_pos = 0
let worst_neg = 0

let k = 2
while k <= 10
  let edge = -1
  let rise = -1
  let fall = -1
  meas tran edge when v(clk)=$&half rise=$&k
  if edge > 0
    if k % 2 = 1
      meas tran rise when v(outp)=$&high rise=1 td=$&edge
      meas tran fall when v(outn)=$&low fall=1 td=$&edge
    else
      meas tran rise when v(outn)=$&high rise=1 td=$&edge
      meas tran fall when v(outp)=$&low fall=1 td=$&edge
    end
  end
  let taken = 1e6
  if edge > 0 & rise > edge & fall > edge
    let taken = (max(rise, fall) - edge)/1n
  end
  if taken > 600
    let taken = 1e6
  end

  * decision held to the end of its period, right sign
  let check = edge + 1.2u
  meas tran held_p find v(outp) at=$&check
  meas tran held_n find v(outn) at=$&check
  if k % 2 = 1
    if held_p < high | held_n > low
      let taken = 1e6
    end
  else
    if held_n < high | held_p > low
      let taken = 1e6
    end
  end

  if k % 2 = 1
    let worst_pos = max(worst_pos, taken)
  else
    let worst_neg = max(worst_neg, taken)
  end
  let k = k + 1
end

let resolve_pos_ns = worst_pos
let resolve_neg_ns = worst_neg
let resolve_ns = max(worst_pos, worst_neg)
print resolve_pos_ns resolve_neg_ns resolve_ns
.endc

.end
