# durable-segments

durable-segments is a 10-bit, 50 kS/s single-ended charge-redistribution SAR ADC on SKY130, for 1.7 to 1.9 V and -40 to 85 C, drawing under 6 uW.
The input is sampled on the bottom plates of a split MIM capacitor DAC while the top plate is held at vcm.
The top four bits drive fifteen 4-unit segments through a thermometer decoder which, in normal mode, is rotation-symmetric about mid-scale and takes each physical segment's position from fifteen 4-bit remap pins.
A production tester identifies each segment capacitor's error from one INL record taken in test mode and then reprograms the pins, so that the segments are reassigned without trimming any capacitor.

The analog blocks are SPICE subcircuits on the SKY130 PDK, sized from gm/ID, switch and delay tables generated in ngspice (tables/).
The DAC array is drawn by a short gdstk script and the comparator, sampler, driver and reset switch by short Magic scripts with the kit's device generators, and every bench simulates their extracted netlists.
The SAR control is synthesisable SystemVerilog and runs in ngspice's d_cosim (Icarus) during whole-converter simulation, with kit standard cells between its outputs and the drivers. It goes through the kit's stock OpenROAD flow.
A real-number SystemVerilog model of the analog core runs around the same logic in Verilator, with every capacitor, parasitic, injection and the comparator's offset and noise taken from block simulations at the corner.
The tester procedure (durable_segments/tester.py) runs on that model.
The datasheet is doc/datasheet.rst.

## 1 Block diagram

The diagram below shows the signal path.

```
 vin -[10k]-+--[sampler TG x17]--+-- main bottom plates (15 seg, b5, b4) <--[tristate drivers, vref/vss]--+
                                 |                                                                      |
                           main array (63 Cu) ==== top plate T --+--[RC]--[preamp, latch + SR]--> comp --> sar_control (SV)
                                                  |  [reset T->vcm]                                     |  test_mode, remap[59:0]
                                           bridge Cb (16/15 Cu)                                         |  code[9:0], valid,
                                                  |                                                     |  remap_error
                                  sub array 8,4,2,1 Cu + Ct ==== bridge node B  [reset B->vss]          |
                                                  sub bottom plates <--[drivers, vref/vss]--------------+
```

The blocks are listed in the table below.

| Block | File | Content |
|---|---|---|
| Sampler | blocks/sampler.sp | Low-threshold transmission gate, one for each of the 17 main bottom plates |
| DAC array | blocks/dac_array.sp, layout/dac_array.py | 85 units of cap_mim_m3_1 4 x 4 um (34.4 fF at tt), each its own instance, Cb = 16/15 Cu less the extracted T-B coupling, Ct = Cu less the extracted bridge-node parasitic, 60 dummies on vss |
| Driver | blocks/driver.sp | Stacked inverter from vref to vss with enable, tristate while tracking on the main plates |
| Comparator | blocks/comparator.sp | Dynamic-bias preamp (NMOS pair in weak inversion discharging two 25 fF integration nodes into a 0.46 pF tail capacitor), PMOS-input latch reset to vss, each gate on 0.46 pF behind 40 kOhm, buffered NAND SR latch, on its own supply pin |
| Reset switch | blocks/reset_switch.sp | Low-threshold transmission gate from T to vcm, NMOS from B to vss |
| Connecting level | blocks/sar_analog.sp | The blocks above, with kit inverters and buffers on every logic input |
| SAR control | rtl/sar_control.sv, flow/ | 16-cycle frame, SAR register, segment decoder, remap check, and its OpenROAD flow script |
| Model | model/adc_model.sv, model/harness.cpp | Charge equations of T and B around rtl/sar_control.sv in Verilator, parameters from durable_segments/block_parameters.py |
| Tester | durable_segments/tester.py, inl.py, calibration.py | INL records, sensitivity matrix, identification, two-ended assignment, pins |

## 2 Layout

The DAC array is drawn by layout/dac_array.py, which writes build/gds/dac_array.gds (`make layout`). The picture below is made by layout/plot_layout.py (`make layout_png`).

![DAC array layout](doc/layout.png)

