# Full scale against VDDA

Full scale is set by IBIAS through the NMOS mirror under the bias replica. The replica's drain is VBP, which sits one source-gate voltage under VDDA, so the sink's VDS follows VDDA: 0.26 V to 0.62 V at slow and -40 C as VDDA goes from 1.62 V to 1.98 V. Everything above the sink tracks VDDA. The cascode gate VBC hangs from VDDA by the lvt diode, so each source keeps its VSD, and the replica holds the same stack as the cells, so a few millivolts of VBC that move with VDDA change the replica as they change the cells. What remains is the sink's output conductance.

The supply bench sweeps VDDA from 1.62 V to 1.98 V at codes 0 and 255 with IBIAS held, and prints the largest change of full scale in LSB (fullscale_supply_lsb) and the ripple gain of the differential output at 10 MHz (supply_gain_10m_mv_per_v). The project row fullscale_supply holds the first to 1 LSB at every corner. It is not met and stands in signoff/pending.

## Attempts

All figures below come from design runs of the supply bench with `signoff sim signoff/bodsegdac.toml supply` on 2026-12-20, extracted core and schematic bias, at the three corners and at -40, 27 and 85 C unless stated.

| # | Mirror | Full-scale change | Outcome |
|---|---|---|---|
| 1 | low-voltage cascode: 2 kohm res_high_po between the cascode gates (IBIAS pin) and the mirror gate, 160/1 cascodes over 40/1 sinks, both branches cascoded | 0.47 LSB (typical), 0.50 LSB (slow), 0.59 LSB (fast), at the corners' own temperatures | meets the row, but ngspice steps gmin at nearly every code of the DC sweeps away from 27 C under signoff (doc/failures/bias-cascode-dc-sweeps.md) |
| 2 | attempt 1 with a plain VBC sink, 20/1 sinks, long-channel enable devices and hvt pull-ups, the variant whose DC sweeps stepped gmin least | 0.39 to 0.81 LSB over the nine corner and temperature pairs | meets the row; gmin stepping at 72 to 246 of 256 codes in six of the nine pairs, so a model run at slow or fast takes about 60 s and the two faults on sfdr_model would take about 40 minutes of CI |
| 3 | plain mirror, longer channel | 40/1: 8.3 to 12.4 LSB; 40/2: 6.4 to 10.0 LSB; 80/2: 7.4 to 11.1 LSB | 40/2 is kept; its DC sweeps converge at every corner of the rows |

A plain sink cannot reach 1 LSB. One LSB of full scale is 0.39%, and across the 0.36 V that VBP moves the sink would need an output conductance under 1.1%/V at 62.75 uA. The kit's nfet_01v8 at 0.26 V to 0.62 V of VDS gives about 13%/V at L 1 and 7%/V at L 4, and a device long enough would load the IBIAS pin with tens of picofarads of gate. A cascode or a feedback loop around the replica is needed, and the cascode is what stalls the simulator.

The CI figure of the kept mirror, and the ripple gain at 10 MHz, are in the datasheet.
