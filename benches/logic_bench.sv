`timescale 1ns / 1fs

module logic_bench;

    localparam real PERIOD = 10.0;         // ns
    localparam real CELL_CURRENT = 62.75e-6;   // A, nominal
    localparam real HALF_SCALE = 31.4e-6;      // A, IBIAS of the second model
    localparam real RESISTANCE = 400.0;    // ohm, RL with the ladder
    localparam real LEVEL_TOLERANCE = 1e-6;    // V
    localparam real TPAD_TOLERANCE = 1e-9;     // A

    logic        clk = 1'b0;              // free-running, paces the stimulus and the checks
    logic        clock_on = 1'b1;         // changed only while clk is low
    logic        gated_clk;
    logic        rst_n = 1'b1;
    logic        en = 1'b1;
    logic [7:0]  din = 8'd0;
    logic        test = 1'b0;
    logic [18:0] cells;
    logic        tmux_p;
    logic        tmux_n;
    logic        tpad_pull;
    real         outp;
    real         outn;
    real         vout;
    real         tpad;
    real         half_outp;
    real         half_outn;
    real         half_vout;
    real         half_tpad;

    int  vectors = 0;
    int  checks = 0;
    int  failures = 0;
    real rose = -1.0e9;                    // ns, last rise of EN

    bodsegdac_logic dut (
        .CLK(gated_clk),
        .RST_N(rst_n),
        .EN(en),
        .DIN(din),
        .TEST(test),
        .CELL(cells),
        .TMUX_P(tmux_p),
        .TMUX_N(tmux_n),
        .TPAD_PULL(tpad_pull)
    );

    bodsegdac_model model (
        .CLK(gated_clk),
        .RST_N(rst_n),
        .EN(en),
        .DIN(din),
        .TEST(test),
        .OUTP(outp),
        .OUTN(outn),
        .VOUT(vout),
        .TPAD(tpad)
    );

    bodsegdac_model #(.IBIAS(HALF_SCALE)) half (
        .CLK(gated_clk),
        .RST_N(rst_n),
        .EN(en),
        .DIN(din),
        .TEST(test),
        .OUTP(half_outp),
        .OUTN(half_outn),
        .VOUT(half_vout),
        .TPAD(half_tpad)
    );

    always #(PERIOD / 2) clk = ~clk;

    assign gated_clk = clk & clock_on;

    initial begin
        #(4 * 1000 * PERIOD);
        $fatal(1, "logic_bench: stimulus did not finish");
    end

    // DRIVER REGISTER
    logic [18:0] driver;

    always @(posedge gated_clk)
        driver <= cells;

    // INPUT PIPELINE
    // Words as the model's drivers and mux enables hold them, used to predict TPAD and VOUT.
    logic [8:0] registered;                // {TEST, DIN}
    logic [8:0] driven;                    // no reset, like the drivers
    logic [8:0] enabled;

    always @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            registered <= 9'd0;
        else
            registered <= {test, din};

    always @(posedge gated_clk)
        driven <= registered;

    always @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            enabled <= 9'd0;
        else
            enabled <= registered;

    // RTL AGAINST MODEL
    task automatic compare(input string moment);
        logic [21:0] rtl = {driver, tmux_p, tmux_n, tpad_pull};
        logic [21:0] reference = {model.steer, model.mux_p, model.mux_n, model.pad_pull};
        checks++;
        // The reduction XOR stands in for $isunknown, which misfires on a concatenation in Icarus.
        if (rtl !== reference || (^rtl) === 1'bx) begin
            failures++;
            $display("FAIL %.1f ns %s: din=%h test=%b rst_n=%b en=%b drivers=%b enables=%b%b%b, model %b %b%b%b",
                     $realtime, moment, din, test, rst_n, en, driver, tmux_p, tmux_n, tpad_pull,
                     model.steer, model.mux_p, model.mux_n, model.pad_pull);
        end
    endtask

    // SLEEP
    // The model's outputs follow EN at their next update, so every change of EN is placed at least
    // 1 ns away from a check.
    function automatic bit outputs_off();
        return en !== 1'b1 || $realtime < rose + model.WAKE;
    endfunction

    // The model at 31.4 uA reads 0 for its own, longer delay and then exactly what the other reads.
    task automatic check_half(input string moment);
        bit off = en !== 1'b1 || $realtime < rose + half.WAKE;
        checks++;
        if (off ? (half_outp != 0.0 || half_outn != 0.0 || half_vout != 0.0 || half_tpad != 0.0)
                : (half_outp != outp || half_outn != outn || half_vout != vout || half_tpad != tpad)) begin
            failures++;
            $display("FAIL %.1f ns %s: half-scale model OUTP %.6f V OUTN %.6f V TPAD %.6e A, expected %s (en=%b)",
                     $realtime, moment, half_outp, half_outn, half_tpad, off ? "0" : "the full-scale outputs", en);
        end
    endtask

    task automatic check_asleep(input string moment);
        checks++;
        if ({tmux_p, tmux_n, tpad_pull} !== 3'b001 || {model.mux_p, model.mux_n, model.pad_pull} !== 3'b001) begin
            failures++;
            $display("FAIL %.1f ns %s: en=%b enables=%b%b%b, model %b%b%b, expected 001 while asleep",
                     $realtime, moment, en, tmux_p, tmux_n, tpad_pull, model.mux_p, model.mux_n, model.pad_pull);
        end
    endtask

    // MODEL OUTPUTS
    function automatic real difference(input real a, input real b);
        return (a > b) ? a - b : b - a;
    endfunction

    // TPAD in test mode is the selected cell alone, so the LSB cells read as their ladder weights.
    function automatic real reading(input int index);
        if (index < 15)
            return CELL_CURRENT;
        else if (index < 19)
            return CELL_CURRENT * 2.0 ** (index - 19);
        else
            return 0.0;
    endfunction

    real levels [256];
    bit  recorded [256];
    bit  recording = 1'b0;

    task automatic check_outputs(input string moment);
        real expected;
        bit  known = 1'b1;

        check_half(moment);
        if (outputs_off()) begin
            checks++;
            if (outp != 0.0 || outn != 0.0 || vout != 0.0 || tpad != 0.0) begin
                failures++;
                $display("FAIL %.1f ns %s: model OUTP %.6f V OUTN %.6f V VOUT %.6f V TPAD %.6e A, expected 0 (en=%b)",
                         $realtime, moment, outp, outn, vout, tpad, en);
            end
            return;
        end

        if (enabled[8] === 1'b0)
            expected = 0.0;
        else if (enabled[8] === 1'b1 && driven === enabled)
            expected = reading(enabled[4:0]);
        else
            known = 1'b0;

        if (known) begin
            checks++;
            if (!(difference(tpad, expected) <= TPAD_TOLERANCE)) begin
                failures++;
                $display("FAIL %.1f ns %s: model TPAD %.6e A for word %h, expected %.6e A",
                         $realtime, moment, tpad, enabled, expected);
            end
        end

        if (recording && driven[8] === 1'b0) begin
            levels[driven[7:0]] = vout;
            recorded[driven[7:0]] = 1'b1;
        end
    endtask

    task automatic check_levels();
        real ideal;
        for (int code = 0; code < 256; code++) begin
            ideal = CELL_CURRENT / 16.0 * RESISTANCE * (2 * code - 255);
            checks++;
            if (!recorded[code] || !(difference(levels[code], ideal) <= LEVEL_TOLERANCE)
                    || (code > 0 && !(levels[code] > levels[code - 1]))) begin
                failures++;
                $display("FAIL model VOUT %.9f V at code %0d (recorded %b), expected %.9f V",
                         levels[code], code, recorded[code], ideal);
            end
        end
    endtask

    // Each output after a wake-up, with the driven code long settled.
    task automatic check_level(input logic [7:0] code, input string moment);
        real unit = CELL_CURRENT / 16.0 * RESISTANCE;
        int  steps = code;
        checks++;
        if (driven !== {1'b0, code} || !(difference(outp, unit * steps) <= LEVEL_TOLERANCE)
                || !(difference(outn, unit * (255 - steps)) <= LEVEL_TOLERANCE)
                || !(difference(vout, unit * (2 * steps - 255)) <= LEVEL_TOLERANCE)) begin
            failures++;
            $display("FAIL %.1f ns %s: model OUTP %.9f V OUTN %.9f V for word %h, expected code %h",
                     $realtime, moment, outp, outn, driven, code);
        end
    endtask

    // CHECK TIMES
    // Checking just before the next edge as well as just after this one catches an enable
    // that moves one edge away from its cells.
    always @(posedge clk) begin
        #1 compare("after edge");
        #(PERIOD - 1.5);
        compare("before edge");
        check_outputs("before edge");
        if (en === 1'b0)
            check_asleep("before edge");
    end

    // STIMULUS
    task automatic apply(input logic [7:0] code, input logic mode);
        @(negedge clk);
        din = code;
        test = mode;
        vectors++;
    endtask

    initial begin
        real cancelled;                    // ns, rise of EN whose wake-up is cut short

        // WAKE-UP DELAYS
        // The law must pass through the wake bench's figures at both ends of the IBIAS range.
        checks++;
        if (!(difference(model.WAKE, model.WAKE_FULL) < 1e-6) || !(difference(half.WAKE, half.WAKE_HALF) < 1e-6)) begin
            failures++;
            $display("FAIL wake-up delays %.6f ns and %.6f ns, expected %.1f ns and %.1f ns",
                     model.WAKE, half.WAKE, model.WAKE_FULL, half.WAKE_HALF);
        end

        // POWER-UP RESET
        #1 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // NORMAL MODE
        recording = 1'b1;
        for (int code = 0; code < 256; code++)
            apply(code, 1'b0);

        // A code reaches the outputs two edges after it is applied, so the last one is held until then.
        repeat (3) apply(8'd255, 1'b0);
        recording = 1'b0;

        // TEST MODE
        // Bits 7 and 6 take all four values to show that they are ignored.
        for (int side = 0; side < 2; side++)
            for (int index = 0; index < 32; index++)
                for (int upper = 0; upper < 4; upper++)
                    apply(upper * 64 + side * 32 + index, 1'b1);

        // MODE CHANGES
        apply(8'ha5, 1'b0);
        apply(8'h03, 1'b1);
        apply(8'h2e, 1'b1);
        apply(8'h5a, 1'b0);
        apply(8'h31, 1'b1);
        apply(8'hd2, 1'b1);
        apply(8'hff, 1'b0);
        apply(8'h00, 1'b1);
        apply(8'h96, 1'b0);

        // RESET IN A RUN
        // Reset falls and rises between edges, so the enables clear at once and the cells at the next edge.
        apply(8'h25, 1'b1);
        apply(8'h0b, 1'b1);
        @(posedge clk);
        #3 rst_n = 1'b0;
        #1 compare("reset asserted");
        apply(8'hff, 1'b1);
        apply(8'h7e, 1'b0);
        apply(8'h3f, 1'b1);
        #2 rst_n = 1'b1;
        #1 compare("reset released");
        apply(8'h27, 1'b1);
        apply(8'hc3, 1'b0);
        apply(8'h2f, 1'b1);
        apply(8'h00, 1'b0);

        // SLEEP IN TEST MODE
        // EN moves between edges, so the enables follow it at once and not at the next edge.
        repeat (3) apply(8'h2c, 1'b1);
        #2 en = 1'b0;
        #1 check_asleep("sleep entered");
        check_outputs("sleep entered");

        // TEST MODE WHILE ASLEEP
        // The register and the cells keep running, with the enables off and TPAD at zero.
        apply(8'h0e, 1'b1);
        apply(8'h33, 1'b1);
        apply(8'h1f, 1'b1);
        apply(8'h6a, 1'b0);
        apply(8'h12, 1'b1);
        repeat (3) apply(8'h04, 1'b1);

        // WAKE-UP IN TEST MODE
        // The enables turn on with EN, and TPAD stays at zero until the wake-up delay has run out.
        #2 en = 1'b1;
        rose = $realtime;
        #1 compare("waking, test mode");
        check_outputs("waking, test mode");
        #(rose + model.WAKE - 1.0 - $realtime) check_outputs("wake-up delay ending");
        #2 check_outputs("woken, test mode");

        // SLEEP IN NORMAL MODE
        // Codes applied while asleep reach the drivers, so the outputs wake at the last of them.
        // A fall of EN during the wake-up delay cancels it, and the next rise starts it again.
        repeat (3) apply(8'h5c, 1'b0);
        #2 en = 1'b0;
        #1 check_asleep("asleep, normal mode");
        check_outputs("asleep, normal mode");
        apply(8'h3a, 1'b0);
        apply(8'hd7, 1'b0);
        #2 en = 1'b1;
        cancelled = $realtime;
        rose = $realtime;
        #200 en = 1'b0;
        #1 check_asleep("wake-up cancelled");
        check_outputs("wake-up cancelled");
        #99 en = 1'b1;
        rose = $realtime;
        #(cancelled + model.WAKE + 1.0 - $realtime) check_outputs("cancelled delay run out");
        #(rose + model.WAKE - 1.0 - $realtime) check_outputs("wake-up delay ending");
        #2 check_outputs("woken, normal mode");
        check_level(8'hd7, "woken, normal mode");

        // The same rise is followed until the model at 31.4 uA wakes as well.
        #(rose + half.WAKE - 1.0 - $realtime) check_outputs("half-scale delay ending");
        #2 check_outputs("woken at half scale");
        check_level(8'hd7, "woken at half scale");

        // RESET WHILE ASLEEP, CLOCK STOPPED
        // EN and RST_N act without an edge, and EN high after the pulse leaves code 0 in normal mode.
        // Every step falls between the checks on the free-running clock.
        repeat (3) apply(8'h2b, 1'b1);
        clock_on = 1'b0;
        #2 en = 1'b0;
        #1 check_asleep("asleep, clock stopped");
        check_outputs("asleep, clock stopped");
        #4 rst_n = 1'b0;
        #1 compare("reset asleep, clock stopped");
        #1 rst_n = 1'b1;
        #1 check_asleep("reset released asleep, clock stopped");
        din = 8'h00;
        test = 1'b0;
        #2 en = 1'b1;
        rose = $realtime;
        #1 compare("awake after reset, clock stopped");
        check_outputs("awake after reset, clock stopped");
        checks++;
        if (cells !== 19'd0 || {tmux_p, tmux_n, tpad_pull} !== 3'b001
                || model.code !== 8'd0 || model.test_mode !== 1'b0) begin
            failures++;
            $display("FAIL %.1f ns awake after reset: cells=%b enables=%b%b%b, model code %h test %b",
                     $realtime, cells, tmux_p, tmux_n, tpad_pull, model.code, model.test_mode);
        end
        @(negedge clk) clock_on = 1'b1;
        #(rose + model.WAKE + 1.0 - $realtime) check_outputs("woken after reset");
        check_level(8'h00, "woken after reset");

        // SUMMARY
        repeat (3) @(posedge clk);
        check_levels();
        $display("logic_bench: vectors=%0d checks=%0d failures=%0d", vectors, checks, failures);
        $finish;
    end

endmodule
