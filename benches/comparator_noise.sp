comparator input-referred noise, an estimate from .noise

* ----------------------------------------------------------------------------
* comparator_noise.sp   comparator noise estimate from .noise
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the noise of this clocked comparator is estimated from .noise
* runs at frozen operating points. A decision averages the input over the
* preamp's integration time T, from the moment di_p and di_n start to fall
* below vdd, after the clock's kick, to the moment a latch node has risen to
* a quarter of vdd, where the latch's cross-coupled NMOS start to conduct and
* regeneration takes over. T, the common-mode drop of di at its end and the
* pair's source voltage at its middle are measured at the corner in a
* decision near the trip point. The averaging weights an input-referred
* density S(f) by sinc^2(pi f T), and the variance is the integral of
* S(f) sinc^2(pi f T) from 10 Hz (a 0.1 s record) to 10 GHz.
*
* network  Precharge point (clock low, T floating on the array), output
*          across the two gates: both 40 kOhm resistors with their 0.46 pF,
*          and the array in series on the T side. The weight passes nearly
*          all of this kT/C noise, as the network's time constant (18 ns
*          nominal) is longer than T at every corner.
* reset    Precharge point, output across di_p and di_n, integrated to
*          100 GHz without a weight: the kT/C that the precharge devices
*          leave on the integration nodes when they open. It is referred to
*          the input by the preamp's gain at the end of T, the pair's gm/ID
*          times the common-mode drop.
* pair     Integration point: clock high, gates at vcm, the pair's sources
*          held at their mid-T voltage, so that the pair carries its current
*          of that moment, and di held just below vdd by noiseless resistors
*          that are open in every other run. Only the input pair's own
*          contributions are kept, referred to the gates by the gain from
*          gates to di of an .ac run at the same point. The same run gives
*          gm/ID, the gain over the resistors' drop.
*
* Left out: the latch's own noise and the kT/C of its reset, which enter
* after the preamp's gain (printed as preamp_gain), and the noise of the
* tail switch and tail capacitor, which is common mode. The pair's current
* falls through T as the tail capacitor charges, and the frozen point takes
* its mid-T value for the whole window. That value is below the mean, so
* the pair's part is overstated rather than understated.
*
* The LSB at T is measured in the transient from the 64 LSB step of segment
* 0 of the array.

.param first       = 4u
.param clock_rest  = 0
.param switch_rest = {vdd}
.param fixture     = 1e15
.param source_hold = 0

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

* integration-point fixture, open unless the fixture parameter is low
rhold_p   xdut.di_p  vdd          {fixture}  noisy=0
rhold_n   xdut.di_n  vdd          {fixture}  noisy=0
vsource   source_in  0            {source_hold}
rsource   source_in  xdut.tail    {fixture/5k}  noisy=0

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
* KLU breaks .noise, so the sparse solver runs every analysis here. Values
* pass between analyses as variables, since each analysis makes a new plot.
.control
set num_threads=1
option sparse
save v(clk) v(top) v(vdd) v(xdut.di_p) v(xdut.di_n) v(xdut.latch_p) v(xdut.latch_n) v(xdut.tail)

* LSB, integration time, drop and source voltage
tran 20n 4.2u
meas tran supply find v(vdd) at=50n
meas tran before_step find v(top) at=1.95u
meas tran after_step  find v(top) at=2.95u
let lsb = (after_step - before_step)/64
let half = supply/2
let regenerate = supply/4
let edge = -1
let start_p = -1
let start_n = -1
let end_p = -1
let end_n = -1
meas tran edge when v(clk)=$&half rise=1
meas tran start_p when v(xdut.di_p)=$&supply fall=1 td=$&edge
meas tran start_n when v(xdut.di_n)=$&supply fall=1 td=$&edge
meas tran end_p when v(xdut.latch_p)=$&regenerate rise=1 td=$&edge
meas tran end_n when v(xdut.latch_n)=$&regenerate rise=1 td=$&edge
if edge <= 0 | start_p <= edge | start_n <= edge | max(end_p, end_n) <= edge
  echo "Error: clock edge, integration start or latch rise not found"
