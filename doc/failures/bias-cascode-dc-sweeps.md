# Cascoded bias mirror stalling the DC sweeps

Every cascoded NMOS mirror tried under the replica holds full scale against VDDA, but under signoff, where ngspice runs with `ngbehavior=hsa` (the kit's own setting), Newton fails at nearly every point of a DC sweep and ngspice falls back to dynamic gmin stepping. The converged levels are right, but each stepped point costs about half a second. With the cascoded mirror of attempt 6 in doc/fullscale_supply.md, the static bench stepped at 221 to 255 of its 256 codes at 85 C, and one run took 120 s at slow, 85 C against 9 s for the plain mirror. A model run took 122 s at fast against 16 s. The mirror therefore stays plain, and fullscale_supply stays open.

## What was found

We reduced the circuit on copies until the stepping stopped, starting from attempt 6 with 19 pF of pfet gate on VBP in place of 16 pF. All runs are design runs on 2026-12-20, either `signoff sim` on the static bench and on a bias-only deck (bias and one unit cell, VDDA swept from 1.62 V to 1.98 V in 5 mV steps), or ngspice on the decks that signoff wrote, with and without `ngbehavior=hsa` in a start-up file.

- It is not a device at the edge of saturation. The sink and cascode of attempt 6 keep 81 mV and 50 mV over VDS(sat) at slow, -40 C, 1.62 V, and 96 mV and 124 mV at slow, 85 C. The stepping is worst at 85 C, where the margins are largest, and the static bench stepped only 7 times at slow, -40 C with that variant.
- It needs a cascode in the mirror. With both cascodes replaced by shorts, the bias-only deck converged at every point. Either cascode alone was enough to bring it back.
- It needs a temperature away from the models' 27 C. A deck of the input branch, the replica over its cascoded sink and the VBC branch alone stepped at 52 of 73 points at fast, 85 C and 54 at -40 C, and at none at 27 C. The typical corner's mismatch runs, at 27 C, are not affected.
- It needs the kit's setting. The bias-only deck at fast, 85 C stepped at 59 of 73 points with `ngbehavior=hsa`. Without it, the same deck converged at every point with gmin and source stepping turned off, and the mirror's nodes agreed with the hsa run within 70 uV.
- It follows the inversion level of the cascodes and of the replica's devices. Between a pfet diode and a cascoded 160/2 sink, a 120/0.7 cascode stepped at 34 points and a 20/0.7 cascode at none. With the replica's lvt cascode and switch in place of the diode, even a 20/0.5 cascode stepped at 64 points. All of those devices run in moderate inversion at 62.75 uA.
- It does not follow the sizes, lengths or finger counts of the sinks (80/2 to 320/4, nf 1 to 8, lvt or not), the length bins, the decoupling, the enable devices, the pull-ups, a 1 Mohm conductance on any mirror node, or the solver options (KLU or not, rshunt, gmin, reltol, abstol, vntol, itl2). An operating point at each code in place of the sweep stepped just as often.
- With VCN from an ideal source, the count moved without a pattern between 0 and 71 of 73 points as VCN went from 0.6 V to 1.2 V, and no level was clean at both fast and typical, 85 C.
- Under hsa the kit's nfet bin for L 2 to 4 um warns of a negative Eta0 at L 2, because the bin is chosen on the effective length. Moving the sinks to L 2.1 removed the warning and not the stepping.

No circuit change short of removing the cascode removed the stepping, so the cause lies in how Newton meets a chain of moderate-inversion devices at temperatures away from 27 C under this setting. We did not look for it inside ngspice.

## Fix

The bias keeps the plain 40/2 mirror, whose DC sweeps step gmin a handful of times at every corner of the rows. The project row fullscale_supply stays in signoff/pending with the plain mirror's figure and the cost of attempt 6. The rest of the earlier rework stays: the wide-swing cascode bias, the enable level shift and the pull-ups.
