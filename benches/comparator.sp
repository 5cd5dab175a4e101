comparator resolution, burst offset and energy on the floating top plate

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
vcomp     vdd_comp  0  {vdd}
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
* DAC array and its drivers
* ----------------------------------------------------------------------------
* Every plate is held by its own driver through the kit inverter, enabled as
* through a conversion, so the clock's kick on T sees the plates' real pull-up
* and pull-down. Segments 8 to 14 sit at vref, every other plate at vss.
* Segment 0 steps to vref at 2 us while T floats, and its 64 LSB step gives
* the LSB at T.
vbit_low   bit_low    0  0
vbit_high  bit_high   0  {vdd}
vbit_step  bit_step   0  pwl(0 0  2u 0  2.001u {vdd}  3.5u {vdd}  3.501u 0)

xi_seg0   bit_step   0 0 vdd vdd  in_seg0   sky130_fd_sc_hd__inv_1
xi_seg1   bit_low    0 0 vdd vdd  in_seg1   sky130_fd_sc_hd__inv_1
xi_seg2   bit_low    0 0 vdd vdd  in_seg2   sky130_fd_sc_hd__inv_1
xi_seg3   bit_low    0 0 vdd vdd  in_seg3   sky130_fd_sc_hd__inv_1
xi_seg4   bit_low    0 0 vdd vdd  in_seg4   sky130_fd_sc_hd__inv_1
xi_seg5   bit_low    0 0 vdd vdd  in_seg5   sky130_fd_sc_hd__inv_1
xi_seg6   bit_low    0 0 vdd vdd  in_seg6   sky130_fd_sc_hd__inv_1
xi_seg7   bit_low    0 0 vdd vdd  in_seg7   sky130_fd_sc_hd__inv_1
xi_seg8   bit_high   0 0 vdd vdd  in_seg8   sky130_fd_sc_hd__inv_1
xi_seg9   bit_high   0 0 vdd vdd  in_seg9   sky130_fd_sc_hd__inv_1
xi_seg10  bit_high   0 0 vdd vdd  in_seg10  sky130_fd_sc_hd__inv_1
xi_seg11  bit_high   0 0 vdd vdd  in_seg11  sky130_fd_sc_hd__inv_1
xi_seg12  bit_high   0 0 vdd vdd  in_seg12  sky130_fd_sc_hd__inv_1
xi_seg13  bit_high   0 0 vdd vdd  in_seg13  sky130_fd_sc_hd__inv_1
xi_seg14  bit_high   0 0 vdd vdd  in_seg14  sky130_fd_sc_hd__inv_1
xi_b5     bit_low    0 0 vdd vdd  in_b5     sky130_fd_sc_hd__inv_1
xi_b4     bit_low    0 0 vdd vdd  in_b4     sky130_fd_sc_hd__inv_1
xi_sub3   bit_low    0 0 vdd vdd  in_sub3   sky130_fd_sc_hd__inv_1
xi_sub2   bit_low    0 0 vdd vdd  in_sub2   sky130_fd_sc_hd__inv_1
xi_sub1   bit_low    0 0 vdd vdd  in_sub1   sky130_fd_sc_hd__inv_1
xi_sub0   bit_low    0 0 vdd vdd  in_sub0   sky130_fd_sc_hd__inv_1

xd_seg0   in_seg0   vdd 0  seg0   vref 0  driver
xd_seg1   in_seg1   vdd 0  seg1   vref 0  driver
xd_seg2   in_seg2   vdd 0  seg2   vref 0  driver
xd_seg3   in_seg3   vdd 0  seg3   vref 0  driver
xd_seg4   in_seg4   vdd 0  seg4   vref 0  driver
xd_seg5   in_seg5   vdd 0  seg5   vref 0  driver
xd_seg6   in_seg6   vdd 0  seg6   vref 0  driver
xd_seg7   in_seg7   vdd 0  seg7   vref 0  driver
xd_seg8   in_seg8   vdd 0  seg8   vref 0  driver
xd_seg9   in_seg9   vdd 0  seg9   vref 0  driver
xd_seg10  in_seg10  vdd 0  seg10  vref 0  driver
xd_seg11  in_seg11  vdd 0  seg11  vref 0  driver
xd_seg12  in_seg12  vdd 0  seg12  vref 0  driver
xd_seg13  in_seg13  vdd 0  seg13  vref 0  driver
xd_seg14  in_seg14  vdd 0  seg14  vref 0  driver
xd_b5     in_b5     vdd 0  b5     vref 0  driver
xd_b4     in_b4     vdd 0  b4     vref 0  driver
xd_sub3   in_sub3   vdd 0  sub3   vref 0  driver
xd_sub2   in_sub2   vdd 0  sub2   vref 0  driver
xd_sub1   in_sub1   vdd 0  sub1   vref 0  driver
xd_sub0   in_sub0   vdd 0  sub0   vref 0  driver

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
* The comparator has a supply of its own, as in the converter, so that its
* energy per decision is measured apart from the bench's cells.
xdut      top  vcm  clk  outp  outn  vdd_comp  0  comparator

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
* against the first. Three more runs then drive each decision from its trip
* point by 0.5, 10 and 100 LSB. A crossing that is missing or late, or a
* wrong or lost decision, sets that decision's time to 1e6 ns. Every
* measure starts from a value that it cannot return, and a failed one
* prints an error.
.control
set num_threads=1
save v(clk) v(outp) v(outn) v(vdd) v(top) i(vcomp)

