# bodsegdac

bodsegdac is an 8-bit, 100 MS/s segmented current-steering DAC for SKY130, built as a hard macro for a microcontroller that drives a waveform-generator output. The 4 MSBs switch 15 unary unit cells and the 4 LSBs switch four equal cells into an R-2R ladder on each output, so all 19 cells carry the same 62.75 uA (16 LSB) and match as one device. Full scale is 1 mA into 393 ohm and 2 pF a side. A production test reads the 19 cell currents through an on-chip test mux, on both outputs, instead of measuring 256 codes. EN puts the IP to sleep (0.027 uA at typical) and wakes it within 311 ns, and IBIAS may be set anywhere from 31.4 uA to 62.75 uA for 0.5 mA to 1 mA of full scale.

```
 DIN[7:0] TEST ──► logic ──CELL[18:0]──► driver x19 ──SWP/SWN──► core ──────────► OUTP/OUTN ──► loads ──► TPAD
 CLK RST_N EN ───► register,             master-slave,             19 unit cells         RL per side,
                   4-to-15 decoder,      low crossing              2 R-2R ladders        test mux on
                   test select                                                           both outputs
 IBIAS EN ──► bias ──VBP/VBC───────────────────────────────────────►
```

Every block is transistors on the kit's devices: the unit cells, ladders, bias, drivers and loads are hand-written SPICE in circuits/, and the code path is SystemVerilog synthesised by Yosys to sky130_fd_sc_hd and simulated on the kit's cell netlists. The core (the 19 cells with their dummies and both ladders) is drawn by a short Magic script in layout/, and every bench simulates its extraction. The bias, drivers, loads and logic are still schematics with estimated junction areas and wire loads. The bias holds VBP and VBC from a replica of the unit cell and an lvt diode, and with EN low it pulls the NMOS mirror off and both bias lines to VDDA. The code path is also placed and routed by the kit's stock OpenROAD flow (flow/). A real-number SystemVerilog model (model/) takes its cell, ladder and load values, and each output's capacitance as a function of its level, from ngspice runs of the extracted core at each corner and mismatch sample, and carries the long records.

The benches share one include for the supplies, the bias reference, the tester and the time step (benches/fixture.sp). Every transient limits its step to 100 ps, not the 20 ps first asked for, because on 20 ps the transients alone took CI past 30 minutes on 8 cores. The 20 ps step gave the same settling within 0.01 ns and SFDR within 0.1 dB (doc/failures/coarse-time-step.md). The dynamic and settle benches drive the drivers' inputs from the bench through a gate's output resistance, with the code path's timing, because the code path is judged by the function and logic benches. The power row's figure therefore leaves out the code path's own draw from VDDD.

## Results

