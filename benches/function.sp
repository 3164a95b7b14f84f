bodsegdac whole-circuit function
.include ../circuits/core.sp
.include ../circuits/bodsegdac.sp
.include fixture.sp
.include ../build/stimulus/function.sp

.param period = 10n
.param record = 530.71n
.csparam record = {record}

* ENABLE
* held high through a gate's output resistance
ven EN_source VSS {vddd}
ren EN_source EN 50

* OUTPUT LOADS
* 2 pF a side as kit MIM capacitors, so they follow the capacitor corner
xcloadp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcloadn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* CLOCK
vclk CLK_source VSS pulse(0 {vddd} {period - 50p} 100p 100p {period / 2 - 100p} {period})
rclk CLK_source CLK 50

* DAC
xdut VDDA VDDD VSS IBIAS CLK RST_N EN DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 TEST OUTP OUTN TPAD bodsegdac

* DRIVERS AT CODE 0
* The slave latch of each driver starts at the state that reset loads, because an operating point
* can leave it halfway. Both switches are then partly on, and when the latches resolve at the first
* edges the cells' sources kick VBP, which recovers over about 200 ns and takes the early codes
* 1.6 LSB off the line at the slow corner.
.ic v(xdut.xdriver0.latch_p)=0 v(xdut.xdriver0.latch_n)={vddd} v(xdut.xdriver1.latch_p)=0 v(xdut.xdriver1.latch_n)={vddd} v(xdut.xdriver2.latch_p)=0 v(xdut.xdriver2.latch_n)={vddd} v(xdut.xdriver3.latch_p)=0 v(xdut.xdriver3.latch_n)={vddd}
+ v(xdut.xdriver4.latch_p)=0 v(xdut.xdriver4.latch_n)={vddd} v(xdut.xdriver5.latch_p)=0 v(xdut.xdriver5.latch_n)={vddd} v(xdut.xdriver6.latch_p)=0 v(xdut.xdriver6.latch_n)={vddd} v(xdut.xdriver7.latch_p)=0 v(xdut.xdriver7.latch_n)={vddd}
+ v(xdut.xdriver8.latch_p)=0 v(xdut.xdriver8.latch_n)={vddd} v(xdut.xdriver9.latch_p)=0 v(xdut.xdriver9.latch_n)={vddd} v(xdut.xdriver10.latch_p)=0 v(xdut.xdriver10.latch_n)={vddd} v(xdut.xdriver11.latch_p)=0 v(xdut.xdriver11.latch_n)={vddd}
+ v(xdut.xdriver12.latch_p)=0 v(xdut.xdriver12.latch_n)={vddd} v(xdut.xdriver13.latch_p)=0 v(xdut.xdriver13.latch_n)={vddd} v(xdut.xdriver14.latch_p)=0 v(xdut.xdriver14.latch_n)={vddd} v(xdut.xdriver15.latch_p)=0 v(xdut.xdriver15.latch_n)={vddd}
+ v(xdut.xdriver16.latch_p)=0 v(xdut.xdriver16.latch_n)={vddd} v(xdut.xdriver17.latch_p)=0 v(xdut.xdriver17.latch_n)={vddd} v(xdut.xdriver18.latch_p)=0 v(xdut.xdriver18.latch_n)={vddd}

.control
save v(OUTP) v(OUTN) v(CLK) i(vtester)
tran 5n $&record 0 $&step
set wr_singlescale
set wr_vecnames
wrdata function.txt v(OUTP) v(OUTN) v(CLK) i(vtester)
.endc
.end