* Vectors made before the first analysis live in the constant plot, so they
* keep their values from one run to the next.
let range = 8m
let low_side = 0*vector(10) - range
let high_side = 0*vector(10) + range
let trip = 0*vector(10)
let drive = 0*vector(10)
let lsb = 0
let overdrive = vector(3)
let overdrive[0] = 0.5
let overdrive[1] = 10
let overdrive[2] = 100
let energy = vector(3)
let late_worst = 0
let late_now = 0
let charge_sum = 0
let worst_pos = 0
let worst_neg = 0
let resolve_pos_ns = 0
let resolve_neg_ns = 0
let resolve_ns = 0
let run = 0
let k = 0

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

  let supply = -1
  meas tran supply find v(vdd) at=50n
  if supply <= 0
    echo "Error: supply not measured"
  end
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
    let decided = -1
    meas tran decided find v(outp) at=$&check
    if decided < -0.5
      echo "Error: decision $&rising not measured"
    end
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
let before_step = -1
let after_step = -1
meas tran before_step find v(top) at=1.95u
meas tran after_step  find v(top) at=2.95u
if before_step <= 0 | after_step <= before_step
  echo "Error: LSB step not measured"
end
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

* Three runs with the levels at each trip point +-0.5, +-10 and +-100 LSB,
* alternating from +, so that each of decisions 2 to 10 flips the SR latch.
* Each gives the comparator's energy per decision, from its own supply over
* one clock period from 50 ns before the edge, averaged over decisions 2 to
* 10, and its supply current over the last 100 ns of each high phase. The
* run at 0.5 LSB also times decisions 2 to 10.
while run < 3
  let drive = trip + overdrive[run]*lsb
  let k = 1
  while k < 10
    let drive[k] = trip[k] + (1 - 2*(k % 2))*overdrive[run]*lsb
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

  let supply = -1
  meas tran supply find v(vdd) at=50n
  if supply <= 0
    echo "Error: supply not measured"
  end
  let half = supply/2
  let high = 0.9*supply
  let low  = 0.1*supply
  let worst_pos = 0
  let worst_neg = 0
  let charge_sum = 0

  let k = 2
  while k <= 10
    let edge = -1
    meas tran edge when v(clk)=$&half rise=$&k
    if edge <= 0
      echo "Error: clock edge $&k not found"
    end

    * energy and late current of this decision
    let from_time = edge - 50n
    let to_time = edge + 1.25u - 50n
    let charge = 1
    meas tran charge integ i(vcomp) from=$&from_time to=$&to_time
    if charge > 0
      echo "Error: comparator charge of decision $&k not measured"
    end
    let charge_sum = charge_sum - charge
    let late_start = edge + 524n
    let late_end = edge + 624n
    let late = 1
    meas tran late avg i(vcomp) from=$&late_start to=$&late_end
    if late > 0.5
      echo "Error: late current of decision $&k not measured"
    end
    let late_now = -late
    let late_worst = max(late_worst, late_now)

    * decision time at 0.5 LSB
    if run = 0
      let rise = -1
      let fall = -1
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
      let held_p = -1
      let held_n = -1
      meas tran held_p find v(outp) at=$&check
      meas tran held_n find v(outn) at=$&check
      if held_p < 0 | held_n < 0
        let taken = 1e6
      end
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
    end
    let k = k + 1
  end
  let energy[run] = charge_sum/9*supply

  if run = 0
    let resolve_pos_ns = worst_pos
    let resolve_neg_ns = worst_neg
    let resolve_ns = max(worst_pos, worst_neg)
  end
  let run = run + 1
end

let energy_pj_0p5lsb = energy[0]*1e12
let energy_pj_10lsb = energy[1]*1e12
let energy_pj_100lsb = energy[2]*1e12
let late_current_ua = late_worst*1e6
print resolve_pos_ns resolve_neg_ns resolve_ns
print energy_pj_0p5lsb energy_pj_10lsb energy_pj_100lsb late_current_ua
.endc

.end