All figures come from the clean-clone run of `bash .ci/run` on 2026-12-20 (commit cc0cf9a, empty HOME, 18.9 minutes on 8 cores, 387 tests passed, SIGNOFF PASS for the core and SIGNOFF OPEN for the whole, exit 0). The core is simulated from its extraction (capacitance only), the other blocks from their schematics. Corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistors and capacitors) and fast (ff, 1.98 V, 85 C, low resistors and capacitors). Mismatch runs use 30 fixed seeds, and the model's rows 10 at each corner. IBIAS is 62.75 uA unless a row says 31.4 uA.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical: settled code error, whole circuit at 100 MS/s | 1 LSB | 0.014 LSB | typical |
| function: the same at every corner | 1 LSB | 0.029 LSB | slow |
| inl: differential endpoint INL | 0.9 LSB | 0.0015 LSB | fast |
| inl_mismatch | 0.9 LSB | 0.33 LSB | typical, sample 19 of 30 |
| dnl | 0.6 LSB | 0.0002 LSB | fast |
| dnl_mismatch | 0.6 LSB | 0.32 LSB | typical, sample 23 of 30 |
| settling: full-scale step to 0.5 LSB from the CLK edge | 8 ns | 7.17 ns | slow, 85 C (6.31 ns at -40 C) |
| settling_6ns (stretch) | 6 ns | 7.17 ns, missed | slow, 85 C |
| sfdr: 10.16 MHz full-scale sine | 45 dBc | 56.1 dBc | typical |
| power: both supplies and the bias current, same sine | 5.5 mW | 2.71 mW | typical |
| sfdr_model: the model, 10.16 MHz | 50 dBc | 57.2 dBc | slow, sample 6 of 10 |
| sfdr_model_24m (stretch): the model, 24.22 MHz | 56 dBc | 56.1 dBc | slow, sample 6 of 10 |
| model_agreement: model INL against the transistors, code by code | 0.1 LSB | 0.0022 LSB | fast, sample 3 of 10 |
| test_prediction: INL from the 19 P-side readings against the 256-code INL | 0.15 LSB | 0.057 LSB | typical, sample 7 of 30 |
| logic_bench: failures of the RTL and its gate netlist against the model | 0 | 0 | Icarus, 1104 vectors |
| logic_reset: unknown outputs after reset | 0 | 0 | Icarus, RTL and gate netlist |
| flow_setup: worst setup slack, slow and fast, 5% derate | 0 ns | 0.478 ns | slow |
| flow_hold: worst hold slack, same | 0 ns | 0.138 ns | fast |
| flow_violations: routing, antenna, DRC, slew and capacitance | 0 | 0 | routed layout |
| area_core (stretch, no limit) | | 18,394 um2 | drawn core |
| area_logic (stretch, no limit) | | 2,734 um2 | placed core of the code path |
| stack_margin (project row): VSD less VDS(sat) of every source and cascode | 50 mV min | 151 mV | slow, -40 C |
| inl_mismatch_slow (project row) | 0.9 LSB | 0.38 LSB | slow, -40 C, sample 19 of 30 |
| dnl_mismatch_slow (project row) | 0.6 LSB | 0.36 LSB | slow, -40 C, sample 23 of 30 |
| inl_slow_hot (project row) | 0.9 LSB | 0.0029 LSB | slow, 85 C |
| fullscale_supply (project row): change of full scale from VDDA 1.62 V to 1.98 V | 1 LSB | 9.95 LSB, missed; open item | slow (7.82 typical, 6.64 fast) |
| stack_margin_half (project row): as stack_margin at 31.4 uA | 50 mV min | 106 mV | slow, -40 C |
| supply_ripple (project row): 10 MHz ripple gain from VDDA to the differential output, code 255 | 60 mV/V | 57.7 mV/V | slow (34.9 typical, 30.0 fast) |
| sleep_current (project row): VDDA plus VDDD, EN low, CLK stopped, settled window | 1 uA | 0.027 uA | typical |
| sleep_current_fast (stretch, no limit) | | 3.86 uA | fast, VDDD 1.98 V (1.89 uA at 1.62 V) |
| wake_up (project row): EN rising to the last exit from the 0.5 LSB band, code 255 | 1000 ns | 311 ns | slow, 85 C (305 ns at -40 C) |
| wake_up_half (stretch, no limit): the same at 31.4 uA | | 509 ns | slow, -40 C |
| inl_mismatch_half (project row): INL at 31.4 uA | 0.9 LSB | 0.43 LSB | typical, sample 19 of 30 |
| dnl_mismatch_half (project row): DNL at 31.4 uA | 0.6 LSB | 0.40 LSB | typical, sample 23 of 30 |

signoff/core.toml judges the drawn core alone in the same run: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match, and the row inl on the extracted core at the three corners.

Planted faults, each a patch in tests/faults/ applied to a copy:

| Fault | Aimed at | Result in the CI run |
|---|---|---|
| fault_missing_via: a via left out between a cell's drain and its output rail (layout) | core LVS | caught |
| fault_ladder_shunt: the N3 shunt of the P ladder drawn as R (layout) | inl | caught, 1.41 LSB |
| fault_ladder_shunt_open: the same shunt left without its contacts (layout) | sfdr_model | caught, 47.5 dBc, 28 of 30 runs under 50 dBc |
| fault_thermometer_compare: the thermometer decoded with > in place of >= (RTL) | logic_bench | caught, 1264 failures |
| fault_bias_enable: the VBC pull-up's gate on ENB in place of EN at VDDA's level (schematic) | stack_margin_half | caught, -96.9 mV at slow, 85 C |
| fault_well_tie: the switch-pair n-well on VDDA instead of X (layout and schematic) | stack_margin | not caught, 96.1 mV; open item (doc/failures/well-tie-not-caught.md) |
| fault_ladder_shunt_model: the slip of fault_ladder_shunt | sfdr_model | not caught, 53.0 dBc; open item (doc/failures/ladder-shunt-model-not-caught.md) |

