// ============================================================================
// coeladder_seq_cosim.sv  one-vector wrapper of the sequencer for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module coeladder_seq_cosim (
    input  logic [2:0]  pins_in,
    output logic [20:0] pins_out
);

    // d_cosim maps the first node of its list to the most significant bit
    coeladder_seq sequencer (
        .clk       (pins_in[2]),
        .en        (pins_in[1]),
        .comp      (pins_in[0]),
        .sample    (pins_out[20]),
        .az        (pins_out[19]),
        .bias_en   (pins_out[18]),
        .ladder_en (pins_out[17]),
        .dp        (pins_out[16:13]),
        .dl        (pins_out[12:9]),
        .dout      (pins_out[8:1]),
        .drdy      (pins_out[0])
    );

endmodule