The 63 main units form an 8 x 8 grid of column pairs in common centroid about the centre.
Every segment has a near and a far mirrored pair of units, b5 takes the next-nearest pair and b4 the centre, with a dummy at its mirror.
Each bottom plate has its own straight met3 run down a channel to a met4 bus, where the port is labelled.
The top plates reach T through one identical short met4 tap each, so T never crosses a bottom-plate wire.
The sub-DAC, Cb and Ct sit beside the main array behind a column of dummies, and a ring of dummies on vss surrounds both.
The array measures 11,862 um2.

The extraction (Magic, capacitance only, `signoff extract signoff/dac_array.toml dac_array`) gives the figures in the table below, from which Ct and Cb were sized in both the script and the schematic.

| Quantity | Extracted | Use |
|---|---|---|
| Bridge node to ground, Cpb | 8.58 fF | Ct = Cu - Cpb, drawn l = 2.99 um (26.07 fF at tt) |
| T-B coupling | 0.212 fF | Cb = 16/15 Cu less the coupling, drawn l = 4.275 um (36.73 fF at tt) |
| Tap coupling of each unit | 0.195 fF | counted in Cu for Cb and Ct |
| T to ground | 23.9 fF | |
| T to the main bottom plates | 12.9 fF | |

The first extraction, with Ct set for an estimated Cpb of 1.5 fF, gave a sub-DAC weight of 15.80 LSB at tt (doc/design_notes.rst, note 7).
`signoff run signoff/dac_array.toml` finds no DRC error in KLayout's deck or Magic's full rules, and LVS matches.

### Transistor blocks

The comparator, sampler, driver and reset switch are each drawn by a Magic script in layout/ (comparator.tcl, sampler.tcl, driver.tcl, reset_switch.tcl), which places the kit's generated devices, wires them, runs Magic's full DRC and writes build/gds/BLOCK.gds (`make layout`).
Each block has its own sign-off configuration of kind analog (signoff/comparator.toml, sampler.toml, driver.toml, reset_switch.toml) that lists it alone with its layout, runs DRC in KLayout's deck and Magic's full rules, LVS against its schematic and its own row on the extracted block at the three corners.
signoff/comparator.toml includes the locked comparator table (comparator_resolution at ss_cold).
The converter's netlist instantiates the one sampler cell 17 times and the one driver cell 21 times, as before.
The table below gives each drawn block's size from the sign-off runs of section 8.

| Block | Area | Devices drawn | DRC errors | LVS |
|---|---|---|---|---|
| comparator | 4,779 um2 | 34 MOSFETs (the input pair as eight fingers), 5 MIM capacitors, 2 poly resistors | 0 | match |
| sampler | 11.7 um2 | 2 MOSFETs | 0 | match |
| driver | 14.4 um2 | 4 MOSFETs (two two-finger stacks) | 0 | match |
| reset_switch | 30.5 um2 | 3 MOSFETs | 0 | match |

![Comparator layout](doc/comparator_layout.png)

The comparator's input pair is a cross-coupled quad on the symmetry axis, A A B B over B B A A, with a poly-only dummy finger at each end of each row, inside one guard ring.
Every _p device of the latch, precharge and buffers sits at the mirror position of its _n twin, and the two input networks (40 kOhm poly resistor and 15 um MIM) and the two integration capacitors are mirrored about the same axis.
The tail switch and the tail capacitor sit on the axis, the capacitor above the rows, so that the bias wiring never passes the pair.
Nets run on met3 tracks in channels between the rows and join across channels on met4 spines, each track of a _p net mirrored by its _n twin.
After extraction the couplings of gate_p and gate_n to their neighbours agree within about 0.1 fF.
The layout failures met while drawing are notes 33 to 38 of doc/design_notes.rst.

## 3 Results

