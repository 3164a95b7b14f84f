# Bias, driver and loads layout

The bias, the switch driver and the loads are drawn in Magic from the PDK's device generators, one short script each (layout/bias.tcl, driver.tcl and loads.tcl), with the small drawing procedures that the core also uses in layout/common.tcl. `make layout` writes build/layout/NAME.gds for every drawn block. Each block has a configuration of kind analog of its own (signoff/bias.toml, driver.toml and loads.toml): DRC in the PDK's KLayout deck and Magic's full rules, LVS with Magic and netgen, capacitance extraction, one row of the specification on the extracted block, and a planted layout fault that its LVS must catch. signoff/bodsegdac.toml lists all four drawn blocks with their layouts, so every row there is judged with them extracted.

| Block | Size | Area | Devices | Extracted wiring |
|---|---|---|---|---|
| bias | 69.25 um by 66.25 um | 4,588 um2 | 17 | 557 fF |
| driver | 13.68 um by 9.64 um | 132 um2 | 26 | 40 fF |
| loads | 38.1 um by 36.9 um | 1,407 um2 | 11 | 36 fF |

Sizes are the bounding boxes of the GDS, device counts are those that netgen matched, and the wiring is the extraction's total capacitance, all from the block configurations' runs in the CI run that the README names. The loads' row comes from the run of their own configuration at commit 2e18458 (section Loads), since the row of units was reordered after that CI run.

## Bias

![Drawn bias](bias_layout.png)

The NMOS mirror is 14 fingers of w 10 um, l 2 um in one row, in the order D in sinkp sinkc sinkc sinkp in in sinkp sinkc sinkc sinkp in D, so that the diode and both sinks share one centroid in the middle of the row. The dummies have gate, drain and source on VSS. The replica of the unit cell (source, cascode and switch) stands beside the mirror with the cell's own offsets and wiring, so that it matches the cells it biases, and the VBC diode and the two pull-ups sit next to it. Its source and cascode are single fingers with diffusions of their own, all the same way round, where the cell shares its diffusions: fingers that the extraction wrote both ways round made ngspice step gmin through the DC sweeps (doc/failures/replica-finger-orientation.md). Two taps on VDDA hold their n-well. Two 30 um by 30 um MIM capacitors, one on VBP and one on VBC, cover the devices, 1.5 um apart, each with its bottom plate on VDDA through the met3 strip along the middle. A second VBP capacitor of the same size stands above them, which takes the 10 MHz ripple gain at slow from 61.9 to 57.5 mV/V (doc/failures/bias-ripple-extracted.md); it makes the block as tall as the core, beside which it stands.

| Port | Layer | Place |
|---|---|---|
| VBP, VBC | met3 | left edge, VBP above VBC as in the core |
| IBIAS | met2 | top edge |
| VDDA | met3 | top edge, a riser from the strip over the devices |
| EN | met1 | bottom edge |
| VSS | substrate ring | bottom side |

## Driver

![Drawn driver](driver_layout.png)

The driver is exactly one cell pitch wide (13.68 um), so 21 of them abut in a row under the core. It has one NMOS row and one PMOS row of 13 columns with the four clock and latch tracks on met3 in the channel between them. The output latch takes the columns either side of the centre, and its SWP and SWN halves are mirror images about the centre line, so both switch gates see the same drive. Three copies placed side by side at the pitch gave no DRC error in Magic (a design run outside the project).

| Port | Layer | Place |
|---|---|---|
| SWP, SWN | met2, 0.38 um | top edge at x -1.21 and +1.21 from the centre, under the core's gate wires |
| D | met2, 0.3 um | bottom edge at x -5.0, for a straight drop from the code path |
| CLK | met3 | strip across the full width at y 2.0 to 2.4, which joins into the row's spine |
| VSS | met1 | rail at the bottom edge, p-tap under it |
| VDDD | met1 | rail at the top edge, n-tap under it, n-well across the full width |

## Loads

![Drawn loads](loads_layout.png)

The picture is drawn by doc/plot_layout.py (`make layout-plot`) from the GDS of commit 2e18458.

The eight RL units are one row of res_high_po units at the ladder's pitch (w 2.85 um, l 16 um), with a dummy at each end. The P and N units, numbered 1 to 8 from the left, stand in common-centroid order (P N N P P N N P), so both sides have their centroid at the middle of the row and a linear gradient along it reaches them alike. Their top ends join OUTP and OUTN on met3 tracks with the core's rail order and 1.64 um spacing, so that the top cell joins them with straight wires, and their bottom ends and the dummies go to the row's guard ring.

The two mux switches are drawn alike, each above a unit of its own side, with TPAD between them and the pad pull-down beside them. The N switch stands on the left over unit 3 and the P switch over unit 4, because an OUTN drop over a P unit would meet that unit's riser on its way up to the OUTP track. TMUX_N therefore leaves the bottom edge to the left of TMUX_P.

The extracted wiring on the outputs (capacitance only) is the sum of the extraction's capacitors on each net. We ran `signoff run signoff/loads.toml -j 2` on 2026-12-21, once at commit ebc185e with the alternating row (P on units 1, 3, 5 and 7) and once at commit 2e18458 with the common-centroid row:

| Net | Alternating row | Common-centroid row |
|---|---|---|
| OUTP, total | 15.4 fF | 15.0 fF |
| OUTN, total | 14.5 fF | 12.8 fF |
| between OUTP and OUTN | 4.3 fF | 3.2 fF |
| whole block | 37.5 fF | 36.4 fF |

Both runs end in SIGNOFF PASS, with no DRC error in either deck, 11 devices and 7 ports matched, and fault_loads_mux_gate caught by LVS. test_prediction is 0.0534 LSB before and 0.0535 LSB after, at worst over 30 samples (typical, sample 3). The benches draw each resistor's mismatch at random and model no gradient across the row, so the new order shows in none of the simulated figures.

| Port | Layer | Place |
|---|---|---|
| OUTP, OUTN | met3 | right edge, OUTP above OUTN |
| TPAD | met3 | top edge |
| TMUX_N, TMUX_P, TPAD_PULL | met2 | bottom edge, in that order from the left |
| VSS | met3 | strap over the bottom of the ring |

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| fault_bias_mim_plates | the second VBP capacitor's plates swapped | LVS of signoff/bias.toml |
| fault_driver_clock_via | the via from the CLK strip to the clock buffer's input left out | LVS of signoff/driver.toml |
| fault_loads_mux_gate | the OUTP mux switch's gate on TMUX_N | LVS of signoff/loads.toml |
| fault_bias_enable | the VBC pull-up's gate on ENB, drawn and in the schematic alike | rows stack_margin_half of signoff/bodsegdac.toml, through the extracted bias |
