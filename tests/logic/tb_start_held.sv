`timescale 1ns/1ps

module tb_start_held;
  `include "ctrl_harness.svh"

  int opened_before;
  int cycles;
  int done_low;

  initial begin
    power_up();

    // start held high over one conversion and four more conversion times
    opened_before = windows_opened;
    @(negedge clk);
    start = 1'b1;
    wait_done(cycles);
    @(negedge clk);
    check_live("held start");
    done_low = 0;
    repeat (1600) begin
      @(negedge clk);
      if (done !== 1'b1) done_low = done_low + 1;
    end
    checks = checks + 1;
    if (done_low != 0) fail($sformatf("done low for %0d cycles while start held", done_low));
    checks = checks + 1;
    if (windows_opened - opened_before != 1)
      fail($sformatf("%0d windows opened with start held", windows_opened - opened_before));
    check_live("held start, result kept");

    // done and code stay until the next rising edge
    start = 1'b0;
    repeat (200) begin
      @(negedge clk);
      if (done !== 1'b1) done_low = done_low + 1;
    end
    checks = checks + 1;
    if (done_low != 0) fail($sformatf("done low for %0d cycles after start fell", done_low));

    opened_before = windows_opened;
    start = 1'b1;
    @(negedge clk);
    checks = checks + 1;
    if (done !== 1'b0) fail("done still high after a new rising edge of start");
    wait_done(cycles);
    @(negedge clk);
    start = 1'b0;
    check_live("second rising edge");
    checks = checks + 1;
    if (windows_opened - opened_before != 1)
      fail($sformatf("%0d windows opened for the second rising edge", windows_opened - opened_before));

    // rising edges of start during a conversion are ignored
    opened_before = windows_opened;
    pulse_start(1);
    wait_acknowledge();
    pulse_start(3);
    wait_window();
    repeat (3) @(posedge clk_ref);
    pulse_start(1);
    wait_done(cycles);
    @(negedge clk);
    check_live("starts during conversion");
    repeat (1000) @(negedge clk);
    checks = checks + 1;
    if (windows_opened - opened_before != 1 || done !== 1'b1)
      fail($sformatf("%0d windows opened, done %b, after starts during conversion",
                     windows_opened - opened_before, done));

    // back to back, each start on the first clk edge after done
    repeat (50) @(negedge clk);
    opened_before = windows_opened;
    @(negedge clk);
    start = 1'b1;
    for (int run = 0; run < 5; run++) begin
      @(negedge clk);
      start = 1'b0;
      cycles = 0;
      while (done !== 1'b1 && cycles < DONE_LIMIT) begin
        @(negedge clk);
        cycles = cycles + 1;
      end
      check_live($sformatf("back to back %0d", run));
      start = 1'b1;
    end
    @(negedge clk);
    start = 1'b0;
    wait_done(cycles);
    @(negedge clk);
    check_live("back to back last");
    checks = checks + 1;
    if (windows_opened - opened_before != 6)
      fail($sformatf("%0d windows opened for 6 back to back starts", windows_opened - opened_before));

    finish_bench("tb_start_held");
  end
endmodule
