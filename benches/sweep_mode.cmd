*ng_script
* Under the kit's ngbehavior=hsa every point of a DC sweep is solved afresh from the junction
* guesses, and chains of moderate-inversion devices then fall back to gmin stepping. The kit needs
* hsa only while the deck is read, so the sweeps run without it and start from the point before.
unset ngbehavior
source benches/ngspice_flags.cmd
* The code sweeps also step by half a slot, so that the switch gates pass through their halfway
* level. At the slow corner, -40 C, a step of a whole code left Newton to fail at most points of the
* cascoded mirror even so. The measurements read the whole slots only.
