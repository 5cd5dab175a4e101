main array settling through the 10 kOhm source while tracking

* ----------------------------------------------------------------------------
* sampler.sp   main bottom plates tracked through 10 kOhm
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include blocks/sar_analog.sp

* The run starts from the end of a conversion: every main plate driven to one
* rail, T floating at vcm, the sub plates at vref. Tracking then starts at
* t_track with reset, track and the sub bits switching together, as the SAR
* control does, and the plates are read 6.25 us later. Three starts are run,
* each the worst of its kind:
*   1  plates at vss, input 0.92 V, where the gate is weakest at ss_cold
*      (tables/switch_nfet_01v8_lvt.csv and switch_pfet_01v8_lvt.csv)
*   2  plates at vss, input at vref, the largest step up
*   3  plates at vref, input 0 V, the largest step down
.param in_fixed    = 0.92
.param in_scale    = 0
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
* converter core: samplers on the dac_array plates, T held by the reset switch
* ----------------------------------------------------------------------------
xdut    vin vref vcm vdd vdd vdd vss track track_b reset reset_b comp_clk
+       main main main main main main main main
+       main main main main main main main
+       main main sub sub sub sub comp  sar_analog

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
* Each plate is compared with the source ahead of the 10 kOhm. Its settling
* time runs from the track edge to its last entry into the 0.1 LSB band, and
* it must still be inside the band 6.25 us after the edge. Every measure
* starts from a sentinel that fails the row if the measure does not run.
.control
set num_threads=1
save v(vin_s) v(vref_s) v(vdd) v(track)
+    v(xdut.bot_seg0)  v(xdut.bot_seg1)  v(xdut.bot_seg2)  v(xdut.bot_seg3)
+    v(xdut.bot_seg4)  v(xdut.bot_seg5)  v(xdut.bot_seg6)  v(xdut.bot_seg7)
+    v(xdut.bot_seg8)  v(xdut.bot_seg9)  v(xdut.bot_seg10) v(xdut.bot_seg11)
+    v(xdut.bot_seg12) v(xdut.bot_seg13) v(xdut.bot_seg14) v(xdut.bot_b5)
+    v(xdut.bot_b4)

* input fixed part, input share of vref, plates from vref (1) or vss (0)
compose fixed values 0.92  0  0
compose scale values 0     1  0
compose plate values 0     0  1

let worst_error = 0
let worst_ns = 0
let case = 0
while case < 3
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
  let source = 1
  let lsb = 1
  let before = 1
  meas tran rail find v(vdd) at=1u
  let half = rail/2
  meas tran t_start when v(track)=$&half rise=1
  let t_end = t_start + 6.25u
  meas tran source find v(vin_s) at=$&t_end
  meas tran lsb find v(vref_s) at=$&t_end
  meas tran before find v(xdut.bot_seg0) at=$&t_start
  let lsb = lsb/1024
  let step_v = abs(before - source)

  let case_error = 0
  let case_ns = 0
  foreach plate_name seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 b5 b4
    let held = source + 1
    let entered = 0
    let error = abs(v(xdut.bot_$plate_name) - v(vin_s))/lsb
    meas tran held find v(xdut.bot_$plate_name) at=$&t_end
    meas tran entered when error=0.1 cross=last
    let plate_error = abs(held - source)/lsb
    let plate_ns = (entered - t_start)*1e9
    if entered < t_start | plate_error > 0.1
      let plate_ns = 1e6
    end
    let case_error = max(case_error, plate_error)
    let case_ns = max(case_ns, plate_ns)
  end

  * A start with no real step is not the case it claims to be.
  if step_v < 0.25 | t_start > 2.1u
    let case_error = 1e6
    let case_ns = 1e6
  end
  echo "start $&case: input $&source V, step $&step_v V, settled in $&case_ns ns, error at the end $&case_error LSB"
  let worst_error = max(worst_error, case_error)
  let worst_ns = max(worst_ns, case_ns)
  let case = case + 1
end

let settle_ns = worst_ns
let end_error_lsb = worst_error
print settle_ns end_error_lsb
.endc

.end
