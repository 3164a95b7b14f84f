# Behavioural model

model/bodsegdac_model.sv is a real-number SystemVerilog model of the whole IP with the same inputs (CLK, RST_N, EN, DIN, TEST). It holds each of the 19 cell currents, each cell's output conductance, the weights of both ladders, RL and the ladder's output resistance on each side, and each output's capacitance as a function of its level. The model bench measures all of them on the transistors at the corner and mismatch sample being judged, so the model stands for that one netlist.

## Ports and parameters

| Port | Direction | Description |
|---|---|---|
| CLK | input | 100 MHz clock, DIN and TEST taken at the rising edge |
| RST_N | input | asynchronous reset, active low |
| EN | input | power-down, active high (the IP sleeps while EN is low) |
| DIN[7:0] | input | code |
| TEST | input | test mode, DIN[4:0] selects the cell and DIN[5] the side |
| OUTP, OUTN | output, real | output voltages (V) |
| VOUT | output, real | OUTP - OUTN (V) |
| TPAD | output, real | current into the tester with the pad held at 0 V (A) |

| Parameter | Unit | Description |
|---|---|---|
| STEP | ns | interval between output updates, 0.3125 by default |
| IBIAS | A | current into the IBIAS pin, 31.4e-6 to 62.75e-6, 62.75e-6 by default |

WAKE (ns), the delay from EN rising to the return of the outputs, is derived from IBIAS (see Sleep).

## Equations

A side s (P or N) is RL in parallel with its ladder, R_s = RL_s R_lad,s / (RL_s + R_lad,s). The cells steered to it feed their short-circuit currents c_k, which fall with the output voltage by their conductances g_k:

    V_s = R_s sum(c_k) / (1 + R_s sum(g_k))

A unary cell gives c_k = I_k. An LSB cell of bit j gives c_k = w_s,j I_k, where w_s,j is the share of a current into ladder node j that reaches the output of side s. The differential output is VOUT = V_P - V_N.

An output's own capacitance grows with its level, because an on switch goes further into triode as the output rises towards X and puts more of its channel and of X on the output. Each side carries a quadratic fit, C_s(v) = c0 + c1 v + c2 v^2. After each switching event an output moves exponentially from its level V0 towards its new level V1 with

    tau_s = R_s (1 / (V1 - V0)) integral from V0 to V1 of C_s(v) dv

which is C_s at the midpoint for a linear C. The area that the exponential leaves behind the step is then R_s times the charge that C_s(v) takes over the swing, exactly as for dV/dt = (V1 - V)/(R_s C_s(V)), and that area is what the spectrum of the held waveform sees. A linear term alone cancels between OUTP and OUTN, which swing in opposite directions, so the curvature is what changes the model's SFDR.

DIN taken at rising edge k is decoded as in the RTL and reaches the outputs at edge k+1, as the drivers do. In test mode the side whose mux is on is held at 0 V by the tester, and TPAD carries that side's short-circuit current. The outputs are updated every 0.3125 ns (32 points a clock period), and the bench writes them at each update, so the spectrum code resamples exactly at the model's own points.

## Sleep

While EN is low, OUTP, OUTN, VOUT and TPAD are 0. EN gates the registered mux enables directly, as the logic does, so both enables are off and the pad pull-down is on even with CLK stopped. The input register, the drivers and the output pole keep running if CLK does, and a reset while asleep clears the register as it does when awake.

After EN rises, the outputs stay at 0 for WAKE ns and then take the level of the current code, which is the level that the same code gives when the model has been awake throughout. A fall of EN within the delay puts the model back to sleep, and the next rise starts a full delay. The outputs follow EN, and the end of the delay, at their next update. EN already high at time 0 counts as awake, so the model bench, which holds EN high, measures with no wake-up delay.

WAKE stands for the transistors' wake-up, which follows IBIAS because the bias charges its lines with a current set by IBIAS. We model it as a fixed time plus a charge drawn at IBIAS:

    WAKE = SETTLE + CHARGE / IBIAS

The two constants are fitted through the slowest wake-up of the wake bench (core, bias and loads extracted, code 255) at each end of the IBIAS range, from the CI run of commit 71b058c, the first with the bias drawn and its second VBP capacitor, each rounded up:

| IBIAS | Wake bench, slow corner | WAKE |
|---|---|---|
| 62.75 uA | 382 ns at 85 C | 390 ns |
| 31.4 uA | 637 ns at -40 C | 640 ns |

This gives CHARGE = 15.71 pC and SETTLE = 139.6 ns. With the bias as a schematic the wake bench gave 311 and 509 ns, and the model used 320 and 520 ns. The two delays are the localparams WAKE_FULL and WAKE_HALF at the top of the model, and CHARGE and SETTLE are computed from them, so a new run of the wake bench only replaces those two figures. The law rests on its two points alone, so the model stops with $fatal when IBIAS is outside the range between them.

IBIAS sets nothing but the delay. The cell currents, and with them full scale, come from the parameter file, which the model bench measures on the transistors at the same IBIAS, and without one they stay at their nominal 62.75 uA.

The logic bench (benches/logic_bench.sv) runs the model beside the RTL and its gate netlist and checks sleep entry and exit, with the outputs read 1 ns before and 1 ns after the delay runs out. It also checks test mode while asleep, a wake-up cut short by a fall of EN, and a reset pulsed while asleep with CLK stopped, after which EN high leaves code 0 in normal mode.

