Design review
=============

The architecture was reviewed before design work by reviewers outside the design, who worked
concrete cases by hand from the kit's model files. A second reading of the architecture and the
specification, without simulation, added cases S1 to S3. Every case below held for the architecture
as first written. The table gives the fix and the run or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The PMOS stack does not fit under 1.62 V at ss and -40 C. A pfet_01v8 switch with its gate
       at VSS holds X near 1.2 V, and a pfet_01v8 cascode would need VBC below VSS.
     - serious
     - Source pfet_01v8 for matching, cascode and switch pair pfet_01v8_lvt, switch pair in an
       n-well tied to X. Every source and cascode keeps 50 mV over VDS(sat) at full scale.
     - static bench prints stack_margin_mv; project row stack_margin at slow, -40 and 85 C;
       rows inl and inl_mismatch
   * - 2
     - A switch driver that crosses near VDDD/2 turns both switches off for the overlap, so X
       rises, the cascode leaves saturation and each cell dumps 6 to 12 fC.
     - serious
     - Master-slave driver whose output latch pulls down hard and pulls up weakly, so the gates
       cross within 0.15 V of VSS (make before break).
     - settle bench prints crossing_v and x_rise_mv at slow, cold and hot; rows settling and sfdr
   * - 3
     - Settling at slow and 85 C misses 8 ns with 0.3 pF of our own load, and by 5 ns more if the
       cells update on a falling edge.
     - serious
     - Our own load held to 0.15 pF a side; every cell updates just after the rising edge that
       the settling time is counted from.
     - row settling (slow, -40 and 85 C)
   * - 4
     - A flat trace or a half-size step passes a settling measurement that looks only at the last
       exit from a band around the final value.
     - moderate
     - The band is centred on the level of the target code from the same run, the step must be
       within 1 LSB of full scale, the edge is found in the clock waveform, and a trace that is
       outside the band at the end fails.
     - tests of analysis/settling.py (flat, half step, both directions in both orders, single pole
       at 6.23 time constants)
   * - 5
     - The test-mode prediction assumes equal P and N ladders. With 1.41 um resistor units the
       worst of 30 samples misses 0.15 LSB.
     - moderate
     - Ladder and load units 2.85 um wide and 16 um long, both ladders drawn as one interleaved
       block.
     - rows test_prediction and dnl_mismatch
   * - S1
     - The production test reads only OUTP. A cell with an open N-side switch, or a defect in the
       N ladder, gives correct readings while the 256-code INL is about 4 LSB.
     - serious
     - The OUTN test switch has its own enable. In test mode DIN[5] picks the side, so every cell
       is read into OUTP and into OUTN, and the prediction uses both sets of weights.
     - testmode bench prints inl_error_two_sided_lsb; screening test with an N reading of zero;
       logic test of the side select
   * - S2
     - Lost headroom at the slow corner passes the INL rows, because those runs have identical
       cells and the endpoint fit hides a common shift. The static bench never ran at slow and
       85 C, and the stack margin was only printed.
     - serious
     - Project rows stack_margin (50 mV at slow, -40 and 85 C) and inl_slow_hot. The n-well
       fault is to be aimed at the stack margin when the planted faults are built.
     - rows stack_margin, inl_slow_hot, inl_mismatch_slow and dnl_mismatch_slow (30 samples at
       slow, -40 and 85 C). The n-well fault is built and not caught (finding 13).
   * - S3
     - DIN and TEST have a setup time and no hold time. A single input delay of 8 ns also tells
       the hold check that data changes 8 ns after the edge, so flow_hold passes an unsafe
       interface.
     - moderate
     - DIN and TEST hold 0 ns at the CLK pin, in the timing table of the datasheet. The flow
       sets a minimum input delay of 0 ns, and puts a delay cell on every input to meet it.
     - row flow_hold (0.206 ns at the fast corner, flow run in doc/flow.md)

Review of the first cut
-----------------------

