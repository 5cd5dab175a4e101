comparator trip point on the floating top plate

* ----------------------------------------------------------------------------
* comparator_trip.sp   comparator trip point by bisection
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param first = 1u
.param level = 0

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
* T is set from the level source through a kit transmission gate, which
* opens 300 ns before the clock edge, so T floats through the decision.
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
vclk      clk_src   0  pulse(0 {vdd} {first} 1n 1n 624n 1.25u)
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
* The trip point, T - vcm where the decision turns, is found by a bisection
* of 15 single decisions over +-20 mV (1.2 uV last step). A trip point on the
* edge of that range fails the run.
.control
set num_threads=1
save v(clk) v(outp) v(vdd)

let range = 20m
let low_side = -range
let high_side = range
let step = 0
while step < 15
  let middle = (low_side + high_side)/2
  alterparam level = $&middle
  reset
  tran 20n 1.6u
  meas tran supply find v(vdd) at=50n
  let half = supply/2
  meas tran decided find v(outp) at=1.55u
  if decided > half
    let high_side = middle
  else
    let low_side = middle
  end
  let step = step + 1
end

if low_side <= -range | high_side >= range
  echo "Error: trip point outside +-20 mV"
end
let trip_mv = (low_side + high_side)/2*1e3
print trip_mv
.endc

.end
