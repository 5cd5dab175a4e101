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
* DAC array and its drivers
* ----------------------------------------------------------------------------
* Every plate is held by its own driver through the kit inverter, enabled as
* through a conversion, so the clock's kick on T sees the plates' real pull-up
* and pull-down. The plates take the last trial of code 50 (upper = 0: every
* segment at vss) or of code 957 (upper = 1: fourteen segments at vref), as
* the trip point depends on how many plates are pulled up.
.param upper = 0

vbit_low   bit_low    0  0
vbit_high  bit_high   0  {vdd}
vbit_upper bit_upper  0  {upper*vdd}
vbit_lower bit_lower  0  {(1-upper)*vdd}

xi_seg0   bit_low    0 0 vdd vdd  in_seg0   sky130_fd_sc_hd__inv_1
xi_seg1   bit_upper  0 0 vdd vdd  in_seg1   sky130_fd_sc_hd__inv_1
xi_seg2   bit_upper  0 0 vdd vdd  in_seg2   sky130_fd_sc_hd__inv_1
xi_seg3   bit_upper  0 0 vdd vdd  in_seg3   sky130_fd_sc_hd__inv_1
xi_seg4   bit_upper  0 0 vdd vdd  in_seg4   sky130_fd_sc_hd__inv_1
xi_seg5   bit_upper  0 0 vdd vdd  in_seg5   sky130_fd_sc_hd__inv_1
xi_seg6   bit_upper  0 0 vdd vdd  in_seg6   sky130_fd_sc_hd__inv_1
xi_seg7   bit_upper  0 0 vdd vdd  in_seg7   sky130_fd_sc_hd__inv_1
xi_seg8   bit_upper  0 0 vdd vdd  in_seg8   sky130_fd_sc_hd__inv_1
xi_seg9   bit_upper  0 0 vdd vdd  in_seg9   sky130_fd_sc_hd__inv_1
xi_seg10  bit_upper  0 0 vdd vdd  in_seg10  sky130_fd_sc_hd__inv_1
xi_seg11  bit_upper  0 0 vdd vdd  in_seg11  sky130_fd_sc_hd__inv_1
xi_seg12  bit_upper  0 0 vdd vdd  in_seg12  sky130_fd_sc_hd__inv_1
xi_seg13  bit_upper  0 0 vdd vdd  in_seg13  sky130_fd_sc_hd__inv_1
xi_seg14  bit_upper  0 0 vdd vdd  in_seg14  sky130_fd_sc_hd__inv_1
xi_b5     bit_high   0 0 vdd vdd  in_b5     sky130_fd_sc_hd__inv_1
xi_b4     bit_high   0 0 vdd vdd  in_b4     sky130_fd_sc_hd__inv_1
xi_sub3   bit_upper  0 0 vdd vdd  in_sub3   sky130_fd_sc_hd__inv_1
xi_sub2   bit_upper  0 0 vdd vdd  in_sub2   sky130_fd_sc_hd__inv_1
xi_sub1   bit_lower  0 0 vdd vdd  in_sub1   sky130_fd_sc_hd__inv_1
xi_sub0   bit_high   0 0 vdd vdd  in_sub0   sky130_fd_sc_hd__inv_1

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
* its level, which holds the gate's injection as it opens. It is found with
* the plates of code 50 and of code 957, and the model takes their mean.
* Three more runs, with the plates of code 957, step T across one whole
* clock period: a decision 2 mV above that code's trip point, one 2 mV below,
* and one with the clock held low, whose drift is leakage alone. T is read
* against the vcm source, as a measure keeps only seven digits. Every measure
* starts from a sentinel, and a figure that rests on a failed one is not
* printed.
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
let pattern = 0
let found = 0
let offset_low = 0
let offset_high = 0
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

* trip point at codes 50 and 957
while pattern < 2
  alterparam upper = $&pattern
  let low_side = -range
  let high_side = range
  let step = 0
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
      echo "Error: decision $&step of pattern $&pattern not measured"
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
    echo "Error: trip point of pattern $&pattern outside +-20 mV"
  else
    let injection = top_level - middle
    let search_step = high_side - low_side
    if pattern = 0
      let offset_low = trip_level + injection
    else
      let offset_high = trip_level + injection
    end
    let found = found + 1
  end
  let pattern = pattern + 1
end
if found = 2
  let comparator_offset = (offset_low + offset_high)/2
  let comparator_offset_code50 = offset_low
  let comparator_offset_code957 = offset_high
  print comparator_offset comparator_offset_code50 comparator_offset_code957
  print injection search_step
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
