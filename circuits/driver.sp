.subckt driver D CLK SWP SWN VDDD VSS

* CLOCK BUFFER
xclkb_n clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; sets the CLK pin load, 1.5x for the slave clock
xclkb_p clkb CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 2x for balanced edges
xclki_n clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives two master gates only
xclki_p clki clkb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 2x the nfet

* MASTER LATCH
xmin_pd master_b D min_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, the master settles while CLK is low
xmin_nc min_n clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; closes on the first buffer stage
xmin_pu master_b D min_p VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 2x the nfet
xmin_pc min_p clki VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 2x the nfet
xmfw_n master master_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the SWN side data gates
xmfw_p master master_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; 2x the nfet
xmfb_pd master_b master mfb_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum
xmfb_nc mfb_n clki VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum
xmfb_pu master_b master mfb_p VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum
xmfb_pc mfb_p clkb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum

* SLAVE LATCH
* Cross-coupled OAI21 gates. While CLK is high the shared clocked pull-up and the data device
* raise one latch node at once, and the other falls only through its keeper once the first is
* high. The slave holds through the same devices while CLK is low.
xlatch_pc latch_up clkb VDDD VDDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; shared, only one data device is on
xswp_pd latch_p master_b latch_up VDDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; sets the rise that starts an update
xswp_pk latch_p latch_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, minimum
xswp_nk latch_p latch_n swp_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with swp_nd, sets the crossing
xswp_nd swp_n master_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; with swp_nk, sets the crossing
xswp_nc swp_n clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds latch_p low while CLK is low
xswn_pd latch_n master latch_up VDDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; mirror of the SWP side
xswn_pk latch_n latch_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; mirror of the SWP side
xswn_nk latch_n latch_p swn_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of the SWP side
xswn_nd swn_n master VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of the SWP side
xswn_nc swn_n clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; mirror of the SWP side

* SWITCH GATE BUFFERS
* No clocked or data device touches SWP or SWN, so a clock edge or new data in the master
* reaches the switch gates only through the buffers' own gate-drain capacitance.
xswp_bn SWP latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast fall turns the switch on
xswp_bp SWP latch_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; weak rise keeps the crossing low
xswn_bn SWN latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of the SWP side
xswn_bp SWN latch_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of the SWP side

.ends driver
