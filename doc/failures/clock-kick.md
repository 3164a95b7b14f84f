# Clock kick on a held code

The design review of the drawn blocks (row X2) found that a held code moved at every clock edge, by up to 2.4 LSB for 0.2 to 0.5 ns. In the first driver the clocked devices of the output latch had their drains on SWP and SWN: the 2 um NMOS gated by `clki` in each pull-down stack and the 0.84 um PMOS gated by `clki` in each pull-up. Every edge of `clki` coupled through their overlap capacitance and channel charge into both switch gates. At fast and -40 C the high gate moved by about 100 mV and the low gate by 30 to 60 mV, and the switches passed this to the outputs directly and through X. The falling edge 5 ns after an update, where nothing switches, then set the settling figure at the fast corner.

## Measurement

We added `clock_kick_lsb` to the settle bench. Code 255 is held for three slots, and the figure is the largest distance of the differential output from its settled level (the sample point of the last held slot) after the two later rising edges and the two later falling edges of the hold, each window ending at the next edge. The falling edge 5 ns after the step is left to the settling rows, because the output is still settling there at the slow corner. The rows clock_kick (slow and fast, -40 and 85 C), clock_kick_nominal (typical, fast_high_rc) and clock_kick_half (fast at 31.4 uA, -40 and 85 C) hold it to 0.5 LSB.

## Attempts

The attempts were design runs of ngspice, with signoff's start-up settings, on the deck that signoff writes for the settle bench at fast and -40 C, with the driver as a schematic and the other blocks extracted. The first driver drawn gives 1.38 LSB in the same deck.

| Driver | Rising edges | Falling edges | Falling edge with new data in the master |
|---|---|---|---|
| first driver, schematic | 1.23 LSB | 1.01 LSB | 0.52 LSB |
| clocked NMOS at VSS, data NMOS on the output | 0.68 LSB | 0.49 LSB | 1.69 LSB |
| that, and the PMOS keeper on the output, clocked and data PMOS at VDDD | 0.27 LSB | 0.66 LSB | 1.38 LSB |
| switch gates driven by buffers, first sizes | 0.01 LSB | 0.01 LSB | 0.02 LSB |

Moving the clocked devices to the rail end only moved the problem. With the data devices on the outputs, new data arriving in the master at the falling edge switched them under a held gate, and the internal node of each stack then shared its charge with the gate.

## Fix

The switch gates are now driven by inverters from a slave latch of their own, so no clocked or data device touches SWP or SWN. The slave is a pair of cross-coupled OAI21 gates whose rising node leads, so the inverters give a falling switch gate ahead of the rising one and the crossing stays low (doc/driver_design.md). The driver grows from 26 to 29 devices in the same outline.

The first drawn version settled in 7.77 ns at slow and 85 C, 0.25 ns later than its schematic, with the gates crossing 2 mV below VSS at slow and -40 C. Its wiring added 4.5 fF to each slave node, 1.0 fF of it between the two nodes, which switch in antiphase, and 7.8 fF to `clkb`. We moved the two nodes two tracks apart, put `master_b` between the `clkb` and `clki` tracks, shortened the li line that carries `clkb` to the stacked NMOS, and sized up the first clock inverter (0.64 and 1.26 um), the slave's pull-ups (2.52 um), its NMOS keepers and data devices (1 um) and the buffers' PMOS (0.84 um).

## Before and after

Settle bench, `signoff sim signoff/bodsegdac.toml settle --samples 0`, core, bias, driver and loads extracted, 2026-12-21. Before is commit ebc185e, after is the CI run of commit 31737c9.

| Condition | Kick before | Kick after | Settling before | Settling after | Crossing before | Crossing after |
|---|---|---|---|---|---|---|
| typical | 0.76 LSB | 0.036 LSB | 5.82 ns | 5.75 ns | 52 mV | 111 mV |
| slow, -40 C | 0.56 LSB | 0.031 LSB | 6.72 ns | 7.07 ns | 19 mV | 49 mV |
| slow, 85 C | 0.48 LSB | 0.059 LSB | 7.44 ns | 7.61 ns | 30 mV | 111 mV |
| fast, -40 C | 1.38 LSB | 0.058 LSB | 5.59 ns | 4.24 ns | 34 mV | 105 mV |
| fast, 85 C | 1.06 LSB | 0.056 LSB | 5.59 ns | 4.63 ns | 74 mV | 140 mV |
| fast_high_rc | 0.36 LSB | 0.066 LSB | 7.56 ns | 7.64 ns | 49 mV | 67 mV |
| fast, -40 C, 31.4 uA | 2.40 LSB | 0.106 LSB | 6.73 ns | 4.17 ns | 39 mV | 126 mV |
| fast, 85 C, 31.4 uA | 1.92 LSB | 0.106 LSB | 6.60 ns | 4.55 ns | 76 mV | 148 mV |
| slow, -40 C, 31.4 uA | 1.10 LSB | 0.045 LSB | 6.38 ns | 6.99 ns | 27 mV | 16 mV |
| slow, 85 C, 31.4 uA | 1.04 LSB | 0.058 LSB | 6.87 ns | 7.46 ns | 30 mV | 106 mV |

The slow corner at 31.4 uA is no row's condition and comes from `signoff sim signoff/bodsegdac.toml settle --corner slow --at ibias=31.4u --at temp=-40,85 --samples 0` at commit 31737c9. At the fast corner settling is now set by the output pole. At the slow corner and at fast_high_rc it is 0.08 to 0.35 ns longer than before, and 0.6 ns longer at slow and 31.4 uA. The output starts earlier, but X returns to its level more slowly once the gates have finished their swing, and at half the current it recharges at half the rate (doc/driver_design.md). The rows settling and settling_fast_high_rc keep 0.39 and 0.36 ns of margin.
