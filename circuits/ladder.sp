* R-2R LADDER
* Every resistor is one res_high_po unit (w 2.85 um, l 16 um, about 1.97 kohm), so the ratios track.
* A current into Nk reaches O with weight 2^(k-4) whatever O is loaded with, and the ladder shows R at O.
.subckt ladder N0 N1 N2 N3 O VSS

* N0 TERMINATION 2R
xt0a N0 T0 VSS sky130_fd_pr__res_high_po w=2.85 l=16
xt0b T0 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16

* SHUNTS 2R
xs0a N0 S0 VSS sky130_fd_pr__res_high_po w=2.85 l=16
xs0b S0 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
xs1a N1 S1 VSS sky130_fd_pr__res_high_po w=2.85 l=16
xs1b S1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
xs2a N2 S2 VSS sky130_fd_pr__res_high_po w=2.85 l=16
xs2b S2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
xs3a N3 S3 VSS sky130_fd_pr__res_high_po w=2.85 l=16
xs3b S3 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
xs4a O S4 VSS sky130_fd_pr__res_high_po w=2.85 l=16
xs4b S4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16

* SERIES R
xr01 N0 N1 VSS sky130_fd_pr__res_high_po w=2.85 l=16
xr12 N1 N2 VSS sky130_fd_pr__res_high_po w=2.85 l=16
xr23 N2 N3 VSS sky130_fd_pr__res_high_po w=2.85 l=16
xr3o N3 O VSS sky130_fd_pr__res_high_po w=2.85 l=16
.ends ladder
