Design notes
============

Each note records a failure met while building the converter, with its cause and the fix.
Figures come from the schematic with estimated wire loads unless a note says otherwise.

1. Comparator bench decided one way at 0.5 LSB
----------------------------------------------

The first ss_cold run of the comparator bench set outn on every decision at 0.55 mV either side of vcm.
Kickback moves the top plate, which hangs on 47 kOhm in the bench, but not the vcm input, which is held by 100 Ohm, so the trip point lies off zero.
The bench now finds the trip point by 16 single decisions of a bisection and applies the overdrive around it.
It prints the trip point as trip_mv.

2. Hysteresis from the SR latch
-------------------------------

With the trip point found from fresh starts (2.2 mV), a sequence of decisions still went one way.
The NAND gates of the SR latch hung straight on the StrongARM latch nodes and loaded them by an amount that depended on the stored state.
A two-inverter buffer now sits between each latch node and its NAND gate.
The first inverter sees the same state on both sides, because both latch nodes are precharged high.
The comparator bench then gave resolve_ns = 1.535 at ss_cold (`signoff sim signoff/adc.toml comparator --corner ss_cold`).

3. Unknown SAR register in the first conversion
-----------------------------------------------

The first whole-ADC run at tt converted 5% of vref to 896.
rst_n was held low from time zero, and d_cosim passed no falling edge to the logic, so the asynchronous reset never ran.
The SAR register, whose clock is gated off during reset, stayed unknown, and the first three trials never reached the drivers.
The bench now gives a power-on reset pulse: rst_n starts high, falls at 0.2 us and rises at 2.8 us.
The logic reset test, which is not built yet, must cover a reset held from time zero.

4. Comparator threshold followed the code
-----------------------------------------

In the same run the decisions of different conversions were inconsistent (the measurement refused the run): the threshold, seen as T - vcm just before the clock edge, rose from 7.8 mV at code 57 to 15.8 mV at code 971, with steps of 1.7 mV.
When the clock rises, the StrongARM tail falls and kicks both gates through Cgs.
The vcm input is held by 100 Ohm, but T is floating, and in the first nanosecond its capacitance is that of bottom plates behind driver resistance.
Plates driven to vref through the weaker PMOS drivers follow T more, so the kick at the decision grew with the code (6.5 mV at code 57 and 16.6 mV at code 971, 0.3 ns after the edge).
Netlist variants of the same tt run, each simulated once outside the repository and not kept, were compared by the per-conversion threshold brackets. Matching the driver resistances or using a smaller input pair left up to 0.2 mV of inconsistency between conversions, and four times wider drivers made the estimated code error worse (1.5 LSB).
The fix puts each comparator gate on its own 0.46 pF MIM capacitor behind 40 kOhm of poly, on both inputs, so that both see the same kick during the decision.
The kick seen on T 0.3 ns after the edge fell to 0.1 mV, and the decisions of all nine conversions were consistent with one threshold. The adc bench then gave code_error_lsb = 0.441 at tt and 0.424 to 0.569 over the five mismatch samples (`signoff sim signoff/adc.toml adc --corner tt`).
The extra capacitance lowers the top-plate LSB from 1.15 mV to 0.95 mV, so the comparator bench's overdrive became 0.45 mV.

5. Drawn array not in common centroid
-------------------------------------

The first drawing placed the 63 main units in nine columns with the routing channels and top-plate teeth in alternate gaps.
The gaps were not point-symmetric about the array's centre (a column 39.4 um left of centre was mirrored by one 30.5 um right), so the segment pairs did not share a centroid.
The main array is now an 8 x 8 grid of column pairs around the teeth, every segment has a near and a far mirrored pair, b5 takes the next-nearest pair, and b4 the centre position with a dummy at its mirror.

6. Extraction counts met4 over a MIM as plate coupling
------------------------------------------------------

Magic extracts met4 that crosses a capm as coupling to the met3 plate below it.
A top-plate strap run across the units would have added to the weight of every plate it crossed, and a B wire over a sub unit adds to that bit.
The top-plate and bridge wiring now stay off the capms except for one identical short tap on every unit, which adds 0.195 fF to each, and Cb is sized with the unit's extracted capacitance (34.45 + 0.195 fF).

