// -----------------------------------------------------------------------------
// si_delay_clock.sv    20 MHz phases and input for the model runs
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module si_delay_clock (
    output logic p1  = 1'b0,
    output logic p1e = 1'b0,
    output logic p2e = 1'b0,
    output real  iin = 0.0,
    input  real  iout
);
  // The phases start low in their declarations, so that no process at time
  // zero races the first period. The mirror settles by its own m_read_ns,
  // so iout is taken 1 ns after the rise of p1 whatever that setting is.
  // Icarus reads $isunknown of a concatenation as 1, so the phases are
  // tested through their XOR, and NaN and infinity both fail sample - sample.
  task automatic period(input real level, output real sample);
    p1  = 1'b1;
    iin = level;
    #1  sample = iout;
    if ((^{p1, p1e, p2e}) === 1'bx || sample - sample != 0.0)
      $fatal(1, "iout is %f with phases %b", sample, {p1, p1e, p2e});
    p1e = 1'b1;
    #22 p1e = 1'b0;
    #2  p1  = 1'b0;
    iin = 0.0;
    #1  p2e = 1'b1;
    #22 p2e = 1'b0;
    #2;
  endtask
endmodule
