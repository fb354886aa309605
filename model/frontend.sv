`timescale 1ns / 1ps

// Real-number model of the analog path from the pins to CARRIER and EDGE.
// Both first-order filters are stepped at a fixed time step with the input taken as linear
// over the step. Each comparator integrates its overdrive past the trip level with a leak and
// decides when the integral reaches a charge (demod_comparator), and the upper-sideband answer
// is delayed by the trimmed line before the XOR and the deglitcher. As in the edge detector,
// the XOR is gated by ENABLE (the logic's RST_N), so a release of RST_N starts an XOR pulse.

module demod_frontend (
    input  real  vin,
    input  logic ENABLE,
    output logic CARRIER,
    output logic EDGE
);

  import demod_comparator::*;

  // typical figures (model bench at tt), replaced by the characterisation through plusargs
  real step_ns = 0.2;
  real lp_tau_ns = 79.58;
  real lp_gain = 0.9995;
  real hp_tau_ns = 79.57;
  real hp_gain = 0.9625;
  real lsb_offset_mv = 0.0;
  real lsb_hysteresis_mv = 4.42;
  real lsb_rise_charge_mv_ns = 1.83;
  real lsb_fall_charge_mv_ns = 1.86;
  real lsb_leak_ns = 12.00;
  real lsb_floor_mv_ns = 0.00;
  real lsb_latch_rise_ns = 6.00;
  real lsb_latch_fall_ns = 6.15;
  real usb_offset_mv = 0.0;
  real usb_hysteresis_mv = 4.51;
  real usb_rise_charge_mv_ns = 3.37;
  real usb_fall_charge_mv_ns = 5.35;
  real usb_leak_ns = 300.00;
  real usb_floor_mv_ns = 0.00;
  real usb_latch_rise_ns = 10.72;
  real usb_latch_fall_ns = 10.85;
  // USB to USBD delay against the time since the last USB edge, linear between the gaps
  localparam int LINE_POINTS = 6;
  real line_gap_ns[LINE_POINTS] = '{60.0, 90.0, 125.0, 170.0, 250.0, 400.0};
  real line_rise_ns[LINE_POINTS] = '{123.75, 124.72, 125.41, 124.40, 123.16, 123.01};
  real line_fall_ns[LINE_POINTS] = '{120.41, 125.58, 126.42, 125.55, 124.43, 124.43};
  real threshold_ns = 47.90;
  real edge_delay_ns = 48.01;
  real edge_hold_ns = 18.62;
  real deglitch_history_ns = 1.16;
  real deglitch_recovery_ns = 148.68;

  // filter and comparator state, in mV
  real input_mv, input_previous_mv;
  real lp_mv;
  real hp_track_mv, hp_mv;
  real lsb_in_mv, lsb_previous_mv, lsb_charge;
  real usb_in_mv, usb_previous_mv, usb_charge;
  logic lsb_level, usb_level;
  real lsb_decay, lsb_level_share, lsb_ramp_share;
  real usb_decay, usb_level_share, usb_ramp_share;
  real carrier_last_ns, usb_last_ns, usbd_last_ns, edge_last_ns;

  // pending edges in time order, each toggling its output
  real carrier_edges[$];
  real usb_edges[$];
  real usbd_edges[$];
  real edge_edges[$];
  logic carrier_next, usb_next, usbd_next, edge_next;

  // delayed upper-sideband path, XOR and deglitch latch
  logic USB, USBD;
  logic xor_out;
  logic latched;
  logic ready = 1'b0;
  real xor_rise_ns, xor_fall_ns;
  real xor_shift_ns;

  assign xor_out = (CARRIER ^ USBD) & ENABLE;

  // a pulse soon after the last one is passed earlier, by a share that decays with the gap
  always @(posedge xor_out) begin
    xor_rise_ns = $realtime;
    xor_shift_ns = deglitch_history_ns * $exp(-(xor_rise_ns - xor_fall_ns) / deglitch_recovery_ns);
  end
  always @(negedge xor_out) xor_fall_ns = $realtime;

  function automatic real larger(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // delay of the line for a USB edge gap_ns after the last one, held at the ends of the table
  function automatic real line_delay(input logic rising, input real gap_ns);
    real low, high;
    int k;
    if (gap_ns <= line_gap_ns[0]) return rising ? line_rise_ns[0] : line_fall_ns[0];
    if (gap_ns >= line_gap_ns[LINE_POINTS-1]) return rising ? line_rise_ns[LINE_POINTS-1] : line_fall_ns[LINE_POINTS-1];
    k = 1;
    while (gap_ns > line_gap_ns[k]) k++;
    low = rising ? line_rise_ns[k-1] : line_fall_ns[k-1];
    high = rising ? line_rise_ns[k] : line_fall_ns[k];
    return low + (high - low) * (gap_ns - line_gap_ns[k-1]) / (line_gap_ns[k] - line_gap_ns[k-1]);
  endfunction

  // first order with gain, exact for an input linear over the step
  function automatic real first_order(input real state, input real from, input real to, input real gain,
                                      input real tau, input real step);
    real decay;
    decay = $exp(-step / tau);
    return gain * to - gain * (to - from) * tau / step * (1.0 - decay) + (state - gain * from) * decay;
  endfunction

  // Icarus reads a plusarg into a plain variable only, not into an array element
  real plusarg;

  initial begin
    void'($value$plusargs("step_ns=%f", step_ns));
    void'($value$plusargs("lp_tau_ns=%f", lp_tau_ns));
    void'($value$plusargs("lp_gain=%f", lp_gain));
    void'($value$plusargs("hp_tau_ns=%f", hp_tau_ns));
    void'($value$plusargs("hp_gain=%f", hp_gain));
    void'($value$plusargs("lsb_offset_mv=%f", lsb_offset_mv));
    void'($value$plusargs("lsb_hysteresis_mv=%f", lsb_hysteresis_mv));
    void'($value$plusargs("lsb_rise_charge_mv_ns=%f", lsb_rise_charge_mv_ns));
    void'($value$plusargs("lsb_fall_charge_mv_ns=%f", lsb_fall_charge_mv_ns));
    void'($value$plusargs("lsb_leak_ns=%f", lsb_leak_ns));
    void'($value$plusargs("lsb_floor_mv_ns=%f", lsb_floor_mv_ns));
    void'($value$plusargs("lsb_latch_rise_ns=%f", lsb_latch_rise_ns));
    void'($value$plusargs("lsb_latch_fall_ns=%f", lsb_latch_fall_ns));
    void'($value$plusargs("usb_offset_mv=%f", usb_offset_mv));
    void'($value$plusargs("usb_hysteresis_mv=%f", usb_hysteresis_mv));
    void'($value$plusargs("usb_rise_charge_mv_ns=%f", usb_rise_charge_mv_ns));
    void'($value$plusargs("usb_fall_charge_mv_ns=%f", usb_fall_charge_mv_ns));
    void'($value$plusargs("usb_leak_ns=%f", usb_leak_ns));
    void'($value$plusargs("usb_floor_mv_ns=%f", usb_floor_mv_ns));
    void'($value$plusargs("usb_latch_rise_ns=%f", usb_latch_rise_ns));
    void'($value$plusargs("usb_latch_fall_ns=%f", usb_latch_fall_ns));
    if ($value$plusargs("line_rise_60_ns=%f", plusarg)) line_rise_ns[0] = plusarg;
    if ($value$plusargs("line_fall_60_ns=%f", plusarg)) line_fall_ns[0] = plusarg;
    if ($value$plusargs("line_rise_90_ns=%f", plusarg)) line_rise_ns[1] = plusarg;
    if ($value$plusargs("line_fall_90_ns=%f", plusarg)) line_fall_ns[1] = plusarg;
    if ($value$plusargs("line_rise_125_ns=%f", plusarg)) line_rise_ns[2] = plusarg;
    if ($value$plusargs("line_fall_125_ns=%f", plusarg)) line_fall_ns[2] = plusarg;
    if ($value$plusargs("line_rise_170_ns=%f", plusarg)) line_rise_ns[3] = plusarg;
    if ($value$plusargs("line_fall_170_ns=%f", plusarg)) line_fall_ns[3] = plusarg;
    if ($value$plusargs("line_rise_250_ns=%f", plusarg)) line_rise_ns[4] = plusarg;
    if ($value$plusargs("line_fall_250_ns=%f", plusarg)) line_fall_ns[4] = plusarg;
    if ($value$plusargs("line_rise_400_ns=%f", plusarg)) line_rise_ns[5] = plusarg;
    if ($value$plusargs("line_fall_400_ns=%f", plusarg)) line_fall_ns[5] = plusarg;
    void'($value$plusargs("threshold_ns=%f", threshold_ns));
    void'($value$plusargs("edge_delay_ns=%f", edge_delay_ns));
    void'($value$plusargs("edge_hold_ns=%f", edge_hold_ns));
    void'($value$plusargs("deglitch_history_ns=%f", deglitch_history_ns));
    void'($value$plusargs("deglitch_recovery_ns=%f", deglitch_recovery_ns));

    step_coefficients(lsb_leak_ns, step_ns, lsb_decay, lsb_level_share, lsb_ramp_share);
    step_coefficients(usb_leak_ns, step_ns, usb_decay, usb_level_share, usb_ramp_share);

    // at rest, both comparators low
    input_previous_mv = 0.0;
    lp_mv = 0.0;
    hp_track_mv = 0.0;
    hp_mv = 0.0;
    lsb_previous_mv = -lsb_offset_mv;
    usb_previous_mv = -usb_offset_mv;
    lsb_level = 1'b0;
    usb_level = 1'b0;
    lsb_charge = rest_charge(-lsb_offset_mv - lsb_hysteresis_mv, lsb_leak_ns, lsb_floor_mv_ns);
    usb_charge = rest_charge(-usb_offset_mv - usb_hysteresis_mv, usb_leak_ns, usb_floor_mv_ns);
    carrier_last_ns = 0.0;
    usb_last_ns = -1e9;
    usbd_last_ns = 0.0;
    edge_last_ns = 0.0;
    carrier_next = 1'b1;
    usb_next = 1'b1;
    usbd_next = 1'b1;
    edge_next = 1'b1;
    latched = 1'b0;
    xor_rise_ns = 0.0;
    xor_fall_ns = -1e9;
    xor_shift_ns = 0.0;
    CARRIER = 1'b0;
    USB = 1'b0;
    USBD = 1'b0;
    EDGE = 1'b0;
    ready = 1'b1;
  end

  // The step runs in an always block because Verilator turns a delayed non-blocking
  // assignment inside an initial block into a blocking one, which would stall the step.
  // Only the last pending delayed assignment of a variable is kept there as well, so the edges
  // wait in queues and each is released within the step in which it falls.
  always begin
    wait (ready);
    #(step_ns);
    advance($realtime);
  end

  task automatic advance(input real now);
    real decided, when, gap;

    // filters: the high-pass output is the input less its own low-passed copy
    input_mv = 1e3 * vin;
    lp_mv = first_order(lp_mv, input_previous_mv, input_mv, lp_gain, lp_tau_ns, step_ns);
    hp_track_mv = first_order(hp_track_mv, input_previous_mv, input_mv, 1.0, hp_tau_ns, step_ns);
    hp_mv = hp_gain * (input_mv - hp_track_mv);
    input_previous_mv = input_mv;

    // lower-sideband comparator to CARRIER
    lsb_in_mv = lp_mv - lsb_offset_mv;
    decide(now, step_ns, lsb_previous_mv, lsb_in_mv, lsb_hysteresis_mv, lsb_rise_charge_mv_ns, lsb_fall_charge_mv_ns,
           lsb_floor_mv_ns, lsb_decay, lsb_level_share, lsb_ramp_share, lsb_level, lsb_charge, decided);
    if (decided >= 0.0) begin
      when = larger(decided + (lsb_level ? lsb_latch_rise_ns : lsb_latch_fall_ns), carrier_last_ns + step_ns);
      carrier_last_ns = when;
      carrier_edges.push_back(when);
    end
    lsb_previous_mv = lsb_in_mv;

    // upper-sideband comparator and the trimmed delay to USBD
    usb_in_mv = hp_mv - usb_offset_mv;
    decide(now, step_ns, usb_previous_mv, usb_in_mv, usb_hysteresis_mv, usb_rise_charge_mv_ns, usb_fall_charge_mv_ns,
           usb_floor_mv_ns, usb_decay, usb_level_share, usb_ramp_share, usb_level, usb_charge, decided);
    if (decided >= 0.0) begin
      when = decided + (usb_level ? usb_latch_rise_ns : usb_latch_fall_ns);
      usb_edges.push_back(when);
      gap = when - usb_last_ns;
      usb_last_ns = when;
      when = larger(when + line_delay(usb_level, gap), usbd_last_ns + step_ns);
      usbd_last_ns = when;
      usbd_edges.push_back(when);
    end
    usb_previous_mv = usb_in_mv;

    // deglitcher: XOR must stay high for the threshold, then EDGE holds past its fall
    if (xor_out && !latched && now - xor_rise_ns >= threshold_ns - xor_shift_ns) begin
      latched = 1'b1;
      edge_last_ns = larger(xor_rise_ns + edge_delay_ns - xor_shift_ns, edge_last_ns + step_ns);
      edge_edges.push_back(edge_last_ns);
    end
    if (latched && !xor_out && now - xor_fall_ns >= edge_hold_ns) begin
      latched = 1'b0;
      edge_last_ns = larger(now, edge_last_ns + step_ns);
      edge_edges.push_back(edge_last_ns);
    end

    // release the edges that fall within the next step
    if (carrier_edges.size() > 0 && carrier_edges[0] < now + step_ns) begin
      when = larger(carrier_edges.pop_front() - now, 0.0);
      if (carrier_next) CARRIER <= #(when) 1'b1;
      else CARRIER <= #(when) 1'b0;
      carrier_next = !carrier_next;
    end
    if (usb_edges.size() > 0 && usb_edges[0] < now + step_ns) begin
      when = larger(usb_edges.pop_front() - now, 0.0);
      if (usb_next) USB <= #(when) 1'b1;
      else USB <= #(when) 1'b0;
      usb_next = !usb_next;
    end
    if (usbd_edges.size() > 0 && usbd_edges[0] < now + step_ns) begin
      when = larger(usbd_edges.pop_front() - now, 0.0);
      if (usbd_next) USBD <= #(when) 1'b1;
      else USBD <= #(when) 1'b0;
      usbd_next = !usbd_next;
    end
    if (edge_edges.size() > 0 && edge_edges[0] < now + step_ns) begin
      when = larger(edge_edges.pop_front() - now, 0.0);
      if (edge_next) EDGE <= #(when) 1'b1;
      else EDGE <= #(when) 1'b0;
      edge_next = !edge_next;
    end
  endtask

endmodule
