bodsegdac wake-up from power-down
.include ../circuits/core.sp
.include ../circuits/bias.sp
.include ../circuits/loads.sp
.include fixture.sp
.include ../build/stimulus/static.sp

* The drivers take no part in waking, and each clock edge would kick the output by about 1 LSB
* through them. The switch gates are therefore held at code 255 by their drivers' static levels,
* as in the static bench. The reference is switched on with EN, as the chip does.
.param rdrive = 11.2k   ; the first driver's output held high at typical, above the buffered driver's 4.3k high and 0.81k low; no DC flows into a gate
.param rgate = 50       ; a logic gate's output
.param wake_edge = 100n
.param record = 2100.71n   ; twice the 1 us limit from the edge, so that 0.5 mA full scale settles too, then the 100 ns read over
.csparam record = {record}

* ENABLE
* one 100 ps edge through a gate's output resistance
ven EN_source VSS pwl(0 0 {wake_edge - 50p} 0 {wake_edge + 50p} {vddd})
ren EN_source EN 50

* REFERENCE
* The chip switches its reference on with EN, so until the edge a second source returns the
* reference's current to its supply.
ihold IBIAS IBIAS_source pwl(0 {ibias} {wake_edge - 50p} {ibias} {wake_edge + 50p} 0)

* CODE 255
vslot SLOT VSS 255

* CORE, BIAS AND LOADS
xcore OUTP OUTN SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VBP VBC VDDA VSS core
xbias IBIAS EN VBP VBC VDDA VSS bias
xbias_wires VBP VBC IBIAS VSS bias_wires

* MUX OFF, PAD PULLED DOWN
rmuxoff TMUX_OFF VSS {rgate}
rpullon TPAD_ON VDDD {rgate}
xloads OUTP OUTN TPAD TMUX_OFF TMUX_OFF TPAD_ON VSS loads
xloads_wires OUTP OUTN TPAD VSS loads_wires

* OUTPUT LOADS
xcloadp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcloadn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
save v(OUTP) v(OUTN) v(EN) v(VBP) v(VBC) v(xbias.VCN)
tran 1n $&record 0 $&step
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(OUTP) v(OUTN) v(EN) v(VBP) v(VBC) v(xbias.VCN)
.endc
.end
