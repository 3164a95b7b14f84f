# bodsegdac

bodsegdac is an 8-bit, 100 MS/s segmented current-steering DAC for SKY130, built as a hard macro for a microcontroller that drives a waveform-generator output. The 4 MSBs switch 15 unary unit cells and the 4 LSBs switch four equal cells into an R-2R ladder on each output, so all 19 cells carry the same 62.75 uA (16 LSB) and match as one device. Full scale is 1 mA into 393 ohm and 2 pF a side. A production test reads the 19 cell currents through an on-chip test mux, on both outputs, instead of measuring 256 codes. EN puts the IP to sleep (0.036 uA at typical) and wakes it within 685 ns, and IBIAS may be set anywhere from 31.4 uA to 62.75 uA for 0.5 mA to 1 mA of full scale.

```
 DIN[7:0] TEST ──► logic ──CELL[18:0]──► driver x19 ──SWP/SWN──► core ──────────► OUTP/OUTN ──► loads ──► TPAD
 CLK RST_N EN ───► register,             master-slave,             19 unit cells         RL per side,
                   4-to-15 decoder,      low crossing              2 R-2R ladders        test mux on
                   test select                                                           both outputs
 IBIAS EN ──► bias ──VBP/VBC───────────────────────────────────────►
```

Every block is transistors on the kit's devices: the unit cells, ladders, bias, drivers and loads are hand-written SPICE in circuits/, and the code path is SystemVerilog synthesised by Yosys to sky130_fd_sc_hd and simulated on the kit's cell netlists. The core (the 19 cells with their dummies and both ladders), the bias, the switch driver and the loads are drawn by short Magic scripts in layout/, each signed off alone from its extraction, and every bench simulates their extractions. The logic enters the benches as its gate netlist, and the wiring between the blocks, which the top cell will draw, is still estimated in one include that only the benches read (benches/wire_loads.sp). The bias holds VBP and VBC from a replica of the unit cell and an lvt diode, fed through a cascoded NMOS mirror, and with EN low it pulls the mirror off and both bias lines to VDDA. The code path is also placed and routed by the kit's stock OpenROAD flow (flow/). A real-number SystemVerilog model (model/) takes its cell, ladder and load values, and each output's capacitance as a function of its level, from ngspice runs of the extracted blocks at each corner and mismatch sample, and carries the long records.

The benches share one include for the supplies, the bias reference, the tester and the time step (benches/fixture.sp). Every transient limits its step to 100 ps, not the 20 ps first asked for, because on 20 ps the transients alone took CI past 30 minutes on 8 cores. The 20 ps step gave the same settling within 0.01 ns, and SFDR moves by up to 0.28 dB between any two steps from 5 ns to 20 ps (doc/failures/coarse-time-step.md). The dynamic and settle benches drive the drivers' inputs from the bench through a gate's output resistance, with the code path's timing, because the code path is judged by the function and logic benches. The power row's figure therefore leaves out the code path's own draw from VDDD.

## Results

