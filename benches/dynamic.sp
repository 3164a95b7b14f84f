bodsegdac dynamic range and power
.include ../circuits/core.sp
.include fixture.sp
.include path.sp
.include ../build/stimulus/dynamic.sp

* The bench sets the drivers' inputs as the code path would, 0.5 ns after each clock edge through
* a gate's output resistance. The code path is judged by the function and logic benches, and with
* its gates a run of 128 samples on a 20 ps step did not end within 30 minutes. power_mw
* therefore leaves out the code path's own draw from VDDD, about 0.06 mW at typical.
.param period = 10n
.param record = 1400.71n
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
save v(OUTP) v(OUTN) v(CLK) i(vdda) i(vddd) i(vref) v(VDDA_source) v(VDDD_source) v(IBIAS_source)
tran 5n $&record 0 $&step
set wr_singlescale
set wr_vecnames
wrdata dynamic.txt v(OUTP) v(OUTN) v(CLK) i(vdda) i(vddd) i(vref) v(VDDA_source) v(VDDD_source) v(IBIAS_source)
.endc
.end
