# Static sweep through latched drivers

We first ran the static bench as a DC sweep (`signoff sim` at typical, schematic, in trial decks that were not kept), with the code in an outer sweep and the clock level in an inner one, so that each point would start from the last and the latches would keep their state. The sweep took 6.5 minutes for 256 codes and gave the same output for every code. ngspice extrapolates each new DC point from the previous ones, and across the jump in clock level its Newton iterations flipped the keepers of the driver latches. A master-slave driver has no DC state that passes D to its outputs, because one of its two latches always holds.

Fix: the static and test-mode benches run the 256 codes as a transient at 100 MS/s with the real clock, and sample the output 0.3 ns before each update edge. In a 20-period trial with KLU this cost about 0.65 s of CPU a clock period. In the whole sign-off run of 2026-12-19 a static run took 3 to 4 minutes and a test-mode run about 5, against the 30 s and 45 s budgeted, and the whole run took 42 minutes on 8 cores against the 30 minutes we aim for.
