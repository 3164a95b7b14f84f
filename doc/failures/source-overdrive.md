# Overdrive of the current source

The source was sized at W/L 30 (54 um by 1.8 um, 97 um2) for about 0.3 V of overdrive, which with the kit's Avt of 5.86 mV um gives 0.4% current sigma. In the kit's models the device carries 62.75 uA at about 0.2 V of overdrive, so the same area matches worse. The source bench (`signoff sim signoff/bodsegdac.toml source`, schematic, 2026-12-19) gives:

| Condition | VSG (V) | Overdrive (V) | Source margin (mV) |
|---|---|---|---|
| typical | 1.27 | 0.23 | 155 |
| slow, -40 C | 1.36 | 0.20 | 186 |
| slow, 85 C | 1.21 | 0.24 | 174 |

With 30 mismatch samples at typical, the ratio of two cells on the same bias has a sigma of 0.70%, so one cell has about 0.50% against the 0.4% planned.

We kept W/L 30, because a smaller W/L with 0.3 V of overdrive would put VBP below 0.15 V at the slow corner and cold, where the NMOS sink under the bias replica needs more than that. In the first cut's sign-off run of 2026-12-19 (schematic, static bench as a transient) the 30-sample static run reached 0.44 LSB of INL and 0.27 LSB of DNL at worst, against 0.9 and 0.6 LSB. With the core drawn, the CI run of 2026-12-20 gives 0.33 LSB of INL at typical and 0.39 LSB at slow over 30 samples, and the 300-sample yield run 0.50 LSB at worst (extracted core). The random share of the INL budget (0.45 LSB) is nearly used up, so the drawn core must hold its gradients and extraction error to the remaining 0.25 LSB. A larger gate area at the same W/L is the next step if the extracted core needs margin.
