// Self-checking testbench of the phase sequencer
`timescale 1ns/1ps

module jelcol_seq_tb;

  localparam int    ROW_TICKS = 80;
  localparam int    HELD_FROM = 69;
  localparam int    RESET_RELEASE = 2;
  localparam int    FIRST_RST_OFF = 10;
  localparam int    FIRST_AE_OFF = 20;
  localparam int    XFER_OFF = 24;
  localparam int    VALID_FROM = 60;
  localparam int    LAST_CYCLE = 10000;
  localparam int    SHOWN_MISMATCHES = 20;
  localparam real   HALF_PERIOD = 25.0;
  localparam real   DRIVE_DELAY = 20.0;
  localparam int    SOURCE_ROWS = 50;
  localparam real   SOURCE_PERIOD = 4001.13;
  localparam int    IDLE_SOURCE_ROWS = 25;
  localparam real   IDLE_SOURCE_PERIOD = 4152.1;
  localparam real   SOURCE_JITTER = 12.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic row_start = 1'b0;
  logic gain4 = 1'b0;
  logic sel, rst, clamp, xfer, ae, az, azf, ampf, g4, valid;

  jelcol_seq dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // cycle n runs from posedge n to posedge n + 1
  int cycle = 0;
  always @(posedge clk) cycle <= cycle + 1;

  // tick table
  typedef struct packed {
    logic sel, rst, clamp, xfer, ae, az, azf, ampf, valid;
  } phases_t;

  phases_t idle_phases;
  phases_t table_phases [ROW_TICKS];

  initial begin : build_table
    phases_t p;
    p = '0;
    p.clamp = 1'b1;
    p.xfer = 1'b1;
    p.az = 1'b1;
    p.azf = 1'b1;
    idle_phases = p;

    for (int t = 0; t < ROW_TICKS; t++) begin
      case (t)
        0: begin
          p.sel = 1'b1;
          p.clamp = 1'b1;
          p.xfer = 1'b1;
          p.az = 1'b1;
          p.azf = 1'b1;
          p.ampf = 1'b0;
        end
        XFER_OFF: p.xfer = 1'b0;
        30: p.clamp = 1'b0;
        32: begin
          p.rst = 1'b1;
          p.ae = 1'b1;
        end
        42: p.rst = 1'b0;
        48: p.xfer = 1'b1;
        52: begin
          p.az = 1'b0;
          p.ae = 1'b0;
        end
        53: p.azf = 1'b0;
        54: p.ampf = 1'b1;
        56: p.clamp = 1'b1;
        60: p.valid = 1'b1;
        68: begin
          p.valid = 1'b0;
          p.ampf = 1'b0;
        end
        69: begin
          p.azf = 1'b1;
          p.az = 1'b1;
          p.sel = 1'b0;
        end
        default: ;
      endcase
      table_phases[t] = p;
    end
  end

  // expected timeline, tick -1 when idle
  int expected_tick [LAST_CYCLE];
  bit expected_gain [LAST_CYCLE];
  int rows_expected = 0;
  int last_row = -1000;

  initial foreach (expected_tick[c]) expected_tick[c] = -1;

  function automatic void expect_row(int first, bit gain);
    for (int t = 0; t < ROW_TICKS; t++) begin
      expected_tick[first + t] = t;
      expected_gain[first + t] = gain;
    end
    rows_expected++;
    last_row = first;
  endfunction

  function automatic void cancel_row(int first, int from);
    for (int c = from; c < first + ROW_TICKS; c++)
      expected_tick[c] = -1;
    if (from - first <= VALID_FROM)
      rows_expected--;
  endfunction

  // output check at every falling clock edge
  int failures = 0;
  int shown = 0;
  int windows = 0;
  bit checking = 1'b0;
  bit held_gain = 1'b0;
  bit held_rst = 1'b0;
  int held_rst_cycles = 0;
  bit first_row = 1'b0;
  int first_ae_cycles = 0;
  int free_idle_cycles = 0;
  logic valid_before = 1'b0;
  logic xfer_before = 1'b0;
  int xfer_rows = 0;
  int xfer_releases = 0;
  phases_t want;
  logic want_g4;

  function automatic void mismatch(string name, logic seen, logic wanted);
    failures++;
    if (shown < SHOWN_MISMATCHES)
      $display("mismatch in cycle %0d, tick %0d: %s is %b, expected %b",
               cycle, expected_tick[cycle], name, seen, wanted);
    shown++;
  endfunction

  function automatic void complain(string text);
    failures++;
    $display("check failed in cycle %0d: %s", cycle, text);
  endfunction

  always @(negedge clk) begin
    if (checking && cycle < LAST_CYCLE) begin
      if (!rst_n) begin
        held_gain = 1'b0;
        held_rst = 1'b1;
        first_row = 1'b1;
      end
      if (expected_tick[cycle] == FIRST_RST_OFF)
        held_rst = 1'b0;
      if (expected_tick[cycle] == FIRST_AE_OFF)
        first_row = 1'b0;
      if (expected_tick[cycle] >= 0) begin
        want = table_phases[expected_tick[cycle]];
        if (expected_tick[cycle] == 0)
          held_gain = expected_gain[cycle];
      end else begin
        want = idle_phases;
        if (!held_rst)
          free_idle_cycles++;
      end
      want_g4 = held_gain;

      // RST stays on from reset until the first row lets it go
      if (held_rst) begin
        want.rst = 1'b1;
        held_rst_cycles++;
      end

      // AE also on from tick 0 to tick 19 of the first row after reset
      if (first_row && expected_tick[cycle] >= 0) begin
        want.ae = 1'b1;
        first_ae_cycles++;
      end

      // XFER released at tick 24 of every row, the first after reset too
      if (expected_tick[cycle] == XFER_OFF) begin
        xfer_rows++;
        if (xfer_before === 1'b1 && xfer === 1'b0)
          xfer_releases++;
      end
      xfer_before = xfer;

      if (sel !== want.sel) mismatch("sel", sel, want.sel);
      if (rst !== want.rst) mismatch("rst", rst, want.rst);
      if (clamp !== want.clamp) mismatch("clamp", clamp, want.clamp);
      if (xfer !== want.xfer) mismatch("xfer", xfer, want.xfer);
      if (ae !== want.ae) mismatch("ae", ae, want.ae);
      if (az !== want.az) mismatch("az", az, want.az);
      if (azf !== want.azf) mismatch("azf", azf, want.azf);
      if (ampf !== want.ampf) mismatch("ampf", ampf, want.ampf);
      if (valid !== want.valid) mismatch("valid", valid, want.valid);
      if (g4 !== want_g4) mismatch("g4", g4, want_g4);

      if (valid === 1'b1 && valid_before !== 1'b1)
        windows++;
      valid_before = valid;
    end
  end

  // latency from an asynchronous start to SEL, for starts that find the sequencer idle
  realtime start_time = 0.0;
  realtime sel_rise = 0.0;
  realtime clamp_rise = 0.0;
  bit      timing_starts = 1'b0;
  int      start_latencies = 0;
  realtime start_latency_min = 1.0e9;
  realtime start_latency_max = 0.0;
  realtime reclamp_valid_min = 1.0e9;
  realtime reclamp_valid_max = 0.0;

  always @(posedge row_start) start_time = $realtime;
  always @(posedge sel) sel_rise = $realtime;

  always @(negedge clk) begin
    if (timing_starts && cycle > 0 && cycle < LAST_CYCLE &&
        expected_tick[cycle] == 0 && expected_tick[cycle - 1] < 0) begin
      start_latencies++;
      if (sel_rise - start_time < start_latency_min)
        start_latency_min = sel_rise - start_time;
      if (sel_rise - start_time > start_latency_max)
        start_latency_max = sel_rise - start_time;
    end
  end

  // re-clamp to the valid window, every row
  always @(posedge clamp) clamp_rise = $realtime;

  always @(posedge valid) begin
    if ($realtime - clamp_rise < reclamp_valid_min)
      reclamp_valid_min = $realtime - clamp_rise;
    if ($realtime - clamp_rise > reclamp_valid_max)
      reclamp_valid_max = $realtime - clamp_rise;
  end

  // stimulus helpers
  task automatic wait_cycle(int n);
    wait (cycle >= n);
  endtask

  // Drive row_start so that its synchronised edge is seen in cycle seen_at, which begins a
  // row in cycle seen_at + 1. gain4 moves gain_lag cycles after row_start.
  task automatic start_at(int seen_at, bit gain, int gain_lag = 0);
    if (cycle > seen_at - 2 + (gain_lag < 0 ? gain_lag : 0))
      complain("stimulus scheduled in the past");
    if (gain_lag < 0) begin
      wait_cycle(seen_at - 2 + gain_lag);
      #(DRIVE_DELAY) gain4 = gain;
    end
    wait_cycle(seen_at - 2);
    #(DRIVE_DELAY) row_start = 1'b1;
    if (gain_lag == 0)
      gain4 = gain;
    if (gain_lag > 0) begin
      wait_cycle(seen_at - 2 + gain_lag);
      #(DRIVE_DELAY) gain4 = gain;
    end
    wait_cycle(seen_at + 1);
    #(DRIVE_DELAY) row_start = 1'b0;
  endtask

  // Expected outcome of an edge seen in cycle seen_at, by the rule of dropped and held starts
  function automatic bit predict_start(int seen_at, bit gain);
    int tick_now;
    tick_now = seen_at - last_row;
    if (tick_now >= ROW_TICKS) begin
      expect_row(seen_at + 1, gain);
      return 1'b1;
    end
    if (tick_now >= HELD_FROM) begin
      expect_row(last_row + ROW_TICKS, gain);
      return 1'b1;
    end
    return 1'b0;
  endfunction

  bit run_finished = 1'b0;

  task automatic finish_run();
    if (!run_finished) begin
      run_finished = 1'b1;
      if (windows != rows_expected)
        complain($sformatf("%0d valid windows for %0d rows", windows, rows_expected));
      if (held_rst_cycles == 0 || free_idle_cycles == 0)
        complain($sformatf("RST checked held in %0d cycles and free in %0d idle cycles",
                           held_rst_cycles, free_idle_cycles));
      if (first_ae_cycles == 0)
        complain("AE never checked in a first row");
      $display("AE checked on in %0d first-row ticks", first_ae_cycles);
      if (xfer_rows == 0 || xfer_releases != xfer_rows)
        complain("XFER not let go at its tick in every row");
      $display("XFER let go at tick %0d in %0d of %0d rows", XFER_OFF, xfer_releases, xfer_rows);
      if (start_latencies == 0)
        complain("no asynchronous start found the sequencer idle");
      else
        $display("start to SEL over %0d idle starts: %.2f to %.2f ns (%.3f to %.3f clocks)",
                 start_latencies, start_latency_min, start_latency_max,
                 start_latency_min / (2.0 * HALF_PERIOD), start_latency_max / (2.0 * HALF_PERIOD));
      $display("re-clamp to VALID: %.2f to %.2f ticks", reclamp_valid_min / (2.0 * HALF_PERIOD),
               reclamp_valid_max / (2.0 * HALF_PERIOD));
      $display("failures = %0d", failures);
      $finish;
    end
  endtask

  // asynchronous row source
  logic [15:0] lfsr = 16'hace1;

  function automatic real next_jitter();
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    return SOURCE_JITTER * (real'(lfsr[7:0]) / 127.5 - 1.0);
  endfunction

  task automatic run_async_source(int first_cycle, int rows, real period);
    real base;
    real when;
    real phase;
    int  seen_at;
    bit  gain;

    wait_cycle(first_cycle);
    timing_starts = 1'b1;
    base = $realtime + 13.3;
    for (int i = 0; i < rows; i++) begin
      when = base + i * period + next_jitter();

      // Nudge an edge that lands on a clock edge, where the testbench would race the flop.
      phase = when - HALF_PERIOD;
      phase = phase - 2.0 * HALF_PERIOD * $floor(phase / (2.0 * HALF_PERIOD));
      if (phase < 0.01 || phase > 2.0 * HALF_PERIOD - 0.01)
        when = when + 0.02;

      #(when - $realtime);
      gain = lfsr[9];
      row_start = 1'b1;
      gain4 = gain;
      seen_at = cycle + 2;
      if (!predict_start(seen_at, gain))
        complain($sformatf("start from the source lost at tick %0d", seen_at - last_row));
      #180 row_start = 1'b0;
    end
  endtask

  // scenarios
  initial begin
    checking = 1'b1;
    wait_cycle(4);
    #10 rst_n = 1'b1;

    // tick table at gain 1x, then at 4x
    expect_row(11, 1'b0);
    start_at(10, 1'b0);
    expect_row(101, 1'b1);
    start_at(100, 1'b1);

    // gain moved during a row acts on the next one
    expect_row(201, 1'b0);
    start_at(200, 1'b0);
    wait_cycle(221);
    #(DRIVE_DELAY) gain4 = 1'b1;
    expect_row(301, 1'b1);
    start_at(300, 1'b1);

    // gain synchroniser latency against the start synchroniser
    expect_row(401, 1'b1);
    start_at(400, 1'b0, 1);
    expect_row(501, 1'b1);
    start_at(500, 1'b1, -1);
    expect_row(601, 1'b0);
    start_at(600, 1'b0, 0);

    // starts dropped at ticks 10 and 68
    expect_row(701, 1'b0);
    start_at(700, 1'b0);
    start_at(701 + 10, 1'b1);
    expect_row(801, 1'b0);
    start_at(800, 1'b0);
    start_at(801 + 68, 1'b1);

    // starts held at ticks 69 and 75
    expect_row(1001, 1'b0);
    expect_row(1081, 1'b1);
    start_at(1000, 1'b0);
    start_at(1001 + 69, 1'b1);
    expect_row(1201, 1'b0);
    expect_row(1281, 1'b1);
    start_at(1200, 1'b0);
    start_at(1201 + 75, 1'b1);

    // back-to-back starts 79, 80 and 81 ticks apart
    for (int i = 0; i < 4; i++)
      expect_row(1401 + 80 * i, i[0]);
    for (int i = 0; i < 4; i++)
      start_at(1400 + 79 * i, i[0]);
    for (int i = 0; i < 4; i++)
      expect_row(1801 + 80 * i, i[0]);
    for (int i = 0; i < 4; i++)
      start_at(1800 + 80 * i, i[0]);
    for (int i = 0; i < 4; i++)
      expect_row(2201 + 81 * i, i[0]);
    for (int i = 0; i < 4; i++)
      start_at(2200 + 81 * i, i[0]);

    // reset in the middle of a row clears the gain too
    expect_row(2601, 1'b1);
    start_at(2600, 1'b1);
    wait_cycle(2621);
    #5 rst_n = 1'b0;
    cancel_row(2601, 2621);

    // A start held through the release of reset is seen once the reset synchroniser lets go,
    // two cycles after the release, and then takes the input synchroniser's two cycles.
    wait_cycle(2622);
    #(DRIVE_DELAY) row_start = 1'b1;
    gain4 = 1'b1;
    wait_cycle(2624);
    #5 rst_n = 1'b1;
    expect_row(2624 + RESET_RELEASE + 2 + 1, 1'b1);
    wait_cycle(2632);
    #(DRIVE_DELAY) row_start = 1'b0;
    expect_row(2751, 1'b0);
    start_at(2750, 1'b0);

    // Row starts from an unrelated clock, first about one a row, so that many are held, then
    // with idle ticks between rows and a phase that walks over the whole clock period.
    run_async_source(2850, SOURCE_ROWS, SOURCE_PERIOD);
    run_async_source(last_row + ROW_TICKS + 10, IDLE_SOURCE_ROWS, IDLE_SOURCE_PERIOD);

    wait_cycle(last_row + ROW_TICKS + 20);
    finish_run();
  end

  initial begin
    #(LAST_CYCLE * 2.0 * HALF_PERIOD);
    complain("run did not finish");
    finish_run();
  end

endmodule
