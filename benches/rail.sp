bodsegdac rail resistance
.include ../circuits/unit_cell.sp
.include ../circuits/ladder.sp
.include ../circuits/bias.sp
.include ../circuits/loads.sp
.include wire_loads.sp
.include ../build/stimulus/static.sp

* The core's cells in their drawn slots, on the VDDA strap and the two output rails, which
* a capacitance-only extraction does not see. Strap and rails are fed at both ends, and the
* ladders tap the rails at slot 13. The codes are swept with the estimated resistances and
* again with a small fraction of them, in one run and so on one sample.
.param rstrap = 0.41   ; met5, 20 um wide and 287 um long
.param rrail = 30      ; met3, 0.4 um wide and 260 um long
.param rdrive = 11.2k   ; the first driver's output held high at typical, above the buffered driver's 4.3k high and 0.81k low; no DC flows into a gate
.param rgate = 50
.param ibias = 62.75u   ; reference current into the pin

* SUPPLIES
vss VSS 0 0
vdda VDDA_source VSS {vdd}
rdda VDDA_source VDDA 0.5
vlogic VDDD VSS {vddd}

* ENABLE
* held high through a gate's output resistance
ven EN_source VSS {vddd}
ren EN_source EN 50

* BIAS REFERENCE
vref IBIAS_source VSS {vdd}
ibias IBIAS_source IBIAS {ibias}
rbias IBIAS_source IBIAS 1meg

* SLOT
vslot SLOT VSS 0

* CELLS
* slots 0 and 20 hold the dummies, which draw nothing
xcell0 RAILP7 RAILN7 SWP0 SWN0 VBP VBC STRAP7 unit_cell
xcell1 RAILP15 RAILN15 SWP1 SWN1 VBP VBC STRAP15 unit_cell
xcell2 RAILP6 RAILN6 SWP2 SWN2 VBP VBC STRAP6 unit_cell
xcell3 RAILP14 RAILN14 SWP3 SWN3 VBP VBC STRAP14 unit_cell
xcell4 RAILP5 RAILN5 SWP4 SWN4 VBP VBC STRAP5 unit_cell
xcell5 RAILP16 RAILN16 SWP5 SWN5 VBP VBC STRAP16 unit_cell
xcell6 RAILP3 RAILN3 SWP6 SWN6 VBP VBC STRAP3 unit_cell
xcell7 RAILP18 RAILN18 SWP7 SWN7 VBP VBC STRAP18 unit_cell
xcell8 RAILP1 RAILN1 SWP8 SWN8 VBP VBC STRAP1 unit_cell
xcell9 RAILP19 RAILN19 SWP9 SWN9 VBP VBC STRAP19 unit_cell
xcell10 RAILP2 RAILN2 SWP10 SWN10 VBP VBC STRAP2 unit_cell
xcell11 RAILP17 RAILN17 SWP11 SWN11 VBP VBC STRAP17 unit_cell
xcell12 RAILP4 RAILN4 SWP12 SWN12 VBP VBC STRAP4 unit_cell
xcell13 RAILP13 RAILN13 SWP13 SWN13 VBP VBC STRAP13 unit_cell
xcell14 RAILP10 RAILN10 SWP14 SWN14 VBP VBC STRAP10 unit_cell
xcell15 LP0 LN0 SWP15 SWN15 VBP VBC STRAP12 unit_cell
xcell16 LP1 LN1 SWP16 SWN16 VBP VBC STRAP9 unit_cell
xcell17 LP2 LN2 SWP17 SWN17 VBP VBC STRAP8 unit_cell
xcell18 LP3 LN3 SWP18 SWN18 VBP VBC STRAP11 unit_cell
xladderp LP0 LP1 LP2 LP3 RAILP13 VSS ladder
xladdern LN0 LN1 LN2 LN3 RAILN13 VSS ladder

* VDDA STRAP
vstrapleft VDDA STRAP0 0
vstrapright VDDA STRAP20 0
rstrap0 STRAP0 STRAP1 {rstrap / 20}
rstrap1 STRAP1 STRAP2 {rstrap / 20}
rstrap2 STRAP2 STRAP3 {rstrap / 20}
rstrap3 STRAP3 STRAP4 {rstrap / 20}
rstrap4 STRAP4 STRAP5 {rstrap / 20}
rstrap5 STRAP5 STRAP6 {rstrap / 20}
rstrap6 STRAP6 STRAP7 {rstrap / 20}
rstrap7 STRAP7 STRAP8 {rstrap / 20}
rstrap8 STRAP8 STRAP9 {rstrap / 20}
rstrap9 STRAP9 STRAP10 {rstrap / 20}
rstrap10 STRAP10 STRAP11 {rstrap / 20}
rstrap11 STRAP11 STRAP12 {rstrap / 20}
rstrap12 STRAP12 STRAP13 {rstrap / 20}
rstrap13 STRAP13 STRAP14 {rstrap / 20}
rstrap14 STRAP14 STRAP15 {rstrap / 20}
rstrap15 STRAP15 STRAP16 {rstrap / 20}
rstrap16 STRAP16 STRAP17 {rstrap / 20}
rstrap17 STRAP17 STRAP18 {rstrap / 20}
rstrap18 STRAP18 STRAP19 {rstrap / 20}
rstrap19 STRAP19 STRAP20 {rstrap / 20}

