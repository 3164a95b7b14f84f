bodsegdac headroom at full scale
.include ../circuits/core.sp
.include ../circuits/bias.sp
.include ../circuits/loads.sp
.include fixture.sp
.include ../build/stimulus/static.sp

* Switch gates sit at their drivers' static levels, as in the static bench.
.param rdrive = 11.2k   ; the first driver's output held high at typical, above the buffered driver's 4.3k high and 0.81k low; no DC flows into a gate
.param rgate = 50       ; a logic gate's output


* CORE CURRENT
vcells VDDA VDDA_CORE 0

* ENABLE
* held high through a gate's output resistance
ven EN_source VSS {vddd}
ren EN_source EN 50

* SLOT
vslot SLOT VSS 0

* CORE, BIAS AND LOADS
xcore OUTP OUTN SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VBP VBC VDDA_CORE VSS core
xbias IBIAS EN VBP VBC VDDA VSS bias
xbias_wires VBP VBC IBIAS VSS bias_wires

* MUX OFF, PAD PULLED DOWN
* the logic's outputs at their static levels
rmuxoff TMUX_OFF VSS {rgate}
rpullon TPAD_ON VDDD {rgate}
xloads OUTP OUTN TPAD TMUX_OFF TMUX_OFF TPAD_ON VSS loads
xloads_wires OUTP OUTN TPAD VSS loads_wires

* REPLICA PROBES
* The extracted bias has one device a finger, so none keeps its schematic name. A schematic copy
* of the replica, the VBC diode and the mirror's sink and cascode, on their own supply and on
* nodes copied from the bias, gives their saturation voltages and currents without loading it.
eprobe_vdda PROBE_VDDA VSS VDDA VSS 1
eprobe_vbp PROBE_VBP VSS VBP VSS 1
eprobe_vbc PROBE_VBC VSS VBC VSS 1
eprobe_gate PROBE_GATE VSS IBIAS VSS 1
eprobe_vcn PROBE_VCN VSS xbias.VCN VSS 1
eprobe_sinkp PROBE_SINKP VSS xbias.SINKP VSS 1
xprobe_source PROBE_S VBP PROBE_VDDA PROBE_VDDA sky130_fd_pr__pfet_01v8 w=54 l=1.8 nf=6 ad=7.83 as=10.44 pd=57.5 ps=76.7
xprobe_cascode PROBE_X VBC PROBE_S PROBE_VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
xprobe_switch PROBE_VBP VSS PROBE_X PROBE_X sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xprobe_sink PROBE_SINKP PROBE_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8
xprobe_mirror_cascode PROBE_VBP PROBE_VCN PROBE_SINKP VSS sky130_fd_pr__nfet_01v8 w=120 l=0.7 nf=6 ad=17.4 as=23.2 pd=123.48 ps=164.64
xprobe_diode PROBE_VBC VBC PROBE_VDDA PROBE_VDDA sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98

.control
* Codes 254 and 255, so that the sweep has two points.
source benches/sweep_mode.cmd
dc vslot 254 255 1
set wr_singlescale
set wr_vecnames

* The core's devices are renumbered once it is extracted, so the saturation voltages come
* from the replica probes, which have the cell's devices at the cell's current.
let cells_ma = i(vcells) * 1000
let source_vdsat = @m.xprobe_source.msky130_fd_pr__pfet_01v8[vdsat]
let cascode_vdsat = @m.xprobe_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* The sink and cascode under the replica, and the bias branches on VDDA
let sink_vdsat = @m.xprobe_sink.msky130_fd_pr__nfet_01v8[vdsat]
let mirror_cascode_vdsat = @m.xprobe_mirror_cascode.msky130_fd_pr__nfet_01v8[vdsat]
let replica_ua = @m.xprobe_source.msky130_fd_pr__pfet_01v8[id] * 1e6
let vbc_branch_ua = @m.xprobe_diode.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
wrdata mirror.txt v(VDDA) v(VBP) v(xbias.SINKP) v(xbias.VCN) sink_vdsat mirror_cascode_vdsat replica_ua vbc_branch_ua
wrdata headroom.txt v(VDDA_CORE) v(OUTP) cells_ma source_vdsat cascode_vdsat v(xcore.xcell0.s) v(xcore.xcell1.s) v(xcore.xcell2.s) v(xcore.xcell3.s) v(xcore.xcell4.s) v(xcore.xcell5.s) v(xcore.xcell6.s) v(xcore.xcell7.s) v(xcore.xcell8.s) v(xcore.xcell9.s) v(xcore.xcell10.s) v(xcore.xcell11.s) v(xcore.xcell12.s) v(xcore.xcell13.s) v(xcore.xcell14.s) v(xcore.xcell15.s) v(xcore.xcell16.s) v(xcore.xcell17.s) v(xcore.xcell18.s) v(xcore.xcell0.x) v(xcore.xcell1.x) v(xcore.xcell2.x) v(xcore.xcell3.x) v(xcore.xcell4.x) v(xcore.xcell5.x) v(xcore.xcell6.x) v(xcore.xcell7.x) v(xcore.xcell8.x) v(xcore.xcell9.x) v(xcore.xcell10.x) v(xcore.xcell11.x) v(xcore.xcell12.x) v(xcore.xcell13.x) v(xcore.xcell14.x) v(xcore.xcell15.x) v(xcore.xcell16.x) v(xcore.xcell17.x) v(xcore.xcell18.x)
.endc
.end
