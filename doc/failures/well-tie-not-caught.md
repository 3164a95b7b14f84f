# Switch well on VDDA passes the stack margin

The plan put the switch pair in its own n-well tied to X because a well on VDDA would add about 0.15 V of body effect to the switch, raise X by as much and take the cascode out of saturation at the slow corner. The planted fault fault_well_tie makes exactly that slip in every cell (tests/faults/well_tie.patch, layout and schematic alike, so LVS still matches) and is aimed at the project row stack_margin.

It is not caught. On the extracted core at the slow corner the stack margin falls from 185 to 154 mV at -40 C and from 173 to 133 mV at 85 C (`signoff sim signoff/bodsegdac.toml headroom --corner slow` in a patched copy, 2026-12-20), well above the 50 mV floor. With about 0.8 V of reverse bias from VDDA to X, the pfet_01v8_lvt model gives the switch only 30 to 40 mV more threshold, a quarter of what the plan assumed.

The static INL with the fault is 0.0006, 0.0003 and 0.0017 LSB at typical, slow and fast (same copy, no mismatch), so no linearity row sees it either. The 50 mV floor stays as it is. The fault stays in signoff/pending as not caught, and the separate well stays in the design, because it is what keeps the margin at the 185 mV measured and costs only the well spacing.

We aimed the fault at three rows in turn, each in a patched copy on the extracted core at the slow corner, -40 and 85 C, with no mismatch (`signoff sim signoff/bodsegdac.toml static settle headroom --corner slow --at temp=-40,85 --samples 0`, 2026-12-20, after the mux enables were registered again and the 1 Tohm shunts added):

| Attempt | Row and limit | Clean core | With the fault |
|---|---|---|---|
| 1 | stack_margin, 50 mV at least | 185 mV (-40 C), 173 mV (85 C) | 154 mV, 133 mV |
| 2 | settling, 8 ns at most | 6.23 ns, 7.14 ns | 6.97 ns, 7.36 ns |
| 3 | inl_slow_hot and inl at slow, 0.9 LSB at most | 0.0032 LSB at 85 C | 0.0003 LSB (-40 C), 0.0018 LSB (85 C) |

The fault slows the full-scale step by 0.74 ns at -40 C and doubles the rise of X during the step (13 to 28 mV), but no row reaches its limit. The entry stays aimed at stack_margin, the row the slip is about.

## Since the switch pair was narrowed

The switch pair went from W 8 um to W 4 um to hold X above the full-scale output at the fast corner with high resistors (doc/failures/switch-headroom.md). A narrower switch runs at more overdrive, so the body effect of the wrong well raises X further, and the VBC diode was widened, which took some of the cascode's margin. On the extracted core at the slow corner the stack margin with the fault is 87.7 mV at -40 C and 51.1 mV at 85 C, against 91.5 and 111.3 mV clean (`signoff sim signoff/bodsegdac.toml headroom --corner slow --at temp=-40,85` in a patched copy, 2026-12-21). The fault is still not caught, by 1.1 mV, and it stays in signoff/pending. The floor stays at 50 mV.

## Caught with the cascoded bias

With the cascoded bias mirror drawn, the replica's switch at the cell's 4 um and the code sweeps stepping by half a slot, the fault is caught. On a patched copy of commit c2d257d, `signoff sim signoff/bodsegdac.toml headroom --corner slow --samples 0` (2026-12-21, every block extracted) gives a stack margin of 18.0 mV at slow, 85 C against 75.3 mV on the clean circuit, under the 50 mV floor, and 98.6 mV at -40 C against 102.8 mV. The clean margin at 85 C is smaller than in the CI run of commit 71b058c (110.8 mV). The mirror and the replica's switch changed together, and we did not separate their shares. The fault therefore left signoff/pending.