All figures come from the clean-clone run of `bash .ci/run` on 2026-12-21 (commit 1a50ee5, empty HOME, 26.9 minutes on 8 cores, 471 tests passed, SIGNOFF PASS for the core, bias, driver and loads, SIGNOFF OPEN for the whole, exit 0). Later commits change only documents. The core, the bias, the driver and the loads are simulated from their extractions (capacitance only), the code path from its gate netlist, and the wiring between the blocks from the estimates of benches/wire_loads.sp. Rows that run the code path are therefore reported by signoff as met on the schematic. Corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistors and capacitors), fast (ff, 1.98 V, 85 C, low resistors and capacitors) and the project corners fast_high_rc (ff, VDDA 1.98 V, VDDD 1.62 V, 85 C, high resistors and capacitors) and sf_cold_high_rc (sf, 1.62 V, -40 C, high resistors and capacitors). Rows without a corner of their own run at all five. Mismatch runs use 30 fixed seeds, and the model's rows 10 at each corner. IBIAS is 62.75 uA unless a row says 31.4 uA.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical: settled code error, whole circuit at 100 MS/s | 1 LSB | 0.010 LSB | typical |
| function: the same at every corner | 1 LSB | 0.086 LSB | fast_high_rc |
| inl: differential endpoint INL | 0.9 LSB | 0.0028 LSB | fast_high_rc |
| inl_mismatch | 0.9 LSB | 0.39 LSB | typical, sample 11 of 30 |
| dnl | 0.6 LSB | 0.0016 LSB | fast_high_rc |
| dnl_mismatch | 0.6 LSB | 0.24 LSB | typical, sample 2 of 30 |
| settling: full-scale step to 0.5 LSB from the CLK edge | 8 ns | 7.61 ns | slow, 85 C (7.07 ns at -40 C) |
| settling_6ns (stretch) | 6 ns | 7.61 ns, missed | slow, 85 C |
| sfdr: 10.16 MHz full-scale sine | 45 dBc | 57.9 dBc | typical |
| power: both supplies and the bias current, same sine, code path left out | 5.5 mW | 2.79 mW | typical |
| sfdr_model: the model, 10.16 MHz | 50 dBc | 57.2 dBc | slow, sample 3 of 10 |
| sfdr_model_24m (stretch): the model, 24.22 MHz | 56 dBc | 56.1 dBc | slow, sample 3 of 10 |
| model_agreement: model INL against the transistors, code by code | 0.1 LSB | 0.0040 LSB | slow, sample 2 of 10 |
| test_prediction: INL from the 19 P-side readings against the 256-code INL | 0.15 LSB | 0.056 LSB | typical, sample 12 of 30 |
| logic_bench: failures of the RTL and its gate netlist against the model | 0 | 0 | Icarus |
| logic_reset: unknown outputs after reset | 0 | 0 | Icarus, RTL and gate netlist |
| flow_setup: worst setup slack, slow and fast, 5% derate | 0 ns | 0.478 ns | slow |
| flow_hold: worst hold slack, same | 0 ns | 0.138 ns | fast |
| flow_violations: routing, antenna, DRC, slew and capacitance | 0 | 0 | routed layout |
| area_core (stretch, no limit) |  | 18,394 um2 | drawn core |
| area_logic (stretch, no limit) |  | 2,734 um2 | placed core of the code path |
| sfdr_corners (project row): transistor SFDR, 10.16 MHz | 50 dBc | 55.0 dBc | fast_high_rc (56.7 fast, 58.1 slow) |
| switch_headroom (stretch, no limit): least X less OUTP of the on switches at code 255 |  | 297 mV | fast_high_rc |
| own_capacitance (project row): each output's own capacitance at mid-scale | 150 fF | 189.2 fF, missed; open item | fast_high_rc (151.7 typical, 146.2 slow, 173.6 fast) |
| settling_fast_high_rc (project row) | 8 ns | 7.64 ns | fast_high_rc |
| clock_kick (project row): largest move of held code 255 at a clock edge | 0.5 LSB | 0.059 LSB | slow, 85 C (slow and fast, -40 and 85 C) |
| clock_kick_nominal (project row): the same at typical and the project corners | 0.5 LSB | 0.066 LSB | fast_high_rc |
| clock_kick_half (project row): the same at 31.4 uA | 0.5 LSB | 0.106 LSB | fast, -40 C |
| stack_margin (project row): VSD less VDS(sat) of every source and cascode | 50 mV min | 75.3 mV | slow, 85 C (102.8 mV at -40 C) |
| inl_mismatch_slow (project row) | 0.9 LSB | 0.44 LSB | slow, -40 C, sample 11 of 30 |
| dnl_mismatch_slow (project row) | 0.6 LSB | 0.27 LSB | slow, -40 C, sample 2 of 30 |
| inl_slow_hot (project row) | 0.9 LSB | 0.0059 LSB | slow, 85 C |
| fullscale_supply (project row): change of full scale from VDDA 1.62 V to 1.98 V | 1 LSB | 0.75 LSB | sf_cold_high_rc (0.47 typical, 0.56 slow, 0.44 fast, 0.46 fast_high_rc) |
| supply_ripple (project row): 10 MHz ripple gain from VDDA to the differential output, code 255 | 60 mV/V | 59.1 mV/V | sf_cold_high_rc (30.2 typical, 52.8 slow, 23.9 fast, 30.8 fast_high_rc) |
| stack_margin_half (project row): as stack_margin at 31.4 uA | 50 mV min | 79.4 mV | slow, -40 C |
| sleep_current (project row): VDDA plus VDDD, EN low, CLK stopped, settled window | 1 uA | 0.036 uA | typical |
| sleep_current_fast (stretch, no limit) |  | 5.26 uA | fast, VDDD 1.98 V (2.65 uA at 1.62 V) |
| wake_up (project row): EN rising to the last exit from the 0.5 LSB band, code 255 | 1000 ns | 685 ns | slow, 85 C (669 ns at -40 C) |
| wake_up_half (stretch, no limit): the same at 31.4 uA |  | 1108 ns | slow, -40 C |
| inl_mismatch_half (project row): INL at 31.4 uA | 0.9 LSB | 0.51 LSB | typical, sample 11 of 30 |
| dnl_mismatch_half (project row): DNL at 31.4 uA | 0.6 LSB | 0.31 LSB | typical, sample 2 of 30 |

