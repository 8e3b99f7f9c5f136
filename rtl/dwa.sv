// DWA pointer logic

module dwa (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] therm,
    input  logic [2:0] valid,
    output logic [2:0] select,
    output logic       ready,
    output logic [1:0] code
);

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

endmodule
