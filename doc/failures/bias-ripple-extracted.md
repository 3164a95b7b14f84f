# Supply ripple with the bias drawn

The CI run of commit 0533979, the first with the bias extracted, gave a 10 MHz ripple gain of 61.895 mV/V at the slow corner against the row supply_ripple's 60 mV/V. The same bench with the schematic bias in its place gave 53.7 mV/V on the same day, so the drawn bias's own wiring took 8 mV/V.

Where it came from. Taking capacitors of the extraction out of the failed run's deck one group at a time (ngspice with the kit's ngbehavior=hsa, slow corner):

| Deck | mV/V |
|---|---|
| as extracted | 61.9 |
| no wiring capacitance in the bias | 55.0 |
| without VBP to VSS (16.6 fF) | 58.8 |
| without every capacitor on IBIAS (to VSS 25.7 fF, VDDA 9.5 fF, VBP 5.7 fF, VBC 5.4 fF) | 56.9 |
| without IBIAS to VDDA alone | 60.1 |
| a further 30 by 30 um MIM from VBP to VDDA | 55.8 |
| the same 30 by 26 um | 56.6 |
| the same 30 by 20 um | 57.7 |
| a further 30 by 30 um MIM from VBC to VDDA | 62.3 |
| 1.8 pF from IBIAS to VSS | 62.5 |

The ripple reaches the output through the sources' gate to source voltage. VBP is tied to VDDA by the sources' gates and its decoupling, and any capacitance from VBP to VSS, or from VDDA onto the mirror's gate, makes VBP lag VDDA at 10 MHz.

Fix. A second 30 by 30 um MIM capacitor from VBP to VDDA, above the first. The bias grows from 35.25 um to 66.25 um tall. The core is 63.35 um tall, and the bias stands at the right end of the core row beside the driver row, so the macro's outline does not grow with it. The drawn block gives 57.4 mV/V at slow (signoff sim of the supply bench, 2026-12-21, core, bias, driver and loads extracted), not the 55.8 of the deck above, because the second capacitor's VBP riser and its plate add their own wiring: VBP to VSS is now 23.3 fF and IBIAS to VDDA 13.2 fF, where the IBIAS line runs under the second plate to its pin on the top edge.

The extra VBP capacitance slows waking: wake_up at slow, 85 C went from 313 ns to 382 ns against 1000 ns, and at 31.4 uA from 524 ns to 637 ns (same day, design runs). The sleep current at typical stays at 0.027 uA.
