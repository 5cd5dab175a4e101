whole-ADC conversions of a held sine with seeded comparator noise

* ----------------------------------------------------------------------------
* spectrum.sp   held-sine conversions for the output spectrum
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include blocks/sar_analog.sp

.param test_mode = 0
.include benches/converter.sp

* as in the adc bench, so that slow latch decisions are resolved
.option reltol=1e-5 trtol=1

* ----------------------------------------------------------------------------
* Input: one held level for each of 16 frames
* ----------------------------------------------------------------------------
* The spectrum script replaces this line with a PWL that steps 100 ns after
* each code is taken, at the start of tracking, to the next sine sample. It
* also replaces the vcm source with one that carries the comparator noise.
vin     vin_s   0       {0.5*vref}
rin     vin_s   vin     10k

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The last of the 16 codes is taken at 317.35 us.
.control
set num_threads=1
save v(xdut.top) v(vcm) v(vin_s) v(comp_clk) v(comp) v(valid) v(track)
+    v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n 318u 0 10n
rusage time
wrdata adc_wave.txt v(xdut.top) v(vcm) v(vin_s) v(comp_clk) v(comp) v(valid) v(track)
+    v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
