bodsegdac sleep current
.include ../circuits/core.sp
.include ../circuits/bodsegdac.sp
.include fixture.sp

* EN is held low from the start, so the operating point already puts the analog path in its sleep
* state. If EN fell during the run, VBP would lift each cell's source node 0.16 V over VDDA through
* the source's gate, and the node would leak back through the cascode so slowly that VDDA still drew
* nearly twice its settled current 20 us later (doc/failures/sleep-charging-tail.md). The register is
* still reset and three clock edges load the drivers with code 0, because an operating point leaves
* the latches undefined. CLK then stops low. The reference is left on, which is the harder case for
* the mirror's pull-down. Supply currents are read over the second half of the record, whose two
* halves must agree within 10%.
.param record = 500.71n   ; at the fast corner VDDA still falls by a quarter from 60 ns to 120 ns
.csparam record = {record}

* ENABLE
ven EN_source VSS 0
ren EN_source EN 50

* OUTPUT LOADS
xcloadp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcloadn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* RESET, CLOCK AND DATA
vrst RST_N_source VSS pwl(0 0 14.95n 0 15.05n {vddd})
rrst RST_N_source RST_N 50
vclk CLK_source VSS pwl(0 0 19.95n 0 20.05n {vddd} 24.95n {vddd} 25.05n 0 29.95n 0 30.05n {vddd} 34.95n {vddd} 35.05n 0 39.95n 0 40.05n {vddd} 44.95n {vddd} 45.05n 0)
rclk CLK_source CLK 50
vdata DATA_source VSS 0
rdata DATA_source DATA 50

* DAC
xdut VDDA VDDD VSS IBIAS CLK RST_N EN DATA DATA DATA DATA DATA DATA DATA DATA DATA OUTP OUTN TPAD bodsegdac

* DRIVERS AT CODE 0
* The operating point starts each driver's slave latch at the state that code 0 loads. A latch left
* halfway holds both switches partly on and its X node at 0.14 V, and once the clock edges turn one
* switch off, X leaks away through it for microseconds while VDDA draws a tail (seen at VDDD 1.62 V).
.ic v(xdut.xdriver0.latch_p)=0 v(xdut.xdriver0.latch_n)={vddd} v(xdut.xdriver1.latch_p)=0 v(xdut.xdriver1.latch_n)={vddd} v(xdut.xdriver2.latch_p)=0 v(xdut.xdriver2.latch_n)={vddd} v(xdut.xdriver3.latch_p)=0 v(xdut.xdriver3.latch_n)={vddd}
+ v(xdut.xdriver4.latch_p)=0 v(xdut.xdriver4.latch_n)={vddd} v(xdut.xdriver5.latch_p)=0 v(xdut.xdriver5.latch_n)={vddd} v(xdut.xdriver6.latch_p)=0 v(xdut.xdriver6.latch_n)={vddd} v(xdut.xdriver7.latch_p)=0 v(xdut.xdriver7.latch_n)={vddd}
+ v(xdut.xdriver8.latch_p)=0 v(xdut.xdriver8.latch_n)={vddd} v(xdut.xdriver9.latch_p)=0 v(xdut.xdriver9.latch_n)={vddd} v(xdut.xdriver10.latch_p)=0 v(xdut.xdriver10.latch_n)={vddd} v(xdut.xdriver11.latch_p)=0 v(xdut.xdriver11.latch_n)={vddd}
+ v(xdut.xdriver12.latch_p)=0 v(xdut.xdriver12.latch_n)={vddd} v(xdut.xdriver13.latch_p)=0 v(xdut.xdriver13.latch_n)={vddd} v(xdut.xdriver14.latch_p)=0 v(xdut.xdriver14.latch_n)={vddd} v(xdut.xdriver15.latch_p)=0 v(xdut.xdriver15.latch_n)={vddd}
+ v(xdut.xdriver16.latch_p)=0 v(xdut.xdriver16.latch_n)={vddd} v(xdut.xdriver17.latch_p)=0 v(xdut.xdriver17.latch_n)={vddd} v(xdut.xdriver18.latch_p)=0 v(xdut.xdriver18.latch_n)={vddd}

* Gear integration, because the trapezoidal rule leaves the supply currents ringing from step to step
* by microamperes, far above the nanoamperes being measured.
.option method=gear

.control
save i(vdda) i(vddd)
tran 10n $&record 0 $&step
set wr_singlescale
set wr_vecnames
wrdata sleep.txt i(vdda) i(vddd)
.endc
.end
