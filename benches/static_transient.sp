bodsegdac static linearity through the drivers
.include ../circuits/core.sp
.include ../build/stimulus/static_transient.sp

.param ibias = 62.75u   ; reference current into the pin

* SUPPLIES
vss VSS 0 0
vdda VDDA_source VSS {vdd}
rdda VDDA_source VDDA 0.5
vddd VDDD_source VSS {vddd}
rddd VDDD_source VDDD 0.5

* ENABLE
* held high through a gate's output resistance
ven EN_source VSS {vddd}
ren EN_source EN 50

* BIAS REFERENCE
* ibias into the pin, with 1 Mohm of output resistance
vref IBIAS_source VSS {vdd}
ibias IBIAS_source IBIAS {ibias}
rbias IBIAS_source IBIAS 1meg

* TESTER
* the pad is held at 0 V through the tester's 100 ohm
rtester TPAD TESTER 100
vtester TESTER VSS 0

* OUTPUT LOADS
* 2 pF a side as kit MIM capacitors, so they follow the capacitor corner
xcloadp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcloadn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* CLOCK
vclk CLK_source VSS pulse(0 {vddd} 9.95n 100p 100p 4.9n 10n)
rclk CLK_source CLK 50

* DRIVERS, CORE AND BIAS
xdriver0 D0 CLK SWP0 SWN0 VDDD VSS driver
xdriver1 D1 CLK SWP1 SWN1 VDDD VSS driver
xdriver2 D2 CLK SWP2 SWN2 VDDD VSS driver
xdriver3 D3 CLK SWP3 SWN3 VDDD VSS driver
xdriver4 D4 CLK SWP4 SWN4 VDDD VSS driver
xdriver5 D5 CLK SWP5 SWN5 VDDD VSS driver
xdriver6 D6 CLK SWP6 SWN6 VDDD VSS driver
xdriver7 D7 CLK SWP7 SWN7 VDDD VSS driver
xdriver8 D8 CLK SWP8 SWN8 VDDD VSS driver
xdriver9 D9 CLK SWP9 SWN9 VDDD VSS driver
xdriver10 D10 CLK SWP10 SWN10 VDDD VSS driver
xdriver11 D11 CLK SWP11 SWN11 VDDD VSS driver
xdriver12 D12 CLK SWP12 SWN12 VDDD VSS driver
xdriver13 D13 CLK SWP13 SWN13 VDDD VSS driver
xdriver14 D14 CLK SWP14 SWN14 VDDD VSS driver
xdriver15 D15 CLK SWP15 SWN15 VDDD VSS driver
xdriver16 D16 CLK SWP16 SWN16 VDDD VSS driver
xdriver17 D17 CLK SWP17 SWN17 VDDD VSS driver
xdriver18 D18 CLK SWP18 SWN18 VDDD VSS driver
xcore OUTP OUTN SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VBP VBC VDDA VSS core
xbias IBIAS EN VBP VBC VDDA VSS bias

* WIRE LOADS
* as in the top level
cwclk CLK VSS 45f
cwcell0 D0 VSS 8f
cwcell1 D1 VSS 8f
cwcell2 D2 VSS 8f
cwcell3 D3 VSS 8f
cwcell4 D4 VSS 8f
cwcell5 D5 VSS 8f
cwcell6 D6 VSS 8f
cwcell7 D7 VSS 8f
cwcell8 D8 VSS 8f
cwcell9 D9 VSS 8f
cwcell10 D10 VSS 8f
cwcell11 D11 VSS 8f
cwcell12 D12 VSS 8f
cwcell13 D13 VSS 8f
cwcell14 D14 VSS 8f
cwcell15 D15 VSS 8f
cwcell16 D16 VSS 8f
cwcell17 D17 VSS 8f
cwcell18 D18 VSS 8f
cwsp0 SWP0 VSS 5f
cwsn0 SWN0 VSS 5f
cwsp1 SWP1 VSS 5f
cwsn1 SWN1 VSS 5f
cwsp2 SWP2 VSS 5f
cwsn2 SWN2 VSS 5f
cwsp3 SWP3 VSS 5f
cwsn3 SWN3 VSS 5f
cwsp4 SWP4 VSS 5f
cwsn4 SWN4 VSS 5f
cwsp5 SWP5 VSS 5f
cwsn5 SWN5 VSS 5f
cwsp6 SWP6 VSS 5f
cwsn6 SWN6 VSS 5f
cwsp7 SWP7 VSS 5f
cwsn7 SWN7 VSS 5f
cwsp8 SWP8 VSS 5f
cwsn8 SWN8 VSS 5f
cwsp9 SWP9 VSS 5f
cwsn9 SWN9 VSS 5f
cwsp10 SWP10 VSS 5f
cwsn10 SWN10 VSS 5f
cwsp11 SWP11 VSS 5f
cwsn11 SWN11 VSS 5f
cwsp12 SWP12 VSS 5f
cwsn12 SWN12 VSS 5f
cwsp13 SWP13 VSS 5f
cwsn13 SWN13 VSS 5f
cwsp14 SWP14 VSS 5f
cwsn14 SWN14 VSS 5f
cwsp15 SWP15 VSS 5f
cwsn15 SWN15 VSS 5f
cwsp16 SWP16 VSS 5f
cwsn16 SWN16 VSS 5f
cwsp17 SWP17 VSS 5f
cwsn17 SWN17 VSS 5f
cwsp18 SWP18 VSS 5f
cwsn18 SWN18 VSS 5f

* MUX OFF, PAD PULLED DOWN
rmuxoff TMUX_OFF VSS 50
rpullon TPAD_ON VDDD 50
xloads OUTP OUTN TPAD TMUX_OFF TMUX_OFF TPAD_ON VSS loads

* Output accuracy near 0.01 LSB is enough, so the tolerances are eased for run time.
.options reltol=2e-3 trtol=10

.control
save v(OUTP) v(OUTN) v(CLK)
tran 5n 2.59u
set wr_singlescale
set wr_vecnames
wrdata static_transient.txt v(OUTP) v(OUTN) v(CLK)
.endc
.end
