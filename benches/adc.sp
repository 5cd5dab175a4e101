whole-ADC conversion of nine DC inputs, default decoding

* ----------------------------------------------------------------------------
* adc.sp   nine DC conversions on transistors, logic in d_cosim
* ----------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include blocks/sar_analog.sp

* normal mode, remap pins unprogrammed
.param test_mode = 0
.include benches/converter.sp
.include benches/nine_inputs.sp

.end
