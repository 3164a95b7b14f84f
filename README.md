# bodsegdac

bodsegdac is an 8-bit, 100 MS/s segmented current-steering DAC for SKY130, built as a hard macro for a microcontroller that drives a waveform-generator output. The 4 MSBs switch 15 unary unit cells and the 4 LSBs switch four equal cells into an R-2R ladder on each output, so all 19 cells carry the same 62.75 uA (16 LSB) and match as one device. Full scale is 1 mA into 393 ohm and 2 pF a side. A production test reads the 19 cell currents through an on-chip test mux, on both outputs, instead of measuring 256 codes.

```
 DIN[7:0] TEST ──► logic ──CELL[18:0]──► driver x19 ──SWP/SWN──► core ──────────► OUTP/OUTN ──► loads ──► TPAD
 CLK RST_N ──────► register,             master-slave,             19 unit cells         RL per side,
                   4-to-15 decoder,      low crossing              2 R-2R ladders        test mux on
                   test select                                                           both outputs
 IBIAS ──► bias ──VBP/VBC──────────────────────────────────────────►
```

Every block is transistors on the kit's devices: the unit cells, ladders, bias, drivers and loads are hand-written SPICE in circuits/, and the code path is SystemVerilog synthesised by Yosys to sky130_fd_sc_hd and simulated on the kit's cell netlists. The core (the 19 cells with their dummies and both ladders) is drawn by a short Magic script in layout/, and every bench simulates its extraction. The bias, drivers, loads and logic are still schematics with estimated junction areas and wire loads. The code path is also placed and routed by the kit's stock OpenROAD flow (flow/). A real-number SystemVerilog model (model/) takes its cell, ladder and load values from ngspice runs of the extracted core at each corner and mismatch sample, and carries the long records.

## Results

All figures come from the clean-clone run of `bash .ci/run` on 2026-12-20 (commit f81a9ee, empty HOME, 18.8 minutes on 8 cores, SIGNOFF PASS for the core and SIGNOFF OPEN for the whole, exit 0). The core is simulated from its extraction (capacitance only), the other blocks from their schematics. Corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistors and capacitors) and fast (ff, 1.98 V, 85 C, low resistors and capacitors). Mismatch runs use 30 fixed seeds, and the model's rows 10 at each corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical: settled code error, whole circuit at 100 MS/s | 1 LSB | 0.018 LSB | typical |
| function: the same at every corner | 1 LSB | 0.035 LSB | fast |
| inl: differential endpoint INL | 0.9 LSB | 0.0036 LSB | fast |
| inl_mismatch | 0.9 LSB | 0.33 LSB | typical, sample 19 of 30 |
| dnl | 0.6 LSB | 0.0005 LSB | fast |
| dnl_mismatch | 0.6 LSB | 0.32 LSB | typical, sample 23 of 30 |
| settling: full-scale step to 0.5 LSB from the CLK edge | 8 ns | 7.14 ns | slow, 85 C (6.23 ns at -40 C) |
| settling_6ns (stretch) | 6 ns | 7.14 ns, missed | slow, 85 C |
| sfdr: 10.16 MHz full-scale sine | 45 dBc | 56.2 dBc | typical |
| power: both supplies and the bias current, same sine | 5.5 mW | 2.71 mW | typical |
| sfdr_model: the model, 10.16 MHz | 50 dBc | 57.3 dBc | slow, sample 6 of 10 |
| sfdr_model_24m (stretch): the model, 24.22 MHz | 56 dBc | 56.2 dBc | slow, sample 6 of 10 |
| model_agreement: model INL against the transistors, code by code | 0.1 LSB | 0.005 LSB | fast, sample 3 of 10 |
| test_prediction: INL from the 19 P-side readings against the 256-code INL | 0.15 LSB | 0.057 LSB | typical, sample 7 of 30 |
| logic_bench: failures of the RTL and its gate netlist against the model | 0 | 0 | Icarus, 1066 vectors |
| logic_reset: unknown outputs after reset | 0 | 0 | Icarus, RTL and gate netlist |
| flow_setup: worst setup slack, slow and fast, 5% derate | 0 ns | 0.497 ns | slow |
| flow_hold: worst hold slack, same | 0 ns | 0.206 ns | fast |
| flow_violations: routing, antenna, DRC, slew and capacitance | 0 | 0 | routed layout |
| area_core (stretch, no limit) | | 18,394 um2 | drawn core |
| area_logic (stretch, no limit) | | 2,432 um2 | placed core of the code path |
| stack_margin (project row): VSD less VDS(sat) of every source and cascode | 50 mV min | 173 mV | slow, 85 C |
| inl_mismatch_slow (project row) | 0.9 LSB | 0.39 LSB | slow, -40 C, sample 19 of 30 |
| dnl_mismatch_slow (project row) | 0.6 LSB | 0.36 LSB | slow, -40 C, sample 23 of 30 |
| inl_slow_hot (project row) | 0.9 LSB | 0.0032 LSB | slow, 85 C |

signoff/core.toml judges the drawn core alone in the same run: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match, and the row inl on the extracted core at the three corners (0.0036 LSB at worst).

Planted faults, each a patch in tests/faults/ applied to a copy:

| Fault | Aimed at | Result in the CI run |
|---|---|---|
| fault_missing_via: a via left out between a cell's drain and its output rail (layout) | core LVS | caught |
| fault_ladder_shunt: the N3 shunt of the P ladder drawn as R (layout) | inl | caught, 1.41 LSB |
| fault_ladder_shunt_open: the same shunt left without its contacts (layout) | sfdr_model | caught, 47.6 dBc, 28 of 30 runs under 50 dBc |
| fault_thermometer_compare: the thermometer decoded with > in place of >= (RTL) | logic_bench | caught, 992 failures |
| fault_well_tie: the switch-pair n-well on VDDA instead of X (layout and schematic) | stack_margin | not caught, 133 mV; open item (doc/failures/well-tie-not-caught.md) |
| fault_ladder_shunt_model: the slip of fault_ladder_shunt | sfdr_model | not caught, 53.0 dBc; open item (doc/failures/ladder-shunt-model-not-caught.md) |

Both misses stand in signoff/pending, which CI prints, so the verdict of signoff/bodsegdac.toml is SIGNOFF OPEN. Every row of the specification is built, and every binding row is met. The stretch row settling_6ns is missed at the slow corner, where the loads alone need 6.5 ns.

The same run printed more figures that no row judges. The prediction from both sides' readings misses the 256-code INL by 0.007 LSB at worst over the 30 samples. The switch gates cross at 11 mV (-40 C) and 19 mV (85 C) above VSS at the slow corner, and X rises by 13 mV at most. The bias current accounts for 0.115 mW of the power. One unary cell reads 41.9 to 43.5 uA at TPAD through the mux and the tester's 100 ohm, on either side, in the function bench. The model's parameters put the output pole at 0.70 to 1.05 ns and the full-scale current at 0.945 to 1.061 mA over the corners and samples.

### Bench times

From the run folders of the same CI run, one thread a run, 8 runs at a time:

| Bench | Runs | Time a run |
|---|---|---|
| static (DC sweep of 256 codes) | 94 | 9 s median, 13 s at most |
| testmode (DC sweep of 40 readings and 256 codes) | 30 | 10 s median |
| headroom | 2 | 2 s |
| model (block runs and 256-code sweep in ngspice, model in Icarus) | 30 | 14 s median, 21 s at most |
| logic (RTL and gate netlist, bench and reset test) | 1 | 3 s |
| flow (OpenROAD, 2 threads) | 1 | 3.4 min |
| settle | 2 | 56 s |
| function | 3 | 3.8 to 4.3 min |
| dynamic | 1 | 10.0 min |

The spec rows took 11.2 minutes, the faults 6.7 minutes (a fault reruns its row one run at a time, so the 30 model runs of fault_ladder_shunt_open take most of it), and the core's configuration 1.5 minutes.

### Records outside CI

| Target | What it runs | Result, 2026-12-20 |
|---|---|---|
| `make static-agreement` | the 256-code transient through the drivers against the DC sweep, typical and slow | INL agrees within 0.014 LSB (typical) and 0.042 LSB (slow) at every code, extracted core (doc/failures/static-dc-sweep.md) |
| `make crossed` | each block's shortest bench at nine crossed corners | nothing fails; settling 7.64 ns at ff, 1.98 V, high resistors and capacitors, 85 C; stack margin 76.2 mV at ss, 1.62 V, low resistors, 85 C, extracted core (doc/crossed_corners.md) |
| `make yield` | 300 static samples at typical | INL worst 0.50, mean 0.24, sigma 0.072 LSB; DNL worst 0.32, mean 0.18, sigma 0.044 LSB, extracted core (doc/datasheet.md) |
| `make model-records` | the model bench on 300 samples at typical, with a 4096-sample spectrum | model INL against the transistors 0.0026 LSB at worst; model SFDR 55.3 dBc (128 samples) and 56.4 dBc (4096 samples) at worst, extracted core (doc/datasheet.md) |
| `make plots` | the static, settle, dynamic and model runs behind the datasheet's plots | doc/linearity.png, doc/settling.png, doc/spectrum.png |

The crossed-corner, yield and agreement records were run before the mux enables were registered again and the 1 Tohm shunts were added. The enables do not enter the DC sweeps, and the shunts moved the INL of the sample checked by 0.0002 LSB. The crossed-corner settling and function runs have not been repeated since.

## Running

The main job simulates the whole circuit, with its logic and the extracted core, at 100 MS/s at the typical corner and plots the output in build/plots/function.png. The target installs matplotlib with pip before it plots, and it leaves doc/ as committed. `make plots` runs it and copies the plot to doc/function.png, the figure below.

    make function

![Differential output and TPAD current of the function bench at typical](doc/function.png)

The plot is the run of `make function` on 2026-12-20, with the core extracted: code steps across the MSB and LSB boundaries, full-scale steps, then one test-mode read on each side, with the settled sample points marked. The mux enables now change with the cells, so TPAD carries one cell on each side. The spike of about 1 mA for half a nanosecond at the P-to-N read is OUTN's 2.2 pF discharging into the pad as the N enable turns on.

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
| analysis/ | measurement and screening code (INL, DNL, SFDR, settling, power, crossing, stack margin, the model's parameters) |
| signoff/ | the locked limits, the two configurations (bodsegdac, core) and the open items |
| tests/ | pytest tests, with their own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, model, flow, core layout, crossed corners, driver notes, notes on failures met during design, and the plots with the scripts that draw them |

The datasheet is doc/datasheet.md, the review of the architecture and of the first cut with their fixes is doc/design_review.rst, and the drawn core is described in doc/core_layout.md.

## Tools

ngspice 45, Magic, Netgen, KLayout, Yosys with read_slang, Icarus Verilog 13, OpenROAD with the stock OpenROAD-flow-scripts in $FLOW_HOME and the SKY130 PDK under $PDK_ROOT, as installed on the machine. The logic bench and the reset test run in Icarus only. Python 3 with NumPy and pytest runs the measurement code; .ci/run installs pytest and NumPy. The plots use matplotlib, which `make function` and `make plots` install.
