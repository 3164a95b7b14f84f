# bodsegdac datasheet

bodsegdac is an 8-bit, 100 MS/s current-steering DAC for SKY130 with a differential current output into on-chip loads. The 4 MSBs switch 15 unary cells, and the 4 LSBs switch four equal cells into an R-2R ladder on each output, so all 19 cells carry 16 LSB (62.75 uA). Every measured figure below comes from the schematic, with estimated junction areas and wire loads, in the runs named beside it. The core is not drawn yet.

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

| Parameter | Required | Measured (schematic) |
|---|---|---|
| DIN and TEST setup to CLK rising | 2 ns | |
| DIN and TEST hold after CLK rising | 0 ns | not timed until the flow is built |
| Latency | | DIN sampled at edge k reaches the outputs just after edge k+1 |
| CLK rising to switch crossing, slow corner | 0.4 ns | 0.29 ns at 85 C (driver bench, `signoff sim signoff/bodsegdac.toml driver --corner slow --at temp=-40,85`) |
| Full-scale settling to 0.5 LSB from the updating CLK edge, slow corner | 8 ns | 6.83 ns at 85 C (settle bench, in the sign-off run that the README names) |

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

See the results table in the README, which names the run behind each figure.
