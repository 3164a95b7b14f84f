bodsegdac full scale against VDDA
.include ../circuits/core.sp
.include ../circuits/bias.sp
.include ../circuits/loads.sp
.include fixture.sp
.include ../build/stimulus/static.sp

* Switch gates sit at their drivers' static levels, as in the static bench. VDDA is swept over its
* whole range at codes 0 and 255, with IBIAS held by the reference.
.param rdrive = 11.2k   ; the first driver's output held high at typical, above the buffered driver's 4.3k high and 0.81k low; no DC flows into a gate
.param rgate = 50       ; a logic gate's output

* ENABLE
ven EN_source VSS {vddd}
ren EN_source EN 50

* SLOT
vslot SLOT VSS 0

* CORE, BIAS AND LOADS
xcore OUTP OUTN SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VBP VBC VDDA VSS core
xbias IBIAS EN VBP VBC VDDA VSS bias
xbias_wires VBP VBC IBIAS VSS bias_wires

* MUX OFF, PAD PULLED DOWN
rmuxoff TMUX_OFF VSS {rgate}
rpullon TPAD_ON VDDD {rgate}
xloads OUTP OUTN TPAD TMUX_OFF TMUX_OFF TPAD_ON VSS loads
xloads_wires OUTP OUTN TPAD VSS loads_wires

.control
set wr_singlescale
set wr_vecnames

* FULL SCALE OVER THE SUPPLY RANGE
source benches/sweep_mode.cmd
dc vdda 1.62 1.98 0.02 vslot 0 255 255
wrdata supply.txt v(VDDA_source) v(OUTP) v(OUTN)

* RIPPLE AT 10 MHZ, CODE 255
alter vslot dc = 255
alter vdda acmag = 1
ac lin 1 10meg 10meg
let gain_real = real(v(OUTP) - v(OUTN))
let gain_imag = imag(v(OUTP) - v(OUTN))
wrdata supply_ac.txt gain_real gain_imag
.endc
.end
