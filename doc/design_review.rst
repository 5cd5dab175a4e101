Design review
=============

1. Findings
-----------

The architecture was reviewed by reading and hand arithmetic before any circuit was simulated.
The table below keeps each finding with its failing case, its severity, the fix and the test or run that covers it.
A finding whose part is not built yet says so, and its part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The MSB was decided in the hold cycle, with the sampler still on, so 0.06 V read 512 instead of 50.
     - blocks linearity
     - Cycle 0 holds only, decisions run in cycles 1 to 10, the code is registered in cycle 11 and tracking is cycles 11 to 15 (rtl/sar_control.sv).
     - The ADC bench at 5% and 95% of vref (codes 50 and 957 at tt), and the logic bench (benches/logic_bench.sv, row logic_bench), which fails whenever comp_clk rises while the sampler is on, a frame holds the sample for less than half a cycle before its first decision, or a frame takes other than ten decisions.
   * - R2
     - A residue-refined code error cancels a wrong final code.
     - blocks linearity
     - Integer codes are compared with the endpoint line, only the end conversions are refined, and a residue outside one LSB below the threshold fails the bench.
     - tests/test_measure.py, the planted wrong decision.
   * - R3
     - Test mode leaves the rotation-symmetric decoder and the remap unexercised on transistors.
     - blocks linearity and agreement
     - The transistor rows run normal mode with unprogrammed pins.
     - The ADC bench itself. `make test_mode` runs the same nine inputs in test mode on transistors, and its result is recorded in the README.
   * - R4
     - Integer codes of model and transistors differ at a code edge.
     - blocks agreement
     - Residue-refined values are compared with the model's noise off.
     - The agreement bench (row agreement) compares refined values with the model's noise off and one threshold for both sides. tests/test_agreement.py holds a known pair, a tie at a code edge (codes 512 and 511, 0.002 LSB apart once refined) and the worst in both orders. An earlier account said that at ss_cold the fourth input converted to 391 on transistors and 390 in the model. With the model refined at its own trip point (finding D1) both sides converted every input to the same code at ss_cold (391 for the fourth), with the old comparator and with the new one.
   * - R5
     - A sub-DAC weight in units of the sub-LSB always reads 16.
     - blocks sub_dac_weight
     - The LSB is the whole DAC's full-scale step over 1024 (durable_segments/dac.py).
     - tests/test_dac.py (a doubled sub-DAC reads 31.5). Ct left at one unit cannot serve as the planted fault, because the weight moves only 0.94 LSB per unit of Ct, so the 1.5 fF slip moves it by 0.04 LSB. The planted bridge_one_unit fault (Cb drawn as one unit, about 0.9 LSB of sub-DAC error) is aimed at trim_yield through the model's parameters.
   * - R6
     - A remap that is not a permutation drops 64 codes.
     - degrades trim
     - The logic falls back to the identity map and raises remap_error.
     - The logic bench's cases with a repeated position, position 15 and all pins zero, each expecting the identity map and remap_error, beside a reversed and a shuffled map. tests/test_tester.py refuses to write a map with a repeat or position 15, and a pin file that is not a permutation.
   * - R7
     - A normal-mode INL record is identified silently.
     - degrades trim
     - The tester sets the mode itself and refuses a record not taken in test mode.
     - tests/test_inl.py: a normal-mode record is refused for identification, and a header without pins is refused.
   * - R8
     - A record with one NaN line parses and writes a map.
     - degrades the refusal test
     - Codes 0 to 1023 once each, finite values, zero endpoint INL and the model's rank are required.
     - tests/test_inl.py and tests/test_tester.py, with case files in tests/cases/ written by tests/cases/inl_cases.py: nan, inf, a missing code, a duplicate code, a nonzero endpoint, a garbled line and three truncated files are refused and write no pins. A sensitivity matrix whose rank at the drop differs from the model's rank of 20 is refused.
   * - R9
     - A 5 mV comparator offset hides the end codes from a ramp that starts at 0 V.
     - can block trim_yield
     - The ramp runs past each end of the range by the mean trip point plus four times the comparator_offset row's 2.5 mV sigma limit, both referred to the input (13.3 mV at tt), and the model draws the offset from a Gaussian of that sigma (finding D3).
     - The comparator_offset row holds the trip point's sigma within 2.5 mV at T, so four sigma at the input fits the over-range. The calibration bench draws the offset from a Gaussian of 2.5 mV sigma about the corner's own trip point, and a refused record counts against the yield (refused_draws). tests/test_tester.py passes a draw at four sigma plus the mean at both ends and refuses one three codes beyond the over-range.
   * - R10
     - The sampler and vcm reset barely conduct at ss_cold.
     - degrades settling
     - Low-threshold transmission gates in the sampler and the top-plate reset, sized from tables/switch_*.csv.
     - The ADC bench at ss_cold, whose conversion of 1.005 V is recorded in the README, the sampler_settling and reset_settling rows at every corner, and the crossing runs (crossings/results.md).
   * - R11
     - CI time was never counted.
     - degrades margin
     - Explicit time step in the ADC bench and its CPU time measured.
     - The README records the analysis time of one whole-ADC run.
   * - R12
     - T-B coupling had no budget.
     - can block sub_dac_weight
     - Cu of 34 fF, Cb less the extracted T-B coupling, Ct = Cu less the extracted bridge-node parasitic, B kept in its own block beside a vss dummy column.
     - sub_dac_weight on the extracted array at every corner, in signoff/dac_array.toml and signoff/adc.toml.
   * - R13
     - Trim yield was judged on a noisy confirming record.
     - degrades trim_yield
     - The row judges static INL from the model after reassignment.
     - The calibration bench judges each draw by its static INL after reassignment, from transition levels with the comparator noise off. The confirming record's pass rate is printed beside it as confirmed_pct and gates nothing.

