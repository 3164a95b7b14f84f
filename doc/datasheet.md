# bodsegdac datasheet

bodsegdac is an 8-bit, 100 MS/s current-steering DAC for SKY130 with a differential current output into on-chip loads. The 4 MSBs switch 15 unary cells, and the 4 LSBs switch four equal cells into an R-2R ladder on each output, so all 19 cells carry 16 LSB (62.75 uA). The core (the 19 cells, their dummies and both ladders) is drawn, and every figure below that involves it comes from its extraction (capacitance only). The bias, drivers, loads and logic are schematics with estimated junction areas and wire loads, and the logic is also placed and routed on sky130hd. Each figure names its run.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V, bias and unit cells |
| VDDD | supply | 1.62 to 1.98 V, logic, drivers and test mux control |
| VSS | ground | single ground, also the substrate tie |
| IBIAS | input | 31.4 to 62.75 uA sourced into the pin, which sets full scale at nominally 255/16 times IBIAS |
| CLK | input | 100 MHz sample clock |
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
| CLK rising to switch crossing, slow corner | 0.4 ns | 0.29 ns at 85 C (driver bench, schematic, `signoff sim signoff/bodsegdac.toml driver --corner slow --at temp=-40,85`, with the earlier 8 um switch as load, not repeated with the 4 um switch) |
| Full-scale settling to 0.5 LSB from the updating CLK edge, slow corner | 8 ns | 7.29 ns at 85 C, 6.65 ns at -40 C (settle bench, extracted core, 100 ps step, in the CI run that the README names) |
| The same at fast_high_rc (ff, VDDA 1.98 V, VDDD 1.62 V, 85 C, high resistors and capacitors) | 8 ns | 7.46 ns (same run) |

The test mux enables are registered once more than the cell code, so they change at the same edge as the cells.

![Full-scale settling at the slow corner](settling.png)

The plot is drawn by doc/plot_settling.py from `make plots` on 2026-12-20, after the bias rework with EN (settle bench, extracted core, slow corner at -40 and 85 C). The falling step at 85 C is the slowest.

## Power-down

EN low puts the IP to sleep without a clock. Inside the bias, two inverters on VDDA turn EN into ENB and into EN at VDDA's level. ENB turns on an nfet that pulls the NMOS mirror's gate to VSS, so neither bias branch sinks current, and EN at VDDA's level turns on two high-threshold pfets that pull VBP and VBC to VDDA, so every source and cascode is off. In normal mode the pull-ups' gates sit at VDDA, so they are off whatever VDDD is. The logic turns both test mux enables off and pulls TPAD down while EN is low, without a clock, and the input register keeps running if CLK does. The chip should turn its reference off with EN. If it does not, the pin current flows to VSS through the mirror's pull-down and no supply current rises.

