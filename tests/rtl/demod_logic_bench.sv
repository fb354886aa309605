// Self-checking bench of the bit clock and data recovery, driven by the real-number front end
`timescale 1ns / 1ps

module demod_logic_bench;

  localparam int MaxBits = 512;
  localparam real ResetNs = 1001.0;
  localparam real MidBitResetNs = 300.0;
  localparam real MergeWidthNs = 16.0;
  localparam real SetupLimitNs = 90.0;

  // BCLK for a bit rises about 1.05 to 1.6 bits after its boundary (EDGE 0.1 bit late, up
  // to a carrier cycle to the first synchroniser stage, two more to BCLK), so a missing or
  // extra clock moves it out of this range.
  localparam real LatencyMinBits = 0.6;
  localparam real LatencyMaxBits = 1.9;

  // merge pulse placements
  localparam int MergeNone = 0;
  localparam int MergeAfterEdge = 1;
  localparam int MergeWindowStart = 2;
  localparam int MergeWindowHigh = 3;
  localparam int MergeWindowLow = 4;
  localparam int MergeWindowEnd = 5;
  localparam int MergeCycle = -1;

  logic next_bit = 1'b0;
  logic bit_start;
  real  vin;
  logic CARRIER;
  logic edge_model;
  logic edge_merge = 1'b0;
  wire  EDGE = edge_model | edge_merge;
  logic RST_N = 1'b1;
  wire  BCLK;
  wire  DATA;

  link_source source (
      .next_bit (next_bit),
      .bit_start(bit_start),
      .vin      (vin)
  );

  demod_frontend frontend (
      .vin    (vin),
      .ENABLE (RST_N),
      .CARRIER(CARRIER),
      .EDGE   (edge_model)
  );

  demod_logic dut (.*);

  int failures = 0;
  real carrier_pct = 0.0;

  task automatic fail(input real at_ns, input string reason);
    failures++;
    $display("FAIL at %.1f ns, carrier %+.0f%%: %s", at_ns, carrier_pct, reason);
  endtask

  // program
  // Each bit carries its merge pulse placement, a reset offset into the bit (negative for
  // none) and whether it is compared.
  logic program_bits[MaxBits];
  int   program_merge[MaxBits];
  real  program_reset_ns[MaxBits];
  logic program_compared[MaxBits];
  int   program_length = 0;
  int   merge_next = MergeAfterEdge;

  task automatic add(input string pattern, input int merge, input logic compared);
    if (program_length + pattern.len() > MaxBits) $fatal(1, "program longer than %0d bits", MaxBits);
    for (int index = 0; index < pattern.len(); index++) begin
      program_bits[program_length] = pattern[index] == "1";
      program_merge[program_length] = MergeNone;
      if (pattern[index] == "1" && merge == MergeCycle) begin
        program_merge[program_length] = merge_next;
        merge_next = merge_next == MergeWindowEnd ? MergeAfterEdge : merge_next + 1;
      end else if (pattern[index] == "1") program_merge[program_length] = merge;
      program_reset_ns[program_length] = -1.0;
      program_compared[program_length] = compared;
      program_length++;
    end
  endtask

  // A reset in mid-bit cuts off the bits still on their way to BCLK, so the bit that holds
  // it and the one before are not compared.
  task automatic add_reset(input string bit_value, input real offset_ns);
    add(bit_value, MergeNone, 1'b0);
    program_reset_ns[program_length - 1] = offset_ns;
    program_compared[program_length - 2] = 1'b0;
  endtask

  // PRBS-7, x^7 + x^6 + 1, from all ones
  logic [6:0] prbs_state = 7'h7F;

  function automatic string prbs7(input int length);
    string bits;
    logic fresh;
    bits = "";
    for (int index = 0; index < length; index++) begin
      fresh = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], fresh};
      bits = {bits, fresh ? "1" : "0"};
    end
    return bits;
  endfunction

  initial begin : build
    string ones_16, zeros_16;
    ones_16 = "1111111111111111";
    zeros_16 = "0000000000000000";

    // Runs of ones start once after an even and once after an odd count of reversals, so
    // each reversal order leads one run.
    add("0000", MergeNone, 1'b0);
    add("11111111", MergeNone, 1'b1);
    add({"0", ones_16, zeros_16}, MergeNone, 1'b1);
    add({"10", ones_16, "00000000"}, MergeNone, 1'b1);
    add("0110", MergeNone, 1'b1);

    // reset after a one's EDGE and before its acceptance
    add_reset("1", 250.0);

    // second EDGEs in the merge window, over data and a run of ones
    add("000", MergeNone, 1'b0);
    add("11111111", MergeNone, 1'b1);
    add(prbs7(40), MergeCycle, 1'b1);
    add({"0", ones_16, "0000"}, MergeCycle, 1'b1);
    add("1", MergeNone, 1'b1);

    // reset late in a zero
    add_reset("0", 700.0);

    add("000", MergeNone, 1'b0);
    add("11111111", MergeNone, 1'b1);
    add({prbs7(60), "1010101001100110"}, MergeNone, 1'b1);
    add("0000", MergeNone, 1'b0);
  end

  // scoreboard records
  logic sent_bits[MaxBits];
  real  sent_ns[MaxBits];
  int   sent_epoch[MaxBits];
  int   sent_count = 0;

  logic got_bits[2 * MaxBits];
  real  got_ns[2 * MaxBits];
  int   got_epoch[2 * MaxBits];
  int   got_count = 0;

  int   epoch = 0;
  real  reset_assert_ns[MaxBits];
  logic locked = 1'b0;
  real  last_data_change_ns = 0.0;
  real  setup_min_ns = 1.0e9;
  int   carrier_rises = 0;
  int   merge_pending = MergeNone;
  real  reset_offset_ns;
  event reset_request;
  int   merge_pulses = 0;
  logic armed = 1'b0;
  logic bclk_unknown_seen = 1'b0;
  logic data_unknown_seen = 1'b0;

  // The source took next_bit at this boundary: record it and present the following one.
  always @(posedge bit_start) begin
    sent_bits[sent_count] = next_bit;
    sent_ns[sent_count] = $realtime;
    sent_epoch[sent_count] = epoch;
    merge_pending = next_bit ? program_merge[sent_count] : MergeNone;
    if (program_reset_ns[sent_count] >= 0.0) begin
      reset_offset_ns = program_reset_ns[sent_count];
      ->reset_request;
    end
    sent_count++;
    if (sent_count == program_length) finish_run();
    else next_bit = program_bits[sent_count];
  end

  // reset
  task automatic assert_reset();
    RST_N = 1'b0;
    epoch++;
    reset_assert_ns[epoch] = $realtime;
    locked = 1'b0;
    armed = 1'b1;
    #1;
    if (BCLK !== 1'b0 || DATA !== 1'b0)
      fail($realtime, $sformatf("BCLK %b and DATA %b 1 ns into reset", BCLK, DATA));
  endtask

  always @(reset_request) begin
    #(reset_offset_ns);
    assert_reset();
    #(MidBitResetNs - 1.0) RST_N = 1'b1;
  end

  initial begin
    void'($value$plusargs("carrier_pct=%f", carrier_pct));
    #0.1;
    assert_reset();
    #(ResetNs - 1.1) RST_N = 1'b1;
  end

  // second EDGE in the merge window
  // The first synchroniser stage rises on the first CARRIER rise after EDGE and holds the
  // capture clear until the next rise. A pulse after the true EDGE and before that second
  // rise must merge with it, so each placement is checked against the rises it saw. The
  // placements cover the gap before the first rise and both levels of the window, the last
  // one ending about 30 ns before the window closes at +10%.
  always @(CARRIER) if (CARRIER === 1'b1) carrier_rises++;

  always @(posedge edge_model) begin : merge
    int placement;
    int rises_at_edge;
    placement = merge_pending;
    merge_pending = MergeNone;
    rises_at_edge = carrier_rises;
    case (placement)
      MergeAfterEdge:    @(negedge edge_model) #5.0;
      MergeWindowStart:  @(posedge CARRIER) #5.0;
      MergeWindowHigh:   @(posedge CARRIER) #120.0;
      MergeWindowLow:    @(posedge CARRIER) @(negedge CARRIER) #5.0;
      MergeWindowEnd:    @(posedge CARRIER) @(negedge CARRIER) #180.0;
      default:           ;
    endcase
    if (placement != MergeNone) begin
      edge_merge = 1'b1;
      #(MergeWidthNs) edge_merge = 1'b0;
      merge_pulses++;
      if (carrier_rises - rises_at_edge > 1)
        fail($realtime, $sformatf("merge pulse %0d ended after the merge window", placement));
    end
  end

  // outputs
  always @(DATA) last_data_change_ns = $realtime;

  always @(posedge BCLK) begin
    if (RST_N !== 1'b1) fail($realtime, "BCLK rose during reset");
    else begin
      got_bits[got_count] = DATA;
      got_ns[got_count] = $realtime;
      got_epoch[got_count] = epoch;
      got_count++;
      if (DATA === 1'b1) locked = 1'b1;
      if (locked) begin
        if ($realtime - last_data_change_ns < setup_min_ns) setup_min_ns = $realtime - last_data_change_ns;
        if ($realtime - last_data_change_ns < SetupLimitNs)
          fail($realtime, $sformatf("DATA changed %.1f ns before BCLK", $realtime - last_data_change_ns));
      end
    end
  end

  always @(BCLK or DATA) begin
    if (armed && $isunknown(BCLK) && !bclk_unknown_seen) begin
      bclk_unknown_seen = 1'b1;
      fail($realtime, "BCLK unknown");
    end
    if (armed && $isunknown(DATA) && !data_unknown_seen) begin
      data_unknown_seen = 1'b1;
      fail($realtime, "DATA unknown");
    end
  end

  // comparison
  // In each reset epoch the first recovered one is lined up with the first sent one, and
  // from there every BCLK rise must carry the next sent bit within the latency range.
  task automatic compare_epoch(input int number, inout int compared, inout real latency_min,
                               inout real latency_max);
    int sent_one, got_one, got_first, slot;
    real bit_ns, latency;
    bit_ns = sent_ns[1] - sent_ns[0];
    sent_one = -1;
    got_one = -1;
    got_first = -1;
    for (int index = 0; index < sent_count && sent_one < 0; index++)
      if (sent_epoch[index] == number && program_compared[index] && sent_bits[index]) sent_one = index;
    for (int index = 0; index < got_count && got_one < 0; index++) begin
      if (got_epoch[index] == number && got_first < 0) got_first = index;
      if (got_epoch[index] == number && got_bits[index] === 1'b1) got_one = index;
    end
    if (sent_one < 0) begin
      fail(reset_assert_ns[number], $sformatf("reset epoch %0d sent no compared one", number));
      return;
    end
    if (got_one < 0) begin
      fail(sent_ns[sent_one], $sformatf("reset epoch %0d recovered no one", number));
      return;
    end
    if (got_one - got_first < 2)
      fail(got_ns[got_one], $sformatf("BCLK rose %0d times before the first one of epoch %0d", got_one - got_first, number));

    for (int index = sent_one; index < sent_count && sent_epoch[index] == number; index++) begin
      if (!program_compared[index]) continue;
      slot = got_one + index - sent_one;
      if (slot >= got_count || got_epoch[slot] != number) begin
        fail(sent_ns[index], $sformatf("bit %0d sent %b has no BCLK", index, sent_bits[index]));
        continue;
      end
      latency = (got_ns[slot] - sent_ns[index]) / bit_ns;
      if (latency < latency_min) latency_min = latency;
      if (latency > latency_max) latency_max = latency;
      if (got_bits[slot] !== sent_bits[index])
        fail(got_ns[slot], $sformatf("bit %0d sent %b recovered %b", index, sent_bits[index], got_bits[slot]));
      if (latency < LatencyMinBits || latency > LatencyMaxBits)
        fail(got_ns[slot], $sformatf("bit %0d reached BCLK %.2f bits after its boundary", index, latency));
      compared++;
    end
  endtask

  task automatic finish_run();
    int compared, expected;
    real latency_min, latency_max;
    compared = 0;
    latency_min = 1.0e9;
    latency_max = 0.0;
    for (int number = 1; number <= epoch; number++) compare_epoch(number, compared, latency_min, latency_max);

    expected = 0;
    for (int index = 0; index < sent_count; index++) if (program_compared[index]) expected++;
    if (compared != expected) fail($realtime, $sformatf("%0d of %0d bits compared", compared, expected));
    if (merge_pulses == 0) fail($realtime, "no merge pulse was sent");

    $display("carrier %+.0f%%: %0d bits compared in %0d reset epochs, %0d merge pulses", carrier_pct,
             compared, epoch, merge_pulses);
    $display("carrier %+.0f%%: latency %.2f to %.2f bits, DATA setup to BCLK %.1f ns at least", carrier_pct,
             latency_min, latency_max, setup_min_ns);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