7. Sub-DAC weight of 15.80 LSB on the first extraction
------------------------------------------------------

The first extraction gave the bridge node 8.58 fF to ground, mostly met4 fringe of the B teeth and strap and the bottom plate of Cb, against the 1.5 fF estimated for the schematic.
With Ct still at Cu - 1.5 fF, the dac bench read sub_weight_lsb = 15.80 at tt on the extracted array.
Ct is now Cu - Cpb, l = 2.99 um (26.07 fF at tt), and the bench reads 15.986 at tt, 15.992 at ss_cold and 15.993 at ff_hot (`signoff run signoff/dac_array.toml`, extracted).

8. Measures named after nodes
-----------------------------

The first 21-weight dac bench named its level measures after the plates (b5, seg0), and `v(b5)` then resolved to the scalar, so the settling measures failed with "out of interval".
The levels are now named on_NAME.

9. Reset error printed as exactly zero
--------------------------------------

The first reset bench printed the error of T at the end of the tracking window, which lay below ngspice's tolerance and printed exactly 0, a figure that cannot be told from a run that did nothing.
The block benches now print settling times from the logic edge to the last entry into the 0.1 LSB band, and fail when the node has left the band at the end of the window.

10. Delay table generator stopped on a model check
--------------------------------------------------

Run with plain ngspice start-up settings, the comparator's input pair at ss and -40 C stopped the run with "Pclm is not positive".
tables/make_delays.py now writes the kit's start-up settings (ngbehavior=hsa, ng_nomodcheck) beside its decks, as signoff does.
The table then corrected two timing claims in the driver's comments: a 4-unit segment settles in 83 ns rising at ss_cold, not 61 ns.
After the comparator was redesigned (notes 12 and 13), its table failed at 0.1 mV overdrive at tt: every decision of the burst went one way, because the trip point found from single decisions after start-up (0.168 mV) differs from that of a running burst by more than 0.1 mV.
The table now starts at 0.2 mV, and its deck runs at reltol = 1e-5 with trtol = 1 as the comparator benches do.

11. Top plate below ground at the driver enable edge
----------------------------------------------------

With the input at vref, T falls to -0.106 V for about 3 ns at ss_cold when the drivers are enabled for the MSB trial (-0.041 V at tt, -0.097 V at ff with 1.9 V and -40 C).
The NMOS drivers pulling 31 units to vss turn on before the PMOS drivers of the other 32 units hold their plates, so those plates and T follow down.
The dip is far below a junction's turn-on and settling is unaffected, so it is printed as top_min_v by the driver bench and gated by no row. It is not mended.

12. Comparator noise near 0.5 LSB
---------------------------------

The first-cut StrongARM integrated for about 0.1 ns in strong inversion, which by hand gives about 0.5 LSB rms of input-referred noise, twice the 0.25 LSB budget, before the 0.12 mV of kT/C from the input network.
The tail is now a long device (0.42/1) that sets about 21 uA per decision, the pair (24/0.5, 12 um2 each) runs near gm/ID = 20, and each integration node carries 76 fF of MIM capacitance, so the pair's noise averages over 5 ns or more.
The estimate is then 0.189 LSB rms at tt, 0.146 at ss_cold and 0.200 at ff_hot (`signoff sim signoff/adc.toml comparator_noise --corner C --samples 0`, schematic comparator on the extracted array).
A decision at 0.5 LSB now takes 17 ns at ss_cold, against the 50 ns limit, and the comparator draws about 0.37 uW more.

13. Trip-point sigma of 3.6 mV
------------------------------

With 3 um2 of gate per input device, the trip point's sigma over 30 fixed-seed samples at tt was about 3.6 mV, so four sigma exceeded the calibration ramp's 10 mV over-range.
The pair is now 12 um2 per device, and the same command (`signoff sim signoff/adc.toml comparator_trip --corner tt`) gave a sigma of 1.90 mV with the schematic array and 2.41 mV with the drawn array, within the 2.5 mV of the comparator_offset row.
The larger gates lower the top-plate LSB by 0.7%.

14. Comparator bench tolerance
------------------------------

