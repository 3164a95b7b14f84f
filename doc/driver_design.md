# Switch driver

Each unit cell has its own driver, which turns one data bit into the two gate voltages of the cell's PMOS switch pair. The driver is a master-slave latch in 26 transistors. The master is transparent while CLK is low, and the output latch is transparent while CLK is high, so every cell switches just after the rising edge.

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

CLK enters a small inverter (`clkb`) and then a larger one (`clki`). The pin sees only the first inverter, so the 19 drivers load the clock line equally and lightly.

The master latch is a clocked inverter from D into `master_b`, an inverter to `master`, and a clocked keeper back into `master_b`. The input inverter's NMOS is cut off by `clkb` and its PMOS by `clki`. At ff and 85 C these cross mid-supply 55 ps and 82 ps after the CLK pin does, so the master is closed well before new data leaves the register.

The output latch is a pair of cross-coupled AOI21 gates. SWP is pulled low by a 2 um NMOS stack gated by `clki` and `master`, and pulled high only through a minimum PMOS gated by SWN. SWN is the mirror image with `master_b`. On an update the clocked stack discharges the falling output quickly. The other output can only start to rise once the falling one is well below VDDD, and its single minimum pull-up then needs far longer to lift the switch gate than the stack needs to finish the fall. The outputs therefore cross near VSS and both switches are briefly on together, which keeps the cell current flowing through the transition. While CLK is low, the output latch holds through the same cross-coupled devices.

We chose the ratio of pull-down to pull-up strength for the crossing voltage and accepted a slow rising edge. In the whole-circuit settling run at the slow corner the rising gate takes about 3 ns to reach VDDD, while the output settles in 6.2 to 6.8 ns. Both directions are symmetric.

## Results

The testbench is `benches/driver.sp`, run as `signoff sim signoff/bodsegdac.toml driver --corner CORNER` on 2026-12-19 (schematic). It loaded each output with the cell's switch as it then was, a pfet_01v8_lvt of W 8 um in two fingers and L 0.35 um with its source and body at 0.55 V and its drain at 0.2 V, plus 5 fF of wire, and drives CLK and D through 50 ohm with 100 ps edges. The crossing figures are the worst of five updates in alternating directions. The idle current is the VDDD average from 200 ns to 300 ns with the clock stopped. The switch is now W 4 um, and the bench loads each output with it, so the load on the driver is about half. The figures below are from the 8 um load and have not been repeated, and the settle bench, which runs the drivers with the 4 um switches, prints the crossing in the CI run.

| Corner | crossing_v (V) | clk_to_cross_ns | early_capture | Idle current (nA) | CLK load (fF) |
| --- | --- | --- | --- | --- | --- |
| typical (tt, 1.8 V, 27 C) | 0.078 | 0.201 | 0 | 1.1 | 1.6 |
| slow (ss, 1.62 V, -40 C) | 0.056 | 0.262 | 0 | 0.27 | 1.5 |
| slow at 85 C | 0.072 | 0.291 | 0 | 2.1 | 1.6 |
| fast (ff, 1.98 V, 85 C) | 0.113 | 0.167 | 0 | 158 | 1.7 |

The CLK load is the charge drawn through the pin on a rising edge divided by VDDD, so it includes the Miller charge of the first inverter. In the whole circuit, with the core extracted, the gates of cell 0 cross at 10 mV (-40 C) and 18 mV (85 C) at the slow corner (settle bench, in the CI run that the README names).

The output resistance is taken after the idle window, with the clock stopped and the output latch holding on its keepers, from the step that 1 uA drawn from the low output or pushed into the high one makes. It is 2.3 kohm held low and 11.2 kohm held high at typical, 2.5 and 15.0 kohm at slow, 3.7 and 14.7 kohm at slow and 85 C, and 2.1 and 9.0 kohm at fast (driver bench, 2026-12-20, schematic). The static and test-mode benches hold each switch gate through 11.2 kohm in place of the driver.

The setup and hold margins against D were found in edited copies of the testbench with the earlier 4 um switch load, which are not kept and were not repeated with the 8 um load:

- Setup was 0.2 ns at ss, set by -40 C. With D settled 0.2 ns before the edge, CLK to crossing was 0.30 ns. At 0.15 ns the delay grew to 0.68 ns, and at 0.1 ns the new value was missed.
- A D change arriving 0.03 ns before the edge was still held out of the cycle at ff and 85 C, well clear of the register's clock-to-output.

## Special cases

- The output latch is bistable, so the testbench starts it with `.ic` in the D = 0 state, and the first clock edge then loads both latches from D.
- The internal nodes of the series stacks float when both devices are off. They settle by leakage alone, which takes about 100 ns when cold, so an idle current taken right after the last edge reads several times too high.
- The clock edges couple through the 2 um clocked NMOS devices into both outputs. In the whole-circuit settling run at the slow corner the high gate dips by about 90 mV and the low gate falls about 60 mV below VSS. The switch that is off stays off, because its gate is still more than 0.7 V above the common node, but the kick reaches the differential output (doc/failures/settle-window.md).
