# Sleep current read on a charging tail

The sleep bench used to let EN fall at 60 ns and average both supplies from 500 to 1000 ns. At typical it printed 0.155 uA, of which 0.094 uA came from VDDA (`signoff sim signoff/bodsegdac.toml sleep --corner typical --samples 0`, 2026-12-20), while the settled VDDA current is 1.6 nA. The VDDA current was still falling through the window: 0.128 uA from 500 to 750 ns, 0.060 uA from 750 to 1000 ns and 0.052 uA from 900 to 1000 ns. The row could not see a leakage regression under 0.1 uA.

## Cause

We saved the bias lines and the inner nodes of every cell and ran the bench again at typical for 20 us. When EN falls, the pull-up brings VBP from 0.53 V to within 20 mV of VDDA in 440 ns. VBP drives the gates of the 19 cell sources and of the replica, and through their gate capacitance it lifts each cell's source node (xcellN_s, between source and cascode) from 1.38 V to 1.96 V, 0.16 V above VDDA. With VBP and VBC both at VDDA the source and the lvt cascode are both off, so the node can only come down by subthreshold leakage through the cascode into X and on through the switch to the loads. Its sleep level is 0.85 V, but it is still at 1.83 V after 1 us and at 1.73 V after 20 us. As the node falls, VDDA supplies the charge taken up by its capacitance to the n-well and to VBP, about 40 fF a node from the excess current and the node's slope. That charge is the excess on VDDA:

| Window | VDDA (nA) |
|---|---|
| 1 to 2 us | 27.5 |
| 5 to 10 us | 4.9 |
| 10 to 15 us | 3.4 |
| 15 to 20 us | 2.9 |
| settled, new deck | 1.60 |

The two halves from 10 to 20 us still differ by 18%, so a longer record is no cure. VDDD carried a smaller tail of its own after EN fell (72 nA from 500 to 750 ns, 25 nA settled), which we did not trace to a node.

Holding EN low from the start removes that tail, but it exposed a second one at VDDD 1.62 V and 1.98 V. At 1.62 V the operating point left the output latches of drivers 7, 12 and 14 halfway, with both switch gates near 0.76 V, so both switches were partly on and X sat at 0.14 V. Once the clock edges loaded code 0, X could only leak away through the switch that had turned off (0.025 V after 1 us, 0.011 V after 2 us), and VDDA drew 8.5 nA from 100 to 300 ns against 1.6 nA settled. The window's halves at typical differed by 11.6% (1.62 V) and 12.0% (1.98 V). At VDDD 1.8 V the same operating point happened to put every latch at a full level.

With EN low from the start, the trapezoidal rule also rang on both supply currents, step against step, by 9 uA on VDDA and 80 uA on VDDD still 900 ns into the record. The integral over whole steps stays right, but the interpolated ends of a window moved a 250 ns mean by up to 35 nA. Gear integration removes the ringing.

## Fix

- EN is held low from the start, so the operating point holds the analog path in its settled sleep state.
- The operating point starts every switch gate at the level that code 0 loads (`.ic`). The register is still reset and three clock edges load the drivers before CLK stops, because an operating point leaves the other latches undefined.
- The deck integrates with Gear, records 2 us with a largest step of 10 ns, and reads the second half of the record.
- `settled_current_ua` in analysis/power.py refuses a window whose two halves differ by more than 10% of its mean, so a current still moving fails the run and the row.
- The stretch row sleep_current_fast is printed at VDDD 1.62 V and 1.98 V.

The new deck gave the figures below (`signoff sim signoff/bodsegdac.toml sleep --samples 0`, 2026-12-20, schematic bias, drivers, loads and logic with the extracted core). The halves cover 1 to 1.5 us and 1.5 to 2 us. The typical runs at VDDD 1.62 V and 1.98 V come from the stretch row's VDDD values when the bench is run with `--corner typical`.

| Corner | VDDD (V) | VDDA (nA) | VDDA halves (nA) | VDDD (nA) | VDDD halves (nA) | Sleep current (uA) |
|---|---|---|---|---|---|---|
| typical | 1.8 | 1.597 | 1.597, 1.597 | 25.18 | 25.22, 25.14 | 0.0268 |
| typical | 1.62 | 1.597 | 1.597, 1.597 | 18.20 | 18.22, 18.19 | 0.0198 |
| typical | 1.98 | 1.597 | 1.597, 1.597 | 35.04 | 35.07, 35.00 | 0.0366 |
| fast | 1.62 | 3.156 | 3.156, 3.156 | 1891 | 1891, 1891 | 1.894 |
| fast | 1.98 | 3.156 | 3.156, 3.156 | 3857 | 3857, 3857 | 3.860 |

One run takes 26 to 29 s of ngspice at typical and 24 to 26 s at fast, against 56 s for the old deck at typical on the same machine.

The causes were found with trial decks made from the run folders at typical and not kept: the old bench with Gear integration and a 20 us record, and the new bench without `.ic` at VDDD 1.62 V, both with more nodes saved and run with ngspice and signoff's start-up file. The clean-clone CI run of commit cc0cf9a gave the same sleep figures to the last digit shown (0.0268 uA at typical, 1.894 and 3.860 uA at fast), with each supply's halves within 0.3%.
