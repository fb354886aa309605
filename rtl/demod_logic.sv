// Bit clock and data recovery, clocked by the low-sideband comparator output (CARRIER).
// Each EDGE pulse sets a capture flop, and two CARRIER flops carry it into the carrier domain.
// The capture is held clear while the first stage is high, so pulses that come before acceptance merge into one.
// Acceptance restarts the bit counter and marks the bit as a one, and without it the counter runs free at two carrier cycles a bit with DATA low.

module demod_logic (
    input  logic CARRIER,
    input  logic EDGE,
    input  logic RST_N,
    output logic BCLK,
    output logic DATA
);

  logic capture;
  logic sync_first;
  logic sync_second;
  logic capture_clear_n;

  // edge capture
  assign capture_clear_n = RST_N & ~sync_first;

  always_ff @(posedge EDGE or negedge capture_clear_n)
    if (!capture_clear_n) capture <= 1'b0;
    else capture <= 1'b1;

  // synchroniser
  always_ff @(posedge CARRIER or negedge RST_N)
    if (!RST_N) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= capture;
      sync_second <= sync_first;
    end

  // bit counter and data
  // BCLK itself is the counter. It is forced low at acceptance so that the next CARRIER rise is
  // always a BCLK rise, and DATA only moves on rises where BCLK falls or stays low.
  always_ff @(posedge CARRIER or negedge RST_N)
    if (!RST_N) begin
      BCLK <= 1'b0;
      DATA <= 1'b0;
    end else if (sync_first) begin
      BCLK <= 1'b0;
      DATA <= 1'b1;
    end else if (sync_second) begin
      BCLK <= 1'b1;
    end else begin
      if (BCLK) DATA <= 1'b0;
      BCLK <= ~BCLK;
    end

endmodule
