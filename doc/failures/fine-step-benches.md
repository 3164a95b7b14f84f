# Benches on the fine time step

Moving the transient decks to a bounded step and the dynamic and settle decks to bench-driven drivers broke four runs before they worked. Each is mended in the benches, not in the circuit.

- Balanced latches. The settle deck at fast_high_rc stopped at its first step with a time step too small at a driver's clock buffer. Without the code path's reset the operating point had left the drivers' output latches balanced, with OUTP near full scale and 1.9 uA crowbar on VDDD. benches/stimulus.py now sets each output latch to the first slot's state with .ic, and a test checks the lines it writes.
- A breakpoint at 1 ps. The shared reference first switched on through a PWL whose first corner sat at 1 ps when it was on from the start, and the same settle run stopped within the first picosecond. The reference is a plain DC source again, and the wake deck, whose reference must start with EN, takes its current away until the edge with a second source.
- The last step. The wake deck, which is quiet for 1.4 us on equal steps, stopped at its very end with a step of rounding error. Every record now ends 10 ps off a whole number of steps (benches/fixture.sp).
- Sleep at the fast corner. A 120 ns record, enough at typical, left VDDA's current at fast still falling by a quarter between its two half windows, and the stretch row sleep_current_fast was not measured in the CI run of commit e9056fb. The record is 500 ns, and at fast the halves now agree within 0.1% (CI run of commit be1ac00).

We also tried converging branch currents to 100 pA, which in plain ngspice cut Newton from 12 to 3 iterations a time step in the whole circuit. Under the kit's ngbehavior=hsa, which signoff runs, it did not stop the DC sweeps stepping gmin, and dynamic runs with it took as long as without, so it was taken out. The speed-up measured outside hsa had been misleading, and only runs through `signoff sim` are used for timing since.
