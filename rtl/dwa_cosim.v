// DWA logic for d_cosim

// vlnggen reorders ports, so the co-simulation sees one input and one output vector.
module dwa_cosim (
    input  wire [7:0] pins_in,
    output wire [5:0] pins_out
);

    dwa logic_core (
        .therm  (pins_in[2:0]),
        .valid  (pins_in[5:3]),
        .clk    (pins_in[6]),
        .rst_n  (pins_in[7]),
        .select (pins_out[2:0]),
        .ready  (pins_out[3]),
        .code   (pins_out[5:4])
    );

endmodule
