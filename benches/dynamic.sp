bodsegdac dynamic range and power
.include ../circuits/core.sp
.include ../circuits/bodsegdac.sp
.include ../build/stimulus/dynamic.sp

.param ibias = 62.75u   ; reference current into the pin

* SUPPLIES
vss VSS 0 0
vdda VDDA_source VSS {vdd}
rdda VDDA_source VDDA 0.5
vddd VDDD_source VSS {vddd}
rddd VDDD_source VDDD 0.5

* ENABLE
* held high through a gate's output resistance
ven EN_source VSS {vddd}
ren EN_source EN 50

* BIAS REFERENCE
* ibias into the pin, with 1 Mohm of output resistance
vref IBIAS_source VSS {vdd}
ibias IBIAS_source IBIAS {ibias}
rbias IBIAS_source IBIAS 1meg

* TESTER
* the pad is held at 0 V through the tester's 100 ohm
rtester TPAD TESTER 100
vtester TESTER VSS 0

* OUTPUT LOADS
* 2 pF a side as kit MIM capacitors, so they follow the capacitor corner
xcloadp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcloadn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* CLOCK
vclk CLK_source VSS pulse(0 {vddd} 9.95n 100p 100p 4.9n 10n)
rclk CLK_source CLK 50

* DAC
xdut VDDA VDDD VSS IBIAS CLK RST_N EN DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 TEST OUTP OUTN TPAD bodsegdac

.control
save v(OUTP) v(OUTN) v(CLK) i(vdda) i(vddd) i(vref) v(VDDA_source) v(VDDD_source) v(IBIAS_source)
tran 5n 1400.7n
set wr_singlescale
set wr_vecnames
wrdata dynamic.txt v(OUTP) v(OUTN) v(CLK) i(vdda) i(vddd) i(vref) v(VDDA_source) v(VDDD_source) v(IBIAS_source)
.endc
.end
