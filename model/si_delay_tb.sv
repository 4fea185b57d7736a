// -----------------------------------------------------------------------------
// si_delay_tb.sv    self-checking testbench of the delay cell model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module si_delay_tb;
  localparam int  LENGTH    = 8;
  localparam real TOLERANCE = 1e-9;

  logic p1;
  logic p1e;
  logic p2e;
  real  iin;
  real  iout;

  real a_gm_us, a_c_ff, a_ts_ns, a_g_loss, a_q_ped_na, a_q_lin, a_q_quad_per_ua;
  real b_gm_us, b_c_ff, b_ts_ns, b_g_loss, b_q_ped_na, b_q_lin, b_q_quad_per_ua;
  real m_gain, m_off_na, m_tau_rise_ns, m_tau_fall_ns, m_read_ns;

  real pattern[LENGTH] = '{3.5, -7.25, 10.0, -10.0, 0.6, -2.4, 6.8, -0.3};
  real response[LENGTH + 1];
  real expected[LENGTH];
  real state;
  int  passed = 0;

  si_delay_model model (.*);
  si_delay_clock clock (.*);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // Sampling and read times are 1e4 ns against time constants of 3 ns, so the
  // exponentials underflow to exactly zero.
  task automatic set_ideal();
    a_gm_us         = 130.0;     b_gm_us         = 130.0;
    a_c_ff          = 390.0;     b_c_ff          = 390.0;
    a_ts_ns         = 1e4;       b_ts_ns         = 1e4;
    a_g_loss        = 0.0;       b_g_loss        = 0.0;
    a_q_ped_na      = 0.0;       b_q_ped_na      = 0.0;
    a_q_lin         = 0.0;       b_q_lin         = 0.0;
    a_q_quad_per_ua = 0.0;       b_q_quad_per_ua = 0.0;
    m_gain          = 0.0;
    m_off_na        = 0.0;
    m_tau_rise_ns   = 3.0;
    m_tau_fall_ns   = 3.0;
    m_read_ns       = 1e4;
  endtask

  // ---------------------------------------------------------------------------
  // Clock periods
  // ---------------------------------------------------------------------------
  // Two zero periods with ideal parameters clear A and B to exactly zero, so
  // every case starts from the same state as a fresh model.
  task automatic start_case();
    real ignored;
    set_ideal();
    repeat (2) clock.period(0.0, ignored);
  endtask

  // Icarus 13 crashes when a task passes an array element as the output of
  // an automatic task, so every sample goes through a local first.
  task automatic run_pattern();
    real sample;
    foreach (pattern[n]) begin
      clock.period(pattern[n], sample);
      response[n] = sample;
    end
    clock.period(0.0, sample);
    response[LENGTH] = sample;
  endtask

  task automatic check(input string name);
    real error;
    real worst = 0.0;
    foreach (expected[n]) begin
      error = response[n + 1] - expected[n];
      if (error > TOLERANCE || error < -TOLERANCE)
        $fatal(1, "%s: iout after %f uA is %.9f uA, expected %.9f uA",
               name, pattern[n], response[n + 1], expected[n]);
      if (error < 0.0) error = -error;
      if (error > worst) worst = error;
    end
    passed += 1;
    $display("pass  %-16s  worst error %.1e uA", name, worst);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  initial begin
    // ideal cell
    start_case();
    run_pattern();
    foreach (pattern[n]) expected[n] = -pattern[n];
    check("ideal");

    // pedestal of A
    start_case();
    a_q_ped_na = 40.0;
    run_pattern();
    foreach (pattern[n]) expected[n] = -pattern[n] - 0.040;
    check("a_q_ped_na");

    // B's pedestal passes one inversion fewer than A's, so its sign is opposite
    start_case();
    b_q_ped_na = 55.0;
    run_pattern();
    foreach (pattern[n]) expected[n] = -pattern[n] + 0.055;
    check("b_q_ped_na");

    // transfer loss of A
    start_case();
    a_g_loss = 0.00316;
    run_pattern();
    foreach (pattern[n]) expected[n] = -0.99684 * pattern[n];
    check("a_g_loss");

    // linear injected charge of A
    start_case();
    a_q_lin = 0.0025;
    run_pattern();
    foreach (pattern[n]) expected[n] = -1.0025 * pattern[n];
    check("a_q_lin");

    // quadratic injected charge of A
    start_case();
    a_q_quad_per_ua = 4e-4;
    run_pattern();
    foreach (pattern[n]) expected[n] = -(pattern[n] + 4e-4 * pattern[n] * pattern[n]);
    check("a_q_quad_per_ua");

    // first-sample settling of A, 450 fF on 75 uS for 22 ns
    start_case();
    a_gm_us = 75.0;
    a_c_ff  = 450.0;
    a_ts_ns = 22.0;
    run_pattern();
    state = 0.0;
    foreach (pattern[n]) begin
      state       = pattern[n] + (state - pattern[n]) * $exp(-22.0 / 6.0);
      expected[n] = -state;
    end
    check("a_ts_ns");

    // transfer loss of B
    start_case();
    b_g_loss = 0.00316;
    run_pattern();
    foreach (pattern[n]) expected[n] = -0.99684 * pattern[n];
    check("b_g_loss");

    // linear injected charge of B
    start_case();
    b_q_lin = 0.0025;
    run_pattern();
    foreach (pattern[n]) expected[n] = -1.0025 * pattern[n];
    check("b_q_lin");

    // B stores the inverted input, so its quadratic term reaches iout with
    // the sign opposite to that of A
    start_case();
    b_q_quad_per_ua = 4e-4;
    run_pattern();
    foreach (pattern[n]) expected[n] = -pattern[n] + 4e-4 * pattern[n] * pattern[n];
    check("b_q_quad_per_ua");

    // first-sample settling of B, 440 fF on 110 uS for 11 ns
    start_case();
    b_gm_us = 110.0;
    b_c_ff  = 440.0;
    b_ts_ns = 11.0;
    run_pattern();
    state = 0.0;
    foreach (pattern[n]) begin
      state       = -pattern[n] + (state + pattern[n]) * $exp(-11.0 / 4.0);
      expected[n] = state;
    end
    check("b_ts_ns");

    // mirror gain
    start_case();
    m_gain = 0.005;
    run_pattern();
    foreach (pattern[n]) expected[n] = -1.005 * pattern[n];
    check("m_gain");

    // mirror offset
    start_case();
    m_off_na = 80.0;
    run_pattern();
    foreach (pattern[n]) expected[n] = -pattern[n] + 0.080;
    check("m_off_na");

    // B holds the input itself, so a negative input settles the mirror on
    // its fall time constant
    start_case();
    m_tau_rise_ns = 2.71;
    m_tau_fall_ns = 4.43;
    m_read_ns     = 22.0;
    run_pattern();
    foreach (pattern[n])
      expected[n] = -pattern[n] * (1.0 - $exp(-22.0 / (pattern[n] < 0.0 ? 4.43 : 2.71)));
    check("m_tau_fall_ns");

    $display("%0d cases passed", passed);
    $finish(0);
  end
endmodule