The first cut at transistor level was read block by block and its CI run repeated. Its findings
continue the numbering of the architecture's review (6 to 10), and the cases found while the core
was drawn and the corners were crossed follow them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 6
     - static and testmode ran 256 codes as transients through the latched drivers, 3 to 5
       minutes a run, and a clean CI run took 39 minutes against 30. The transient also left a
       start-up residue in its first codes.
     - serious
     - Both benches are DC sweeps of the analog path, each switch gate at the driver's static
       level through its output resistance (11.2 kohm high, 2.3 kohm low at typical, driver
       bench). The transient is kept as the design bench static_transient.
     - bench times in the README; ``make static-agreement`` on the extracted core
       (doc/failures/static-dc-sweep.md): largest INL difference at one code 0.014 LSB at
       typical and 0.042 LSB at slow
   * - 7
     - Neither the wire loads nor a capacitance-only extraction hold the VDDA rail's
       resistance, and 1 mV of drop along a sequentially switched row costs about 0.3 LSB.
     - serious
     - met5 VDDA strap, 20 um wide and fed at both ends (0.41 ohm, 61 uV worst drop by hand),
       and a unary order whose running offset stays within 5 pitches (doc/core_layout.md).
     - design bench rail: 65 uV of drop and 0.053 LSB of INL at typical with the output rails
       (finding 12); rows inl and inl_mismatch on the extracted core
   * - 8
     - The test-mux enables change one clock ahead of the cells, so a P-to-N read puts all of
       OUTN on TPAD for a period.
     - moderate
     - TMUX_P, TMUX_N and TPAD_PULL are registered once more in the logic, with the reset of the
       input register, so they change at the edge where the drivers switch the cells. What
       remains at a P-to-N read is the discharge of OUTN's 2.2 pF into the pad, about 0.5 pC in
       half a nanosecond.
     - row logic_bench (the RTL's enables against the model's, sampled after each edge and
       before the next); the function bench reads the last slot of each read (43.5 uA on
       both sides at typical, extracted core) and doc/function.png shows TPAD
   * - 9
     - ``make function`` ends in a plot that imports matplotlib, which nothing installs.
     - moderate
     - The target installs matplotlib with pip before it plots.
     - ``make function`` in a fresh clone with an empty HOME and no matplotlib installed
       beforehand, run on 2026-12-20: it installed matplotlib and drew doc/function.png
   * - 10
     - power_mw leaves out the bias current that the IP takes from IBIAS.
     - minor
     - The dynamic bench counts the power of the reference's supply, which is VDDA on the chip,
       and prints it as bias_power_mw too.
     - row power
   * - 11
     - The locked corners tie each process corner to one supply, temperature and resistor
       corner, so a crossing (sf, fs, slow with low resistors, fast with high ones, fast and hot
       at 1.62 V, slow and hot at 1.98 V) could hide a failure.
     - moderate
     - Each block's shortest bench was run once at nine crossed corners. Nothing failed. The
       closest were settling at 7.64 ns (ff, 1.98 V, high resistors and capacitors, 85 C) and
       the stack margin at 76.2 mV (ss, 1.62 V, low resistors, 85 C). The source bench's deck
       was mended on the way.
     - ``make crossed`` on the extracted core (doc/crossed_corners.md); not in CI. Rerun on the
       100 ps step after R1: nothing fails, settling 7.455 ns at fast_high_rc, stack margin
       81.8 mV at sf, 1.62 V, -40 C
   * - 12
     - The output rails are met3, 0.6 um wide and about 20 ohm long, which a capacitance-only
       extraction does not see. A cell's share of current that reaches the load then depends
       slightly on its slot, because the ladders return part of it at slot 13.
     - minor
     - None. The cost is 0.05 to 0.06 LSB, inside the 0.25 LSB held for gradients and
       extraction, and a wider rail would add about 15 fF to each output. Since R3 the rails
       are 0.4 um wide, about 30 ohm, and the cost is 0.071 to 0.085 LSB.
     - design bench rail at three corners, schematic cells without mismatch
       (doc/core_layout.md)
   * - 13
     - The switch well on VDDA, the slip that the separate X well guards against, takes only
       30 to 40 mV off the stack margin, not the 0.15 V that case 1 assumed, so the planted
       fault fault_well_tie passes the 50 mV floor (154 mV at slow and -40 C, extracted
       core).
     - minor
     - None to the design, which keeps the separate well. The floor is not moved. Since the switch
       pair was narrowed for R1, the slip takes the margin at slow and 85 C to 51.1 mV.
     - pending row of fault_well_tie (doc/failures/well-tie-not-caught.md)
   * - 14
     - The ladder-shunt slip (the N3 shunt of the P ladder drawn as R) was to fail the model's
       SFDR as well as the INL. It gives 1.41 LSB of INL, and the model's SFDR falls only from
       58.3 to 53.3 dBc, above the 50 dBc floor.
     - minor
     - None to the design. The entry fault_ladder_shunt_model stays as a listed miss, and a
       second slip in the same place, the shunt left open (2.37 LSB, 48.5 dBc on the model), is
       aimed at sfdr_model.
     - faults fault_ladder_shunt_model (open item) and fault_ladder_shunt_open
       (doc/failures/ladder-shunt-model-not-caught.md)
   * - 15
     - The register and decoder take 4.73 ns from CLK rising to CELL valid at the slow corner
       with the 5% derate, against the 3.5 ns of the timing budget. The flow, asked to meet
       3.5 ns, came to 3.79 ns.
     - minor
     - None. The drivers' master latch needs CELL 0.5 ns before the next rising edge, which
       leaves 4.77 ns of slack, and that is the window the flow times.
     - row flow_setup; the function bench at the slow corner (gate netlist with the drivers)
   * - 16
     - Every device of the two dummy cells is off, so their switch wells and X nodes hang on
       junction leakage, which at -40 C leaves ngspice to step gmin at every DC point. A model
       run at the slow corner took 50 s against 9 s at typical, and the CI run took 30.5 minutes.
     - minor
     - The configurations shunt every node with 1 Tohm (rshunt), which moves INL by 0.0002 LSB.
       The node is held near VDDA in silicon by the forward-biased drain junction, so the
       dummies are unchanged.
     - CI time in the README (doc/failures/slow-corner-dc-sweeps.md)