| Parameter | Limit | Measured | Conditions and run |
|---|---|---|---|
| Sleep current, VDDA plus VDDD | 1 uA at typical | 0.027 uA (1.6 nA VDDA, 25 nA VDDD) | sleep bench, whole circuit (extracted core, schematic bias, drivers, loads and gate netlist), EN low and CLK stopped, reference left on, mean of the second half of a 500 ns record whose two halves must agree within 10%, CI run of commit be1ac00 |
| Sleep current at the fast corner | none | 1.90 uA at VDDD 1.62 V, 3.86 uA at 1.98 V (3.2 nA of it from VDDA, the rest the logic's leakage) | same |
| Wake-up, EN rising to the last exit from the 0.5 LSB band at code 255 | 1 us at slow, -40 and 85 C | 313 ns (85 C), 309 ns (-40 C) | wake bench, extracted core with schematic bias and loads, reference switched on with EN, 1.2 us record, CI run |
| Wake-up at IBIAS 31.4 uA | none | 517 ns (-40 C), 505 ns (85 C) | same |

The sleep bench holds EN low from the start, so its operating point is the analog path's sleep state, and the reset and three clock edges define every latch before CLK stops. The VDDA share, 1.6 nA at typical, agrees with an operating point of the static bench's circuit with EN low, and the halves of each supply's window agree within 0.5% in the CI run. A record that lets EN fall during the run is not used, because VBP then lifts each cell's source node above VDDA through the source's gate and the node leaks back for tens of microseconds (doc/failures/sleep-charging-tail.md).

Waking is set by the replica's sink pulling VBP down from VDDA, against about 6.6 pF of source gates and decoupling while the sources are off (the slew of VBP in the wake bench at slow, 85 C), then by the replica loop's settling. The behavioural model holds its outputs at 0 for a wake-up delay that follows IBIAS, a settling time plus a charge drawn at IBIAS through 320 ns at 62.75 uA and 520 ns at 31.4 uA (the slow corner's 311 ns and 509 ns from the wake bench in the CI run of commit d902ca6, rounded up). The model refuses an IBIAS outside that range (doc/model.md).

## Full scale and supply

Full scale is nominally 255/16 times IBIAS, set through a 1:1 mirror into a replica of the unit cell. The headroom bench of the CI run (extracted core, schematic bias and loads) gives the full-scale current from the cells' VDDA current at code 255:

| IBIAS | Slow, -40 C | Slow, 85 C |
|---|---|---|
| 62.75 uA | 0.962 mA | 0.990 mA |
| 31.4 uA | 0.492 mA | 0.509 mA |

The bias draws its own current from VDDA in two branches, the replica of the unit cell that sets VBP and the lvt diode that sets VBC, each carrying the mirror's copy of IBIAS. The pin current itself comes from the chip's reference and returns to VSS through the mirror's input diode. From `signoff sim signoff/bodsegdac.toml headroom --corner typical --samples 0 --at temp=27` on 2026-12-20 (commit cc0cf9a, extracted core, schematic bias and loads, code 255, VDDA 1.8 V). The VBC diode has since gone from W 1.75 um to 2.2 um and the run was not repeated, so the VBC branch may differ by about 1%, as it does at slow and -40 C (61.4 uA then, 61.8 uA in the CI run of commit be1ac00):

| Branch | Supply | 62.75 uA | 31.4 uA |
|---|---|---|---|
| replica (VBP) | VDDA | 63.0 uA | 32.4 uA |
| lvt diode (VBC) | VDDA | 63.5 uA | 33.0 uA |
| bias total from VDDA | VDDA | 126.5 uA, 0.228 mW | 65.4 uA, 0.118 mW |
| IBIAS pin | reference | 62.75 uA, 0.113 mW at 1.8 V | 31.4 uA, 0.057 mW |

The power row counts both supplies and the pin current, so the bias accounts for 0.228 mW of VDDA plus the pin's 0.113 mW at typical and full scale. The enable inverters draw only leakage in either mode.

At 31.4 uA the source's VSD shrinks with the square root of the current, like its VDS(sat), because VBC comes from an lvt diode of W/L 4.4 against the cascode's 32. The stack margin at slow is 65.5 mV (-40 C) and 104.1 mV (85 C) at 31.4 uA, and 91.5 mV and 111.3 mV at 62.75 uA (CI run of commit be1ac00). It was 106, 159, 151 and 173 mV before the switch pair was narrowed (doc/failures/switch-headroom.md).

| Figure at IBIAS 31.4 uA, typical | Limit | Measured | Run |
|---|---|---|---|
| INL, 30 mismatch samples | 0.9 LSB | 0.51 LSB (sample 11) | static bench, extracted core, CI run |
| DNL, 30 mismatch samples | 0.6 LSB | 0.30 LSB (sample 2) | same |
| SFDR, 10.16 MHz | none | 57.3 dBc | `make half-scale` on 2026-12-20, extracted core, before the switch pair was narrowed, not repeated |
| Power, both supplies and the bias current | none | 1.50 mW | same |

Full scale follows VDDA, because the sink under the replica has VBP as its drain and VBP moves with VDDA. From 1.62 V to 1.98 V at a fixed IBIAS full scale moves 7.9 LSB at typical, 10.06 LSB at slow, 6.7 LSB at fast and 6.7 LSB at fast_high_rc (supply bench, extracted core, schematic bias and loads, CI run of commit be1ac00), against the 1 LSB of the project row fullscale_supply, which is unmet and open (doc/fullscale_supply.md). A chip whose VDDA moves across its range sees this as a gain change of up to 10 LSB, about 4%. Ripple on VDDA at 10 MHz reaches the differential output at code 255 with a gain of 36.1 mV/V at typical, 59.9 mV/V at slow, 30.5 mV/V at fast and 39.8 mV/V at fast_high_rc (supply bench, same run), against the 60 mV/V of the project row supply_ripple, which the slow corner meets by 0.1 mV/V. It was 57.7 mV/V at slow before the switch pair was narrowed. A cascoded mirror that holds full scale within 0.48 LSB and the ripple within 53.5 mV/V has been designed (doc/fullscale_supply.md, attempt 6), but its DC sweeps make CI too slow (doc/failures/bias-cascode-dc-sweeps.md).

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

Every row of the specification and the project's rows from the clean-clone CI run of 2026-12-21 (commit be1ac00) that the README names, with the core extracted and every transient on a 100 ps step. A margin is the distance from the worst figure to the limit.

| Row | Limit | Worst | Margin | Where | Source |
|---|---|---|---|---|---|
| function_typical | 1 LSB | 0.014 LSB | 0.99 LSB | typical | extracted core, schematic blocks and gate netlist |
| function | 1 LSB | 0.082 LSB | 0.92 LSB | fast_high_rc | same |
| inl | 0.9 LSB | 0.0033 LSB | 0.90 LSB | fast_high_rc | extracted core |
| inl_mismatch | 0.9 LSB | 0.39 LSB | 0.51 LSB | typical, sample 11 of 30 | extracted core |
| dnl | 0.6 LSB | 0.0005 LSB | 0.60 LSB | fast_high_rc | extracted core |
| dnl_mismatch | 0.6 LSB | 0.24 LSB | 0.36 LSB | typical, sample 2 of 30 | extracted core |
| settling | 8 ns | 7.29 ns | 0.71 ns | slow, 85 C | extracted core, schematic drivers driven by the bench |
| settling_6ns (stretch) | 6 ns | 7.29 ns | missed by 1.29 ns | slow, 85 C | same |
| sfdr | 45 dBc | 57.7 dBc | 12.7 dB | typical | same |
| power | 5.5 mW | 2.64 mW | 2.86 mW | typical | same, code path left out |
| sfdr_model | 50 dBc | 57.1 dBc | 7.1 dB | slow, sample 3 of 10 | model, parameters from the extracted core |
| sfdr_model_24m (stretch) | 56 dBc | 56.0 dBc | 0.0 dB | slow, sample 3 of 10 | model |
| model_agreement | 0.1 LSB | 0.0038 LSB | 0.096 LSB | slow, sample 1 of 10 | model against the extracted core |
| test_prediction | 0.15 LSB | 0.056 LSB | 0.094 LSB | typical, sample 12 of 30 | extracted core |
| logic_bench | 0 | 0 | | Icarus | RTL and gate netlist |
| logic_reset | 0 | 0 | | Icarus | RTL and gate netlist |
| flow_setup | 0 ns | 0.478 ns | 0.478 ns | slow | routed layout |
| flow_hold | 0 ns | 0.138 ns | 0.138 ns | fast | routed layout |
| flow_violations | 0 | 0 | | | routed layout |
| sfdr_corners (project row) | 50 dBc | 54.6 dBc | 4.6 dB | fast_high_rc | extracted core, schematic drivers driven by the bench |
| switch_headroom (stretch) | none | 297 mV | | fast_high_rc | extracted core |
| settling_fast_high_rc (project row) | 8 ns | 7.46 ns | 0.54 ns | fast_high_rc | extracted core, schematic drivers driven by the bench |
| stack_margin (project row) | 50 mV | 91.5 mV | 41.5 mV | slow, -40 C | extracted core |
| inl_mismatch_slow (project row) | 0.9 LSB | 0.45 LSB | 0.45 LSB | slow, -40 C, sample 11 of 30 | extracted core |
| dnl_mismatch_slow (project row) | 0.6 LSB | 0.27 LSB | 0.33 LSB | slow, -40 C, sample 2 of 30 | extracted core |
| inl_slow_hot (project row) | 0.9 LSB | 0.0052 LSB | 0.89 LSB | slow, 85 C | extracted core |
| fullscale_supply (project row) | 1 LSB | 10.06 LSB | missed by 9.06 LSB, open | slow | extracted core |
| stack_margin_half (project row) | 50 mV | 65.5 mV | 15.5 mV | slow, -40 C, IBIAS 31.4 uA | extracted core |
| supply_ripple (project row) | 60 mV/V | 59.9 mV/V | 0.1 mV/V | slow | extracted core |
| sleep_current (project row) | 1 uA | 0.027 uA | 0.973 uA | typical | extracted core, schematic blocks and gate netlist |
| wake_up (project row) | 1000 ns | 313 ns | 687 ns | slow, 85 C | extracted core |
| inl_mismatch_half (project row) | 0.9 LSB | 0.51 LSB | 0.39 LSB | typical, sample 11 of 30, IBIAS 31.4 uA | extracted core |
| dnl_mismatch_half (project row) | 0.6 LSB | 0.30 LSB | 0.30 LSB | typical, sample 2 of 30, IBIAS 31.4 uA | extracted core |

In every row above the bias, drivers, loads and logic are schematics. The settle and dynamic benches drive the drivers' inputs from the bench with the code path's timing, so the power of 2.64 mW leaves out the code path's own draw from VDDD, about 0.06 mW at typical (2.712 mW with the code path in the CI run of commit cc0cf9a against 2.653 mW without it in a design run of the same circuit, extracted core). It includes the 0.115 mW that the IBIAS pin carries and the bias branches' draw from VDDA (section Full scale and supply).

The plots in this datasheet and the records of `make yield`, `make model-records` and `make half-scale` were run before the switch pair was narrowed and the transient step limited, and have not been repeated. `make sfdr-agreement` was run on this release.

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

The own capacitance is each output's AC capacitance from 25 to 100 MHz less that of a lone 2 pF load capacitor, printed by the model bench, at code 128 and at the worst of codes 0, 64, 128, 192 and 255. It grows towards full scale, where the on switch is closest to triode. The architecture holds 0.15 pF a side at mid-scale, which is met at typical and slow and missed by 14 fF at fast and by 29 fF at fast_high_rc. Before the switch pair was narrowed, the same figure was 280 fF at mid-scale and 635 fF at full scale at fast_high_rc (AC design runs of 2026-12-20 on the extracted core, doc/failures/switch-headroom.md).

The model still overstates the transistors' SFDR, by 3.8 dB at fast_high_rc against 7.7 dB before. The level-dependent pole takes the settled area of each step from the transistors' capacitance, and a linear part of that capacitance cancels between OUTP and OUTN. What remains is in the switching transients that the model leaves out (doc/model.md): the drivers' crossing, the dip of X while both switches conduct, which is 180 mV at fast_high_rc, and the charge that the switch gates couple onto the outputs.

### Behavioural model

The model (doc/model.md) takes each cell's current and conductance, the ladder weights, RL, the ladder's resistance and each output's capacitance as a function of its level from ngspice runs of the extracted core at the same corner and sample, in the same netlist as the 256-code sweep that it is compared with.

| Corner, 10 samples each | Model INL against transistors | Model SFDR, 10.16 MHz | Model SFDR, 24.22 MHz | Output pole, mid-scale | Own capacitance, mid-scale | Full-scale current |
|---|---|---|---|---|---|---|
| typical | 0.0018 to 0.0029 LSB | 57.5 to 58.6 dBc | 56.5 to 60.3 dBc | 0.84 ns | 141 to 142 fF | 0.985 to 1.025 mA |
| slow | 0.0019 to 0.0038 LSB | 57.1 to 58.6 dBc | 56.0 to 60.2 dBc | 1.03 to 1.04 ns | 135 to 137 fF | 0.942 to 0.985 mA |
| fast | 0.0020 to 0.0027 LSB | 57.6 to 58.5 dBc | 56.8 to 60.3 dBc | 0.67 ns | 163 to 165 fF | 1.014 to 1.050 mA |

These come from the model bench in the CI run of commit be1ac00. The model agrees with the transistors 25 times more closely than the 0.1 LSB that the specification asks, because every effect that sets the static levels (cell currents, output conductance, ladder weights and loads) is measured on the same netlist. The pole and the full-scale current are the model's own parameters.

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
| Bias: mirror, replica, enable and power-down devices, two 1.8 pF MIM capacitors over them | 69.25 um by 35.25 um, 2,441 um2 | drawn (doc/block_layouts.md) |
| Driver: one switch driver at the cell pitch | 13.68 um by 9.64 um, 132 um2; 2,770 um2 for a row of 21 | drawn (doc/block_layouts.md) |
| Loads: RL of both sides, the test mux and the pad pull-down | 38.1 um by 36.9 um, 1,407 um2 | drawn (doc/block_layouts.md) |
| Logic: placed core of the code path | 2,734 um2 (cells 1,494 um2) | flow bench of the CI run (doc/flow.md) |

Drawn areas are the bounding boxes of the GDS, as the block configurations report them. The top cell that places these blocks is not drawn yet, so the macro's own area is not known.

![Drawn core](core_layout.png)

| Bias | Driver | Loads |
|---|---|---|
| ![Drawn bias](bias_layout.png) | ![Drawn driver](driver_layout.png) | ![Drawn loads](loads_layout.png) |