* OUTPUT RAILS
vrailpleft OUTP RAILP0 0
vrailpright OUTP RAILP20 0
rrailp0 RAILP0 RAILP1 {rrail / 20}
rrailp1 RAILP1 RAILP2 {rrail / 20}
rrailp2 RAILP2 RAILP3 {rrail / 20}
rrailp3 RAILP3 RAILP4 {rrail / 20}
rrailp4 RAILP4 RAILP5 {rrail / 20}
rrailp5 RAILP5 RAILP6 {rrail / 20}
rrailp6 RAILP6 RAILP7 {rrail / 20}
rrailp7 RAILP7 RAILP8 {rrail / 20}
rrailp8 RAILP8 RAILP9 {rrail / 20}
rrailp9 RAILP9 RAILP10 {rrail / 20}
rrailp10 RAILP10 RAILP11 {rrail / 20}
rrailp11 RAILP11 RAILP12 {rrail / 20}
rrailp12 RAILP12 RAILP13 {rrail / 20}
rrailp13 RAILP13 RAILP14 {rrail / 20}
rrailp14 RAILP14 RAILP15 {rrail / 20}
rrailp15 RAILP15 RAILP16 {rrail / 20}
rrailp16 RAILP16 RAILP17 {rrail / 20}
rrailp17 RAILP17 RAILP18 {rrail / 20}
rrailp18 RAILP18 RAILP19 {rrail / 20}
rrailp19 RAILP19 RAILP20 {rrail / 20}
vrailnleft OUTN RAILN0 0
vrailnright OUTN RAILN20 0
rrailn0 RAILN0 RAILN1 {rrail / 20}
rrailn1 RAILN1 RAILN2 {rrail / 20}
rrailn2 RAILN2 RAILN3 {rrail / 20}
rrailn3 RAILN3 RAILN4 {rrail / 20}
rrailn4 RAILN4 RAILN5 {rrail / 20}
rrailn5 RAILN5 RAILN6 {rrail / 20}
rrailn6 RAILN6 RAILN7 {rrail / 20}
rrailn7 RAILN7 RAILN8 {rrail / 20}
rrailn8 RAILN8 RAILN9 {rrail / 20}
rrailn9 RAILN9 RAILN10 {rrail / 20}
rrailn10 RAILN10 RAILN11 {rrail / 20}
rrailn11 RAILN11 RAILN12 {rrail / 20}
rrailn12 RAILN12 RAILN13 {rrail / 20}
rrailn13 RAILN13 RAILN14 {rrail / 20}
rrailn14 RAILN14 RAILN15 {rrail / 20}
rrailn15 RAILN15 RAILN16 {rrail / 20}
rrailn16 RAILN16 RAILN17 {rrail / 20}
rrailn17 RAILN17 RAILN18 {rrail / 20}
rrailn18 RAILN18 RAILN19 {rrail / 20}
rrailn19 RAILN19 RAILN20 {rrail / 20}

* BIAS AND LOADS
xbias IBIAS EN VBP VBC VDDA VSS bias
xbias_wires VBP VBC IBIAS VSS bias_wires
rtester TPAD VSS 100
rmuxoff TMUX_OFF VSS {rgate}
rpullon TPAD_ON VDDD {rgate}
xloads OUTP OUTN TPAD TMUX_OFF TMUX_OFF TPAD_ON VSS loads
xloads_wires OUTP OUTN TPAD VSS loads_wires

.control
save v(SLOT) v(OUTP) v(OUTN) v(STRAP10) v(STRAP0)
source benches/sweep_mode.cmd
dc vslot 0 255 0.5
let drop_mv = (v(STRAP0)[510] - v(STRAP10)[510]) * 1000
echo "strap_drop_mv = $&drop_mv"
set wr_singlescale
set wr_vecnames
wrdata rail.txt v(OUTP) v(OUTN)
* Smaller values than these stalled the operating point.
alterparam rstrap = 0.01
alterparam rrail = 0.1
source benches/read_mode.cmd
reset
source benches/sweep_mode.cmd
dc vslot 0 255 0.5
wrdata plain.txt v(OUTP) v(OUTN)
.endc
.end
