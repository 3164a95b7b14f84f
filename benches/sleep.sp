bodsegdac sleep current
.include ../circuits/core.sp
.include ../circuits/bodsegdac.sp

* The register is reset and three clock edges load the drivers with code 0, so every latch starts
* from a defined state. CLK then stops low and EN falls at 60 ns. The reference is left on, which
* is the harder case for the mirror's pull-down. Supply currents are read over the second half of
* the record, after the bias lines have reached VDDA.
.param ibias = 62.75u   ; reference current into the pin

* SUPPLIES
vss VSS 0 0
vdda VDDA_source VSS {vdd}
rdda VDDA_source VDDA 0.5
vddd VDDD_source VSS {vddd}
rddd VDDD_source VDDD 0.5

* ENABLE
ven EN_source VSS pwl(0 {vddd} 59.95n {vddd} 60.05n 0)
ren EN_source EN 50

* BIAS REFERENCE
vref IBIAS_source VSS {vdd}
ibias IBIAS_source IBIAS {ibias}
rbias IBIAS_source IBIAS 1meg

* TESTER
rtester TPAD TESTER 100
vtester TESTER VSS 0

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

.control
save i(vdda) i(vddd) v(EN) v(OUTP) v(OUTN)
tran 1n 1u 0 1n
set wr_singlescale
set wr_vecnames
wrdata sleep.txt i(vdda) i(vddd) v(EN) v(OUTP) v(OUTN)
.endc
.end
