# Full scale against VDDA

Full scale is set by IBIAS through the NMOS mirror under the bias replica. The replica's drain is VBP, which sits one source-gate voltage under VDDA, so the sink's VDS follows VDDA: 0.26 V to 0.62 V at slow and -40 C as VDDA goes from 1.62 V to 1.98 V. Everything above the sink tracks VDDA. The cascode gate VBC hangs from VDDA by the lvt diode, so each source keeps its VSD, and the replica holds the same stack as the cells, so a few millivolts of VBC that move with VDDA change the replica as they change the cells. What remains is the sink's output conductance, which a cascode takes away.

The supply bench sweeps VDDA from 1.62 V to 1.98 V at codes 0 and 255 with IBIAS held, and prints the largest change of full scale in LSB (fullscale_supply_lsb) and the ripple gain of the differential output at 10 MHz (supply_gain_10m_mv_per_v). The project row fullscale_supply holds the first to 1 LSB at every corner, and supply_ripple the second to 60 mV/V. Both are met with the cascoded mirror adopted below.

## Attempts

All figures below come from design runs of the supply bench with `signoff sim signoff/bodsegdac.toml supply` on 2026-12-20, extracted core and schematic bias, at the three corners and at -40, 27 and 85 C unless stated.

| # | Mirror | Full-scale change | Outcome |
|---|---|---|---|
| 1 | low-voltage cascode: 2 kohm res_high_po between the cascode gates (IBIAS pin) and the mirror gate, 160/1 cascodes over 40/1 sinks, both branches cascoded | 0.47 LSB (typical), 0.50 LSB (slow), 0.59 LSB (fast), at the corners' own temperatures | meets the row, but ngspice steps gmin at nearly every code of the DC sweeps away from 27 C under signoff (doc/failures/bias-cascode-dc-sweeps.md) |
| 2 | attempt 1 with a plain VBC sink, 20/1 sinks, long-channel enable devices and hvt pull-ups, the variant whose DC sweeps stepped gmin least | 0.39 to 0.81 LSB over the nine corner and temperature pairs | meets the row; gmin stepping at 72 to 246 of 256 codes in six of the nine pairs, so a model run at slow or fast takes about 60 s and the two faults on sfdr_model would take about 40 minutes of CI |
| 3 | plain mirror, longer channel | 40/1: 8.3 to 12.4 LSB; 40/2: 6.4 to 10.0 LSB; 80/2: 7.4 to 11.1 LSB | 40/2 is kept; its DC sweeps converge at every corner of the rows |

## Cascoded mirrors with a separate cascode gate

Attempts 4 to 6 cascode the input branch and the replica's sink, with the cascode gate VCN from its own branch: a pfet_01v8_lvt of W/L 0.875 on VBC takes a quarter of the VBC branch's current into an nfet diode, and a MIM holds VCN to VSS. VBC is decoupled to VDDA, so VCN does not move with VDDA. The VBC branch keeps a plain sink, which also keeps VCN out of a loop with no start-up. All figures come from design runs of the supply and headroom benches with `signoff sim signoff/bodsegdac.toml` on 2026-12-20 (extracted core, schematic bias and loads, IBIAS 62.75 uA unless stated), at the three corners at -40 and 85 C and at the corners' own temperatures.

| # | Mirror | Full-scale change | 10 MHz ripple gain at slow, -40 C | Outcome |
|---|---|---|---|---|
| 4 | 160/2 sinks under 160/1 cascodes, 2/1 VCN diode, 0.2 pF on VCN | 0.26 to 0.41 LSB | 122 mV/V (57 at typical and 48 at fast, both at -40 C) | the row is met, the ripple is twice today's |
| 5 | the same with 80/1, 60/1, 40/0.5 or 80/0.7 cascodes, 160/2 or 320/2 sinks and up to 7.2 pF more MIM on VBP | 0.45 to 1.9 LSB | 54 to 93 mV/V | no size meets both, because a cascode small enough for the ripple loses the gain and headroom that full scale needs |
| 6 | 160/2 sinks under 120/0.7 cascodes, 1.8/1 VCN diode, 0.8 pF on VCN, 16 pF of pfet_01v8 gate from VBP to VDDA | 0.29 to 0.48 LSB (0.45 LSB at 31.4 uA and slow, the only corner run at that current) | 53.5 mV/V (typical 28.6, fast 23.6) | meets both rows; sink and cascode keep 81 and 50 mV over VDS(sat) at slow, -40 C, 1.62 V, and 64 and 158 mV at 31.4 uA; wake-up 608 ns at 62.75 uA and 971 ns at 31.4 uA (slow); not adopted, because its DC sweeps step gmin at nearly every code |

