# Ladder-shunt fault not caught by the model's SFDR

The plan aimed one circuit fault at the model's spectrum: the N3 shunt of the P ladder drawn as one unit (R) instead of two (2R). It is caught by the static INL (1.41 LSB) but not by the model's SFDR row. The model follows the faulted transistors closely (inl_error_lsb 0.002 LSB), and its SFDR at 10.16 MHz falls from 58.3 dBc to 53.3 dBc at typical, slow and fast (model bench, extracted core, no mismatch, 2026-12-20), which stays above the 50 dBc floor.

Cause: the slip scales all four LSB weights of the P side by 0.8, which gives 1.4 LSB of a sawtooth error that repeats every 16 codes. A hand calculation of the same ladder with ideal cells (weights from the nodal equations, spectrum of the held codes) gives 53.2 dBc, in line with the model. The SFDR reaches 50 dBc only at about 2.3 LSB of such an error.

What we did: the entry fault_ladder_shunt_model stays in signoff/bodsegdac.toml and in signoff/pending as a listed miss. A second slip in the same place, fault_ladder_shunt_open (the lower unit of that shunt left without its contacts, so N3 of the P ladder has no shunt), scales the weights by 4/3 and gives 2.37 LSB of INL and 48.5 dBc on the model at typical. It is aimed at sfdr_model. The design and the 50 dBc floor are unchanged.

In the CI run of 2026-12-20 (commit f81a9ee, extracted core) the 30 runs of sfdr_model gave 52.98 to 53.91 dBc with fault_ladder_shunt_model, so it stays a listed miss, and 47.55 to 50.25 dBc with fault_ladder_shunt_open, 28 of the 30 under the floor, so that fault is caught.

The model's three rows with the slip planted, on the extracted core:

| Attempt | Row and limit | Clean core | With the slip |
|---|---|---|---|
| 1 | sfdr_model, 50 dBc at least | 57.25 dBc at worst (CI run, 30 runs) | 52.98 dBc at worst (CI run, 30 runs) |
| 2 | sfdr_model_24m, 56 dBc at least (stretch, gates nothing) | 56.16 dBc at worst (CI run) | 53.67 to 53.69 dBc (typical, slow and fast, no mismatch, model bench in a patched copy) |
| 3 | model_agreement, 0.1 LSB at most | 0.005 LSB at worst (CI run) | 0.0006 to 0.0052 LSB (same patched copy) |

The model follows the slip, as it should, so the agreement row cannot see it, and neither tone reaches its floor.
