// DWA logic testbench

`timescale 1ns/1ps

module dwa_bench;

    localparam real PERIOD = 195.3125;
    localparam real HIGH = 92.6;
    localparam int RANDOM_CLOCKS = 2000;
    localparam int PERIOD_CLOCKS = 32767;
    localparam logic [14:0] SEED = 15'h0001;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] therm = 3'b000;
    logic [2:0] valid = 3'b000;
    logic       dither_en = 1'b1;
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

    int failures = 0;
    int checks = 0;
    int clocks = 0;
    int resets = 0;

    // Reference state
    int model_pointer = 0;
    int model_code = 0;
    logic [2:0] allowed_select = 3'b000;
    int model_updates = 0;
    int model_dither_index = 0;

    // Dither sequence: the bit after k updates is dither_sequence[k]
    // The first 15 bits are the seed's bits 14 down to 0, and every later bit is the sum of the
    // bits 15 and 14 places before it, which is the register's recurrence read at its last stage.
    bit dither_sequence[PERIOD_CLOCKS + 64];

    task automatic build_sequence();
        for (int k = 0; k < 15; k++) dither_sequence[k] = SEED[14 - k];
        for (int k = 15; k < PERIOD_CLOCKS + 64; k++) dither_sequence[k] = dither_sequence[k - 15] ^ dither_sequence[k - 14];

        // Check that the model's state comes back after exactly one period
        for (int k = 1; k <= PERIOD_CLOCKS; k++) begin
            bit same;
            same = 1'b1;
            for (int i = 0; i < 15 && same; i++) same = dither_sequence[k + i] == dither_sequence[i];
            if (same != (k == PERIOD_CLOCKS))
                fail($sformatf("reference sequence returns to the seed after %0d updates", k));
        end
    endtask

    // Elements that a comparator pattern stands for
    // A bubble (010, 101 and the like) counts every comparator that is high, so a single wrong
    // comparator moves the count by one level and never by two.
    function automatic int elements(logic [2:0] levels);
        case (levels)
            3'b000:                 return 0;
            3'b001, 3'b010, 3'b100: return 1;
            3'b011, 3'b101, 3'b110: return 2;
            3'b111:                 return 3;
            default:                return -1;
        endcase
    endfunction

    // Elements used from a pointer on, going round 0, 1, 2
    function automatic logic [2:0] rotation(int start, int used);
        logic [2:0] chosen;
        int element;
        chosen = 3'b000;
        element = start;
        repeat (used) begin
            chosen[element] = 1'b1;
            element = (element == 2) ? 0 : element + 1;
        end
        return chosen;
    endfunction

    // Pointer after those elements
    function automatic int advance(int start, int used);
        int element;
        element = start;
        repeat (used) element = (element == 2) ? 0 : element + 1;
        return element;
    endfunction

    // Thermometer code of a count
    function automatic logic [2:0] levels_of(int count);
        return 3'((1 << count) - 1);
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.3f ns, clock %0d: %s", $realtime, clocks, message);
    endtask

    task automatic expect_bits(string name, logic [2:0] got, logic [2:0] want);
        checks++;
        if (got !== want)
            fail($sformatf("%s is %b, expected %b (therm %b, valid %b, model pointer %0d)",
                           name, got, want, therm, valid, model_pointer));
    endtask

    // Check the drives on every change
    // Nonzero select must be the settled selection of the present decision, and ready may only
    // rise in phase 2 once all three comparators have decided.
    always @(select) begin
        if (select !== 3'b000 && select !== allowed_select)
            fail($sformatf("select glitched to %b, allowed %b (valid %b)", select, allowed_select,
                           valid));
    end

    always @(ready) begin
        if (ready !== 1'b0 && (valid !== 3'b111 || clk !== 1'b0))
            fail($sformatf("ready is %b with valid %b and phase 1 at %b", ready, valid, clk));
    end

    // Check the six dither drives against the model's bit and the mode
    task automatic expect_dither(string when);
        logic held;
        logic [5:0] got;
        logic [5:0] want;
        held = dither_sequence[model_dither_index];
        got = {dither_hold_b, dither_hold, dither_down_b, dither_down, dither_up_b, dither_up};
        want = {dither_en, ~dither_en, ~(dither_en & ~held), dither_en & ~held,
                ~(dither_en & held), dither_en & held};
        checks++;
        if (got !== want)
            fail($sformatf("dither drives %b %s, expected %b (bit %0d of the sequence, %0d updates, mode %b)",
                           got, when, want, model_dither_index, model_updates, dither_en));
    endtask

    // Reset at the present time
    task automatic assert_reset();
        allowed_select = ready ? rotation(0, elements(therm)) : 3'b000;
        rst_n = 1'b0;
        resets++;
        model_pointer = 0;
        model_code = 0;
        model_updates = 0;
        model_dither_index = 0;
        #0.5;
        expect_bits("code in reset", 3'(code), 3'(model_code));
        expect_bits("select in reset", select, allowed_select);
        expect_dither("in reset");
    endtask

    // One clock of the modulator
    // Phase 1 rises and the logic takes the held decision; the comparators reset and drop
    // decision-valid while the SR latches hold; phase 1 falls, the latches take the new levels,
    // and decision-valid rises one comparator at a time in the given order.
    // reset_action: 0 none, 1 assert in phase 2, 2 release in phase 2, 3 assert in phase 1.
    task automatic run_clock(logic [2:0] levels, int order, real step, int reset_action = 0);
        int rise_order[3];
        real elapsed;

        case (order % 6)
            0: rise_order = '{0, 1, 2};
            1: rise_order = '{0, 2, 1};
            2: rise_order = '{1, 0, 2};
            3: rise_order = '{1, 2, 0};
            4: rise_order = '{2, 0, 1};
            default: rise_order = '{2, 1, 0};
        endcase

        // Phase 1 rises
        allowed_select = 3'b000;
        rise_phase1();
        expect_bits("ready in phase 1", 3'(ready), 3'b000);
        expect_bits("select in phase 1", select, 3'b000);
        expect_dither("in phase 1");

        // Comparators reset
        #4 valid = 3'b000;
        if (reset_action == 3) begin
            #40 assert_reset();
            #(HIGH - 45.5);
        end else begin
            #(HIGH - 5);
        end

        // Phase 1 falls, the register takes the dither bit, and the decision arrives
        clk = 1'b0;
        model_dither_index = (rst_n === 1'b1) ? model_updates : 0;
        #0.5 therm = levels;
        #0.5;
        expect_bits("select before decision-valid", select, 3'b000);
        expect_bits("ready before decision-valid", 3'(ready), 3'b000);
        expect_dither("after phase 1 falls");
        elapsed = 1.0;
        for (int i = 0; i < 3; i++) begin
            #(step);
            elapsed += step;
            if (i == 2) allowed_select = rotation(model_pointer, elements(levels));
            valid[rise_order[i]] = 1'b1;
            if (i < 2) begin
                #0.05;
                elapsed += 0.05;
                expect_bits("select with partial decision-valid", select, 3'b000);
                expect_bits("ready with partial decision-valid", 3'(ready), 3'b000);
            end
        end
        #0.5;
        elapsed += 0.5;
        expect_bits("ready", 3'(ready), 3'b001);
        expect_bits("select", select, rotation(model_pointer, elements(levels)));

        // Middle of phase 2
        #(40 - elapsed);
        if (reset_action == 1) assert_reset();
        if (reset_action == 2) rst_n = 1'b1;
        #(PERIOD - HIGH - 40 - (reset_action == 1 ? 0.5 : 0.0));
        expect_bits("select at the end of phase 2", select,
                    rotation(model_pointer, elements(levels)));
        expect_dither("at the end of phase 2");
    endtask

    // Raise phase 1, stepping the model as the logic registers
    task automatic rise_phase1();
        clocks++;
        if (rst_n === 1'b1) begin
            model_code = elements(therm);
            model_pointer = advance(model_pointer, elements(therm));
            model_updates = (model_updates + 1) % PERIOD_CLOCKS;
        end
        clk = 1'b1;
        #1;
        expect_bits("code", 3'(code), 3'(model_code));
    endtask

    // One short clock with no decision, for the full period of the dither sequence
    task automatic fast_clock();
        rise_phase1();
        expect_dither("in phase 1");
        #1 clk = 1'b0;
        model_dither_index = (rst_n === 1'b1) ? model_updates : 0;
        #1 expect_dither("after phase 1 falls");
        #1;
    endtask

    // Count moving the pointer from where it is to a start element
    function automatic int steps_to(int start);
        return (start - model_pointer + 3) % 3;
    endfunction

    int order = 0;

    // Fixed-seed draws from 0 to limit - 1
    integer seed = 20261225;

    function automatic int draw(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    initial begin
        $display("dwa_bench: reference dither sequence");
        build_sequence();

        // Assert reset with an edge, as at power-up, since the dither register has no other clock
        // before the first fall of phase 1
        $display("dwa_bench: reset and release");
        #1 rst_n = 1'b0;
        run_clock(3'b011, order++, 0.4);
        run_clock(3'b111, order++, 0.4, 2);
        run_clock(3'b001, order++, 0.4);

        // Every triple of counts from every start element
        $display("dwa_bench: count triples through the pointer wrap");
        for (int start = 0; start < 3; start++)
            for (int first = 0; first < 4; first++)
                for (int second = 0; second < 4; second++)
                    for (int third = 0; third < 4; third++) begin
                        run_clock(levels_of(steps_to(start)), order++, 0.4);
                        run_clock(levels_of(first), order++, 0.4);
                        run_clock(levels_of(second), order++, 0.4);
                        run_clock(levels_of(third), order++, 0.4);
                        run_clock(3'b001, order++, 0.4);
                    end

        // Every comparator pattern, bubbles included, from every start element
        $display("dwa_bench: every comparator pattern from every pointer");
        for (int start = 0; start < 3; start++)
            for (int pattern = 0; pattern < 8; pattern++) begin
                run_clock(levels_of(steps_to(start)), order++, 0.4);
                run_clock(3'(pattern), order++, 0.4);
                run_clock(3'b001, order++, 0.4);
            end

        // Slow decisions: the last comparator decides late in phase 2
        $display("dwa_bench: late decision-valid");
        for (int pattern = 0; pattern < 8; pattern++)
            run_clock(3'(pattern), order++, 12.0);

        // Dither mode off for some clocks, then on again
        $display("dwa_bench: dither mode off and on");
        dither_en = 1'b0;
        for (int i = 0; i < 20; i++) run_clock(3'(i % 8), order++, 0.4);
        dither_en = 1'b1;
        for (int i = 0; i < 20; i++) run_clock(3'(i % 8), order++, 0.4);

        // Random patterns, valid orders and delays, with resets and mode changes in the run
        $display("dwa_bench: %0d random clocks with resets", RANDOM_CLOCKS);
        for (int i = 0; i < RANDOM_CLOCKS; i++) begin
            int action;
            action = 0;
            if (rst_n === 1'b0) action = 2;
            else if (draw(50) == 0) action = 1 + 2 * draw(2);
            if (draw(40) == 0) dither_en = ~dither_en;
            run_clock(3'(draw(8)), draw(6), 0.1 + 0.1 * draw(40), action);
        end
        dither_en = 1'b1;

        // Whole period of the dither sequence from a reset, and past its wrap
        $display("dwa_bench: %0d short clocks through the dither period", PERIOD_CLOCKS + 40);
        run_clock(3'b000, order++, 0.4, 1);
        run_clock(3'b000, order++, 0.4, 2);
        valid = 3'b000;
        therm = 3'b000;
        repeat (PERIOD_CLOCKS + 40) fast_clock();

        $display("dwa_bench: %0d clocks, %0d resets, %0d checks", clocks, resets, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