The flow rows time the code path's 2 ns setup and 0 ns hold window. Setup and hold are timed by the flow on the routed code path, at the ss and ff corners, with a 0.1 ns transition on CLK and on the data pins. The macro's SPICE netlist holds the code path's synthesis netlist, without the input delay cells and clock tree of the routed layout. On that netlist a 0 ns hold fails at sf_cold_high_rc when a sky130_fd_sc_hd__clkbuf_16 drives CLK. Slower CLK edges and the sf corner are not timed.

signoff/core.toml, bias.toml, driver.toml and loads.toml judge each drawn block alone in the same run: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match, capacitance extraction, and one row of the specification on the extracted block. The core matches 118 devices and 44 ports and gives INL of 0.0014 LSB at typical, slow and fast; the bias matches 23 devices and gives the same INL; the driver matches 29 devices and settles in 7.56 ns at slow, 85 C (7.03 ns at -40 C); the loads match 11 devices and predict the INL within 0.054 LSB over 30 samples (doc/block_layouts.md).

The bias and the driver are final since this release, ahead of the top cell. The bias mirror is cascoded, with its cascode gate VCN from its own branch and decoupled to VSS, and 16 pF of gate capacitance beside the two MIM capacitors holds VBP to VDDA. Full scale now moves by 0.75 LSB at most as VDDA goes from 1.62 V to 1.98 V, against 10.06 LSB with the plain mirror, and the 10 MHz ripple gain is 59.1 mV/V at worst, at the project corner sf_cold_high_rc (sf, 1.62 V, -40 C, high resistors and capacitors), where the review found 65.8 mV/V (doc/fullscale_supply.md, doc/failures/bias-cascode-ripple-drawn.md). The extra charge on VBP slows waking from 382 to 685 ns. The driver buffers its switch gates from a slave latch of its own, so a clock edge moves a held code by 0.11 LSB at most, where it moved it by up to 2.4 LSB (doc/failures/clock-kick.md). The load resistors stand in common-centroid order.

The cascoded mirror had been set aside because every DC sweep with it stepped gmin at nearly every code. The cause was not the circuit: under the kit's ngbehavior=hsa, which signoff sets, ngspice solves every point of a DC sweep afresh. Every DC deck now sources benches/sweep_mode.cmd, which unsets it once the deck is read, and steps its code sweep by half a slot, which the slow corner at -40 C needs as well (doc/failures/bias-cascode-dc-sweeps.md). The static bench at fast went from 163 stepped points and 51 s of CPU to 1 point and 5 s.

The switch pair is 4 um wide, which holds X 0.30 V over the full-scale output at fast_high_rc, where the 8 um pair left 0.17 V and lost SFDR to its triode channel (doc/failures/switch-headroom.md). With the cascoded bias the least stack margin is 75.3 mV at slow, 85 C, and 79.4 mV at 31.4 uA at slow, -40 C (68.7 mV at sf, 1.62 V, -40 C, doc/crossed_corners.md).

