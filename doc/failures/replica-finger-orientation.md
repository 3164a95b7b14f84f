# Replica fingers of mixed orientation

With the bias drawn, the models configuration's CI run of commit 0533979 took 39 minutes, and one model run failed. At typical, sample 2, the model bench refused its own cell currents: with both outputs held at 0 V, the cell that the ladder's top bit steers to OUTP gave exactly 0 A (code slot 275) while OUTN gave the rest, so sfdr_model and model_agreement had no value for that sample. The static, testmode and model benches, all DC sweeps, ran 3 to 7 times longer than with the bias as a schematic (static 24 s a run on average, model 47 s, testmode 45 s, from the file times of that run).

Cause. ngspice under the kit's ngbehavior=hsa, which signoff sets, solves every point of a DC sweep as a fresh operating point, and falls back to gmin stepping wherever that fresh Newton fails (doc/failures/bias-cascode-dc-sweeps.md). How the extraction writes the replica's fingers moved how often it failed. In every extraction of the bias, Magic wrote a finger's right-hand diffusion first, as its drain. The replica's source was drawn, like the cell's, as one six-finger device with shared diffusions, so the fingers alternate and the extraction gave three fingers with VDDA as drain and three with RS as drain. With the replica's fingers written both ways round, Newton failed at about half the points of every DC sweep, and the zero current was one of those points.

What the deck of the failed run showed, run by ngspice with the kit's ngbehavior=hsa, nominal typical, counting the points of the 256-code sweep that stepped gmin:

| Bias in the deck | Points |
|---|---|
| extracted, as drawn (three fingers each way) | 128 |
| extracted, all six fingers with VDDA as source | 10 |
| extracted, all six fingers with VDDA as drain | 2 |
| schematic (one device, nf=6) | 1 |

Merging the mirror's or the cascode's fingers changed nothing there (88 and 98 points). With the source mended, the static bench of signoff sim at slow, -40 C still stepped gmin at 2 to 241 of its 256 points over the 30 samples, and at 31.4 uA at 210 to 256 points. In the deck of sample 1 at 31.4 uA (256 points, 51 s) the cascode's two shared-diffusion fingers, written both ways round, were the cause: written the same way round they gave 0 points, while turning the switch's fingers gave 255.

Fix. The replica's source is six single-finger devices, each with its own diffusions and VDDA on its right, its cascode two single fingers with RX on their right, and its switch two single fingers with VBP on their right, so that the extraction writes every source finger as VDDA, VBP, RS, every cascode finger as RX, VBC, RS and every switch finger as VBP, VSS, RX (read in the extraction of signoff/bias.toml). The switch came last: in the CI run of commit 1b30d88, with the source and cascode mended, the model bench at typical, sample 10, stepped gmin at 154 of 256 points, and turning the switch's fingers the same way round took that to 7. The n-well that the guard rings of the two multi-finger devices tied to VDDA now has two taps of its own, one beside the source's last finger and one beside the cascode, within the kit's 15 um latch-up reach. The model bench at typical, nominal and samples 1 to 3, steps gmin at 0 to 2 points (signoff sim, 2026-12-21), and sample 2 gives its cell currents again. The static deck of sample 1 at 31.4 uA, slow, -40 C steps gmin at no point and runs in 10 s, against 51 s.

Cost. The replica's source diffusion is 16.1 um wide against 12.8 um, and its junctions 15.66 um2 a side against 7.83 and 10.44 um2, which only the bias's own lines see. The cell keeps its shared diffusions, so replica and cell now differ in how their diffusions end. The kit's models as extracted here take no stress parameters, so no simulation sees that difference. On silicon it would shift full scale as a whole, which the full-scale tolerance takes, and not the linearity.

What the single fingers did not mend. The extracted bias still made ngspice step gmin at many points of some DC sweeps, with counts that moved with the order of the extracted devices (moving the four enable-inverter devices to the end of the extracted bias took one static deck from 256 points to 1). That was the fresh Newton of every sweep point, not the circuit. Since the sweeps start from the point before, the DC benches step gmin at a handful of points at most, with either orientation. The replica keeps its single fingers, because they make the extraction write each kind of finger one way round.

Wrong points. While ngspice stepped gmin, a DC sweep point could end on a wrong solution. The model bench held both outputs through 1 mohm, and a held state then read 3 to 6% off in current: at typical, sample 2, one cell read exactly 0 A, and in the CI run of commit 1b30d88 the top ladder cell of typical, sample 10 read the current of another state, which gave a model INL of 3.6 LSB and an SFDR of 41.7 dBc. In the 34 model runs of one design run with 1 mohm, the upward held sweeps had one point more than 0.3% off the total current of its state (slow, sample 4) and one smaller miss that still gave a model_agreement of 0.103 LSB (slow, sample 2). The same held sweeps run downwards, tried as a check, had 72 such points in 46 of their 68 sweeps, so running the sweeps both ways and keeping the reading that adds up was given up. With the outputs held through 1 ohm and the levels read (doc/model.md), the two failing decks gave no wrong point, and the 34 runs of `signoff sim signoff/bodsegdac.toml model` met every row, model_agreement at 0.0048 LSB at worst against 0.0038 LSB in the CI run of commit be1ac00 (design run of 2026-12-21 at commit 71b058c). The 256-code sweeps run with the fixture open, where no wrong point has been seen, and the static bench's INL rows would show one as a spike of one code.