With the floating top plate, a 20 ns step limit and reltol = 1e-4, identical decisions in the new comparator bench tripped up to 1.8 mV apart.
The comparator benches now run at reltol = 1e-5 and trtol = 1.

15. Bench switch left charge on the comparator gates
----------------------------------------------------

Setting the bench's top plate through the converter's reset switch left the channel charge returned by the input pair (+70 mV on the gates) undrained at ss_cold, which read as a false 0.9 mV offset of the later decisions of a burst.
The bench now sets T through its own kit transmission gate, four times wider, which opens 300 ns before each clock edge.
The offset of decisions 2 to 10 against the first is then zero within the 1.95 uV search step at all three corners (first cut with a floating tail: -23 uV at tt).

16. Wrong decisions at the default tolerance
--------------------------------------------

With the slower comparator, the whole-ADC bench at the default reltol failed its conversions as inconsistent (a 0 at 2.19 mV above a 1 at -1.76 mV), and the power bench read 2.44 uW on vdd.
During the slow integration the time step grew, and the long gear steps held the latch at its balanced point, drawing 21 uA, for a whole clock phase.
The power bench now sets reltol = 1e-4, and the comparator's netlist notes the hazard.
At reltol = 1e-4 the whole sign-off still refused the ss_cold conversion, because two decisions 65 uV apart went against each other, so the adc bench runs at reltol = 1e-5 with trtol = 1. Its ss_cold decisions are then consistent, and a run takes about 1.6 times the CPU time (276 s against 175 s at tt).
Neutralising capacitors of 9 fF from each gate to the clock were tried and cut the movement of T during a decision three to five times, but did not cure this, so they were not kept.

17. Parameter decks: ngspice control-language traps
---------------------------------------------------

The first parameter decks for the model met three traps of ngspice's control language.
``compose v values 2m -2m 0`` gave zeros, because compose does not read the ``m`` suffix or negative numbers, so the decks build such vectors element by element.
``>`` and ``<`` inside ``let`` are file redirections, and left stray files named ``0.1`` and ``1e8)``, so comparisons stand only inside ``if`` and ``let`` uses ``gt`` and ``lt``.
``meas`` prints seven digits, so a step of a few microvolts on a 0.9 V node was cut to 0.1 uV steps. T is now read against the vcm source.

18. The charge of one decision was lost in numerical error
----------------------------------------------------------

At reltol = 1e-6 the step of the floating T across one decision read 0.2 to 0.8 uV from numerical error alone.
It settles at 0.05 uV from reltol = 1e-8 onward, so benches/parameters_comparator.sp runs at 1e-8 (about 45 s).
An ``option reltol`` inside ``.control`` is lost at ``reset``, so the value is set on the deck's ``.option`` line.
The gate that sets T in that deck puts -0.37 mV onto T when it opens, so the trip point is taken from T's own level in the last run, not from the level source.

19. Reset held low from time zero left the SAR register unknown
---------------------------------------------------------------

The first model runs started with rst_n low at time zero, and the first conversion of 0.06 V read 512 with every segment off during the MSB trial.
The Icarus reset test, with rst_n held low from time zero, then found seg, b5, b4 and sub unknown through reset and sub unknown after release (21 outputs).
The SAR register resets on the falling edge of rst_n, and reset cleared sar_enable, which parks sar_clk high, so with no edge on rst_n the register never took its reset value in simulation.
Silicon is unaffected, because the flip-flops' reset is level-sensitive.
sar_enable is now set in reset, so sar_clk follows clk and the register is reset on clock edges. It clears on the first rising edge after release, while clk is high, so sar_clk does not glitch. The gate mapping of sar_clk is unchanged. The reset test then counts no unknown output.

20. OpenROAD flow of the logic
------------------------------

The clock-tree step crashed (signal 11) while the generated clock of sar_clk sat on the inverter of its OR gate, because the stock flow replaces a clock inverter by copies beside its registers before building the tree, which removes that net. The generated clock now sits on the NOR output, inverted.
Detailed routing took eleven minutes at 40% utilisation to clear local shorts. At 25% and a placement density of 0.45 it takes about three.
The default clock tree used clkbuf_16 and the logic drew 3.25 uW, of which 1.82 uW was the clock. With clkbuf_2 as the tree's only buffer the logic draws about 2.1 uW.
With activity set only on the ports, the registers' outputs had no switching power and only the clock tree's 1.60 uW remained. A gate-level Icarus run of the routed netlist over 32 frames now gives every pin its activity.

