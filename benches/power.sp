analog power of the converter at 50 kS/s

* ----------------------------------------------------------------------------
* power.sp   analog supply power over four conversions
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include blocks/sar_analog.sp

* normal mode, remap pins unprogrammed
.param test_mode = 0
.include benches/converter.sp

* At the default reltol the long gear steps of the comparator's slow
* integration can hold its latch balanced for a whole clock phase.
.option reltol=1e-4

* ----------------------------------------------------------------------------
* input: mid-scale, 80%, 20% and mid-scale of vref, one level per frame
* ----------------------------------------------------------------------------
* The input steps both ways and ends where it began, so the charge that the
* bottom plates push into vcm while tracking a rising input is taken back on
* a falling one, as for a signal that stays within its range.
vin     vin_s   0       pwl(0 {0.5*vref}
+ 16.85u {0.5*vref} 16.95u {0.8*vref}
+ 36.85u {0.8*vref} 36.95u {0.2*vref}
+ 56.85u {0.2*vref} 56.95u {0.5*vref}
+ )
rin     vin_s   vin     10k

* ----------------------------------------------------------------------------
* run
* ----------------------------------------------------------------------------
* Power is averaged over four whole frames from cycle 0 of the first
* conversion. Each source's power includes its own series resistor, and a
* source that delivers power prints a positive figure.
.control
set num_threads=1
save i(vdd) i(vcomp) i(vclock) i(vref) i(vcm) v(vdd) v(vref_s) v(vcm_s)
tran 2n 83.5u 0 10n
meas tran current_vdd        avg i(vdd)    from=3u to=83u
meas tran current_comparator avg i(vcomp)  from=3u to=83u
meas tran current_clock      avg i(vclock) from=3u to=83u
meas tran current_vref       avg i(vref)   from=3u to=83u
meas tran current_vcm        avg i(vcm)    from=3u to=83u
meas tran level_vdd          avg v(vdd)    from=3u to=83u
meas tran level_vref         avg v(vref_s) from=3u to=83u
meas tran level_vcm          avg v(vcm_s)  from=3u to=83u
let vdd_uw          = -current_vdd*level_vdd*1e6
let comparator_uw   = -current_comparator*level_vdd*1e6
let clock_buffer_uw = -current_clock*level_vdd*1e6
let vref_uw         = -current_vref*level_vref*1e6
let vcm_uw          = -current_vcm*level_vcm*1e6
print vdd_uw comparator_uw clock_buffer_uw vref_uw vcm_uw
.endc

.end
