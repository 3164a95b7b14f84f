# Own capacitance over budget at the fast corners

The architecture holds our own capacitance on each output to 0.15 pF a side. With the switch pair at W 4 um the model bench prints 141 fF at typical, 136 fF at slow, 164 fF at fast and 179 fF at fast_high_rc at mid-scale, on the extracted core. The budget is missed at fast and fast_high_rc. Settling and SFDR still meet their rows there (7.46 ns and 54.6 dBc at fast_high_rc), because the rows carry their own margin, but the output time constant is longer than the architecture planned.

## Where it comes from

We split the 179 fF at fast_high_rc, code 128, in design runs on 2026-12-21. Each figure is the AC capacitance of OUTP at 50 MHz less that of a lone load capacitor, from the model bench's deck with one part taken away at a time.

| Part | fF |
|---|---|
| the core's wiring (schematic core 94 fF against extracted core 179 fF) | 85 |
| RL, the kit's parasitic capacitance of eight res_high_po units | 20 |
| mux drain and the wire-load estimate of the RL straps | 16 |
| switch pairs, ladder and cells on the schematic | 58 |

The extracted wiring on OUTP alone is 62 fF: 17 fF to VSS, 15 fF to OUTN, 17 fF to the fifteen X nodes (about 1.2 fF each, mostly where the drain spur runs beside the X bar) and the rest to VDDA and the switch gates. The rest of the 85 fF is wiring on the X nodes and the ladder nodes, which the on switches and the ladder pass to the output. The on switches' share grows with the code, because the switch nears triode towards full scale (doc/failures/switch-headroom.md).

## Attempts

| Attempt | Change | fast_high_rc, mid-scale | fast, mid-scale | Result |
|---|---|---|---|---|
| 1 | switch pair W 8 to 4 um, shared drains, 0.4 um rails | 280 to 179 fF | 164 fF | adopted |
| 2 | switch pair W 4 to 3 um | 14 fF less (schematic core) | 14 fF less | stack margin 46.3 mV at slow, 85 C, under the 50 mV row |
| 3 | output rails 0.4 to 0.3 um | 1.4 fF less on OUTP (extraction) | | not worth the 33% more rail resistance |

Attempt 2 comes from `signoff sim signoff/bodsegdac.toml model headroom --corner fast_high_rc,fast,slow --samples 0 --schematic` with W 4 and with W 3 um (94.0 and 80.0 fF at fast_high_rc, 82.8 and 69.2 fF at fast, stack margin 112.2 and 46.3 mV at slow, 85 C). Even with the 85 fF of wiring unchanged it would leave about 165 fF at fast_high_rc. Attempt 3 was extracted with `signoff extract` and not simulated.

## Outcome

The budget stands missed at fast and fast_high_rc. The project row own_capacitance prints the figure at every corner and stays in signoff/pending with its best figure. What would meet it is less wiring in the core: the drain spurs moved clear of the X bars and a ladder output track of its own, which means redrawing the unit cell. We left that for a later revision of the core because every row that the output pole sets is met.

## With the loads drawn

With the bias, driver and loads drawn, the CI run of commit 71b058c gives 151.9 fF at typical, 146.1 fF at slow, 174.1 fF at fast and 189.7 fF at fast_high_rc at mid-scale, so typical now misses by 1.9 fF as well. The drawn loads put 15.4 fF of wiring on OUTP and 14.5 fF on OUTN (doc/block_layouts.md), where their schematic carried an estimate of 8 fF a side for the RL straps; the top-level joins keep 3 fF a side of estimate in benches/wire_loads.sp. Settling at fast_high_rc is 7.56 ns and SFDR there 54.3 dBc in the same run, both still met.
