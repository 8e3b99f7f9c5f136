// DWA pointer logic

module dwa (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] therm,
    input  logic [2:0] valid,
    input  logic       dither_en,
    output logic [2:0] select,
    output logic       ready,
    output logic [1:0] code,
    output logic       dither_up,
    output logic       dither_up_b,
    output logic       dither_down,
    output logic       dither_down_b,
    output logic       dither_hold,
    output logic       dither_hold_b
);

    localparam logic [14:0] SEED = 15'h0001;

    logic [1:0] pointer;
    logic [1:0] count;
    logic [2:0] sum;

    // Count the decisions; a bubble still counts as one element
    assign count = 2'(therm[0]) + 2'(therm[1]) + 2'(therm[2]);

    // Hold the DAC drivers until every comparator has decided, and release them in phase 1
    // Dropping ready on the clock edge moves it together with the code, so the outputs change at
    // two instants a clock and never in the comparators' reset.
    assign ready = &valid & ~clk;

    // Select count elements from the pointer, modulo 3
    // The selection is gated by ready, so it moves only when ready does and never shows a
    // half-decided count.
    always_comb begin
        for (int k = 0; k < 3; k++) begin
            logic [2:0] offset;
            offset = (3'(k) + 3'd3 - 3'(pointer)) % 3'd3;
            select[k] = ready && (offset < 3'(count));
        end
    end

    // Advance the pointer and register the code on phase 1
    assign sum = 3'(pointer) + 3'(count);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= 2'd0;
            code    <= 2'd0;
        end else begin
            pointer <= (sum >= 3'd3) ? 2'(sum - 3'd3) : sum[1:0];
            code    <= count;
        end
    end

    // Step the dither sequence with the pointer, x^15 + x^14 + 1
    logic [14:0] lfsr;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lfsr <= SEED;
        else
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
    end

    // Hand the dither bit to the adder when phase 1 falls
    // The quantizer's dither selection then moves in phase 2, while its phase 1 switches are open.
    // The bit taken is the one before this clock's update, so the comparison after the n-th update
    // from the seed sees the bit of n - 1 updates.
    logic dither_bit;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            dither_bit <= SEED[14];
        else
            dither_bit <= lfsr[14];
    end

    // Drive the dither switches, all open but the hold switch with the mode off
    assign dither_up     = dither_en & dither_bit;
    assign dither_down   = dither_en & ~dither_bit;
    assign dither_hold   = ~dither_en;
    assign dither_up_b   = ~dither_up;
    assign dither_down_b = ~dither_down;
    assign dither_hold_b = ~dither_hold;

endmodule
