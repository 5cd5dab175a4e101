durable-segments datasheet
==========================

10-bit, 50 kS/s charge-redistribution SAR ADC with reassignable DAC segments, SKY130

1. Description
--------------

durable-segments is a single-ended 10-bit successive-approximation converter for 1.7 to 1.9 V and -40 to 85 C.
The input is sampled on the bottom plates of a split MIM capacitor DAC while the top plate is held at vcm, and a clocked comparator (a dynamic-bias preamp, a latch and an SR latch) returns the top plate to vcm one bit a cycle.
The top four bits drive fifteen 4-unit segments through a thermometer decoder.
In normal mode the decoder is rotation-symmetric about mid-scale, and fifteen 4-bit remap pins give each physical segment capacitor its logical position.
In test mode the decoder is plain thermometer with the identity map, so one INL record shows every segment's error.
A production tester identifies the segment errors from that record and programs the pins, so the segments are reassigned without trimming any capacitor.

The converter contains five analog blocks and the SAR control, shown in the diagram below.

.. code-block:: text

    vin -[10k]-+--[sampler TG x17]--+-- main bottom plates (15 seg, b5, b4) <--[tristate drivers]--+
                                    |                                                              |
                              main array (63 Cu) ==== T --+--[RC]--[preamp, latch + SR]--> comp --> sar_control
                                                     |  [reset T->vcm]                             |  test_mode, remap[59:0]
                                              bridge Cb (16/15 Cu)                                 |  code[9:0], valid,
                                                     |                                             |  remap_error
                                     sub array 8,4,2,1 Cu + Ct ==== B  [reset B->vss]              |
                                                     sub bottom plates <--[drivers]----------------+

The unit capacitor Cu is a 4 x 4 um cap_mim_m3_1 (34.6 fF at tt as extracted).
One main unit weighs 16 LSB, so a segment weighs 64 LSB.
The bridge capacitor makes the sub-DAC full scale plus one sub-LSB equal one main unit, and the termination capacitor takes up the extracted bridge-node parasitic.

2. Pins
-------

The table below lists the pins of the converter.

========================  =========  ==================================================================
Pin                       Direction  Function
========================  =========  ==================================================================
vin                       in         Analog input, 0 to 1.016 vref, from a source of up to 10 kOhm
vref                      in         Reference, 1.2 V
vcm                       in         Common mode, 0.9 V
vdd, vss                  supply     1.7 to 1.9 V, ground
vdd_comparator            supply     1.7 to 1.9 V, the comparator on its own pin, at vdd's level
vdd_clock                 supply     1.7 to 1.9 V, the comparator's clock buffer on its own pin, at vdd's level
clk                       in         Clock, 800 kHz, 16 cycles a conversion
rst_n                     in         Asynchronous reset, active low
test_mode                 in         High: plain thermometer decoding and identity map, for the INL record
remap[59:0]               in         Static pins, physical segment j at position remap[4j+3:4j] xor j
code[9:0]                 out        Output code, registered at the falling edge in cycle 10
valid                     out        High for one clock cycle when code changes
remap_error               out        High when the pins are not a permutation of positions 0 to 14
========================  =========  ==================================================================

Unprogrammed pins (all zero) give the identity map.
A map that repeats a position or uses position 15 is never applied: the decoder falls back to the identity map and raises remap_error.

3. Operating conditions
-----------------------

Every figure in section 4 holds over the conditions in the table below.

==========================  ==========================  =============================================
Condition                   Range                       Corners simulated
==========================  ==========================  =============================================
Supply vdd                  1.7 to 1.9 V                1.8 V (tt), 1.7 V (ss_cold), 1.9 V (ff_hot)
Temperature                 -40 to 85 C                 27 C (tt), -40 C (ss_cold), 85 C (ff_hot)
Process                     SKY130 tt, ss, ff           resistors and capacitors high at ss_cold, low at ff_hot
Reference and common mode   1.2 V and 0.9 V             from the bench through 10 Ohm and 100 Ohm
Clock                       800 kHz, 1 ns edges         through 1 kOhm into a kit buffer
Sample rate                 50 kS/s
==========================  ==========================  =============================================

