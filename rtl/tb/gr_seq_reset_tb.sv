// ----------------------------------------------------------------------
// gr_seq_reset_tb.sv  Reset test of the challenge logic
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module gr_seq_reset_tb;

    localparam realtime     CLOCK_PERIOD = 50.0;
    localparam logic [15:0] SEED         = 16'hACE1;
    localparam int          RUN_CLOCKS   = 260;
    localparam int          SHOWN        = 20;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        resp = 1'b0;
    logic        launch;
    logic [15:0] challenge;
    logic [15:0] response;

    gr_seq dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // RESP answers every launch with a new bit, as gr_top would
    always @(posedge launch) #5.0 resp = !resp;

    // ------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------
    int  unknowns = 0;
    int  failures = 0;
    bit  watching = 1'b0;

    function automatic int unknown_bits(input logic [32:0] value);
        unknown_bits = 0;
        foreach (value[i]) if (value[i] !== 1'b0 && value[i] !== 1'b1) unknown_bits++;
    endfunction

    task automatic count_unknowns();
        int found;
        found = unknown_bits({launch, challenge, response});
        if (found > 0 && unknowns < SHOWN)
            $display("UNKNOWN %0.3f ns: launch %b challenge %b response %b", $realtime, launch,
                     challenge, response);
        unknowns += found;
    endtask

    // every half clock, from the first assertion on
    always @(clk) if (watching) count_unknowns();

    task automatic expect_reset_values(input string when);
        if (launch !== 1'b0 || challenge !== SEED || response !== '0) begin
            failures++;
            $display("FAIL %0.3f ns: %s launch %b challenge %h response %h", $realtime, when,
                     launch, challenge, response);
        end
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    // The second assertion comes 12 ns into a launch, between clock
    // edges, so the outputs must clear without a clock.
    initial begin
        #1.0 rst_n = 1'b0;
        #1.0 watching = 1'b1;
        expect_reset_values("at assertion");
        count_unknowns();

        repeat (5) @(posedge clk);
        #10.0 rst_n = 1'b1;
        repeat (RUN_CLOCKS) @(posedge clk);

        fork : next_launch
            @(posedge launch);
            begin
                repeat (4) @(posedge clk);
                failures++;
                $display("FAIL %0.3f ns: no launch", $realtime);
            end
        join_any
        disable next_launch;
        #12.0 rst_n = 1'b0;
        #1.0 expect_reset_values("1 ns after a mid-launch assertion");
        count_unknowns();

        repeat (3) @(posedge clk);
        #10.0 rst_n = 1'b1;
        repeat (RUN_CLOCKS) @(posedge clk);

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
