`timescale 1ns/1fs

// ring clocks come from a points file (+points=FILE) that anotherm.logicbench writes from
// the model's records, one line a corner and temperature, after a first line with the count

module logic_bench;
  parameter real CLK_PERIOD = 10.0;
  parameter int  N          = 11;

  `include "ctrl_core.svh"

  localparam int  GUARD_CYCLES    = 64;
  localparam int  WINDOW_CYCLES   = 2 ** N;
  localparam int  WATCHDOG_CYCLES = 2 ** 16;
  localparam int  SEQUENCES       = 14;

  // rms period jitter of both rings, relative to the period
  localparam real JITTER = 0.005;

  real    ptat_period = 20.0;
  real    ref_period = 50.0;
  real    ptat_now;
  real    ref_now;
  integer ptat_seed;
  integer ref_seed;
  integer schedule_seed;
  int     ptat_edges = 0;
  int     ref_edges = 0;

  int     acknowledge_ref = 0;
  int     guard_seen = 0;
  int     open_ref = 0;
  int     open_ptat = 0;
  int     close_ptat = 0;
  real    close_time = 0.0;
  real    done_time = 0.0;
  logic   window_pending = 1'b0;
  logic   window_counted = 1'b0;

  logic   watching = 1'b0;
  int     unknown_bits = 0;
  int     samples = 0;
  int     conversions = 0;
  string  label;

  // ring models, stopped while en is low or the ring is dead
  initial forever begin
    clk_ptat = 1'b0;
    wait (en && ptat_alive);
    #(ptat_period * $dist_uniform(ptat_seed, 0, 999) / 1000.0);
    while (en && ptat_alive) begin
      ptat_now = ptat_period * (1.0 + JITTER * $dist_normal(ptat_seed, 0, 1000000) / 1.0e6);
      clk_ptat = 1'b1;
      ptat_edges = ptat_edges + 1;
      #(ptat_now / 2.0);
      clk_ptat = 1'b0;
      #(ptat_now / 2.0);
    end
  end

  initial forever begin
    clk_ref = 1'b0;
    wait (en && ref_alive);
    #(ref_period * $dist_uniform(ref_seed, 0, 999) / 1000.0);
    while (en && ref_alive) begin
      ref_now = ref_period * (1.0 + JITTER * $dist_normal(ref_seed, 0, 1000000) / 1.0e6);
      clk_ref = 1'b1;
      ref_edges = ref_edges + 1;
      if (window_pending && ref_edges == open_ref + WINDOW_CYCLES) begin
        close_ptat = ptat_edges;
        close_time = $realtime;
        window_pending = 1'b0;
        window_counted = 1'b1;
      end
      #(ref_now / 2.0);
      clk_ref = 1'b0;
      #(ref_now / 2.0);
    end
  end

  // expected count, from the generated edges
  // the window rises after the reference edge that opens it, so ref_edges already counts it
  always @(posedge dut.acknowledge) acknowledge_ref = ref_edges;

  always @(posedge dut.window) begin
    guard_seen = ref_edges - acknowledge_ref;
    open_ref = ref_edges;
    open_ptat = ptat_edges;
    window_pending = 1'b1;
    window_counted = 1'b0;
  end

  always @(posedge done) done_time = $realtime;

  // unknown outputs from the first reset on
  always @(code or done or posedge clk or negedge clk)
    if (watching) begin
      samples = samples + 1;
      if ($isunknown({code, done})) begin
        for (int bit_index = 0; bit_index < 14; bit_index++)
          if ($isunknown(code[bit_index])) unknown_bits = unknown_bits + 1;
        if ($isunknown(done)) unknown_bits = unknown_bits + 1;
      end
    end

  // checks
  task automatic check(input logic condition, input string what);
    checks = checks + 1;
    if (condition !== 1'b1) fail($sformatf("%s: %s", label, what));
  endtask

  task automatic expect_cleared(input string what);
    check(done === 1'b0 && code === 14'd0, $sformatf("%s, done %b code %0d, cleared result expected", what, done, code));
  endtask

  task automatic expect_aborted(input string what);
    check(done === 1'b1 && code === 14'd0, $sformatf("%s, done %b code %0d, aborted result expected", what, done, code));
  endtask

  task automatic check_result(input int opened);
    int  expected;
    real ratio;
    real model;
    real spread;
    real latency;

    expected = close_ptat - open_ptat;
    ratio = ref_period / ptat_period;
    model = WINDOW_CYCLES * ratio;
    spread = JITTER * $sqrt(WINDOW_CYCLES * ratio * (ratio + 1.0));
    latency = done_time - close_time;
    conversions = conversions + 1;

    check(windows_opened - opened == 1, $sformatf("%0d windows opened for one start", windows_opened - opened));
    check(guard_seen == GUARD_CYCLES, $sformatf("window opened %0d reference edges after the acknowledge", guard_seen));
    check(window_counted === 1'b1, $sformatf("done before %0d reference edges of window", WINDOW_CYCLES));
    check(latency >= 0.0 && latency <= 4.0 * ptat_period * (1.0 + 5.0 * JITTER) + 5.0 * CLK_PERIOD,
          $sformatf("done %0.1f ns after the window's last reference edge", latency));
    check(!$isunknown(code) && code <= expected + 1 && code + 1 >= expected,
          $sformatf("code %0d, %0d ptat edges in the window", code, expected));
    check(expected <= model + 1.0 + 6.0 * spread && expected >= model - 1.0 - 6.0 * spread,
          $sformatf("%0d ptat edges in the window, model %0.2f", expected, model));
    $display("code %0s: model %0.2f edges %0d code %0d", label, model, expected, code);
  endtask

  task automatic hold_result(input int cycles);
    logic [13:0] held;
    int          moved;

    held = code;
    moved = 0;
    repeat (cycles) begin
      @(negedge clk);
      if (done !== 1'b1 || code !== held) moved = moved + 1;
    end
    check(moved == 0, $sformatf("result moved in %0d of %0d idle cycles", moved, cycles));
  endtask

  // handshakes
  task automatic raise_start();
    @(negedge clk);
    start = 1'b1;
    start_cycle = clk_cycles;
    window_pending = 1'b0;
    window_counted = 1'b0;
    @(posedge clk);
    #(CLK_PERIOD / 4.0);
    expect_cleared("first clk edge of start");
  endtask

  task automatic start_edge(input int width);
    raise_start();
    repeat (width) @(negedge clk);
    start = 1'b0;
  endtask

  task automatic convert();
    int opened;
    int cycles;

    opened = windows_opened;
    start_edge($dist_uniform(schedule_seed, 1, 3));
    wait_done(cycles);
    @(negedge clk);
    check_result(opened);
    hold_result($dist_uniform(schedule_seed, 2, 20));
  endtask

  task automatic idle_ref_cycles(input int count, input string what);
    int opened;
    int done_low;

    opened = windows_opened;
    done_low = 0;
    repeat (count) begin
      @(posedge clk_ref);
      if (done !== 1'b1) done_low = done_low + 1;
    end
    check(windows_opened == opened, $sformatf("%s, %0d windows opened", what, windows_opened - opened));
    check(done_low == 0, $sformatf("%s, done low at %0d reference edges", what, done_low));
  endtask

  task automatic en_drop(input real low_time, input logic in_guard);
    start_edge(1);
    if (in_guard) begin
      wait_acknowledge();
      repeat (10) @(posedge clk_ref);
    end else begin
      wait_window();
      repeat (5) @(posedge clk_ref);
    end
    #1.9;
    fork
      begin
        en = 1'b0;
        #(low_time);
        en = 1'b1;
      end
      begin
        repeat (4) @(posedge clk);
        #0.1 expect_aborted($sformatf("en low for %0.1f ns", low_time));
      end
    join
    repeat (20) @(negedge clk);
    expect_aborted("en back");
    convert();
  endtask

  task automatic reset_in_window();
    int opened;

    start_edge(1);
    wait_window();
    repeat (4) @(posedge clk_ref);
    #2.7 rst_n = 1'b0;
    #0.001 expect_cleared("reset in window");
    #300.0 rst_n = 1'b1;
    opened = windows_opened;
    repeat (10) @(negedge clk);
    expect_cleared("reset released");
    check(windows_opened == opened, "a window opened after reset");
    convert();
  endtask

  task automatic reset_start_held();
    int opened;

    en = 1'b0;
    #50.0 rst_n = 1'b0;
    start = 1'b1;
    #0.001 expect_cleared("reset with rings stopped");
    #400.0 rst_n = 1'b1;
    #100.0 en = 1'b1;
    opened = windows_opened;
    repeat (3 * GUARD_CYCLES) @(posedge clk_ref);
    @(negedge clk);
    check(windows_opened == opened, "start held over reset release began a conversion");
    expect_cleared("start held over reset release");
    start = 1'b0;
    repeat (5) @(negedge clk);
    convert();
  endtask

  task automatic start_held();
    int opened;
    int cycles;

    opened = windows_opened;
    raise_start();
    wait_done(cycles);
    @(negedge clk);
    check_result(opened);
    idle_ref_cycles(3 * GUARD_CYCLES, "start held");
    start = 1'b0;
    hold_result(20);
    convert();
  endtask

  task automatic starts_ignored();
    int opened;
    int cycles;

    opened = windows_opened;
    start_edge(1);
    wait_acknowledge();
    pulse_start(3);
    wait_window();
    repeat (3) @(posedge clk_ref);
    pulse_start(1);
    wait_done(cycles);
    @(negedge clk);
    check_result(opened);
    idle_ref_cycles(3 * GUARD_CYCLES, "starts during a conversion");
  endtask

  task automatic idle_en_drop();
    convert();
    en = 1'b0;
    repeat (4) @(negedge clk);
    expect_cleared("en low while idle");
    en = 1'b1;
    repeat (20) @(negedge clk);
    convert();
  endtask

  task automatic back_to_back();
    int opened;
    int cycles;

    opened = windows_opened;
    @(negedge clk);
    start = 1'b1;
    repeat (2) begin
      @(negedge clk);
      start = 1'b0;
      cycles = 0;
      while (done !== 1'b1 && cycles < DONE_LIMIT) begin
        @(negedge clk);
        cycles = cycles + 1;
      end
      check_result(opened);
      opened = windows_opened;
      start = 1'b1;
    end
    @(negedge clk);
    start = 1'b0;
    wait_done(cycles);
    @(negedge clk);
    check_result(opened);
  endtask

  task automatic expect_watchdog();
    int cycles;

    wait_done(cycles);
    cycles = clk_cycles - start_cycle;
    @(negedge clk);
    expect_aborted("watchdog");
    check(cycles >= WATCHDOG_CYCLES - 4 && cycles <= WATCHDOG_CYCLES + 4,
          $sformatf("done %0d clk cycles after start, watchdog is %0d", cycles, WATCHDOG_CYCLES));
  endtask

  task automatic dead_ring(input logic ptat, input logic in_window);
    if (in_window) begin
      start_edge(1);
      wait_window();
      if (ptat) repeat (6) @(posedge clk_ptat);
      else      repeat (6) @(posedge clk_ref);
    end
    if (ptat) ptat_alive = 1'b0;
    else      ref_alive = 1'b0;
    if (!in_window) begin
      #(2.0 * (ptat_period + ref_period));
      start_edge(1);
    end
    expect_watchdog();
    ptat_alive = 1'b1;
    ref_alive = 1'b1;
    repeat (10) @(negedge clk);
    convert();
  endtask

  task automatic run_sequence(input int index);
    case (index)
      0:  en_drop(300.0, 1'b0);
      1:  en_drop(20000.0, 1'b0);
      2:  en_drop(1.5, 1'b0);
      3:  en_drop(500.0, 1'b1);
      4:  reset_in_window();
      5:  reset_start_held();
      6:  start_held();
      7:  starts_ignored();
      8:  idle_en_drop();
      9:  back_to_back();
      10: dead_ring(1'b1, 1'b0);
      11: dead_ring(1'b0, 1'b0);
      12: dead_ring(1'b1, 1'b1);
      13: dead_ring(1'b0, 1'b1);
    endcase
  endtask

  initial begin
    string       path;
    integer      file;
    integer      seed;
    int          point_count;
    logic [8*16-1:0] corner;
    real         temp;
    real         f_ptat;
    real         f_ref;
    int          repeats;
    int          specials;
    int          ran;

    if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points=FILE");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=N");
    if (!$value$plusargs("repeats=%d", repeats)) $fatal(1, "no +repeats=N");
    ptat_seed = 3 * seed + 1;
    ref_seed = 3 * seed + 2;
    schedule_seed = 3 * seed + 3;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot be opened", path);
    if ($fscanf(file, "%d\n", point_count) != 1 || point_count < 1) $fatal(1, "%s: no point count", path);
    specials = SEQUENCES * repeats;
    bench_limit = int'((point_count + 3 * specials) * 150000.0 / CLK_PERIOD) + 4 * repeats * WATCHDOG_CYCLES;

    for (int point = 0; point < point_count; point++) begin
      if ($fscanf(file, "%s %f %f %f\n", corner, temp, f_ptat, f_ref) != 4 || f_ptat <= 0.0 || f_ref <= 0.0)
        $fatal(1, "%s: point %0d cannot be read", path, point + 1);
      ptat_period = 1000.0 / f_ptat;
      ref_period = 1000.0 / f_ref;
      label = $sformatf("%0s %0.1f C", corner, temp);

      // first reset, with every input driven
      if (point == 0) begin
        rst_n = 1'b1;
        en = 1'b1;
        start = 1'b0;
        #23.4 rst_n = 1'b0;
        #0.001 watching = 1'b1;
        expect_cleared("first reset");
        #200.0 expect_cleared("first reset held");
        #3.3 rst_n = 1'b1;
        repeat (10) @(negedge clk);
      end

      ran = 0;
      for (int special = 0; special < specials; special++)
        if (special * point_count / specials == point) begin
          run_sequence(special % SEQUENCES);
          ran = 1;
        end
      if (!ran) convert();
    end
    $fclose(file);

    watching = 1'b0;
    $display("logic_bench summary: points %0d conversions %0d checks %0d failures %0d reset_unknowns %0d samples %0d",
             point_count, conversions, checks, errors, unknown_bits, samples);
    $finish(0);
  end
endmodule