4. Electrical characteristics
-----------------------------

Every figure in the tables below was printed by the whole sign-off run ``signoff run signoff/adc.toml`` inside the CI run of commit d8bdb5c (README, section 8), which CI repeats on every commit.
The worst figure over the corners is given, with its corner, and the margin is its distance from the limit.
Transistor figures come from the five extracted blocks, and model figures from the real-number model with its parameters from block simulations at the same corner.

=========================  ======================  ====================  =============  ==========================================
Row                        Limit                   Worst figure          Margin         Source
=========================  ======================  ====================  =============  ==========================================
Power                      at most 6 uW            1.632 uW (tt)         4.368 uW       transistors (analog) and the flow's report
Code error, typical        at most 1.0 LSB         0.691 LSB (tt)        0.309 LSB      transistors, five mismatch samples
Code error, corners        at most 2.5 LSB         0.592 LSB (tt)        1.908 LSB      transistors, not measured at ss_cold
Comparator decision        at most 50 ns           38.70 ns (ss_cold)    11.30 ns       extracted comparator
Sub-DAC weight             15.7 to 16.3 LSB        15.951 LSB (ff_hot)   0.251 LSB      extracted blocks, every corner
Identification             at most 0.25            0.0554 (ss_cold)      0.1946         model, 200 draws at every corner
Trim yield                 at least 90%            99.0% (tt)            9.0%           model, 200 draws at every corner
Agreement                  at most 0.5 LSB         0.216 LSB (tt)        0.284 LSB      model against transistors, not measured at ss_cold
SNDR (stretch)             at least 57 dB          58.91 dB (ff_hot)     1.91 dB        model, comparator noise an estimate
Logic bench                no failure              0 of 3313 checks                     RTL around the model
Reset test                 no unknown output       0                                    RTL in Icarus
Route violations           none                    0                                    stock OpenROAD flow
Setup slack, slow          at least 0              367.17 ns             367.17 ns      routed, 5% derate
Hold slack, slow           at least 0              0.658 ns              0.658 ns       routed, 5% derate
Setup slack, fast          at least 0              372.74 ns             372.74 ns      routed, 5% derate
Hold slack, fast           at least 0              0.217 ns              0.217 ns       routed, 5% derate
=========================  ======================  ====================  =============  ==========================================

The project's own rows, in the table below, hold the budgets that the specification's rows and the power revision depend on. Logic power, comparator power and the power budget are missed, trip agreement is not measured at ss_cold, and all stand in signoff/pending.

=========================  ======================  ====================  =============  ==========================================
Row                        Limit                   Worst figure          Margin         Source
=========================  ======================  ====================  =============  ==========================================
Bottom-plate weights       at most 0.125 LSB       0.085 LSB (ff_hot)    0.040 LSB      extracted blocks, 21 weights
Comparator noise           at most 0.25 LSB rms    0.181 LSB (ff_hot)    0.069 LSB      estimate from .noise, input network included
Comparator offset sigma    at most 2.5 mV          1.71 mV (tt)          0.79 mV        extracted, 30 mismatch samples
Trip agreement             at most 0.25 LSB        0.224 LSB (tt)        0.026 LSB      model's trip point against the transistors' bracket
Comparator power           at most 0.20 uW         0.336 uW (tt)         missed         extracted comparator and its clock buffer
Logic power                at most 0.40 uW         1.079 uW (tt)         missed         the flow's report, three recorded attempts
Power budget               at most 0.80 uW         1.632 uW (tt)         missed         power bench and the flow's report
Unconstrained endpoints    none                    0                                    routed, both corners
Sampler settling           at most 6250 ns         703 ns (ss_cold)      5547 ns        extracted blocks
Reset settling             at most 6250 ns         760 ns (ss_cold)      5490 ns        extracted blocks
Driver settling            at most 625 ns          127 ns (ss_cold)      498 ns         extracted blocks
=========================  ======================  ====================  =============  ==========================================