Review of the macro plan and of the release
-------------------------------------------

The plan for the macro and the release that met the specification were reviewed before the bias
was reworked. The rows below are the findings that the bias rework answers. They keep the review's
own numbers (M for the macro plan, R for the release).

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2
     - Full scale follows VDDA at a fixed IBIAS, because the mirror's output VDS is VBP, which
       moves 0.36 V across the supply range. No bench moved VDDA.
     - moderate
     - Supply bench and project row fullscale_supply (1 LSB). A cascoded mirror met the row
       (0.39 to 0.81 LSB) but made ngspice step gmin at nearly every DC code under signoff, which
       would take CI far past its budget. The mirror is 40/2 instead of 40/1, and the row is
       unmet after three recorded attempts.
     - row fullscale_supply in signoff/pending (doc/fullscale_supply.md,
       doc/failures/bias-cascode-dc-sweeps.md); the ripple gain at 10 MHz is printed
   * - M1
     - A wake-up measured on the whole circuit never settles, because each clock edge kicks the
       output by about 1 LSB through the drivers.
     - serious
     - The wake bench is bias, core and loads with the switch gates held at code 255 by the
       drivers' static levels, the reference switched on with EN.
     - project row wake_up (slow, -40 and 85 C), stretch row wake_up_half; tests of
       analysis/wake.py (single pole of known time constant within 1%, both directions, a trace
       that never settles, a flat trace, a missing or garbled file)
   * - M2
     - One inverter on VDDA gives only ENB, which would hold the pull-ups on in normal mode, and
       the planted slip on the pull-up would then be the working circuit.
     - serious
     - Two inverters on VDDA: ENB drives the mirror's pull-down, EN at VDDA's level drives the
       hvt pull-ups, which are off in normal mode whatever VDDD is. The slip (the VBC pull-up's
       gate on ENB) is planted. The pull-up is sized for sleep, so at full current the VBC sink
       holds VBC down against it and INL only reaches 0.10 LSB (design run on a patched copy,
       doc/failures/bias-enable-fault-on-inl.md). At 0.5 mA the cascodes lose their margin, so the
       fault is aimed at stack_margin_half.
     - rows sleep_current and wake_up; fault fault_bias_enable on stack_margin_half (headroom
       bench)
   * - M5
     - VBC gave the source a VSD of I times 3R, which halves with the current while VDS(sat)
       falls by the square root of 2, so at 31.4 uA the source's margin was about 42 mV at slow
       and 85 C.
     - moderate
     - VBC comes from an lvt diode (now W/L 4.4 against the cascode's 32, after the switch pair
       was narrowed in R1), so the source's VSD scales with the square root of the current like
       its VDS(sat).
     - project row stack_margin_half (31.4 uA, slow, -40 and 85 C); rows stack_margin,
       inl_mismatch_half and dnl_mismatch_half

