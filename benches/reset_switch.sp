top-plate and bridge-node reset settling while tracking

* ----------------------------------------------------------------------------
* reset_switch.sp   T to vcm and B to vss while tracking
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include blocks/sar_analog.sp

* The run starts from the end of a conversion: every main plate driven to one
* rail, T floating at vcm, the sub plates at vref. Tracking then starts at
* t_track with reset, track and the sub bits switching together, as the SAR
* control does, and T and B are read 6.25 us later. The main plates swing a
* full vref through the samplers and kick T, while B starts from its highest
* level (all four sub plates at vref) and is kicked below ground as they
* fall. Two starts are run, each the worst of its kind:
*   1  plates at vss, input at vref, T kicked up
*   2  plates at vref, input 0 V, T and B kicked down
* The band is 0.1 LSB at T, with the LSB taken as 0.94 mV, below the dac
* bench's lsb_mv at every corner and crossing (0.944 to 0.960 mV).
.param in_fixed    = 0
.param in_scale    = 1
.param plate_start = 0
.param t_release   = 0.5u
.param t_sub       = 1u
.param t_track     = 2u

.option reltol=1e-4

* ----------------------------------------------------------------------------
* supplies, references and input
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vref    vref_s  0       {vref}
rref    vref_s  vref    10
vcm     vcm_s   0       {vcm}
rcm     vcm_s   vcm     100
vin     vin_s   0       {in_fixed+in_scale*vref}
rin     vin_s   vin     10k

* ----------------------------------------------------------------------------
* logic levels, 1 ns edges through 1 kOhm into the kit cells of sar_analog
* ----------------------------------------------------------------------------
vreset    reset_s    0  pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0
+                           {t_track} 0 {t_track+1n} {vdd})
vreset_b  reset_b_s  0  pwl(0 0 {t_release} 0 {t_release+1n} {vdd}
+                           {t_track} {vdd} {t_track+1n} 0)
vtrack    track_s    0  pwl(0 0 {t_track} 0 {t_track+1n} {vdd})
vtrack_b  track_b_s  0  pwl(0 {vdd} {t_track} {vdd} {t_track+1n} 0)
vmain     main_s     0  {plate_start*vdd}
vsub      sub_s      0  pwl(0 0 {t_sub} 0 {t_sub+1n} {vdd}
+                           {t_track} {vdd} {t_track+1n} 0)
vclk      clk_s      0  0

rreset    reset_s    reset     1k
rreset_b  reset_b_s  reset_b   1k
rtrack    track_s    track     1k
rtrack_b  track_b_s  track_b   1k
rmain     main_s     main      1k
rsub      sub_s      sub       1k
rclk      clk_s      comp_clk  1k

* ----------------------------------------------------------------------------
* converter core: reset switch on the dac_array and the comparator input
* ----------------------------------------------------------------------------
xdut    vin vref vcm vdd vdd vdd vss track track_b reset reset_b comp_clk
+       main main main main main main main main
+       main main main main main main main
+       main main sub sub sub sub comp  sar_analog

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
* T is compared with the vcm source ahead of its 100 Ohm and B with ground.
* Each settling time runs from the reset edge to the last entry into the
* 0.1 LSB band, and the node must still be inside the band 6.25 us after the
* edge. Every measure starts from a sentinel that fails the row if the measure
* does not run.
.control
set num_threads=1
save v(vcm_s) v(vdd) v(reset) v(xdut.top) v(xdut.bridge)

let lsb_top = 0.94m

* input fixed part, input share of vref, plates from vref (1) or vss (0)
compose fixed values 0  0
compose scale values 1  0
compose plate values 0  1

let worst_top_ns = 0
let worst_bridge_ns = 0
let case = 0
while case < 2
  let this_fixed = fixed[case]
  let this_scale = scale[case]
  let this_plate = plate[case]
  alterparam in_fixed = $&this_fixed
  alterparam in_scale = $&this_scale
  alterparam plate_start = $&this_plate
  reset
  tran 1n 8.3u 0 10n

  let rail = 1
  let t_start = 1
  let common = 0
  let top_end = 1
  let bridge_end = 1
  let top_high = 0
  let top_low = 0
  let bridge_low = 0
  let bridge_start = 0
  let top_in = 0
  let bridge_in = 0
  meas tran rail find v(vdd) at=1u
  let half = rail/2
  meas tran t_start when v(reset)=$&half rise=1
  let t_end = t_start + 6.25u
  meas tran common find v(vcm_s) at=$&t_end
  meas tran top_end find v(xdut.top) at=$&t_end
  meas tran bridge_end find v(xdut.bridge) at=$&t_end
  meas tran bridge_start find v(xdut.bridge) at=$&t_start
  meas tran top_high max v(xdut.top) from=$&t_start to=$&t_end
  meas tran top_low min v(xdut.top) from=$&t_start to=$&t_end
  meas tran bridge_low min v(xdut.bridge) from=$&t_start to=$&t_end

  let error_top = abs(v(xdut.top) - v(vcm_s))/lsb_top
  let error_bridge = abs(v(xdut.bridge))/lsb_top
  meas tran top_in when error_top=0.1 cross=last
  meas tran bridge_in when error_bridge=0.1 cross=last

  let top_error = abs(top_end - common)/lsb_top
  let bridge_error = abs(bridge_end)/lsb_top
  let top_ns = (top_in - t_start)*1e9
  let bridge_ns = (bridge_in - t_start)*1e9
  if top_in < t_start | top_error > 0.1
    let top_ns = 1e6
  end
  if bridge_in < t_start | bridge_error > 0.1
    let bridge_ns = 1e6
  end

  * A start whose kick is small is not the case it claims to be.
  let kick = max(top_high - common, common - top_low)
  if kick < 0.1 | bridge_start < 0.1 | t_start > 2.1u
    let top_ns = 1e6
    let bridge_ns = 1e6
  end
  echo "start $&case: T kicked $&kick V and settled in $&top_ns ns, B from $&bridge_start V down to $&bridge_low V and settled in $&bridge_ns ns"
  let worst_top_ns = max(worst_top_ns, top_ns)
  let worst_bridge_ns = max(worst_bridge_ns, bridge_ns)
  let case = case + 1
end

let top_settle_ns = worst_top_ns
let bridge_settle_ns = worst_bridge_ns
let settle_ns = max(top_settle_ns, bridge_settle_ns)
print settle_ns top_settle_ns bridge_settle_ns
.endc

.end
