`timescale 1ns / 1ps

// Model link: the link bench's frame through the coil pair, the analog model and the product logic.
// Every edge of XOR, EDGE, BCLK and DATA and every bit boundary goes to the events file, and
// the Python side counts the errors and the window from it.

module model_bench;

  localparam int LEAD_BITS = 4;
  localparam int PREAMBLE_BITS = 8;
  localparam int TAIL_BITS = 3;
  localparam real RESET_NS = 1001.0;

  int data_bits = 2000;
  string events_path = "model_events.txt";
  int events;
  int total_bits;
  int sent;
  logic [6:0] prbs;

  logic next_bit;
  logic bit_start;
  real vin;
  logic CARRIER, EDGE, RST_N, BCLK, DATA;

  link_source source (
      .next_bit (next_bit),
      .bit_start(bit_start),
      .vin      (vin)
  );

  demod_frontend frontend (
      .vin    (vin),
      .ENABLE (RST_N),
      .CARRIER(CARRIER),
      .EDGE   (EDGE)
  );

  demod_logic recovery (
      .CARRIER(CARRIER),
      .EDGE   (EDGE),
      .RST_N  (RST_N),
      .BCLK   (BCLK),
      .DATA   (DATA)
  );

  // idle zeros, preamble ones, PRBS-7 data (x^7 + x^6 + 1 from all ones), idle zeros
  function automatic logic frame_bit(input int index);
    logic fresh;
    if (index < LEAD_BITS) return 1'b0;
    if (index < LEAD_BITS + PREAMBLE_BITS) return 1'b1;
    if (index < LEAD_BITS + PREAMBLE_BITS + data_bits) begin
      fresh = prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], fresh};
      return fresh;
    end
    return 1'b0;
  endfunction

  initial begin
    void'($value$plusargs("data_bits=%d", data_bits));
    void'($value$plusargs("events=%s", events_path));
    events = $fopen(events_path, "w");
    if (events == 0) begin
      $display("model_bench: cannot write %s", events_path);
      $finish;
    end
    total_bits = LEAD_BITS + PREAMBLE_BITS + data_bits + TAIL_BITS;
    prbs = 7'h7F;
    sent = 0;
    next_bit = frame_bit(0);
    RST_N = 1'b0;
    #(RESET_NS) RST_N = 1'b1;
  end

  // the source took next_bit at this boundary; present the following one
  always @(posedge bit_start) begin
    if (sent == total_bits) begin
      $fdisplay(events, "S %.4f", $realtime);
      $fclose(events);
      $finish;
    end
    $fdisplay(events, "B %.4f %0d", $realtime, next_bit);
    sent++;
    next_bit = frame_bit(sent);
  end

  always @(frontend.xor_out) $fdisplay(events, "X %.4f %0d", $realtime, frontend.xor_out);
  always @(EDGE) $fdisplay(events, "E %.4f %0d", $realtime, EDGE);
  always @(BCLK) $fdisplay(events, "C %.4f %0d", $realtime, BCLK);
  always @(DATA) $fdisplay(events, "D %.4f %0d", $realtime, DATA);

endmodule
