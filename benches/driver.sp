bottom-plate driver settling from the logic edge

* ----------------------------------------------------------------------------
* driver.sp   4-unit plate settling within half a clock period
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include blocks/sar_analog.sp

* The run starts in tracking with the MSB trial already on the bits (segments
* 7 to 14 high), as the SAR control leaves them at the end of cycle 11.
* Reset opens at t_release and track falls at t_enable, so the drivers take
* the plates from the input to their rails, the enable edge of cycle 0. Then
* segment 0 rises and falls on its own, the bit edges of a conversion. Every
* edge moves a 4-unit plate by the full vref, the largest step. Two inputs
* are run:
*   1  input 0 V, so the enable edge takes segment 14 up from 0 V
*   2  input at vref, so the enable edge takes segment 0 down from vref
* Settled, the MSB trial moves T by about vref/2 less the input, and
* segment 0 moves it by 60 mV.
.param in_scale    = 0
.param t_release   = 1u
.param t_enable    = 1.625u
.param t_rise      = 2.875u
.param t_fall      = 4.125u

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
vin     vin_s   0       {in_scale*vref}
rin     vin_s   vin     10k

* ----------------------------------------------------------------------------
* logic levels, 1 ns edges through 1 kOhm into the kit cells of sar_analog
* ----------------------------------------------------------------------------
vreset    reset_s    0  pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
vreset_b  reset_b_s  0  pwl(0 0 {t_release} 0 {t_release+1n} {vdd})
vtrack    track_s    0  pwl(0 {vdd} {t_enable} {vdd} {t_enable+1n} 0)
vtrack_b  track_b_s  0  pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd})
vseg0     seg0_s     0  pwl(0 0 {t_rise} 0 {t_rise+1n} {vdd}
+                           {t_fall} {vdd} {t_fall+1n} 0)
vhigh     high_s     0  {vdd}
vlow      low_s      0  0

rreset    reset_s    reset     1k
rreset_b  reset_b_s  reset_b   1k
rtrack    track_s    track     1k
rtrack_b  track_b_s  track_b   1k
rseg0     seg0_s     seg0      1k
rhigh     high_s     high      1k
rlow      low_s      low       1k

* ----------------------------------------------------------------------------
* converter core: drivers on the dac_array plates
* ----------------------------------------------------------------------------
* comp_clk is held low (precharge) on the low net.
xdut    vin vref vcm vdd vdd vdd vss track track_b reset reset_b low
+       seg0 low low low low low low high
+       high high high high high high high
+       low low low low low low comp  sar_analog

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
* Each time runs from the logic edge (track falling, or the segment 0 bit)
* to the plate's last entry into the 0.1 LSB band around its rail, vref at
* its source or vss. The plate must be inside the band half a clock period
* after the edge and still inside it 1.2 us after. Every measure starts from
* a sentinel that fails the row if the measure does not run.
.control
set num_threads=1
save v(vref_s) v(vdd) v(track) v(seg0) v(xdut.top) v(xdut.bot_seg0) v(xdut.bot_seg14)

let worst_ns = 0
let lowest_top = 10
let highest_top = -10
let case = 0
while case < 2
  alterparam in_scale = $&case
  reset
  tran 1n 5.4u 0 10n

  let rail = 1
  let reference = 0
  let top_high = 10
  let top_low = -10
  meas tran rail find v(vdd) at=0.5u
  meas tran reference find v(vref_s) at=0.5u
  meas tran top_high max v(xdut.top)
  meas tran top_low min v(xdut.top)
  let half = rail/2
  let band = reference/10240

  * edge, plate, target: enable (track falling), then the segment 0 bit edges
  let edges_ns = vector(3)
  let edge_index = 0
  while edge_index < 3
    let edge = 1
    let entered = 0
    let at_half = 1
    let at_end = 1
    if edge_index = 0
      meas tran edge when v(track)=$&half fall=1
      if case = 0
        let error = abs(v(xdut.bot_seg14) - v(vref_s))/band
      else
        let error = abs(v(xdut.bot_seg0))/band
      end
    end
    if edge_index = 1
      meas tran edge when v(seg0)=$&half rise=1
      let error = abs(v(xdut.bot_seg0) - v(vref_s))/band
    end
    if edge_index = 2
      meas tran edge when v(seg0)=$&half fall=1
      let error = abs(v(xdut.bot_seg0))/band
    end
    let window_end = edge + 1.2u
    let half_period = edge + 625n
    meas tran entered when error=1 cross=last from=$&edge to=$&window_end
    meas tran at_half find error at=$&half_period
    meas tran at_end find error at=$&window_end
    let taken = (entered - edge)*1e9
    if entered < edge | at_half > 1 | at_end > 1 | edge > 5u
      let taken = 1e6
    end
    let edges_ns[edge_index] = taken
    let worst_ns = max(worst_ns, taken)
    let edge_index = edge_index + 1
  end

  let lowest_top = min(lowest_top, top_low)
  let highest_top = max(highest_top, top_high)
  let enable_ns = edges_ns[0]
  let rise_ns = edges_ns[1]
  let fall_ns = edges_ns[2]
  echo "input $&case vref: enable edge $&enable_ns ns, bit rise $&rise_ns ns, bit fall $&fall_ns ns, T within $&top_low to $&top_high V"
  let case = case + 1
end

* T's extremes are printed for the record and judged by no row.
let settle_ns = worst_ns
let top_min_v = lowest_top
let top_max_v = highest_top
print settle_ns top_min_v top_max_v
.endc

.end
