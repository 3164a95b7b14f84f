* BIAS
* IBIAS sets the cell current through a 1:1 cascoded NMOS mirror. VBP comes from a replica of the
* unit cell, VBC from an lvt diode of W/L 4.4 against the cascode's 32, so the source keeps a VSD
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
* Cascoded, because the replica's sink has VBP on its drain, which follows VDDA. Its cascode gate
* VCN is decoupled to VSS and comes from its own branch, so VCN does not move with VDDA.
xinsink INS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8 ; VDS(sat) 70 mV at slow, -40 C
xincas IBIAS VCN INS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.7 nf=6 ad=17.4 as=23.2 pd=123.48 ps=164.64 ; short, to keep its drain capacitance low
xsinkp SINKP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8 ; as the input sink
xcasp VBP VCN SINKP VSS sky130_fd_pr__nfet_01v8 w=120 l=0.7 nf=6 ad=17.4 as=23.2 pd=123.48 ps=164.64 ; as the input cascode
xsinkc VBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 nf=8 ad=23.2 as=29 pd=164.64 ps=205.8 ; plain, VBC sets no current that matters

* CASCODE GATE
* A quarter of the VBC branch's density into a long diode puts VCN about 0.85 V over VSS at slow,
* -40 C, which leaves the sink and the cascode their margins at 1.62 V.
xvcnsource VCN VBC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.75 l=2 ad=0.508 as=0.508 pd=4.08 ps=4.08 ; 13 uA at 62.75 uA
xvcndiode VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcvcn VCN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* POWER-DOWN
* The pull-down takes the pin current with the mirror's gate near 60 mV. The pull-ups are
* high-threshold, so their leakage into VBP and VBC stays negligible at the fast corner, hot.
* Both are off in normal mode, because their gates are then at VDDA.
xoff IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpullp VBP ENA VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullc VBC ENA VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UNIT CELL REPLICA
* the cell's source, cascode and on switch, drain on VBP
* Each is drawn as single fingers with their own diffusions, each kind the same way round, where
* the cell shares them, because extracted fingers of mixed orientation move ngspice's operating
* points (doc/failures/replica-finger-orientation.md).
xrsource RS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=54 l=1.8 nf=6 ad=15.66 as=15.66 pd=111.48 ps=111.48
xrcascode RX VBC RS VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrswitch VBP VSS RX RX sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* CASCODE BIAS
* W/L 4.4 against the cascode's 32 splits the slow corner's stack between source and cascode, so
* that each keeps at least 90 mV over its VDS(sat) at -40 C and 85 C, and 65 mV at 31.4 uA
xcdiode VBC VBC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98

* DECOUPLING
* top plate on the bias line, bottom plate on VDDA
* VBP follows VDDA, so the cascode's drain capacitance to VSS draws a ripple current through the
* replica. Gate capacitance from VBP to VDDA, five times denser than the MIM, divides it down.
xcbp VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbp2 VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbc VBC VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xgatebp VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=10 nf=2 m=5 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; 16 pF

.ends bias
