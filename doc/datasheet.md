# bodsegdac datasheet

bodsegdac is an 8-bit, 100 MS/s current-steering DAC for SKY130 with a differential current output into on-chip loads. The 4 MSBs switch 15 unary cells, and the 4 LSBs switch four equal cells into an R-2R ladder on each output, so all 19 cells carry 16 LSB (62.75 uA). The core (the 19 cells, their dummies and both ladders), the bias, the switch driver and the loads are drawn, and the figures of the CI run below come from their extractions (capacitance only), with the code path as its gate netlist and the wiring between the blocks estimated (benches/wire_loads.sp), because the top cell is not drawn yet. The code path is also placed and routed on sky130hd. Each figure names its run, and a figure from an earlier run says which blocks it had extracted.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V, bias and unit cells |
| VDDD | supply | 1.62 to 1.98 V, logic, drivers and test mux control |
| VSS | ground | single ground, also the substrate tie |
| IBIAS | input | 31.4 to 62.75 uA sourced into the pin, which sets full scale at nominally 255/16 times IBIAS |
| CLK | input | 100 MHz sample clock. The timing figures take a 0.1 ns edge at the pin. The pin drives the 19 drivers' CLK inputs, 6.3 to 6.7 fF each drawn (driver bench, driver extracted, typical, slow, fast and the two project corners, 2026-12-21, commit 31737c9), the clock pins of the register's 12 flip-flops, whose load is not given, and the CLK spine, estimated at 45 fF (benches/wire_loads.sp) |
| RST_N | input | asynchronous reset, active low, clears the register to code 0 and normal mode and turns both test mux enables off |
| EN | input | power-down, VDDD domain, active high; low puts the IP to sleep, turns both test mux enables off and pulls TPAD down |
| DIN[7:0] | input | offset-binary code, sampled at the rising edge of CLK |
| TEST | input | production test mode, sampled with DIN |
| OUTP, OUTN | output | differential output, 393 ohm to VSS each (490 ohm of RL with the ladder's 1.97 kohm), drives 2 pF a side |
| TPAD | analog output | test current, held at 0 V by the tester |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.62 | 1.8 | 1.98 | V |
| VDDD, independent of VDDA | 1.62 | 1.8 | 1.98 | V |
| IBIAS | 31.4 | 62.75 | 62.75 | uA |
| CLK | | 100 | 100 | MHz |
| EN, logic level of the VDDD domain | 0 | | VDDD | V |
| Temperature | -40 | 27 | 85 | C |

## Timing

| Parameter | Required | Measured |
|---|---|---|
| DIN and TEST setup to CLK rising | 2 ns | met with 0.478 ns of slack at the slow corner (flow bench of the CI run, doc/flow.md, routed layout, 5% derate) |
| DIN and TEST hold after CLK rising | 0 ns | met with 0.138 ns of slack at the fast corner (same run) |
| Latency | | DIN sampled at edge k reaches the outputs just after edge k+1 |
| CLK rising to switch crossing, slow corner, with a 100 ps CLK edge at the pin; a slower edge lengthens it | 0.4 ns | 0.30 ns at -40 and 85 C with the schematic driver. With the drawn driver extracted 0.47 ns at -40 C, over the budget, as the first drawn driver also was (0.44 ns at 85 C). Driver bench, `signoff sim signoff/bodsegdac.toml driver --corner slow --at temp=-40,85` with and without `--schematic`, 4 um switch as load, 2026-12-21, commit 31737c9 |
| Full-scale settling to 0.5 LSB from the updating CLK edge, slow corner | 8 ns | 7.61 ns at 85 C, 7.07 ns at -40 C (settle bench, core, bias, driver and loads extracted, 100 ps step, CI run of commit 1a50ee5) |
| The same at fast_high_rc (ff, VDDA 1.98 V, VDDD 1.62 V, 85 C, high resistors and capacitors) | 8 ns | 7.56 ns (same run) |

Setup and hold are timed by the flow on the routed code path, at the ss and ff corners, with a 0.1 ns transition on CLK and on the data pins. The macro's SPICE netlist holds the code path's synthesis netlist, without the input delay cells and clock tree of the routed layout. On that netlist a 0 ns hold fails at sf_cold_high_rc when a sky130_fd_sc_hd__clkbuf_16 drives CLK. Slower CLK edges and the sf corner are not timed.

The test mux enables are registered once more than the cell code, so they change at the same edge as the cells.

![Full-scale settling at the slow corner](settling.png)

The plot is drawn by doc/plot_settling.py from `make plots` on 2026-12-20, after the bias rework with EN (settle bench, extracted core, slow corner at -40 and 85 C). The falling step at 85 C is the slowest.

## Power-down

EN low puts the IP to sleep without a clock. Inside the bias, two inverters on VDDA turn EN into ENB and into EN at VDDA's level. ENB turns on an nfet that pulls the NMOS mirror's gate to VSS, so neither bias branch sinks current, and EN at VDDA's level turns on two high-threshold pfets that pull VBP and VBC to VDDA, so every source and cascode is off. In normal mode the pull-ups' gates sit at VDDA, so they are off whatever VDDD is. The logic turns both test mux enables off and pulls TPAD down while EN is low, without a clock, and the input register keeps running if CLK does. The chip should turn its reference off with EN. If it does not, the pin current flows to VSS through the mirror's pull-down and no supply current rises.

| Parameter | Limit | Measured | Conditions and run |
|---|---|---|---|
| Sleep current, VDDA plus VDDD | 1 uA at typical | 0.036 uA (1.9 nA VDDA, 34 nA VDDD) | sleep bench, whole circuit (core, bias, driver and loads extracted, gate netlist), EN low and CLK stopped, reference left on, mean of the second half of a 500 ns record whose two halves must agree within 10%, CI run of commit 1a50ee5 |
| Sleep current at the fast corner | none | 2.65 uA at VDDD 1.62 V, 5.25 uA at 1.98 V (8.6 nA of it from VDDA) | same |
| Wake-up, EN rising to the last exit from the 0.5 LSB band at code 255 | 1 us at slow, -40 and 85 C | 685 ns (85 C), 669 ns (-40 C) | wake bench, core, bias and loads extracted, reference switched on with EN, 2.1 us record, same run |
| Wake-up at IBIAS 31.4 uA | none | 1108 ns (-40 C), 1097 ns (85 C) | same |

The sleep bench holds EN low from the start, so its operating point is the analog path's sleep state, and each driver's slave latch starts at the state that code 0 loads, which the reset and three clock edges then confirm before CLK stops. A record that lets EN fall during the run is not used, because VBP then lifts each cell's source node above VDDA through the source's gate and the node leaks back for tens of microseconds (doc/failures/sleep-charging-tail.md).

At the fast corner most of the sleep current is the 19 drivers' own leakage on VDDD, not the code path's. The driver bench's idle current with CLK stopped low (`signoff sim signoff/bodsegdac.toml driver --corner fast --at vddd=1.62,1.98 --samples 0`, 2026-12-21, commit a0ae983, driver extracted) is 118 nA a driver at 1.62 V and 231 nA at 1.98 V, so the 19 drivers draw about 2.25 uA of the 2.64 uA on VDDD and 4.39 uA of the 5.25 uA, and the code path's gates the rest, about 0.39 and 0.86 uA. The buffers that keep the clock off the switch gates (doc/failures/clock-kick.md) raised the drivers' share from 1.50 and 3.00 uA.

Waking is set by the replica's sink pulling VBP down from VDDA, against the source gates, the two VBP capacitors and the 16 pF of gate capacitance that holds VBP to VDDA, then by the replica loop's settling, whose time constant on VBP is about 35 ns at slow, -40 C (function bench deck of the CI run of commit 883b0eb, run again with VBP saved). The behavioural model holds its outputs at 0 for a wake-up delay that follows IBIAS, a settling time plus a charge drawn at IBIAS through 690 ns at 62.75 uA and 1110 ns at 31.4 uA (the slow corner's 685 ns and 1108 ns from the wake bench, rounded up). The model refuses an IBIAS outside that range (doc/model.md). The wake bench also shows that the mirror's cascode gate VCN comes up with EN at slow and fast, -40 and 85 C, both currents, so the bias never rests in a zero-current state (doc/fullscale_supply.md).

## Full scale and supply

Full scale is nominally 255/16 times IBIAS, set through a cascoded 1:1 mirror into a replica of the unit cell. The headroom bench of the CI run of commit 1a50ee5 (core, bias and loads extracted) gives the full-scale current from the cells' VDDA current at code 255:

| IBIAS | Slow, -40 C | Slow, 85 C |
|---|---|---|
| 62.75 uA | 1.013 mA | 1.016 mA |
| 31.4 uA | 0.515 mA | 0.517 mA |

The bias draws its own current from VDDA in three branches: the replica of the unit cell that sets VBP and the lvt diode that sets VBC, each carrying the mirror's copy of IBIAS, and the branch that sets the mirror's cascode gate VCN, a quarter of the VBC branch's density (about 13 uA at 62.75 uA by design). The pin current itself comes from the chip's reference and returns to VSS through the mirror's input. The headroom bench prints the first two, at slow, -40 C and 1.62 V in the same run:

| Branch | Supply | 62.75 uA | 31.4 uA |
|---|---|---|---|
| replica (VBP) | VDDA | 63.7 uA | 32.4 uA |
| lvt diode (VBC) | VDDA | 67.4 uA | 35.8 uA |
| both, from VDDA | VDDA | 131.1 uA, 0.212 mW | 68.2 uA, 0.110 mW |
| IBIAS pin | reference | 62.75 uA, 0.113 mW at 1.8 V | 31.4 uA, 0.057 mW |

The power row counts both supplies and the pin current, so the bias's whole draw is in it. The enable inverters draw only leakage in either mode.

At 31.4 uA the source's VSD shrinks with the square root of the current, like its VDS(sat), because VBC comes from an lvt diode of W/L 4.4 against the cascode's 32. The stack margin at slow is 79.4 mV (-40 C) and 120.0 mV (85 C) at 31.4 uA, and 102.8 mV and 75.3 mV at 62.75 uA (CI run of commit 1a50ee5; the replica's saturation voltages come from a schematic copy of it at the extracted replica's terminal voltages). The mirror's sink and cascode under the replica keep 61.3 and 69.1 mV over VDS(sat) at slow, -40 C, and 49.7 and 171.2 mV at 31.4 uA.

| Figure at IBIAS 31.4 uA, typical | Limit | Measured | Run |
|---|---|---|---|
| INL, 30 mismatch samples | 0.9 LSB | 0.51 LSB (sample 11) | static bench, core, bias and loads extracted, CI run of commit 1a50ee5 |
| DNL, 30 mismatch samples | 0.6 LSB | 0.31 LSB (sample 2) | same |
| SFDR, 10.16 MHz | none | 57.3 dBc | `make half-scale` on 2026-12-20, extracted core, before the switch pair was narrowed, not repeated |
| Power, both supplies and the bias current | none | 1.50 mW | same |

Full scale hardly follows VDDA, because the sink under the replica, whose drain VBP moves with VDDA, is cascoded, with its cascode gate VCN from its own branch and decoupled to VSS. From 1.62 V to 1.98 V at a fixed IBIAS full scale moves 0.47 LSB at typical, 0.56 LSB at slow, 0.44 LSB at fast, 0.46 LSB at fast_high_rc and 0.75 LSB at sf_cold_high_rc (sf, 1.62 V, -40 C, high resistors and capacitors), against the 1 LSB of the project row fullscale_supply (supply bench, core, bias and loads extracted, CI run of commit 1a50ee5). The plain mirror before it moved full scale by up to 10.06 LSB. Ripple on VDDA at 10 MHz reaches the differential output at code 255 with a gain of 30.2 mV/V at typical, 52.8 mV/V at slow, 23.9 mV/V at fast, 30.8 mV/V at fast_high_rc and 59.1 mV/V at sf_cold_high_rc, against the 60 mV/V of the project row supply_ripple. The margin at sf_cold_high_rc is 0.9 mV/V. The drawn devices alone, without their wiring, give 54.7 mV/V there, and the drawing was arranged to keep VBP's capacitance to VSS at 14.8 fF (doc/failures/bias-cascode-ripple-drawn.md, doc/fullscale_supply.md).

## Production test

With TEST high, DIN[4:0] selects one of the 19 cells and DIN[5] selects the side. With DIN[5] low the selected cell goes to OUTP, every other cell to OUTN, and OUTP is switched to TPAD. With DIN[5] high the selected cell goes to OUTN, the rest to OUTP, and OUTN is switched to TPAD. Indices 19 to 31 select no cell and give the zero reading of that side.

| DIN[5] | DIN[4:0] | Cell steering | TPAD reads |
|---|---|---|---|
| 0 | 0 to 18 | selected cell to OUTP | that cell's share of OUTP |
| 0 | 19 to 31 | every cell to OUTN | P-side leakage |
| 1 | 0 to 18 | selected cell to OUTN | that cell's share of OUTN |
| 1 | 19 to 31 | every cell to OUTP | N-side leakage |

The procedure is:

1. Hold TPAD at 0 V and set TEST high.
2. For each side and each index 0 to 19, apply DIN and read the TPAD current once at least two rising edges have passed, because the cells and the enables follow DIN after one edge of latency.
3. Give the 40 readings to the screening code (analysis/screening.py). It subtracts each side's zero reading, builds the P and N currents of all 256 codes from the cell weights, and takes the endpoint INL of their difference.

The mux resistance scales every reading of a side alike, which the endpoint fit removes. A part with an open N-side switch or a broken N ladder is caught by the N readings. A cell reads about 43.5 uA through the mux and the tester's 100 ohm at typical. When a read moves from the P side to the N side, OUTN's 2.2 pF discharges into the pad, about 0.75 mA for half a nanosecond, before the reading settles.

## Results

Every row of the specification and the project's rows from the clean-clone CI run of 2026-12-21 (commit 1a50ee5) that the README names, with the core, bias, driver and loads extracted, the code path as its gate netlist, the wiring between the blocks estimated, and every transient on a 100 ps step. A margin is the distance from the worst figure to the limit. "Drawn blocks" in the source column means the core, bias, driver and loads extracted; a bench that leaves a block out says so.

| Row | Limit | Worst | Margin | Where | Source |
|---|---|---|---|---|---|
| function_typical | 1 LSB | 0.010 LSB | 0.990 LSB | typical | drawn blocks and gate netlist |
| function | 1 LSB | 0.086 LSB | 0.914 LSB | fast_high_rc | same |
| inl | 0.9 LSB | 0.0028 LSB | 0.8972 LSB | fast_high_rc | drawn blocks, switch gates at the drivers' static levels |
| inl_mismatch | 0.9 LSB | 0.391 LSB | 0.509 LSB | typical, sample 11 of 30 | same |
| dnl | 0.6 LSB | 0.0016 LSB | 0.5984 LSB | fast_high_rc | same |
| dnl_mismatch | 0.6 LSB | 0.238 LSB | 0.362 LSB | typical, sample 2 of 30 | same |
| settling | 8 ns | 7.61 ns | 0.39 ns | slow, 85 C | drawn blocks, drivers' inputs driven by the bench |
| settling_6ns (stretch) | 6 ns | 7.61 ns | missed by 1.61 ns | slow, 85 C | same |
| sfdr | 45 dBc | 57.9 dBc | 12.9 dB | typical | same |
| power | 5.5 mW | 2.79 mW | 2.71 mW | typical | same, code path left out |
| sfdr_model | 50 dBc | 57.2 dBc | 7.16 dB | slow, sample 3 of 10 | model, parameters from the drawn blocks |
| sfdr_model_24m (stretch) | 56 dBc | 56.1 dBc | 0.10 dB | slow, sample 3 of 10 | model |
| model_agreement | 0.1 LSB | 0.0040 LSB | 0.0960 LSB | slow, sample 2 of 10 | model against the drawn blocks |
| test_prediction | 0.15 LSB | 0.056 LSB | 0.094 LSB | typical, sample 12 of 30 | drawn blocks |
| logic_bench | 0 | 0 | | Icarus | RTL and gate netlist |
| logic_reset | 0 | 0 | | Icarus | RTL and gate netlist |
| flow_setup | 0 ns | 0.478 ns | 0.478 ns | slow | routed layout |
| flow_hold | 0 ns | 0.138 ns | 0.138 ns | fast | routed layout |
| flow_violations | 0 | 0 | | | routed layout |
| sfdr_corners (project row) | 50 dBc | 55.0 dBc | 5.04 dB | fast_high_rc | drawn blocks, drivers' inputs driven by the bench |
| switch_headroom (stretch) | none | 296.9 mV |  | fast_high_rc | drawn core, bias and loads |
| own_capacitance (project row) | 150 fF | 189.2 fF | missed by 39.2 fF, open | fast_high_rc | drawn blocks |
| settling_fast_high_rc (project row) | 8 ns | 7.64 ns | 0.36 ns | fast_high_rc | drawn blocks, drivers' inputs driven by the bench |
| clock_kick (project row) | 0.5 LSB | 0.059 LSB | 0.441 LSB | slow, 85 C | drawn blocks, drivers' inputs driven by the bench |
| clock_kick_nominal (project row) | 0.5 LSB | 0.066 LSB | 0.434 LSB | fast_high_rc | same |
| clock_kick_half (project row) | 0.5 LSB | 0.106 LSB | 0.394 LSB | fast, IBIAS 31.4 uA, -40 C | same |
| stack_margin (project row) | 50 mV | 75.3 mV | 25.3 mV | slow, 85 C | drawn core, bias and loads |
| inl_mismatch_slow (project row) | 0.9 LSB | 0.439 LSB | 0.461 LSB | slow, -40 C, sample 11 of 30 | drawn blocks |
| dnl_mismatch_slow (project row) | 0.6 LSB | 0.267 LSB | 0.333 LSB | slow, -40 C, sample 2 of 30 | drawn blocks |
| inl_slow_hot (project row) | 0.9 LSB | 0.0059 LSB | 0.8941 LSB | slow, 85 C | drawn blocks |
| fullscale_supply (project row) | 1 LSB | 0.750 LSB | 0.250 LSB | sf_cold_high_rc | drawn blocks |
| stack_margin_half (project row) | 50 mV | 79.4 mV | 29.4 mV | slow, IBIAS 31.4 uA, -40 C | drawn core, bias and loads |
| supply_ripple (project row) | 60 mV/V | 59.1 mV/V | 0.91 mV/V | sf_cold_high_rc | drawn blocks |
| sleep_current (project row) | 1 uA | 0.036 uA | 0.964 uA | typical | drawn blocks and gate netlist |
| wake_up (project row) | 1000 ns | 684.9 ns | 315.1 ns | slow, 85 C | drawn core, bias and loads |
| inl_mismatch_half (project row) | 0.9 LSB | 0.513 LSB | 0.387 LSB | typical, IBIAS 31.4 uA, sample 11 of 30 | drawn blocks |
| dnl_mismatch_half (project row) | 0.6 LSB | 0.306 LSB | 0.294 LSB | typical, IBIAS 31.4 uA, sample 2 of 30 | drawn blocks |

The settle and dynamic benches drive the drivers' inputs from the bench with the code path's timing, so the power of 2.79 mW leaves out the code path's own draw from VDDD, about 0.06 mW at typical (2.712 mW with the code path in the CI run of commit cc0cf9a against 2.653 mW without it in a design run of the same circuit, both with only the core extracted). It includes the 0.113 mW that the IBIAS pin carries and the bias branches' draw from VDDA (section Full scale and supply). Against the CI run of commit be1ac00, where only the core was drawn, drawing the bias, driver and loads raised the power at typical from 2.64 to 2.76 mW and settling at slow, 85 C from 7.29 to 7.44 ns.

The plots in this datasheet and the records of `make yield`, `make model-records` and `make half-scale` were run before the switch pair was narrowed and the transient step limited, and have not been repeated. `make sfdr-agreement` was run at commit ac9bf12, with only the core drawn, and has not been repeated with the other blocks drawn. None of them reflects the cascoded bias or the buffered driver.

The whole-circuit function bench converts at every corner, and its plot (doc/function.png, in the README) shows the steps and a test-mode read on each side.

### Static linearity

![INL and DNL over code, typical corner](linearity.png)

The plot is drawn by doc/plot_linearity.py from `make plots` on 2026-12-20, after the bias rework with EN (static bench, extracted core, typical, the run without mismatch and 30 mismatch samples at 27 C). The samples are the same as those of the CI run.

`make yield` runs the static bench on 300 mismatch samples at typical. In its run of 2026-12-20 on the extracted core every sample met both limits. The same run also swept each sample at -40 C and 85 C with the typical process, because two rows carry those temperatures.

| Condition | Figure | Worst (LSB) | Mean (LSB) | Sigma (LSB) |
|---|---|---|---|---|
| typical, 27 C | INL | 0.504 | 0.237 | 0.072 |
| typical, 27 C | DNL | 0.316 | 0.176 | 0.044 |
| typical process, -40 C | INL | 0.582 | 0.273 | 0.083 |
| typical process, 85 C | INL | 0.456 | 0.215 | 0.065 |
| typical process, -40 C | DNL | 0.362 | | |
| typical process, 85 C | DNL | 0.290 | | |

The worst and mean are taken over the samples' worst codes. At 27 C the mean plus three sigma is 0.45 LSB of INL, against the 0.45 LSB that the INL budget holds for random mismatch.

### Spectrum

![Output spectrum on the transistors and on the model](spectrum.png)

The plot is drawn by doc/plot_spectrum.py from the dynamic bench of `make plots` on 2026-12-20, after the bias rework with EN (extracted core, typical) and from the model bench at typical without mismatch in the same target. The largest spur on the transistors is the third harmonic. The model has no switching transients, so its spectrum is close to that of the quantised codes alone, which give 58.2 dBc on this record when the ideal codes are held for each period and passed through analysis/spectrum.py.

### SFDR over corners

`make sfdr-agreement` runs the dynamic bench and the model bench at the four corners, without mismatch, and writes the table below (run of 2026-12-21 at commit ac9bf12, extracted core, schematic blocks, 100 ps step, the drivers' inputs set by the bench, 15.6 minutes on 8 cores). The model's output capacitance follows the output level, fitted at five codes on each side.

| Corner | Transistors (dBc) | Model (dBc) | Model less transistors (dB) | Own capacitance, mid-scale and largest (fF) |
|---|---|---|---|---|
| typical | 57.70 | 58.29 | +0.60 | 141, 213 |
| slow | 58.27 | 58.33 | +0.06 | 136, 159 |
| fast | 56.92 | 58.27 | +1.35 | 164, 291 |
| fast_high_rc | 54.56 | 58.34 | +3.78 | 179, 354 |

The own capacitance is each output's AC capacitance from 25 to 100 MHz less that of a lone 2 pF load capacitor, printed by the model bench, at code 128 and at the worst of codes 0, 64, 128, 192 and 255. It grows towards full scale, where the on switch is closest to triode. The architecture holds 0.15 pF a side at mid-scale, which this run met at typical and slow and missed by 14 fF at fast and by 29 fF at fast_high_rc. With every block drawn, the model bench of the CI run of commit 1a50ee5 gives 151.7, 146.2, 173.6 and 189.2 fF at mid-scale at typical, slow, fast and fast_high_rc, so typical misses by 1.7 fF too (project row own_capacitance, open). Before the switch pair was narrowed, the same figure was 280 fF at mid-scale and 635 fF at full scale at fast_high_rc (AC design runs of 2026-12-20 on the extracted core, doc/failures/switch-headroom.md).

The model still overstates the transistors' SFDR, by 3.8 dB at fast_high_rc against 7.7 dB before. The level-dependent pole takes the settled area of each step from the transistors' capacitance, and a linear part of that capacitance cancels between OUTP and OUTN. What remains is in the switching transients that the model leaves out (doc/model.md): the drivers' crossing, the dip of X while both switches conduct, which is 180 mV at fast_high_rc, and the charge that the switch gates couple onto the outputs.

### Behavioural model

The model (doc/model.md) takes each cell's current and conductance, the ladder weights, RL, the ladder's resistance and each output's capacitance as a function of its level from ngspice runs of the extracted core at the same corner and sample, in the same netlist as the 256-code sweep that it is compared with.

| Corner, 10 samples each | Model INL against transistors | Model SFDR, 10.16 MHz | Model SFDR, 24.22 MHz | Output pole, mid-scale | Own capacitance, mid-scale | Full-scale current |
|---|---|---|---|---|---|---|
| typical | 0.0018 to 0.0023 LSB | 57.5 to 58.6 dBc | 56.5 to 60.3 dBc | 0.85 ns | 151 to 152 fF | 1.010 to 1.030 mA |
| slow | 0.0021 to 0.0040 LSB | 57.2 to 58.6 dBc | 56.1 to 60.2 dBc | 1.04 ns | 146 to 147 fF | 1.003 to 1.025 mA |
| fast | 0.0018 to 0.0023 LSB | 57.6 to 58.5 dBc | 56.8 to 60.3 dBc | 0.68 ns | 173 to 174 fF | 1.016 to 1.034 mA |

These come from the model bench in the CI run of commit 1a50ee5, with the core, the cascoded bias and the loads extracted. The bench holds the outputs through 1 ohm and reads their levels (doc/model.md). Full scale at the slow corner is 1.003 to 1.025 mA, against 0.948 to 0.979 mA with the plain mirror and the 8 um replica switch in the CI run of commit 71b058c. The model agrees with the transistors 25 times more closely than the 0.1 LSB that the specification asks, because every effect that sets the static levels (cell currents, output conductance, ladder weights and loads) is measured on the same netlist. The pole and the full-scale current are the model's own parameters.

`make model-records` runs the model bench on 300 mismatch samples at typical, each with the 128-sample spectra and a 4096-sample record of 417 cycles (10.18 MHz). Its run of 2026-12-20 (extracted core, `MODEL_LONG_RECORD=1 signoff sim signoff/bodsegdac.toml model --corner typical --samples 300`, 17.7 minutes on 6 workers) gave:

| Figure | Worst | Mean | Sigma |
|---|---|---|---|
| INL, model | 0.504 LSB (sample 48) | 0.237 LSB | 0.072 LSB |
| DNL, model | 0.316 LSB (sample 175) | 0.176 LSB | 0.044 LSB |
| INL, transistors in the same runs | 0.504 LSB (sample 48) | 0.237 LSB | 0.072 LSB |
| Model INL against the transistors, code by code | 0.0026 LSB (sample 112) | 0.0021 LSB | 0.0002 LSB |
| SFDR, 10.16 MHz, 128 samples | 55.3 dBc (sample 258) | 58.1 dBc | 0.52 dB |
| SFDR, 24.22 MHz, 128 samples | 54.2 dBc (sample 258) | 58.5 dBc | 1.24 dB |
| SFDR, 10.18 MHz, 4096 samples | 56.4 dBc (sample 219) | 65.5 dBc | 2.5 dB |

The transistors' INL in these runs has the worst, mean and sigma of the static bench's yield run, and samples 1 and 2, compared one by one with the static bench, agree to the fourth digit. Both decks hold the same instances in the same order, so they draw the same mismatch. Over these 300 samples the model's SFDR stays above the 50 dBc limit, and 14 of them fall below the 56 dBc of the stretch row at 24.22 MHz.

### Full-scale current

Full-scale current is the mean cell current, from the VDDA current of the 19 cells at code 255, times 255/16. From `signoff sim signoff/bodsegdac.toml static supply headroom wake --corner typical,slow,fast --samples 0 --at temp=-40,85 --at ibias=62.75u,31.4u` on 2026-12-20 (extracted core, no mismatch, the bias of the CI run), at IBIAS 62.75 uA:

| Corner | -40 C | 85 C |
|---|---|---|
| typical process, 1.8 V | 0.992 mA | 1.012 mA |
| slow (ss, 1.62 V, high resistors) | 0.963 mA | 0.991 mA |
| fast (ff, 1.98 V, low resistors) | 1.016 mA | 1.031 mA |

### Area

| Block | Area | Source |
|---|---|---|
| Core: 19 cells, 2 dummy cells, both ladders and the substrate ring | 290.35 um by 63.35 um, 18,394 um2 | drawn (doc/core_layout.md) |
| Bias: cascoded mirror, cascode gate branch, replica, enable and power-down devices, 16 pF of gate capacitance and four MIM capacitors over the devices | 76.35 um by 88.75 um, 6,776 um2 | drawn, signoff/bias.toml in the CI run of commit 31737c9 (doc/block_layouts.md) |
| Driver: one switch driver at the cell pitch | 13.68 um by 9.64 um, 132 um2; 2,770 um2 for a row of 21 | drawn (doc/block_layouts.md) |
| Loads: RL of both sides, the test mux and the pad pull-down | 38.1 um by 36.9 um, 1,407 um2 | drawn (doc/block_layouts.md) |
| Logic: placed core of the code path | 2,734 um2 (cells 1,494 um2) | flow bench of the CI run (doc/flow.md) |

Drawn areas are the bounding boxes of the GDS, as the block configurations report them. The top cell that places these blocks is not drawn yet, so the macro's own area is not known.

![Drawn core](core_layout.png)

| Bias | Driver | Loads |
|---|---|---|
| ![Drawn bias](bias_layout.png) | ![Drawn driver](driver_layout.png) | ![Drawn loads](loads_layout.png) |
