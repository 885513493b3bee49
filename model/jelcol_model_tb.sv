// Runs rows of given gain and column swing through COLUMNS column models and prints the output
// of every column at the end of each row's valid window. Parameters come from +params=FILE
// (lines "name = value"), rows from +rows=FILE (lines "gain swing col_reset") and column
// offsets from +offsets=FILE (one value a line, COLUMNS lines).

`timescale 1ns/1ps

module jelcol_model_tb;

  parameter int COLUMNS = 1;
  localparam int POINTS = 5;
  localparam int MAX_ROWS = 1024;
  localparam realtime TICK = 50.0;
  localparam realtime ROW_PERIOD = 81 * TICK;
  localparam realtime FIRST_ROW = 2000.0;

  // parameters of the blocks
  real share_step, c_island_g1, c_island_g4, c_f_g1, c_f_g4, c_tot_g1, c_tot_g4, out_step;
  real offset_g1, offset_g4, tau_ns, slew_v_per_ns, noise_in_rms, hold_delay_ns, clamp_delay_ns;
  real precharge_track_ns, precharge_coupling;
  real share [POINTS];
  real inverse_gain [POINTS];
  real vm = 1.0;
  real vamp = 1.1;
  int  seed = 1;

  // rows and columns
  int  row_count;
  int  row_gain [MAX_ROWS];
  real row_swing [MAX_ROWS];
  real row_reset [MAX_ROWS];
  real column_offset [COLUMNS];

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic row_start = 1'b0;
  logic gain4 = 1'b0;
  real  col = 0.0;
  real  col_slope = 0.0;
  int   light_end_tick = 20;
  int   row_now = -1;

  // Seeds of neighbouring columns are mixed apart, because $random's first draws from seeds
  // that differ by a constant follow each other and striped the FPN image by row.
  function automatic logic [31:0] column_seed(input logic [31:0] base, input logic [31:0] index);
    logic [31:0] x;
    x = base ^ (index * 32'h9e3779b9);
    x = x ^ (x >> 16);
    x = x * 32'h85ebca6b;
    x = x ^ (x >> 13);
    x = x * 32'hc2b2ae35;
    return x ^ (x >> 16);
  endfunction

  for (genvar c = 0; c < COLUMNS; c++) begin : column
    localparam int INDEX = c;
    real  out;
    logic sel, rst, clamp, az, valid;

    jelcol_column_model #(.POINTS(POINTS)) dut (
      .clk(clk), .rst_n(rst_n), .row_start(row_start), .gain4(gain4), .col(col), .col_slope(col_slope), .vm(vm),
      .vamp(vamp), .share_step(share_step), .share(share), .hold_delay_ns(hold_delay_ns),
      .precharge_track_ns(precharge_track_ns), .precharge_coupling(precharge_coupling), .c_island_g1(c_island_g1), .c_island_g4(c_island_g4),
      .c_f_g1(c_f_g1), .c_f_g4(c_f_g4), .c_tot_g1(c_tot_g1), .c_tot_g4(c_tot_g4),
      .out_step(out_step), .inverse_gain(inverse_gain), .offset_g1(offset_g1),
      .offset_g4(offset_g4), .column_offset(column_offset[INDEX]), .tau_ns(tau_ns),
      .slew_v_per_ns(slew_v_per_ns), .noise_in_rms(noise_in_rms), .seed(column_seed(seed, INDEX)),
      .out(out), .sel(sel), .rst(rst), .clamp(clamp), .az(az), .valid(valid)
    );

    // output at the end of each valid window
    always @(negedge valid)
      if (row_now >= 0)
        $display("row %0d column %0d gain %0d swing %.9f out %.9f",
                 row_now, INDEX, row_gain[row_now], row_swing[row_now], out);
  end

  // parameter file
  localparam int PARAMETERS = 27;
  string parameter_names [PARAMETERS] = '{
    "share_step", "c_island_g1_ff", "c_island_g4_ff", "c_f_g1_ff", "c_f_g4_ff", "c_tot_g1_ff", "c_tot_g4_ff",
    "out_step", "offset_g1", "offset_g4", "tau_ns", "slew_v_per_ns", "noise_in_rms",
    "hold_delay_ns", "clamp_delay_ns", "precharge_track_ns", "precharge_coupling",
    "share_0", "share_1", "share_2", "share_3", "share_4",
    "inverse_gain_0", "inverse_gain_1", "inverse_gain_2", "inverse_gain_3", "inverse_gain_4"};

  task automatic read_parameters(input string path);
    int    fd, found, index;
    string name;
    real   value;
    real   values [PARAMETERS];
    bit    seen [PARAMETERS];

    foreach (seen[i])
      seen[i] = 0;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%s = %f\n", name, value);
      if (found == 2) begin
        index = -1;
        foreach (parameter_names[i])
          if (parameter_names[i] == name)
            index = i;
        if (index < 0)
          $fatal(1, "model: unknown parameter %s in %s", name, path);
        values[index] = value;
        seen[index] = 1;
      end else if (found != -1)
        $fatal(1, "model: unreadable line in %s", path);
    end
    $fclose(fd);
    foreach (seen[i])
      if (!seen[i])
        $fatal(1, "model: parameter %s missing from %s", parameter_names[i], path);

    share_step    = values[0];
    c_island_g1   = values[1];
    c_island_g4   = values[2];
    c_f_g1        = values[3];
    c_f_g4        = values[4];
    c_tot_g1      = values[5];
    c_tot_g4      = values[6];
    out_step      = values[7];
    offset_g1     = values[8];
    offset_g4     = values[9];
    tau_ns        = values[10];
    slew_v_per_ns = values[11];
    noise_in_rms  = values[12];
    hold_delay_ns  = values[13];
    clamp_delay_ns = values[14];
    precharge_track_ns = values[15];
    precharge_coupling = values[16];
    for (int i = 0; i < POINTS; i++) begin
      share[i] = values[17 + i];
      inverse_gain[i] = values[22 + i];
    end
    if (c_f_g1 <= 0.0 || c_f_g4 <= 0.0 || c_island_g1 <= 0.0 || c_island_g4 <= 0.0 || share_step <= 0.0 || out_step <= 0.0 ||
        tau_ns <= 0.0 || slew_v_per_ns <= 0.0 || noise_in_rms < 0.0 || clamp_delay_ns < 0.0)
      $fatal(1, "model: a capacitance, step, time constant, slew or noise is out of range");
  endtask

  // row file
  task automatic read_rows(input string path);
    int  fd, found, gain;
    real swing, reset_level;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open row file %s", path);
    row_count = 0;
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%d %f %f\n", gain, swing, reset_level);
      if (found == 3) begin
        if (row_count == MAX_ROWS)
          $fatal(1, "model: more than %0d rows in %s", MAX_ROWS, path);
        if (gain != 1 && gain != 4)
          $fatal(1, "model: gain %0d in %s is neither 1 nor 4", gain, path);
        row_gain[row_count] = gain;
        row_swing[row_count] = swing;
        row_reset[row_count] = reset_level;
        row_count++;
      end else if (found != -1)
        $fatal(1, "model: unreadable row in %s", path);
    end
    $fclose(fd);
    if (row_count == 0)
      $fatal(1, "model: no rows in %s", path);
  endtask

  // column offset file
  task automatic read_offsets(input string path);
    int  fd, found, count;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open offset file %s", path);
    count = 0;
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%f\n", value);
      if (found == 1) begin
        if (count < COLUMNS)
          column_offset[count] = value;
        count++;
      end else if (found != -1)
        $fatal(1, "model: unreadable offset in %s", path);
    end
    $fclose(fd);
    if (count != COLUMNS)
      $fatal(1, "model: %0d offsets in %s for %0d columns", count, path, COLUMNS);
  endtask

  always #(TICK / 2) clk = ~clk;

  initial begin
    string path;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no +params=FILE");
    read_parameters(path);
    if (!$value$plusargs("rows=%s", path))
      $fatal(1, "model: no +rows=FILE");
    read_rows(path);
    foreach (column_offset[c])
      column_offset[c] = 0.0;
    if ($value$plusargs("offsets=%s", path))
      read_offsets(path);
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("light_end=%d", light_end_tick));
    if ($value$plusargs("vcd=%s", path)) begin
      $dumpfile(path);
      $dumpvars(1, column[0].dut.sequencer);
    end

    #(1400.0) rst_n = 1'b1;
  end

  // row starts mid-way between clock edges, gain set a row ahead
  initial begin
    wait (row_count > 0);
    #(FIRST_ROW - 2 * TICK);
    for (int r = 0; r < row_count; r++) begin
      gain4 = row_gain[r] == 4;
      #(2 * TICK - 12.5);
      row_start = 1'b1;
      #(4 * TICK);
      row_start = 1'b0;
      #(ROW_PERIOD - 6 * TICK + 12.5);
    end
  end

  // pixel under light
  // Light runs from tick 70 of the row before to tick 20, as in the gain bench, so the column
  // line is flat when the clamp opens. +light_end=N moves its end to tick N. The first row after power-up starts with RST still
  // held, and its exposure runs from the release to tick 20. Each update holds the level half
  // a step ahead, so it is exact at every whole nanosecond, where the clock edges fall.
  realtime light_start, light_end;

  always @(posedge column[0].sel) begin
    row_now++;
    light_start = $realtime - 11 * TICK;
    light_end = $realtime + light_end_tick * TICK;
    if (column[0].rst) begin
      col_slope = 0.0;
      col = row_reset[row_now];
      @(negedge column[0].rst);
      light_start = $realtime;
    end
    col_slope = -row_swing[row_now] / (light_end - light_start);
    #0.5;
    while ($realtime + 0.5 < light_end) begin
      col = row_reset[row_now] + col_slope * ($realtime + 0.5 - light_end) - row_swing[row_now];
      #1;
    end
    col_slope = 0.0;
    col = row_reset[row_now] - row_swing[row_now];
  end

  always @(negedge column[0].rst)
    col = row_reset[row_now];

  // end after the last row's window, once every column has printed
  always @(negedge column[0].valid)
    if (row_now == row_count - 1) begin
      #1;
      $display("model_rows = %0d", row_count);
      $finish;
    end

endmodule
