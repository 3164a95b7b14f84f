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

* SWITCH GATES AT CODE 0
* The operating point starts every switch gate at the level that code 0 loads. An output latch left
* halfway holds both switches partly on and its X node at 0.14 V, and once the clock edges turn one
* switch off, X leaks away through it for microseconds while VDDA draws a tail (seen at VDDD 1.62 V).
.ic v(xdut.swp0)={vddd} v(xdut.swp1)={vddd} v(xdut.swp2)={vddd} v(xdut.swp3)={vddd} v(xdut.swp4)={vddd}
+ v(xdut.swp5)={vddd} v(xdut.swp6)={vddd} v(xdut.swp7)={vddd} v(xdut.swp8)={vddd} v(xdut.swp9)={vddd}
+ v(xdut.swp10)={vddd} v(xdut.swp11)={vddd} v(xdut.swp12)={vddd} v(xdut.swp13)={vddd} v(xdut.swp14)={vddd}
+ v(xdut.swp15)={vddd} v(xdut.swp16)={vddd} v(xdut.swp17)={vddd} v(xdut.swp18)={vddd}
.ic v(xdut.swn0)=0 v(xdut.swn1)=0 v(xdut.swn2)=0 v(xdut.swn3)=0 v(xdut.swn4)=0
+ v(xdut.swn5)=0 v(xdut.swn6)=0 v(xdut.swn7)=0 v(xdut.swn8)=0 v(xdut.swn9)=0
+ v(xdut.swn10)=0 v(xdut.swn11)=0 v(xdut.swn12)=0 v(xdut.swn13)=0 v(xdut.swn14)=0
+ v(xdut.swn15)=0 v(xdut.swn16)=0 v(xdut.swn17)=0 v(xdut.swn18)=0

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
