# Function bench starting with the slave latches halfway

With the buffered driver and the cascoded bias, the function row failed in the CI run of commit 883b0eb: 1.57 LSB at slow and 0.63 LSB at typical, against 0.09 LSB at worst before. The error fell from 1.57 LSB at the first code after 127/128 to 0.3 LSB ninety nanoseconds later, and OUTP plus OUTN, which follows the total cell current, fell from 478.5 mV at the start of the record to 439.6 mV at slot 25 (slow).

Cause. The operating point left each driver's new slave latch halfway, so both switches of every cell were partly on. When the latches resolved at the first edges, the cells' source nodes moved and pulled VBP down by 18 mV and VBC by 37 mV within 5 ns (the slow deck of that run, rerun with VBP, VBC and VCN saved). VBP, with 16 pF of gate and two MIMs on it, recovers with a time constant of about 35 ns, and the early codes were read before it had. The endpoints come from late in the record, so the early codes lay off the line. The first driver's output latch was the switch gates themselves, which the benches did not need to set.

Fix. The function and sleep benches give `.ic` to each driver's `latch_p` and `latch_n` at the state that code 0 loads, which the reset then confirms. On the same slow deck OUTP plus OUTN stays at 439.1 mV from the start and the worst code error is 0.041 LSB. In the CI run of commit 1a50ee5 function is 0.086 LSB at worst (fast_high_rc) and function_typical 0.010 LSB.
