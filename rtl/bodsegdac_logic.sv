// Code path of the segmented DAC: input register, cell decoder, test-mode select and sleep gating.
module bodsegdac_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic [7:0]  DIN,
    input  logic        TEST,
    output logic [18:0] CELL,
    output logic        TMUX_P,
    output logic        TMUX_N,
    output logic        TPAD_PULL
);

    // INPUT REGISTER
    logic [7:0] code;
    logic       test_mode;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            code      <= 8'd0;
            test_mode <= 1'b0;
        end else begin
            code      <= DIN;
            test_mode <= TEST;
        end
    end

    // FIELDS
    logic [3:0] segment;    // upper nibble, thermometer cells
    logic [3:0] binary;     // lower nibble, binary cells
    logic [4:0] index;      // test-mode cell select
    logic       side;       // test-mode side, 1 for OUTN

    assign segment = code[7:4];
    assign binary  = code[3:0];
    assign index   = code[4:0];
    assign side    = code[5];

    // NORMAL MODE
    logic [14:0] thermometer;

    for (genvar i = 0; i < 15; i++) begin : g_thermometer
        assign thermometer[i] = (segment > 4'(i));
    end

    // TEST MODE
    // Indices 19 to 31 match no cell and give the zero reading.
    logic [18:0] selected;

    for (genvar i = 0; i < 19; i++) begin : g_selected
        assign selected[i] = (index == 5'(i));
    end

    // CELL OUTPUTS
    assign CELL = test_mode ? (selected ^ {19{side}}) : {binary, thermometer};

    // MUX ENABLES
    // The drivers hold CELL for one more edge, so the enables are registered once more to move with the cells.
    logic enable_p;
    logic enable_n;
    logic pull;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            enable_p <= 1'b0;
            enable_n <= 1'b0;
            pull     <= 1'b1;
        end else begin
            enable_p <= test_mode & ~side;
            enable_n <= test_mode & side;
            pull     <= ~test_mode;
        end
    end

    // SLEEP
    // EN gates the registered enables without passing through a flop, so the mux opens and the pad
    // is pulled down even with CLK stopped.
    assign TMUX_P    = EN & enable_p;
    assign TMUX_N    = EN & enable_n;
    assign TPAD_PULL = ~EN | pull;

endmodule
