// jelcol column as a real-number model: the phase sequencer's RTL drives the double sampler
// and the switched-capacitor amplifier models. The column offset is the fixed output error
// of this column, which the FPN image draws from the transistor spread.

`timescale 1ns/1ps

module jelcol_column_model #(
  parameter int POINTS = 5
) (
  input  logic clk,
  input  logic rst_n,
  input  logic row_start,
  input  logic gain4,
  input  real  col,
  input  real  col_slope,
  input  real  vm,
  input  real  vamp,
  input  real  share_step,
  input  real  share [POINTS],
  input  real  hold_delay_ns,
  input  real  precharge_track_ns,
  input  real  precharge_coupling,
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
  input  real  column_offset,
  input  real  tau_ns,
  input  real  slew_v_per_ns,
  input  real  noise_in_rms,
  input  logic [31:0] seed,
  output real  out,
  output logic sel,
  output logic rst,
  output logic clamp,
  output logic az,
  output logic valid
);

  logic xfer, ae, azf, ampf, g4;
  real  b;
  real  out_amp;

  jelcol_seq sequencer (
    .clk(clk), .rst_n(rst_n), .row_start(row_start), .gain4(gain4),
    .sel(sel), .rst(rst), .clamp(clamp), .xfer(xfer), .ae(ae), .az(az), .azf(azf),
    .ampf(ampf), .g4(g4), .valid(valid)
  );

  jelcol_sampler_model #(.POINTS(POINTS)) sampler (
    .col(col), .col_slope(col_slope), .vm(vm), .clamp(clamp), .xfer(xfer),
    .share_step(share_step), .share(share), .hold_delay_ns(hold_delay_ns),
    .precharge_track_ns(precharge_track_ns), .precharge_coupling(precharge_coupling),
    .noise_in_rms(noise_in_rms), .seed(seed), .b(b)
  );

  jelcol_amp_model #(.POINTS(POINTS)) amplifier (
    .b(b), .vamp(vamp), .az(az), .ampf(ampf), .g4(g4), .c_island_g1(c_island_g1), .c_island_g4(c_island_g4),
    .c_f_g1(c_f_g1), .c_f_g4(c_f_g4), .c_tot_g1(c_tot_g1), .c_tot_g4(c_tot_g4),
    .out_step(out_step), .inverse_gain(inverse_gain), .offset_g1(offset_g1),
    .offset_g4(offset_g4), .tau_ns(tau_ns), .slew_v_per_ns(slew_v_per_ns), .out(out_amp)
  );

  assign out = out_amp + column_offset;

endmodule
