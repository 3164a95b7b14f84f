# Rail bench stalled without its rails

The rail bench sweeps the codes twice in one run, with the estimated strap and rail resistances and then with the resistances taken out by `alterparam`, so that both sweeps see one mismatch sample. Taken down to 1 mohm (strap and rails alike), or to 1 uohm, the second sweep's operating point went through gmin and source stepping at every code, took minutes and failed at the first code in one corner (`signoff sim signoff/bodsegdac.toml rail --corner typical,slow,fast`, 2026-12-20, schematic cells).

Fix: the second sweep keeps 10 mohm of strap and 0.1 ohm of rail, 2.4% and 0.5% of the estimates, which converges at once. What is left of the rails there costs under 0.001 LSB, so the difference of the two sweeps is the rails' cost.
