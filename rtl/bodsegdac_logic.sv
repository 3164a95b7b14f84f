// Code path of the segmented DAC: input register, cell decoder and test-mode select.
module bodsegdac_logic (
    input  logic        CLK,
    input  logic        RST_N,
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
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            TMUX_P    <= 1'b0;
            TMUX_N    <= 1'b0;
            TPAD_PULL <= 1'b1;
        end else begin
            TMUX_P    <= test_mode & ~side;
            TMUX_N    <= test_mode & side;
            TPAD_PULL <= ~test_mode;
        end
    end

endmodule
