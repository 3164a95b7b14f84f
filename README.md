# bodsegdac

bodsegdac is an 8-bit, 100 MS/s segmented current-steering DAC for SKY130, built as a hard macro for a microcontroller that drives a waveform-generator output. The 4 MSBs switch 15 unary unit cells and the 4 LSBs switch four equal cells into an R-2R ladder on each output, so all 19 cells carry the same 62.75 uA (16 LSB) and match as one device. Full scale is 1 mA into 393 ohm and 2 pF a side. A production test reads the 19 cell currents through an on-chip test mux, on both outputs, instead of measuring 256 codes.

```
 DIN[7:0] TEST ──► logic ──CELL[18:0]──► driver x19 ──SWP/SWN──► core ──────────► OUTP/OUTN ──► loads ──► TPAD
 CLK RST_N ──────► register,             master-slave,             19 unit cells         RL per side,
                   4-to-15 decoder,      low crossing              2 R-2R ladders        test mux on
                   test select                                                           both outputs
 IBIAS ──► bias ──VBP/VBC──────────────────────────────────────────►
```

Every block is transistors on the kit's devices: the unit cells, ladders, bias, drivers and loads are hand-written SPICE in circuits/, and the code path is SystemVerilog synthesised by Yosys to sky130_fd_sc_hd and simulated on the kit's cell netlists. The core (the 19 cells with their dummies and both ladders) is drawn by a short Magic script in layout/, and every bench simulates its extraction. The bias, drivers, loads and logic are still schematics with estimated junction areas and wire loads.

## Results

All figures come from the clean-clone run of `bash .ci/run` on 2026-12-20 (commit c303987, empty HOME, 12.1 minutes on 8 cores, SIGNOFF PASS for the core and SIGNOFF OPEN for the whole). The core is simulated from its extraction (capacitance only), the other blocks from their schematics. Corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistors and capacitors) and fast (ff, 1.98 V, 85 C, low resistors and capacitors). Mismatch runs use 30 fixed seeds.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical: settled code error, whole circuit at 100 MS/s | 1 LSB | 0.018 LSB | typical |
| function: the same at every corner | 1 LSB | 0.036 LSB | fast |
| inl: differential endpoint INL | 0.9 LSB | 0.0036 LSB | fast |
| inl_mismatch | 0.9 LSB | 0.33 LSB | typical, sample 19 of 30 |
| dnl | 0.6 LSB | 0.0005 LSB | fast |
| dnl_mismatch | 0.6 LSB | 0.32 LSB | typical, sample 23 of 30 |
| settling: full-scale step to 0.5 LSB from the CLK edge | 8 ns | 7.24 ns | slow, 85 C (6.24 ns at -40 C) |
| settling_6ns (stretch) | 6 ns | 7.24 ns, missed | slow, 85 C |
| sfdr: 10.16 MHz full-scale sine | 45 dBc | 56.2 dBc | typical |
| power: both supplies and the bias current, same sine | 5.5 mW | 2.71 mW | typical |
| test_prediction: INL from the 19 P-side readings against the 256-code INL | 0.15 LSB | 0.057 LSB | typical, sample 7 of 30 |
| area_core (stretch, no limit) | | 18,394 um2 | drawn core |
| stack_margin (project row): VSD less VDS(sat) of every source and cascode | 50 mV min | 173 mV | slow, 85 C |
| inl_mismatch_slow (project row) | 0.9 LSB | 0.39 LSB | slow, -40 C, sample 19 of 30 |
| dnl_mismatch_slow (project row) | 0.6 LSB | 0.36 LSB | slow, -40 C, sample 23 of 30 |
| inl_slow_hot (project row) | 0.9 LSB | 0.0032 LSB | slow, 85 C |

signoff/core.toml judges the drawn core alone in the same run: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match of 118 devices and 44 ports, and the row inl on the extracted core at the three corners (0.0036 LSB at worst). The planted faults fault_missing_via (a via left out of the layout, caught by LVS) and fault_ladder_shunt (one P-ladder shunt drawn as R, caught by inl at 1.41 LSB) are caught. fault_well_tie is not caught, and stands in signoff/pending (doc/failures/well-tie-not-caught.md).

The same run printed more figures that no row judges. The prediction from both sides' readings misses the 256-code INL by 0.007 LSB at worst over the 30 samples. The switch gates cross at 10 mV (-40 C) and 18 mV (85 C) above VSS at the slow corner, and X rises by 11 mV at most. The bias current accounts for 0.115 mW of the power. The full-scale current is 0.957 mA (slow, -40 C) to 0.990 mA (slow, 85 C), and one unary cell reads 42.4 to 44.6 uA at TPAD through the mux and the tester's 100 ohm.

The behavioural model, the logic bench, the OpenROAD flow and the logic's planted fault are not built yet. Their rows (sfdr_model, model_agreement, logic_bench, logic_reset and the three flow rows) are not measured. They stand in signoff/pending, CI prints that list, and the verdict is SIGNOFF OPEN. The test-mux enables still change one clock ahead of the cells, which is to be mended with the logic bench.

### Bench times

From the run folders of the same CI run, one thread a run, 8 runs at a time:

| Bench | Runs | Time a run |
|---|---|---|
| static (DC sweep of 256 codes) | 94 | 10 s median, 56 s at most |
| testmode (DC sweep of 40 readings and 256 codes) | 30 | 9 s median |
| headroom | 2 | 2 s |
| settle | 2 | 48 s |
| function | 3 | 3.6 to 4.0 min |
| dynamic | 1 | 8.7 min |

The faults took 42 s in the models configuration and 9 s in the core's, and DRC, LVS and extraction of the core took 32 s.

### Records outside CI

| Target | What it runs | Result, 2026-12-20 |
|---|---|---|
| `make static-agreement` | the 256-code transient through the drivers against the DC sweep, typical and slow | INL agrees within 0.014 LSB (typical) and 0.042 LSB (slow) at every code, extracted core (doc/failures/static-dc-sweep.md) |
| `make crossed` | each block's shortest bench at nine crossed corners | nothing fails; settling 7.64 ns at ff, 1.98 V, high resistors and capacitors, 85 C; stack margin 76.2 mV at ss, 1.62 V, low resistors, 85 C, extracted core (doc/crossed_corners.md) |
| `make yield` | 300 static samples at typical | INL worst 0.50, mean 0.24, sigma 0.072 LSB; DNL worst 0.32, mean 0.18, sigma 0.044 LSB, extracted core (doc/datasheet.md) |

## Running

The main job simulates the whole circuit, with its logic and the extracted core, at 100 MS/s at the typical corner and plots the output (doc/function.png). The target installs matplotlib with pip before it plots.

    make function

![Differential output and TPAD current of the function bench at typical](doc/function.png)

The plot is the run of `make function` on 2026-12-20 in a fresh clone with an empty HOME and no matplotlib beforehand, with the core extracted: code steps across the MSB and LSB boundaries, full-scale steps, then one test-mode read on each side, with the settled sample points marked. The 1.3 mA spike on TPAD at the P-to-N read comes from the mux enables, which still change one clock ahead of the cells.

The tests of the measurement code, the screening code and the logic:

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
