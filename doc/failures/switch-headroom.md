# Switch in triode at full scale

With the switch pair at W 8 um, the full-scale output at the fast corner with high resistors and capacitors, VDDA 1.98 V, VDDD 1.62 V and 85 C (project corner fast_high_rc) reaches 0.48 V while X sits at 0.65 V. The on switch keeps 0.17 V of VSD against an overdrive of about 0.3 V, so it is deep in triode. Its channel and X then load the output, and the output's own capacitance rises with the code. The transistors' SFDR falls while the settled levels stay linear.

| Code | 0 | 64 | 128 | 192 | 255 |
|---|---|---|---|---|---|
| own capacitance on OUTP, W 8 um (fF) | 183 | 206 | 280 | 433 | 635 |
| own capacitance on OUTP, W 4 um (fF) | 126 | 142 | 180 | 253 | 356 |

The figures are each output's AC capacitance from 25 to 100 MHz less that of a lone 2 pF load capacitor, with the core extracted, at fast_high_rc (`signoff sim signoff/bodsegdac.toml model --corner fast_high_rc --samples 0` with an AC run at each code).

The switch cannot be held in saturation at this corner. A pfet saturates while its drain stays below its gate plus its threshold, which for a gate at VSS is the lvt threshold of about 0.33 V at ff and 85 C, whatever the width. A pfet_01v8 switch has the threshold but needs 1.35 V of VSG at ss and -40 C, which leaves 0.27 V for the source and the cascode. We therefore narrowed the lvt switch, which raises X at every corner and takes less channel.

## Fix

- Switch pair W 4 um in two fingers of 2 um, L 0.35 um. At fast_high_rc X now sits 0.30 V over the full-scale output (headroom bench, switch_headroom_mv = 296.7, extracted core).
- Each switch's drain is the shared middle diffusion, so the output sees half the drain junction of the outer pair. The output rails are 0.4 um wide and run 0.82 um either side of the switch row, clear of the ladder taps.
- The VBC diode goes from W 1.75 um to 2.2 um, so that the higher X does not take the cascode out of saturation at slow and 85 C.
- The bias replica keeps a switch of W 8 um. Its width only sets the replica's X, which its cascode holds away from its source, and at 4 um ngspice's hsa mode stepped gmin at nearly every code of a DC sweep at 31.4 uA (2 to 5 minutes a run against 10 s). Full scale moves by 0.04% between the two.

| Switch pair, cascode | SFDR at fast_high_rc, schematic core | Least stack margin at slow, -40 and 85 C |
|---|---|---|
| W 8 um, 16 um (before) | 53.03 dBc | 151 mV |
| W 4 um, 16 um (adopted) | 56.27 dBc | 91.5 mV (65.5 mV at 31.4 uA) |
| W 4 um, 32 um | 55.83 dBc | 114 mV (90 mV at 31.4 uA) |

The SFDR comes from the dynamic bench on a 20 ps step with the drivers' inputs set by the bench (`signoff sim ... dynamic --corner fast_high_rc --schematic`), and the margins from the headroom bench (extracted core for the adopted sizes, schematic sweeps for the others). The wider cascode buys margin but adds drain capacitance on X, which the triode switch still passes to the output, so we kept the 16 um cascode.