The two misses and the unmet row fullscale_supply stand in signoff/pending, which CI prints, with the rows of the blocks that are not drawn yet, so the verdict of signoff/bodsegdac.toml is SIGNOFF OPEN. The bias's pull-up is sized for sleep, so with fault_bias_enable at full current the VBC sink holds VBC down against it and INL only rises to 0.10 LSB (fast, design run on a patched copy, doc/failures/bias-enable-fault-on-inl.md). At 31.4 uA the sink is half as strong and the cascodes lose their margin, which is why that fault is aimed at stack_margin_half. Full scale follows VDDA through the output conductance of the mirror under the bias replica. Six cascoded mirrors have been tried. The last one holds full scale within 0.48 LSB and the 10 MHz ripple gain within 53.5 mV/V at every corner in design runs, but under the kit's ngbehavior=hsa its DC sweeps step gmin at nearly every code at 85 C, which would take CI well past 30 minutes, so the mirror stays plain and fullscale_supply stays open (doc/fullscale_supply.md, doc/failures/bias-cascode-dc-sweeps.md). The stretch row settling_6ns is missed at the slow corner, where the loads alone need 6.5 ns.

The same run printed more figures that no row judges. The prediction from both sides' readings misses the 256-code INL by 0.0067 LSB at worst over the 30 samples. The switch gates cross at 10 mV (-40 C) and 19 mV (85 C) above VSS at the slow corner, and X rises by 7 mV at most. The IBIAS pin carries 0.115 mW of the power, and the headroom bench puts the bias branches' own current from VDDA at 121.9 uA at slow, -40 C (replica 60.5 uA, VBC branch 61.4 uA), with the replica's sink 145 mV over its VDS(sat). One unary cell reads 41.7 to 43.5 uA at TPAD through the mux and the tester's 100 ohm, on either side, in the function bench. Asleep, VDDA draws 1.6 nA at typical and 3.2 nA at fast, and the rest is the logic's leakage on VDDD. Each supply's two half-window means agree within 0.3%. The model's parameters put the output pole at 0.70 to 1.06 ns and the full-scale current at 0.942 to 1.051 mA over the corners and samples.

### Bench times

From the file times in the run folders of the same CI run, one thread a run, 8 runs at a time:

| Bench | Runs | Time a run |
|---|---|---|
| static (DC sweep of 256 codes) | 124 | 11 s median, 88 s at most |
| testmode (DC sweep of 40 readings and 256 codes) | 30 | 7 s median |
| headroom | 4 | 3 s |
| supply (VDDA sweep at codes 0 and 255, one AC point) | 3 | 4 s median |
| wake (3 us transient of bias, core and loads) | 4 | 38 s |
| sleep (2 us transient of the whole circuit) | 3 | 34 s |
| model (block runs and 256-code sweep in ngspice, model in Icarus) | 30 | 12 s median, 28 s at most |
| logic (RTL and gate netlist, bench and reset test) | 1 | 7 s |
| flow (OpenROAD, 2 threads) | 1 | 4.1 min |
| settle | 2 | 55 s at most |
| function | 3 | 4.1 min median, 4.3 min at most |
| dynamic | 1 | 10.4 min |

The spec rows took 11.8 minutes and the faults 5.8 minutes. The static runs that took longest are the few whose DC sweeps still stepped gmin (doc/failures/bias-cascode-dc-sweeps.md).

### Records outside CI