Review of the power-down
------------------------

The reworked bias, the EN path and the supply, sleep and wake benches were reviewed on copies of
the project at the corners where each is worst. The findings keep the review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Full scale moves 9.95 LSB at slow, -40 C from VDDA 1.62 V to 1.98 V, because the sink
       under the replica sits at VDS 0.26 V with 18%/V of output conductance. A cascode raised the
       10 MHz ripple gain and stalled the DC sweeps.
     - serious
     - Three more cascoded mirrors with the cascode gate from a quarter of the VBC branch and
       decoupled to VSS (doc/fullscale_supply.md, attempts 4 to 6). Attempt 6 meets full scale
       within 0.48 LSB and the ripple within 53.5 mV/V with 16 pF of pfet gate on VBP, but its DC
       sweeps step gmin at nearly every code at 85 C, which CI cannot pay for. The cause was
       narrowed down on reduced decks (doc/failures/bias-cascode-dc-sweeps.md). The plain mirror
       stays, and fullscale_supply stays open.
     - project row fullscale_supply (open, signoff/pending); project row supply_ripple (60 mV/V,
       every corner), met by the plain mirror; the headroom bench prints the sink's margin and
       the bias current from VDDA
   * - P2
     - The sleep row averaged a charging tail, 0.128 uA from VDDA in one window and 0.051 uA in a
       later one, against 1.6 nA settled.
     - moderate
     - EN is low from the start of the sleep bench, the switch gates start at code 0, and the
       currents are read over a window whose two halves must agree within 10%
       (doc/failures/sleep-charging-tail.md). The fast corner prints at VDDD 1.62 V and 1.98 V.
     - row sleep_current; stretch row sleep_current_fast; tests of analysis/power.py
       (settled_current_ua refuses a falling and a rising window, passes halves 8.6% apart)
   * - P3
     - The model woke in 320 ns at any IBIAS, while the transistors need up to 509 ns at
       31.4 uA.
     - moderate
     - The model's wake-up delay is a settling time plus a charge drawn at IBIAS, through the wake
       bench's slowest figures at 62.75 uA and 31.4 uA, and the model refuses an IBIAS outside that
       range (doc/model.md).
     - logic bench, which runs a second model at 31.4 uA beside the RTL and gate netlist and reads
       its outputs 1 ns before and after its own delay; tests of the model's range check
   * - P4
     - The datasheet quoted the bias power as the pin's 0.115 mW, while VDDA carries the replica
       and VBC branches.
     - minor
     - The datasheet gives the current and power that each bias branch draws from VDDA, printed
       by the headroom bench.
     - headroom bench (bias_replica_ua, bias_vbc_branch_ua, bias_vdda_uw)

Switch headroom, own load and time step
---------------------------------------

