// Switched-capacitor amplifier of the jelcol column as a real-number model.
// The charge that leaves the island when it returns to VM, C_island * (b_ref - b), lands on
// C_f. The OTA's finite gain leaves X at -integral(du / A(u)) below its reset level, and the
// charge that takes onto C_tot (everything on X) is missing from C_f, so the output rise v
// solves C_f * v + C_tot * x(v) = C_island * (b_ref - b). The output moves to its target at
// the slew rate and then settles with one time constant.

`timescale 1ns/1ps

module jelcol_amp_model #(
  parameter int POINTS = 5
) (
  input  real  b,
  input  real  vamp,
  input  logic az,
  input  logic ampf,
  input  logic g4,
  input  real  c_island_g1,
  input  real  c_island_g4,
  input  real  c_f_g1,
  input  real  c_f_g4,
  input  real  c_tot_g1,
  input  real  c_tot_g4,
  input  real  out_step,
  input  real  inverse_gain [POINTS],
  input  real  offset_g1,
  input  real  offset_g4,
  input  real  tau_ns,
  input  real  slew_v_per_ns,
  output real  out
);

  real b_ref;
  real target;
  real start_level;
  real start_time;
  initial begin
    b_ref       = 0.0;
    target      = 0.0;
    start_level = 0.0;
    start_time  = 0.0;
    out         = 0.0;
  end

  // X below its reset level for an output rise v
  function automatic real x_drop(input real v);
    real position, drop, u, next_u, a_here, a_next;
    int  index;
    drop = 0.0;
    u = 0.0;
    while (u < v) begin
      position = u / out_step;
      index = int'($floor(position));
      if (index > POINTS - 2)
        index = POINTS - 2;
      next_u = (index + 1) * out_step;
      if (next_u > v || index == POINTS - 2)
        next_u = v;
      a_here = inverse_gain[index] + (inverse_gain[index + 1] - inverse_gain[index]) * (u / out_step - index);
      a_next = inverse_gain[index] + (inverse_gain[index + 1] - inverse_gain[index]) * (next_u / out_step - index);
      drop += 0.5 * (a_here + a_next) * (next_u - u);
      u = next_u;
    end
    if (v < 0.0)
      drop = inverse_gain[0] * v;
    return drop;
  endfunction

  // output rise for the charge that left the island
  function automatic real output_rise(input real charge, input real c_f, input real c_tot);
    real v;
    v = charge / c_f;
    repeat (8)
      v = (charge - c_tot * x_drop(v)) / c_f;
    return v;
  endfunction

  // level at a time on the slew-then-exponential path from start_level to target
  function automatic real settled(input real now);
    real distance, linear_span, linear_time, elapsed, direction;
    distance = target - start_level;
    direction = distance < 0.0 ? -1.0 : 1.0;
    elapsed = now - start_time;
    linear_span = distance * direction - slew_v_per_ns * tau_ns;
    linear_time = linear_span > 0.0 ? linear_span / slew_v_per_ns : 0.0;
    if (elapsed < linear_time)
      return start_level + direction * slew_v_per_ns * elapsed;
    if (linear_span < 0.0)
      linear_span = 0.0;
    return target - direction * (distance * direction - linear_span) * $exp(-(elapsed - linear_time) / tau_ns);
  endfunction

  // retarget from wherever the output is now
  task automatic aim(input real level);
    start_level = settled($realtime);
    start_time  = $realtime;
    target      = level;
  endtask

  always @(negedge az)
    b_ref = b;

  always @(az or ampf or b or g4 or vamp) begin
    if (az)
      aim(vamp);
    else if (ampf) begin
      if (g4)
        aim(vamp + offset_g4 + output_rise(c_island_g4 * (b_ref - b), c_f_g4, c_tot_g4));
      else
        aim(vamp + offset_g1 + output_rise(c_island_g1 * (b_ref - b), c_f_g1, c_tot_g1));
    end
  end

  always #1 out = settled($realtime);

endmodule
