bodsegdac static linearity
.include ../circuits/core.sp
.include ../circuits/bias.sp
.include ../circuits/loads.sp
.include fixture.sp
.include ../build/stimulus/static.sp

* The drivers are left out. A master-slave driver has no DC state that passes its input, and a
* 256-code transient through the latches costs minutes a run. Each switch gate is therefore
* held at the driver's static output level through its output resistance, one operating point
* a code, and the drivers are judged by the function, settle and dynamic benches.
.param rdrive = 11.2k   ; the first driver's output held high at typical, above the buffered driver's 4.3k high and 0.81k low; no DC flows into a gate
.param rgate = 50       ; a logic gate's output

* ENABLE
* held high through a gate's output resistance
ven EN_source VSS {vddd}
ren EN_source EN 50

* SLOT
vslot SLOT VSS 0

* CORE, BIAS AND LOADS
xcore OUTP OUTN SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VBP VBC VDDA VSS core
xbias IBIAS EN VBP VBC VDDA VSS bias
xbias_wires VBP VBC IBIAS VSS bias_wires

* MUX OFF, PAD PULLED DOWN
* the logic's outputs at their static levels
rmuxoff TMUX_OFF VSS {rgate}
rpullon TPAD_ON VDDD {rgate}
xloads OUTP OUTN TPAD TMUX_OFF TMUX_OFF TPAD_ON VSS loads
xloads_wires OUTP OUTN TPAD VSS loads_wires

.control
source benches/sweep_mode.cmd
dc vslot 0 255 0.5
set wr_singlescale
set wr_vecnames
wrdata static.txt v(OUTP) v(OUTN)
.endc
.end