21. Static INL by bisection was too slow for 200 draws
------------------------------------------------------

Each transition level found by bisection of the model's input took about 1 s for all 1023 codes, and a calibration draw needs four static records, so 200 draws would have taken about 8 minutes at each corner.
T is linear in vin for a fixed set of decisions, so each level is now read from the trial voltages of one conversion and checked a millionth of an LSB either side, with bisection taking over where a check fails. A record then takes about 0.09 s and matches bisection within 1e-6 LSB.
In normal mode before reassignment the first version failed, because the mid-scale step depends on all fifteen segments and codes go missing (DNL sigma about 1.2 LSB at 1% unit sigma). Each level is now clipped to the input range in which the search reaches that code, and matches bisection in tests with 5% sigma and up to 56 missing codes.

22. Planted deviations from a noisy record
------------------------------------------

The test that fits planted deviations from a production record first allowed 0.03% of error. With the comparator noise of the typical corner the record carries about 0.05 LSB of noise, so the test now allows 0.1% and checks each sign, which still catches a factor of two on the smallest planted deviation.


23. Command benches lost the logic in a path with capitals
----------------------------------------------------------

The first CI run of the agreement bench in a fresh clone under /tmp/tmp.2jDCFR8TC1 refused every corner with no valid edge, and the power bench printed -0.018 uW of analog power.
ngspice lowercases the netlist, quoted paths too, so d_cosim looked for the logic under /tmp/tmp.2jdcfr8tc1 and ran with its outputs stuck, printing only a warning. The local runs lay under a lowercase path and never showed it.
The shared deck runner now links each project file that a deck names into the run folder under a lowercase name, and a deck whose co-simulation cannot load its design fails.

24. Clocking of the power revision
----------------------------------

The flow's power report gave the logic 2.08 uW at tt, of which 0.65 uW went to the clock tree and gates and 0.44 uW to ten flip-flops clocked on every edge.
The clocking below was written before the logic was rebuilt, with OR gates, and is given here as built after notes 28 to 30 and the attempts on logic_power.
The logic has three sinks of its own on the free-running clock: the first stage of a ripple frame counter, the comp_clk gate and the reset gate, beside the NOR gates of the phase clock and the two group clocks. One clkbuf_1 drives them, and no clock tree is built.
The counter runs one state ahead of the cycle (0 in reset and in cycle 15, 1 in cycle 0) and ripples just after each rising edge.
A decode of an even count can pulse while it ripples, so decodes drive only gate enables, which are sampled at falling edges, and outputs in which a register masks them.
Each SAR bit has its own NOR-gated clock with three falling edges of clk a frame (reload in cycle 11, trial, decision). The MSB is reloaded to one, its trial, so it has two.
The bit gates of bits 9 to 5 hang on one group clock, which passes clk in cycles 1 to 5 and 11, and those of bits 4 to 0 and the code register on the other, which passes it in cycles 5 to 11, so the bit gates see fewer edges than clk.
The reset register is clocked by clk gated with the inverse of convert, so it sees only the rising edges of cycles 11 to 15 and 0.
While rst_n is low every gate passes clk, so every register takes its reset value on clock edges even when rst_n has been low since power-up.
The code is taken at the falling edge of cycle 10, together with the last decision, and valid is high in cycle 11.
No SAR or code register is clocked by comp or by a strobe from the comparator.

The clocks that STA needs are listed in the table below.

========================  ==================================================  =====================================
Clock                     Defined on                                          Waveform
========================  ==================================================  =====================================
clk                       port clk                                            1250 ns
count0                    clock pin of the counter's second stage             clk divided by two, edges 1 3 5
count1, count2            clock pin of each later stage                       its master divided by two, edges 2 4 6
group_clock0, 1           output of each group's NOR gate, inverted           clk, combinational
phase_clock               output of its NOR gate, inverted                    clk, combinational (cycles 0, 10, 12)
sar_clock0 to sar_clock9  output of each bit's NOR gate                       its group clock, combinational
code_clock                output of its NOR gate                              group_clock0, combinational (cycle 10)
comp_clk                  port comp_clk                                       clk, combinational
reset_clock               output of the reset gate's NAND, inverted           clk, combinational (cycles 11 to 15, 0)
========================  ==================================================  =====================================

