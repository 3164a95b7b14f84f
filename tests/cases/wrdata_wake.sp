wake bench output with a known answer
* Generator of wrdata_wake.txt (ngspice -b wrdata_wake.sp in this folder). EN rises from 0 to 1.8 V
* over 10 to 10.1 ns and switches 1 mA into 400 ohm and 12.5 pF on OUTP, so tau is 5 ns and the
* output settles at 0.4 V. The cascode gate follows EN to 0.8 V through 1 kohm and 1 pF.

ven en 0 pwl(0 0 10n 0 10.1n 1.8)
bcell 0 outp i = 1m * v(en) / 1.8
rload outp 0 400
cload outp 0 12.5p
rout outn 0 1k
bgate gate 0 v = 0.8 * v(en) / 1.8
rgate gate xbias.vcn 1k
cgate xbias.vcn 0 1p

.control
tran 0.5n 160n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata wrdata_wake.txt v(outp) v(outn) v(en) v(xbias.vcn)
.endc
.end
