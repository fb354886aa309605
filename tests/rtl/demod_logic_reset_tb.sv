// Reset test of the bit clock and data recovery, which fails on any unknown output once RST_N has been asserted
`timescale 1ns / 1ps

// One reset sequence on its own copy of the logic. Every input and state bit starts unknown,
// RST_N is asserted once (or twice) at a chosen place and released, and BCLK and DATA are
// watched from the first assertion to the end.
module reset_case #(
    parameter Name = "case",
    parameter real HalfCarrier = 250.0,
    parameter real CarrierStart = 10.0,
    parameter real CarrierRun = 10.0,
    parameter real EdgeStart = 10.0,
    parameter real ResetStart = 100.0,
    parameter int  AssertAlign = 0,
    parameter real ResetLength = 1000.0,
    parameter int  ReleaseAlign = 0,
    parameter real ReleaseOffset = 0.0,
    parameter real SecondStart = -1.0,
    parameter int  SecondAlign = 0,
    parameter real SecondLength = 0.0,
    parameter int  SecondReleaseAlign = 0,
    parameter real SecondReleaseOffset = 0.0,
    parameter int  Seed = 1,
    parameter real Duration = 20000.0
) ();

  localparam real EdgeDelay = 150.0;
  localparam real EdgeWidth = 20.0;
  localparam real SecondEdgeDelay = 145.0;

  // align modes
  localparam int AtTime = 0;
  localparam int AtCarrierRise = 1;
  localparam int AtCarrierFall = 2;
  localparam int AtEdgeRise = 3;
  localparam int AtEdgeFall = 4;

  logic CARRIER = 1'bx;
  logic EDGE = 1'bx;
  logic RST_N = 1'bx;
  wire  BCLK;
  wire  DATA;

  demod_logic dut (.*);

  int   unknown_outputs = 0;
  int   bclk_rises = 0;
  int   data_ones = 0;
  logic armed = 1'b0;
  logic released = 1'b0;
  logic bclk_seen = 1'b0;
  logic data_seen = 1'b0;
  logic done = 1'b0;

  // carrier with a phase reversal for each one of a PRBS-7 sequence
  // The boundary falls 40% into a level, so each reversal cuts that level short as the coil does.
  logic carrier_phase = 1'b0;
  logic [6:0] prbs = 7'(Seed) | 7'd1;

  initial begin
    #(CarrierStart) CARRIER = 1'b0;
    #(CarrierRun - CarrierStart);
    fork
      forever begin : tick
        real position;
        position = $realtime - CarrierRun + 0.4 * HalfCarrier;
        position = position - 2.0 * HalfCarrier * $floor(position / (2.0 * HalfCarrier));
        CARRIER = (position < HalfCarrier) ^ carrier_phase;
        #1;
      end
      forever begin : bits
        logic one;
        #(4.0 * HalfCarrier);
        one = prbs[6] ^ prbs[5];
        prbs = {prbs[5:0], one};
        if (one) begin
          carrier_phase = ~carrier_phase;
          fork
            pulse_edge(prbs[0] & prbs[2]);
          join_none
        end
      end
    join
  end

  task automatic pulse_edge(input logic doubled);
    #(EdgeDelay);
    if ($realtime < EdgeStart) return;
    EDGE = 1'b1;
    #(EdgeWidth) EDGE = 1'b0;
    if (doubled) begin
      #(SecondEdgeDelay - EdgeWidth) EDGE = 1'b1;
      #(EdgeWidth) EDGE = 1'b0;
    end
  endtask

  initial begin
    #(EdgeStart);
    if (EDGE !== 1'b1) EDGE = 1'b0;
  end

  // reset sequence
  task automatic align(input int mode, input real offset);
    case (mode)
      AtCarrierRise: @(posedge CARRIER);
      AtCarrierFall: @(negedge CARRIER);
      AtEdgeRise:    @(posedge EDGE);
      AtEdgeFall:    @(negedge EDGE);
      default:       ;
    endcase
    #(offset);
  endtask

  initial begin
    #(ResetStart);
    align(AssertAlign, 0.0);
    RST_N = 1'b0;
    #(ResetLength);
    align(ReleaseAlign, ReleaseOffset);
    RST_N = 1'b1;
    if (SecondStart >= 0.0) begin
      #(SecondStart - $realtime);
      align(SecondAlign, 0.0);
      RST_N = 1'b0;
      #(SecondLength);
      align(SecondReleaseAlign, SecondReleaseOffset);
      RST_N = 1'b1;
    end
    released = 1'b1;
  end

  // Watch from 1 ps after the first assertion, on every output change and every nanosecond.
  initial begin
    wait (RST_N === 1'b0);
    #0.001 armed = 1'b1;
    check_outputs();
    forever #1 check_outputs();
  end

  always @(BCLK or DATA) if (armed) #0 check_outputs();

  task automatic check_outputs();
    if (done) return;
    if (!bclk_seen && $isunknown(BCLK)) begin
      bclk_seen = 1'b1;
      unknown_outputs++;
      $display("FAIL at %.3f ns: %s: BCLK is %b after reset", $realtime, Name, BCLK);
    end
    if (!data_seen && $isunknown(DATA)) begin
      data_seen = 1'b1;
      unknown_outputs++;
      $display("FAIL at %.3f ns: %s: DATA is %b after reset", $realtime, Name, DATA);
    end
  endtask

  always @(posedge BCLK)
    if (released && RST_N === 1'b1) begin
      bclk_rises++;
      if (DATA === 1'b1) data_ones++;
    end

  initial #(Duration) done = 1'b1;

endmodule

module demod_logic_reset_tb;

  localparam real Nominal = 250.0;
  localparam real Fast = 227.3;
  localparam real Slow = 277.8;
  localparam real Duration = 24000.0;

  // inputs and RST_N unknown together, reset asserted before any input is known
  reset_case #(.Name("all_unknown"), .CarrierStart(40.0), .CarrierRun(40.0), .EdgeStart(60.0),
               .ResetStart(3.0), .ResetLength(1900.0), .Seed(11), .Duration(Duration)) all_unknown ();

  // the logic clocked with unknown state and EDGE before RST_N is first asserted
  reset_case #(.Name("carrier_before_reset"), .CarrierStart(5.0), .CarrierRun(5.0), .EdgeStart(500.0),
               .ResetStart(1200.0), .ResetLength(1400.0), .Seed(23), .Duration(Duration)) carrier_before_reset ();

  // asserted and released on CARRIER rises while EDGE runs
  reset_case #(.Name("at_carrier_rises"), .CarrierStart(5.0), .CarrierRun(5.0), .EdgeStart(5.0),
               .ResetStart(3100.0), .AssertAlign(1), .ResetLength(1000.0), .ReleaseAlign(1),
               .Seed(37), .Duration(Duration)) at_carrier_rises ();

  // released 1 ps after and 1 ps before a CARRIER rise
  reset_case #(.Name("after_carrier_rise"), .CarrierStart(5.0), .CarrierRun(5.0), .EdgeStart(5.0),
               .ResetStart(2100.0), .ResetLength(1200.0), .ReleaseAlign(1), .ReleaseOffset(0.001),
               .Seed(41), .Duration(Duration)) after_carrier_rise ();
  reset_case #(.Name("before_carrier_rise"), .CarrierStart(5.0), .CarrierRun(5.0), .EdgeStart(5.0),
               .ResetStart(2100.0), .ResetLength(1200.0), .ReleaseAlign(2),
               .ReleaseOffset(Nominal - 0.001), .Seed(43), .Duration(Duration)) before_carrier_rise ();

  // released on a CARRIER fall
  reset_case #(.Name("at_carrier_fall"), .CarrierStart(5.0), .CarrierRun(5.0), .EdgeStart(5.0),
               .ResetStart(1700.0), .ResetLength(1500.0), .ReleaseAlign(2), .Seed(47),
               .Duration(Duration)) at_carrier_fall ();

  // asserted on an EDGE rise, released while EDGE is high
  reset_case #(.Name("at_edge_rise"), .CarrierStart(5.0), .CarrierRun(5.0), .EdgeStart(5.0),
               .ResetStart(1000.0), .AssertAlign(3), .ResetLength(2000.0), .ReleaseAlign(3),
               .ReleaseOffset(5.0), .Seed(53), .Duration(Duration)) at_edge_rise ();

  // released on an EDGE fall, between EDGE and its acceptance
  reset_case #(.Name("at_edge_fall"), .CarrierStart(5.0), .CarrierRun(5.0), .EdgeStart(5.0),
               .ResetStart(1500.0), .ResetLength(1500.0), .ReleaseAlign(4), .Seed(59),
               .Duration(Duration)) at_edge_fall ();

  // a 0.5 ns pulse in mid-bit
  reset_case #(.Name("short_pulse"), .CarrierStart(5.0), .CarrierRun(5.0), .EdgeStart(5.0),
               .ResetStart(2620.0), .ResetLength(0.5), .Seed(61), .Duration(Duration)) short_pulse ();

  // CARRIER held low through the release, and started 2 us later
  reset_case #(.Name("carrier_stopped"), .CarrierStart(20.0), .CarrierRun(4000.0), .EdgeStart(20.0),
               .ResetStart(30.0), .ResetLength(1500.0), .Seed(67), .Duration(Duration)) carrier_stopped ();

  // a second reset in mid-bit once the logic has locked: asserted on an EDGE rise so that
  // the capture is set, released between EDGE and acceptance
  reset_case #(.Name("second_reset_locked"), .CarrierStart(5.0), .CarrierRun(5.0), .EdgeStart(5.0),
               .ResetStart(100.0), .ResetLength(900.0), .SecondStart(9000.0), .SecondAlign(3),
               .SecondLength(10.0), .SecondReleaseAlign(4), .SecondReleaseOffset(30.0), .Seed(71),
               .Duration(Duration)) second_reset_locked ();

  // carrier at +10% and -10%
  reset_case #(.Name("carrier_fast"), .HalfCarrier(Fast), .CarrierStart(5.0), .CarrierRun(5.0),
               .EdgeStart(5.0), .ResetStart(1300.0), .AssertAlign(3), .ResetLength(1100.0),
               .ReleaseAlign(1), .Seed(73), .Duration(Duration)) carrier_fast ();
  reset_case #(.Name("carrier_slow"), .HalfCarrier(Slow), .CarrierStart(5.0), .CarrierRun(5.0),
               .EdgeStart(5.0), .ResetStart(1300.0), .AssertAlign(1), .ResetLength(1100.0),
               .ReleaseAlign(3), .Seed(79), .Duration(Duration)) carrier_slow ();

  // A clean case counts as run only if BCLK toggled after the last release and carried a one,
  // since a logic that never leaves reset would show no unknown output either.
  initial begin : summary
    int unknown_outputs;
    int idle_cases;
    int cases;
    unknown_outputs = 0;
    idle_cases = 0;
    cases = 0;
    #(Duration + 1.0);

    `define TALLY(instance) \
      cases++; \
      unknown_outputs += instance.unknown_outputs; \
      if (instance.unknown_outputs == 0 && (instance.bclk_rises < 4 || instance.data_ones == 0)) begin \
        idle_cases++; \
        $display("%s: only %0d BCLK rises and %0d ones after release", instance.Name, \
                 instance.bclk_rises, instance.data_ones); \
      end
    `TALLY(all_unknown)
    `TALLY(carrier_before_reset)
    `TALLY(at_carrier_rises)
    `TALLY(after_carrier_rise)
    `TALLY(before_carrier_rise)
    `TALLY(at_carrier_fall)
    `TALLY(at_edge_rise)
    `TALLY(at_edge_fall)
    `TALLY(short_pulse)
    `TALLY(carrier_stopped)
    `TALLY(second_reset_locked)
    `TALLY(carrier_fast)
    `TALLY(carrier_slow)
    `undef TALLY

    $display("%0d reset cases, %0d idle", cases, idle_cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (idle_cases > 0) $fatal(1, "reset test exercised too little of the logic");
    $finish;
  end

endmodule
