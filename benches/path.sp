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
* as in the top level, from wire_loads.sp, with both mux enables on the one held-off line
xwires CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18
+ SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18
+ SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18
+ EN TMUX_OFF TMUX_OFF TPAD_ON VSS top_wires
xbias_wires VBP VBC IBIAS VSS bias_wires
xloads_wires OUTP OUTN TPAD VSS loads_wires
.ends analog_path
