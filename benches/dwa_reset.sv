// DWA logic reset test

`timescale 1ns/1ps

module dwa_reset;

    localparam real PERIOD = 195.3125;
    localparam real HIGH = 92.6;
    localparam int WATCHED_CLOCKS = 8;
    localparam int SEQUENCE_CLOCKS = 40;
    localparam logic [14:0] SEED = 15'h0001;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic [2:0] therm = 3'bxxx;
    logic [2:0] valid = 3'bxxx;
    logic       dither_en = 1'bx;
    logic [2:0] select;
    logic       ready;
    logic [1:0] code;
    logic       dither_up;
    logic       dither_up_b;
    logic       dither_down;
    logic       dither_down_b;
    logic       dither_hold;
    logic       dither_hold_b;

    dwa dut (.*);

    int unknown = 0;
    int watched = 0;
    int seed_failures = 0;
    int seed_checks = 0;
    integer seed = 20261225;

    // Dither bits expected after each release, the first 15 being the seed's bits 14 down to 0
    bit expected[SEQUENCE_CLOCKS];
    int since_release = -1;

    initial begin
        for (int k = 0; k < 15; k++) expected[k] = SEED[14 - k];
        for (int k = 15; k < SEQUENCE_CLOCKS; k++) expected[k] = expected[k - 15] ^ expected[k - 14];
    end

    // Compare the dither bit of this phase 1 with the sequence from the seed
    // The comparison after the k-th rising edge of phase 1 since the release sees the bit of k - 1
    // updates.
    task automatic check_sequence();
        logic want;
        if (since_release < 1 || since_release > SEQUENCE_CLOCKS) return;
        want = expected[since_release - 1];
        seed_checks++;
        if (dither_up !== want || dither_down !== !want) begin
            seed_failures++;
            $display("SEED at %0.3f ns, clock %0d after the release: dither up %b, down %b, expected bit %b",
                     $realtime, since_release, dither_up, dither_down, want);
        end
    endtask

    // Count unknown bits of the outputs named
    // In reset the code and the six dither drives are watched, which reset sets.
    task automatic watch(string when, bit all_outputs);
        string names[12];
        logic [11:0] bits;
        names = '{"select[0]", "select[1]", "select[2]", "ready", "code[0]", "code[1]",
                  "dither_up", "dither_up_b", "dither_down", "dither_down_b", "dither_hold",
                  "dither_hold_b"};
        bits = {dither_hold_b, dither_hold, dither_down_b, dither_down, dither_up_b, dither_up,
                code, ready, select};
        for (int i = 0; i < 12; i++) begin
            if (!all_outputs && i < 4) continue;
            watched++;
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN at %0.3f ns, %s: %s is %b", $realtime, when, names[i], bits[i]);
            end
        end
    endtask

    // One clock; the comparators decide after phase 1 falls, or stay unknown
    // action in the middle of phase 2: 0 none, 1 assert reset, 2 release it
    task automatic run_clock(bit decide, string phase, bit all_outputs, int action = 0);
        clk = 1'b1;
        if (since_release >= 0) since_release++;
        #1 if (phase != "") watch({phase, ", phase 1 risen"}, all_outputs);
        check_sequence();
        #4 valid = decide ? 3'b000 : 3'bxxx;
        #(HIGH - 5) clk = 1'b0;
        #0.5 therm = decide ? 3'($unsigned($random(seed)) % 8) : 3'bxxx;
        #1.5 valid = decide ? 3'b111 : 3'bxxx;
        #2 if (phase != "") watch({phase, ", decision in phase 2"}, all_outputs);
        #36;
        if (action == 1) begin
            rst_n = 1'b0;
            since_release = -1;
            #0.5 watch("reset asserted in a run", 1'b0);
        end else if (action == 2) begin
            rst_n = 1'b1;
            since_release = 0;
            #0.5 watch("reset released", 1'b1);
        end else begin
            #0.5;
        end
        #(PERIOD - HIGH - 40.5);
    endtask

    // Name of a clock after a release whose outputs are watched, empty for the later clocks
    function automatic string watched_phase(string which, int clock);
        string name;
        name = "";
        if (clock < WATCHED_CLOCKS) name = $sformatf("clock %0d after the %s release", clock + 1, which);
        return name;
    endfunction

    initial begin
        // Power-up: supply, reset and comparators unknown, then the clock starts
        $display("dwa_reset: power-up with unknown inputs");
        #100 clk = 1'b0;
        dither_en = 1'b1;
        #50 rst_n = 1'b0;
        #1 watch("reset asserted, clock stopped", 1'b0);
        #(PERIOD - 151);
        run_clock(1'b0, "in reset, comparators unknown", 1'b0);
        run_clock(1'b1, "in reset", 1'b0);
        run_clock(1'b1, "in reset", 1'b0, 2);

        // Watch every output after the release, then follow the dither sequence
        for (int i = 0; i < SEQUENCE_CLOCKS; i++)
            run_clock(1'b1, watched_phase("first", i), 1'b1, i == SEQUENCE_CLOCKS - 1 ? 1 : 0);

        // Reset in a run with the comparators unknown while it is held
        $display("dwa_reset: reset in a run, comparators unknown while it is held");
        run_clock(1'b0, "in the second reset, comparators unknown", 1'b0);
        run_clock(1'b1, "in the second reset", 1'b0, 2);
        for (int i = 0; i < SEQUENCE_CLOCKS; i++)
            run_clock(1'b1, watched_phase("second", i), 1'b1);

        $display("dwa_reset: %0d output bits watched, %0d dither bits checked", watched, seed_checks);
        if (seed_checks != 2 * SEQUENCE_CLOCKS)
            $display("dwa_reset: expected %0d dither bits checked", 2 * SEQUENCE_CLOCKS);
        $display("unknown_outputs = %0d", unknown);
        if (seed_checks == 2 * SEQUENCE_CLOCKS)
            $display("seed_failures = %0d", seed_failures);
        $finish;
    end

endmodule
