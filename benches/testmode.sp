bodsegdac test-mode readings
.include ../circuits/core.sp
.include ../circuits/bias.sp
.include ../circuits/loads.sp
.include fixture.sp
.include ../build/stimulus/testmode.sp

* Switch gates and mux enables sit at their drivers' static levels, as in the static bench.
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

* TEST MUX
* the enables and the pad pull-down follow the slot at the logic's static levels
xloads OUTP OUTN TPAD TMUX_P TMUX_N TPAD_PULL VSS loads
xloads_wires OUTP OUTN TPAD VSS loads_wires

.control
source benches/sweep_mode.cmd
dc vslot 0 295 0.5
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(OUTP) v(OUTN) i(vtester)
.endc
.end