The remap pins and test_mode are static while converting, so paths from them are false.
The drivers, sampler and reset switch have no hold requirement, so the outputs carry no hold check and get no delay cells.
The enable of each NOR gate must change while its clock input is high, and the enable of the comp_clk and reset gates (convert) while clk is low, which the flow checks as data checks on each gate.
Synthesis buffers are removed, and placement repair may only resize drivers or add buf_1.

25. Comparator energy per decision
----------------------------------

The StrongARM of note 12 took 0.86 pJ a decision at tt, most of it in charging its two 76 fF integration nodes back to vdd, because its 21 uA tail emptied them before the latch had decided.
Stopping the tail at the decision would have saved about 43 fJ and left the losing latch node floating near mid-rail, where the SR latch's first buffer conducts (architecture, section 9).
The comparator is now a dynamic-bias preamp and a separate latch: the pair discharges two 25 fF integration nodes into a 0.46 pF tail capacitor, so its current falls as the tail rises and the integration ends after a fixed common-mode drop, and a PMOS-input latch with its nodes reset to vss fires once the nodes have fallen by its input threshold.
The comparator bench then gave 0.327 pJ a decision at 0.5 LSB overdrive at tt (0.416 pJ at ff_hot, 0.309 pJ at ss_cold), 20 nA of supply current late in the high phase at ff_hot, and 29.7 ns to decide at ss_cold (`signoff sim signoff/adc.toml comparator --corner C --samples 0`, schematic comparator on the extracted array).

26. Latch charged by leakage before the preamp had gain
-------------------------------------------------------

The first latch had low-threshold input PMOS of L = 0.35 um. With di at vdd each leaked about 0.2 uA/um at ff_hot and charged the latch nodes before the preamp had any gain.
At L = 1 um the leakage is about 2 nA/um, and the latch fires only once di has fallen.

27. Floating inner latch nodes
------------------------------

A decision left the losing side's inner latch node (between the cross-coupled and the input PMOS) low and floating, so the next decision started from a state that depended on the last.
Both inner nodes are now pulled to vdd while clk is low, so every decision starts from one state. The offset of decisions 2 to 10 of a burst against the first is then within one 1.95 uV search step at all three corners, and the power bench's comparator total rose from 0.148 to 0.150 uW at tt.

28. First rebuild of the logic drew 2.23 uW
-------------------------------------------

The first rebuild on a ripple counter, with one OR-gated clock for each SAR bit, drew 2.23 uW in the flow's report at tt, more than the logic it replaced.
The stock flow built clock trees on clk and on the counter's stage outputs, buffered every port and added hold-repair delay cells, and each nand2b gate switched its internal inverter on every clock edge.
The gates are now NOR gates with clk on a plain input, two group clocks stand in front of the bit gates so that only six sinks see every edge of clk, one clkbuf_1 is inserted before the clock step and no tree is built, the ports get no buffers and the flow repairs no timing (notes 29 and 30).
The flow bench then read 1.1155 uW (`signoff sim signoff/adc.toml flow --corner tt --samples 0`). The steps are recorded in doc/attempts/logic_power.rst.

29. Hold repair chased violations of mixed corners
--------------------------------------------------

With the slow and fast Liberty loaded in one session, a generated clock's latency mixed the two corners, and the hold repair inserted delay cells for violations of about 0.5 ns at the bit gates that neither corner has on its own.
The flow now repairs neither setup nor hold, and the flow bench times each corner in its own session. Both corners then meet hold with no delay cell (0.678 ns slow, 0.226 ns fast).
The flow's own finish report, whose session loads both corners, still counts hold violations from the mixed latencies (12 in the build of the landed logic); the slack rows read the flow bench's sessions of one corner each.

30. Clock step cloned the group clocks' inverters
-------------------------------------------------

