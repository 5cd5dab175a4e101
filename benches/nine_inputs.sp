* ----------------------------------------------------------------------------
* nine_inputs.sp   nine DC inputs and the run of the whole-ADC benches
* ----------------------------------------------------------------------------

* At the default reltol the long gear steps of the comparator's slow
* integration can hold its latch balanced for a whole clock phase, and at
* reltol=1e-4 two ss_cold decisions 65 uV apart went against each other.
.option reltol=1e-5 trtol=1

* ----------------------------------------------------------------------------
* Input: 5% to 95% of vref, one step per 20 us frame
* ----------------------------------------------------------------------------
* Each step falls 100 ns after the previous code is taken, at the start of
* tracking, so the 10 kOhm source settles for the whole tracking window.
vin     vin_s   0       pwl(0 {0.0500*vref}
+ 16.85u {0.0500*vref} 16.95u {0.1625*vref}
+ 36.85u {0.1625*vref} 36.95u {0.2750*vref}
+ 56.85u {0.2750*vref} 56.95u {0.3875*vref}
+ 76.85u {0.3875*vref} 76.95u {0.5000*vref}
+ 96.85u {0.5000*vref} 96.95u {0.6125*vref}
+ 116.85u {0.6125*vref} 116.95u {0.7250*vref}
+ 136.85u {0.7250*vref} 136.95u {0.8375*vref}
+ 156.85u {0.8375*vref} 156.95u {0.9500*vref}
+ )
rin     vin_s   vin     10k

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The 10 ns step limit keeps every edge of the 800 kHz clock resolved and
* fixes the CPU time of the run.
.control
set num_threads=1
save v(xdut.top) v(vcm) v(vin_s) v(comp_clk) v(comp) v(valid) v(track)
+    v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n 178u 0 10n
rusage time
wrdata adc_wave.txt v(xdut.top) v(vcm) v(vin_s) v(comp_clk) v(comp) v(valid) v(track)
+    v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
