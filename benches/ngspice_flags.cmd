*ng_script
* ngspice sets its compatibility flags from ngbehavior whenever it reads a file, so sourcing this
* one applies a change of ngbehavior made just before.