Each transistor figure below was printed by the whole sign-off run `signoff run signoff/adc.toml` on the five extracted blocks inside the CI run of commit d8bdb5c of section 8 (decks, logs and tables in build/signoff/adc/spec/), which gave the same figures as a run of the rows alone on the same design before the commit, and every model figure by the real-number model with its parameters from block simulations on the same extracted blocks at the same corner.
signoff labels the transistor rows "met on the schematic" because the kit's standard cells in the benches are simulated from their SPICE netlists; every block of the converter core is extracted.
The table gives each row of the specification and each row of the project's own with its figure.
Rows not met stand in signoff/pending: logic_power after three recorded attempts (doc/attempts/logic_power.rst), power_budget, which follows from it and from comparator_power, comparator_power after its first attempt on the drawn comparator (doc/attempts/comparator_power.rst), and linearity_corners, agreement and trip_agreement, which could not be measured at ss_cold because the drawn comparator's decisions there are inconsistent by 0.07 mV (doc/design_notes.rst, note 39).

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| linearity_typical | at most 1.0 LSB, five mismatch samples at tt | 0.521 to 0.691 LSB | extracted blocks, adc bench, tt, samples 1 to 5 |
| linearity_corners | at most 2.5 LSB at every corner | 0.592 (tt), not measured (ss_cold), 0.577 (ff_hot) LSB | extracted blocks, adc bench; at ss_cold a 0 at 0.2701 mV lies above a 1 at 0.2005 mV |
| comparator_resolution | at most 50 ns at ss_cold | 38.70 ns | extracted comparator, comparator bench, ss_cold |
| sub_dac_weight (adc) | 15.7 to 16.3 LSB | 15.967 (tt), 15.975 (ss_cold), 15.951 (ff_hot) LSB | extracted blocks, dac bench |
| power | at most 6 uW at tt | 1.632 uW (analog 0.552, logic 1.079) | analog: extracted blocks, power bench, tt. Logic: the flow's power report at tt Liberty, 1.8 V, with activity from a gate-level run of the routed netlist |
| identification | at most 0.25 | 0.0554 (tt), 0.0554 (ss_cold), 0.0553 (ff_hot) | model, calibration bench, 200 draws at each corner |
| trim_yield | at least 90% | 99.0 (tt), 99.0 (ss_cold), 99.5 (ff_hot) % | model, calibration bench, 200 draws at each corner |
| agreement | at most 0.5 LSB | 0.216 (tt), not measured (ss_cold), 0.078 (ff_hot) LSB | model against the extracted blocks, agreement bench |
| sndr (stretch) | at least 57 dB | 58.91 (tt), 59.48 (ss_cold), 58.91 (ff_hot) dB, median of 200 draws | model after trim, with the comparator noise estimated from .noise, calibration bench |
| logic_bench | no failures | 0 failures of 3313 checks | RTL around the model, logic bench |
| logic_reset | no unknown output | 0 | RTL in Icarus, reset bench |
| route_violations | none | 0 | stock OpenROAD flow, flow bench |
| setup and hold slack | at least 0 at slow and fast, 5% derate | setup 367.17 and hold 0.658 ns (slow), setup 372.74 and hold 0.217 ns (fast) | routed netlist, flow bench (ss_n40C_1v60 and ff_n40C_1v95 Liberty, one corner loaded at a time) |
| unconstrained_endpoints (project) | none | 0 | routed netlist, flow bench, the larger count of the two corners |
| logic_power (project) | at most 0.40 uW at tt | 1.0793 uW, missed | routed netlist, the flow's power report at tt Liberty with activity from a gate-level run, flow bench |
| comparator_power (project) | at most 0.20 uW at tt | 0.336 uW (comparator 0.277, clock buffer 0.058), missed | extracted comparator on its own supply, power bench, tt |
| power_budget (project) | at most 0.80 uW at tt | 1.632 uW, missed | analog: extracted blocks, power bench, tt. Logic: routed netlist, the flow's power report at tt |
| trip_agreement (project) | at most 0.25 LSB | 0.224 (tt), not measured (ss_cold), 0.052 (ff_hot) LSB | model's trip point against the transistors' bracket, agreement bench |
| bottom_plate_weights (project) | at most 0.125 LSB | 0.078 (tt), 0.073 (ss_cold), 0.085 (ff_hot) LSB | extracted blocks, dac bench, every corner |
| comparator_noise (project) | at most 0.25 LSB rms | 0.176 (tt), 0.120 (ss_cold), 0.181 (ff_hot) LSB rms | extracted comparator, estimate from .noise, comparator_noise bench, every corner |
| comparator_offset (project) | sigma at most 2.5 mV | 1.71 mV | extracted comparator, comparator_trip bench, 30 fixed-seed samples at tt |
| sampler_settling (project) | at most 6250 ns | 307 (tt), 703 (ss_cold), 222 (ff_hot) ns | extracted blocks, sampler bench, every corner |
| reset_settling (project) | at most 6250 ns | 274 (tt), 760 (ss_cold), 184 (ff_hot) ns | extracted blocks, reset_switch bench, every corner |
| driver_settling (project) | at most 625 ns | 90.0 (tt), 126.9 (ss_cold), 66.8 (ff_hot) ns | extracted blocks, driver bench, every corner |

