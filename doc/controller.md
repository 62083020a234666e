# Trim-search controller

This page covers how `trim_search` (`rtl/trim_search.sv`) is verified, placed and routed, and simulated in ngspice. Its ports, slot timing and registers are in the [datasheet](datasheet.md#trim-search-controller).

## Verification

`sh benches/logic/run.sh` (the `logic` bench of `signoff/duitra.toml`, or `make logic`) compiles the module with Icarus Verilog 13 (`iverilog -g2012`) and runs two zero-delay RTL simulations. It exits non-zero when either fails to compile or to print its result.

The self-checking bench (`benches/logic/trim_search_tb.sv`) drives the controller with a behavioural channel of the same timing. Each pixel has its own threshold offset and code step, fires after 40 to 900 ns, and can add seeded Gaussian noise (`$dist_normal` with a fixed seed) or a stray hit 300 ns after inj falls. A reference model follows every clock of every search and compares code, clear, inj, busy and done with the slot plan, and any edge of clear or inj between clock edges during a search counts as a failure. It rebuilds the result from the hits that it saw at clock 100 and compares it with the controller's. Without noise, the result must also equal the highest code that fires. The cases are eight pixels with offsets from -1210 to 1475 e- and steps of 90 to 132 e-, both rails (codes 0 and 31), a stale hit from an idle test pulse and from the return step, hits 0.5 ns before and after the read, votes of one in two, two in four and three in four, noisy pixels (30 e- rms) at every repeats value from 0 to 7, within one code of the ideal from 8 injections a bit, repeats 6 and 7 held to 32 injections a bit with a strict majority (a pixel firing up to code 20, and votes of 1, 16 and 17 in 32), start pulsed again during a search, reset asserted between clock edges in the middle of a search, test pulses and readout clears toggled at random times during searches, and the idle pass-through with the clock stopped and running. The Icarus reset test (`benches/logic/reset_tb.sv`) asserts reset with the clock stopped and every other input unknown, then checks every output bit at every clock through reset, release, a search cut by a second reset and a whole search, and once more idle with the clock stopped. Any X or Z counts.

| Figure | Result | Limit |
|---|---|---|
| logic.failures | 0 over 27 searches and 486 injections | 0 |
| logic.unknown_outputs | 0 in 5944 checks | 0 |

These come from `signoff sim signoff/duitra.toml logic`, an RTL simulation, which takes about 2 s of one core. The planted fault `tests/faults/trim_search_majority_tie.patch` keeps a bit on a tied vote, and the same bench then reports 12004 failures.

## Place and route

`flow/run.sh` runs the stock OpenROAD flow scripts (ORFS) for sky130hd on this module alone (`flow/config.mk`, `flow/constraint.sdc`) into `build/flow/`, and stops at the final report, so only the GDS merge is left out. Synthesis maps to the typical Liberty, and every stage from floorplan on times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty together, with a 5% derate on every delay (0.95 early, 1.05 late), 0.25 ns of clock uncertainty, a fifth of the period as input and output budget, a buf_2 driving each input and 50 fF on each output. Hold is repaired with 0.2 ns of margin. The `flow` bench (`benches/flow.sh`) runs the flow from an empty folder and `benches/flow_report.py` reads the routed design's reports. It fails when a report is missing, older than the RTL or the flow files, or disagrees with another report, and when the routed design's constraints lack the 20 ns clock, the derate or either corner.

| Figure | Result | Limit | Where |
|---|---|---|---|
| flow.setup_slack_ns | 10.14 ns | at least 0 | slow corner, read_clear to clear through the idle pass-through |
| flow.hold_slack_ns | 0.194 ns | at least 0 | fast corner, into tick[3] |
| flow.violations | 0 | 0 | 0 detailed-routing DRC markers and 0 antenna nets |

Every path that ends on a register has more than 12.9 ns of setup slack, and the worst hold slack at the slow corner is 1.15 ns. The routed block holds 373 instances (43 flip-flops, 75 taps and 73 timing-repair buffers among them) with 3179 um2 of cells in a 6061 um2 core, a die of 6763 um2. The flow's own power report gives about 0.22 mW at its default switching activity with the clock running. That power is not the channel's, because the controller is shared and its clock is stopped after a search. These figures come from `signoff sim signoff/duitra.toml flow` on the routed layout with the parasitics that the flow extracts, and the run took 97 s of wall time and 131 s of CPU time on two cores. The `flow` bench runs it on half the cores of the host, beside the model bench's runs. Alone on eight cores it took 81 s of wall time (`FLOW_CORES=8 sh flow/run.sh`). ORFS's `make lvs` does not run as installed, so no LVS of the routed block is made.

## Simulating the controller in ngspice

`make cosim` compiles `rtl/trim_search_cosim.sv` with the controller into `build/cosim/trim_search` for XSPICE's d_cosim with Icarus (`simulation="ivlng"`). The wrapper has one input vector, {clk, rst_n, start, repeats[2:0], hit_q, test_inj, read_clear}, and one output vector, {code[4:0], clear, inj, busy, done}, each listed most significant bit first in the instance's brackets:

```
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1f t_rise=1n t_fall=1n)
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_search"] delay=1n
Acontroller [d_clk d_rst_n d_start d_rep2 d_rep1 d_rep0 d_hit_q d_test_inj d_read_clear]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_clear d_inj d_busy d_done] controller
```

Give adc_bridge one threshold (in_low equal to in_high). An input between two thresholds reaches Icarus as X, and a clock passing through X can give two rising edges, which made a search end 7% early. In a scratch deck with these lines, run by `signoff sim` at ss_cold, a behavioural hit_q and a d_osc clock, a 50 us search found its code with clear, inj, busy and done on the slot plan, and the idle pass-through worked after done. With a d_cosim delay of 10 ps, ngspice warns of an output scheduled with impossible delay at the first step, and 100 ps or more removes the warning. A 50 MHz PULSE clock with 1 ns edges through adc_bridge costs about 22 analog time points a clock, because each corner of the pulse is a breakpoint. A digital clock from a d_osc into d_cosim adds none. Details are in `doc/notes/logic-cosim-clock.md`.
