`timescale 1ns / 1fs

module logic_reset;

    logic        clk = 1'b0;
    logic        rst_n;                    // every input starts unknown
    logic        en;
    logic [7:0]  din;
    logic        test;
    logic [18:0] cells;
    logic        tmux_p;
    logic        tmux_n;
    logic        tpad_pull;

    int checks = 0;
    int unknown_outputs = 0;

    bodsegdac_logic dut (
        .CLK(clk),
        .RST_N(rst_n),
        .EN(en),
        .DIN(din),
        .TEST(test),
        .CELL(cells),
        .TMUX_P(tmux_p),
        .TMUX_N(tmux_n),
        .TPAD_PULL(tpad_pull)
    );

    // UNKNOWN OUTPUTS
    // Bits are counted one by one, because $isunknown on a concatenation misfires in Icarus.
    task automatic check(input string moment);
        logic [21:0] outputs = {cells, tmux_p, tmux_n, tpad_pull};
        int unknown = 0;
        for (int bit_index = 0; bit_index < 22; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown++;
        checks++;
        if (unknown > 0) begin
            unknown_outputs += unknown;
            $display("UNKNOWN %.1f ns %s: cells=%b enables=%b%b%b", $realtime, moment,
                     cells, tmux_p, tmux_n, tpad_pull);
        end
    endtask

    task automatic clock(input string moment);
        #2 clk = 1'b1;
        #1 check({moment, ", clock high"});
        #2 clk = 1'b0;
        #1 check({moment, ", clock low"});
    endtask

    initial begin
        // POWER-UP
        #5 rst_n = 1'b0;
        #1 check("reset asserted, inputs unknown, clock idle");

        // INPUTS MOVING UNDER RESET
        for (int step = 0; step < 8; step++) begin
            #1;
            din = (step % 2) ? 8'bx : 8'(37 * step + 11);
            test = (step % 3) ? 1'bx : step[0];
            en = (step % 4) ? 1'bx : step[2];
            #1 check("reset held, inputs moving, clock idle");
        end

        // CLOCKED UNDER RESET
        din = 8'bx;
        test = 1'bx;
        en = 1'bx;
        repeat (3)
            clock("reset held, inputs unknown");
        din = 8'hff;
        test = 1'b1;
        repeat (2)
            clock("reset held, test mode on the inputs");

        // RELEASE
        din = 8'h5a;
        test = 1'b0;
        en = 1'b1;
        #2 rst_n = 1'b1;
        #1 check("reset released");
        clock("normal code");
        din = 8'h23;
        test = 1'b1;
        clock("test code");
        clock("test code held");

        // ASLEEP
        #1 en = 1'b0;
        #1 check("asleep, test code");
        clock("asleep, test code");
        din = 8'bx;
        test = 1'bx;
        #2 rst_n = 1'b0;
        #1 check("reset asserted asleep, inputs unknown");
        clock("reset held asleep, inputs unknown");
        din = 8'h23;
        test = 1'b1;
        #1 rst_n = 1'b1;
        #1 check("reset released asleep");
        clock("asleep, test code after reset");
        #1 en = 1'b1;
        #1 check("awake, test code");
        clock("awake, test code");

        // ASSERTED WITH THE CLOCK HIGH
        #2 clk = 1'b1;
        din = 8'bx;
        test = 1'bx;
        #2 rst_n = 1'b0;
        #1 check("reset asserted, clock idle high");
        #2 clk = 1'b0;
        #1 check("reset held, clock low");

        $display("logic_reset: checks=%0d unknown_outputs=%0d", checks, unknown_outputs);
        $finish;
    end

endmodule