### Schematic against extracted blocks

The table below sets the figures of the drawn blocks beside those of their schematics.
The schematic figures come from the CI run of commit c414476 (schematic blocks with estimated wire loads on the extracted array), the extracted ones from the run named above, except the comparator's trip point, which is the comparator bench's trip_mv at ss_cold in that run and, for the schematic, in `signoff run` of the rows on the same design with the comparator alone left as a schematic without wire loads.

| Figure | Schematic | Extracted |
|---|---|---|
| Comparator decision time at 0.5 LSB, ss_cold | 29.74 ns | 38.70 ns (tail capacitor raised from 15 um to 17 um, note 38) |
| Comparator noise estimate, tt / ss_cold / ff_hot | 0.211 / 0.134 / 0.221 LSB rms | 0.176 / 0.120 / 0.181 LSB rms |
| Comparator offset sigma, 30 samples at tt | 1.80 mV | 1.71 mV |
| Comparator trip point in the comparator bench, ss_cold | 0.767 mV | 0.663 mV |
| Comparator with clock buffer, power at tt | 0.150 uW | 0.336 uW |
| Sampler settling, tt / ss_cold / ff_hot | 303 / 697 / 218 ns | 307 / 703 / 222 ns |
| Reset settling, tt / ss_cold / ff_hot | 270 / 753 / 181 ns | 274 / 760 / 184 ns |
| Driver settling, tt / ss_cold / ff_hot | 84.4 / 121.1 / 62.4 ns | 90.0 / 126.9 / 66.8 ns |

The larger tail capacitor lengthens the preamp's integration, which lowers the noise estimate, and the drawn comparator's wiring raises its power (doc/attempts/comparator_power.rst).
The noise bench finds the input pair's devices in the simulated netlist by their gate nets (durable_segments/noise_bench.py), because extraction numbers the pair's eight fingers as separate devices.

### Power and figure of merit

The power at tt splits as in the table below (power bench and flow bench of the same run; each source of the power bench on its own supply pin, averaged over four conversions whose input steps from mid-scale to 80%, 20% and back).

| Part | Power | Source |
|---|---|---|
| Comparator with its SR latch (vdd_comparator) | 0.277 uW | extracted comparator |
| Comparator's clock buffer (vdd_clock) | 0.058 uW | transistors, with the drawn clk net |
| Drivers' and switches' kit cells (vdd) | 0.034 uW | transistors |
| DAC switching (vref) | 0.183 uW | extracted blocks |
| vcm | -0.00001 uW, counted as 0 | transistors; a source that sinks on average counts as zero |
| Analog in all | 0.552 uW | |
| Logic | 1.079 uW | the flow's power report at tt Liberty, activity from the routed netlist |
| Total | 1.632 uW | limit 6 uW; budget of the power revision 0.80 uW, missed |

With the model's SNDR at tt from the same run (58.91 dB median after trim, an ENOB of 9.49 bits), the Walden figure of merit P / (2^ENOB fs) is 1.632 uW / (2^9.49 x 50 kS/s) = 45 fJ a conversion step, against 41 fJ with the schematic blocks and the 22 fJ that the 0.80 uW budget would give.
The analog parts alone come to 15 fJ a conversion step. The logic is the rest: after three attempts it draws 1.079 uW against its 0.40 uW line (doc/attempts/logic_power.rst).

`make spectrum` converts 128 samples of a coherent sine (13 cycles, -0.5 dBFS) held for each conversion, on the five extracted blocks at tt, as eight ngspice runs of 16 conversions side by side with one thread each.
The comparator's noise is added as a seeded source in series with vcm, a fresh Gaussian value for each decision with the rms of the noise bench's .noise estimate at the corner (165.1 uV), so the result is an estimate labelled as such; the array has no mismatch in this run.
On the design of commit d8bdb5c it gave an SNDR of 61.26 dB (ENOB 9.88 bits) with no failed run, in 4,103 s of ngspice CPU time and about 10 minutes on 8 cores.
That is above the model's 58.91 dB median at tt, which includes 1% unit mismatch after reassignment, and with the 1.632 uW of the same design it gives a Walden figure of merit of 35 fJ a conversion step for the nominal part.

