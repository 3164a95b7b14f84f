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

The static and settling benches also run at -40 C and 85 C at every corner, because the stack_margin and settling rows carry those temperatures. This adds three conditions at -40 C (fast_low_supply, fast_high_rc and slow_high_supply), which are listed below. It also repeats sf, fs and ss with low resistors at their other temperature, and the repeats gave the same figures as the named corners, so each condition appears once.

## Run

Every figure below comes from one run of `make crossed`, started at 01:28 UTC on 2026-12-20, which took 15 min 32 s on 3 cores. It simulates the schematic with estimated junction areas. The core was not drawn yet when it ran, so nothing is extracted. The circuits and benches it read are those of commit 5a60659. The target runs each bench without mismatch (`--samples 0`) and writes every printed figure, per bench, to build/records/crossed.md.

The driver bench runs in two calls, one per supply, because `signoff sim` refuses it when the chosen corners set two values of VDD (see below).

## Results

Limits are those of the configuration's rows. The test prediction limit applies to mismatch samples, and these runs have none, so the column shows the nominal prediction error only.

| Corner | Temperature (C) | INL (LSB, max 0.9) | DNL (LSB, max 0.6) | Stack margin (mV, min 50) | Settling (ns, max 8) | Code error (LSB, max 1) | Test prediction error (LSB, max 0.15) | Driver crossing (V, max 0.15) |
|---|---|---|---|---|---|---|---|---|
| sf_cold | -40 | 0.0003 | 0.0001 | 140.4 | 5.628 | 0.0142 | 0.0057 | 0.049 |
| sf_hot | 85 | 0.0021 | 0.0002 | 125.6 | 5.686 | 0.0146 | 0.0100 | 0.064 |
| fs_cold | -40 | 0.0014 | 0.0002 | 169.9 | 5.567 | 0.0103 | 0.0076 | 0.065 |
| fs_hot | 85 | 0.0042 | 0.0007 | 151.6 | 5.638 | 0.0286 | 0.0131 | 0.093 |
| slow_low_rc_cold | -40 | 0.0003 | 0.0001 | 97.0 | 6.800 | 0.0129 | 0.0090 | 0.056 |
| slow_low_rc_hot | 85 | 0.0026 | 0.0003 | 76.6 | 5.614 | 0.0145 | 0.0131 | 0.072 |
| fast_low_supply | 85 | 0.0047 | 0.0007 | 99.5 | 5.471 | 0.0242 | 0.0129 | 0.084 |
| fast_low_supply | -40 | 0.0009 | 0.0001 | 120.6 | 5.512 | | | |
| fast_high_rc | 85 | 0.0031 | 0.0005 | 220.8 | 6.885 | 0.0547 | 0.0070 | 0.113 |
| fast_high_rc | -40 | 0.0012 | 0.0001 | 236.4 | 5.947 | | | |
| slow_high_supply | 85 | 0.0021 | 0.0003 | 197.5 | 6.299 | 0.0292 | 0.0073 | 0.099 |
| slow_high_supply | -40 | 0.0003 | 0.0000 | 211.6 | 5.916 | | | |

The driver bench reported early_capture = 0, setup_fail = 0 and missing_events = 0 at every corner. Its other figures are below.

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

| Corner | Temperature (C) | Full scale (mA) | Full-scale swing (V) | In-circuit crossing (V) | X rise (mV) | X dip (mV) | Cell reading, test mode (uA) | Two-sided prediction error (LSB) | Test reads, P and N (uA) |
|---|---|---|---|---|---|---|---|---|---|
| sf_cold | -40 | 0.9573 | 0.732 | 0.016 | 15.3 | 376 | 42.24 | 0.0057 | 42.30, 42.29 |
| sf_hot | 85 | 0.9918 | 0.804 | 0.026 | 16.1 | 307 | 42.07 | 0.0100 | 42.11, 42.10 |
| fs_cold | -40 | 0.9656 | 0.739 | 0.020 | 20.2 | 354 | 42.19 | 0.0076 | 42.24, 42.24 |
| fs_hot | 85 | 0.9956 | 0.807 | 0.042 | 15.8 | 245 | 41.65 | 0.0131 | 41.65, 41.65 |
| slow_low_rc_cold | -40 | 0.9586 | 0.624 | 0.015 | 19.7 | 362 | 39.04 | 0.0090 | 39.03, 39.01 |
| slow_low_rc_hot | 85 | 0.9911 | 0.684 | 0.033 | 12.7 | 277 | 38.88 | 0.0131 | 38.89, 38.89 |
| fast_low_supply | 85 | 0.9966 | 0.693 | 0.032 | 12.9 | 282 | 39.37 | 0.0129 | 39.34, 39.34 |
| fast_low_supply | -40 | 0.9652 | 0.633 | 0.018 | 15.0 | 412 | | | |
| fast_high_rc | 85 | 1.0339 | 0.958 | 0.058 | 24.8 | 422 | 45.86 | 0.0070 | 45.86, 45.85 |
| fast_high_rc | -40 | 1.0148 | 0.887 | 0.021 | 22.8 | 652 | | | |
| slow_high_supply | 85 | 1.0285 | 0.945 | 0.039 | 8.3 | 456 | 45.73 | 0.0073 | 45.73, 45.72 |
| slow_high_supply | -40 | 1.0090 | 0.875 | 0.017 | 24.4 | 667 | | | |

## Failures and close margins

No judged figure fails at a crossed corner. The following failed to run, missed a stretch goal or came within reach of a limit:

- The source bench fails at every corner with the ngspice error `unknown subckt: xcell outp outn vss vddd vbp vbc vdda unit_cell`, so no source margin was measured. It fails the same way at typical with signoff/bodsegdac.toml, so the cause is the bench and not the crossings. The deck instantiates unit_cell, which is one file of the core cell's schematic but not a cell of its own, so signoff drops the deck's include of circuits/core.sp and supplies only bias.
- `signoff sim` refuses the driver bench when the chosen corners set two supplies, with `SIGNOFF ERROR: the deck of bench driver never uses {vdd}, which this row or its corners set`. The deck is fed from VDDD alone. The same happens with the locked corners typical, slow and fast in one call.
- The 6 ns settling stretch goal is missed at fast_high_rc, 85 C (6.885 ns), at slow_low_rc_cold, -40 C (6.800 ns) and at slow_high_supply, 85 C (6.299 ns). The 8 ns limit holds everywhere, with 1.1 ns to spare at worst.
- The stack margin falls to 76.6 mV at ss with low resistors, 1.62 V and 85 C, against the 50 mV minimum. It is 97.0 mV at -40 C and 99.5 mV at fast_low_supply. The stack_margin row is judged at the slow corner alone, where the same bench gives 173.3 mV at 85 C and 185.5 mV at -40 C (`signoff sim signoff/bodsegdac.toml static --corner slow --samples 0` on a copy of commit 5a60659, schematic, 2026-12-20). Low resistors, not high ones, set the worst headroom, so the slow corner does not cover it.
- The driver's crossing reaches 0.113 V at fast_high_rc against the 0.15 V limit. The locked fast corner gives the same 0.113 V (`signoff sim signoff/bodsegdac.toml driver --corner fast --samples 0` on the same copy), because the driver bench contains none of the kit's resistors or capacitors.
- X dips by up to 667 mV during a full-scale step at 1.98 V and -40 C (652 mV at fast_high_rc, -40 C), against 245 to 412 mV at 1.62 V. No row judges the dip.