Planted faults, each a patch in tests/faults/ applied to a copy:

| Fault | Aimed at | Result in the CI run |
|---|---|---|
| fault_missing_via: a via left out between a cell's drain and its output rail (layout) | core LVS | caught |
| fault_ladder_shunt: the N3 shunt of the P ladder drawn as R (layout) | inl | caught, 1.41 LSB |
| fault_ladder_shunt_open: the same shunt left without its contacts (layout) | sfdr_model | caught, 47.6 to 49.7 dBc, all 30 runs under 50 dBc |
| fault_thermometer_compare: the thermometer decoded with > in place of >= (RTL) | logic_bench | caught, 1580 failures |
| fault_bias_enable: the VBC pull-up's gate on ENB in place of EN at VDDA's level (layout and schematic) | stack_margin_half | caught, -41.4 mV at slow, 85 C |
| fault_bias_mim_plates: the second VBP capacitor's plates swapped (layout) | bias LVS | caught |
| fault_driver_clock_via: the via from the CLK strip to the clock buffer's input left out (layout) | driver LVS | caught |
| fault_loads_mux_gate: the OUTP mux switch's gate on TMUX_N (layout) | loads LVS | caught |
| fault_well_tie: the switch-pair n-well on VDDA instead of X (layout and schematic) | stack_margin | caught, 18.0 mV at slow, 85 C, since the bias is cascoded (doc/failures/well-tie-not-caught.md) |
| fault_ladder_shunt_model: the slip of fault_ladder_shunt | sfdr_model | not caught, 53.1 to 53.8 dBc; open item (doc/failures/ladder-shunt-model-not-caught.md) |

The one miss and the unmet row own_capacitance stand in signoff/pending, which CI prints, with the rows of the blocks that are not drawn yet, so the verdict of signoff/bodsegdac.toml is SIGNOFF OPEN. The bias's pull-up is sized for sleep, so with fault_bias_enable at full current the VBC sink holds VBC down against it and INL only rises to 0.10 LSB (fast, design run on a patched copy with the plain mirror, doc/failures/bias-enable-fault-on-inl.md). At 31.4 uA the sink is half as strong and the cascodes lose their margin, which is why that fault is aimed at stack_margin_half. The stretch row settling_6ns is missed at the slow corner, where the loads alone need 6.5 ns.

The same run printed more figures that no row judges. The prediction from both sides' readings misses the 256-code INL by 0.0070 LSB at worst over the 30 samples. The switch gates cross at 48 mV (-40 C) and 111 mV (85 C) above VSS at the slow corner and at 67 mV at fast_high_rc, X rises by 53 mV at most (fast, -40 C, 31.4 uA), and it dips by 133 to 295 mV while both switches conduct. The dynamic bench's power leaves out the code path's own draw from VDDD, about 0.06 mW at typical (2.712 mW in the whole-circuit dynamic run of the CI run of commit cc0cf9a against 2.653 mW in a bench-driven design run of the same circuit on 2026-12-20, both with the core extracted and the other blocks as schematics), and the IBIAS pin carries 0.113 mW of it. One unary cell reads 41.4 to 46.4 uA at TPAD through the mux and the tester's 100 ohm, on either side, in the function bench. Asleep at the fast corner, the 19 drivers' leakage is most of the VDDD current (doc/datasheet.md, section Power-down). The model bench puts our own capacitance on each output at 146 to 189 fF at mid-scale and 173 to 363 fF at worst over the five levels, over its 34 runs, the output pole at 0.68 to 1.13 ns and the full-scale current at 1.003 to 1.034 mA.

### Bench times

From the file times in the run folders of the CI run of commit 1a50ee5, which count from when signoff writes a run's folder and so include some waiting for a free core. signoff/bodsegdac.toml ran its rows 8 at a time in 19.8 minutes and its planted faults in 6.9 minutes, each fault's runs one at a time; the block configurations and the tests ran beside it at a lower priority.

