// shared testbench body, included inside each tb module

  parameter real CLK_PERIOD = 10.0;
  parameter int  N          = 4;

  localparam real PTAT_PERIOD = 22.2;
  localparam real REF_PERIOD  = 48.8;
  localparam real NOMINAL     = (2.0 ** N) * REF_PERIOD / PTAT_PERIOD;
  localparam int  DONE_LIMIT  = 70000;
  localparam int  BENCH_LIMIT = 1000000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        start = 1'b0;
  logic        clk_ptat = 1'b0;
  logic        clk_ref = 1'b0;
  logic [13:0] code;
  logic        done;

  logic ptat_alive = 1'b1;
  logic ref_alive = 1'b1;
  real  ptat_phase = 3.1;
  real  ref_phase = 7.3;

  int errors = 0;
  int checks = 0;
  int window_edges = 0;
  int windows_opened = 0;
  int clk_cycles = 0;
  int start_cycle = 0;

  anotherm_ctrl #(.N(N)) dut (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start),
    .clk_ptat(clk_ptat), .clk_ref(clk_ref),
    .code(code), .done(done)
  );

  always #(CLK_PERIOD / 2.0) clk = ~clk;

  always @(posedge clk) begin
    clk_cycles = clk_cycles + 1;
    if (clk_cycles > BENCH_LIMIT) $fatal(1, "bench stopped at %0d clk cycles", BENCH_LIMIT);
  end

  // ring models stop while en is low or the ring is dead
  initial forever begin
    clk_ptat = 1'b0;
    wait (en && ptat_alive);
    #(ptat_phase);
    while (en && ptat_alive) begin
      clk_ptat = 1'b1;
      #(PTAT_PERIOD / 2.0);
      clk_ptat = 1'b0;
      #(PTAT_PERIOD / 2.0);
    end
  end

  initial forever begin
    clk_ref = 1'b0;
    wait (en && ref_alive);
    #(ref_phase);
    while (en && ref_alive) begin
      clk_ref = 1'b1;
      #(REF_PERIOD / 2.0);
      clk_ref = 1'b0;
      #(REF_PERIOD / 2.0);
    end
  end

  // reference count from the ptat edges inside the window
  always @(posedge dut.window) begin
    window_edges = 0;
    windows_opened = windows_opened + 1;
  end

  always @(posedge clk_ptat)
    if (dut.window === 1'b1) window_edges = window_edges + 1;

  task automatic fail(input string what);
    errors = errors + 1;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic power_up();
    rst_n = 1'b0;
    en = 1'b1;
    start = 1'b0;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
  endtask

  task automatic pulse_start(input int cycles);
    @(negedge clk);
    start = 1'b1;
    start_cycle = clk_cycles;
    repeat (cycles) @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_done(output int cycles);
    cycles = 0;
    while (done !== 1'b1 && cycles < DONE_LIMIT) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    if (done !== 1'b1) fail("no done within the cycle limit");
  endtask

  task automatic wait_window();
    int cycles = 0;
    while (dut.window !== 1'b1 && cycles < DONE_LIMIT) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    if (dut.window !== 1'b1) fail("window never opened");
  endtask

  task automatic wait_acknowledge();
    int cycles = 0;
    while (dut.acknowledge !== 1'b1 && cycles < DONE_LIMIT) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    if (dut.acknowledge !== 1'b1) fail("request never acknowledged");
  endtask

  task automatic check_live(input string label);
    checks = checks + 1;
    if (code === 14'd0 || $isunknown(code))
      fail($sformatf("%s: code %0d is not a live code", label, code));
    else if (code > window_edges + 1 || code + 1 < window_edges)
      fail($sformatf("%s: code %0d, window edges %0d", label, code, window_edges));
    else if (code > NOMINAL + 2.0 || code < NOMINAL - 2.0)
      fail($sformatf("%s: code %0d far from nominal %0.2f", label, code, NOMINAL));
  endtask

  task automatic check_aborted(input string label);
    checks = checks + 1;
    if (done !== 1'b1 || code !== 14'd0)
      fail($sformatf("%s: done %b code %0d, aborted result expected", label, done, code));
  endtask

  task automatic convert_and_check(input string label);
    int cycles;
    pulse_start(1);
    wait_done(cycles);
    @(negedge clk);
    check_live(label);
  endtask

  task automatic finish_bench(input string name);
    if (errors == 0) begin
      $display("%s: PASS (%0d checks)", name, checks);
      $finish(0);
    end else begin
      $fatal(1, "%s: FAIL (%0d of %0d checks)", name, errors, checks);
    end
  endtask
