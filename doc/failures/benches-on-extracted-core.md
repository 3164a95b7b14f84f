# Benches on the extracted core

Once the core was listed with its layout, every bench simulated Magic's flat extraction in place of the schematic, and three benches broke in the first runs on 2026-12-20.

- The static bench saved the S and X nodes of every cell for the stack margin. signoff renames such a probe to the extraction's net name (v(xcore.xcell0.s) becomes v(xcore.xcell0_s)), which only works where LVS matches. Under the planted fault fault_ladder_shunt the layout no longer matches, the probe found no vector, ngspice stopped, and the fault counted as not caught (`signoff run signoff/bodsegdac.toml --only faults`). Fix: the stack margin moved to a bench of its own, headroom, and the static bench now saves only OUTP and OUTN. The fault is caught at 1.41 LSB. The headroom post script reads either form of the name, and takes VDS(sat) from the bias replica, because the extracted devices are renumbered and @m probes no longer reach them.
- The settle bench saved v(xdut.xcore.xcell0.x). signoff renames a probe one level down but not two, so the run stopped with "no such vector" (`signoff sim signoff/bodsegdac.toml settle`). Fix: the deck names the net as the extraction does, v(xdut.xcore.xcell0_x), with a comment saying why. The settle bench no longer runs with `--schematic`.
- The source bench placed unit_cell while including circuits/core.sp. signoff drops the deck's copy of a listed cell's files, and unit_cell is no longer a cell of its own, so ngspice found no unit_cell (first run of `make crossed`). Fix: the deck includes circuits/unit_cell.sp, which signoff leaves in place.
