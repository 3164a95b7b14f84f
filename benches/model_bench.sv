// Drives the model with a code file at 100 MS/s and writes its outputs at every update.
`timescale 1ns / 1fs

module model_bench #(
    parameter real IBIAS = 62.75e-6        // A
);

    localparam real PERIOD = 10.0;         // ns
    localparam real FIRST_EDGE = 10.0;     // ns
    localparam int  RESET_SLOTS = 2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b1;                 // awake from time 0
    logic [7:0] din = 8'd0;
    logic       test = 1'b0;
    real        outp;
    real        outn;
    real        vout;
    real        tpad;

    bodsegdac_model #(.IBIAS(IBIAS)) dut (
        .CLK(clk),
        .RST_N(rst_n),
        .EN(en),
        .DIN(din),
        .TEST(test),
        .OUTP(outp),
        .OUTN(outn),
        .VOUT(vout),
        .TPAD(tpad)
    );

    // CODES
    logic [7:0] codes [65536];
    int         count;
    string      codes_path;
    string      trace_path;
    int         trace;

    initial begin
        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("count=%d", count)
                || !$value$plusargs("trace=%s", trace_path))
            $fatal(1, "usage: +codes=FILE +count=N +trace=FILE");
        if (count < 1 || count > 65536)
            $fatal(1, "count %0d is out of range", count);
        for (int k = 0; k < count; k++)
            codes[k] = 8'bx;
        $readmemh(codes_path, codes, 0, count - 1);
        for (int k = 0; k < count; k++)
            if ($isunknown(codes[k]))
                $fatal(1, "%s holds no code for slot %0d", codes_path, k);
        trace = $fopen(trace_path, "w");
        if (trace == 0)
            $fatal(1, "cannot write %s", trace_path);
        $fwrite(trace, "time vout outp outn\n");
    end

    always @(dut.updated)
        $fwrite(trace, "%.6e %.9e %.9e %.9e\n", $realtime * 1e-9, vout, outp, outn);

    // CLOCK AND DATA
    // Slot j is set up half a period before rising edge j, after RESET_SLOTS slots of reset.
    initial begin
        #(FIRST_EDGE - PERIOD / 2);
        for (int slot = 0; slot < RESET_SLOTS + count + 2; slot++) begin
            rst_n = (slot >= RESET_SLOTS);
            din = (slot >= RESET_SLOTS && slot < RESET_SLOTS + count) ? codes[slot - RESET_SLOTS] : 8'd0;
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        $fclose(trace);
        $finish;
    end

endmodule