The code error compares each integer output code with the line through the two end conversions, each refined by its end-of-conversion residue, at nine DC inputs from 5% to 95% of vref through 10 kOhm, in normal mode with the pins unprogrammed.
In test mode the same inputs gave 0.517 LSB at tt (``make test_mode`` on the design of commit b81e4e0, transistors).

5. Frame timing
---------------

One conversion takes sixteen clock cycles (20 us), as the table below shows.

========  =======  =====================================================================================
Cycle     Phase    Action
========  =======  =====================================================================================
0         Hold     The top-plate reset opens on the rising edge and the sampler on the falling edge. The drivers then apply the MSB trial, and comp_clk stays low
1 to 10   Convert  One bit a cycle, MSB first. comp_clk is high for the first half cycle, and the SAR register takes the decision on the falling edge
11        Output   code[9:0], registered with the last decision at the falling edge in cycle 10, is valid, and valid is high for the cycle. Tracking starts
11 to 15  Track    Sampler on, T held at vcm and B at vss, main drivers tristate, sub drivers low (6.25 us)
========  =======  =====================================================================================

There are exactly ten decisions in a frame, and comp_clk is never high while the sampler is on.
The drawn comparator decides in 38.70 ns at 0.5 LSB of overdrive at ss_cold (comparator bench on the extracted comparator, sign-off run of section 4), well inside the 625 ns half cycle. That bench has not been run on the extracted comparator at tt or ff_hot.
The 8.8 to 29.9 ns at 0.45 mV of tables/delay_comparator.csv (ff_hot to ss_cold) come from the schematic netlist of commit b95c215, before the comparator was drawn and its tail capacitor raised from 15 um to 17 um.

6. Power
--------

The power at 50 kS/s, 1.8 V and 27 C is broken down in the table below (power bench and flow bench at tt in the sign-off run of section 4). Each analog part has its own supply pin in the bench, averaged over four conversions whose input steps from mid-scale to 80%, 20% and back, and a source that sinks on average counts as zero.

=====================================  ==========  =====================================================
Part                                   Power       Source
=====================================  ==========  =====================================================
Comparator with its SR latch           0.277 uW    extracted comparator, vdd_comparator
Comparator's clock buffer              0.058 uW    transistors, vdd_clock, drawn clk net
Drivers' and switches' kit cells       0.034 uW    transistors, vdd
DAC switching                          0.183 uW    extracted blocks, vref
vcm                                    0 uW        transistors; it sinks 0.00001 uW on average, counted as zero
Analog total                           0.552 uW
Logic                                  1.079 uW    flow report at tt Liberty, activity from the routed netlist
Total                                  1.632 uW    limit 6 uW; the power revision's budget of 0.80 uW is missed
=====================================  ==========  =====================================================

With the model's median SNDR at tt from the same run (58.91 dB, an ENOB of 9.49 bits), the Walden figure of merit P / (2^ENOB fs) is 45 fJ a conversion step. The analog parts alone come to 15 fJ a conversion step.
The schematic comparator took 0.327 pJ a decision at 0.5 LSB overdrive at tt and 0.416 pJ at ff_hot (comparator bench, ``signoff sim signoff/adc.toml comparator --corner C --samples 0``); the extracted comparator has not been run at those corners.

7. Production test and calibration
----------------------------------

7.1 Procedure
~~~~~~~~~~~~~

The tester procedure (durable_segments/tester.py) runs as follows.

1. The sensitivity matrix is built from the real-number model in test mode, with one static INL column for each of 23 capacitors (the fifteen segments, b5, b4, the four sub-DAC plates, Cb and Ct) raised by 0.1%.
2. Its singular values are taken, and the rank is set at the largest drop between neighbours. It must equal the model's rank of 20 (21 switched plate weights, less the gain that the endpoint line takes out), or the procedure stops.
3. The tester sets test_mode and clears the pins, then takes an INL record from a ramp that runs 13.3 mV below zero to 13.3 mV above full scale at no fewer than 32 samples a code (the mean trip point plus four times the 2.5 mV offset sigma, both referred to the input), so that a 4-sigma comparator offset cannot hide an end code.
4. The minimum-norm fit of the record gives each capacitor's deviation from their mean, and the residual ratio is printed.
5. The segments are assigned greedily from both ends at once. Segment 1 takes the capacitor that keeps its running sum of deviation smallest, then segment 15 does the same from the top, and so on inwards.
6. The assignment is checked to be a permutation, written as the fifteen pins, read back from the converter and compared.
7. One more INL record in normal mode confirms the result, and the part fails when its peak INL exceeds 1.0 LSB.

