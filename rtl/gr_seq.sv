// ----------------------------------------------------------------------
// gr_seq.sv  Challenge LFSR, launch and response capture
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module gr_seq (
    input  logic        clk,        // 20 MHz
    input  logic        rst_n,      // active low, asynchronous assertion
    input  logic        resp,       // RESP of gr_top, 1.8 V logic
    output logic        launch,     // LAUNCH of gr_top
    output logic [15:0] challenge,  // C[15:0] of gr_top, c0 = bit 0 = first stage
    output logic [15:0] response    // response shift register, newest bit in bit 0
);

    // x^16 + x^14 + x^13 + x^11 + 1, shifted towards bit 0
    localparam logic [15:0] SEED        = 16'hACE1;
    localparam int          HOLD_CLOCKS = 200;

    logic [1:0] reset_sync;
    logic       run_n;
    logic [7:0] hold_count;
    logic       settled;
    logic       feedback;

    // ------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------
    // Release is taken two clocks later so that no register sees rst_n
    // rise near a clock edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // ------------------------------------------------------------------
    // Regulator settling hold
    // ------------------------------------------------------------------
    assign settled = (hold_count == 8'(HOLD_CLOCKS));

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n)        hold_count <= '0;
        else if (!settled) hold_count <= hold_count + 8'd1;
    end

    // ------------------------------------------------------------------
    // Launch, capture and next challenge
    // ------------------------------------------------------------------
    // The edge that ends LAUNCH also captures RESP and steps the LFSR, so
    // the challenge settles a half response before the next launch.
    assign feedback = challenge[0] ^ challenge[2] ^ challenge[3] ^ challenge[5];

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            launch    <= 1'b0;
            challenge <= SEED;
            response  <= '0;
        end else if (settled) begin
            launch <= !launch;
            if (launch) begin
                challenge <= {feedback, challenge[15:1]};
                response  <= {response[14:0], resp};
            end
        end
    end

endmodule
