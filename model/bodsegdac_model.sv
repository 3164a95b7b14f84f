// Real-number model of the segmented DAC, with cell, ladder and load values from the core's simulation.
`timescale 1ns / 1fs

module bodsegdac_model #(
    parameter real STEP = 0.3125,          // output update, ns
    parameter real IBIAS = 62.75e-6        // bias pin current, A
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,                 // low to sleep
    input  logic [7:0] DIN,
    input  logic       TEST,
    output real        OUTP,               // V
    output real        OUTN,               // V
    output real        VOUT,               // OUTP - OUTN, V
    output real        TPAD                // A into the tester, pad held at 0 V
);

    localparam int CELLS = 19;
    localparam int UNARY = 15;
    localparam int P = 0;
    localparam int N = 1;
    localparam int FIELDS = 8;             // parameter names in the file

    // WAKE-UP DELAY
    // Slowest wake-up of the wake bench (slow corner, code 255, cascoded bias extracted, design run
    // of 2026-12-21 at commit bf626bb), rounded up: 685 ns at 62.75 uA and 85 C, 1108 ns at 31.4 uA
    // and -40 C.
    localparam real IBIAS_FULL = 62.75e-6; // A
    localparam real IBIAS_HALF = 31.4e-6;  // A
    localparam real WAKE_FULL = 690.0;     // ns
    localparam real WAKE_HALF = 1110.0;    // ns

    // The bias charges its lines with a current set by IBIAS, so the delay is a fixed settling time
    // plus a charge drawn at IBIAS, fitted through the two figures.
    localparam real CHARGE = (WAKE_HALF - WAKE_FULL) / (1.0 / IBIAS_HALF - 1.0 / IBIAS_FULL);   // ns A
    localparam real SETTLE = WAKE_FULL - CHARGE / IBIAS_FULL;                                   // ns
    localparam real WAKE = SETTLE + CHARGE / IBIAS;        // from EN rising to the outputs' return, ns

    initial
        if (!(IBIAS >= IBIAS_HALF && IBIAS <= IBIAS_FULL))
            $fatal(1, "IBIAS %g A is outside %g to %g A", IBIAS, IBIAS_HALF, IBIAS_FULL);

    // PARAMETERS
    real current [CELLS];                  // A, output at 0 V
    real conductance [CELLS];              // A/V, fall of the cell's share per volt of its output
    real weight_p [4];                     // ladder weight of bits 0 to 3
    real weight_n [4];
    real load [2];                         // RL, ohm
    real ladder [2];                       // ladder output resistance, ohm
    real capacitance_p [3];                // OUTP's C(v) = c0 + c1 v + c2 v^2, F, F/V, F/V^2
    real capacitance_n [3];

    // Nominal values stand until a parameter file (+model_parameters=FILE) replaces every one of them.
    initial begin
        string  path;
        logic [8*16-1:0] name;             // Icarus reads %s into a packed vector, not a string
        integer index;                     // four-state, so a garbled index reads as x
        int     stream;
        int     field;
        real    value;
        bit     seen [FIELDS * CELLS];

        for (int k = 0; k < CELLS; k++) begin
            current[k]     = 62.75e-6;
            conductance[k] = 0.0;
        end
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            weight_p[bit_index] = 2.0 ** (bit_index - 4);
            weight_n[bit_index] = 2.0 ** (bit_index - 4);
        end
        for (int side = P; side <= N; side++) begin
            load[side]   = 500.0;
            ladder[side] = 2000.0;
        end
        for (int term = 0; term < 3; term++) begin
            capacitance_p[term] = (term == 0) ? 2.15e-12 : 0.0;
            capacitance_n[term] = (term == 0) ? 2.15e-12 : 0.0;
        end

        if ($value$plusargs("model_parameters=%s", path)) begin
            stream = $fopen(path, "r");
            if (stream == 0)
                $fatal(1, "cannot open model parameters %s", path);
            for (int k = 0; k < FIELDS * CELLS; k++)
                seen[k] = 0;

            while ($fscanf(stream, "%s %d %g\n", name, index, value) == 3) begin
                field = field_of(name);
                if (field < 0 || $isunknown(index) || index < 0 || index >= size_of(field))
                    $fatal(1, "%s: no parameter %0s %0d", path, name, index);
                if (seen[field * CELLS + index])
                    $fatal(1, "%s: parameter %0s %0d given twice", path, name, index);
                seen[field * CELLS + index] = 1;
                case (field)
                    0: current[index] = value;
                    1: conductance[index] = value;
                    2: weight_p[index] = value;
                    3: weight_n[index] = value;
                    4: load[index] = value;
                    5: ladder[index] = value;
                    6: capacitance_p[index] = value;
                    7: capacitance_n[index] = value;
                endcase
            end
            if (!$feof(stream))
                $fatal(1, "%s: a line could not be read", path);
            $fclose(stream);

            for (field = 0; field < FIELDS; field++)
                for (int k = 0; k < size_of(field); k++)
                    if (!seen[field * CELLS + k])
                        $fatal(1, "%s: parameter %0d of field %0d is missing", path, k, field);
        end
    end


    function automatic int field_of(input logic [8*16-1:0] name);
        case (name)
            "current":       return 0;
            "conductance":   return 1;
            "weight_p":      return 2;
            "weight_n":      return 3;
            "load":          return 4;
            "ladder":        return 5;
            "capacitance_p": return 6;
            "capacitance_n": return 7;
            default:         return -1;
        endcase
    endfunction

    function automatic int size_of(input int field);
        return field < 2 ? CELLS : field < 4 ? 4 : field < 6 ? 2 : 3;
    endfunction

    // INPUT REGISTER
    logic [7:0] code;
    logic       test_mode;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            code      <= 8'd0;
            test_mode <= 1'b0;
        end else begin
            code      <= DIN;
            test_mode <= TEST;
        end
    end

    // STEERING
    // Cells 0 to 14 take the thermometer code of the upper nibble, cells 15 to 18 bits 0 to 3.
    // In test mode the selected cell goes to the side named by bit 5 and every other cell to the other.
    function automatic logic [CELLS-1:0] steering(input logic [7:0] value, input logic test);
        logic [CELLS-1:0] cells;
        if (!test) begin
            for (int k = 0; k < UNARY; k++)
                cells[k] = (value[7:4] > k);
            cells[CELLS-1:UNARY] = value[3:0];
        end else begin
            for (int k = 0; k < CELLS; k++)
                cells[k] = (value[4:0] == k) ^ value[5];
        end
        return cells;
    endfunction

    // DRIVERS AND MUX ENABLES
    // The drivers take the decoded code one edge after the register and have no reset.
    // EN gates the registered enables as the logic does, with no clock.
    logic [CELLS-1:0] steer;               // 1 steers the cell to OUTP
    logic             enable_p;
    logic             enable_n;
    logic             pull;
    logic             mux_p;
    logic             mux_n;
    logic             pad_pull;

    always @(posedge CLK)
        steer <= steering(code, test_mode);

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            enable_p <= 1'b0;
            enable_n <= 1'b0;
            pull     <= 1'b1;
        end else begin
            enable_p <= test_mode & ~code[5];
            enable_n <= test_mode & code[5];
            pull     <= ~test_mode;
        end
    end

    assign mux_p    = EN & enable_p;
    assign mux_n    = EN & enable_n;
    assign pad_pull = ~EN | pull;

    // SLEEP
    // Each rise of EN is numbered, and its number is passed to woken WAKE ns later. The IP is awake
    // while EN is high and the last rise has been woken, so a fall during the delay cancels that rise.
    // EN already high at time 0 counts as awake, so a bench that starts awake sees no wake-up delay.
    int   rises = 0;
    int   woken = 0;
    logic awake;

    always @(EN)
        if (EN === 1'b1) begin
            rises++;
            if ($realtime == 0.0)
                woken = rises;
            else
                woken <= #(WAKE) rises;
        end

    assign awake = (EN === 1'b1) && (woken == rises);

    // STATIC LEVELS
    // Each side is RL in parallel with the ladder, fed by the short-circuit currents of its cells,
    // which fall with the output voltage by their conductances.
    function automatic real resistance(input int side);
        return load[side] * ladder[side] / (load[side] + ladder[side]);
    endfunction

    function automatic real short_circuit(input int side);
        real sum = 0.0;
        for (int k = 0; k < CELLS; k++)
            if (steer[k] === (side == P))
                sum += (k < UNARY) ? current[k]
                     : current[k] * (side == P ? weight_p[k - UNARY] : weight_n[k - UNARY]);
        return sum;
    endfunction

    function automatic real slope(input int side);
        real sum = 0.0;
        for (int k = 0; k < CELLS; k++)
            if (steer[k] === (side == P))
                sum += conductance[k];
        return sum;
    endfunction

    function automatic real level(input int side);
        return resistance(side) * short_circuit(side) / (1.0 + resistance(side) * slope(side));
    endfunction

    // OUTPUT POLE
    // After each switching event an output moves from where it was towards its new level with
    // the time constant of its resistance and capacitance. A side whose mux is on is held at 0 V.
    real target [2];
    real start [2];
    real started [2];                      // ns
    real tau [2];                          // ns

    // Each transition uses the mean of C over its swing, which for a linear C is C at the midpoint.
    // The settled area then equals that of dV/dt = (target - V) / (R C(V)) exactly, and the area is
    // what the spectrum of the held waveform sees.
    function automatic real swing_capacitance(input int side, input real from, input real to);
        real c0 = (side == P) ? capacitance_p[0] : capacitance_n[0];
        real c1 = (side == P) ? capacitance_p[1] : capacitance_n[1];
        real c2 = (side == P) ? capacitance_p[2] : capacitance_n[2];
        return c0 + c1 * (from + to) / 2.0 + c2 * (from * from + from * to + to * to) / 3.0;
    endfunction

    function automatic real settled(input int side, input real now);
        return target[side] + (start[side] - target[side]) * $exp(-(now - started[side]) / tau[side]);
    endfunction

    initial
        for (int side = P; side <= N; side++) begin
            target[side]  = 0.0;
            start[side]   = 0.0;
            started[side] = 0.0;
            tau[side]     = 1.0;
        end

    always @(steer or mux_p or mux_n) begin
        for (int side = P; side <= N; side++) begin
            start[side]   = settled(side, $realtime);
            started[side] = $realtime;
            target[side]  = ((side == P && mux_p === 1'b1) || (side == N && mux_n === 1'b1)) ? 0.0 : level(side);
            tau[side]     = resistance(side) * swing_capacitance(side, start[side], target[side]) * 1e9;
            if (!(tau[side] > 0.0))
                $fatal(1, "output %0d has no positive capacitance between %g and %g V", side, start[side], target[side]);
        end
    end

    // OUTPUTS
    // Asleep or waking, every output reads 0. The register, drivers and output pole keep running,
    // so the outputs come back at the level of the current code.
    event updated;

    initial begin
        OUTP = 0.0;
        OUTN = 0.0;
        VOUT = 0.0;
        TPAD = 0.0;
        forever begin
            #(STEP);
            OUTP = awake ? settled(P, $realtime) : 0.0;
            OUTN = awake ? settled(N, $realtime) : 0.0;
            VOUT = OUTP - OUTN;
            TPAD = !awake ? 0.0
                 : (mux_p === 1'b1) ? short_circuit(P) : (mux_n === 1'b1) ? short_circuit(N) : 0.0;
            -> updated;
        end
    end

endmodule
