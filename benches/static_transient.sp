bodsegdac static linearity through the drivers
.include ../circuits/core.sp
.include fixture.sp
.include path.sp
.include ../build/stimulus/static_transient.sp

.param period = 10n
.param record = 2590.71n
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

* DRIVERS, CORE AND BIAS
xdut VDDA VDDD VSS IBIAS CLK EN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 OUTP OUTN TPAD analog_path

* Output accuracy near 0.01 LSB is enough, so the tolerances are eased for run time.
.options reltol=2e-3 trtol=10

.control
save v(OUTP) v(OUTN) v(CLK)
tran 5n $&record 0 $&step
set wr_singlescale
set wr_vecnames
wrdata static_transient.txt v(OUTP) v(OUTN) v(CLK)
.endc
.end
