// Co-simulation wrapper with one input and one output vector for d_cosim

module demod_logic_cosim (
    input  logic [2:0] in_bits,
    output logic [1:0] out_bits
);

  demod_logic logic_core (
      .CARRIER(in_bits[0]),
      .EDGE   (in_bits[1]),
      .RST_N  (in_bits[2]),
      .BCLK   (out_bits[0]),
      .DATA   (out_bits[1])
  );

endmodule
