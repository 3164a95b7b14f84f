* CORE
* Cells 0 to 14 are unary and feed the outputs. Cells 15 to 18 carry bits 0 to 3 into both ladders.
* The row is drawn in this order, left to right, with a dummy cell at each end:
*   8 10 6 12 4 2 0 17 16 14 18 15 13 3 1 5 11 7 9
* Unary cell k sits at the slot whose offsets from the centre, summed over cells 0 to k, stay
* within 5 pitches, so a linear gradient along the row adds little INL. The LSB cells sit at
* the centre with their weighted offsets summing to zero.
.subckt core OUTP OUTN SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VBP VBC VDDA VSS

* UNARY CELLS
xcell0 OUTP OUTN SWP0 SWN0 VBP VBC VDDA unit_cell
xcell1 OUTP OUTN SWP1 SWN1 VBP VBC VDDA unit_cell
xcell2 OUTP OUTN SWP2 SWN2 VBP VBC VDDA unit_cell
xcell3 OUTP OUTN SWP3 SWN3 VBP VBC VDDA unit_cell
xcell4 OUTP OUTN SWP4 SWN4 VBP VBC VDDA unit_cell
xcell5 OUTP OUTN SWP5 SWN5 VBP VBC VDDA unit_cell
xcell6 OUTP OUTN SWP6 SWN6 VBP VBC VDDA unit_cell
xcell7 OUTP OUTN SWP7 SWN7 VBP VBC VDDA unit_cell
xcell8 OUTP OUTN SWP8 SWN8 VBP VBC VDDA unit_cell
xcell9 OUTP OUTN SWP9 SWN9 VBP VBC VDDA unit_cell
xcell10 OUTP OUTN SWP10 SWN10 VBP VBC VDDA unit_cell
xcell11 OUTP OUTN SWP11 SWN11 VBP VBC VDDA unit_cell
xcell12 OUTP OUTN SWP12 SWN12 VBP VBC VDDA unit_cell
xcell13 OUTP OUTN SWP13 SWN13 VBP VBC VDDA unit_cell
xcell14 OUTP OUTN SWP14 SWN14 VBP VBC VDDA unit_cell

* LSB CELLS
xcell15 LP0 LN0 SWP15 SWN15 VBP VBC VDDA unit_cell
xcell16 LP1 LN1 SWP16 SWN16 VBP VBC VDDA unit_cell
xcell17 LP2 LN2 SWP17 SWN17 VBP VBC VDDA unit_cell
xcell18 LP3 LN3 SWP18 SWN18 VBP VBC VDDA unit_cell

* LADDERS
* drawn interleaved as one block so that the N ladder tracks the P ladder
xladderp LP0 LP1 LP2 LP3 OUTP VSS ladder
xladdern LN0 LN1 LN2 LN3 OUTN VSS ladder

* DUMMIES
* a whole cell at each end of the row, every terminal on VDDA
xdummy0 VDDA VDDA VDDA VDDA VDDA VDDA VDDA unit_cell
xdummy1 VDDA VDDA VDDA VDDA VDDA VDDA VDDA unit_cell
* one resistor unit at each end of the ladder block, both ends on VSS
xdummyr0 VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
xdummyr1 VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
.ends core