Attempt 6 in full, beside the unchanged enable, pull-ups, replica and VBC diode:

| Device | Type | W/L (um) | Note |
|---|---|---|---|
| input and replica sinks, VBC sink | nfet_01v8 | 160/2, nf 8 | gates on IBIAS, VDS(sat) 70 mV at slow, -40 C |
| input and replica cascodes | nfet_01v8 | 120/0.7, nf 6 | gates on VCN, drains on IBIAS and VBP |
| VCN source | pfet_01v8_lvt | 1.75/2 | gate on VBC, 13 uA at 62.75 uA |
| VCN diode | nfet_01v8 | 1.8/1 | VCN 0.85 V at slow, -40 C |
| VCN decoupling | cap_mim_m3_1 | 20 x 20 | to VSS |
| VBP decoupling | pfet_01v8 | 40/10, nf 4, m 5 | gate on VBP, the rest on VDDA, beside the 30 x 30 MIM |

The ripple grows with the cascode because VBP follows VDDA at 1 V/V against VSS, so the cascode's drain capacitance draws a current from VBP at 10 MHz that the replica turns into VSG error. The ripple gain is close to the ratio of that capacitance to VBP's capacitance to VDDA. A 160/1 cascode near the edge of saturation shows about 400 fF at 10 MHz, a 120/0.7 cascode about 260 fF, and 16 pF of pfet gate beside the 19 sources' own brings the ratio back under today's. The pfet decoupling doubles the charge that the sink must remove on wake-up, so wake-up roughly doubles.

Attempt 6 meets fullscale_supply and supply_ripple in every design run, but every static run at 85 C steps gmin at 221 to 255 of the 256 codes. A static run at slow, 85 C takes 120 s against 9 s for the plain mirror, and a model run at fast 122 s against 16 s. CI runs the static bench 30 times at slow, 85 C and the model bench 20 times at slow and fast, and each of the two faults on sfdr_model reruns those 30 model runs, so CI would go well past its 30 minutes. The cause is in doc/failures/bias-cascode-dc-sweeps.md.

## Adopted mirror

The cause of the stepping was ngspice's treatment of DC sweeps under the kit's ngbehavior=hsa, not the circuit (doc/failures/bias-cascode-dc-sweeps.md). With the sweeps starting from the point before and stepping by half a slot, attempt 6 is adopted with two changes: the replica's switch is the cell's own 4 um, and VBP keeps its two 30 x 30 MIMs beside the 16 pF of pfet gate. The bias is redrawn (doc/block_layouts.md).

Figures from `signoff sim signoff/bodsegdac.toml supply` on 2026-12-21 at commit c2d257d, every block extracted:

| Corner | Full-scale change (LSB) | Ripple gain at 10 MHz (mV/V) |
|---|---|---|
| typical | 0.47 | 30.2 |
| slow, -40 C / 85 C | 0.56 / 0.40 | 52.8 / 39.9 |
| fast, -40 C / 85 C | 0.66 / 0.44 | 26.9 / 23.9 |
| fast_high_rc | 0.46 | 30.8 |
| sf_cold_high_rc (sf, 1.62 V, -40 C, high R and C) | 0.75 | 59.1 |

The sink and the cascode under the replica keep 61 and 69 mV over VDS(sat) at slow, -40 C, 1.62 V, and 50 and 171 mV at 31.4 uA (headroom bench, same commit). The wake bench (`signoff sim signoff/bodsegdac.toml wake --corner slow` and `--corner fast --at temp=-40,85`, same day, commit c2d257d) settles at the working point at slow and fast, -40 C and 85 C, both currents, with VCN at 0.70 to 0.84 V and the output at its full-scale level, so EN rising never leaves the mirror in a zero-current state. Wake-up takes 669 to 685 ns at slow (623 to 641 ns at fast) and 1097 to 1108 ns at 31.4 uA (1019 to 1021 ns at fast), because the sink must discharge the 16 pF of gate on VBP as well as the capacitors.

The plain 40/2 mirror that this replaces moved full scale by 6.6 to 10 LSB, because a plain sink cannot reach 1 LSB. One LSB of full scale is 0.39%, and across the 0.36 V that VBP moves the sink would need an output conductance under 1.1%/V at 62.75 uA, where the kit's nfet_01v8 gives 7 to 13%/V at L 1 to 4.
