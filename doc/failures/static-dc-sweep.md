# Static sweep through latched drivers

We first ran the static bench as a DC sweep (`signoff sim` at typical, schematic, in trial decks that were not kept), with the code in an outer sweep and the clock level in an inner one, so that each point would start from the last and the latches would keep their state. The sweep took 6.5 minutes for 256 codes and gave the same output for every code. ngspice extrapolates each new DC point from the previous ones, and across the jump in clock level its Newton iterations flipped the keepers of the driver latches. A master-slave driver has no DC state that passes D to its outputs, because one of its two latches always holds.

The first fix ran the 256 codes as a transient at 100 MS/s with the real clock, sampled 0.3 ns before each update edge. A static run then took 3 to 4 minutes and a test-mode run about 5, against the 30 s and 45 s budgeted, and the whole sign-off run took 42 minutes on 8 cores against the 30 minutes we aim for. The transient also left a start-up residue in its first codes.

Fix: the static and test-mode benches leave the drivers out. Each switch gate is held at the driver's static output level (VDDD or VSS) through the driver's output resistance, 11.2 kohm held high and 2.3 kohm held low at typical (driver bench, `signoff sim signoff/bodsegdac.toml driver --corner typical`, schematic). The bench sweeps a slot source in steps of 1 V and every gate source follows the slot through a table, so the 256 codes are one warm-started `.dc`. A static run now takes about 4 s and a test-mode run about 6 s of one thread. The drivers stay judged by the function, settle and dynamic benches.

The transient through the drivers is kept as the design bench static_transient and the make target `static-agreement`, which runs both benches at typical and slow on the nominal netlist and compares them code by code. Its run of 2026-12-20 on the extracted core (`make static-agreement`) gave the table below. An earlier run of the same target on the schematic core, before the core was drawn, found differences of 0.005 LSB (typical) and 0.019 LSB (slow).

| Corner | INL, DC sweep (LSB) | INL, transient (LSB) | DNL, DC sweep (LSB) | DNL, transient (LSB) | Largest INL difference at one code (LSB) | Largest DNL difference (LSB) |
|---|---|---|---|---|---|---|
| typical | 0.0015 | 0.0141 | 0.0002 | 0.0141 | 0.0142 | 0.0142 |
| slow | 0.0004 | 0.0424 | 0.0001 | 0.0329 | 0.0424 | 0.0329 |

We read the difference as settling residue in the transient. Its samples are taken 9.7 ns after each update, and the extracted core settles a full-scale step to 0.5 LSB in 6.2 to 7.2 ns at slow, so a few hundredths of an LSB are still left at the sample. The DC sweep has no such residue, so its INL and DNL on identical cells are a few thousandths of an LSB. The difference is well inside the 0.2 LSB that the INL budget holds for output resistance, ladder error and settling residue.
