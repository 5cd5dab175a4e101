reset switch charge injection into the floating top plate and bridge node

* ----------------------------------------------------------------------------
* parameters_reset.sp   T and B steps when the reset opens
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include blocks/sar_analog.sp

* The converter is held from the start, sampler open and every plate driven
* to vss, while the reset switch holds T at vcm and B at vss. The reset opens
* at t_release and leaves both nodes floating on the array with the
* comparator attached in precharge.
.param t_release = 1u

* The steps are a millivolt or less, so the tolerances are two decades
* tighter than those of the settling benches.
.option reltol=1e-6 trtol=1

* ----------------------------------------------------------------------------
* supplies, references and input
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vref    vref_s  0       {vref}
rref    vref_s  vref    10
vcm     vcm_s   0       {vcm}
rcm     vcm_s   vcm     100
vin     vin_s   0       {0.5*vref}
rin     vin_s   vin     10k

* ----------------------------------------------------------------------------
* logic levels, 1 ns edges through 1 kOhm into the kit cells of sar_analog
* ----------------------------------------------------------------------------
vreset    reset_s    0  pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
vreset_b  reset_b_s  0  pwl(0 0 {t_release} 0 {t_release+1n} {vdd})
vtrack    track_s    0  0
vtrack_b  track_b_s  0  {vdd}
vbits     bits_s     0  0
vclk      clk_s      0  0

rreset    reset_s    reset     1k
rreset_b  reset_b_s  reset_b   1k
rtrack    track_s    track     1k
rtrack_b  track_b_s  track_b   1k
rbits     bits_s     bits      1k
rclk      clk_s      comp_clk  1k

* ----------------------------------------------------------------------------
* converter core
* ----------------------------------------------------------------------------
xdut    vin vref vcm vdd vdd vdd vss track track_b reset reset_b comp_clk
+       bits bits bits bits bits bits bits bits
+       bits bits bits bits bits bits bits
+       bits bits bits bits bits bits comp  sar_analog

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
* Each node is read 5 ns before the edge and 200 ns and 400 ns after it, when
* the comparator's input network has long settled. T is read against the
* vcm source, as a measure keeps only seven digits. The drift from 200 ns to
* 400 ns is leakage, and the step is taken back to the edge along it. A drift
* above a tenth of the step fails the run, as the step is then no injection.
.control
set num_threads=1
save v(xdut.top) v(xdut.bridge) v(vcm_s)

tran 1n 1.5u 0 10n
let top_from_vcm = v(xdut.top) - v(vcm_s)
let before = 1u - 5n
let early = 1u + 200n
let late = 1u + 400n
let top_before = 1e9
let top_early = 1e9
let top_late = 1e9
let bridge_before = 1e9
let bridge_early = 1e9
let bridge_late = 1e9
meas tran top_before find top_from_vcm at=$&before
meas tran top_early find top_from_vcm at=$&early
meas tran top_late find top_from_vcm at=$&late
meas tran bridge_before find v(xdut.bridge) at=$&before
meas tran bridge_early find v(xdut.bridge) at=$&early
meas tran bridge_late find v(xdut.bridge) at=$&late
let missing = (top_before gt 1e8) + (top_early gt 1e8) + (top_late gt 1e8)
let missing = missing + (bridge_before gt 1e8) + (bridge_early gt 1e8) + (bridge_late gt 1e8)
if missing > 0
  echo "Error: a level of T or B not measured"
else
  let top_drift = top_late - top_early
  let bridge_drift = bridge_late - bridge_early
  let top_step = top_early - top_before - top_drift
  let bridge_step = bridge_early - bridge_before - bridge_drift
  if abs(top_drift) > 0.1*abs(top_step) | abs(bridge_drift) > 0.1*abs(bridge_step)
    echo "Error: T or B drifts by more than a tenth of its step"
  else
    print top_step bridge_step top_drift bridge_drift
  end
end
.endc

.end
