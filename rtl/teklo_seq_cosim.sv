// TEKLO sequencer for ngspice d_cosim

`timescale 1ps/1ps

// d_cosim maps the first node of each bracket list to the vector's MSB, so
// the instance lists [osc_ok pd rst_n clk] and [timeout ready bias_en].
module teklo_seq_cosim (
    input  logic [3:0] in,
    output logic [2:0] out
);

    teklo_seq sequencer (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .pd      (in[2]),
        .osc_ok  (in[3]),
        .bias_en (out[0]),
        .ready   (out[1]),
        .timeout (out[2])
    );

endmodule
