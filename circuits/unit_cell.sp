* UNIT CELL
.subckt unit_cell OUTP OUTN SWP SWN VBP VBC VDDA

* current source: six fingers of 9 um, 97 um2 for matching
xsource S VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=54 l=1.8 nf=6 ad=7.83 as=10.44 pd=57.5 ps=76.7
* lvt cascode: pfet_01v8 here would need VBC below VSS at slow cold
xcascode X VBC S VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
* switch pair in its own n-well tied to X, W 8 um keeps X near 0.83 V at slow cold
xswitchp OUTP SWP X X sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2
xswitchn OUTN SWN X X sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2
.ends unit_cell
