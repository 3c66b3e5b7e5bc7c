// ----------------------------------------------------------------------
// gr_seq_tb.sv  Self-checking testbench of the challenge logic
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module gr_seq_tb;

    // ------------------------------------------------------------------
    // Reference timing and sequence
    // ------------------------------------------------------------------
    localparam realtime     CLOCK_PERIOD = 50.0;
    localparam realtime     RESP_DELAY   = 7.0;
    localparam realtime     TOLERANCE    = 0.001;
    localparam logic [15:0] SEED         = 16'hACE1;
    localparam int          SYNC_CLOCKS  = 2;
    localparam int          HOLD_CLOCKS  = 200;
    localparam int          FIRST_LAUNCH = SYNC_CLOCKS + HOLD_CLOCKS + 1;
    localparam int          LFSR_PERIOD  = 65535;
    localparam int          RESPONSES    = LFSR_PERIOD + 2;
    localparam int          LAST_EDGE    = FIRST_LAUNCH + 2 * RESPONSES;
    localparam int          SHOWN        = 20;

    // x^16 + x^14 + x^13 + x^11 + 1, one bit a term
    localparam logic [16:0] POLYNOMIAL = 17'h1_6801;

    logic        clk   = 1'b0;
    logic        rst_n;
    logic        resp  = 1'b1;
    logic        launch;
    logic [15:0] challenge;
    logic [15:0] response;

    gr_seq dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN) $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // The stream of bits that pass bit 0: s[n + 16] is the modulo-2 sum of the
    // bits 16 - e places back for every term x^e with e > 0, and challenge
    // k holds s[k] to s[k + 15] with s[k] in bit 0.
    bit stream [RESPONSES + 16];

    function automatic logic [15:0] expected_challenge(input int index);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            expected_challenge[bit_index] = stream[index + bit_index];
    endfunction

    initial begin
        for (int n = 0; n < 16; n++) stream[n] = SEED[n];
        for (int n = 0; n + 16 < RESPONSES + 16; n++) begin
            stream[n + 16] = 1'b0;
            for (int e = 1; e <= 16; e++)
                if (POLYNOMIAL[e]) stream[n + 16] ^= stream[n + 16 - e];
        end
    end

    // ------------------------------------------------------------------
    // Response stimulus
    // ------------------------------------------------------------------
    // RESP takes a new xorshift bit 7 ns into every launch and keeps it
    // until the next launch. It stays 1 through reset and the hold, so a
    // capture there would shift ones into the register.
    logic [31:0] noise = 32'h2545F491;
    bit          driven [$];

    always @(posedge launch) begin
        #(RESP_DELAY);
        noise = noise ^ (noise << 13);
        noise = noise ^ (noise >> 17);
        noise = noise ^ (noise << 5);
        resp  = noise[0];
        driven.push_back(noise[0]);
    end

    // ------------------------------------------------------------------
    // Launch period and duty
    // ------------------------------------------------------------------
    realtime first_edge_time;
    realtime rise_time;
    realtime change_time = -1.0;
    int      rises = 0;

    function automatic bit differs(input realtime measured, input realtime expected);
        return measured < expected - TOLERANCE || measured > expected + TOLERANCE;
    endfunction

    // The first launch may trail its clock edge by a clock-to-output
    // delay, so that the testbench also serves a gate-level netlist.
    always @(posedge launch) begin
        if (rises == 0) begin
            realtime first_launch_edge;
            first_launch_edge = first_edge_time + (FIRST_LAUNCH - 1) * CLOCK_PERIOD;
            if ($realtime < first_launch_edge || $realtime > first_launch_edge + 1.0)
                fail($sformatf("first launch at %0.3f ns", $realtime));
        end else if (differs($realtime - rise_time, 2 * CLOCK_PERIOD)) begin
            fail($sformatf("launch period %0.3f ns", $realtime - rise_time));
        end
        rise_time = $realtime;
        rises++;
    end

    always @(negedge launch) if (rst_n === 1'b1) begin
        if (rises == 0) fail("launch fell before it rose");
        else if (differs($realtime - rise_time, CLOCK_PERIOD))
            fail($sformatf("launch high for %0.3f ns", $realtime - rise_time));
    end

    always @(challenge) change_time = $realtime;

    // ------------------------------------------------------------------
    // Edge-by-edge comparison
    // ------------------------------------------------------------------
    // Each rising edge after release reads the outputs as they were held
    // through the clock before it, ahead of the registers' updates.
    int          edges = 0;
    int          index = 0;
    logic [15:0] model_response = '0;
    realtime     edge_time = 0.0;
    bit          seen [65536];
    int          first_repeat = 0;

    always @(posedge clk) if (rst_n) begin
        bit expected_launch;

        edges++;
        if (edges == 1) first_edge_time = $realtime;
        expected_launch = (edges > FIRST_LAUNCH) && ((edges - FIRST_LAUNCH) % 2 == 1);

        if (launch !== expected_launch)
            fail($sformatf("launch %b before edge %0d", launch, edges));
        if (challenge !== expected_challenge(index))
            fail($sformatf("challenge %h at response %0d, model %h", challenge, index,
                           expected_challenge(index)));
        if (response !== model_response)
            fail($sformatf("response %h after %0d captures, model %h", response, index,
                           model_response));
        if (launch === 1'b1 && change_time >= edge_time)
            fail($sformatf("challenge changed at %0.3f ns while launch was high", change_time));

        // capture edge
        if (expected_launch) begin
            if (index < LFSR_PERIOD) begin
                if (seen[challenge]) fail($sformatf("challenge %h repeats at response %0d",
                                                    challenge, index));
                seen[challenge] = 1'b1;
            end else if (first_repeat == 0 && challenge === expected_challenge(0)) begin
                first_repeat = index;
            end
            if (driven.size() == 0) begin
                fail("capture with no response driven");
            end else begin
                model_response = {model_response[14:0], driven.pop_front()};
            end
            index++;
        end

        edge_time = $realtime;
        if (edges == LAST_EDGE) finish_run();
    end

    task automatic finish_run();
        if (seen[0]) fail("the all-zero challenge was reached");
        if (first_repeat != LFSR_PERIOD)
            fail($sformatf("LFSR period %0d, not %0d", first_repeat, LFSR_PERIOD));
        if (index < RESPONSES)
            fail($sformatf("%0d responses, not %0d", index, RESPONSES));
        if (rises != index)
            fail($sformatf("%0d launches for %0d captures", rises, index));
        $display("responses = %0d", index);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // ------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------
    // rst_n falls after time 0, because an initial value makes no edge
    // for the asynchronous reset to see.
    initial begin
        #1.0 rst_n = 1'b0;
        #(3.3 * CLOCK_PERIOD);
        rst_n = 1'b1;
    end

endmodule
