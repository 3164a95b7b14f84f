# Code path layout

The code path (module bodsegdac_logic in rtl/bodsegdac_logic.sv) is placed and routed on sky130hd by the kit's stock OpenROAD-flow-scripts flow, used where it is installed in $FLOW_HOME. The project keeps only the design's configuration (flow/config.mk), its constraints (flow/constraint.sdc) and the script that runs the flow and reads its results (flow/run.py). Synthesis reads the RTL through slang, as rtl/synth.tcl does for the benches' gate netlist, and gives 102 cells, 12 of them flip-flops.

`python3 flow/run.py`, from the project's root, empties build/flow, runs the flow to its final layout and the flow's KLayout DRC, times the routed layout and prints four figures as `name = number`. It exits non-zero, with no figure on stdout, when the flow fails, a report is missing or a value can't be read. The flow's logs, reports and results stay under build/flow.

## Constraints

Every delay is referenced to the CLK pin, and the clock is propagated through the tree that the flow builds. The tree's latency therefore counts against the setup of the outputs and against the hold of the inputs.

| Constraint | Value | Origin |
|---|---|---|
| CLK period | 10 ns | 100 MS/s |
| DIN, TEST input delay, max | 8 ns | 2 ns setup to CLK rising, datasheet |
| DIN, TEST input delay, min | 0 ns | 0 ns hold after CLK rising, datasheet |
| RST_N input delay | as DIN | the release is timed by recovery and removal, and the assertion is asynchronous |
| EN input delay | 0 ns | EN is an asynchronous mode input |
| EN to TMUX_P, TMUX_N, TPAD_PULL | false path | the mode changes asynchronously and the IP takes about 0.3 us to wake |
| Input transition | 0.1 ns, every input | the benches' 100 ps source edges |
| Output delay, max | 0.5 ns | driver master setup before the next CLK rising |
| Output delay, min | -0.1 ns | the driver's master closes 55 to 82 ps after the CLK pin at ff and 85 C in the first driver, and 42 to 65 ps in the buffered one (doc/driver_design.md), rounded up |
| Load on CELL[18:0] | 9.7 fF | driver D input 1.66 fF, wire 8 fF |
| Load on TMUX_P, TMUX_N | 23 fF | mux nfet gate (w 10 um) 13.0 fF, wire 10 fF |
| Load on TPAD_PULL | 12.6 fF | pull-down nfet gate (w 2 um) 2.6 fF, wire 10 fF |

EN only gates the registered mux enables and the pad pull-down, with no flip-flop in its path, so the false path takes it out of the setup and hold checks entirely. Its input delay is there so that OpenSTA's check_setup finds no unconstrained input.

The wire loads are the schematic's estimates in circuits/bodsegdac.sp. We measured the gate loads in ngspice with the kit's models, as the charge drawn over a full-swing step on the pin divided by the swing, with the other terminals at their static levels. The driver's D input takes 1.56, 1.61 and 1.66 fF at ss, tt and ff with CLK low and the master transparent, and about 1.0 fF with CLK high. The SDC uses the largest value. The outputs all take the driver's window, because the mux enables switch with the cells.

## Corners and derate

The flow repairs timing at two corners (CORNERS = slow fast), with a hold margin of 0.05 ns.

| Corner | Liberty | Why |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | the slower of the two ss views at 1.6 V, next to the 1.62 V floor of VDDD |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | the customary hold view, at the highest supply that the kit characterises |

On the layout of the run below, ss_100C_1v60 leaves 0.08 ns more setup slack than ss_n40C_1v60, and ff_100C_1v95 leaves 0.6 ps less hold slack than ff_n40C_1v95. The pair is therefore the bounding one to within a picosecond.

A 5% derate (set_timing_derate -early 0.95 -late 1.05, on cell and net delays) is set in the SDC. The flow reads the SDC at synthesis and passes it from step to step with write_sdc, which keeps the derate, so every repair sees it. The final figures are timed by OpenSTA inside openroad, one corner at a time with only that corner's Liberty loaded, on 6_final.odb with the committed SDC and the flow's own RCX extraction (6_final.spef).

## Results

Flow bench of the clean-clone CI run of 2026-12-20 (commit d902ca6) that the README names, extracted from the routed layout by the flow's OpenSTA. The bench took 2.5 minutes on 2 threads (NUM_CORES = 2).

| Corner | Setup slack (ns) | Hold slack (ns) | Max slew and capacitance violators |
|---|---|---|---|
| slow | 0.478 | 0.179 | 0 |
| fast | 1.551 | 0.138 | 0 |

| Printed figure | Value | Contents |
|---|---|---|
| setup_slack_ns | 0.478 | worst of both corners |
| hold_slack_ns | 0.138 | worst of both corners, removal included |
| violations | 0 | the router's DRC errors after detailed routing, nets that break the antenna rule after the flow's repair, the flow's KLayout DRC of 6_final.gds, and max slew and capacitance violators at both corners |
| core_area_um2 | 2733.9 | the placed core, not the cells' own area |

The EN gating of the mux enables added cells to the code path, and the core grew from 2432.3 um2 to 2733.9 um2. The cells take 1494 um2 of it (55%).

The kit's Liberty sets no fanout limit, so no fanout violation is counted. The detailed router skips the kit's via enclosure rules (DRT-0349), which is why the KLayout deck, with its metal and via checks, is counted too. 

The worst setup path is an input (DIN[6] into its register) at the slow corner, and the worst hold path is the release of RST_N at the fast corner. With 0 ns of hold at the pin and about 0.2 ns of tree latency at fast, every input needs a delay cell (dlygate4sd3_1), which takes 0.36 ns at fast and 1.08 ns at slow. That delay comes out of the 2 ns setup window, so the input window, not the decoder, sets the setup slack.

Note that the register and decoder take 4.73 ns from CLK rising to CELL valid at the slow corner with the derate (CELL[11]), against the 3.5 ns budget of the architecture's timing table. The 0.5 ns output delay leaves 4.77 ns of slack, so the flow has no reason to size this path up, and it keeps minimum-size cells on it. In a trial run with the output delay raised to 6.5 ns, so that the flow had to meet the budget, the worst path came to 3.79 ns (CELL[1]), still 0.29 ns over. The budget is therefore not met at ss_n40C_1v60 with the 5% derate, and the SDC keeps the driver's 0.5 ns, which is what the driver needs to capture.
