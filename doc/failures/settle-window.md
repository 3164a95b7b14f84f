# Settling window and clock feedthrough

The first settling figure was 25.7 ns at the slow corner (`signoff sim signoff/bodsegdac.toml settle --corner slow --at temp=-40,85`, schematic), although the output reached the band in 6 to 7 ns. Every later clock edge kicks the differential output by about 3 mV (close to 1 LSB) for 0.3 ns, with the sign of the side that carries the current, and the measurement window ran to the end of a three-slot hold, across four more edges. The kick comes from the clocked pull-down stacks of the drivers, which couple the buffered clock into both switch gates. In the same run the high gate dips by about 90 mV, the low gate falls about 60 mV below VSS, and X moves by 25 to 40 mV at each edge.

Fix: the window ends 0.3 ns before the next update edge, so the step must settle within its own clock period. The kick at the falling clock edge, 5 ns after the update, still counts. The kick itself was removed later by buffering the switch gates from a slave latch of their own (doc/failures/clock-kick.md), and the project rows clock_kick, clock_kick_nominal and clock_kick_half now hold it to 0.5 LSB.
