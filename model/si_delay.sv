// -----------------------------------------------------------------------------
// si_delay.sv    real-number model of the delay cell
// -----------------------------------------------------------------------------
// Currents are in uA, times in ns, capacitance in fF and gm in uS, so c_ff /
// gm_us is a time constant in ns.
`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Current memory
// -----------------------------------------------------------------------------
module si_memory_model (
    input  logic sample,
    input  real  u,
    input  real  gm_us,
    input  real  c_ff,
    input  real  ts_ns,
    input  real  g_loss,
    input  real  q_ped_na,
    input  real  q_lin,
    input  real  q_quad_per_ua,
    output real  h
);
  real s = 0.0;
  real tau_ns;

  // first-sample settling, stored as the early phase falls
  always @(negedge sample) begin
    tau_ns = c_ff / gm_us;
    s      = u + (s - u) * $exp(-ts_ns / tau_ns);
  end

  // held current with transfer loss and injected charge
  assign h = -((1.0 - g_loss + q_lin) * s + q_ped_na * 1e-3 + q_quad_per_ua * s * s);
endmodule

// -----------------------------------------------------------------------------
// Output mirror
// -----------------------------------------------------------------------------
module si_mirror_model (
    input  logic start,
    input  real  w,
    input  real  m_gain,
    input  real  m_off_na,
    input  real  m_tau_rise_ns,
    input  real  m_tau_fall_ns,
    input  real  m_read_ns,
    output real  iout
);
  real o;
  real tau;

  initial iout = 0.0;

  // settling from idle in every p1
  always @(posedge start) begin
    o    = -(1.0 + m_gain) * w + m_off_na * 1e-3;
    tau  = (w < 0.0) ? m_tau_fall_ns : m_tau_rise_ns;
    iout = o * (1.0 - $exp(-m_read_ns / tau));
  end
endmodule

// -----------------------------------------------------------------------------
// Delay cell
// -----------------------------------------------------------------------------
// A stores on the fall of p1e and B on the fall of p2e. The mirror reads B
// at the rise of the next p1, which must come after the fall of p2e.
module si_delay_model (
    input  logic p1,
    input  logic p1e,
    input  logic p2e,
    input  real  iin,
    input  real  a_gm_us,
    input  real  a_c_ff,
    input  real  a_ts_ns,
    input  real  a_g_loss,
    input  real  a_q_ped_na,
    input  real  a_q_lin,
    input  real  a_q_quad_per_ua,
    input  real  b_gm_us,
    input  real  b_c_ff,
    input  real  b_ts_ns,
    input  real  b_g_loss,
    input  real  b_q_ped_na,
    input  real  b_q_lin,
    input  real  b_q_quad_per_ua,
    input  real  m_gain,
    input  real  m_off_na,
    input  real  m_tau_rise_ns,
    input  real  m_tau_fall_ns,
    input  real  m_read_ns,
    output real  iout
);
  real held_a;
  real held_b;

  si_memory_model memory_a (
      .sample        (p1e),
      .u             (iin),
      .gm_us         (a_gm_us),
      .c_ff          (a_c_ff),
      .ts_ns         (a_ts_ns),
      .g_loss        (a_g_loss),
      .q_ped_na      (a_q_ped_na),
      .q_lin         (a_q_lin),
      .q_quad_per_ua (a_q_quad_per_ua),
      .h             (held_a)
  );

  si_memory_model memory_b (
      .sample        (p2e),
      .u             (held_a),
      .gm_us         (b_gm_us),
      .c_ff          (b_c_ff),
      .ts_ns         (b_ts_ns),
      .g_loss        (b_g_loss),
      .q_ped_na      (b_q_ped_na),
      .q_lin         (b_q_lin),
      .q_quad_per_ua (b_q_quad_per_ua),
      .h             (held_b)
  );

  si_mirror_model mirror (
      .start         (p1),
      .w             (held_b),
      .m_gain        (m_gain),
      .m_off_na      (m_off_na),
      .m_tau_rise_ns (m_tau_rise_ns),
      .m_tau_fall_ns (m_tau_fall_ns),
      .m_read_ns     (m_read_ns),
      .iout          (iout)
  );
endmodule