The limit of bottom_plate_weights is half of the 0.25 LSB that the code-error budget gives to capacitor mismatch and bridge error, the other half being left to the random mismatch of the units.
The block rows start each block from its worst state and load it with the drawn array and the other blocks of the converter core.
The comparator bench sets T as a floating node on the drawn array before each decision, and prints the offset of decisions 2 to 10 of a burst against the first after a long precharge. It is zero within the 2 uV search step on the extracted comparator at ss_cold (comparator bench in the run named above), and it was zero at tt and ff_hot on the schematic comparator (`signoff sim signoff/adc.toml comparator --corner C --samples 0`), which have not been run on the extracted comparator.
The noise figure is an estimate, because ngspice has no periodic noise analysis. The deck takes the input network's kT/C at the precharge point and the pair's noise at a frozen integration point, weighted by the decision's averaging window.

The code error compares each integer output code with the line through the two end conversions, each refined by its end-of-conversion residue.
The comparator threshold is known only to lie between the closest trials decided either way, and an error in it moves every code error by the same amount, so the error is evaluated at both ends of that bracket and the larger worst error is printed.
A residue more than 0.25 LSB outside the window around the threshold (or half the bracket, where that is wider) fails the bench as a wrong decision. The floor is the comparator's noise budget, within which a decision can go either way without being wrong.

With the schematic blocks, the conversion of 1.005 V at ss_cold, the input nearest 1.0 V, gave code 844, the same code as at tt, and no code error at ss_cold exceeded 0.500 LSB (CI run of commit c414476). On the extracted blocks the ss_cold run stops on inconsistent decisions (note 39).

signoff/pending lists every row not met and every part of the specification not built yet, with its reason.

## 4 Model, tester and logic

The real-number model (model/adc_model.sv) solves the charge balance of T and B at every change of a bottom plate, with every unit capacitor, Cb, Ct, both node parasitics, the T-B coupling, the charge each opening reset switch leaves on T and B, and the comparator's trip point, the charge each decision takes from T and its input-referred noise as parameters.
The noise is a seeded Gaussian and can be turned off.
durable_segments/block_parameters.py simulates the blocks at the corner for these parameters: the extracted array's capacitances by ac analysis, T's other capacitance in the converter core in hold, the comparator's trip point by bisection, the charge of one decision and of the reset opening from transients with T floating on the array, and the noise from .noise (an estimate, labelled so wherever it is printed).
tests/cases/parameters_tt.txt is one such file, written by that module at tt.
The agreement and calibration benches each run these simulations themselves, so no bench reads another's result.

The agreement bench runs the whole converter on transistors at the nine inputs of the adc bench beside the block simulations, then converts the same inputs in the model with its noise off.
Each side is refined by its end-of-conversion residues at its own threshold: the model at its own trip point, and the transistors at each end of their bracket. The larger difference is printed, and so are the model's trip point, the bracket and the trip point's distance from the bracket's far end in LSB (trip_error_lsb, held by the project row trip_agreement).
An earlier account of this bench said that at ss_cold two inputs converted one code apart (391 on transistors and 390 in the model, and 958 and 957). That came from refining both sides at the transistors' threshold, which also hid the model's own trip point. Refined at their own thresholds, both sides converted every input to the same code at ss_cold (`signoff sim signoff/adc.toml agreement --corner ss_cold --samples 0`, with the old comparator and with the new one).

The calibration bench draws every unit capacitor 200 times at 1% sigma with a fixed seed, and the comparator's trip point from a Gaussian of 2.5 mV sigma, the comparator_offset row's limit, about the corner's own.
The identification row fits the static test-mode INL of each draw with 0.1 LSB rms of seeded noise added, and divides the rms error of the identified segment deviations by their rms spread, pooled over the draws (per draw, median 0.056 and 90th percentile 0.083 at tt).
For trim_yield each draw goes through the whole tester procedure: a production record from a ramp of 32 samples a code with the comparator noise on, the fit, the two-ended assignment, the pins written, read back and confirmed by a normal-mode record. The row then judges the draw's static INL after reassignment with the noise off.
Before reassignment only 60% of the draws peak within 1.0 LSB at tt (90th percentile 1.50 LSB), and after it 99.5% do (90th percentile 0.72 LSB). The confirming records, which carry the comparator noise, pass for 99% of the draws.
A one-ended fill, printed beside the specified procedure and gating nothing, reaches a 90th percentile of 0.54 LSB.
doc/datasheet.rst, section 7, describes the procedure.

