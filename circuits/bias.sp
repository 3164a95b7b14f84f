* BIAS
* IBIAS sets the cell current through a 1:1 NMOS mirror. VBP comes from a replica of the unit cell,
* VBC from a cascode replica under three ladder units, so the source keeps I*3R of VSD.
.subckt bias IBIAS VBP VBC VDDA VSS

* NMOS MIRROR
* W/L 40 gives under 0.15 V of VDS(sat), because VBP is only 0.25 V at slow cold
xin IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=7.25 pd=43 ps=54
xsinkp VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=7.25 pd=43 ps=54
xsinkc VBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=7.25 pd=43 ps=54

* UNIT CELL REPLICA
* same devices as the cell, switch on, drain on VBP
xrsource RS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=54 l=1.8 nf=6 ad=7.83 as=10.44 pd=57.5 ps=76.7
xrcascode RX VBC RS VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
xrswitch VBP VSS RX RX sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2

* CASCODE BIAS
* 5.9 kohm from three ladder units gives 0.37 V of source VSD, 0.17 V over VDS(sat) at slow
xrc0 VDDA RC1 VSS sky130_fd_pr__res_high_po w=2.85 l=16
xrc1 RC1 RC2 VSS sky130_fd_pr__res_high_po w=2.85 l=16
xrc2 RC2 RT VSS sky130_fd_pr__res_high_po w=2.85 l=16
* body on VDDA as in the cell's cascode, so both see the same body effect
xcdiode VBC VBC RT VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3

* DECOUPLING
* top plate on the bias line, bottom plate on VDDA
xcbp VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbc VBC VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRE LOADS
* VBP and VBC run along the 19-cell row, about 300 um each
cwbp VBP VSS 40f
cwbc VBC VSS 40f
cwin IBIAS VSS 20f
.ends bias