A second model at IBIAS = 31.4 uA runs on the same inputs. It must read 0 until its own delay has run out and then exactly what the model at 62.75 uA reads. The bench follows the wake-up in normal mode until this longer delay runs out and reads the outputs 1 ns either side of it as well. It also checks that the law passes through both points.

## Parameters from the transistors

The model bench (benches/model.py, a command bench) writes one ngspice deck for each corner and sample. It contains the static bench's circuit (extracted core, bias and loads, with the estimated wiring between them, each switch gate held at the driver's static level) with the instances in the same order, plus an output fixture, the 2 pF load capacitors and two AC probes. Because the kit draws mismatch instance by instance in netlist order, the measurements and the 256-code sweep must share this one netlist. The bench writes it three times, with the lower and upper halves of the 256-code sweep in two decks and the held sweeps and AC runs in the third, and runs the three side by side. All draw the same mismatch, as one deck did after each reset, and the upper half starts from its own operating point at code 128. Each sweep starts its points from the one before and steps by half a slot (doc/failures/bias-cascode-dc-sweeps.md), so the three decks take about 10 s of CPU at fast together. The split matters for the planted faults, which run their model runs one at a time. The bench takes IBIAS from the row's setting (SIGNOFF_IBIAS, 62.75u when none is given) for both the deck and the model.

| Step in the deck | What is measured | Parameters |
|---|---|---|
| DC sweep of the 256 codes, fixture open | differential output of every code | the transistors' INL |
| each cell alone on OUTP (and alone on OUTN), outputs held at 0 V | short-circuit current of each cell on each side | I_k, and the LSB cells' currents over the P ladder's weights |
| the same with the outputs held at 0.4 V | fall of each cell's current, current in RL, ladder node voltages with no cell on that ladder | g_k, RL, R_lad, w_s,j |
| AC admittance of each output at codes 0, 64, 128, 192 and 255, 25 to 100 MHz, with the output's DC level | susceptance over frequency at each level | c0, c1 and c2 of C_s(v) |

The fixture holds each output through 1 ohm, so an output sits up to about 1.1 mV off its hold level, and the bench reads each state's level with its currents. The cells' current into a side is the fixture's current plus what RL and the ladder take at that level, and the resistances, weights and conductances are taken over the levels read, not the hold voltages. With 1 mohm the levels were exact, but while ngspice still solved every sweep point afresh and stepped gmin at many of them, a few points in a hundred ended on a wrong solution (doc/failures/replica-finger-orientation.md). Reading the levels keeps the figures exact whatever the solver does.

The ladder weights follow from reciprocity. With the output driven and no cell injecting into a ladder, node j sits at w_j times the output voltage, which is the share of a current into node j that reaches a shorted output. The N side's own short-circuit readings are then predicted from the P-side currents and the N weights, and the bench prints the worst miss (ladder_side_error_pct). It stayed below 0.01% in the CI run of 2026-12-20 and in the 300 runs of `make model-records`.

Node names lp0 to lp3 and ln0 to ln3 are labelled in the core's layout, because a bench can only reach an extracted net by a name that the layout carries (doc/failures/ladder-nodes-unnamed.md).

## Figures

The bench runs the model in Icarus on the 256 codes and on full-scale sines of 13 and 31 cycles in 128 samples (10.16 and 24.22 MHz) and prints:

| Figure | Definition |
|---|---|
| inl_error_lsb | worst difference, code by code, between the model's endpoint INL and the transistors' in the same run |
| sfdr_dbc, sfdr_24m_dbc | SFDR of the model's output, from analysis/spectrum.py as on the transistor bench |
| model_inl_lsb, model_dnl_lsb, transistor_inl_lsb | the model's and the transistors' own figures |
| full_scale_ma, output_pole_ns | the sum of the cell currents with the ladder weights, and the larger R_s C_s at code 128 |
| own_capacitance_ff, own_capacitance_mid_ff | an output's capacitance less that of a lone load capacitor measured in the same AC run, the largest over both sides and the five levels, and the larger of the two sides at code 128 |

With MODEL_LONG_RECORD=1 the bench also runs a 4096-sample record with 417 cycles (10.18 MHz) and prints sfdr_4096_dbc. `make model-records` runs the bench that way on 300 mismatch samples at typical.

## What the model leaves out

- Switching transients: the drivers' crossing, charge injection and the dip of X. The transistor benches function, settle and dynamic judge them.
- The wake-up transient. The outputs return as a step when WAKE runs out.
- The test mux's resistance. The transistors read 43.5 uA for a 62.7 uA cell at TPAD (function bench at typical, extracted core, CI run of 2026-12-20), and the model gives the short-circuit current. Every reading of a side is scaled alike, so the screening code's endpoint fit is not affected.
- The LSB cells' conductances are referred to the output through their ladder, because their own drains sit at the ladder nodes.
- The model takes bit j of the LSB cells to enter ladder node j. A tap drawn to the wrong node would be modelled wrongly, and the model's agreement row would report it rather than follow it.
- Supply and bias noise, and the VDDA rail's resistance, which a capacitance-only extraction does not carry (the rail bench estimates it).
