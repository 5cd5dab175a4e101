Attempts at logic_power
=======================

The project row logic_power holds the SAR control's power in the OpenROAD flow's report at tt (1.8 V, 25 C Liberty, activity from a gate-level run of the routed netlist) within 0.40 uW.
The landed logic drew 2.077 uW.
Each attempt below is a flow run on the RTL of that attempt, read by the flow bench (``signoff sim signoff/adc.toml flow``).

1. Ripple counter and one gated clock a SAR bit (rtl/sar_control.sv with OR clock gates): 2.23 uW.
   The stock flow built clock trees on clk and on the counter's stage outputs, buffered every port and added hold-repair delay cells, and each of the twelve nand2b gates switched an internal inverter on every clock edge.

2. NOR clock gates with positive-edge flip-flops, two group clocks in front of the bit gates (six sinks on clk), one clkbuf_1 inserted before CTS with no tree, no port buffers, no timing repair, and an eight-line segment decoder: 1.1155 uW.
   By function: frame counter and predecode 0.286, gate enables and next-state logic 0.127, outputs and the fan-out of comp 0.115, decoder lines with the buffers that placement added 0.115, SAR flip-flops 0.112, clock buffer and clk net 0.100, phase registers and their gate 0.063, segment selects 0.061, group gates 0.053, code register and gate 0.037, bit gates 0.027, comp_clk gate 0.021 uW.
   The clk net alone routes to about 34 fF, 0.10 uW at 800 kHz, against the plan's 0.03 uW line, and one flip-flop costs about 41 fJ a clock edge.

3. The reset register clocked only while convert is low (clk through a NAND gate with the inverse of convert, six rising edges a frame instead of sixteen, following clk in reset), synthesis buffers removed, and placement repair limited to resizing and buf_1 (flow/resize.tcl), because a buffer on a decoder line switches with the line and the repair had used buf_4 to buf_8 and delay buffers: 1.0793 uW.
   By instance: predecode and count decode 0.153, frame counter 0.143, next-state logic, fan-out of comp, remap check and decoder terms 0.131, SAR flip-flops 0.111, clock buffer and clk net 0.109, gate enables 0.065, repair buffers (buf_1) 0.058, segment selects 0.058, group gates 0.055, code register and gate 0.037, comp_clk gate 0.036, reset register and its gate 0.031, decoder lines 0.030, bit gates 0.026, phase registers and their gate 0.021, output gates 0.016 uW.
   A run at 60% utilization gave 1.0733 uW but 51 max-slew and 3 max-capacitance violations, and was not kept.

After three attempts the row is still missed, and it stands in signoff/pending with 1.0793 uW.
The clk net with its six sinks and about 35 fF of wire, the counter's first two stages (about 0.115 uW) and the predecode lines together take about 0.40 uW, the whole budget, before any SAR bit, decoder line or output switches.
Meeting 0.40 uW would need fewer sinks and shorter wires than a placed and routed standard-cell block gives at this size: for example a counter and predecode drawn as a few custom cells beside the clock pin, or a slower phase clock with the analog timing moved onto fewer edges, which changes the frame that the architecture fixes.
Attempts 2 and 3 met setup and hold at the slow and fast corners with the 5% derate, with no route violation and no unconstrained endpoint, passed the logic bench and the reset test, and still caught the planted decoder fault.
