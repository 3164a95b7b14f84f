* OUTPUT LOADS AND TEST MUX
.subckt loads OUTP OUTN TPAD TMUX_P TMUX_N TPAD_PULL VSS

* RL: four ladder units in parallel, 490 ohm, 393 ohm with the ladder's own 1.97 kohm
xrlp0 OUTP VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
xrlp1 OUTP VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
xrlp2 OUTP VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
xrlp3 OUTP VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
xrln0 OUTN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
xrln1 OUTN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
xrln2 OUTN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16
xrln3 OUTN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=16

* TEST MUX
* about 75 ohm on with TPAD at 0 V, well under RL, and 10 fF of drain on each output
xmuxp TPAD TMUX_P OUTP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3
* the N side has its own enable for the second set of test readings
xmuxn TPAD TMUX_N OUTN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3
* pad held at VSS in normal mode, so no charge builds on the mux drains
xpull TPAD TPAD_PULL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

.ends loads
