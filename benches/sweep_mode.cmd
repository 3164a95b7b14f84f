*ng_script
* Under the kit's ngbehavior=hsa every point of a DC sweep is solved afresh from the junction
* guesses, and chains of moderate-inversion devices then fall back to gmin stepping. The kit needs
* hsa only while the deck is read, so the sweeps run without it and start from the point before.
unset ngbehavior
source benches/ngspice_flags.cmd