| Target | What it runs | Result, 2026-12-20 |
|---|---|---|
| `make static-agreement` | the 256-code transient through the drivers against the DC sweep, typical and slow | INL agrees within 0.014 LSB (typical) and 0.042 LSB (slow) at every code, extracted core (doc/failures/static-dc-sweep.md) |
| `make crossed` | each block's shortest bench at nine crossed corners | nothing fails; settling 7.64 ns at ff, 1.98 V, high resistors and capacitors, 85 C; stack margin 76.2 mV at ss, 1.62 V, low resistors, 85 C, extracted core (doc/crossed_corners.md) |
| `make yield` | 300 static samples at typical | INL worst 0.50, mean 0.24, sigma 0.072 LSB; DNL worst 0.32, mean 0.18, sigma 0.044 LSB, extracted core (doc/datasheet.md) |
| `make model-records` | the model bench on 300 samples at typical, with a 4096-sample spectrum | model INL against the transistors 0.0026 LSB at worst; model SFDR 55.3 dBc (128 samples) and 56.4 dBc (4096 samples) at worst, extracted core (doc/datasheet.md) |
| `make half-scale` | the dynamic bench at typical with IBIAS at 31.4 uA | SFDR 57.3 dBc, power 1.50 mW, extracted core (doc/datasheet.md) |
| `make plots` | the function, static, settle, dynamic and model runs behind the datasheet's plots | doc/function.png, doc/linearity.png, doc/settling.png, doc/spectrum.png |
| `make sfdr-agreement` | the dynamic and model benches at typical, slow, fast and fast_high_rc | transistors 54.56 to 58.27 dBc, the model 0.06 to 3.78 dB above them, run of 2026-12-21 at commit ac9bf12, extracted core (doc/datasheet.md) |
| `make step-20ps` | the settle, dynamic and function benches on a 20 ps step at the four corners | not run as a whole; the 20 ps figures of doc/failures/coarse-time-step.md come from the same `signoff sim` calls, one bench and corner at a time, on 2026-12-21 |

The crossed-corner, yield, agreement and model records and the plots were run before the switch pair was narrowed and the time step limited, and `make crossed` has not been rerun on the 100 ps step. They were also run before the mux enables were registered again, the 1 Tohm shunts were added and the bias was reworked with EN. The enables do not enter the DC sweeps, and the shunts moved the INL of the sample checked by 0.0002 LSB. The bias sets a common gain, so its rework moved the rows of mismatch by 0.01 LSB at most in the CI run (inl_mismatch_slow from 0.39 to 0.38 LSB). None of these records has been repeated since.

## Running

The main job simulates the whole circuit, with its logic and the extracted core, at 100 MS/s at the typical corner and plots the output in build/plots/function.png. The target installs matplotlib with pip before it plots, and it leaves doc/ as committed. `make plots` runs it and copies the plot to doc/function.png, the figure below.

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
| layout/ | the Magic script that draws the core |
| rtl/ | the code path in SystemVerilog, its Yosys script and the generator of its SPICE gate netlist |
| model/ | the real-number SystemVerilog model of the whole IP |
| flow/ | the OpenROAD flow's configuration and constraints for the code path, and the script that runs it and reads its results |
| benches/ | ngspice decks, their stimulus generator, the scripts that read each run, the model and logic command benches with their Icarus testbenches, and the crossed-corner configuration; driver, source, rail and static_transient are design benches that no row uses, run with `signoff sim` |
| analysis/ | measurement and screening code (INL, DNL, SFDR, settling, power and supply current, crossing, stack margin, wake-up, full scale against VDDA, the model's parameters) |
| signoff/ | the locked limits, the two configurations (bodsegdac, core) and the open items |
| tests/ | pytest tests, with their own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, model, flow, core layout, crossed corners, driver notes, the attempts at full scale against VDDA, notes on failures met during design, and the plots with the scripts that draw them |

The datasheet is doc/datasheet.md, the review of the architecture and of the first cut with their fixes is doc/design_review.rst, and the drawn core is described in doc/core_layout.md.

## Tools

ngspice 45, Magic, Netgen, KLayout, Yosys with read_slang, Icarus Verilog 13, OpenROAD with the stock OpenROAD-flow-scripts in $FLOW_HOME and the SKY130 PDK under $PDK_ROOT, as installed on the machine. The logic bench and the reset test run in Icarus only. Python 3 with NumPy and pytest runs the measurement code, and `make test` installs both. The plots use matplotlib, which `make function` and `make plots` install.
