# Sequencer through the OpenROAD flow

The sequencer (flecal_seq) goes through the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2 with the sg13g2_stdcell library at the 4 MHz clock (250 ns). You run it from the project's root:

    make flow

The script builds into build/flow and leaves the flow's own folder untouched. It passes the design to the flow through DESIGN_CONFIG and WORK_HOME, with NUM_CORES set to 2, and runs synthesis, floorplan, placement, clock tree, routing and the final report one stage at a time. The first stage that fails stops it with a non-zero exit and the end of its log.

It then times the routed design in an OpenROAD session for each corner, with only that corner's Liberty loaded. Each session extracts the parasitics with the flow's RC rules, scales them by 1.11 at slow and 0.89 at fast, reads the committed SDC as the flow does after the clock tree, and annotates the parasitics again. The worst paths go to build/flow/timing/CORNER.

The command bench of the same name runs `make flow` once, since the flow times its own corners.

## Figures

| Figure | Meaning | Limit |
|---|---|---|
| route_violations | violations that the detailed router leaves after its last iteration | 0 |
| setup_slack_slow_ns | worst setup, recovery or bounded-path slack at slow (1.08 V, 125 C) | at least 0 |
| hold_slack_slow_ns | worst hold or removal slack at slow | at least 0 |
| setup_slack_fast_ns | worst setup, recovery or bounded-path slack at fast (1.32 V, -40 C) | at least 0 |
| hold_slack_fast_ns | worst hold or removal slack at fast | at least 0 |
| logic_power_uw | the larger total of the final report's power at slow and fast | none |
| die_area_um2 | area of the die | none |

Every slack is taken with a derate of 0.95 early and 1.05 late on cells and nets. The router's count must agree with the markers in its report, and a missing report, metric or slack fails the run. The power comes from the flow's default switching activity, not from a simulation of the calibration.

## Constraints

| Item | Value |
|---|---|
| Clock | clk, 250 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| Inputs data, load, comp | 2.0 ns late and 0.1 ns early after the mean clock arrival, driven by sg13g2_buf_4 |
| Outputs | 2.0 ns late and 0 ns early against the mean clock arrival, 10 fF each |
| rst_n | release bounded to 10 ns from the pin, no removal check |
| Fanout | at most 8, on the clock too |

The inputs are taken to come from registers on clk outside the sequencer. The port delays count from the register nearest the mean clock arrival once the tree is built, so the SDC is read again after the tree and before the timing repair. The reset is released by the bench without regard to the clock. A release that misses an edge only delays the start-up wait by one clock, so a bound replaces the recovery check.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs one corner otherwise |
| HOLD_SLACK_MARGIN | 0.1 ns | covers the RC corners of the timing sessions |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, repair after reading the SDC again | the port delays follow the built tree |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | leaves room for the detailed router |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells placed after routing can break spacing |
| CORE_UTILIZATION, PLACE_DENSITY | 65%, 0.7 | small die |
| SYNTH_HDL_FRONTEND, ABC_AREA | slang, 1 | SystemVerilog source, and timing has room to spare |

Synthesis gives 1499 cells, 171 of them flip-flops with asynchronous reset. The routed block holds 1628 cells (41 clock buffers and 111 repair buffers) in 21,256 um² of cells, on a die of 208 um by 208 um.

## Runs

Each run below is one `make flow` from an empty build folder. The flow has no random seed, and the same settings gave the same figures twice.

| Utilization | Die (um²) | Violations | Setup slow (ns) | Hold slow (ns) | Setup fast (ns) | Hold fast (ns) | Power (uW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 40%, density 0.6 | 65,654 | 0 | 6.936 | 0.300 | 8.765 | 0.105 | 74.3 | 348 |
| 55%, density 0.6 | 50,026 | 0 | 6.993 | 0.284 | 8.789 | 0.102 | 74.0 | 365 |
| 65%, density 0.7 | 43,493 | 0 | 7.684 | 0.316 | 9.075 | 0.103 | 74.1 | 324 |

The CPU time is that of the whole command, children included. The first run was made with the flow's Makefile before the script existed, and timed at both corners by hand afterwards, so its CPU time leaves out the two timing sessions (about 3 s). The command bench took 4.3 minutes of wall time and 380 s of CPU time with the last settings, on a machine shared with other jobs. The detailed router takes two thirds of it, in five iterations that bring 490 markers to none. The setup slacks belong to the reset bound and the hold slacks to the outputs, which the repair brings to its margin at fast.

## Layout picture

The picture of the routed block shows its drawn metals. It is remade from the last run with KLayout's Python module:

    $PYTHON_EXE doc/plots/layout_picture.py build/flow/results/ihp-sg13g2/flecal_seq/base/6_final.gds doc/plots/seq_layout.png 640 640 metals
