# bodsegdac

bodsegdac is an 8-bit, 100 MS/s segmented current-steering DAC for SKY130, built as a hard macro for a microcontroller that drives a waveform-generator output. The 4 MSBs switch 15 unary unit cells and the 4 LSBs switch four equal cells into an R-2R ladder on each output, so all 19 cells carry the same 62.75 uA (16 LSB) and match as one device. Full scale is 1 mA into 393 ohm and 2 pF a side. A production test reads the 19 cell currents through an on-chip test mux, on both outputs, instead of measuring 256 codes.

```
 DIN[7:0] TEST ──► logic ──CELL[18:0]──► driver x19 ──SWP/SWN──► core ──────────► OUTP/OUTN ──► loads ──► TPAD
 CLK RST_N ──────► register,             master-slave,             19 unit cells         RL per side,
                   4-to-15 decoder,      low crossing              2 R-2R ladders        test mux on
                   test select                                                           both outputs
 IBIAS ──► bias ──VBP/VBC──────────────────────────────────────────►
```

Every block is transistors on the kit's devices: the unit cells, ladders, bias, drivers and loads are hand-written SPICE in circuits/, and the code path is SystemVerilog synthesised by Yosys to sky130_fd_sc_hd and simulated on the kit's cell netlists. The core is not drawn yet, so every figure below comes from the schematic with estimated junction areas and wire loads.

## Results

All figures come from `signoff run signoff/bodsegdac.toml` on 2026-12-19 (run twice from clean clones with the same figures), on the schematic (transistors with estimated junction areas and wire loads, nothing extracted). Corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistors and capacitors) and fast (ff, 1.98 V, 85 C, low resistors and capacitors). Mismatch runs use 30 fixed seeds at typical.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical: settled code error, whole circuit at 100 MS/s | 1 LSB | 0.015 LSB | typical |
| function: the same at every corner | 1 LSB | 0.024 LSB | fast |
| inl: differential endpoint INL | 0.9 LSB | 0.023 LSB | slow |
| inl_mismatch | 0.9 LSB | 0.44 LSB | typical, sample 6 of 30 |
| dnl | 0.6 LSB | 0.023 LSB | slow |
| dnl_mismatch | 0.6 LSB | 0.27 LSB | typical, sample 23 of 30 |
| settling: full-scale step to 0.5 LSB from the CLK edge | 8 ns | 6.83 ns | slow, 85 C (6.15 ns at -40 C) |
| settling_6ns (stretch) | 6 ns | 6.83 ns, missed | slow, 85 C |
| sfdr: 10.16 MHz full-scale sine | 45 dBc | 56.6 dBc | typical |
| power: both supplies, same sine | 5.5 mW | 2.59 mW | typical |
| test_prediction: INL from the 19 P-side readings against the 256-code INL | 0.15 LSB | 0.056 LSB | typical, sample 21 of 30 |
| stack_margin (project row): VSD less VDS(sat) of every source and cascode | 50 mV min | 173 mV | slow, 85 C |
| inl_slow_hot (project row) | 0.9 LSB | 0.010 LSB | slow, 85 C |

The same run printed more figures that no row judges. The prediction from both sides' readings misses the 256-code INL by 0.037 LSB at worst over the 30 samples. The switch gates cross at 4.5 mV (-40 C) and 38 mV (85 C) above VSS at the slow corner. During a full-scale step the common node X rises by 15 mV at most and dips by about 0.2 V while both switches conduct, which only widens the cascode's VSD. The full-scale current is 0.96 mA (slow) to 1.03 mA (fast), and one unary cell reads 43.5 uA at TPAD through the mux and the tester's 100 ohm.

The behavioural model, the logic bench, the OpenROAD flow, the drawn core and the four planted faults are not built yet. Their rows (sfdr_model, model_agreement, logic_bench, logic_reset and the three flow rows) are not measured. They stand in signoff/pending with the parts not yet built, CI prints that list, and the verdict is SIGNOFF OPEN. Mismatch samples at the slow corner are not run yet either.

## Running

The main job simulates the whole circuit, with its logic, at 100 MS/s at the typical corner and plots the output (doc/function.png, which needs matplotlib):

    make function

![Differential output and TPAD current of the function bench at typical](doc/function.png)

The plot is the schematic run of `make function` on 2026-12-19: code steps across the MSB and LSB boundaries, full-scale steps, then one test-mode read on each side, with the settled sample points marked.

The tests of the measurement code, the screening code and the logic:

    make test

Sign-off is the `signoff` command that this machine provides, which the project needs and does not contain. `make signoff` runs `signoff run` on each configuration in signoff/ after building everything. Only a run whose last line is SIGNOFF PASS is signed off. A whole run took 38 to 42 minutes on 8 cores in the two runs of 2026-12-19, above the 30 minutes we aim for, because the static and test-mode benches run 256 codes as transients (doc/failures/static-dc-sweep.md).

## Contents

| Folder | What it holds |
|---|---|
| circuits/ | one SPICE subcircuit a block: unit_cell, ladder, core, bias, driver, loads, and the top level bodsegdac |
| rtl/ | the code path in SystemVerilog, its Yosys script and the generator of its SPICE gate netlist |
| benches/ | ngspice decks, their stimulus generator and the scripts that read each run; driver and source are design benches that no row uses, run with `signoff sim` |
| analysis/ | measurement and screening code (INL, DNL, SFDR, settling, power, crossing) |
| signoff/ | the locked limits, the project's configuration and the open items |
| tests/ | pytest tests, with their own inputs in tests/cases/ |
| doc/ | datasheet, design review, driver notes, notes on failures met during design |

The datasheet is doc/datasheet.md, and the review of the architecture with its fixes is doc/design_review.rst.

## Tools

ngspice 45, Yosys with read_slang, Icarus Verilog and the SKY130 PDK under $PDK_ROOT, as installed on the machine. Python 3 with NumPy and pytest runs the measurement code; .ci/run installs pytest. The plot of the main job uses matplotlib.
