* ESTIMATED WIRE LOADS
* The wires between the blocks, as estimated before the macro is drawn. The benches of the
* models configuration read this file, through fixture.sp or their own include; no schematic
* under LVS does, because LVS refuses ideal elements. The macro's extraction holds the real wires.

* BIAS
* The rails along the row are in the core's extraction. What is left is the join from the bias at
* the row's end, and IBIAS from its pin.
.subckt bias_wires VBP VBC IBIAS VSS
cwbp VBP VSS 5f
cwbc VBC VSS 5f
cwin IBIAS VSS 20f
.ends bias_wires

* LOADS
* The loads' own straps are in their extraction. What is left is the top level's join from the
* core's rails to the loads and the pins, about 20 um of met3 a side, and TPAD's route to its pad.
.subckt loads_wires OUTP OUTN TPAD VSS
cwp OUTP VSS 3f
cwn OUTN VSS 3f
cwt TPAD VSS 25f
.ends loads_wires

* TOP LEVEL
.subckt top_wires CLK CELL0 CELL1 CELL2 CELL3 CELL4 CELL5 CELL6 CELL7 CELL8 CELL9 CELL10 CELL11 CELL12 CELL13 CELL14 CELL15 CELL16 CELL17 CELL18
+ SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18
+ SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18
+ EN TMUX_P TMUX_N TPAD_PULL VSS
* CLK spine past the register and the 19 drivers, about 350 um
cwclk CLK VSS 45f
* logic to driver, about 60 um each
cwcell0 CELL0 VSS 8f
cwcell1 CELL1 VSS 8f
cwcell2 CELL2 VSS 8f
cwcell3 CELL3 VSS 8f
cwcell4 CELL4 VSS 8f
cwcell5 CELL5 VSS 8f
cwcell6 CELL6 VSS 8f
cwcell7 CELL7 VSS 8f
cwcell8 CELL8 VSS 8f
cwcell9 CELL9 VSS 8f
cwcell10 CELL10 VSS 8f
cwcell11 CELL11 VSS 8f
cwcell12 CELL12 VSS 8f
cwcell13 CELL13 VSS 8f
cwcell14 CELL14 VSS 8f
cwcell15 CELL15 VSS 8f
cwcell16 CELL16 VSS 8f
cwcell17 CELL17 VSS 8f
cwcell18 CELL18 VSS 8f
* driver to switch gate, about 40 um of metal 1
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
* enable from its pin to the logic and the bias, about 150 um
cwen EN VSS 20f
* test mux enables
cwtp TMUX_P VSS 10f
cwtn TMUX_N VSS 10f
cwtl TPAD_PULL VSS 10f
.ends top_wires
