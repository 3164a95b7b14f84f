# Cascoded bias mirror stalling the DC sweeps

The first reworked bias cascoded the NMOS mirror to hold full scale against VDDA. A 2 kohm res_high_po unit between the cascode gates (the IBIAS pin) and the mirror gate put every mirror drain at 0.17 V, with 160/1 cascodes over 40/1 (later 20/1) sinks, so the sink under the replica no longer saw VBP move with VDDA. Electrically it worked: full scale moved 0.39 to 0.81 LSB from 1.62 V to 1.98 V over the three corners at -40, 27 and 85 C (supply bench, design runs with `signoff sim`, extracted core).

Under signoff, ngspice runs with `ngbehavior=hsa`. With the cascoded mirror, Newton failed at nearly every point of the DC sweeps away from 27 C and ngspice fell back to dynamic gmin stepping, 176 of 256 codes at ff and 85 C and up to 255 at other corners. In design runs with `signoff sim` on the extracted core, a static run at ff and 85 C took 43 s, against 6 s for the same deck run outside signoff with `ngbehavior=ps`, and a model run at slow or fast took about 60 s, against a 14 s median in the CI run before the rework. That deck run with `ngbehavior=ps` stepped gmin twice and gave the same levels within 1.2 uV. The failure came and went with small changes (a gate resistor on the cascode, other sink widths or lengths, plain or cascoded VBC sink, the enable devices' lengths), and no solver option tried (rshunt and gshunt from 1e-12 to 1e-6 S, itl2, the sparse solver, gminfactor) removed it. A conductance on VBP alone cut the failures to about 30 of 256, so the node where two cascoded current sources meet is part of it.

CI reruns the rows of each planted fault one run at a time. The two faults aimed at sfdr_model rerun 30 model runs each, 20 of them at slow or fast, so the cascoded mirror would have taken CI far past its 30 minutes.

Fix: the mirror went back to a plain 1:1 mirror, now 40/2 instead of 40/1. The DC sweeps step gmin a handful of times at every corner of the rows, and full scale moves 6.6 to 10 LSB across the supply range. The row fullscale_supply stands in signoff/pending with that figure and its attempts (doc/fullscale_supply.md). The rest of the rework stays: the wide-swing cascode bias, the enable level shift and the pull-ups, whose lengths and threshold were chosen in the same search.