Left free, the clock step cloned the inverters of the group clocks and then crashed on them (signal 11), as in note 20.
The gate cells are now kept as synthesized (set_dont_touch in flow/clock_buffer.tcl).

31. Placement repair with the smallest buffer
---------------------------------------------

Each buffer that placement repair puts on a decoder line switches with the line, and the repair used buf_4 to buf_8.
Marking every buffer cell unusable stopped the repair ("RSZ-0022 no buffers found"), and blocking only buf_* and clkbuf_* made it use 13 clkdlybuf4s18_2 delay buffers instead.
Every cell whose function is a plain buffer is now unusable except buf_1 (flow/resize.tcl).
The routed logic still has max-slew violations in the flow's finish report: 16 of 0.04 ns against the 1.50 ns limit before this change, at the segment selects' inputs, and 19 of at most 0.02 ns after it, at the pins of one net and its repair buffers. No row gates them, and they are not mended.

32. Reset gate: enable not found, clock step crash and a false hold check
-------------------------------------------------------------------------

Written as clk & ~convert, the reset register's gate was synthesized as an inverter on clk and a NOR, so no cell had clk and an enable as inputs and the constraints stopped ("enable input of reset_gate: found 0"). convert is now inverted outside the gate's module, so clk reaches exactly one NAND.
The clock step then crashed (signal 11) after it had cloned the gate's inverter, as in note 30, so the gate's cells are kept as synthesized too.
With reset_clock defined on the inverter's output, OpenSTA also applied its own clock-gating check to the NAND, and the multicycle settings moved that check's hold by a cycle, so hold slack read -1248.8 ns (slow) and -1249.7 ns (fast). The clock is now defined on the NAND's output, inverted, as the group clocks are, and only the data checks time the enable.

33. Integer division in the comparator's layout script
------------------------------------------------------

A gate-pad patch placed at `$w / 2` drew at zero for xl_tail (w = 1), because Tcl divides two integers as integers, and the patch shorted that device's drain to its source.
LVS found the short. Every half width is now taken as `$w / 2.0`.

34. Via1 on a narrow strip and unused gate pads
-----------------------------------------------

A 0.26 um via1 on a 0.23 um source or drain strip, or on a gate pad, failed via.5a for want of enclosure. A met1 patch as wide as the via, reaching 0.03 um past it along the strip, mends it.
Every generated device also leaves an unused l = 0.15 gate pad under met1.6's minimum area, and each is grown to 0.29 um x 0.29 um.

35. Resistors extracted as generic poly
---------------------------------------

Written after `drc check` under the drc(full) style, the comparator's GDS lost the resistors' RPM layer, so extraction read the two 40 kOhm resistors as res_generic_po and LVS failed.
The script now writes the GDS before it runs DRC.

36. Dummy fingers of the input pair
-----------------------------------

Dummies with their gates on vss and both diffusions on one di net were not dropped, because signoff drops only a device whose drain, gate and source share one net, so LVS counted two extra nfets.
Tied to di instead, they passed LVS but loaded the integration nodes, and Magic gave one of them the whole di diffusion area again: the extracted comparator took 188 ns to decide at ss_cold (comparator bench, `signoff sim signoff/comparator.toml comparator --corner ss_cold`).
The dummies now keep only their poly, 0.075 um from the diffusion, with the gate on the guard ring, so the pair's end fingers see the same poly neighbours and no device is added.

37. Script errors and moved labels
----------------------------------

Magic stops a script at a Tcl error but still exits 0, so a GDS from a half-run script was written once. The script now ends with an explicit `exit 1` on any DRC error, and the Makefile fails on it.
A loop variable named like a placement variable wiped the ground bars and left via3 with no met4 over it, and port labels left on old stub coordinates landed on other nets (LVS: "outp and vdd shorted"). Both were found by DRC and LVS and mended in the script.
met4 wider than 3 um needs 0.4 um spacing (met4.5b), and met3 inside the pair must keep 1.34 um from the integration capacitors (capm.11), so a gate spine and the pair's met3 bars were moved.

38. Drawn comparator too slow at ss_cold
----------------------------------------

