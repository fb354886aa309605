// Comparator with hysteresis as a leaky integrator of its overdrive, shared by the front end
// and the comparator bench. The overdrive past the trip level that the comparator waits for
// is integrated with a leak, down to a floor below the level, and the comparator decides when
// the integral reaches the charge of that direction; its output follows after a latch delay.
// A ramp then gives an answer that falls as one over the square root of its slope, a step
// one near the latch delay, and a short excursion just past the trip level may not decide.
package demod_comparator;

  // One step of charge' = overdrive - charge / leak for an overdrive linear over the step:
  // charge * decay + start * level_share + (end - start) * ramp_share. A leak of 0 is none.
  task automatic step_coefficients(input real leak_ns, input real step_ns, output real decay,
                                   output real level_share, output real ramp_share);
    real x;
    if (leak_ns <= 0.0) begin
      decay = 1.0;
      level_share = step_ns;
      ramp_share = step_ns / 2.0;
    end else begin
      x = step_ns / leak_ns;
      decay = $exp(-x);
      // series for a slow leak, where the closed form cancels
      if (x < 1e-3) begin
        level_share = step_ns * (1.0 - x / 2.0 + x * x / 6.0);
        ramp_share = step_ns * (0.5 - x / 6.0 + x * x / 24.0);
      end else begin
        level_share = leak_ns * (1.0 - decay);
        ramp_share = leak_ns - leak_ns * leak_ns * (1.0 - decay) / step_ns;
      end
    end
  endtask

  // Charge held at a steady overdrive, which is where a comparator starts
  function automatic real rest_charge(input real overdrive_mv, input real leak_ns, input real floor_mv_ns);
    if (overdrive_mv >= 0.0) return 0.0;
    if (leak_ns <= 0.0) return -floor_mv_ns;
    return overdrive_mv * leak_ns < -floor_mv_ns ? -floor_mv_ns : overdrive_mv * leak_ns;
  endfunction

  // One step of the comparator from previous_mv to input_mv, ending at now_ns. On a decision
  // the level flips, the charge restarts and decided_ns is the time of the decision inside the
  // step; otherwise decided_ns is negative.
  task automatic decide(input real now_ns, input real step_ns, input real previous_mv, input real input_mv,
                        input real hysteresis_mv, input real rise_charge, input real fall_charge,
                        input real floor_mv_ns, input real decay, input real level_share, input real ramp_share,
                        inout logic level, inout real charge, output real decided_ns);
    real sign, start, finish, updated, needed;
    sign = level ? -1.0 : 1.0;
    start = sign * previous_mv - hysteresis_mv;
    finish = sign * input_mv - hysteresis_mv;
    updated = charge * decay + start * level_share + (finish - start) * ramp_share;
    if (updated < -floor_mv_ns) updated = -floor_mv_ns;
    needed = level ? fall_charge : rise_charge;
    decided_ns = -1.0;
    if (updated >= needed) begin
      decided_ns = updated > charge ? now_ns - step_ns * (updated - needed) / (updated - charge) : now_ns;
      level = !level;
      updated = 0.0;
    end
    charge = updated;
  endtask

endpackage
