comparator trip point and decision charge on the floating top plate

* ----------------------------------------------------------------------------
* parameters_comparator.sp   comparator offset and charge per decision
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param first      = 1u
.param period     = 1.25u
.param level      = 0
.param clock_high = {vdd}

* T moves by well under a microvolt across a decision. At reltol=1e-6 the
* step read 0.2 to 0.8 uV from numerical error alone, and it settles to
* 0.05 uV at tt only from 1e-8 on, so the whole deck runs there.
.option reltol=1e-8 trtol=1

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
* T is set from the level source through a kit transmission gate, which
* opens 300 ns before the clock edge, so T floats through the decision and
* the precharge after it.
vlevel    level_in  0  {vcm+level}
rlevel    level_in  level_t  100

vswitch   switch_src 0  pwl(0 {vdd}  {first-300n} {vdd}  {first-299n} 0)
rswitch   switch_src switch_in  1k
xbuf_sw   switch_in  0 0 vdd vdd  switch    sky130_fd_sc_hd__buf_2
xinv_sw   switch_in  0 0 vdd vdd  switch_b  sky130_fd_sc_hd__inv_2
xset_n    top  switch    level_t  0    sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15
+         ad=1.16  as=1.16  pd=8.58  ps=8.58
xset_p    top  switch_b  level_t  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35
+         ad=1.16  as=1.16  pd=8.58  ps=8.58

* The converter's reset switch stays open, as through a conversion, and
* leaves the bridge node floating.
xreset    top  bridge  vcm  0  vdd  vdd  0  reset_switch

* ----------------------------------------------------------------------------
* DAC array
* ----------------------------------------------------------------------------
* The bottom plates are held through 2 kOhm, about a driver's resistance.
* Segments 8 to 14 sit at vref, every other plate at vss.
vplate_low   plate_low_in   0  0
vplate_high  plate_high_in  0  {vref}

rseg0    plate_low_in   seg0   2k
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
vclk      clk_src   0  pulse(0 {clock_high} {first} 1n 1n {0.5*period-1n} {period})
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
* The trip point is bisected on the level source, 15 single decisions over
* +-20 mV, and then moved by the last run's T - vcm 5 ns before the edge less
* its level, which holds the gate's injection as it opens. Three more runs
* step T across one whole clock period: a decision 2 mV above the trip
* point, one 2 mV below, and one with the clock held low, whose drift is
* leakage alone. T is read against the vcm source, as a measure keeps only
* seven digits. Every measure starts from a sentinel, and a figure that rests
* on a failed one is not printed.
.control
set num_threads=1
save v(clk) v(outp) v(vdd) v(top) v(vcm) v(vcm_in) v(bridge)

* Vectors made before the first analysis live in the constant plot and so
* keep their values from one run to the next. The edge and the reading
* times follow first and period.
let edge = 1u
let before = edge - 5n
let after = edge + 1.25u - 5n
let decide = edge + 550n
let range = 20m
let low_side = -range
let high_side = range
let middle = 0
let step = 0
let supply_level = 0
let trip_level = 0
let run = 0
let this_level = 0
let this_clock = 0
let run_level = vector(3)
let run_level[0] = 2m
let run_level[1] = -2m
let run_level[2] = 0
let run_clock = vector(3)
let run_clock[0] = 1
let run_clock[1] = 1
let run_clock[2] = 0

* trip point
while step < 15
  let middle = (low_side + high_side)/2
  alterparam level = $&middle
  reset
  tran 20n 1.6u
  let supply = 1e9
  let decided = 1e9
  meas tran supply find v(vdd) at=50n
  meas tran decided find v(outp) at=$&decide
  if supply > 1e8 | decided > 1e8
    echo "Error: decision $&step not measured"
  end
  let supply_level = supply
  let half = supply/2
  if decided > half
    let high_side = middle
  else
    let low_side = middle
  end
  let step = step + 1
end
let trip_level = (low_side + high_side)/2

let top_from_vcm = v(top) - v(vcm_in)
let top_level = 1e9
meas tran top_level find top_from_vcm at=$&before
if top_level > 1e8
  echo "Error: top plate before the edge not measured"
end
if low_side <= -range | high_side >= range
  echo "Error: trip point outside +-20 mV"
else
  let injection = top_level - middle
  let comparator_offset = trip_level + injection
  let search_step = high_side - low_side
  print comparator_offset injection search_step
end

* one clock period: above, below, clock held low
while run < 3
  let this_level = trip_level + run_level[run]
  let this_clock = run_clock[run]*supply_level
  alterparam level = $&this_level
  alterparam clock_high = $&this_clock
  reset
  tran 20n 2.25u
  let top_from_vcm = v(top) - v(vcm_in)
  let top_start = 1e9
  let top_end = 1e9
  let bridge_start = 1e9
  let bridge_end = 1e9
  let decided = 1e9
  meas tran top_start find top_from_vcm at=$&before
  meas tran top_end find top_from_vcm at=$&after
  meas tran bridge_start find v(bridge) at=$&before
  meas tran bridge_end find v(bridge) at=$&after
  meas tran decided find v(outp) at=$&decide
  let missing = (top_start gt 1e8) + (top_end gt 1e8) + (bridge_start gt 1e8)
  let missing = missing + (bridge_end gt 1e8) + (decided gt 1e8)
  let outcome = decided/supply_level
  if missing > 0
    echo "Error: step of run $&run not measured"
  else
    let top_step = top_end - top_start
    let bridge_step = bridge_end - bridge_start
    if run = 0
      if outcome < 0.9
        echo "Error: a decision 2 mV above the trip point gave $&outcome of vdd"
      end
      let top_step_above = top_step
      let bridge_step_above = bridge_step
      print top_step_above bridge_step_above
    end
    if run = 1
      if outcome > 0.1
        echo "Error: a decision 2 mV below the trip point gave $&outcome of vdd"
      end
      let top_step_below = top_step
      let bridge_step_below = bridge_step
      print top_step_below bridge_step_below
    end
    if run = 2
      let top_step_idle = top_step
      let bridge_step_idle = bridge_step
      print top_step_idle bridge_step_idle
    end
  end
  let run = run + 1
end
.endc

.end