The remaining findings of the release review, R1 and R3, and the CPU budget of the macro plan, M3,
were answered before the switches and the drivers are drawn. Figures name the run that gave them,
with the core extracted unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff, VDDA 1.98 V, 85 C with high resistors and capacitors, the W 8 um switch held X only
       0.17 V over the full-scale output, deep in triode, so its channel and X loaded the output
       and the output's own capacitance rose from 0.18 pF at code 0 to 0.64 pF at code 255.
       SFDR fell to 53.0 dBc there (schematic core, fine step) while the model gave 58.4 dBc.
     - serious
     - Switch pair W 4 um with the drain on the shared middle diffusion, VBC diode W 2.2 um to keep
       the cascode in saturation (doc/failures/switch-headroom.md). X now sits 0.30 V over full
       scale. The model's output capacitance is a quadratic in the output level, fitted at five
       codes at each corner and sample (doc/model.md). The model still gives 3.8 dB more SFDR
       than the transistors at fast_high_rc, against 7.7 dB before, because the rest is in the
       switching transients that it leaves out.
     - project corner fast_high_rc; project row sfdr_corners (50 dBc at slow, fast and
       fast_high_rc); rows stack_margin and stack_margin_half; stretch row switch_headroom;
       ``make sfdr-agreement`` (model against transistors at four corners, doc/datasheet.md)
   * - R3
     - Settling and SFDR came from runs whose steps grew to about 1 ns where nothing switched, and
       our own capacitance on each output was about 0.30 pF at the high capacitor corner against
       the 0.15 pF budget.
     - moderate
     - Every transient deck limits its step to 100 ps, which gives the settling of a 20 ps step
       within 0.01 ns, while SFDR moves by up to 0.28 dB between any two steps from 5 ns to 20 ps
       (doc/failures/coarse-time-step.md). The
       narrower switches, the shared drains and 0.4 um output rails take our own capacitance at
       mid-scale to 141 fF at typical and 179 fF at fast_high_rc (make sfdr-agreement), so the
       0.15 pF is met at typical and slow and missed by 14 fF at fast and 29 fF at fast_high_rc.
       With the loads drawn it is 151.9, 146.1, 174.1 and 189.7 fF at typical, slow, fast and
       fast_high_rc (CI run of commit 71b058c). The core's wiring carries 85 fF of it, and a narrower switch pair takes the stack margin
       under 50 mV at slow, 85 C (three attempts, doc/failures/own-capacitance.md).
     - project row settling_fast_high_rc (8 ns); rows settling and sfdr on the 100 ps step;
       project row own_capacitance (150 fF at mid-scale at every corner), open in signoff/pending
   * - M3
     - A fine step makes every transient run several times longer, and the dynamic bench now
       runs at four corners. On a 20 ps step a whole-circuit dynamic run did not end within 30
       minutes, a function run took 20 minutes, and the transients alone came to more than CI's
       30 minutes on 8 cores.
     - serious
     - The dynamic and settle decks drive the drivers' inputs from the bench through a gate's
       output resistance, the step limit is 100 ps rather than the 20 ps asked for, the wake and
       sleep records are cut to what their windows need, the bias replica keeps an 8 um switch
       (at 4 um every DC sweep at 31.4 uA stepped gmin under hsa), and the configurations and
       tests run side by side.
     - CI time and each bench's time in the README (doc/failures/fine-step-benches.md)


Drawn blocks
------------

The bias, the switch driver and the loads were drawn after the switch repairs, so that none is
drawn twice. Each is signed off alone from its extraction, and every row of the models
configuration is judged with all four drawn blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M4
     - LVS refuses ideal elements in a drawn block's schematic. bias.sp and loads.sp held three
       wire capacitors each and bodsegdac.sp 61, so the blocks could not be matched as drawn,
       and stripping the capacitors would have lost the top-level wiring from every bench.
     - moderate
     - The estimates moved to benches/wire_loads.sp, one subcircuit each for the bias lines, the
       output routes and the top level. The benches read it through benches/fixture.sp (the
       model bench by its own include), and bodsegdac.sp and benches/path.sp instance it. No
       schematic under LVS includes it. The macro's LVS must take the top level without these
       instances, because its extraction holds the real wires. The headroom and model
       benches no longer probe devices of the bias and loads by name, because an extraction
       keeps none: the replica's saturation voltages come from a schematic copy at its own
       terminal voltages, and RL's current from a 0 V source in series with the loads.
     - LVS of signoff/bias.toml, driver.toml and loads.toml; every row of signoff/bodsegdac.toml
       with core, bias, driver and loads extracted (CI run of commit 71b058c)
   * - D1
     - The bias's replica, drawn with shared diffusions like the cell, was extracted with its
       fingers written both ways round. ngspice then stepped gmin through the DC sweeps, CI took
       39 minutes, and held points of the model bench ended on wrong solutions, which lost
       sfdr_model and model_agreement for one sample.
     - serious
     - The replica's source, cascode and switch drawn as single fingers, each kind the same way
       round; the model bench holds the outputs through 1 ohm and reads their levels
       (doc/failures/replica-finger-orientation.md). The stepping that remained came from the
       kit's ngbehavior=hsa, which row X3 answers.
     - rows sfdr_model and model_agreement on all 30 samples; CI time and bench times in the
       README; tests of the model bench's extraction through a fixture resistance
   * - D2
     - With the bias drawn, its wiring took the 10 MHz ripple gain at slow from 53.7 to
       61.9 mV/V, past the 60 mV/V of supply_ripple.
     - moderate
     - A second 1.8 pF capacitor from VBP to VDDA above the first, which makes the bias as tall as
       the core beside it (doc/failures/bias-ripple-extracted.md). Waking slows from 313 to
       382 ns, and the model's wake-up delays follow.
     - project row supply_ripple (57.5 mV/V at slow); project row wake_up; the logic bench's check
       of the model's wake-up law

