`timescale 1ns / 1ps

// BPSK transmitter behind its source resistance, driving the coil pair, with white noise at the pins.
// The secondary is open (the macro loads it by under 0.5%), so the pins see M di1/dt, which is
// k (Vs - R i1) for equal coils. The source reverses its phase at its own zero crossing at
// the start of each one, two carrier cycles a bit. Noise is Gaussian from a fixed seed, cut at
// the band edge by a windowed-sinc filter and interpolated between its samples.

module link_source (
    input  logic next_bit,
    output logic bit_start,
    output real  vin
);

  localparam real PI = 3.14159265358979;
  localparam real NOMINAL_HZ = 2e6;
  localparam int NOISE_TAPS = 201;

  // link bench figures unless a plusarg sets them
  real step_ns = 0.2;
  real carrier_pct = 0.0;
  real source_ohm = 1e3;
  real coil_h = 10e-6;
  real coil_q = 10.0;
  real coupling = 0.5;
  real pin_peak_mv = 50.0;
  real noise_mv = 0.0;
  real noise_band_hz = 10e6;
  real noise_step_ns = 5.0;
  int  seed = 20261;

  // derived
  real carrier_hz, omega, bit_ns;
  real coil_ohm, loop_ohm, loop_tau_ns, source_peak_v;
  real noise_gain;
  real taps[NOISE_TAPS];
  real white[NOISE_TAPS];

  // state
  real phase_sign;
  real drive_v, drive_previous_v, drop_v;
  real noise_previous_v, noise_next_v, noise_next_ns;
  longint unsigned random_state;
  logic ready = 1'b0;

  // xorshift64*, the same sequence in every simulator
  function automatic real uniform();
    random_state = random_state ^ (random_state >> 12);
    random_state = random_state ^ (random_state << 25);
    random_state = random_state ^ (random_state >> 27);
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Box-Muller
  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  // one filtered noise sample
  function automatic real noise_sample();
    real sum;
    for (int k = NOISE_TAPS - 1; k > 0; k--) white[k] = white[k-1];
    white[0] = gaussian();
    sum = 0.0;
    for (int k = 0; k < NOISE_TAPS; k++) sum += taps[k] * white[k];
    return noise_gain * sum;
  endfunction

  initial begin
    real cut, energy, x, window, phasor_re, phasor_im;
    void'($value$plusargs("step_ns=%f", step_ns));
    void'($value$plusargs("carrier_pct=%f", carrier_pct));
    void'($value$plusargs("source_ohm=%f", source_ohm));
    void'($value$plusargs("coil_h=%e", coil_h));
    void'($value$plusargs("coil_q=%f", coil_q));
    void'($value$plusargs("coupling=%f", coupling));
    void'($value$plusargs("pin_peak_mv=%f", pin_peak_mv));
    void'($value$plusargs("noise_mv=%f", noise_mv));
    void'($value$plusargs("noise_band_hz=%e", noise_band_hz));
    void'($value$plusargs("seed=%d", seed));

    // carrier and coil pair; the coil's Q and the source amplitude are set at the nominal carrier
    carrier_hz = NOMINAL_HZ * (1.0 + carrier_pct / 100.0);
    omega = 2.0 * PI * carrier_hz * 1e-9;
    bit_ns = 2.0 / carrier_hz * 1e9;
    coil_ohm = 2.0 * PI * NOMINAL_HZ * coil_h / coil_q;
    loop_ohm = source_ohm + coil_ohm;
    loop_tau_ns = coil_h / loop_ohm * 1e9;
    phasor_re = loop_ohm;
    phasor_im = 2.0 * PI * NOMINAL_HZ * coil_h;
    source_peak_v = 1e-3 * pin_peak_mv * $sqrt(phasor_re * phasor_re + phasor_im * phasor_im)
                    / (2.0 * PI * NOMINAL_HZ * coupling * coil_h);

    // Blackman-windowed sinc at the band edge, scaled for the rms at the pins
    cut = 2.0 * noise_band_hz * noise_step_ns * 1e-9;
    energy = 0.0;
    for (int k = 0; k < NOISE_TAPS; k++) begin
      x = k - (NOISE_TAPS - 1) / 2.0;
      window = 0.42 - 0.5 * $cos(2.0 * PI * k / (NOISE_TAPS - 1)) + 0.08 * $cos(4.0 * PI * k / (NOISE_TAPS - 1));
      taps[k] = (x == 0.0 ? cut : $sin(PI * cut * x) / (PI * x)) * window;
      energy += taps[k] * taps[k];
      white[k] = 0.0;
    end
    noise_gain = 1e-3 * noise_mv / $sqrt(energy);
    random_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    for (int k = 0; k < NOISE_TAPS; k++) noise_next_v = noise_sample();
    noise_previous_v = noise_next_v;
    noise_next_v = noise_sample();
    noise_next_ns = noise_step_ns;

    phase_sign = 1.0;
    drive_previous_v = 0.0;
    drop_v = 0.0;
    vin = 0.0;
    bit_start = 1'b0;
    ready = 1'b1;
  end

  // bit boundaries, each at a zero crossing of the source
  initial begin : boundaries
    longint index;
    wait (ready);
    index = 0;
    forever begin
      #(index * bit_ns - $realtime);
      if (next_bit) phase_sign = -phase_sign;
      bit_start = 1'b1;
      #(bit_ns / 2.0);
      bit_start = 1'b0;
      index++;
    end
  end

  // primary loop: R i1 follows the source with L1 / R, and the pins see the rest
  always begin
    real now, decay, share;
    wait (ready);
    #(step_ns);
    now = $realtime;
    drive_v = source_peak_v * $sin(omega * now) * phase_sign;
    decay = $exp(-step_ns / loop_tau_ns);
    drop_v = drive_v - (drive_v - drive_previous_v) * loop_tau_ns / step_ns * (1.0 - decay)
             + (drop_v - drive_previous_v) * decay;
    drive_previous_v = drive_v;

    while (now >= noise_next_ns) begin
      noise_previous_v = noise_next_v;
      noise_next_v = noise_sample();
      noise_next_ns += noise_step_ns;
    end
    share = 1.0 - (noise_next_ns - now) / noise_step_ns;
    vin = coupling * (drive_v - drop_v) + noise_previous_v + share * (noise_next_v - noise_previous_v);
  end

endmodule