The review also noted, without a fix, that the specified two-ended greedy suits plain thermometer decoding, while under the rotation-symmetric decoder only positions 0 to 6 reach the INL one at a time.
The procedure is built as specified. The calibration bench prints the 90th-percentile peak INL and the yield of a one-ended fill beside it (peak_inl_one_ended_p90, one_ended_yield_pct), which gate nothing.

2. Cases from the second review
-------------------------------

The second review worked cases through the architecture and the specification without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Rule
     - State
   * - 1
     - The drawn main array is judged only by the sub-DAC weight. A 3 fF coupling from the b5 wire to T makes b5 weigh 33.5 LSB while the sub-DAC row still reads 15.98, and reassignment cannot correct b5 or b4.
     - Once the array is drawn, the whole-ADC linearity bench uses its extracted netlist, and the DAC bench checks all 21 extracted bottom-plate weights against their nominal ratios.
     - Closed. The whole-ADC benches simulate the extracted array, and the dac bench prints all 21 extracted weights. The bottom_plate_weights row holds the worst excess within 0.125 LSB at every corner, and the planted layout fault (a sub3 unit on the sub2 plate) fails it at 1.00 LSB.

3. Findings on the first cut
----------------------------

The first cut was reviewed from its whole-ADC waveforms, two variants of the tt run and hand analysis of the netlists.
The table below keeps each finding with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Trapezoidal integration rang point to point on the floating top plate (0.45 mV pk-pk in hold) and on vcm behind 100 Ohm.
     - degrades agreement
     - Every simulation of both configurations uses gear ([spice] options).
     - `make integration` runs the adc bench under trap and gear side by side, with the CPU times in the README.
   * - C2
     - The residue window's tolerance fell to 0.0101 LSB, and a residue of -1.0322 LSB failed the whole bench.
     - blocks linearity_typical
     - The tolerance has a floor of 0.25 LSB, the comparator's noise budget, in durable_segments/measure.py.
     - tests/test_measure.py: a residue 0.03 LSB outside a 0.01 LSB half bracket passes, both sides, and the planted wrong decision still fails with a wide and a narrow bracket.
   * - C3
     - The threshold taken at the middle of its bracket biased every code error, and a true 1.00 LSB printed 0.85.
     - degrades linearity rows and agreement
     - The code error is evaluated at both ends of the bracket and the larger worst error is printed.
     - tests/test_measure.py: the known-answer case prints its true 1.00 LSB, and the former case prints 1.20 and 0.50 at its two ends.
   * - C4
     - The floating comparator tail recharged through the pair and took charge from the floating T, so decisions 2 to 10 saw -49 to -91 uV more than the first.
     - degrades agreement
     - The tail is pulled to vdd while clk is low.
     - The comparator bench sets T as a floating node on the drawn array before each decision and prints the offset of decisions 2 to 10 against the first (zero within 2 uV at every corner).
   * - C5
     - The input network's kT/C alone took 30 to 41% of the noise budget, with the StrongARM's own noise estimated at 0.25 to 0.5 LSB.
     - degrades the noise budget and sndr
     - Pair in weak inversion behind a long tail, 76 fF on each integration node (since replaced by the dynamic-bias preamp of finding E1).
     - The comparator_noise row, an estimate from .noise with the network included, within 0.25 LSB rms at every corner.
   * - C6
     - A trip-point sigma of 3.9 mV put three sigma beyond the 10 mV over-range of the calibration ramp.
     - degrades trim yield
     - Input devices of 12 um2 each.
     - The comparator_offset row, sigma over 30 fixed-seed samples at tt within 2.5 mV.
   * - C7
     - Driver settling and comparator regeneration were claimed without a generated table.
     - degrades the sizing record
     - tables/make_delays.py writes tables/delay_driver.csv and tables/delay_comparator.csv from the blocks' netlists at each corner, cited at the devices.
     - `make delays`. The table corrected the driver's comment (83 ns, not 61 ns, for a 4-unit segment rising at ss_cold).

