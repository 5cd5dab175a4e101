Attempts at comparator_power
============================

The project row comparator_power holds the comparator with its SR latch and its clock buffer, each on its own supply, within 0.20 uW at tt, in the power bench (four conversions at 50 kS/s).
The schematic comparator with its estimated wire loads drew 0.150 uW (comparator 0.130, clock buffer 0.020).
Each attempt below is a run of the power bench on the extracted blocks (``signoff run signoff/adc.toml --only spec``).

1. The comparator as first drawn (layout/comparator.tcl), with the tail capacitor raised from 15 um to 17 um so that comparator_resolution holds at ss_cold on the extracted netlist (design notes, note 38): 0.336 uW (comparator 0.277, clock buffer 0.058).
   The extraction puts about 15 fF on each latch node, 13 fF on set_b and reset_b, 12 fF on outp and outn, 19 fF on clk and clk_b, 13 fF on each di node and 15 fF on the tail, against 1 to 2 fF estimated on four of these nodes.
   Every one of them is precharged or swings by most of vdd once a decision, and at about 10 fF x (1.8 V)^2 a node that costs 30 fJ a decision, or 15 nW at the 500,000 decisions a second of 50 kS/s.
   The clock buffer's share tripled with the 19 fF of clk wiring inside the cell.

The row is missed after this attempt and stands in signoff/pending with 0.336 uW.
The next attempts are a denser placement of the latch, buffers and SR latch, which carry most of the wiring, and a smaller input pair's strip wiring, each read against comparator_resolution and comparator_noise at every corner.
