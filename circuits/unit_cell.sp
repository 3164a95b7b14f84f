* UNIT CELL
.subckt unit_cell OUTP OUTN SWP SWN VBP VBC VDDA

* current source: six fingers of 9 um, 97 um2 for matching
xsource S VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=54 l=1.8 nf=6 ad=7.83 as=10.44 pd=57.5 ps=76.7
* lvt cascode: pfet_01v8 here would need VBC below VSS at slow cold
xcascode X VBC S VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
* switch pair in its own n-well tied to X, drain on the shared middle diffusion
* W 4 um holds X 0.30 V over the full-scale output at ff, 85 C, high R, where W 8 um left 0.17 V,
* the on switch deep in triode and its channel on the output
xswitchp OUTP SWP X X sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xswitchn OUTN SWN X X sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends unit_cell
