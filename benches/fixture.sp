* ESTIMATED WIRE LOADS
.include wire_loads.sp

* SUPPLIES
vss VSS 0 0
vdda VDDA_source VSS {vdd}
rdda VDDA_source VDDA 0.5
vddd VDDD_source VSS {vddd}
rddd VDDD_source VDDD 0.5

* BIAS REFERENCE
* IBIAS into the pin from the reference's own supply, with 1 Mohm of output resistance
.param ibias = 62.75u
vref IBIAS_source VSS {vdd}
ibias IBIAS_source IBIAS {ibias}
rbias IBIAS_source IBIAS 1meg

* TESTER
* the pad is held at 0 V through the tester's 100 ohm
rtester TPAD TESTER 100
vtester TESTER VSS 0

* TIME STEP
* Transients take steps of 100 ps at most, because a coarser step hides the tail of settling. Steps
* of 20 ps gave the same settling within 0.01 ns at two to three times the run time
* (doc/failures/coarse-time-step.md). Records end 10 ps off a whole number of steps: a run that
* reaches its end by adding equal steps can leave ngspice a last step of rounding error, which it
* refuses.
.param step = 100p
.csparam step = {step}