| Bench | Runs | Time a run |
|---|---|---|
| static (DC sweep of 256 codes in half slots) | 126 | 11 s median, 20 s at most |
| testmode (DC sweep of 40 readings and 256 codes in half slots) | 30 | 12 s median, 16 s at most |
| headroom | 5 | 4 s at most |
| supply (VDDA sweep at codes 0 and 255, one AC point) | 5 | 7 s at most |
| wake (2.1 us transient of bias, core and loads) | 4 | 2.0 min at most |
| sleep (500 ns transient of the whole circuit) | 3 | 3.4 min at most |
| model (three decks side by side in ngspice, model in Icarus) | 34 | 19 s median, 27 s at most |
| logic (RTL and gate netlist, bench and reset test) | 1 | 4 s |
| flow (OpenROAD, 2 threads) | 1 | 3.3 min |
| settle (bench-driven drivers) | 9 | 57 s median, 64 s at most |
| function (whole circuit) | 5 | 9.0 min median, 9.1 min at most |
| dynamic (bench-driven drivers) | 4 | 9.6 min median, 10.8 min at most |

Every DC sweep starts its points from the one before and steps its codes by half a slot (doc/failures/bias-cascode-dc-sweeps.md). In the same run's ngspice logs the static runs stepped gmin at 3 points at most (median 2), the testmode runs at 3 at most, each half of the model bench's code sweep at 3 at most (median 1), its two held sweeps at about 3 each, the headroom runs at 1 and the supply runs at 4. The model bench's third deck also steps gmin at its five operating points before the AC runs, which start afresh in any mode (15 of its 21 steps in typical, sample 4).

### Records outside CI

| Target | What it runs | Result, 2026-12-20 |
|---|---|---|
| `make static-agreement` | the 256-code transient through the drivers against the DC sweep, typical and slow | INL agrees within 0.014 LSB (typical) and 0.042 LSB (slow) at every code, extracted core (doc/failures/static-dc-sweep.md) |
| `make crossed` | each block's shortest bench at nine crossed corners and fast_high_rc | nothing fails; settling 7.455 ns at fast_high_rc; stack margin 81.8 mV (56.0 mV at 31.4 uA) at sf, 1.62 V, -40 C; run of 2026-12-21 on the 100 ps step, extracted core. Headroom and supply alone were run again at the crossings with every block drawn at commit 65130ec: least stack margin 79.7 mV (68.7 mV at 31.4 uA), full scale 0.75 LSB, ripple 59.1 mV/V (doc/crossed_corners.md) |
| `make yield` | 300 static samples at typical | INL worst 0.50, mean 0.24, sigma 0.072 LSB; DNL worst 0.32, mean 0.18, sigma 0.044 LSB, extracted core (doc/datasheet.md) |
| `make model-records` | the model bench on 300 samples at typical, with a 4096-sample spectrum | model INL against the transistors 0.0026 LSB at worst; model SFDR 55.3 dBc (128 samples) and 56.4 dBc (4096 samples) at worst, extracted core (doc/datasheet.md) |
| `make half-scale` | the dynamic bench at typical with IBIAS at 31.4 uA | SFDR 57.3 dBc, power 1.50 mW, extracted core (doc/datasheet.md) |
| `make plots` | the function, static, settle, dynamic and model runs behind the datasheet's plots | doc/function.png, doc/linearity.png, doc/settling.png, doc/spectrum.png |
| `make sfdr-agreement` | the dynamic and model benches at typical, slow, fast and fast_high_rc | transistors 54.56 to 58.27 dBc, the model 0.06 to 3.78 dB above them, run of 2026-12-21 at commit ac9bf12, extracted core (doc/datasheet.md) |
| `make step-20ps` | the settle, dynamic and function benches on a 20 ps step at the four corners | not run as a whole; the 20 ps figures of doc/failures/coarse-time-step.md come from the same `signoff sim` calls, one bench and corner at a time, on 2026-12-21 |

