comparator input-referred noise, an estimate from .noise

* ----------------------------------------------------------------------------
* comparator_noise.sp   comparator noise estimate from .noise
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the noise of this clocked comparator is estimated from two
* .noise runs at frozen operating points. A decision averages the input over
* its integration time T, from the moment the integration nodes start to
* fall below vdd to the moment a latch node has fallen 50 mV, when the
* cross-coupled pair takes over. T is measured at the corner in a decision
* near the trip point. The averaging weights an input-referred density S(f)
* by sinc^2(pi f T), and the variance is the integral of S(f) sinc^2(pi f T)
* from 10 Hz (a 0.1 s record) to 10 GHz.
*
* network  Precharge point (clock low, T floating on the array), output
*          across the two gates: both 40 kOhm resistors with their 0.46 pF,
*          and the array in series on the T side. The weight passes nearly
*          all of this kT/C noise, as the network's time constant (18 ns
*          nominal) is longer than T at every corner.
* pair     Integration point: clock high, gates at vcm, tail current as in
*          a decision, integration nodes held 0.1 to 0.2 V below vdd by two
*          kit PMOS loads that are off in every other run. Only the input
*          pair's own contributions are kept, referred to the gates by the
*          gain from gates to integration nodes of an .ac run at the same
*          point. The latch's noise enters after that gain and is left out.
*
* The LSB at T is measured in the transient from the 64 LSB step of segment
* 0 of the array.

.param first       = 4u
.param clock_rest  = 0
.param switch_rest = {vdd}
.param fixture     = {vdd}

* tolerances of the comparator benches
.option reltol=1e-5 trtol=1

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdd       vdd       0  {vdd}
vref_src  vref_in   0  {vref}
rref      vref_in   vref  10
vcm_src   vcm_in    0  {vcm} ac 1
rcm       vcm_in    vcm   100

* ----------------------------------------------------------------------------
* top plate
* ----------------------------------------------------------------------------
* T is set to vcm through a kit transmission gate, open from 1 us to 3 us
* for the LSB step and from 300 ns before the clock edge.
vlevel    level_in  0  {vcm}
rlevel    level_in  level  100

vswitch   switch_src 0  pwl(0 {switch_rest}  1u {switch_rest}  1.001u 0  3u 0
+                          3.001u {vdd}  {first-300n} {vdd}  {first-299n} 0)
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
* vref at 2 us while T floats.
vplate_low   plate_low_in   0  0
vplate_high  plate_high_in  0  {vref}
vplate_step  plate_step_in  0  pwl(0 0  2u 0  2.001u {vref})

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
vclk      clk_src   0  pulse({clock_rest} {vdd} {first} 1n 1n 624n 1.25u)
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

* integration-point loads, off unless the fixture source is low
vfixture  fixture_gate  0  {fixture}
xhold_p   xdut.int_p  fixture_gate  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+         ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xhold_n   xdut.int_n  fixture_gate  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+         ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
* KLU breaks .noise, so the sparse solver runs every analysis here. Values
* pass between analyses as variables, since each analysis makes a new plot.
.control
set num_threads=1
option sparse
save v(clk) v(top) v(vdd) v(xdut.int_p) v(xdut.int_n) v(xdut.latch_p) v(xdut.latch_n)

* LSB and integration time
tran 20n 4.2u
meas tran supply find v(vdd) at=50n
meas tran before_step find v(top) at=1.95u
meas tran after_step  find v(top) at=2.95u
let lsb = (after_step - before_step)/64
let half = supply/2
let fallen = supply - 50m
meas tran edge when v(clk)=$&half rise=1
meas tran start_p when v(xdut.int_p)=$&supply fall=1 td=$&edge
meas tran start_n when v(xdut.int_n)=$&supply fall=1 td=$&edge
meas tran end_p when v(xdut.latch_p)=$&fallen fall=1 td=$&edge
meas tran end_n when v(xdut.latch_n)=$&fallen fall=1 td=$&edge
let integration = min(end_p, end_n) - min(start_p, start_n)
if integration <= 0 | integration > 100n
  echo "Error: integration time outside 0 to 100 ns"
end
let lsb_mv = lsb*1e3
let integration_ns = integration/1n
print lsb_mv integration_ns
set supply_value = "$&supply"
set lsb_value = "$&lsb"
set integration_value = "$&integration"

* network at the precharge point
alterparam switch_rest = 0
reset
noise v(xdut.gate_p, xdut.gate_n) vcm_src dec 50 10 10G
setplot previous
let integration = $integration_value
let weight = (sin(pi*frequency*integration)/(pi*frequency*integration))^2
let network = integ(onoise_spectrum^2*weight)
let network_variance = network[length(network) - 1]
set network_value = "$&network_variance"

* pair at the integration point
alterparam clock_rest = $supply_value
alterparam fixture = 0
reset
op
let supply = $supply_value
let held = min(v(xdut.int_p), v(xdut.int_n))
let hold_margin = held - (supply - 0.2)
if hold_margin < 0
  echo "Error: integration nodes not held within 0.2 V of vdd"
end
let held_mv = (supply - held)*1e3
print held_mv
ac dec 50 10 10G
let gain = mag(v(xdut.int_p) - v(xdut.int_n))/mag(v(xdut.gate_p) - v(xdut.gate_n))
set gain_plot = $curplot
noise v(xdut.int_p, xdut.int_n) vcm_src dec 50 10 10G 1
setplot previous
let integration = $integration_value
let weight = (sin(pi*frequency*integration)/(pi*frequency*integration))^2
let pair_p = onoise.m.xdut.xin_p.msky130_fd_pr__nfet_01v8
let pair_n = onoise.m.xdut.xin_n.msky130_fd_pr__nfet_01v8
let pair = integ((pair_p^2 + pair_n^2)/{$gain_plot}.gain^2*weight)
let pair_variance = pair[length(pair) - 1]

* figures
let network_variance = $network_value
let lsb = $lsb_value
let noise_network_uv = sqrt(network_variance)*1e6
let noise_pair_uv = sqrt(pair_variance)*1e6
let noise_uv = sqrt(network_variance + pair_variance)*1e6
let noise_lsb = sqrt(network_variance + pair_variance)/lsb
print noise_network_uv noise_pair_uv noise_uv noise_lsb
.endc

.end
