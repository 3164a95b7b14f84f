# Crossed corners

The three locked corners tie each process corner to one supply, one temperature and one resistor and capacitor corner. The specification allows any supply from 1.62 V to 1.98 V and any temperature from -40 C to 85 C, so we ran the crossings that the locked corners leave out, once and outside CI, to find any figure that is worse away from typical, slow and fast. The locked corners are unchanged.

## Corners

The corners are defined in benches/crossed.toml, which includes signoff/bodsegdac.toml and adds only corners. It is kept out of signoff/ because CI runs every configuration there. VDDD equals VDDA at every corner.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| sf_cold | sf | 1.62 | -40 | nominal |
| sf_hot | sf | 1.62 | 85 | nominal |
| fs_cold | fs | 1.62 | -40 | nominal |
| fs_hot | fs | 1.62 | 85 | nominal |
| slow_low_rc_cold | ss | 1.62 | -40 | low |
| slow_low_rc_hot | ss | 1.62 | 85 | low |
| fast_high_rc | ff | 1.98 | 85 | high |
| fast_low_supply | ff | 1.62 | 85 | low |
| slow_high_supply | ss | 1.98 | 85 | high |

The headroom and settling benches also run at -40 C and 85 C at every corner, because the stack_margin and settling rows carry those temperatures. This adds three conditions at -40 C (fast_low_supply, fast_high_rc and slow_high_supply), which are listed below. It also repeats sf, fs and ss with low resistors at their other temperature, and the repeats gave the same figures as the named corners, so each condition appears once.

## Run

The project corner fast_high_rc of signoff/bodsegdac.toml now carries ff, VDDA 1.98 V, 85 C, high resistors and capacitors with VDDD at 1.62 V, so the crossing named fast_high_rc below, with VDDD at 1.98 V, is fast_high_rc_high_vddd in benches/crossed.toml.

Every figure below comes from one run of `make crossed` on 2026-12-20, which took 10.5 minutes on 6 cores. It simulates the drawn core from its extraction (capacitance only) and the other blocks as schematics with estimated junction areas and wire loads, without mismatch (`--samples 0`). The target writes every printed figure, per bench, to build/records/crossed.md. The driver bench runs in two calls, one a supply, because `signoff sim` refuses a deck fed from VDDD alone when the chosen corners set two values of VDD.

An earlier run of the same target, before the core was drawn, gave the same verdicts on the schematic core. Its worst settling was 6.89 ns and its least stack margin 76.6 mV, at the same corners as below.

## Rerun on the 100 ps step

`make crossed` was run again on 2026-12-21 after the switch pair was narrowed, the VBC diode widened and every transient limited to 100 ps (the circuits and benches of commit be1ac00, the CI run that the README names; 27.2 minutes on 6 workers, extracted core, schematic blocks, no mismatch). The nine crossings and the project corner fast_high_rc each ran the rows below, with the temperatures that the rows carry. Nothing failed.

- The worst settling is 7.455 ns at fast_high_rc and 85 C, and 7.374 ns with VDDD at 1.98 V, against 7.64 ns in the first record and the 8 ns limit.
- The worst code error of the function bench is 0.082 LSB at fast_high_rc.
- The least stack margin is 81.8 mV at sf, 1.62 V, -40 C, and 56.0 mV at 31.4 uA at the same corner, against the 50 mV floor. The project rows judge the margin at slow alone, so this case is recorded here and not in CI.
- The least switch headroom is 297 mV, at fast_high_rc.
- The driver's crossing reaches 0.125 V at fast_high_rc with VDDD at 1.98 V, against 0.15 V, and the settle bench's in-circuit crossing 0.073 V. The driver bench reported no early capture, setup failure or missing event at any corner.
- The settle bench's X dip reaches 248 mV at fast_high_rc with VDDD at 1.98 V and -40 C.

