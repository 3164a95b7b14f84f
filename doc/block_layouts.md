# Bias, driver and loads layout

The bias, the switch driver and the loads are drawn in Magic from the PDK's device generators, one short script each (layout/bias.tcl, driver.tcl and loads.tcl), with the small drawing procedures that the core also uses in layout/common.tcl. `make layout` writes build/layout/NAME.gds for every drawn block. Each block has a configuration of kind analog of its own (signoff/bias.toml, driver.toml and loads.toml): DRC in the PDK's KLayout deck and Magic's full rules, LVS with Magic and netgen, capacitance extraction, one row of the specification on the extracted block, and a planted layout fault that its LVS must catch. signoff/bodsegdac.toml lists all four drawn blocks with their layouts, so every row there is judged with them extracted.

| Block | Size | Area | Devices | Extracted wiring |
|---|---|---|---|---|
| bias | 76.35 um by 88.75 um | 6,776 um2 | 23 | 1,189 fF |
| driver | 13.68 um by 9.64 um | 132 um2 | 29 | 44 fF |
| loads | 38.1 um by 36.9 um | 1,407 um2 | 11 | 36 fF |

Sizes are the bounding boxes of the GDS, device counts are those that netgen matched after merging parallel devices, and the wiring is the extraction's total capacitance. Each row comes from its block configuration's run in the CI run of commit 31737c9 (signoff/bias.toml, driver.toml and loads.toml), whose GDS, LVS and extraction give the sizes, the counts and the wiring.

## Bias

![Drawn bias](bias_layout.png)

The cascoded NMOS mirror stands in two rows of single fingers, each with diffusions of its own and its drain on the right, so the extraction writes every finger of a device the same way round (doc/failures/replica-finger-orientation.md). Each row holds the three sinks, 14 fingers of 20 um by 2 um in the order D in sinkp sinkc sinkc sinkp in in sinkp sinkc sinkc sinkp in D, and beyond a gap for the vertical SINKP, INS and IBIAS straps the two cascodes, 8 fingers of 20 um by 0.7 um in the order D casp casp casp in in in D, mirrored in the upper row. The three sinks share the centroid of each row, and the input and replica cascodes share one across the two rows. The dummies have gate, drain and source on VSS. The rows face each other across a substrate tap, with a second tap under the lower row, which keeps every finger within the kit's 15 um latch-up reach, and the gate straps cross the middle tap on met1.

VBP follows VDDA, so capacitance from VBP to VSS, and from VBP, VBC or VDDA into IBIAS and INS, raises the 10 MHz ripple gain. The first drawing gave 65.3 mV/V at sf, 1.62 V, -40 C with high R and C (doc/failures/bias-cascode-ripple-drawn.md), and the drawing was changed as follows:

- Each drain has met1 only over the 3 um where its met2 track crosses and local interconnect elsewhere, which keeps its strap's capacitance to its gate and the substrate low.
- Each replica cascode drain faces another replica cascode or a 1.3 um gap, never an input cascode or a dummy, and the VBP tracks keep to the middle of the rows.
- VBP and VBC run from the mirror down to the replica over a strip of n-well on VDDA.
- The gate capacitor is contacted only between its two rows, away from the ring and the tap.
- Met2 on VSS covers the lower row of sinks between their tracks, under the VBC capacitor's bottom plate.
- No capacitor stands over the cascodes or the small devices.

The 16 pF of pfet_01v8 gate on VBP is two rows of five fingers of 20 um by 10 um under the two VBP capacitors. Fingers of 40 um would leave their middle beyond the n-taps' latch-up reach, so the schematic's xgatebp now has nf 2, with the same W and L and the drawing's junction areas. The replica of the unit cell stands at the bottom right with the cell's offsets and wiring, its switch now two fingers of 2 um as in the cell. The VBC diode, the pull-ups, the cascode gate's branch, the pull-down and the enable inverters stand in a column right of the mirror, and their enable lines cross VBP and VBC on met3. The two VBP capacitors cover the gate capacitor and the replica, the VBC capacitor covers the top of the gate capacitor and the lower row of sinks, and the VCN capacitor covers the upper row, its bottom plate on the ring. The bottom plates on VDDA are joined on met3 and reach the VDDA pin by a strip down the right side. The block is 22.5 um taller than before and 25 um taller than the core.

The extraction's wiring capacitance on the three bias lines, from the same run as the table above:

| Net | Total | To VDDA | To VSS | To the mirror's other nets |
|---|---|---|---|---|
| VBP | 334.8 fF | 294.1 fF | 14.8 fF | 7.9 fF SINKP, 4.6 fF VCN, 1.1 fF IBIAS, 0.8 fF INS |
| VBC | 148.3 fF | 89.7 fF | 39.0 fF | 10.3 fF IBIAS, 1.0 fF INS |
| VCN | 70.0 fF | 0.7 fF | 47.6 fF | 5.7 fF IBIAS, 5.3 fF SINKP, 5.2 fF INS |

Most of what VBC and VBP still couple into the mirror is the fringe of each drain's local interconnect onto its own gate, which any drawing of these fingers has. The extracted bias gives these figures against the schematic bias, with the core, driver and loads extracted:

