# Wake record too short at half full scale

With the cascoded bias drawn, the stretch row wake_up_half had no value at slow and 31.4 uA: the wake bench reads the settled level over the last 100 ns of its 1.2 us record, and there the output still moved by 0.55 to 0.84 LSB, so the measurement refused it (design run on the bias configuration's branch, 2026-12-21). The 16 pF of gate capacitance that now holds VBP to VDDA must be discharged by the sink at half the current.

Fix. The record is 2.1 us. The same run on commit c2d257d gives 1108 ns at -40 C and 1097 ns at 85 C, so the row is printed again, but it misses the 1 us that it aims at. wake_up at 62.75 uA is 685 ns against its 1 us limit (CI run of commit 1a50ee5, layout).
