bodsegdac full-scale settling
.include ../circuits/core.sp
.include fixture.sp
.include path.sp
.include ../build/stimulus/settle.sp

* The bench sets the drivers' inputs as the code path would, 0.5 ns after each clock edge through
* a gate's output resistance, because the code path is judged by the function and logic benches.
.param period = 10n
.param record = 130.71n
.csparam record = {record}

* OUTPUT LOADS
* 2 pF a side as kit MIM capacitors, so they follow the capacitor corner
xcloadp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcloadn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ENABLE
ven EN_source VSS {vddd}
ren EN_source EN 50

* CLOCK
vclk CLK_source VSS pulse(0 {vddd} {period - 50p} 100p 100p {period / 2 - 100p} {period})
rclk CLK_source CLK 50

* DAC
xdut VDDA VDDD VSS IBIAS CLK EN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 OUTP OUTN TPAD analog_path

.control
* X of cell 0 under the extracted core's name, because signoff renames a probe of an
* extracted net one level down (xcore.xcell0.x) but not two.
save v(OUTP) v(OUTN) v(CLK) v(xdut.SWP0) v(xdut.SWN0) v(xdut.xcore.xcell0_x)
tran 5n $&record 0 $&step
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(OUTP) v(OUTN) v(CLK) v(xdut.SWP0) v(xdut.SWN0) v(xdut.xcore.xcell0_x)
.endc
.end
