`timescale 1ns / 1ps

// BPSK transmitter behind its source resistance, driving the coil pair, with noise at the pins.
// The secondary is open (the macro loads it by under 0.5%), so the pins see M di1/dt, which is
// k (Vs - R i1) for equal coils. The source reverses its phase at its own zero crossing at
// the start of each one, two carrier cycles a bit. The noise is the link bench's own waveform,
// read from the file that its driver writes, and is subtracted from the pins as in the deck.

module link_source (
    input  logic next_bit,
    output logic bit_start,
    output real  vin
);

  import demod_pwl::*;

  localparam real PI = 3.14159265358979;
  localparam real NOMINAL_HZ = 2e6;

  // link bench figures unless a plusarg sets them
  real step_ns = 0.2;
  real carrier_pct = 0.0;
  real source_ohm = 1e3;
  real coil_h = 10e-6;
  real coil_q = 10.0;
  real coupling = 0.5;
  real pin_peak_mv = 50.0;
  string noise_path = "";

  // derived
  real carrier_hz, omega, bit_ns;
  real coil_ohm, loop_ohm, loop_tau_ns, source_peak_v;

  // state
  real phase_sign;
  real drive_v, drive_previous_v, drop_v;
  int  noise_file = 0;
  real noise_time0_s, noise_value0_v, noise_time1_s, noise_value1_v;
  real noise_v;
  logic ready = 1'b0;

  initial begin
    real phasor_re, phasor_im;
    void'($value$plusargs("step_ns=%f", step_ns));
    void'($value$plusargs("carrier_pct=%f", carrier_pct));
    void'($value$plusargs("source_ohm=%f", source_ohm));
    void'($value$plusargs("coil_h=%e", coil_h));
    void'($value$plusargs("coil_q=%f", coil_q));
    void'($value$plusargs("coupling=%f", coupling));
    void'($value$plusargs("pin_peak_mv=%f", pin_peak_mv));
    void'($value$plusargs("noise=%s", noise_path));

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

    if (noise_path != "")
      open_file(noise_path, noise_file, noise_time0_s, noise_value0_v, noise_time1_s, noise_value1_v);
    noise_v = 0.0;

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
    real now, decay;
    wait (ready);
    #(step_ns);
    now = $realtime;
    drive_v = source_peak_v * $sin(omega * now) * phase_sign;
    decay = $exp(-step_ns / loop_tau_ns);
    drop_v = drive_v - (drive_v - drive_previous_v) * loop_tau_ns / step_ns * (1.0 - decay)
             + (drop_v - drive_previous_v) * decay;
    drive_previous_v = drive_v;

    if (noise_file != 0)
      value_at(noise_file, noise_path, now * 1e-9, noise_time0_s, noise_value0_v, noise_time1_s, noise_value1_v,
               noise_v);
    vin = coupling * (drive_v - drop_v) - noise_v;
  end

endmodule
