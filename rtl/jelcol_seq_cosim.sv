// Sequencer with one input and one output vector for d_cosim
`timescale 1ns/1ps

module jelcol_seq_cosim (
  input  logic [3:0] bits_in,
  output logic [9:0] bits_out
);

  jelcol_seq seq (
    .clk       (bits_in[3]),
    .rst_n     (bits_in[2]),
    .row_start (bits_in[1]),
    .gain4     (bits_in[0]),
    .sel       (bits_out[9]),
    .rst       (bits_out[8]),
    .clamp     (bits_out[7]),
    .xfer      (bits_out[6]),
    .ae        (bits_out[5]),
    .az        (bits_out[4]),
    .azf       (bits_out[3]),
    .ampf      (bits_out[2]),
    .g4        (bits_out[1]),
    .valid     (bits_out[0])
  );

endmodule