4. Findings on the landed design
--------------------------------

The landed design was reviewed from a clean-clone CI run, the whole-ADC waveforms at ss_cold, short simulations of the comparator's trip point and a split-supply copy of the power deck.
The table below keeps each finding with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The model was refined with the transistors' threshold, so its own trip point cancelled. At ss_cold the transistors' bracket ran from 0.281 to 0.447 mV while the model took 0.168 mV from a deck whose plates were held through 2 kOhm.
     - degrades agreement
     - The agreement refines the model at its own trip point and the transistors at each end of their bracket (durable_segments/agreement.py). The parameter deck holds every plate with its real driver behind the kit inverter and takes the trip point with the plates of codes 50 and 957, and the model takes their mean. The comparator bench loads the plates the same way.
     - tests/test_agreement.py (a model that converts exactly as the transistors but claims a trip point 0.3 mV higher shows 0.36 LSB, where a shared threshold gave zero). The agreement bench prints the model's trip point against the bracket, held by the project row trip_agreement within 0.25 LSB at every corner. With the new comparator the agreement bench at ss_cold put the model's trip point (0.349 mV) inside the transistors' bracket (0.279 to 0.444 mV), 0.099 LSB from its far end, with every code equal on both sides (`signoff sim signoff/adc.toml agreement --corner ss_cold --samples 0`). The README gives every corner from the whole sign-off run.
   * - D2
     - The power bench subtracted the 0.018 uW that its rising staircase pushed back into vcm.
     - degrades power
     - A source that sinks on average counts as zero, and the input steps from mid-scale to 80%, 20% and back to mid-scale.
     - tests/test_power_bench.py (a sinking vcm counts as zero, a missing source fails). The power bench at tt reads -0.00003 uW on vcm and counts it as zero (vcm_counted_uw).
   * - D3
     - The 10 mV over-range at the input held only 3.55 sigma of the offset measured at T, and the uniform 5 mV offset draw could never be refused.
     - degrades trim yield
     - The ramp's over-range is the mean trip point plus four times the 2.5 mV sigma limit, both referred to the input through the sampling share of T's capacitance (13.3 mV at tt). The calibration bench draws the offset from a Gaussian of 2.5 mV sigma about the corner's own trip point.
     - tests/test_tester.py: four sigma plus the mean passes at both ends, three codes beyond the over-range is refused with "never reached code 0" or "code 1023". The calibration bench prints refused_draws. The calibration bench at tt ramps 13.31 mV past each end, draws offsets up to 2.90 sigma and refuses no record (refused_draws = 0, `signoff sim signoff/adc.toml calibration --corner tt --samples 0`).

