bodsegdac unit cell operating point
.include ../circuits/unit_cell.sp
.include wire_loads.sp

.param ibias = 62.75u   ; reference current into the pin

* SUPPLIES
vss VSS 0 0
vdda VDDA VSS {vdd}
vddd VDDD VSS {vddd}

* ENABLE
* held high through a gate's output resistance
ven EN_source VSS {vddd}
ren EN_source EN 50

* BIAS REFERENCE
* ibias into the pin, with 1 Mohm of output resistance
vref IBIAS_source VSS {vdd}
ibias IBIAS_source IBIAS {ibias}
rbias IBIAS_source IBIAS 1meg
xbias IBIAS EN VBP VBC VDDA VSS bias
xbias_wires VBP VBC IBIAS VSS bias_wires

* CELLS AT FULL SCALE
* switch to OUTP on, both outputs held at the full-scale level of 0.39 V. The second cell
* takes its own mismatch draw, so the ratio of the two excludes the shared bias.
xcell OUTP OUTN VSS VDDD VBP VBC VDDA unit_cell
voutp OUTP VSS 0.39
voutn OUTN VSS 0.39
xtwin TWINP TWINN VSS VDDD VBP VBC VDDA unit_cell
vtwinp TWINP VSS 0.39
vtwinn TWINN VSS 0.39

.control
op
let cell_ua = i(voutp) * 1e6
let pair_ratio_pct = (i(voutp) / i(vtwinp) - 1) * 100
let vsg = v(VDDA) - v(VBP)
let vth = @m.xcell.xsource.msky130_fd_pr__pfet_01v8[vth]
let overdrive = vsg - abs(vth)
let vdsat = @m.xcell.xsource.msky130_fd_pr__pfet_01v8[vdsat]
let source_margin_mv = (v(VDDA) - v(xcell.s) - abs(vdsat)) * 1000
let vdsat = @m.xcell.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cascode_margin_mv = (v(xcell.s) - v(xcell.x) - abs(vdsat)) * 1000
let x = v(xcell.x)
echo "cell_ua = $&cell_ua"
echo "pair_ratio_pct = $&pair_ratio_pct"
echo "source_vsg = $&vsg"
echo "source_overdrive = $&overdrive"
echo "source_margin_mv = $&source_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "x_v = $&x"

* OUTPUT RESISTANCE
tf i(voutp) voutp
let rout_mohm = 1e-6 / abs(transfer_function)
echo "rout_mohm = $&rout_mohm"
.endc
.end
