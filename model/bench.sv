`timescale 1ns / 1ps

// Model link: the link bench's frame through the coil pair, the analog model and the product logic.
// The frame comes as a line of 0 and 1 from the Python driver, so both benches send the same bits.
// Every edge of CARRIER, USBD, XOR, EDGE, BCLK and DATA and every bit boundary goes to the events
// file, and the Python side counts the errors and the window from it.

module model_bench;

  localparam real RESET_NS = 1001.0;

  string frame_path = "";
  string frame;
  string events_path = "model_events.txt";
  int events;
  int sent;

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

  function automatic logic frame_bit(input int index);
    return index < frame.len() && frame[index] == "1";
  endfunction

  initial begin
    int fd;
    void'($value$plusargs("frame=%s", frame_path));
    void'($value$plusargs("events=%s", events_path));
    fd = $fopen(frame_path, "r");
    if (fd == 0) $fatal(1, "model_bench: cannot read the frame '%s'", frame_path);
    if ($fgets(frame, fd) == 0) $fatal(1, "model_bench: the frame %s is empty", frame_path);
    $fclose(fd);
    if (frame.len() > 0 && frame[frame.len() - 1] == "\n") frame = frame.substr(0, frame.len() - 2);
    if (frame.len() < 2) $fatal(1, "model_bench: the frame %s holds fewer than two bits", frame_path);
    for (int index = 0; index < frame.len(); index++)
      if (frame[index] != "0" && frame[index] != "1")
        $fatal(1, "model_bench: the frame %s holds '%s' at bit %0d", frame_path, frame.substr(index, index), index);
    events = $fopen(events_path, "w");
    if (events == 0) $fatal(1, "model_bench: cannot write %s", events_path);
    sent = 0;
    next_bit = frame_bit(0);
    RST_N = 1'b0;
    #(RESET_NS) RST_N = 1'b1;
  end

  // the source took next_bit at this boundary; present the following one
  always @(posedge bit_start) begin
    if (sent == frame.len()) begin
      $fdisplay(events, "S %.4f", $realtime);
      $fclose(events);
      $finish;
    end
    $fdisplay(events, "B %.4f %0d", $realtime, next_bit);
    sent++;
    next_bit = frame_bit(sent);
  end

  always @(CARRIER) $fdisplay(events, "L %.4f %0d", $realtime, CARRIER);
  always @(frontend.USBD) $fdisplay(events, "U %.4f %0d", $realtime, frontend.USBD);
  always @(frontend.xor_out) $fdisplay(events, "X %.4f %0d", $realtime, frontend.xor_out);
  always @(EDGE) $fdisplay(events, "E %.4f %0d", $realtime, EDGE);
  always @(BCLK) $fdisplay(events, "C %.4f %0d", $realtime, BCLK);
  always @(DATA) $fdisplay(events, "D %.4f %0d", $realtime, DATA);

endmodule
