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

.control
save v(OUTP) v(OUTN) v(CLK) i(vtester)
tran 5n $&record 0 $&step
set wr_singlescale
set wr_vecnames
wrdata function.txt v(OUTP) v(OUTN) v(CLK) i(vtester)
.endc
.end