The logic bench (benches/logic_bench.sv) runs rtl/sar_control.sv around the model with ideal capacitors in Verilator and makes 3313 checks: the frame (half a cycle of hold before the first decision, comp_clk never high while the sampler is on, exactly ten decisions, valid for one cycle in sixteen), the decoder against the specification's formula for all sixteen segment codes in both modes, remaps that are permutations (reversed, shuffled) and that are not (a repeated position, position 15, all pins zero), and the code at the middle of 22 known codes in each case, with a conversion at 0.95 of vref right after one that ended on comp = 0 and one at 705 LSB (findings E2 and E4).
The reset test (tests/reset/reset_tb.sv) runs the logic in Icarus with rst_n held low from time zero, released, asserted in cycle 5 of a conversion and released again, and counts every output bit that is ever unknown after the first clock edges.
The flow script (flow/run_flow.sh) takes the logic through the stock OpenROAD flow for sky130hd with one clock buffer and no clock tree, no port buffers and no timing repair, then times the routed netlist at the slow and fast corners in a session each with a 5% derate and a generated clock on every counter stage and gate (doc/design_notes.rst, note 24), counts the register endpoints that no check reaches, simulates the routed netlist in Icarus for its switching activity and reports its power at tt.
The flow's finish report lists max-slew violations of at most 0.02 ns on one net and hold violations from its own session, which loads both corners; no row gates them (notes 29 and 31).

The tests of the model's findings are listed in the table below.

| Finding | Test or run |
|---|---|
| R4, ties at a code edge | agreement bench, and tests/test_agreement.py (a known pair, a tie 0.002 LSB apart across a code edge, the worst in both orders) |
| R6, remaps that are not permutations | logic bench cases (repeat, position 15, all zero), and tests/test_tester.py (a map with a repeat or position 15 is not written, a pin file that is not a permutation is refused) |
| R7, records in the wrong mode | tests/test_inl.py (a normal-mode record is refused for identification, a header without pins is refused) |
| R8, garbled records | tests/test_inl.py and tests/test_tester.py with the cases in tests/cases/ (nan, inf, a missing and a duplicate code, a nonzero endpoint, a garbled line, three truncated files), and a sensitivity rank other than the model's 20 |
| R9 and D3, end codes hidden by offset | calibration bench: ramp from 13.3 mV below zero to 13.3 mV above full scale (the mean trip point and four times the 2.5 mV sigma limit, referred to the input), offsets drawn from a Gaussian of 2.5 mV sigma, refused_draws = 0 at every corner. tests/test_tester.py: four sigma plus the mean passes at both ends, and a draw beyond the over-range is refused |
| R13, yield judged on a noisy record | calibration bench: the row judges static INL, and the confirming records' pass rate is printed as confirmed_pct |

