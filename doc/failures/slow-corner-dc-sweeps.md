# DC sweeps at the slow corner stepping gmin at every code

The first CI run with the model bench took 30.5 minutes, over the 30-minute aim. Its faults took 17 minutes, because a fault reruns its row one run at a time, and each of the two faults aimed at sfdr_model ran 30 model runs. At the slow corner a model run took 50 s, against 9 s at typical, and almost all of it went into the 256-code DC sweep: ngspice fell back to dynamic gmin stepping at nearly every point, whatever the step between points (1, 0.5 or 0.25 of a slot).

Cause: in the two dummy cells every device is off, so the switch pair's n-well and X node are held only by the junctions of the switches, whose leakage at -40 C is far below the solver's tolerances. The node is defined in silicon (the forward-biased drain junction holds it near VDDA), but the matrix is nearly singular. A planted fault that leaves a ladder unit unconnected adds a truly floating node, and the log then reports a singular matrix at it.

Fix: both configurations set rshunt=1e12 in their ngspice options, a 1 Tohm shunt from every node to ground. On mismatch sample 5 at the slow corner the code sweep fell from 46 s to 6 s, and the INL moved by 0.0002 LSB (extracted core, model deck run by hand from the CI run's folder). The dummies are unchanged.
