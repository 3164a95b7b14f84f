* BIAS
* IBIAS sets the cell current through a 1:1 NMOS mirror. VBP comes from a replica
* of the unit cell, VBC from an lvt diode a ninth of the cascode's width, so the source keeps a VSD
* that scales with its own VDS(sat). EN low pulls the mirror off and both bias lines to VDDA.
.subckt bias IBIAS EN VBP VBC VDDA VSS

* ENABLE ON VDDA
* EN comes from the VDDD domain, which may sit 0.36 V under VDDA, so the first pfet can be just
* under threshold while EN is high. Long channels keep that current small, and EN is a mode pin
* with no timing to meet.
xinv1n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv1p ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv2n ENA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv2p ENA ENB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NMOS MIRROR
* L 2 takes a quarter off the drift of full scale with VDDA against L 1, because the sink's drain
* is VBP and follows VDDA. A cascoded sink holds the drift under 1 LSB but stalls ngspice's DC
* sweeps (doc/failures/bias-cascode-dc-sweeps.md).
xin IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=43 ps=54
xsinkp VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=43 ps=54
xsinkc VBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=43 ps=54

* POWER-DOWN
* The pull-down takes the pin current with the mirror's gate near 60 mV. The pull-ups are
* high-threshold, so their leakage into VBP and VBC stays negligible at the fast corner, hot.
* Both are off in normal mode, because their gates are then at VDDA.
xoff IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpullp VBP ENA VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullc VBC ENA VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UNIT CELL REPLICA
* the cell's source and cascode, switch on, drain on VBP
* The switch only sets RX, which the cascode holds away from the source, so it keeps the cell's
* earlier 8 um. At 4 um ngspice's hsa mode stepped gmin at nearly every code of a DC sweep at
* 31.4 uA, 2 to 5 minutes a run, while full scale moves by 0.04% between the two.
* The source, the cascode and the switch are drawn as single fingers with their own diffusions,
* each kind the same way round, where the cell shares them: extracted fingers of mixed
* orientation made ngspice step gmin at up to every point of a DC sweep
* (doc/failures/replica-finger-orientation.md).
xrsource RS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=54 l=1.8 nf=6 ad=15.66 as=15.66 pd=111.48 ps=111.48
xrcascode RX VBC RS VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrswitch VBP VSS RX RX sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* CASCODE BIAS
* W/L 4.4 against the cascode's 32 splits the slow corner's stack between source and cascode, so
* that each keeps at least 90 mV over its VDS(sat) at -40 C and 85 C, and 65 mV at 31.4 uA
xcdiode VBC VBC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98

* DECOUPLING
* top plate on the bias line, bottom plate on VDDA. VBP has two: with one, the extracted bias gave
* 61.9 mV/V of 10 MHz ripple gain at the slow corner, with two as drawn 57.5 mV/V (CI run of
* commit 71b058c, doc/failures/bias-ripple-extracted.md)
xcbp VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp2 VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbc VBC VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias
