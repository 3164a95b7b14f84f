# Switch driver

Each unit cell has its own driver, which turns one data bit into the two gate voltages of the cell's PMOS switch pair. The driver is a master latch, a slave latch and two inverters that drive the switch gates, in 29 transistors. The master is transparent while CLK is low and the slave while CLK is high, so every cell switches just after the rising edge. No clocked or data device touches SWP or SWN, so a held code does not move at the clock edges.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| D | input | data bit, 1 steers the cell to OUTP |
| CLK | input | shared sample clock, buffered inside every driver |
| SWP | output | gate of the switch to OUTP, low when D was 1 |
| SWN | output | gate of the switch to OUTN, low when D was 0 |
| VDDD | supply | digital supply |
| VSS | supply | ground |

## Circuit

CLK enters an inverter (`clkb`, 0.64 and 1.26 um) and then a small one (`clki`). The pin sees only the first inverter. `clkb` clocks the slave and closes the master's NMOS, and `clki` only closes the master's PMOS and opens its keeper.

The master latch is a clocked inverter from D into `master_b`, an inverter to `master`, and a clocked keeper back into `master_b`. At ff and 85 C `clkb` and `clki` cross mid-supply 42 ps and 65 ps after the CLK pin does (driver bench, schematic, against 48 and 80 ps for the first driver), so the master is closed well before new data leaves the register.

The slave latch is a pair of cross-coupled OAI21 gates with nodes `latch_p` and `latch_n`. `latch_p` is pulled high by a series pair, the PMOS gated by `clkb` (shared with the other side, since only one of the two data devices is on) and a 2.52 um PMOS gated by `master_b`, and held high by a minimum PMOS gated by `latch_n`. It is pulled low through a 1 um NMOS gated by `latch_n` in series with two NMOS in parallel, gated by `master_b` and by `clkb`. `latch_n` is the mirror image with `master`. While CLK is high the pull-up of the new side raises its node at once, and the other node can only fall through its keeper once the first is high, so the rising node always leads. While CLK is low the slave holds through the same devices, whatever the master does.

SWP is `latch_p` inverted by a 1 um NMOS and a 0.84 um PMOS, and SWN is `latch_n` inverted alike. A rising latch node therefore pulls its switch gate down fast, while the other gate only starts to rise once its latch node has fallen, and then rises through the weaker PMOS. The gates cross near VSS and both switches are briefly on together, which keeps the cell current flowing through the transition. A clock edge or new data in the master reaches the switch gates only through the inverters' own gate-drain capacitance.

## Results

The driver bench is `benches/driver.sp`, run as `signoff sim signoff/bodsegdac.toml driver --schematic --corner CORNER` on 2026-12-21 at commit 31737c9 (schematic; `--schematic` because the configuration lists the drawn driver). It loads each output with the cell's switch, a pfet_01v8_lvt of W 4 um in two fingers and L 0.35 um with its source and body at 0.55 V and its drain at 0.2 V, plus 5 fF of wire, and drives CLK and D through 50 ohm with 100 ps edges. The crossing figures are the worst of five updates in alternating directions. The idle current is the VDDD average from 200 ns to 300 ns with the clock stopped.

| Corner | crossing_v (V) | clk_to_cross_ns | early_capture | setup_fail | Idle current (nA) | CLK load (fF) |
| --- | --- | --- | --- | --- | --- | --- |
| typical (tt, 1.8 V, 27 C) | 0.146 | 0.209 | 0 | 0 | 1.50 | 2.42 |
| slow (ss, 1.62 V, -40 C) | 0.109 | 0.295 | 0 | 0 | 0.14 | 2.20 |
| slow at 85 C | 0.123 | 0.297 | 0 | 0 | 3.35 | 2.39 |
| fast (ff, 1.98 V, 85 C) | 0.195 | 0.165 | 0 | 0 | 231 | 2.56 |
| fast at -40 C | 0.183 | 0.152 | 0 | 0 | 0.55 | 2.44 |

The CLK load is the charge drawn through the pin on a rising edge divided by VDDD, so it includes the Miller charge of the first inverter. It is 1.5 times that of the first driver, whose first inverter was 0.42 and 0.84 um.

The same bench with the drawn driver extracted (the same command without `--schematic`) gives CLK to crossing of 0.469 ns at slow and -40 C, 0.464 ns at 85 C, 0.324 ns at typical and 0.252 ns at fast, with crossings of 20 mV, 50 mV, 61 mV and 113 mV. That is over the 0.4 ns of the timing budget at slow. The first drawn driver, put into the same decks, gave 0.410 and 0.436 ns. The drawn CLK load, 6.3 to 6.7 fF, includes the CLK strip across the cell.