| Figure | Limit | Schematic bias | Drawn bias | Where |
|---|---|---|---|---|
| supply_ripple | 60 mV/V | 51.2 mV/V | 59.1 mV/V | sf, 1.62 V, -40 C, high R and C |
| supply_ripple | 60 mV/V | 44.7 mV/V | 52.8 mV/V | slow, -40 C |
| fullscale_supply | 1 LSB | 0.75 LSB | 0.75 LSB | sf, 1.62 V, -40 C, high R and C |
| wake_up | 1000 ns | about 600 ns | 685 ns | slow, 85 C |

The drawn figures in the table come from the CI run of commit 31737c9 (supply at slow and sf_cold_high_rc, wake at slow). The schematic figures at the sf corner come from the same supply bench with the bias alone as its schematic, in a design run of 2026-12-21, and the others are the figures the schematic was designed to. `signoff sim signoff/bodsegdac.toml supply headroom --corner slow,fast --at temp=-40,85 --samples 0`, and the same two benches at sf_cold_high_rc with `--at ibias=62.75u,31.4u` (2026-12-21, commit 31737c9, every block extracted), give a least stack margin of 75.3 mV (slow, 85 C) and 68.7 mV at 31.4 uA (sf_cold_high_rc, -40 C), and full scale moves by 0.66 LSB at most at the slow and fast corners (fast, -40 C). In those runs ngspice stepped gmin at 0 to 3 points of each supply and headroom run. The wake bench's record is 2.1 us, so it settles at 31.4 uA too: wake_up_half is 1108 ns at slow, -40 C in the same CI run.

| Port | Layer | Place |
|---|---|---|
| VBP, VBC | met3 | left edge, at the same heights as before |
| IBIAS | met2 | top edge, above the mirror's gap |
| VDDA | met3 | top edge at the right, the end of the strip down the right side |
| EN | met1 | bottom edge at the right, fed on met2 up the right side |
| VSS | substrate ring | bottom side |

## Driver

![Drawn driver](driver_layout.png)

The driver is exactly one cell pitch wide (13.68 um), so 21 of them abut in a row under the core. It has one NMOS row and one PMOS row of 13 columns with the four clock and master tracks on met3 in the channel between them, `master_b` between `clkb` and `clki`. The slave latch and the switch gate buffers take the columns either side of the centre, and their SWP and SWN halves are mirror images about the centre line, so both switch gates see the same drive. The buffers sit next to the centre, so that SWP and SWN rise straight to their pins. The two slave nodes cross the channel in met2 two tracks apart, and their shared pull-up node runs in met2 over the PMOS row.

Three columns hold stacked pairs, one device above the other. Column -5 has both the master's input NMOS pair and its PMOS pair. The slave's clocked NMOS stand under the data NMOS in columns -3 and 3, and all three lower NMOS take `clkb` at their gates from below: columns -5 and -3 through the poly of `clki_n` and an li line under the VSS strips, column 3 down a met2 riser from its track. Three copies placed side by side at the pitch gave no DRC error in Magic (design run of 2026-12-21, outside the project).

| Port | Layer | Place |
|---|---|---|
| SWP, SWN | met2, 0.38 um | top edge at x -1.21 and +1.21 from the centre, under the core's gate wires |
| D | met2, 0.3 um | bottom edge at x -5.0, for a straight drop from the code path |
| CLK | met3 | strip across the full width at y 2.0 to 2.4, which joins into the row's spine |
| VSS | met1 | rail at the bottom edge, p-tap under it |
| VDDD | met1 | rail at the top edge, n-tap under it, n-well across the full width |

## Loads

![Drawn loads](loads_layout.png)

The picture is drawn by doc/plot_layout.py (`make layout-plot`) from the GDS of commit 31737c9.

The eight RL units are one row of res_high_po units at the ladder's pitch (w 2.85 um, l 16 um), with a dummy at each end. The P and N units, numbered 1 to 8 from the left, stand in common-centroid order (P N N P P N N P), so both sides have their centroid at the middle of the row and a linear gradient along it reaches them alike. Their top ends join OUTP and OUTN on met3 tracks with the core's rail order and 1.64 um spacing, so that the top cell joins them with straight wires, and their bottom ends and the dummies go to the row's guard ring.

The two mux switches are drawn alike, each above a unit of its own side, with TPAD between them and the pad pull-down beside them. The N switch stands on the left over unit 3 and the P switch over unit 4, because an OUTN drop over a P unit would meet that unit's riser on its way up to the OUTP track. TMUX_N therefore leaves the bottom edge to the left of TMUX_P.

The extracted wiring on the outputs (capacitance only) is the sum of the extraction's capacitors on each net. We ran `signoff run signoff/loads.toml -j 2` on 2026-12-21, once at commit ebc185e with the alternating row (P on units 1, 3, 5 and 7). The common-centroid row's figures come from signoff/loads.toml in the CI run of commit 31737c9:

| Net | Alternating row | Common-centroid row |
|---|---|---|
| OUTP, total | 15.4 fF | 15.0 fF |
| OUTN, total | 14.5 fF | 12.8 fF |
| between OUTP and OUTN | 4.3 fF | 3.2 fF |
| whole block | 37.5 fF | 36.4 fF |

Both end in SIGNOFF PASS, with no DRC error in either deck, 11 devices and 7 ports matched, and fault_loads_mux_gate caught by LVS. test_prediction is 0.0534 LSB before and 0.0535 LSB after, at worst over 30 samples (typical, sample 3). The benches draw each resistor's mismatch at random and model no gradient across the row, so the new order shows in none of the simulated figures.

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
