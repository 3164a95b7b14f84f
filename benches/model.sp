bodsegdac model parameters and static sweep

* Instances keep the static bench's order, so a sample draws the same mismatch in both decks.
.param rdrive = 11.2k   ; the first driver's output held high at typical, above the buffered driver's 4.3k high and 0.81k low;
*                         no DC flows into a gate, and at 4.3k the mid-scale own capacitance at fast_high_rc is 0.21 fF lower
*                         (189.16 against 188.95 fF, design run on a patched copy of commit 31737c9)
.param rgate = 50       ; a logic gate's output
.param rhold = 1e12     ; output fixture, open for the code sweep
.param vhold = 0

* SUPPLIES
vss VSS 0 0
vdda VDDA_source VSS {vdd}
rdda VDDA_source VDDA 0.5

* ENABLE
* held high through a gate's output resistance
ven EN_source VSS {vddd}
ren EN_source EN 50

* BIAS REFERENCE
vref IBIAS_source VSS {vdd}
ibias IBIAS_source IBIAS {ibias}
rbias IBIAS_source IBIAS 1meg

* TESTER
rtester TPAD TESTER 100
vtester TESTER VSS 0

* SLOT
vslot SLOT VSS 0

* CORE, BIAS AND LOADS
xcore OUTP OUTN SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VBP VBC VDDA VSS core
xbias IBIAS EN VBP VBC VDDA VSS bias
xbias_wires VBP VBC IBIAS VSS bias_wires

* MUX OFF, PAD PULLED DOWN
vlogic VDDD VSS {vddd}
rmuxoff TMUX_OFF VSS {rgate}
rpullon TPAD_ON VDDD {rgate}
xloads LOADP LOADN TPAD TMUX_OFF TMUX_OFF TPAD_ON VSS loads
xloads_wires OUTP OUTN TPAD VSS loads_wires

* LOAD CURRENT
* RL's current, with the mux off, because the drawn loads keep no resistor's name
vloadp OUTP LOADP 0
vloadn OUTN LOADN 0

* OUTPUT FIXTURE
* Holds both outputs near vhold once rhold is made small. Each source's current, with the share that
* the output's own load takes at the output's level, is then the current of the cells steered to
* its side. rhold is 1 ohm, which leaves each output within 1.1 mV of vhold: with 1 mohm a few DC
* sweep points in a hundred ended on a wrong solution, up to 6% off in current, after stepping gmin
* (doc/failures/replica-finger-orientation.md).
rholdp OUTP HOLDP {rhold}
vholdp HOLDP VSS {vhold}
rholdn OUTN HOLDN {rhold}
vholdn HOLDN VSS {vhold}

* LOADS AND AC PROBES
xcloadp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcloadn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
iprobep VSS OUTP dc 0 ac 0
iproben VSS OUTN dc 0 ac 0

* REFERENCE MIM
* A lone load capacitor, driven in every AC run, so that its admittance can be subtracted from each
* output's. The shunt only gives the node a DC level.
xcref REF VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
rref REF VSS 1g
iprober VSS REF dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* CODE SWEEP
source benches/sweep_mode.cmd
dc vslot 0 255 0.5
wrdata model_codes.txt v(OUTP) v(OUTN)

* CELLS WITH THE OUTPUTS HELD AT 0 V
alterparam rhold = 1
source benches/read_mode.cmd
reset
source benches/sweep_mode.cmd
dc vslot 256 295 0.5
wrdata model_held_low.txt i(vholdp) i(vholdn) v(OUTP) v(OUTN)

* CELLS, LADDERS AND LOADS WITH THE OUTPUTS HELD AT 0.4 V
* The ladder node voltages with no cell on that side give the weights by reciprocity.
alterparam vhold = 0.4
source benches/read_mode.cmd
reset
source benches/sweep_mode.cmd
save i(vholdp) i(vholdn) v(OUTP) v(OUTN) v(xcore.lp0) v(xcore.lp1) v(xcore.lp2) v(xcore.lp3) v(xcore.ln0) v(xcore.ln1) v(xcore.ln2) v(xcore.ln3) i(vloadp) i(vloadn)
dc vslot 256 295 0.5
let load_p = i(vloadp)
let load_n = i(vloadn)
wrdata model_held_high.txt i(vholdp) i(vholdn) v(OUTP) v(OUTN) v(xcore.lp0) v(xcore.lp1) v(xcore.lp2) v(xcore.lp3) v(xcore.ln0) v(xcore.ln1) v(xcore.ln2) v(xcore.ln3) load_p load_n

* OUTPUT POLE
* 1 A into each output in turn, fixture open, at codes that take each output from 0 V to full scale.
* The operating point before each pair of AC runs gives the levels.
alterparam rhold = 1e12
alterparam vhold = 0
source benches/read_mode.cmd
reset
foreach code 0 64 128 192 255
  alter vslot dc = $code
  op
  set held = $curplot
  alter iproben acmag = 0
  alter iprobep acmag = 1
  ac lin 4 25meg 100meg
  let conductance = real(1 / v(OUTP))
  let susceptance = imag(1 / v(OUTP))
  let reference = imag(1 / v(REF))
  let level = real(frequency) * 0 + {$held}.v(OUTP)
  wrdata model_pole_p{$code}.txt conductance susceptance reference level
  alter iprobep acmag = 0
  alter iproben acmag = 1
  ac lin 4 25meg 100meg
  let conductance = real(1 / v(OUTN))
  let susceptance = imag(1 / v(OUTN))
  let reference = imag(1 / v(REF))
  let level = real(frequency) * 0 + {$held}.v(OUTN)
  wrdata model_pole_n{$code}.txt conductance susceptance reference level
end
.endc
.end