end
let begin = min(start_p, start_n)
let finish = min(end_p, end_n)
if end_p <= edge
  let finish = end_n
end
if end_n <= edge
  let finish = end_p
end
let integration = finish - begin
if integration <= 0 | integration > 100n
  echo "Error: integration time outside 0 to 100 ns"
end
let middle = begin + integration/2
let di_p_end = -1
let di_n_end = -1
let source_middle = -1
meas tran di_p_end find v(xdut.di_p) at=$&finish
meas tran di_n_end find v(xdut.di_n) at=$&finish
meas tran source_middle find v(xdut.tail) at=$&middle
if di_p_end <= 0 | di_n_end <= 0 | source_middle <= 0
  echo "Error: integration nodes or pair source not measured"
end
let drop = supply - (di_p_end + di_n_end)/2
let lsb_mv = lsb*1e3
let integration_ns = integration/1n
let drop_mv = drop*1e3
let source_mv = source_middle*1e3
print lsb_mv integration_ns drop_mv source_mv
set supply_value = "$&supply"
set lsb_value = "$&lsb"
set integration_value = "$&integration"
set drop_value = "$&drop"
set source_value = "$&source_middle"

* network and integration-node reset at the precharge point
alterparam switch_rest = 0
reset
noise v(xdut.gate_p, xdut.gate_n) vcm_src dec 50 10 10G
setplot previous
let integration = $integration_value
let weight = (sin(pi*frequency*integration)/(pi*frequency*integration))^2
let network = integ(onoise_spectrum^2*weight)
let network_variance = network[length(network) - 1]
set network_value = "$&network_variance"
noise v(xdut.di_p, xdut.di_n) vcm_src dec 50 10 100G
setplot previous
let reset_total = integ(onoise_spectrum^2)
let reset_variance = reset_total[length(reset_total) - 1]
set reset_value = "$&reset_variance"

* pair at the integration point
alterparam clock_rest = $supply_value
alterparam fixture = 5k
alterparam source_hold = $source_value
reset
op
let supply = $supply_value
let held = min(v(xdut.di_p), v(xdut.di_n))
let hold_margin = held - (supply - 0.2)
if hold_margin < 0
  echo "Error: integration nodes not held within 0.2 V of vdd"
end
let held_mv = (supply - held)*1e3
let load_drop = (supply - v(xdut.di_p) + supply - v(xdut.di_n))/2
set load_drop_value = "$&load_drop"
print held_mv
ac dec 50 10 10G
let gain = mag(v(xdut.di_p) - v(xdut.di_n))/mag(v(xdut.gate_p) - v(xdut.gate_n))
let gm_id = gain[0]/$load_drop_value
set gain_plot = $curplot
set gm_id_value = "$&gm_id"
noise v(xdut.di_p, xdut.di_n) vcm_src dec 50 10 10G 1
setplot previous
let integration = $integration_value
let weight = (sin(pi*frequency*integration)/(pi*frequency*integration))^2
* Extraction numbers the pair's fingers X0, X1 and so on, so the noise bench
* writes these two sums afresh from the simulated netlist, over every device
* whose gate is gate_p or gate_n. The lines below name the schematic's pair.
let pair_p = onoise.m.xdut.xin_p.msky130_fd_pr__nfet_01v8^2
let pair_n = onoise.m.xdut.xin_n.msky130_fd_pr__nfet_01v8^2
let pair = integ((pair_p + pair_n)/{$gain_plot}.gain^2*weight)
let pair_variance = pair[length(pair) - 1]

* figures
let network_variance = $network_value
let lsb = $lsb_value
let preamp_gain = $gm_id_value*$drop_value
let reset_variance = $reset_value/preamp_gain^2
let gm_id = $gm_id_value
let noise_network_uv = sqrt(network_variance)*1e6
let noise_reset_uv = sqrt(reset_variance)*1e6
let noise_pair_uv = sqrt(pair_variance)*1e6
let total_variance = network_variance + reset_variance + pair_variance
let noise_uv = sqrt(total_variance)*1e6
let noise_lsb = sqrt(total_variance)/lsb
print gm_id preamp_gain
print noise_network_uv noise_reset_uv noise_pair_uv noise_uv noise_lsb
.endc

.end
