*ng_script
* The kit's own setting, for a reset or any other command that reads the circuit again.
set ngbehavior=hsa
source benches/ngspice_flags.cmd
