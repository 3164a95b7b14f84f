bodsegdac VDDA rail drop
.include ../circuits/unit_cell.sp
.include ../circuits/ladder.sp
.include ../circuits/bias.sp
.include ../circuits/loads.sp
.include ../build/stimulus/static.sp

* The core's cells, each on its own tap of the VDDA strap, in the drawn order. The strap is
* fed at both ends, and a capacitance-only extraction does not see it, so this design bench
* holds its estimated resistance and sweeps the codes with it and without it in one run.
.param rstrap = 0.5
.param rsegment = {rstrap / 20}
.param rdrive = 11.2k
.param rgate = 50

* SUPPLIES
vss VSS 0 0
vdda VDDA_source VSS {vdd}
rdda VDDA_source VDDA 0.5
vlogic VDDD VSS {vddd}

* BIAS REFERENCE
vref IBIAS_source VSS {vdd}
ibias IBIAS_source IBIAS 62.75u
rbias IBIAS_source IBIAS 1meg

* SLOT
vslot SLOT VSS 0

* CELLS ON THE STRAP
* slot 0 and slot 20 hold the dummies and the feeds
xcell0 OUTP OUTN SWP0 SWN0 VBP VBC RAIL7 unit_cell
xcell1 OUTP OUTN SWP1 SWN1 VBP VBC RAIL15 unit_cell
xcell2 OUTP OUTN SWP2 SWN2 VBP VBC RAIL6 unit_cell
xcell3 OUTP OUTN SWP3 SWN3 VBP VBC RAIL14 unit_cell
xcell4 OUTP OUTN SWP4 SWN4 VBP VBC RAIL5 unit_cell
xcell5 OUTP OUTN SWP5 SWN5 VBP VBC RAIL16 unit_cell
xcell6 OUTP OUTN SWP6 SWN6 VBP VBC RAIL3 unit_cell
xcell7 OUTP OUTN SWP7 SWN7 VBP VBC RAIL18 unit_cell
xcell8 OUTP OUTN SWP8 SWN8 VBP VBC RAIL1 unit_cell
xcell9 OUTP OUTN SWP9 SWN9 VBP VBC RAIL19 unit_cell
xcell10 OUTP OUTN SWP10 SWN10 VBP VBC RAIL2 unit_cell
xcell11 OUTP OUTN SWP11 SWN11 VBP VBC RAIL17 unit_cell
xcell12 OUTP OUTN SWP12 SWN12 VBP VBC RAIL4 unit_cell
xcell13 OUTP OUTN SWP13 SWN13 VBP VBC RAIL13 unit_cell
xcell14 OUTP OUTN SWP14 SWN14 VBP VBC RAIL10 unit_cell
xcell15 LP0 LN0 SWP15 SWN15 VBP VBC RAIL12 unit_cell
xcell16 LP1 LN1 SWP16 SWN16 VBP VBC RAIL9 unit_cell
xcell17 LP2 LN2 SWP17 SWN17 VBP VBC RAIL8 unit_cell
xcell18 LP3 LN3 SWP18 SWN18 VBP VBC RAIL11 unit_cell
xladderp LP0 LP1 LP2 LP3 OUTP VSS ladder
xladdern LN0 LN1 LN2 LN3 OUTN VSS ladder

* STRAP
vfeedleft VDDA RAIL0 0
vfeedright VDDA RAIL20 0
rrail0 RAIL0 RAIL1 {rsegment}
rrail1 RAIL1 RAIL2 {rsegment}
rrail2 RAIL2 RAIL3 {rsegment}
rrail3 RAIL3 RAIL4 {rsegment}
rrail4 RAIL4 RAIL5 {rsegment}
rrail5 RAIL5 RAIL6 {rsegment}
rrail6 RAIL6 RAIL7 {rsegment}
rrail7 RAIL7 RAIL8 {rsegment}
rrail8 RAIL8 RAIL9 {rsegment}
rrail9 RAIL9 RAIL10 {rsegment}
rrail10 RAIL10 RAIL11 {rsegment}
rrail11 RAIL11 RAIL12 {rsegment}
rrail12 RAIL12 RAIL13 {rsegment}
rrail13 RAIL13 RAIL14 {rsegment}
rrail14 RAIL14 RAIL15 {rsegment}
rrail15 RAIL15 RAIL16 {rsegment}
rrail16 RAIL16 RAIL17 {rsegment}
rrail17 RAIL17 RAIL18 {rsegment}
rrail18 RAIL18 RAIL19 {rsegment}
rrail19 RAIL19 RAIL20 {rsegment}

* BIAS AND LOADS
xbias IBIAS VBP VBC VDDA VSS bias
rtester TPAD VSS 100
rmuxoff TMUX_OFF VSS {rgate}
rpullon TPAD_ON VDDD {rgate}
xloads OUTP OUTN TPAD TMUX_OFF TMUX_OFF TPAD_ON VSS loads

.control
save v(SLOT) v(OUTP) v(OUTN) v(RAIL10) v(RAIL0)
dc vslot 0 255 1
let drop_mv = (v(RAIL0)[255] - v(RAIL10)[255]) * 1000
echo "drop_mv = $&drop_mv"
set wr_singlescale
set wr_vecnames
wrdata rail.txt v(OUTP) v(OUTN)
alterparam rstrap = 1e-6
reset
dc vslot 0 255 1
wrdata plain.txt v(OUTP) v(OUTN)
.endc
.end