| Corner | Temperature (C) | dnl (LSB) | function (LSB) | function_typical (LSB) | inl (LSB) | inl_slow_hot (LSB) | settling (ns) | settling_6ns (ns) | settling_fast_high_rc (ns) | stack_margin (mV) | stack_margin_half (mV) | switch_headroom (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_high_rc | -40 |  |  |  |  |  | 6.7941 | 6.7941 |  | 124.2 | 100.4 |  |
| fast_high_rc | 85 | 0.0005 | 0.0815 | 0.0815 | 0.0033 | 0.0033 | 7.455 | 7.455 | 7.455 | 171.5 | 143.4 | 296.7 |
| fast_high_rc_high_vddd | -40 |  |  |  |  |  | 6.6238 | 6.6238 |  | 124.2 | 100.4 |  |
| fast_high_rc_high_vddd | 85 | 0.0005 | 0.0797 | 0.0797 | 0.0033 | 0.0033 | 7.3737 | 7.3737 | 7.3737 | 171.5 | 143.4 | 296.7 |
| fast_low_supply | -40 |  |  |  |  |  | 5.4761 | 5.4761 |  | 111.8 | 88.3 |  |
| fast_low_supply | 85 | 0.0003 | 0.0181 | 0.0181 | 0.0025 | 0.0025 | 5.4707 | 5.4707 | 5.4707 | 158.1 | 130.9 | 364.1 |
| fs_cold | -40 | 0.0002 | 0.0153 | 0.0153 | 0.0019 |  | 5.652 | 5.652 | 5.652 | 128 | 102.9 | 381.8 |
| fs_cold | 85 |  |  |  |  | 0.004 | 5.924 | 5.924 |  | 169.6 | 147.7 |  |
| fs_hot | -40 |  |  |  |  |  | 5.652 | 5.652 |  | 128 | 102.9 |  |
| fs_hot | 85 | 0.0006 | 0.0292 | 0.0292 | 0.004 | 0.004 | 5.924 | 5.924 | 5.924 | 169.6 | 147.7 | 321.3 |
| sf_cold | -40 | 0.0001 | 0.02 | 0.02 | 0.0008 |  | 5.7198 | 5.7198 | 5.7198 | 81.8 | 56 | 601.2 |
| sf_cold | 85 |  |  |  |  | 0.0028 | 5.8473 | 5.8473 |  | 119 | 92 |  |
| sf_hot | -40 |  |  |  |  |  | 5.7198 | 5.7198 |  | 81.8 | 56 |  |
| sf_hot | 85 | 0.0003 | 0.0196 | 0.0196 | 0.0028 | 0.0028 | 5.8473 | 5.8473 | 5.8473 | 119 | 92 | 472.8 |
| slow_high_supply | -40 |  |  |  |  |  | 6.4143 | 6.4143 |  | 106.4 | 78.3 |  |
| slow_high_supply | 85 | 0.0003 | 0.0619 | 0.0619 | 0.0022 | 0.0022 | 7.0902 | 7.0902 | 7.0902 | 150.1 | 117.3 | 407.4 |
| slow_low_rc_cold | -40 | 0.0001 | 0.0133 | 0.0133 | 0.0005 |  | 5.6206 | 5.6206 | 5.6206 | 92 | 65.7 | 617.2 |
| slow_low_rc_cold | 85 |  |  |  |  | 0.0018 | 5.6334 | 5.6334 |  | 133.5 | 104.4 |  |
| slow_low_rc_hot | -40 |  |  |  |  |  | 5.6206 | 5.6206 |  | 92 | 65.7 |  |
| slow_low_rc_hot | 85 | 0.0002 | 0.0157 | 0.0157 | 0.0018 | 0.0018 | 5.6334 | 5.6334 | 5.6334 | 133.5 | 104.4 | 498.7 |

The run's full output, with every figure of every bench, is build/records/crossed.md. The tables of the first record follow.

## Results

Limits are those of the configuration's rows. The test prediction limit applies to mismatch samples, and these runs have none, so the column shows the nominal prediction error only.

| Corner | Temperature (C) | INL (LSB, max 0.9) | DNL (LSB, max 0.6) | Stack margin (mV, min 50) | Settling (ns, max 8) | Code error (LSB, max 1) | Test prediction error (LSB, max 0.15) | Driver crossing (V, max 0.15) |
|---|---|---|---|---|---|---|---|---|
| sf_cold | -40 | 0.0005 | 0.0003 | 140.0 | 5.703 | 0.0256 | 0.0057 | 0.049 |
| sf_hot | 85 | 0.0020 | 0.0002 | 125.4 | 5.884 | 0.0203 | 0.0099 | 0.064 |
| fs_cold | -40 | 0.0015 | 0.0002 | 170.1 | 5.743 | 0.0185 | 0.0077 | 0.065 |
| fs_hot | 85 | 0.0043 | 0.0007 | 151.7 | 6.029 | 0.0392 | 0.0132 | 0.093 |
| slow_low_rc_cold | -40 | 0.0004 | 0.0003 | 96.6 | 6.584 | 0.0207 | 0.0090 | 0.056 |
| slow_low_rc_hot | 85 | 0.0025 | 0.0003 | 76.2 | 5.770 | 0.0296 | 0.0130 | 0.072 |
| fast_low_supply | 85 | 0.0047 | 0.0007 | 99.8 | 5.595 | 0.0364 | 0.0129 | 0.084 |
| fast_low_supply | -40 | | | 121.0 | 5.601 | | | |
| fast_high_rc | 85 | 0.0032 | 0.0005 | 221.1 | 7.638 | 0.1098 | 0.0070 | 0.113 |
| fast_high_rc | -40 | | | 236.8 | 6.487 | | | |
| slow_high_supply | 85 | 0.0021 | 0.0003 | 197.2 | 6.798 | 0.0570 | 0.0072 | 0.099 |
| slow_high_supply | -40 | | | 211.2 | 6.199 | | | |

The driver bench reported early_capture = 0, setup_fail = 0 and missing_events = 0 at every corner. The driver is a schematic in every run, so its figures did not change when the core was drawn.

| Corner | Temperature (C) | CLK to crossing (ns) | Idle current (nA) | CLK load (fF) | Output resistance, low (kohm) | Output resistance, high (kohm) |
|---|---|---|---|---|---|---|
| sf_cold | -40 | 0.213 | 0.27 | 1.50 | 1.84 | 15.7 |
| sf_hot | 85 | 0.228 | 3.3 | 1.60 | 2.54 | 14.4 |
| fs_cold | -40 | 0.236 | 0.34 | 1.54 | 2.40 | 11.0 |
| fs_hot | 85 | 0.266 | 44.7 | 1.64 | 3.34 | 11.1 |
| slow_low_rc_cold | -40 | 0.262 | 0.27 | 1.47 | 2.55 | 15.0 |
| slow_low_rc_hot | 85 | 0.291 | 2.1 | 1.57 | 3.66 | 14.7 |
| fast_low_supply | 85 | 0.210 | 78.9 | 1.67 | 2.40 | 10.6 |
| fast_high_rc | 85 | 0.167 | 157.7 | 1.72 | 2.11 | 8.98 |
| slow_high_supply | 85 | 0.224 | 3.4 | 1.63 | 3.06 | 12.1 |

The remaining figures are not judged by any row. The in-circuit crossing is that of cell 0's switch gates in the settling bench, and X is the common source node of its switch pair.

| Corner | Temperature (C) | Full scale (mA) | Full-scale swing (V) | In-circuit crossing (V) | X rise (mV) | X dip (mV) | Cell reading, test mode (uA) | Source margin, source bench (mV) | Cell output resistance (Mohm) |
|---|---|---|---|---|---|---|---|---|---|
| sf_cold | -40 | 0.950 | 0.727 | 0.009 | 14.0 | 239 | 41.93 | 140 | 41.5 |
| sf_hot | 85 | 0.986 | 0.800 | 0.017 | 7.5 | 206 | 41.84 | 126 | 16.5 |
| fs_cold | -40 | 0.973 | 0.744 | 0.013 | 10.9 | 218 | 42.49 | 170 | 20.7 |
| fs_hot | 85 | 1.001 | 0.812 | 0.038 | 9.0 | 191 | 41.89 | 152 | 8.6 |
| slow_low_rc_cold | -40 | 0.957 | 0.623 | 0.010 | 13.1 | 218 | 38.96 | 97 | 26.4 |
| slow_low_rc_hot | 85 | 0.990 | 0.682 | 0.019 | 13.6 | 200 | 38.82 | 76 | 8.2 |
| fast_low_supply | 85 | 0.998 | 0.694 | 0.026 | 12.9 | 210 | 39.43 | 99 | 5.6 |
| fast_low_supply | -40 | 0.967 | | 0.009 | 17.1 | 250 | | | |
| fast_high_rc | 85 | 1.035 | 0.959 | 0.044 | 13.3 | 282 | 45.93 | 223 | 16.9 |
| fast_high_rc | -40 | 1.017 | | 0.012 | 13.1 | 384 | | | |
| slow_high_supply | 85 | 1.027 | 0.944 | 0.030 | 5.1 | 297 | 45.66 | 198 | 30.8 |
| slow_high_supply | -40 | 1.007 | | 0.007 | 20.3 | 387 | | | |

## Failures and close margins

No judged figure fails at a crossed corner, and no block stops working. The following came within reach of a limit or missed a stretch goal:

- Settling reaches 7.64 ns at fast_high_rc and 85 C (ff, 1.98 V, high resistors and capacitors), against 7.24 ns at the locked slow corner and 85 C. The output pole is set by the loads, so high resistors and capacitors at 85 C are the worst case whatever the process. The 8 ns limit holds with 0.36 ns to spare. The 6 ns stretch goal is missed at 8 of the 18 conditions.
- The stack margin falls to 76.2 mV at ss with low resistors, 1.62 V and 85 C, against the 50 mV minimum and 173 mV at the locked slow corner and 85 C. The cascode's bias takes its source's headroom from three ladder units, so low resistors leave the source less VSD. The row is judged at the slow corner alone, which has high resistors, so this case is recorded here and not in CI.
- The driver's crossing reaches 0.113 V at fast_high_rc against the 0.15 V limit, the same as at the locked fast corner, because the driver bench holds none of the PDK's resistors or capacitors.
- The source bench failed at every corner in the first run, and at typical too, because its deck placed unit_cell while including circuits/core.sp, which signoff drops once the core is a cell. The deck now includes circuits/unit_cell.sp, and the run above measured it.

## After the bias rework

The table above predates the bias rework with EN. Once VBC came from the lvt diode in place of three ladder units, the headroom and supply benches were run again at the nine crossed corners, each at -40 and 85 C and at IBIAS 62.75 uA and 31.4 uA (`signoff sim benches/crossed.toml headroom supply --corner <the nine> --samples 0 --at ibias=62.75u,31.4u` on 2026-12-20, extracted core).

- The least stack margin is 140 mV at 62.75 uA (sf, 1.62 V, -40 C) and 94.9 mV at 31.4 uA (the same corner). At ss with low resistors and 85 C it is now 202 mV, against 76.2 mV before, because the source's VSD no longer depends on the resistors.
- Full scale moves 6.4 to 10.8 LSB from VDDA 1.62 V to 1.98 V (fs at 85 C to sf at -40 C), in line with the locked corners, and the 10 MHz ripple gain is 21 to 60 mV/V.

The settling, function, static, testmode and driver runs of the table were not repeated.

## With the cascoded bias drawn

The cascoded mirror moved the headroom and supply figures, so we ran those two benches again at the crossings with `signoff sim benches/crossed.toml headroom supply --corner sf_cold,sf_hot,fs_cold,fs_hot,slow_low_rc_cold,slow_low_rc_hot,sf_cold_high_rc --samples 0 -j 6` on 2026-12-21 at commit 65130ec, with every block extracted. The other benches of `make crossed` were not repeated. sf_cold_high_rc is the project corner of signoff/bodsegdac.toml (sf, 1.62 V, -40 C, high resistors and capacitors), which CI also runs.

| Corner | Stack margin, -40 C / 85 C (mV) | At 31.4 uA, -40 C / 85 C (mV) | Full-scale change (LSB) | Ripple gain (mV/V) |
|---|---|---|---|---|
| sf_cold, sf_hot | 91.8 / 91.0 | 68.7 / 106.9 | 0.74 (cold), 0.45 (hot) | 52.5 (cold), 34.9 (hot) |
| fs_cold, fs_hot | 145.0 / 135.7 | 122.7 / 168.6 | 0.54 (cold), 0.38 (hot) | 37.7 (cold), 32.7 (hot) |
| slow_low_rc_cold, slow_low_rc_hot | 103.4 / 99.9 | 79.4 / 120.2 | 0.55 (cold), 0.37 (hot) | 40.5 (cold), 30.2 (hot) |
| sf_cold_high_rc | 91.5 / 79.7 | 68.7 / 106.8 | 0.75 | 59.1 |

At full current no crossing comes closer than the slow corner at 85 C (75.3 mV in the same commit). At 31.4 uA the least margin is at sf, 1.62 V, -40 C (68.7 mV, against 79.4 mV at slow), as the review found. The supply rows are worst at sf_cold_high_rc, where the ripple gain keeps 0.9 mV/V of the 60 mV/V limit.
