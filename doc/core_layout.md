# Core layout

The core is the 19 unit cells with a dummy cell at each end, and both R-2R ladders. layout/core.tcl draws it in Magic from the PDK's device generators, and `make layout` writes build/layout/core.gds. Nothing else is placed by a tool. The drawing is judged by `signoff run signoff/core.toml` (DRC in the PDK's KLayout deck and Magic's full rules, LVS with Magic and netgen, capacitance extraction, and the row inl on the extracted core), and every bench of signoff/bodsegdac.toml simulates the extraction.

![Drawn core](core_layout.png)

## Floorplan

| Item | Value |
|---|---|
| Core | 290.35 um by 63.35 um, 18,394 um2 |
| Cell pitch | 13.68 um |
| Cell height | about 29.7 um: source at the bottom, cascode, switch pair at the top |
| Ladder block | one row of 34 res_high_po units (w 2.85 um, l 16 um) under the centre of the row |
| Substrate | p-tap ring on VSS around the core, met3 VSS strap along the bottom |

Every cell is the same instance in the same orientation, and neighbouring cells share the sides of the source's guard ring. The source and cascode sit in an n-well on VDDA. The switch pair has its own n-well, tied to X through the switches' tap ring. Each switch is two fingers of 2 um with its drain on the shared middle diffusion and X on the outer two, so the output sees half the drain junction that the outer pair would give it. The dummies are the same cell with all seven ports on VDDA.

The two ladders alternate unit by unit along one row (P, N, P, N), with a dummy unit at each end on VSS, so that any gradient along the row reaches both alike. The LSB cells sit at the centre of the row, above the ladder block, and drop to their ladder nodes on met4. The drops carry the labels lp0 to lp3 and ln0 to ln3, which are not ports, so that the model bench can probe the ladder nodes in any extraction.

## Unary order

Cells are placed left to right in this order, between the two dummies:

    8 10 6 12 4 2 0 17 16 14 18 15 13 3 1 5 11 7 9

A linear gradient along the row adds to each unary cell in proportion to its offset from the centre. The thermometer code turns cells 0 to 14 on in turn, so the INL at each MSB step follows the running sum of the offsets of the cells already on. In this order the running sum stays within 5 pitches at every step, where placing cells 0 to 14 left to right would reach 42. The LSB cells take the four slots next to the centre, and their offsets weighted by 1/2, 1/4, 1/8 and 1/16 sum to zero. layout/core.tcl and circuits/core.sp both hold the order.

## VDDA strap

The 19 cells draw 1.19 mA from VDDA. At about 0.23 V of overdrive, 1 mV less source-gate voltage takes about 0.9% off a cell, so we want less than 0.1 mV of drop across the array. The strap is fed at both ends of the row, and with the load spread along it the worst drop, at the centre, is I R / 8, where R is the strap's resistance from end to end.

| Item | Value |
|---|---|
| Strap | met5, 20.0 um wide, 287.3 um between the feeds |
| Squares | 14.4 |
| Resistance, end to end | 0.41 ohm (28.5 mohm/sq), 0.48 ohm at the high corner |
| Worst drop, by hand | 61 uV, 72 uV at the high corner |
| Worst drop, rail bench | 65 uV at typical |

Each cell takes its current from the strap through a 2.8 um by 3.2 um stack of via2, via3 and via4.

## Output rails

OUTP and OUTN are met3 rails, 0.4 um wide and 260 um long, 0.82 um above and below the switch pair's centre line, drawn alike. Each is about 30 ohm from end to end, and both are labelled at both ends, where the level above joins them to the loads. The ladders' outputs tap the rails at slot 13.

The extraction holds 69.6 fF of wiring on OUTP and 69.8 fF on OUTN (the extracted core of a static run at typical, `signoff sim signoff/bodsegdac.toml static --corner typical`, 2026-12-21, capacitance only, device junctions excluded). Of that, 18 to 20 fF is coupling to the cells' X nodes inside the switch devices, 20 to 25 fF is to VSS, and 15 fF is between OUTP and OUTN. With 0.6 um rails 1.2 um from the centre line and 8 um switches it was 81.5 and 82.8 fF, 37 fF of it to X.

## What extraction does not see

The extraction is of capacitance only, so it holds neither the strap's resistance nor the rails'. The core's schematic cannot carry them either, because signoff's LVS refuses ideal elements in a drawn block's schematic. For the same reason circuits/core.sp, unit_cell.sp and ladder.sp now hold devices only, and the core's wire loads come from the extraction. The design bench rail (benches/rail.sp) places the cells on both in their drawn slots, with the estimates above, and sweeps the 256 codes with them and again with a small fraction of them in the same run. Its run of 2026-12-21 with the 0.4 um rails (`signoff sim signoff/bodsegdac.toml rail --corner typical,slow,fast --schematic`, schematic cells, no mismatch) gave:

| Corner | Strap drop (uV) | INL with rails (LSB) | INL without (LSB) | Cost (LSB) |
|---|---|---|---|---|
| typical | 65 | 0.079 | 0.002 | 0.077 |
| slow | 62 | 0.073 | 0.002 | 0.071 |
| fast | 66 | 0.087 | 0.002 | 0.085 |

With the 0.6 um rails of the first drawing the cost was 0.050 to 0.059 LSB.

Most of the cost comes from the output rails. A cell's current reaches the load along the rail while part of it returns through the ladder's 2 kohm at slot 13, so the share that reaches the output depends slightly on the cell's slot. The cost is inside the 0.25 LSB that the INL budget holds for gradients and extraction. A rail three times as wide would cut the rails' part to about a third, at the price of output capacitance, which the settling at the fast corner with high resistors and capacitors cannot spare, so we keep the narrow rail.

## Checks

In `signoff run signoff/core.toml` of 2026-12-20 the core had zero DRC errors in both decks, LVS matched 118 devices and 44 ports, and the extracted core met the row inl at the three corners (0.0015, 0.0005 and 0.0036 LSB at typical, slow and fast, no mismatch). The planted fault fault_missing_via leaves out the via from cell 0's switch drain to the OUTP rail, and LVS catches it.
