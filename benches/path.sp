* ANALOG PATH
* The drivers, core, bias and loads of the top level with its wire loads, and the code path's
* outputs replaced by the inputs D0 to D18. The test mux is held off and the pad pulled down,
* as the code path holds them in normal mode.
.subckt analog_path VDDA VDDD VSS IBIAS CLK EN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 OUTP OUTN TPAD

* SWITCH DRIVERS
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

* CORE, BIAS AND LOADS
xcore OUTP OUTN SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VBP VBC VDDA VSS core
xbias IBIAS EN VBP VBC VDDA VSS bias
xloads OUTP OUTN TPAD TMUX_OFF TMUX_OFF TPAD_ON VSS loads

* MUX OFF, PAD PULLED DOWN
rmuxoff TMUX_OFF VSS 50
rpullon TPAD_ON VDDD 50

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
cwen EN VSS 20f
cwtp TMUX_OFF VSS 20f
cwtl TPAD_ON VSS 10f
.ends analog_path
