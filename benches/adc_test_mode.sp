whole-ADC conversion of nine DC inputs, test mode

* ----------------------------------------------------------------------------
* adc_test_mode.sp   nine DC conversions in test mode
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include blocks/sar_analog.sp

* test mode: plain thermometer decoding, identity map
.param test_mode = 1
.include benches/converter.sp
.include benches/nine_inputs.sp

.end