5. Findings on the power revision's plan
----------------------------------------

The power revision's plan was reviewed by hand, with short transients of the comparator and a small Icarus model of the proposed sequencing.
The table below keeps each finding with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Stopping the comparator's tail at the decision saves about 43 fJ of 900 fJ and floats the losing latch node, so the SR latch's first buffer conducts up to 10.8 uA at ff_hot.
     - blocks comparator_power
     - A dynamic-bias preamp and a separate latch (blocks/comparator.sp): the pair discharges two 25 fF integration nodes into a 0.46 pF tail capacitor, so its integration ends after a fixed common-mode drop, and a latch of PMOS inputs with its nodes reset to vss decides. The stop devices cut the tail only after a buffered latch output has switched, so both latch nodes have reached vdd and vss and none floats, and the tail, the integration nodes and the latch's inner nodes are all precharged while clk is low, so every decision starts from one state.
     - The comparator bench prints the supply current late in the high phase and the energy per decision against overdrive at every corner. At ff_hot it draws 0.022 uA late in the high phase, and a decision at 0.5 LSB takes 0.327 pJ at tt and 0.416 pJ at ff_hot (`signoff sim signoff/adc.toml comparator --corner C --samples 0`, schematic comparator on the extracted array). The project row comparator_power holds the comparator with its clock buffer at 0.150 uW at tt, within 0.20 uW.
   * - E2
     - A SAR bit clocked by comp gets no edge when a decision repeats the last one, and a strobe taken inside the comparator leads its data.
     - blocks linearity and agreement
     - Every SAR clock is derived from clk: bit k is clocked by the falling edge of clk gated by the held decode of its own cycles (rtl/sar_control.sv). No register is clocked by comp.
     - The logic bench converts 0.95 of vref right after a conversion that ended on comp = 0. The logic bench passed all 3313 checks, and the adc bench at tt converted its nine inputs with a code error of 0.469 LSB on the new logic and comparator.
   * - E3
     - With rst_n held low from power-up a bit clocked only at its own decode never takes its reset value.
     - blocks logic_reset
     - While rst_n is low every gated clock passes clk.
     - The reset test holds rst_n low from time zero. It counted no unknown output.
   * - E4
     - Two edges a bit convert 705 LSB to 768, and the budget's lines did not add up.
     - budget
     - Three edges a bit (reload, trial, decision), a ripple counter with held decodes, logic budgeted at 0.40 uW and the total at 0.80 uW.
     - The logic bench converts 705 LSB. The project row logic_power holds the flow's report at tt within 0.40 uW. The logic bench's 705 LSB case passed. The flow's report gave 1.0793 uW after three recorded attempts (doc/attempts/logic_power.rst), so logic_power and the 0.80 uW budget (project row power_budget, 1.430 uW) stand in signoff/pending.
   * - E5
     - Extraction numbers the comparator's devices and splits the input pair into one device per finger, so a noise deck that names xin_p and xin_n stops on an undefined vector and the model gets no comparator_noise parameter at any corner.
     - blocks comparator_noise, agreement, identification and trim_yield
     - The noise bench (durable_segments/noise_bench.py) reads the simulated netlist, finds every nfet of the comparator whose gate is gate_p or gate_n, checks that both sides have the same total width, and writes the deck's two noise sums from their names. The block parameters use the same deck. Every other bench probes nets of sar_analog or of the comparator by name, which extraction keeps.
     - tests/test_noise_bench.py finds the schematic's two devices and the four fingers of a finger-by-finger case (tests/cases/comparator_fingers.spice), and refuses unequal sides and a missing side. On the extracted comparator the noise bench printed 0.176 (tt), 0.120 (ss_cold) and 0.181 (ff_hot) LSB rms, and the calibration bench, whose model parameters include that noise, ran at every corner (`signoff run signoff/adc.toml` in the CI run of commit d8bdb5c).
   * - E6
     - The documents gave the schematic comparator's decision times as the product's; the drawn comparator takes 38.70 ns at ss_cold.
     - degrades the datasheet
     - Each decision time names its netlist.
     - No test; datasheet sections 5 and 10, README section 6.
