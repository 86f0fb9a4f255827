// shared testbench body, included inside each tb module after its CLK_PERIOD and N

  localparam int DONE_LIMIT = 70000;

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

  int errors = 0;
  int checks = 0;
  int windows_opened = 0;
  int clk_cycles = 0;
  int start_cycle = 0;
  int bench_limit = 1000000;

  anotherm_ctrl #(.N(N)) dut (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start),
    .clk_ptat(clk_ptat), .clk_ref(clk_ref),
    .code(code), .done(done)
  );

  always #(CLK_PERIOD / 2.0) clk = ~clk;

  always @(posedge clk) begin
    clk_cycles = clk_cycles + 1;
    if (clk_cycles > bench_limit) $fatal(1, "bench stopped at %0d clk cycles", bench_limit);
  end

  always @(posedge dut.window) windows_opened = windows_opened + 1;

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

  task automatic check_aborted(input string label);
    checks = checks + 1;
    if (done !== 1'b1 || code !== 14'd0)
      fail($sformatf("%s: done %b code %0d, aborted result expected", label, done, code));
  endtask

  task automatic finish_bench(input string name);
    if (errors == 0) begin
      $display("%s: PASS (%0d checks)", name, checks);
      $finish(0);
    end else begin
      $fatal(1, "%s: FAIL (%0d of %0d checks)", name, errors, checks);
    end
  endtask
