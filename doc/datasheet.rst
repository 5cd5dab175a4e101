durable-segments datasheet
==========================

10-bit, 50 kS/s charge-redistribution SAR ADC with reassignable DAC segments, SKY130

1. Description
--------------

durable-segments is a single-ended 10-bit successive-approximation converter for 1.7 to 1.9 V and -40 to 85 C.
The input is sampled on the bottom plates of a split MIM capacitor DAC while the top plate is held at vcm, and a StrongARM comparator with an SR latch returns the top plate to vcm one bit a cycle.
The top four bits drive fifteen 4-unit segments through a thermometer decoder.
In normal mode the decoder is rotation-symmetric about mid-scale, and fifteen 4-bit remap pins give each physical segment capacitor its logical position.
In test mode the decoder is plain thermometer with the identity map, so one INL record shows every segment's error.
A production tester identifies the segment errors from that record and programs the pins, so the segments are reassigned without trimming any capacitor.

The converter contains five analog blocks and the SAR control, shown in the diagram below.

.. code-block:: text

    vin -[10k]-+--[sampler TG x17]--+-- main bottom plates (15 seg, b5, b4) <--[tristate drivers]--+
                                    |                                                              |
                              main array (63 Cu) ==== T --+--[RC]--[StrongARM + SR latch]--> comp --> sar_control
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
clk                       in         Clock, 800 kHz, 16 cycles a conversion
rst_n                     in         Asynchronous reset, active low
test_mode                 in         High: plain thermometer decoding and identity map, for the INL record
remap[59:0]               in         Static pins, physical segment j at position remap[4j+3:4j] xor j
code[9:0]                 out        Output code, registered at the start of cycle 11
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

@@SPEC_TABLE@@

5. Frame timing
---------------

One conversion takes sixteen clock cycles (20 us), as the table below shows.

========  =======  =====================================================================================
Cycle     Phase    Action
========  =======  =====================================================================================
0         Hold     The top-plate reset opens on the rising edge and the sampler on the falling edge. The drivers then apply the MSB trial, and comp_clk stays low
1 to 10   Convert  One bit a cycle, MSB first. comp_clk is high for the first half cycle, and the SAR register takes the decision on the falling edge
11        Output   code[9:0] is registered on the rising edge and valid is high for the cycle. Tracking starts
11 to 15  Track    Sampler on, T held at vcm and B at vss, main drivers tristate, sub drivers low (6.25 us)
========  =======  =====================================================================================

There are exactly ten decisions in a frame, and comp_clk is never high while the sampler is on.
The comparator takes 10 to 17 ns to decide at 0.45 mV of overdrive (tables/delay_comparator.csv), well inside the 625 ns half cycle.

6. Power
--------

@@POWER@@

7. Production test and calibration
----------------------------------

7.1 Procedure
~~~~~~~~~~~~~

The tester procedure (durable_segments/tester.py) runs as follows.

1. The sensitivity matrix is built from the real-number model in test mode, with one static INL column for each of 23 capacitors (the fifteen segments, b5, b4, the four sub-DAC plates, Cb and Ct) raised by 0.1%.
2. Its singular values are taken, and the rank is set at the largest drop between neighbours. It must equal the model's rank of 20 (21 switched plate weights, less the gain that the endpoint line takes out), or the procedure stops.
3. The tester sets test_mode and clears the pins, then takes an INL record from a ramp that runs from 10 mV below zero to 10 mV above full scale at no fewer than 32 samples a code, so that a 4-sigma comparator offset cannot hide an end code.
4. The minimum-norm fit of the record gives each capacitor's deviation from their mean, and the residual ratio is printed.
5. The segments are assigned greedily from both ends at once. Segment 1 takes the capacitor that keeps its running sum of deviation smallest, then segment 15 does the same from the top, and so on inwards.
6. The assignment is checked to be a permutation, written as the fifteen pins, read back from the converter and compared.
7. One more INL record in normal mode confirms the result, and the part fails when its peak INL exceeds 1.0 LSB.

An INL record is a CSV file of codes 0 to 1023, each once, with finite values and zero INL at the endpoint codes.
Its header records test_mode and the pins.
A truncated, garbled, non-finite, duplicated or wrong-mode record is refused with a clear error, and no pin file is written.

7.2 Results
~~~~~~~~~~~

@@CALIBRATION@@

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

@@CURVES@@
