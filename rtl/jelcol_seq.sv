// Phase sequencer of the jelcol column.
// A rising edge of the synchronised row start runs one 80-tick row cycle, and the switch
// phases follow the tick counter. The gain pin is latched when a row begins. A start seen
// in the last eleven ticks of a row is held and begins the next row straight after tick 79,
// while an earlier one is dropped. RST is held on from reset until tick 10 of the first row,
// so the photodiode starts that row reset as after any other row, and AE is on from tick 0 to
// tick 19 of that row, so the release sees the same column line as at tick 42. Every output
// comes straight from a flop.

`timescale 1ns/1ps

module jelcol_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic row_start,
  input  logic gain4,
  output logic sel,
  output logic rst,
  output logic clamp,
  output logic xfer,
  output logic ae,
  output logic az,
  output logic azf,
  output logic ampf,
  output logic g4,
  output logic valid
);

  localparam logic [6:0] LAST_TICK = 7'd79;
  localparam logic [6:0] HOLD_FROM = 7'd69;
  localparam logic [6:0] FIRST_RST_OFF = 7'd10;

  // AE is also on from tick 0 to tick 19 of the first row, so RST lets go on the anti-eclipse
  // floor as it does at tick 42, and the floor drops ten ticks later as at tick 52. With AE
  // off the line sat lower at the first release, PD kept the difference after its kick, and
  // the first row's dark level spread wider over mismatch than a later row's.
  localparam logic [6:0] FIRST_AE_OFF = 7'd20;

  // XFER opens at tick 24, once the column line has settled after SEL rose at tick 0 (it
  // rises from low through the follower) and after the first row's RST release at tick 10.
  // Opened at tick 4, B kept A's lag behind a line still about 2 mV short of its level, and
  // the dark level moved with corner and mismatch.
  localparam logic [6:0] XFER_OFF = 7'd24;

  // reset synchroniser
  // rst_n still clears every flop at once, but its release reaches them through two flops, so
  // it is timed against the clock like any other path and can't leave some flops a tick late.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // input synchronisers
  logic [1:0] start_sync;
  logic [1:0] gain_sync;
  logic       start_last;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      start_sync <= 2'b00;
      gain_sync  <= 2'b00;
      start_last <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], row_start};
      gain_sync  <= {gain_sync[0], gain4};
      start_last <= start_sync[1];
    end
  end

  logic start_edge;
  assign start_edge = start_sync[1] & ~start_last;

  // row state
  logic       running;
  logic       pending;
  logic [6:0] tick;

  logic       next_running;
  logic       next_pending;
  logic [6:0] next_tick;
  logic       begin_row;

  always_comb begin
    next_running = running;
    next_pending = pending;
    next_tick    = tick;
    begin_row    = 1'b0;

    if (!running) begin
      if (start_edge) begin
        begin_row    = 1'b1;
        next_running = 1'b1;
        next_tick    = 7'd0;
      end
    end else if (tick == LAST_TICK) begin
      next_pending = 1'b0;
      next_tick    = 7'd0;
      if (pending || start_edge)
        begin_row = 1'b1;
      else
        next_running = 1'b0;
    end else begin
      next_tick = tick + 7'd1;
      if (start_edge && tick >= HOLD_FROM)
        next_pending = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      running <= 1'b0;
      pending <= 1'b0;
      tick    <= 7'd0;
    end else begin
      running <= next_running;
      pending <= next_pending;
      tick    <= next_tick;
    end
  end

  // first row after reset
  // One flag, set by reset and cleared at tick 20 of the first row, holds RST from reset to
  // tick 10 of that row and turns AE on from its tick 0 to tick 19. RST lets go at tick 10,
  // with SEL on and the column line settled as it is at tick 42 of every row. Let go at tick
  // 0, with SEL and the line still rising, PD took the follower's pull through its gate and
  // the first row read 175 mV above a later dark row at gain 4.
  logic first_row;
  logic next_first_row;

  assign next_first_row = first_row && !(next_running && next_tick == FIRST_AE_OFF);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      first_row <= 1'b1;
    else
      first_row <= next_first_row;
  end

  // phase decode of the coming tick
  logic sel_d, rst_d, clamp_d, xfer_d, ae_d, az_d, azf_d, ampf_d, valid_d;

  always_comb begin
    sel_d   = 1'b0;
    rst_d   = next_first_row;
    clamp_d = 1'b1;
    xfer_d  = 1'b1;
    ae_d    = 1'b0;
    az_d    = 1'b1;
    azf_d   = 1'b1;
    ampf_d  = 1'b0;
    valid_d = 1'b0;

    if (next_running) begin
      sel_d   = next_tick <= 7'd68;
      rst_d   = (next_first_row && next_tick < FIRST_RST_OFF) ||
                (next_tick >= 7'd32 && next_tick < 7'd42);
      clamp_d = next_tick < 7'd30 || next_tick >= 7'd56;
      xfer_d  = next_tick < XFER_OFF || next_tick >= 7'd48;
      ae_d    = next_first_row || (next_tick >= 7'd32 && next_tick < 7'd52);
      az_d    = next_tick < 7'd52 || next_tick >= 7'd69;
      azf_d   = next_tick < 7'd53 || next_tick >= 7'd69;
      ampf_d  = next_tick >= 7'd54 && next_tick < 7'd68;
      valid_d = next_tick >= 7'd60 && next_tick < 7'd68;
    end
  end

  // output flops
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sel   <= 1'b0;
      rst   <= 1'b1;
      clamp <= 1'b1;
      xfer  <= 1'b1;
      ae    <= 1'b0;
      az    <= 1'b1;
      azf   <= 1'b1;
      ampf  <= 1'b0;
      valid <= 1'b0;
      g4    <= 1'b0;
    end else begin
      sel   <= sel_d;
      rst   <= rst_d;
      clamp <= clamp_d;
      xfer  <= xfer_d;
      ae    <= ae_d;
      az    <= az_d;
      azf   <= azf_d;
      ampf  <= ampf_d;
      valid <= valid_d;
      if (begin_row)
        g4 <= gain_sync[1];
    end
  end

endmodule