Every record in this table was run with only the core drawn, the bias, driver and loads as schematics, and none has been repeated with them drawn. The yield, agreement and model records and the plots were also run before the switch pair was narrowed and the time step limited. They were also run before the mux enables were registered again, the 1 Tohm shunts were added and the bias was reworked with EN. The enables do not enter the DC sweeps, and the shunts moved the INL of the sample checked by 0.0002 LSB. The bias sets a common gain, so its rework moved the rows of mismatch by 0.01 LSB at most in the CI run (inl_mismatch_slow from 0.39 to 0.38 LSB). None of these records has been repeated since, so none reflects the cascoded bias mirror, the buffered driver or the half-slot DC sweeps, apart from the headroom and supply runs at the crossed corners listed in doc/crossed_corners.md.

## Running

The main job simulates the whole circuit, with its logic and the extracted core, bias, driver and loads, at 100 MS/s at the typical corner and plots the output in build/plots/function.png. The target installs matplotlib with pip before it plots, and it leaves doc/ as committed. `make plots` runs it and copies the plot to doc/function.png, the figure below.

    make function

![Differential output and TPAD current of the function bench at typical](doc/function.png)

The plot comes from `make plots` on 2026-12-20, after the bias rework with EN, with the core extracted: code steps across the MSB and LSB boundaries, full-scale steps, then one test-mode read on each side, with the settled sample points marked. The mux enables now change with the cells, so TPAD carries one cell on each side. The spike of about 0.75 mA for half a nanosecond at the P-to-N read is OUTN's 2.2 pF discharging into the pad as the N enable turns on.

The tests of the measurement code, the screening code, the model and the logic:

    make test

Sign-off is the `signoff` command that this machine provides, which the project needs and does not contain. `make signoff` runs `signoff run` on each configuration in signoff/ after building everything, the layout included. Only a run whose last line is SIGNOFF PASS is signed off.

## Contents

| Folder | What it holds |
|---|---|
| circuits/ | one SPICE subcircuit a block: unit_cell, ladder, core, bias, driver, loads, and the top level bodsegdac |
| layout/ | the Magic scripts that draw the core, the bias, the switch driver and the loads, and the drawing procedures they share |
| rtl/ | the code path in SystemVerilog, its Yosys script and the generator of its SPICE gate netlist |
| model/ | the real-number SystemVerilog model of the whole IP |
| flow/ | the OpenROAD flow's configuration and constraints for the code path, and the script that runs it and reads its results |
| benches/ | ngspice decks, the include that they share (fixture.sp: supplies, bias reference, tester, time step), the estimated wiring between the blocks (wire_loads.sp), the analog path without the code path that the dynamic, settle and static_transient decks drive (path.sp), their stimulus generator, the scripts that read each run, the model and logic command benches with their Icarus testbenches, the SFDR table of `make sfdr-agreement`, and the crossed-corner configuration; driver, source, rail and static_transient are design benches that no row uses, run with `signoff sim` |
| analysis/ | measurement and screening code (INL, DNL, SFDR, settling, power and supply current, crossing, stack margin and switch headroom, wake-up, full scale against VDDA, the model's parameters and its level-dependent output capacitance) |
| signoff/ | the locked limits, the configurations (bodsegdac, and core, bias, driver and loads for the drawn blocks alone) and the open items |
| tests/ | pytest tests, with their own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, model, flow, core layout, crossed corners, driver notes, the attempts at full scale against VDDA, notes on failures met during design, and the plots with the scripts that draw them |

The datasheet is doc/datasheet.md, the review of the architecture and of the first cut with their fixes is doc/design_review.rst, the drawn core is described in doc/core_layout.md and the other drawn blocks in doc/block_layouts.md.

## Tools

ngspice 45, Magic, Netgen, KLayout, Yosys with read_slang, Icarus Verilog 13, OpenROAD with the stock OpenROAD-flow-scripts in $FLOW_HOME and the SKY130 PDK under $PDK_ROOT, as installed on the machine. The logic bench and the reset test run in Icarus only. Python 3 with NumPy and pytest runs the measurement code, and `make test` installs both. The plots use matplotlib, which `make function` and `make plots` install.
