`timescale 1ns/1ps

module tb_dead_ring;
  `include "ctrl_harness.svh"

  localparam int WATCHDOG_CYCLES = 2 ** 16;

  task automatic expect_watchdog(input string label);
    int cycles;
    wait_done(cycles);
    cycles = clk_cycles - start_cycle;
    @(negedge clk);
    $display("%s: done after %0d clk cycles, code %0d", label, cycles, code);
    check_aborted(label);
    checks = checks + 1;
    if (cycles < WATCHDOG_CYCLES - 4 || cycles > WATCHDOG_CYCLES + 4)
      fail($sformatf("%s: done after %0d cycles, watchdog is %0d", label, cycles, WATCHDOG_CYCLES));
  endtask

  initial begin
    power_up();
    convert_and_check("live rings");

    // a stopped ptat ring never releases its reset synchroniser, so no count
    // closed flag comes back and the watchdog ends the conversion with code 0,
    // the same code as a live count of zero edges
    ptat_alive = 1'b0;
    pulse_start(1);
    expect_watchdog("dead ptat ring");
    ptat_alive = 1'b1;
    ptat_phase = 5.9;
    repeat (10) @(negedge clk);
    convert_and_check("ptat ring back");

    ref_alive = 1'b0;
    pulse_start(1);
    expect_watchdog("dead reference ring");
    ref_alive = 1'b1;
    ref_phase = 11.7;
    repeat (10) @(negedge clk);
    convert_and_check("reference ring back");

    pulse_start(1);
    wait_window();
    repeat (6) @(posedge clk_ptat);
    ptat_alive = 1'b0;
    expect_watchdog("ptat ring dies in the window");
    ptat_alive = 1'b1;
    repeat (10) @(negedge clk);
    convert_and_check("ptat ring back after window");

    pulse_start(1);
    wait_window();
    repeat (6) @(posedge clk_ref);
    ref_alive = 1'b0;
    expect_watchdog("reference ring dies in the window");
    ref_alive = 1'b1;
    repeat (10) @(negedge clk);
    convert_and_check("reference ring back after window");

    finish_bench($sformatf("tb_dead_ring clk %0.0f MHz", 1000.0 / CLK_PERIOD));
  end
endmodule
