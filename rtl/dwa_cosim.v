// DWA logic for d_cosim

// vlnggen reorders ports, so the co-simulation sees one input and one output vector.
module dwa_cosim (
    input  wire [8:0]  pins_in,
    output wire [11:0] pins_out
);

    dwa logic_core (
        .therm         (pins_in[2:0]),
        .valid         (pins_in[5:3]),
        .clk           (pins_in[6]),
        .rst_n         (pins_in[7]),
        .dither_en     (pins_in[8]),
        .select        (pins_out[2:0]),
        .ready         (pins_out[3]),
        .code          (pins_out[5:4]),
        .dither_up     (pins_out[6]),
        .dither_up_b   (pins_out[7]),
        .dither_down   (pins_out[8]),
        .dither_down_b (pins_out[9]),
        .dither_hold   (pins_out[10]),
        .dither_hold_b (pins_out[11])
    );

endmodule