An INL record is a CSV file of codes 0 to 1023, each once, with finite values and zero INL at the endpoint codes.
Its header records test_mode and the pins.
A truncated, garbled, non-finite, duplicated or wrong-mode record is refused with a clear error, and no pin file is written.

7.2 Results
~~~~~~~~~~~

The table below gives the calibration bench's figures at each corner in the run of section 4, from the model over 200 fixed-seed draws of every unit capacitor at 1% sigma, with the comparator's trip point drawn from a Gaussian of 2.5 mV sigma (the comparator_offset row's limit) about the corner's own.

=====================================================  ========  ========  ========
Figure                                                 tt        ss_cold   ff_hot
=====================================================  ========  ========  ========
Identification error over spread, pooled               0.0554    0.0554    0.0553
Identification error over spread, 90th percentile      0.083     0.083     0.084
Residual ratio of the fit, median                      0.128     0.105     0.127
Peak static INL before reassignment, 90th percentile   1.50 LSB  1.49 LSB  1.52 LSB
Peak static INL after reassignment, 90th percentile    0.75 LSB  0.72 LSB  0.73 LSB
Draws within 1.0 LSB after reassignment (trim yield)   99.0%     99.0%     99.5%
Confirming records within 1.0 LSB (noise on)           98.0%     99.0%     99.0%
SNDR after reassignment, median (estimate)             58.91 dB  59.48 dB  58.91 dB
SNDR after reassignment, 10th percentile (estimate)    57.90 dB  58.36 dB  57.94 dB
One-ended fill, peak INL 90th percentile (no row)      0.56 LSB  0.54 LSB  0.55 LSB
Ramp over-range at each end                            13.5 mV   13.4 mV   13.6 mV
Records refused                                        0         0         0
=====================================================  ========  ========  ========

The identification row adds 0.1 LSB rms of seeded noise to each draw's static test-mode INL.
The trim-yield row judges each draw's static INL after reassignment with the comparator noise off, because a confirming record carries the comparator's noise into its peak.
The SNDR is taken from a coherent sine of 2048 conversions at -0.5 dBFS with the comparator noise on, so it is an estimate like the noise itself.
The specified two-ended assignment leaves a larger peak than a one-ended fill, because under the rotation-symmetric decoder only positions 0 to 6 reach the INL one at a time.
The one-ended figure is printed beside the row and gates nothing.

8. Stability and start-up
-------------------------

The converter contains no feedback amplifier and no self-biased block.
The comparator is clocked and reset every cycle, the drivers and switches are logic-driven, and the reference and common mode come from outside, so no stability or start-up analysis applies.

9. Layout
---------

The DAC array is drawn by layout/dac_array.py in common centroid with a ring of dummies, as the picture below shows.

.. image:: layout.png

The extracted bridge-node parasitic (8.58 fF) set the termination capacitor, and the extracted T-B coupling (0.212 fF) was taken off the bridge capacitor.
The array is clean in Magic and KLayout DRC and matches its schematic in netgen LVS (signoff/dac_array.toml).

10. Typical curves
------------------

The static INL of one calibration draw at tt, before and after reassignment, is shown below (model, parameters from tests/cases/parameters_tt.txt).

.. image:: inl.png

The output spectrum of the same draw after reassignment, with the comparator noise on, is shown below.

.. image:: spectrum.png

The transfer and code error at the nine DC inputs on transistors, at every corner, are shown below.

.. image:: transfer.png

The schematic comparator's decision time against overdrive (tables/delay_comparator.csv, schematic netlist of commit b95c215, not the drawn comparator) is shown below.

.. image:: comparator_delay.png

doc/make_plots.py (``make plots``) draws these curves from a whole sign-off run, with numpy, scipy and matplotlib.
