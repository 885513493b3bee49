// Reset test of the phase sequencer
`timescale 1ns/1ps

module jelcol_seq_reset_tb;

  localparam real HALF_PERIOD = 25.0;
  localparam int  ROW_PERIOD = 80;
  localparam int  XFER_OFF = 24;
  localparam int  FIRST_AE_OFF = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic row_start;
  logic gain4;
  logic sel, rst, clamp, xfer, ae, az, azf, ampf, g4, valid;

  jelcol_seq dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  logic [9:0] outputs;
  assign outputs = {sel, rst, clamp, xfer, ae, az, azf, ampf, g4, valid};

  // count at both clock edges once reset is asserted
  int unknown_outputs = 0;
  int edges = 0;
  bit in_test = 1'b0;

  always @(clk) begin
    if (in_test) begin
      edges++;
      for (int i = 0; i < 10; i++)
        if ($isunknown(outputs[i]))
          unknown_outputs++;
    end
  end

  // RST on from reset until the first row, and off once the rows are over
  int  wrong_rst = 0;
  bit  row_seen = 1'b0;
  bit  rows_over = 1'b0;

  always @(negedge clk) begin
    if (in_test) begin
      if (sel === 1'b1)
        row_seen = 1'b1;
      if (!row_seen && rst !== 1'b1)
        wrong_rst++;
      if (rows_over && (sel !== 1'b0 || rst !== 1'b0))
        wrong_rst++;
    end
  end

  // XFER let go 24 ticks after SEL rises, in the first row and in the second, and AE on
  // from tick 0 to tick 19 of the first row only and from tick 32 to tick 51 of both
  int   xfer_off_before = 0;
  int   release_tick [2] = '{-1, -1};
  int   rows = 0;
  int   row_ticks = 0;
  logic sel_before = 1'b0;
  logic xfer_before = 1'b0;
  int   wrong_ae = 0;
  logic want_ae;

  always @(negedge clk) begin
    if (in_test) begin
      if (sel === 1'b1 && sel_before !== 1'b1) begin
        rows++;
        row_ticks = 0;
      end
      if (rows == 0 && xfer !== 1'b1)
        xfer_off_before++;
      if (rows > 0 && rows <= 2 && xfer === 1'b0 && xfer_before === 1'b1 && release_tick[rows - 1] < 0)
        release_tick[rows - 1] = row_ticks;
      want_ae = rows > 0 && ((rows == 1 && row_ticks < FIRST_AE_OFF) ||
                             (row_ticks >= 32 && row_ticks < 52));
      if (ae !== want_ae)
        wrong_ae++;
      row_ticks++;
      sel_before = sel;
      xfer_before = xfer;
    end
  end

  task automatic pulse_start(bit gain);
    @(posedge clk) #10;
    row_start = 1'b1;
    gain4 = gain;
    repeat (3) @(posedge clk);
    #10 row_start = 1'b0;
  endtask

  // The inputs stay unknown through reset to show that reset alone sets every flop.
  initial begin
    #5 rst_n = 1'b0;
    in_test = 1'b1;
    repeat (4) @(posedge clk);
    #10;
    row_start = 1'b0;
    gain4 = 1'b0;
    #10 rst_n = 1'b1;

    pulse_start(1'b1);
    repeat (ROW_PERIOD - 4) @(posedge clk);
    pulse_start(1'b0);
    repeat (3 * ROW_PERIOD / 2) @(posedge clk);
    rows_over = 1'b1;
    repeat (ROW_PERIOD / 2) @(posedge clk);

    if (edges < 4 * ROW_PERIOD) begin
      $display("reset test ran only %0d clock edges", edges);
      unknown_outputs++;
    end
    if (wrong_rst > 0 || !row_seen)
      $fatal(1, "RST wrong in %0d cycles, first row %0s", wrong_rst, row_seen ? "seen" : "never seen");
    if (xfer_off_before > 0 || rows != 2 || release_tick[0] != XFER_OFF ||
        release_tick[1] != XFER_OFF)
      $fatal(1, "XFER off in %0d cycles before the first row, let go at ticks %0d and %0d of %0d rows",
             xfer_off_before, release_tick[0], release_tick[1], rows);
    if (wrong_ae > 0)
      $fatal(1, "AE wrong in %0d cycles", wrong_ae);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
