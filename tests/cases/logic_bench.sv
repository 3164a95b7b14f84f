`timescale 1ns / 1ps

module logic_bench;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  din = 8'd0;
    logic        test = 1'b0;
    logic [18:0] steering;
    logic        tmux_p;
    logic        tmux_n;
    logic        tpad_pull;

    int failures = 0;
    int vectors = 0;
    int unknown_after_reset = 0;

    bodsegdac_logic dut (
        .CLK(clk),
        .RST_N(rst_n),
        .DIN(din),
        .TEST(test),
        .CELL(steering),
        .TMUX_P(tmux_p),
        .TMUX_N(tmux_n),
        .TPAD_PULL(tpad_pull)
    );

    always #5 clk = ~clk;

    // EXPECTATION
    function automatic logic [21:0] expected(input int code, input bit test_mode);
        logic [18:0] cells;
        int index, side;
        if (!test_mode) begin
            for (int i = 0; i < 15; i++)
                cells[i] = (i + 1 <= code / 16);
            for (int b = 0; b < 4; b++)
                cells[15 + b] = (code / (1 << b)) % 2;
            return {cells, 1'b0, 1'b0, 1'b1};
        end
        index = code % 32;
        side = (code / 32) % 2;
        for (int i = 0; i < 19; i++)
            cells[i] = (i == index) ? !side : side;
        return {cells, side == 0, side == 1, 1'b0};
    endfunction

    // The cell weights are summed too, because the thermometer and binary halves must add up to the code.
    function automatic int weight(input logic [18:0] cells);
        int sum = 0;
        for (int i = 0; i < 15; i++)
            sum += cells[i] * 16;
        for (int b = 0; b < 4; b++)
            sum += cells[15 + b] * (1 << b);
        return sum;
    endfunction

    task automatic check(input int code, input bit test_mode);
        logic [21:0] want = expected(code, test_mode);
        logic [21:0] got = {steering, tmux_p, tmux_n, tpad_pull};
        vectors++;
        if (got !== want || (!test_mode && weight(steering) != code)) begin
            failures++;
            $display("FAIL test=%0d din=%0d steering=%b tmux_p=%b tmux_n=%b tpad_pull=%b expected %b",
                     test_mode, code, steering, tmux_p, tmux_n, tpad_pull, want);
        end
    endtask

    task automatic apply(input int code, input bit test_mode);
        @(negedge clk);
        din = code[7:0];
        test = test_mode;
        @(posedge clk);
        #1;
        check(code, test_mode);
    endtask

    task automatic check_reset(input string label);
        // The reduction XOR is used because $isunknown on a concatenation misfires in Icarus.
        if ((^{steering, tmux_p, tmux_n, tpad_pull}) === 1'bx) begin
            unknown_after_reset++;
            $display("UNKNOWN %s steering=%b tmux_p=%b tmux_n=%b tpad_pull=%b",
                     label, steering, tmux_p, tmux_n, tpad_pull);
        end
        check(0, 1'b0);
    endtask

    initial begin
        // POWER-UP RESET
        #2 rst_n = 1'b0;
        #1 check_reset("power-up");
        repeat (2) @(posedge clk);
        #1 check_reset("held");
        @(negedge clk);
        rst_n = 1'b1;

        // NORMAL MODE
        for (int code = 0; code < 256; code++)
            apply(code, 1'b0);

        // TEST MODE
        // Upper bits cycle through all four values to show that they are ignored.
        for (int side = 0; side < 2; side++)
            for (int index = 0; index < 32; index++)
                for (int upper = 0; upper < 4; upper++)
                    apply(upper * 64 + side * 32 + index, 1'b1);

        // ASYNCHRONOUS RESET
        // Reset is asserted between clock edges from a test-mode state, so only the clear can reach the outputs.
        apply(8'h25, 1'b1);
        #2 rst_n = 1'b0;
        #1 check_reset("mid-cycle");
        @(negedge clk);
        din = 8'hff;
        test = 1'b1;
        @(posedge clk);
        #1 check_reset("clocked");
        rst_n = 1'b1;
        apply(255, 1'b0);

        $display("logic_bench: vectors=%0d failures=%0d unknown_after_reset=%0d",
                 vectors, failures, unknown_after_reset);
        $finish;
    end

endmodule