The first extraction of the drawn comparator decided in 59.15 ns at ss_cold against the 50 ns of comparator_resolution, where the schematic had taken 29.74 ns with its estimated wire loads (1 fF on di and tail).
Drawn, di carries about 13 fF a side (1.7 fF of it Magic's fringe on each 3.5 um capacitor, most of the rest inside the pair between strips and gates) and the tail about 15 fF.
Scaled in a copy of the extracted netlist, halving the di wiring gave 50.3 ns, halving the tail wiring 52.3 ns, xcdi at 3.0 um 47.3 ns and xctail at 17 um 39.2 ns.
No drawing halves either node, and xcdi sets the noise estimate, so the tail capacitor was raised from 15 um x 15 um to 17 um x 17 um in the schematic and the layout. The drawn comparator then decided in 38.73 ns at ss_cold (`signoff sim signoff/comparator.toml comparator --corner ss_cold --samples 0`).

39. Inconsistent decisions at ss_cold on the extracted blocks
-------------------------------------------------------------

With all five blocks extracted, the adc bench at ss_cold decided 0 at a trial of 0.2701 mV (conversion 8, code 957) and 1 at 0.2005 mV (conversion 3, code 390), so no single threshold explains the run and the adc and agreement benches stop with "decisions inconsistent" (`signoff run signoff/adc.toml --only spec`).
The drawn comparator's trip point inside the converter therefore moves by at least 0.07 mV, about 0.07 LSB, between these codes, where the schematic comparator's decisions had left a consistent bracket of 0.27 to 0.44 mV at the same corner.
The extracted comparator's couplings between the pair's drains and the opposite gates are not mirrored: di_p to gate_n is 0.150 fF and di_n to gate_p 0.060 fF, while di_p to gate_p (1.964 fF) and di_n to gate_n (2.010 fF) and the gates to the tail (1.744 and 1.812 fF) differ by less (read from the extracted netlist of that run). A 0.09 fF difference swung by the 0.55 V drop of di moves about 0.05 fC onto a gate's 0.46 pF, about 0.1 mV, the size of the inconsistency, so it was the first suspect.
With both cross couplings set to their mean (0.105 fF) in a copy of the extracted netlist, the adc bench at ss_cold took exactly the same decisions, with the same 0 at 0.2701 mV and 1 at 0.2005 mV (`signoff sim` with the copy as the comparator's extracted netlist, outside the project), so the asymmetry is not the cause.
Five more copies of the extracted netlist were run the same way at ss_cold, each with one group of couplings removed. The schematic comparator with the 17 um tail capacitor and no wire loads, and the extracted one without the couplings of gate_p, gate_n, inp and inm, without those of di_p and di_n, or with only the couplings to vdd and vss, each gave consistent decisions (code error 0.500, 0.500, 0.500 and 0.473 LSB). With the four couplings between the di nodes and the gates (about 2.0 fF on each side and 0.06 to 0.15 fF across) halved the run stayed inconsistent, and with them removed it was consistent (0.473 LSB, bracket 0.101 to 0.201 mV).
These runs change the trial levels too, so a consistent run shows only that no trial fell where the threshold differs between codes, not that the threshold no longer moves. The coupling from di to the gates, which carries the decision back onto each gate's 0.46 pF and through 40 kOhm onto the floating T, is the lead for the next attempt.
The measurement is not widened to pass it. linearity_corners, agreement and trip_agreement stand in signoff/pending at ss_cold until the code dependence of the drawn comparator's kickback is found and removed.

40. trip_agreement missed at ff_hot part-way through the drawing
----------------------------------------------------------------

With the sampler, driver and reset switch extracted and the comparator still a schematic, now without its estimated wire loads, trip_agreement read 0.296 LSB at ff_hot against 0.25 (`signoff run` of the rows on a configuration that left the comparator undrawn, outside the project).
The transistors' bracket at ff_hot was 0.28 mV wide (-0.151 to 0.128 mV) and the model's trip point, 0.128 mV, sat at its top, so the row measured mostly the width of the bracket, which depends on how near the nine conversions' trials fall to the threshold.
Nothing was mended. With the drawn comparator the row reads 0.052 LSB at ff_hot, but the row can miss again whenever the trials leave a bracket wider than 0.25 LSB.
