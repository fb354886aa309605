// Directed test of the bit clock and data recovery
`timescale 1ns / 1ps

module demod_logic_tb;

  localparam real BitTime = 1000.0;
  localparam real HalfCarrier = 250.0;
  localparam real SecondEdgeDelay = 145.0;
  localparam real SetupLimit = 90.0;
  localparam int MaxBits = 2048;

  logic carrier_ideal = 1'b0;
  logic carrier_phase = 1'b0;
  real  phase_offset = 60.0;
  real  fixed_edge_delay = 0.0;
  real  second_edge_delay = SecondEdgeDelay;
  wire  CARRIER;
  logic EDGE = 1'b0;
  logic RST_N;
  wire  BCLK;
  wire  DATA;

  demod_logic dut (.*);

  // carrier model
  // At a reversal the level that would be cut short is either kept or dropped. When it is
  // dropped, the level in front of it is held until the carrier comes back to it. Bit 0 of
  // hold_mode drops it after a high level and bit 1 after a low one.
  logic carrier_level = 1'b0;
  int   hold_mode = 0;
  logic holding = 1'b0;
  assign CARRIER = carrier_level;

  always #1 begin
    real position;
    position = $realtime - phase_offset;
    position = position - 2.0 * HalfCarrier * $floor(position / (2.0 * HalfCarrier));
    carrier_ideal = (position < HalfCarrier) ^ carrier_phase;
    if (!holding || carrier_ideal == carrier_level) begin
      holding = 1'b0;
      carrier_level = carrier_ideal;
    end
  end

  // scoreboard
  int   passed = 0;
  int   failed = 0;

  logic sent_bits[MaxBits];
  real  sent_time[MaxBits];
  logic sent_checked[MaxBits];
  int   sent_count = 0;

  logic recovered_bits[MaxBits];
  real  recovered_time[MaxBits];
  int   recovered_count = 0;

  real  last_data_change = 0.0;
  real  last_bclk_rise = -1.0;
  real  period_min = 1.0e9;
  real  period_max = 0.0;
  real  latency_min = 1.0e9;
  real  latency_max = 0.0;
  real  setup_min = 1.0e9;
  logic locked = 1'b0;

  task automatic check(input logic condition, input string message);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %.0f ns: %s", $realtime, message);
    end
  endtask

  always @(DATA) last_data_change = $realtime;

  always @(posedge BCLK)
    if (RST_N) begin
      recovered_bits[recovered_count] = DATA;
      recovered_time[recovered_count] = $realtime;
      recovered_count++;
      if (DATA) locked = 1'b1;
      if (locked) begin
        if ($realtime - last_data_change < setup_min) setup_min = $realtime - last_data_change;
        check($realtime - last_data_change >= SetupLimit, "DATA setup to BCLK under 90 ns");
      end
      if (locked && last_bclk_rise >= 0.0) begin
        if ($realtime - last_bclk_rise < period_min) period_min = $realtime - last_bclk_rise;
        if ($realtime - last_bclk_rise > period_max) period_max = $realtime - last_bclk_rise;
      end
      last_bclk_rise = $realtime;
    end

  // stimulus
  // Called at a bit boundary, returns at the next one.
  task automatic send_bit(input logic value, input real edge_delay, input real edge_width,
                          input logic second_edge, input logic compared);
    real spent;
    sent_bits[sent_count] = value;
    sent_time[sent_count] = $realtime;
    sent_checked[sent_count] = compared;
    sent_count++;
    spent = 0.0;
    if (value) begin
      carrier_phase = ~carrier_phase;
      holding = carrier_level ? hold_mode[0] : hold_mode[1];
      #(edge_delay) EDGE = 1'b1;
      #(edge_width) EDGE = 1'b0;
      spent = edge_delay + edge_width;
      if (second_edge) begin
        #(second_edge_delay - edge_width) EDGE = 1'b1;
        #(edge_width) EDGE = 1'b0;
        spent = spent + second_edge_delay;
      end
    end
    #(BitTime - spent);
  endtask

  task automatic send_pattern(input string pattern, input int double_every);
    real delays[3] = '{100.0, 175.0, 250.0};
    real widths[4] = '{10.0, 25.0, 40.0, 18.0};
    if (fixed_edge_delay > 0.0) foreach (delays[index]) delays[index] = fixed_edge_delay;
    for (int index = 0; index < pattern.len(); index++)
      send_bit(pattern[index] == "1", delays[index % 3], widths[index % 4],
               double_every > 0 && index % double_every == 1, 1'b1);
  endtask

  // reset mid-bit and restart the scoreboard
  task automatic reset_mid_bit(input real into_bit, input real length, input real new_offset);
    #(into_bit);
    RST_N = 1'b0;
    #1;
    check(BCLK === 1'b0 && DATA === 1'b0, "outputs not low at once after reset");
    phase_offset = new_offset;
    #(length - 1.0);
    RST_N = 1'b1;
    locked = 1'b0;
    last_bclk_rise = -1.0;
    #(BitTime - into_bit - length);
  endtask

  // compare one scenario
  // The first recovered one is aligned with the first sent one, and every later BCLK rise
  // must then carry the next sent bit.
  task automatic compare_scenario(input string name, input int sent_first, input int recovered_first);
    int sent_one;
    int recovered_one;
    int compared;
    int expected;
    sent_one = -1;
    recovered_one = -1;
    for (int index = sent_first; index < sent_count; index++)
      if (sent_bits[index] && sent_one < 0) sent_one = index;
    for (int index = recovered_first; index < recovered_count; index++)
      if (recovered_bits[index] && recovered_one < 0) recovered_one = index;
    check(sent_one >= 0 && recovered_one >= 0, {name, ": no one recovered"});
    if (sent_one < 0 || recovered_one < 0) return;

    check(recovered_one - recovered_first >= 2, {name, ": BCLK not free running failed_before the first edge"});

    compared = 0;
    expected = 0;
    for (int index = sent_one; index < sent_count; index++)
      if (sent_checked[index]) expected++;
    for (int index = sent_one; index < sent_count; index++) begin
      int slot;
      slot = recovered_one + index - sent_one;
      if (!sent_checked[index] || slot >= recovered_count) continue;
      check(recovered_bits[slot] === sent_bits[index],
            $sformatf("%s: bit %0d sent %b recovered %b", name, index - sent_one, sent_bits[index],
                      recovered_bits[slot]));
      if (recovered_time[slot] - sent_time[index] < latency_min)
        latency_min = recovered_time[slot] - sent_time[index];
      if (recovered_time[slot] - sent_time[index] > latency_max)
        latency_max = recovered_time[slot] - sent_time[index];
      compared++;
    end
    check(compared == expected, $sformatf("%s: %0d of %0d bits recovered", name, compared, expected));
    $display("%s: %0d bits compared", name, compared);
  endtask

  localparam string Preamble = "11111111";
  localparam string Mixed = "101100101110";
  localparam string LongZeros = "0000000000000000";
  localparam string Tail = "1101001";

  task automatic run_scenario(input string name, input real offset, input int hold,
                              input int double_every, input logic reset_first);
    int sent_first;
    int recovered_first;
    hold_mode = hold;
    if (reset_first) reset_mid_bit(430.0, 300.0, offset);
    else phase_offset = offset;
    sent_count = 0;
    recovered_count = 0;
    sent_first = 0;
    recovered_first = 0;
    send_pattern("000", 0);
    send_pattern({Preamble, Mixed, LongZeros, Tail}, double_every);
    send_bit(1'b0, 0.0, 0.0, 1'b0, 1'b0);
    send_bit(1'b0, 0.0, 0.0, 1'b0, 1'b0);
    send_bit(1'b0, 0.0, 0.0, 1'b0, 1'b0);
    compare_scenario(name, sent_first, recovered_first);
  endtask

  // Reset is applied just after time zero so that every flop sees its falling edge.
  initial begin : main
    int failed_before;
    real merge_delays[2] = '{115.0, 170.0};
    #0.1 RST_N = 1'b0;
    #0.9;
    check(BCLK === 1'b0 && DATA === 1'b0, "outputs not low in reset");
    #(BitTime - 1.0);
    RST_N = 1'b1;

    if ($test$plusargs("sweep")) begin
      // sweep of carrier phase against EDGE delay, reported and not counted
      for (int hold = 0; hold < 4; hold++)
        for (int delay = 100; delay <= 250; delay += 50)
          for (int offset = 0; offset < 500; offset += 20) begin
            failed_before = failed;
            fixed_edge_delay = delay;
            run_scenario($sformatf("sweep_hold%0d_delay%0d_offset%0d", hold, delay, offset), offset, hold, 0, 1'b1);
            $display("SWEEP hold=%0d edge_delay=%0d carrier_offset=%0d errors=%0d", hold, delay, offset, failed - failed_before);
          end
      $finish;
    end

    // short levels at every reversal, both orders
    run_scenario("cut_short", 100.0, 0, 0, 1'b0);

    // a high level held long at one reversal and a low one cut short at the next
    run_scenario("held_long", 340.0, 1, 0, 1'b1);

    // a second EDGE that must merge
    run_scenario("cut_short_double_edge", 220.0, 0, 2, 1'b1);
    run_scenario("held_long_double_edge", 100.0, 1, 3, 1'b1);

    // The second EDGE of a reversal comes 121 to 149 ns after the first in the noisy link at tt
    // (and 146 to 150 ns without noise). 115 and 170 ns bracket that, so it lands either before
    // the capture is taken or while it is held clear. Carrier phases that put a CARRIER edge
    // within 50 ns of the phase flip are left out, because there the model's cut level is a runt
    // and even a single EDGE is lost (make logic-sweep maps it). In the link the cut level lasts
    // 76 to 113 ns (tt, with noise).
    foreach (merge_delays[index])
      for (int offset = 50; offset < 500; offset += 50) begin
        if (offset == 250) continue;
        second_edge_delay = merge_delays[index];
        run_scenario($sformatf("merge_second%0.0f_offset%0d", merge_delays[index], offset), offset, 0, 2, 1'b1);
      end
    second_edge_delay = SecondEdgeDelay;

    $display("bclk_period_min_us = %.3f", period_min / 1000.0);
    $display("bclk_period_max_us = %.3f", period_max / 1000.0);
    $display("latency_min_us = %.3f", latency_min / 1000.0);
    $display("latency_max_us = %.3f", latency_max / 1000.0);
    $display("data_setup_min_ns = %.1f", setup_min);
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    if (failed > 0 || passed == 0) $fatal(1, "demod_logic test failed");
    $finish;
  end

endmodule
