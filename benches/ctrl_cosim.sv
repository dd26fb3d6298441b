// Register block as one d_cosim instance of the chain bench
`timescale 1ns / 1ps

// ngspice's Icarus shim maps vectors, not single ports, so the pins travel as one input and
// one output vector, each listed most significant bit first in the deck.
module ctrl_cosim (
    input  logic [3:0] pins_in,
    output logic [6:0] pins_out
);

    mitvga_ctrl ctrl (
        .rst_n  (pins_in[3]),
        .cs_n   (pins_in[2]),
        .sclk   (pins_in[1]),
        .sdi    (pins_in[0]),
        .sdo    (pins_out[6]),
        .test_en(pins_out[5]),
        .code   (pins_out[4:0])
    );

endmodule
