# Switch well on VDDA passes the stack margin

The plan put the switch pair in its own n-well tied to X because a well on VDDA would add about 0.15 V of body effect to the switch, raise X by as much and take the cascode out of saturation at the slow corner. The planted fault fault_well_tie makes exactly that slip in every cell (tests/faults/well_tie.patch, layout and schematic alike, so LVS still matches) and is aimed at the project row stack_margin.

It is not caught. On the extracted core at the slow corner the stack margin falls from 185 to 154 mV at -40 C and from 173 to 133 mV at 85 C (`signoff sim signoff/bodsegdac.toml headroom --corner slow` in a patched copy, 2026-12-20), well above the 50 mV floor. With about 0.8 V of reverse bias from VDDA to X, the pfet_01v8_lvt model gives the switch only 30 to 40 mV more threshold, a quarter of what the plan assumed.

The static INL with the fault is 0.0006, 0.0003 and 0.0017 LSB at typical, slow and fast (same copy, no mismatch), so no linearity row sees it either. The 50 mV floor stays as it is. The fault stays in signoff/pending as not caught, and the separate well stays in the design, because it is what keeps the margin at the 185 mV measured and costs only the well spacing.