The output resistance is taken after the idle window, with the clock stopped, from the step that 1 uA drawn from the low output or pushed into the high one makes. It is 0.81 kohm held low and 4.3 kohm held high at typical, 0.83 and 5.8 kohm at slow, 1.2 and 5.5 kohm at slow and 85 C, and 0.78 and 3.5 kohm at fast (same runs).

In the whole circuit the settle bench, `signoff sim signoff/bodsegdac.toml settle --samples 0`, runs the drivers with the core, bias, driver and loads extracted (CI run of commit 31737c9). The kick is the largest distance of held code 255 from its settled level after the rising and falling clock edges of its hold (rows clock_kick, clock_kick_nominal and clock_kick_half, 0.5 LSB at most). The crossing is that of cell 0's gates. The slow corner at 31.4 uA, which no row runs, comes from the same bench with `--corner slow --at ibias=31.4u --at temp=-40,85` at the same commit.

| Condition | clock_kick_lsb | settle_ns | crossing_v (V) |
| --- | --- | --- | --- |
| typical | 0.036 | 5.75 | 0.111 |
| slow, -40 C | 0.031 | 7.07 | 0.049 |
| slow, 85 C | 0.059 | 7.61 | 0.111 |
| fast, -40 C | 0.058 | 4.24 | 0.105 |
| fast, 85 C | 0.056 | 4.63 | 0.140 |
| fast_high_rc | 0.066 | 7.64 | 0.067 |
| fast, -40 C, 31.4 uA | 0.106 | 4.17 | 0.126 |
| fast, 85 C, 31.4 uA | 0.106 | 4.55 | 0.148 |
| slow, -40 C, 31.4 uA | 0.045 | 6.99 | 0.016 |
| slow, 85 C, 31.4 uA | 0.058 | 7.46 | 0.106 |

The first driver kicked a held code by up to 2.40 LSB (fast, -40 C, 31.4 uA), and its cause, the attempts and the figures before and after are in doc/failures/clock-kick.md. Settling at the fast corner is now set by the output pole. At the slow corner and at fast_high_rc it is 0.08 to 0.35 ns longer than with the first driver, and 0.6 ns longer at slow and 31.4 uA, where no row judges it. The step starts earlier, but after the gates have finished their swing, about 1 ns after the edge, X dips a second time and returns to its level with a time constant of about 1 ns, where with the first driver, whose rising gate took about 3 ns, it was back within 2 ns. A weaker buffer PMOS (0.42 um), which slows the rising gate, did not shorten the tail (7.65 ns at slow and 85 C, a design run on the extracted decks). X also rises above its level by up to 39 mV after the first dip (53 mV at 31.4 uA), where the first driver gave 17 mV (38 mV).

The other benches that run the drivers were run once as design runs on the same day and commit, with the blocks extracted. The dynamic bench gives SFDR of 58.05 dBc at typical and 55.15 dBc at fast_high_rc and a power of 2.73 mW at typical (`signoff sim signoff/bodsegdac.toml dynamic --corner typical,fast_high_rc --samples 0`). The function bench gives a settled code error of 0.044 LSB and the sleep bench 0.036 uA, of which 34 nA on VDDD, at typical (`signoff sim signoff/bodsegdac.toml function sleep --corner typical --samples 0`). The CI run that the README names gave 57.6 dBc, 54.3 dBc, 2.76 mW, 0.012 LSB and 0.027 uA (25 nA on VDDD). All stay within their rows, and the slow and fast corners of these benches were not run.

Setup and hold were found in edited copies of the driver bench with the D edge moved, run by ngspice in the run folders of the runs above, which are not kept:

- Setup is 0.25 ns at ss, set by -40 C. With D settled 0.25 ns before the edge, CLK to crossing is 0.34 ns against 0.27 ns with 0.4 ns. At 0.2 ns the delay grows to 0.67 ns, and at 0.15 ns the new value is missed. At 85 C a setup of 0.15 ns still gives 0.41 ns. The first driver needed 0.2 ns in the same copies.
- A D change arriving 0.05 ns before the edge is still held out of the cycle at ff and 85 C, and one 0.08 ns before it is taken, as with the first driver.

## Special cases

- The slave latch is bistable, so the driver bench starts it and its outputs with `.ic` in the D = 0 state, and the first clock edge then loads both latches from D.
- The internal nodes of the series stacks float when both devices are off. They settle by leakage alone, which takes about 100 ns when cold, so an idle current taken right after the last edge reads several times too high.
- When new data reaches the master while CLK is low, the slave's shared pull-up node, left at VDDD, is switched onto the low latch node and lifts it for a moment. The inverter keeps this off its switch gate, and the settle bench sees at most 0.11 LSB at that edge (fast, 31.4 uA).
