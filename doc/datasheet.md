# bodsegdac datasheet

bodsegdac is an 8-bit, 100 MS/s current-steering DAC for SKY130 with a differential current output into on-chip loads. The 4 MSBs switch 15 unary cells, and the 4 LSBs switch four equal cells into an R-2R ladder on each output, so all 19 cells carry 16 LSB (62.75 uA). The core (the 19 cells, their dummies and both ladders) is drawn, and every figure below that involves it comes from its extraction (capacitance only). The bias, drivers, loads and logic are schematics with estimated junction areas and wire loads. Each figure names its run.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V, bias and unit cells |
| VDDD | supply | 1.62 to 1.98 V, logic, drivers and test mux control |
| VSS | ground | single ground, also the substrate tie |
| IBIAS | input | 62.75 uA sourced into the pin |
| CLK | input | 100 MHz sample clock |
| RST_N | input | asynchronous reset, active low, clears the register to code 0 and normal mode |
| DIN[7:0] | input | offset-binary code, sampled at the rising edge of CLK |
| TEST | input | production test mode, sampled with DIN |
| OUTP, OUTN | output | differential output, 393 ohm to VSS each (490 ohm of RL with the ladder's 1.97 kohm), drives 2 pF a side |
| TPAD | analog output | test current, held at 0 V by the tester |

## Timing

| Parameter | Required | Measured |
|---|---|---|
| DIN and TEST setup to CLK rising | 2 ns | |
| DIN and TEST hold after CLK rising | 0 ns | not timed until the flow is built |
| Latency | | DIN sampled at edge k reaches the outputs just after edge k+1 |
| CLK rising to switch crossing, slow corner | 0.4 ns | 0.29 ns at 85 C (driver bench, schematic, `signoff sim signoff/bodsegdac.toml driver --corner slow --at temp=-40,85`) |
| Full-scale settling to 0.5 LSB from the updating CLK edge, slow corner | 8 ns | 7.24 ns at 85 C, 6.24 ns at -40 C (settle bench, extracted core, in the CI run that the README names) |

In test mode the mux enables follow the input register directly, so they change one edge ahead of the cells.

## Production test

With TEST high, DIN[4:0] selects one of the 19 cells and DIN[5] selects the side. With DIN[5] low the selected cell goes to OUTP, every other cell to OUTN, and OUTP is switched to TPAD. With DIN[5] high the selected cell goes to OUTN, the rest to OUTP, and OUTN is switched to TPAD. Indices 19 to 31 select no cell and give the zero reading of that side.

| DIN[5] | DIN[4:0] | Cell steering | TPAD reads |
|---|---|---|---|
| 0 | 0 to 18 | selected cell to OUTP | that cell's share of OUTP |
| 0 | 19 to 31 | every cell to OUTN | P-side leakage |
| 1 | 0 to 18 | selected cell to OUTN | that cell's share of OUTN |
| 1 | 19 to 31 | every cell to OUTP | N-side leakage |

The tester reads 40 currents with TPAD held at 0 V. The screening code (analysis/screening.py) subtracts each side's zero reading, builds the P and N currents of all 256 codes from the cell weights, and takes the endpoint INL of their difference. The mux resistance scales every reading of a side alike, which the endpoint fit removes. A part with an open N-side switch or a broken N ladder is caught by the N readings.

## Results

The rows of the specification, with their limits and worst figures, are in the README's results table. They come from the clean-clone CI run of 2026-12-20 (commit c303987) with the core extracted.

| Figure | Value | Run |
|---|---|---|
| INL, 30 mismatch samples, typical | 0.33 LSB worst | CI run, extracted core |
| INL, 30 mismatch samples, slow at -40 and 85 C | 0.39 LSB worst | CI run, extracted core |
| DNL, 30 mismatch samples, typical | 0.32 LSB worst | CI run, extracted core |
| DNL, 30 mismatch samples, slow at -40 and 85 C | 0.36 LSB worst | CI run, extracted core |
| Settling, full-scale step to 0.5 LSB, slow | 7.24 ns (85 C), 6.24 ns (-40 C) | CI run, extracted core |
| SFDR, 10.16 MHz, typical | 56.2 dBc | CI run, extracted core |
| Power, typical, full-scale sine | 2.71 mW, of which 0.115 mW is the bias current | CI run, extracted core |
| Test-mode prediction error, 30 samples | 0.057 LSB (P side), 0.007 LSB (both sides) | CI run, extracted core |

### Static linearity over 300 samples

`make yield` runs the static bench on 300 mismatch samples at typical (`signoff sim signoff/bodsegdac.toml static --corner typical --samples 300`). In its run of 2026-12-20 on the extracted core every sample met both limits. The same run also swept each sample at -40 C and 85 C with the typical process, because two rows carry those temperatures.

| Condition | Figure | Worst (LSB) | Mean (LSB) | Sigma (LSB) |
|---|---|---|---|---|
| typical, 27 C | INL | 0.504 | 0.237 | 0.072 |
| typical, 27 C | DNL | 0.316 | 0.176 | 0.044 |
| typical process, -40 C | INL | 0.582 | 0.273 | 0.083 |
| typical process, 85 C | INL | 0.456 | 0.215 | 0.065 |
| typical process, -40 C | DNL | 0.362 | | |
| typical process, 85 C | DNL | 0.290 | | |

The worst and mean are taken over the samples' worst codes. At 27 C the mean plus three sigma is 0.45 LSB of INL, against the 0.45 LSB that the INL budget holds for random mismatch.

### Full-scale current

Full-scale current is the mean cell current, from the VDDA current of the 19 cells at code 255, times 255/16. From `signoff sim signoff/bodsegdac.toml static headroom --corner typical,slow,fast --samples 0` on 2026-12-20 (extracted core, no mismatch):

| Corner | -40 C | 85 C |
|---|---|---|
| typical process, 1.8 V | 0.990 mA | 1.014 mA |
| slow (ss, 1.62 V, high resistors) | 0.957 mA | 0.990 mA |
| fast (ff, 1.98 V, low resistors) | 1.017 mA | 1.036 mA |

### Area

| Block | Area | Source |
|---|---|---|
| Core: 19 cells, 2 dummy cells, both ladders and the substrate ring | 290.35 um by 63.35 um, 18,394 um2 | drawn (doc/core_layout.md) |
| Logic | not placed yet | |
