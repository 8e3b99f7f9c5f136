// DWA logic reset test

`timescale 1ns/1ps

module dwa_reset;

    localparam real PERIOD = 195.3125;
    localparam real HIGH = 92.6;
    localparam int WATCHED_CLOCKS = 8;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic [2:0] therm = 3'bxxx;
    logic [2:0] valid = 3'bxxx;
    logic [2:0] select;
    logic       ready;
    logic [1:0] code;

    dwa dut (.*);

    int unknown = 0;
    int watched = 0;
    integer seed = 20261225;

    // Count unknown bits of the outputs named
    task automatic watch(string when, bit all_outputs);
        string names[6];
        logic [5:0] bits;
        names = '{"select[0]", "select[1]", "select[2]", "ready", "code[0]", "code[1]"};
        bits = {code, ready, select};
        for (int i = 0; i < 6; i++) begin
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
        #1 if (phase != "") watch({phase, ", phase 1 risen"}, all_outputs);
        #4 valid = decide ? 3'b000 : 3'bxxx;
        #(HIGH - 5) clk = 1'b0;
        #0.5 therm = decide ? 3'($unsigned($random(seed)) % 8) : 3'bxxx;
        #1.5 valid = decide ? 3'b111 : 3'bxxx;
        #2 if (phase != "") watch({phase, ", decision in phase 2"}, all_outputs);
        #36;
        if (action == 1) begin
            rst_n = 1'b0;
            #0.5 watch("reset asserted in a run", 1'b0);
        end else if (action == 2) begin
            rst_n = 1'b1;
            #0.5 watch("reset released", 1'b1);
        end else begin
            #0.5;
        end
        #(PERIOD - HIGH - 40.5);
    endtask

    initial begin
        // Power-up: supply, reset and comparators unknown, then the clock starts
        $display("dwa_reset: power-up with unknown inputs");
        #100 clk = 1'b0;
        #50 rst_n = 1'b0;
        #1 watch("reset asserted, clock stopped", 1'b0);
        #(PERIOD - 151);
        run_clock(1'b0, "in reset, comparators unknown", 1'b0);
        run_clock(1'b1, "in reset", 1'b0);
        run_clock(1'b1, "in reset", 1'b0, 2);

        // Watch every output after the release
        for (int i = 0; i < WATCHED_CLOCKS; i++)
            run_clock(1'b1, $sformatf("clock %0d after the first release", i + 1), 1'b1,
                      i == WATCHED_CLOCKS - 1 ? 1 : 0);

        // Reset in a run with the comparators unknown while it is held
        $display("dwa_reset: reset in a run, comparators unknown while it is held");
        run_clock(1'b0, "in the second reset, comparators unknown", 1'b0);
        run_clock(1'b1, "in the second reset", 1'b0, 2);
        for (int i = 0; i < WATCHED_CLOCKS; i++)
            run_clock(1'b1, $sformatf("clock %0d after the second release", i + 1), 1'b1);

        $display("dwa_reset: %0d output bits watched", watched);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
