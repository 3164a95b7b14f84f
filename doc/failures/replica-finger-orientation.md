# Replica fingers of mixed orientation

With the bias drawn, the models configuration's CI run of commit 0533979 took 39 minutes, and one model run failed. At typical, sample 2, the model bench refused its own cell currents: with both outputs held at 0 V, the cell that the ladder's top bit steers to OUTP gave exactly 0 A (code slot 275) while OUTN gave the rest, so sfdr_model and model_agreement had no value for that sample. The static, testmode and model benches, all DC sweeps, ran 3 to 7 times longer than with the bias as a schematic (static 24 s a run on average, model 47 s, testmode 45 s, from the file times of that run).

Cause. In every extraction of the bias, Magic wrote a finger's right-hand diffusion first, as its drain. The replica's source was drawn, like the cell's, as one six-finger device with shared diffusions, so the fingers alternate and the extraction gave three fingers with VDDA as drain and three with RS as drain. The replica sets VBP, and with its parallel fingers written both ways round ngspice's Newton failed at about half the points of every DC sweep and stepped gmin. The zero current was one of those points. The cells' own sources, written both ways round alike, do no harm, because VBP drives them rather than being set by them.

What the deck of the failed run showed, run by ngspice with the kit's ngbehavior=hsa, nominal typical, counting the points of the 256-code sweep that stepped gmin:

| Bias in the deck | Points |
|---|---|
| extracted, as drawn (three fingers each way) | 128 |
| extracted, all six fingers with VDDA as source | 10 |
| extracted, all six fingers with VDDA as drain | 2 |
| schematic (one device, nf=6) | 1 |

Merging the mirror's or the cascode's fingers changed nothing there (88 and 98 points). With the source mended, the static bench of signoff sim at slow, -40 C still stepped gmin at 2 to 241 of its 256 points over the 30 samples, and at 31.4 uA at 210 to 256 points. In the deck of sample 1 at 31.4 uA (256 points, 51 s) the cascode's two shared-diffusion fingers, written both ways round, were the cause: written the same way round they gave 0 points, while turning the switch's fingers gave 255.

Fix. The replica's source is six single-finger devices, each with its own diffusions and VDDA on its right, and its cascode two single fingers with RX on their right, so that the extraction writes every source finger as VDDA, VBP, RS and every cascode finger as RX, VBC, RS (read in the extraction of signoff/bias.toml). The n-well that the guard rings of the two multi-finger devices tied to VDDA now has two taps of its own, one beside the source's last finger and one beside the cascode, within the kit's 15 um latch-up reach. The model bench at typical, nominal and samples 1 to 3, steps gmin at 0 to 2 points (signoff sim, 2026-12-21), and sample 2 gives its cell currents again. The static deck of sample 1 at 31.4 uA, slow, -40 C steps gmin at no point and runs in 10 s, against 51 s.

Cost. The replica's source diffusion is 16.1 um wide against 12.8 um, and its junctions 15.66 um2 a side against 7.83 and 10.44 um2, which only the bias's own lines see. The cell keeps its shared diffusions, so replica and cell now differ in how their diffusions end. The kit's models as extracted here take no stress parameters, so no simulation sees that difference. On silicon it would shift full scale as a whole, which the full-scale tolerance takes, and not the linearity.
