// Double sampler of the jelcol column as a real-number model.
// CLAMP opening holds the signal level, hold_delay_ns after the clamp's logic edge and read on
// the column line's slope, since light may still move the line then. With XFER closed, A and B
// form one island that rises over VM by share(swing), the table of the sampler's
// charge-sharing run, plus the shift that B took while it floated with A clamped, and CLAMP
// closing pulls it back to VM. The read noise is one seeded Gaussian term a row on the held
// level, as its estimate is referred to the column line.

`timescale 1ns/1ps

module jelcol_sampler_model #(
  parameter int POINTS = 5
) (
  input  real  col,
  input  real  col_slope,
  input  real  vm,
  input  logic clamp,
  input  logic xfer,
  input  real  share_step,
  input  real  share [POINTS],
  input  real  hold_delay_ns,
  input  real  precharge_track_ns,
  input  real  precharge_coupling,
  input  real  noise_in_rms,
  input  logic [31:0] seed,
  output real  b
);

  real col_signal;
  real b_held;
  real b_shift = 0.0;
  real col_floating;
  logic [63:0] noise_state;
  bit          seeded = 0;

  // splitmix64, since $random's draws a row apart left a pattern in averaged levels
  function automatic real uniform();
    logic [63:0] z;
    noise_state = noise_state + 64'h9e3779b97f4a7c15;
    z = noise_state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller on the column's own seed
  function automatic real gaussian();
    real u1, u2;
    if (!seeded) begin
      noise_state = {32'h6a09e667, seed};
      seeded = 1;
    end
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // island rise over VM for a column swing, piecewise linear through the table
  function automatic real island(input real swing);
    real position;
    int  index;
    position = swing / share_step;
    if (position <= 0.0)
      return share[1] * position;
    index = int'($floor(position));
    if (index >= POINTS - 1)
      index = POINTS - 2;
    return share[index] + (share[index + 1] - share[index]) * (position - index);
  endfunction

  // B cut off while A is clamped: A's lag behind VM, then the line's coupling onto B
  always @(negedge xfer)
    if (clamp) begin
      b_shift = precharge_track_ns * col_slope;
      col_floating = col;
    end

  // held level, on the column line's slope at the clamp edge
  always @(negedge clamp) begin
    if (!xfer)
      b_shift += precharge_coupling * (col - col_floating);
    col_signal = col + col_slope * hold_delay_ns + noise_in_rms * gaussian();
  end

  always @(col or vm or clamp or xfer) begin
    if (clamp && xfer) begin
      b_held = vm;
      b_shift = 0.0;
    end else if (!clamp && xfer)
      b_held = vm + b_shift + island(col - col_signal);
    b = b_held;
  end

endmodule