`make test_mode` runs the nine inputs of the adc bench on transistors in test mode (benches/adc_test_mode.sp). At tt it gave a code error of 0.517 LSB, with codes 50, 164, 277, 390, 504, 617, 731, 844 and 957 (schematic blocks, extracted array, run on commit b81e4e0's design).

## 5 Simulation settings

Every simulation of both configurations uses gear integration, because trapezoidal integration rang point to point on the floating top plate (0.45 mV pk-pk in the hold cycle) and on vcm behind its 100 Ohm.
`make integration` runs the adc bench at tt with each method side by side. On the design of commit b81e4e0 one run took 341.8 s of ngspice analysis time with gear and 268.5 s with trap, a ratio of 1.27, and the code error was 0.469 and 0.470 LSB (301.0 s and 235.8 s before the power revision). On the first cut, at the default tolerance, the two took 88.1 s and 83.1 s (ratio 1.06).

The whole-ADC bench runs at reltol = 1e-5 with trtol = 1, and the comparator benches do too.
At looser tolerance the long time steps of the comparator's slow integration held its latch balanced for a whole clock phase, and at reltol = 1e-4 two ss_cold decisions 65 uV apart went against each other (doc/design_notes.rst, notes 14 and 16).
One whole-ADC run (178 us of transient at a 10 ns step limit) took 337 to 390 s of ngspice analysis time on one thread over the eight adc runs of the CI run of section 8 (`Total analysis time` in each run's log), against 285 to 296 s with the comparator before the power revision.

## 6 Corners and mismatch

The configurations run every row at tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, resistors and capacitors high) and ff_hot (1.9 V, 85 C, resistors and capacitors low).
linearity_typical keeps its five fixed-seed mismatch samples at tt, and comparator_offset has thirty.
The five samples read 0.529 to 0.623 LSB before the whole-ADC benches gained the kit buffer that drives test_mode and the logic's reset change, and 0.501 to 0.678 LSB after, while the nominal corners kept every printed digit. The mismatch is drawn per device instance and the buffer's devices join the draw, which can move every sample; the two changes were not run apart.
The kit's MIM mismatch (0.47% over the square root of the area in um2, about 0.11% per unit) is drawn per instance, and is about a tenth of the 1% unit sigma that the calibration rows of the model draw.

Each block's shortest bench was also run once, outside CI, at the crossings that the ranges allow: ss at -40 C and at 85 C with 1.7 V, ff at 85 C with 1.7 V and at -40 C with 1.9 V, ss at 1.7 V and -40 C with resistors and capacitors low, and ff at 1.9 V and 85 C with them high.
`make crossings` runs them from crossings/crossings.toml, which is kept outside signoff/ so that CI does not run it, and writes crossings/results.md.
Every row was met at every crossing (crossings/results.md, from `make crossings` on the design of commit b81e4e0, schematic blocks with the extracted array). The slowest decision is the schematic comparator's at ss with 1.7 V, -40 C and resistors and capacitors low, 36.0 ns against the 50 ns limit, where it integrates longest. The drawn blocks have not been run at the crossings.
At the driver enable edge T falls below ground by up to 0.1 V for about 3 ns at -40 C, which the driver bench prints as top_min_v and no row gates (doc/design_notes.rst, note 11).

Two observations from the model's parameter decks are not acted on.
The comparator_trip bench prints the level of its source, which lies about 0.37 mV from T's own trip point at tt because the gate that sets T injects charge when it opens. The sigma row is unaffected, since the shift is common to every sample, but the printed mean is not T's trip point. The model takes its trip point from T's own level (benches/parameters_comparator.sp).
Ct was sized from the bridge-node parasitic of the array alone (8.58 fF). In the converter core the reset switch adds 0.39 fF to B, about 0.011 Cu or 0.01 LSB of sub-DAC weight, inside the sub_dac_weight row.

## 7 Use

The commands below set up and check the design from a clone with the PDK in $PDK_ROOT.

```
make adc          # builds everything and runs the whole ADC at typical
make test         # builds everything (logic, model, logic bench, flow, layout) and runs the tests
make signoff      # every sign-off configuration, as CI runs them
make layout       # the drawn blocks' GDS in build/gds (part of make all)
make layout_png   # redraws doc/layout.png and doc/comparator_layout.png
make spectrum     # the whole ADC's SNDR on transistors at typical, 128 conversions
make delays       # regenerates tables/delay_*.csv from the blocks' netlists
make crossings    # block benches at the crossing corners, into crossings/results.md
make integration  # the adc bench under gear and trap side by side
make model        # the real-number model in Verilator (part of make all)
make flow         # the logic through the stock OpenROAD flow (part of make all, about 5 minutes)
make test_mode    # the whole ADC in test mode on transistors at typical
make plots        # the datasheet's curves, from a whole sign-off run in build/
```

On a production tester the pins are set from a measured record, and the confirming record is judged, by the two commands below. Each refuses a bad record, pin file or parameter file with its reason and writes nothing.

```
python3 -m durable_segments.assign PARAMETERS RECORD --pins PINS   # test-mode record to pin file
python3 -m durable_segments.confirm RECORD --pins PINS             # normal-mode record, exit 0 pass, 1 fail
```

The tester runs on a parameter file with `python3 -m durable_segments.tester PARAMETERS --folder DIR`, and the calibration draws with `python3 -m durable_segments.calibration_bench --parameters PARAMETERS --folder DIR`.

The Python packages that the build, benches and tests import are pinned in requirements.txt, which `make` installs before the first target that needs them and `.ci/run` installs too. `make plots` also needs scipy and matplotlib.

## 8 Sign-off

The project needs the `signoff` tool, which judges every row of the specification in signoff/adc.toml, signoff/dac_array.toml and signoff/comparator.toml and the locked limits they include, and the project's own rows of the drawn blocks in signoff/sampler.toml, signoff/driver.toml and signoff/reset_switch.toml. `.ci/run` runs the six configurations side by side and prints each one's log, wall time and verdict.
The last line of a run gives the verdict.
Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending.
signoff/pending is not empty. It lists logic_power (1.0793 uW against 0.40 uW, missed after three recorded attempts), comparator_power (0.336 uW against 0.20 uW on the drawn comparator, one recorded attempt), power_budget (1.632 uW against 0.80 uW, which follows from both), and linearity_corners, agreement and trip_agreement, which are not measured at ss_cold on the extracted blocks because the drawn comparator's decisions are inconsistent there by 0.07 mV.
`.ci/run` passed (exit 0) in a fresh clone of commit f3588d2, with a copy of shared/ beside it, CI=true and an empty HOME, in 1867 s (31 min 7 s) on this machine (8 cores, no other job running), against 2485 s for commit c414476 with one configuration after another and the schematic blocks.
The table below gives each part's wall time in that run. The six configurations ran side by side after the build and tests. Every figure of signoff/adc.toml and every fault's figure equal those of the CI run of commit d8bdb5c (2229 s, with one single-thread simulation outside CI sharing its last ten minutes), which section 3 names.

| Part | Wall time | Verdict |
|---|---|---|
| Build (make all: logic, model, logic bench, OpenROAD flow, layouts) and 238 tests | 242 s (the whole less signoff/adc.toml) | passed |
| signoff/adc.toml | 1625 s (rows 870 s, the four faults 754 s) | SIGNOFF OPEN, only the six rows of signoff/pending failed |
| signoff/comparator.toml | 294 s | SIGNOFF PASS |
| signoff/dac_array.toml | 53 s | SIGNOFF PASS |
| signoff/sampler.toml | 23 s | SIGNOFF PASS |
| signoff/reset_switch.toml | 19 s | SIGNOFF PASS |
| signoff/driver.toml | 17 s | SIGNOFF PASS |
| Whole of .ci/run | 1867 s | exit 0 |

This misses the specification's aim of 30 minutes for CI by about one minute. signoff/adc.toml alone takes 27 minutes. Run after it, the block configurations would have added about their 406 s. No bench of signoff/adc.toml was changed for time.
The figures of section 3 come from the run named there.

Four planted faults are checked by every run of signoff/adc.toml, with the figures in the table below from the CI run of commit d8bdb5c.

| Fault | Slip | Row | Figure |
|---|---|---|---|
| comparator_small_tail | the tail capacitor entered as 12 um instead of 17 um in the layout script and the schematic alike, so LVS still matches | comparator_resolution | 267.8 ns at ss_cold |
| sub3_unit_on_sub2 | one sub3 unit of the drawn array on the sub2 plate | bottom_plate_weights | 1.005 to 1.014 LSB |
| bridge_one_unit | Cb drawn as one unit (l = 4 um) instead of l = 4.275 um, in the layout and the schematic, so the model's Cb from the extracted array moves the sub-DAC weight by about 0.9 LSB | trim_yield | 27 to 42.5% |
| decoder_upper_bound | the segment decoder leaves out the one added to the bound above mid-scale in normal mode | logic_bench | 110 failures |

Each drawn block's configuration is checked on its own, and signoff/comparator.toml plants one layout fault, in the table below from the same CI run.

| Fault | Slip | Check | Result |
|---|---|---|---|
| comparator_pair_gate | the upper row's A fingers of the input pair take their gate from the gate_n track instead of gate_p, so all four xin_p fingers hang on gate_n | lvs | caught: gate_p and gate_n of the schematic are unmatched |
