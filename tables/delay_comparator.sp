comparator decision time against overdrive

* ----------------------------------------------------------------------------
* delay_comparator.sp   comparator decision table at one corner
* ----------------------------------------------------------------------------
* make_delays.py fills the @NAME@ fields and runs one copy per corner. The
* inputs, clock and loads are those of the comparator bench.

@HEADER@
.include @CELLS@
.include @ROOT@/blocks/comparator.sp

.option method=gear reltol=1e-5 trtol=1

.param overdrive = 0
.param trip      = 0
.param period    = 1.25u
.param start     = 100n
.param settle    = 20n

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdd    vdd     0  {vdd}
vcm    vcmsrc  0  {vcm}
rcm    vcmsrc  inm  100

* ----------------------------------------------------------------------------
* top plate
* ----------------------------------------------------------------------------
* The source alternates the overdrive's sign while the clock is low and
* settles through 47 kOhm, so T is nearly floating during a decision.
vtop   topsrc  0  pwl(0 {vcm+trip+overdrive}
+ {start+0.5*period+settle}  {vcm+trip+overdrive}  {start+0.5*period+settle+1n}  {vcm+trip-overdrive}
+ {start+1.5*period+settle}  {vcm+trip-overdrive}  {start+1.5*period+settle+1n}  {vcm+trip+overdrive}
+ {start+2.5*period+settle}  {vcm+trip+overdrive}  {start+2.5*period+settle+1n}  {vcm+trip-overdrive}
+ {start+3.5*period+settle}  {vcm+trip-overdrive}  {start+3.5*period+settle+1n}  {vcm+trip+overdrive})
rtop   topsrc  inp  47k
ctop   inp     0    2.1p

* ----------------------------------------------------------------------------
* clock, comparator and loads
* ----------------------------------------------------------------------------
vclk   clksrc  0    pulse(0 {vdd} {start} 1n 1n {0.5*period-1n} {period})
rclk   clksrc  clkin  1k
xclk   clkin   0  0  vdd  vdd  clk  sky130_fd_sc_hd__buf_2

xdut   inp  inm  clk  outp  outn  vdd  0  comparator

xbufp  outp  0  0  vdd  vdd  compp  sky130_fd_sc_hd__buf_1
xbufn  outn  0  0  vdd  vdd  compn  sky130_fd_sc_hd__buf_1

cwclk  clk    0  20f
cwoutp outp   0  10f
cwoutn outn   0  10f
cwcmpp compp  0  20f
cwcmpn compn  0  20f

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
* The trip point comes from 16 single decisions of a bisection over +-20 mV.
* Then each overdrive gets five decisions of alternating sign. Decisions 2 to
* 5 are timed from the clock's 50% crossing to the later of the two SR
* outputs reaching 10% or 90% of vdd, and must hold to the end of their
* period. A polarity with a missing, late or wrong decision prints no row,
* which fails the table.
.control
set num_threads=1
save v(clk) v(outp) v(outn) v(vdd)

* Vectors that outlive a run are made before the first one.
compose overdrives values @OVERDRIVES@
let index = 0
let applied = 0
let applied_mv = 0
let trip_found = 0
let trip_mv = 0
let low_side = -20m
let high_side = 20m
let step = 0
while step < 16
  let middle = (low_side + high_side)/2
  alterparam trip = $&middle
  alterparam overdrive = 0
  reset
  tran 0.1n 0.4u
  let decided = -1
  let rail = -1
  meas tran decided find v(outp) at=0.35u
  meas tran rail find v(vdd) at=0.35u
  if decided > rail/2
    let high_side = middle
  else
    let low_side = middle
  end
  let step = step + 1
end
let trip_found = (low_side + high_side)/2
let trip_mv = trip_found*1e3
echo "trip $&trip_mv"
alterparam trip = $&trip_found

while index < length(overdrives)
  let applied = overdrives[index]
  let applied_mv = applied*1e3
  alterparam overdrive = $&applied
  reset
  tran 0.1n 6.35u

  let supply = -1
  meas tran supply find v(vdd) at=50n
  let half = supply/2
  let high = 0.9*supply
  let low  = 0.1*supply
  let worst_pos = 0
  let worst_neg = 0
  let k = 2
  while k <= 5
    let edge = -1
    let rise = -1
    let fall = -1
    let held_p = -1
    let held_n = -1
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
    let check = edge + 1.2u
    meas tran held_p find v(outp) at=$&check
    meas tran held_n find v(outn) at=$&check
    if k % 2 = 1
      if held_p < high | held_n > low
        let taken = 1e6
      end
      let worst_pos = max(worst_pos, taken)
    else
      if held_n < high | held_p > low
        let taken = 1e6
      end
      let worst_neg = max(worst_neg, taken)
    end
    let k = k + 1
  end
  if worst_pos < 1e6
    echo "row $&applied_mv positive $&worst_pos"
  end
  if worst_neg < 1e6
    echo "row $&applied_mv negative $&worst_neg"
  end
  let index = index + 1
end
.endc

.end
