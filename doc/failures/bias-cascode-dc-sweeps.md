# DC sweeps stepping gmin

Every cascoded NMOS mirror tried under the bias replica held full scale against VDDA, but under signoff its DC sweeps stepped gmin at nearly every code: the static bench stepped at 221 to 255 of its 256 codes at 85 C, a static run at slow, 85 C took 120 s against 9 s for the plain mirror, and a model run at fast took 122 s against 16 s. The mirror was therefore kept plain and fullscale_supply stayed open. With the bias drawn, even the plain mirror made the sweeps step gmin at up to every point, with counts that moved with the order of the extracted devices (doc/failures/replica-finger-orientation.md).

## Cause

signoff's start-up file sets the kit's `ngbehavior=hsa`. Under that setting ngspice 45 solves every point of a DC sweep as a fresh operating point from its junction guesses, not from the point before. Where a fresh Newton fails, which chains of moderate-inversion devices such as a cascoded mirror or the bias replica do at temperatures away from 27 C, ngspice falls back to dynamic gmin stepping at that point. Tolerances, itl2 and rshunt do not touch this path, and device order moves the count because it moves the fresh Newton. The earlier search in this note looked for the cause in the circuit and found only what makes a fresh Newton harder.

## Fix

The kit needs hsa only while the deck is read. Every deck that runs `dc` (static, testmode, model, headroom, supply and rail) now sources benches/sweep_mode.cmd before its sweeps. That file unsets ngbehavior and sources a file whose first line is `*ng_script`, so that ngspice sets its compatibility flags again without hsa and each point starts from the one before. Before a `reset`, which reads the circuit again, the rail and model decks source benches/read_mode.cmd, which sets hsa back. `.op` always starts fresh, and the decks use no `^` operator, whose meaning for negative bases the setting changes.

## Before and after

We ran each DC bench at the fast corner (1.98 V, 85 C), where the extracted bias stepped most, with `signoff sim signoff/bodsegdac.toml BENCH --corner fast --samples 0 -j 1` on 2026-12-21, on commit ebc185e (plain mirror, core, bias, driver and loads extracted) and on the same commit with only the lines above added. The gmin-stepped points were counted in the ngspice log, and the CPU time comes from running each written deck again with ngspice under the run's own start-up file, three at a time. The largest change is that of any written output between the two runs, in LSB of the differential output (2.805 mV) for voltages and of the cell current over 16 (3.92 uA) for currents.

| Bench | Deck | gmin-stepped points | CPU time | Largest change |
|---|---|---|---|---|
| static | 256-code sweep | 163 to 1 | 51.0 s to 5.3 s | 1.3e-4 LSB |
| testmode | 296-point sweep | 156 to 0 | 43.0 s to 9.5 s | 1.8e-4 LSB |
| headroom | two codes, five settings | 1 or 2 to 0 to 2 | 1.5 to 2.3 s, then 0.9 to 3.0 s | 0.04 LSB on one cell's X node, none on a printed figure |
| supply | VDDA sweep at codes 0 and 255 | 16 to 0 | 8.1 s to 1.5 s | 4.2e-3 LSB (fullscale_supply 6.725 to 6.727 LSB) |
| rail | two 256-code sweeps | 325 to 2 | 31.9 s to 4.7 s | 1.2e-4 LSB |
| model | lower half of the code sweep | 78 to 1 | 18.8 s to 2.4 s | 1.2e-4 LSB |
| model | upper half of the code sweep | 75 to 0 | 23.8 s to 3.0 s | 4.6e-4 LSB |
| model | held sweeps and output pole | 67 to 5 | 16.8 s to 4.9 s | 5.4e-3 LSB of current |

Every row figure of those runs is unchanged at the digits printed, apart from the model bench's model_agreement (0.0022 to 0.0026 LSB). The remaining stepped points of the model deck come from its five operating points before the AC runs, which start fresh in either mode.

## The slow corner at -40 C

With the cascoded mirror drawn, the static bench at slow, -40 C still stepped gmin at 156 of its 256 codes and took 144 s of CPU, even with the sweep starting from the point before (2026-12-21, commit df80fb9). Under hsa it stepped at 153, and without hsa altogether at 36 of the first 64 codes, so this is a second cause. Newton from the previous code converged, but only after 200 to 500 iterations (itl2 of 500 took the first 64 codes from 37 stepped points to 11, at three times the CPU), and tolerances, gmin, pivoting, Sparse in place of KLU and rshunt changed nothing. With the cascodes' gates tied to VDDA the same deck stepped at no point, and the count moved without a pattern between 4 and 41 as the VCN branch was resized, so the mirror's moderate-inversion stack at -40 C is what Newton meets.

Each whole code turns many switch gates over at once through their drivers' output resistance. Stepping the sweep by half a slot passes every gate through its halfway level, so each whole code starts from a near solution. The first 64 codes then stepped at 1 point in 4.6 s of CPU, against 37 points and 30 s, and the whole static deck at slow, -40 C at 1 point in about 11 s. The static, testmode, model and rail decks step every code sweep by half a slot, and the measurements read the whole slots only (at_slots with skip_between). The headroom and supply decks sweep two codes or VDDA and are unchanged.

## What the stepping had forced

- The cascoded mirror of attempt 6 in doc/fullscale_supply.md is adopted, with the replica's switch at the cell's 4 um.
- The model bench keeps its three decks side by side. One deck took the same CPU, but planted faults run their model runs one at a time, and with one deck the faults of a CI run took 9.7 minutes and the run 31.3 minutes (commit 883b0eb).
- The model bench still holds the outputs through 1 ohm and reads their levels (doc/model.md). That reading is exact whatever the solver does, and costs nothing.
- CI still runs the block configurations and the tests at a lower priority than signoff/bodsegdac.toml, because its planted faults run their benches one at a time and leave cores idle.
