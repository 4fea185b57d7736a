// -----------------------------------------------------------------------------
// si_delay_run.sv    command-line run of the delay cell model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module si_delay_run;
  logic p1;
  logic p1e;
  logic p2e;
  real  iin;
  real  iout;

  real a_gm_us, a_c_ff, a_ts_ns, a_g_loss, a_q_ped_na, a_q_lin, a_q_quad_per_ua;
  real b_gm_us, b_c_ff, b_ts_ns, b_g_loss, b_q_ped_na, b_q_lin, b_q_quad_per_ua;
  real m_gain, m_off_na, m_tau_rise_ns, m_tau_fall_ns, m_read_ns;

  string in_path;
  string out_path;
  real   samples[$];

  si_delay_model model (.*);
  si_delay_clock clock (.*);

  // ---------------------------------------------------------------------------
  // Numbers from the command line and the input file
  // ---------------------------------------------------------------------------
  // x - x is NaN for both NaN and infinity
  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  task automatic read_number(input string text, input string source, output real value);
    string rest;
    if ($sscanf(text, "%f%s", value, rest) != 1 || !finite(value))
      $fatal(1, "%s is not a number: %s", source, text);
  endtask

  task automatic require(input string name, output real value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "missing +%s", name);
    read_number(text, {"+", name}, value);
  endtask

  task automatic require_path(input string name, output string path);
    if (!$value$plusargs({name, "=%s"}, path))
      $fatal(1, "missing +%s", name);
  endtask

  initial begin
    integer in_file;
    integer out_file;
    integer line_number;
    string  line;
    real    level;
    real    sample;

    // parameters
    require("a_gm_us",         a_gm_us);
    require("a_c_ff",          a_c_ff);
    require("a_ts_ns",         a_ts_ns);
    require("a_g_loss",        a_g_loss);
    require("a_q_ped_na",      a_q_ped_na);
    require("a_q_lin",         a_q_lin);
    require("a_q_quad_per_ua", a_q_quad_per_ua);
    require("b_gm_us",         b_gm_us);
    require("b_c_ff",          b_c_ff);
    require("b_ts_ns",         b_ts_ns);
    require("b_g_loss",        b_g_loss);
    require("b_q_ped_na",      b_q_ped_na);
    require("b_q_lin",         b_q_lin);
    require("b_q_quad_per_ua", b_q_quad_per_ua);
    require("m_gain",          m_gain);
    require("m_off_na",        m_off_na);
    require("m_tau_rise_ns",   m_tau_rise_ns);
    require("m_tau_fall_ns",   m_tau_fall_ns);
    require("m_read_ns",       m_read_ns);
    require_path("in",         in_path);
    require_path("out",        out_path);

    // input samples
    in_file = $fopen(in_path, "r");
    if (in_file == 0)
      $fatal(1, "cannot read %s", in_path);
    line_number = 0;
    while ($fgets(line, in_file)) begin
      line_number += 1;
      read_number(line, $sformatf("%s line %0d", in_path, line_number), level);
      samples.push_back(level);
    end
    $fclose(in_file);
    if (samples.size() == 0)
      $fatal(1, "%s holds no samples", in_path);

    // one output line per period
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "cannot write %s", out_path);
    foreach (samples[n]) begin
      clock.period(samples[n], sample);
      $fdisplay(out_file, "%.9e", sample);
    end
    $fclose(out_file);

    $display("samples = %0d", samples.size());
    $finish(0);
  end
endmodule