Review of the drawn blocks
--------------------------

A reviewer ran the drawn bias, driver and loads where each is worst, on a copy of the project at
commit ebc185e. The bias and the driver were changed and redrawn before the top cell places them.
Figures name the run that gave them, with every block extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - supply_ripple reached 65.8 mV/V at sf, VDDA = VDDD = 1.62 V, -40 C, high resistors and
       capacitors, which no configured corner ran. The same output conductance of the plain sink
       under the replica moved full scale by 10.97 LSB there.
     - serious
     - The cascoded NMOS mirror of attempt 6 (doc/fullscale_supply.md), its cascode gate VCN
       from its own branch and decoupled to VSS, with 16 pF of pfet gate from VBP to VDDA beside
       the two VBP capacitors; the bias redrawn (doc/block_layouts.md,
       doc/failures/bias-cascode-ripple-drawn.md). sf_cold_high_rc is a project corner.
     - project rows fullscale_supply and supply_ripple at every corner including
       sf_cold_high_rc: 0.75 LSB and 59.1 mV/V there, 0.56 LSB and 52.8 mV/V
       at slow (design runs of 2026-12-21 at commit c2d257d)
   * - X2
     - A clock edge kicked a held code by up to +1.91 and -1.48 LSB (31.4 uA, fast, 85 C),
       because the clocked devices of the output latch had their drains on SWP and SWN. At the
       fast corner the falling edge set the settling figure.
     - serious
     - The output latch is a cross-coupled pair of OAI21 gates on inner nodes, and SWP and SWN
       come from inverting buffers whose inputs only the latch drives, so no clocked or data
       device has its drain on a switch gate. The driver is redrawn at the same pitch
       (doc/driver_design.md, doc/failures/clock-kick.md).
     - project rows clock_kick, clock_kick_nominal and clock_kick_half: 0.03 to 0.11 LSB at every corner
       and at 31.4 uA (settle bench, 2026-12-21, commit a0ae983)
   * - X3
     - Under the kit's ngbehavior=hsa ngspice solved every DC sweep point afresh and stepped
       gmin wherever that failed, which made every cascoded mirror too slow for CI and the
       extracted bias's sweeps slow and dependent on device order (row D1).
     - serious
     - Every DC deck sources benches/sweep_mode.cmd, which unsets ngbehavior after the deck is
       read, and steps its code sweep by half a slot, because at slow, -40 C a whole code's step
       still failed at most points of the cascoded mirror. The model bench runs one deck again
       (doc/failures/bias-cascode-dc-sweeps.md).
     - gmin-stepped points and CPU times before and after in the failure note; the
       stepped points of the CI run's DC sweeps, counted in the README
   * - X4
     - stack_margin was tightest at sf, 1.62 V, -40 C (80.5 mV, 54.7 mV at 31.4 uA), not at
       slow, while the rows' reasons named slow.
     - minor
     - With the cascoded bias the full-current margin is least at slow, 85 C (75.3 mV), and no
       crossing comes closer. At 31.4 uA sf, 1.62 V, -40 C is still the tightest (68.7 mV against
       79.4 mV at slow). The rows' reasons say so.
     - headroom and supply at the crossings of benches/crossed.toml, commit 65130ec
       (doc/crossed_corners.md)
   * - X5
     - The load resistors alternated P and N, so the two sides' centroids were one unit apart.
     - minor
     - The eight units in common-centroid order P N N P P N N P, with the dummies kept
       (doc/block_layouts.md).
     - signoff/loads.toml: LVS, test_prediction and the planted mux-gate fault
   * - X6
     - 0 ns hold was stated unconditionally. The macro's SPICE netlist, without input delay cells or
       clock tree, fails it at sf_cold_high_rc with a clkbuf_16 on CLK.
     - minor
     - The datasheet states the timed corners, edges and netlist.
     - no bench

