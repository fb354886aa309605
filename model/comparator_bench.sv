`timescale 1ns / 1ps

// One model comparator driven by a recorded input (volts against seconds), for its fit at the corner.

module comparator_bench;

  import demod_pwl::*;
  import demod_comparator::*;

  real step_ns = 0.2;
  real stop_ns = 0.0;
  real hysteresis_mv = 4.63;
  real offset_mv = 0.0;
  real rise_charge_mv_ns = 1.2;
  real fall_charge_mv_ns = 1.2;
  real leak_ns = 0.0;
  real floor_mv_ns = 0.0;
  real latch_rise_ns = 6.0;
  real latch_fall_ns = 6.1;
  string input_path = "";
  string events_path = "comparator_events.txt";

  initial begin
    int source, events;
    real time0_s, value0, time1_s, value1, volts;
    real decay, level_share, ramp_share;
    real now, previous_mv, input_mv, charge, decided;
    logic level;

    void'($value$plusargs("step_ns=%f", step_ns));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("hysteresis_mv=%f", hysteresis_mv));
    void'($value$plusargs("offset_mv=%f", offset_mv));
    void'($value$plusargs("rise_charge_mv_ns=%f", rise_charge_mv_ns));
    void'($value$plusargs("fall_charge_mv_ns=%f", fall_charge_mv_ns));
    void'($value$plusargs("leak_ns=%f", leak_ns));
    void'($value$plusargs("floor_mv_ns=%f", floor_mv_ns));
    void'($value$plusargs("latch_rise_ns=%f", latch_rise_ns));
    void'($value$plusargs("latch_fall_ns=%f", latch_fall_ns));
    void'($value$plusargs("input=%s", input_path));
    void'($value$plusargs("events=%s", events_path));
    if (stop_ns <= 0.0) $fatal(1, "comparator_bench: no +stop_ns");

    open_file(input_path, source, time0_s, value0, time1_s, value1);
    events = $fopen(events_path, "w");
    if (events == 0) $fatal(1, "comparator_bench: cannot write %s", events_path);
    step_coefficients(leak_ns, step_ns, decay, level_share, ramp_share);

    // starts low and at rest at the file's first point
    now = time0_s * 1e9;
    previous_mv = 1e3 * value0 - offset_mv;
    charge = rest_charge(previous_mv - hysteresis_mv, leak_ns, floor_mv_ns);
    level = 1'b0;
    while (now + step_ns <= stop_ns) begin
      now += step_ns;
      value_at(source, input_path, now * 1e-9, time0_s, value0, time1_s, value1, volts);
      input_mv = 1e3 * volts - offset_mv;
      decide(now, step_ns, previous_mv, input_mv, hysteresis_mv, rise_charge_mv_ns, fall_charge_mv_ns,
             floor_mv_ns, decay, level_share, ramp_share, level, charge, decided);
      if (decided >= 0.0)
        $fdisplay(events, "O %.4f %0d", decided + (level ? latch_rise_ns : latch_fall_ns), level);
      previous_mv = input_mv;
    end
    $fdisplay(events, "S %.4f", now);
    $fclose(events);
    $finish;
  end

endmodule
