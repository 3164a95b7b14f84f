* BODSEGDAC
.subckt bodsegdac VDDA VDDD VSS IBIAS CLK RST_N EN DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 TEST OUTP OUTN TPAD

* CODE PATH
xlogic VDDD VSS CLK RST_N EN DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 TEST CELL0 CELL1 CELL2 CELL3 CELL4 CELL5 CELL6 CELL7 CELL8 CELL9 CELL10 CELL11 CELL12 CELL13 CELL14 CELL15 CELL16 CELL17 CELL18 TMUX_P TMUX_N TPAD_PULL bodsegdac_logic

* SWITCH DRIVERS
xdriver0 CELL0 CLK SWP0 SWN0 VDDD VSS driver
xdriver1 CELL1 CLK SWP1 SWN1 VDDD VSS driver
xdriver2 CELL2 CLK SWP2 SWN2 VDDD VSS driver
xdriver3 CELL3 CLK SWP3 SWN3 VDDD VSS driver
xdriver4 CELL4 CLK SWP4 SWN4 VDDD VSS driver
xdriver5 CELL5 CLK SWP5 SWN5 VDDD VSS driver
xdriver6 CELL6 CLK SWP6 SWN6 VDDD VSS driver
xdriver7 CELL7 CLK SWP7 SWN7 VDDD VSS driver
xdriver8 CELL8 CLK SWP8 SWN8 VDDD VSS driver
xdriver9 CELL9 CLK SWP9 SWN9 VDDD VSS driver
xdriver10 CELL10 CLK SWP10 SWN10 VDDD VSS driver
xdriver11 CELL11 CLK SWP11 SWN11 VDDD VSS driver
xdriver12 CELL12 CLK SWP12 SWN12 VDDD VSS driver
xdriver13 CELL13 CLK SWP13 SWN13 VDDD VSS driver
xdriver14 CELL14 CLK SWP14 SWN14 VDDD VSS driver
xdriver15 CELL15 CLK SWP15 SWN15 VDDD VSS driver
xdriver16 CELL16 CLK SWP16 SWN16 VDDD VSS driver
xdriver17 CELL17 CLK SWP17 SWN17 VDDD VSS driver
xdriver18 CELL18 CLK SWP18 SWN18 VDDD VSS driver

* CORE, BIAS AND LOADS
xcore OUTP OUTN SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VBP VBC VDDA VSS core
xbias IBIAS EN VBP VBC VDDA VSS bias
xloads OUTP OUTN TPAD TMUX_P TMUX_N TPAD_PULL VSS loads

* WIRE LOADS
* Estimated, in benches/wire_loads.sp, which the benches read and LVS does not.
xwires CLK CELL0 CELL1 CELL2 CELL3 CELL4 CELL5 CELL6 CELL7 CELL8 CELL9 CELL10 CELL11 CELL12 CELL13 CELL14 CELL15 CELL16 CELL17 CELL18
+ SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18
+ SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18
+ EN TMUX_P TMUX_N TPAD_PULL VSS top_wires
xbias_wires VBP VBC IBIAS VSS bias_wires
xloads_wires OUTP OUTN TPAD VSS loads_wires
.ends bodsegdac
