# Ripple gain of the first drawing of the cascoded bias

The first drawing of the cascoded bias passed DRC and LVS but gave a 10 MHz ripple gain of 65.3 mV/V at sf, 1.62 V, -40 C with high R and C, and 58.9 mV/V at slow, -40 C, against the 60 mV/V of supply_ripple and 51.2 and 44.7 mV/V with the bias as a schematic. That drawing had the cascodes in the order D in casp casp in in casp D (mirrored in the upper row), drains strapped on met1 over their whole width, the VBC and VCN capacitors over the mirror and the cascodes, and the gate capacitor contacted at both ends of its fingers.

We took the extracted bias netlist, used it as the bias's schematic in a configuration outside the project, and ran the supply bench at the sf corner with one group of capacitors removed at a time (design runs of 2026-12-21):

| Deck | mV/V |
|---|---|
| as extracted | 65.3 |
| no wiring capacitance in the bias | 54.7 |
| without VBP to VSS (27.1 fF) | 62.1 |
| without IBIAS to VBC (15.5 fF) | 63.3 |
| without IBIAS to VDDA (14.4 fF) | 63.5 |
| without INS to VBP (7.0 fF) | 63.7 |
| without VBP to VCN (6.5 fF) | 64.5 |
| without INS to VDDA (6.6 fF) | 64.5 |
| without SINKP to VDDA (7.2 fF) | 66.0 |

Cause. Single fingers double the replica cascode's drain junction on VBP against the schematic's shared diffusions, which alone takes the schematic's 51.2 mV/V to 53.4 mV/V, and the devices as drawn give 54.7 mV/V with no wiring at all. The wiring added the rest. VBP follows VDDA, and VBC sits a diode below it, so every femtofarad from VBP to VSS or VCN, and from VBP, VBC or VDDA into the input branch (IBIAS and INS), adds 0.12 to 0.24 mV/V. Capacitance from SINKP to VDDA works the other way. The worst were the drain straps on met1 over the whole finger, an input cascode beside each replica cascode drain, the VBC capacitor's bottom plate on VDDA over the mirror's gates and drains, the VCN capacitor's bottom plate on VSS over the replica cascodes, VBP wiring over bare substrate, and the gate capacitor's contacts beside the substrate ring and tap.

Fix. The changes listed in the Bias section of doc/block_layouts.md. They take VBP to VSS from 27.1 to 14.8 fF and IBIAS to VDDA from 14.4 to 1.9 fF, and the ripple gain to 59.1 mV/V at the sf corner and 52.8 mV/V at slow, -40 C (supply bench, every block extracted, CI run of commit 31737c9).

What is left. With every capacitance between the mirror's nets and the supplies removed from the final extraction the gain is 54.2 mV/V, so the wiring still adds 4.9 mV/V. Most of it is the fringe of each drain's local interconnect onto its own gate (IBIAS to VBC 10.3 fF, VBP to VCN 4.6 fF), which any drawing of these fingers has, and VBP's remaining 14.8 fF to VSS. The sf corner therefore keeps only 0.9 mV/V of margin under the limit.
