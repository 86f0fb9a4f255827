`timescale 1ns/1ps

module tb_reset;
  `include "ctrl_harness.svh"

  logic watching = 1'b0;
  int   unknown_bits = 0;
  int   samples = 0;
  int   opened_before;

  always @(code or done or posedge clk or negedge clk)
    if (watching) begin
      samples = samples + 1;
      for (int bit_index = 0; bit_index < 14; bit_index++)
        if ($isunknown(code[bit_index])) unknown_bits = unknown_bits + 1;
      if ($isunknown(done)) unknown_bits = unknown_bits + 1;
    end

  task automatic expect_cleared(input string label);
    checks = checks + 1;
    if (done !== 1'b0 || code !== 14'd0)
      fail($sformatf("%s: done %b code %0d in reset", label, done, code));
  endtask

  initial begin
    // every input driven before the first reset
    rst_n = 1'b1;
    en = 1'b1;
    start = 1'b0;
    #23.4 rst_n = 1'b0;
    #0.001 watching = 1'b1;
    expect_cleared("first reset");
    #200.0;
    expect_cleared("first reset held");
    #3.3 rst_n = 1'b1;
    repeat (10) @(negedge clk);
    convert_and_check("after first reset");

    // reset in the window
    pulse_start(1);
    wait_window();
    repeat (4) @(posedge clk_ref);
    #2.7 rst_n = 1'b0;
    #0.001 expect_cleared("reset in window");
    #300.0 rst_n = 1'b1;
    repeat (10) @(negedge clk);
    checks = checks + 1;
    if (done !== 1'b0) fail("done set by a conversion cut by reset");
    convert_and_check("after reset in window");

    // reset with en low and both rings stopped, start held across release
    en = 1'b0;
    ptat_alive = 1'b0;
    ref_alive = 1'b0;
    #50.0 rst_n = 1'b0;
    start = 1'b1;
    #0.001 expect_cleared("reset with rings stopped");
    #400.0 rst_n = 1'b1;
    #100.0 en = 1'b1;
    ptat_alive = 1'b1;
    ref_alive = 1'b1;
    opened_before = windows_opened;
    repeat (2000) @(negedge clk);
    checks = checks + 1;
    if (windows_opened != opened_before || done !== 1'b0)
      fail("start held over reset release began a conversion");
    start = 1'b0;
    repeat (5) @(negedge clk);
    convert_and_check("after reset with rings stopped");

    watching = 1'b0;
    $display("reset_unknowns = %0d (%0d samples)", unknown_bits, samples);
    checks = checks + 1;
    if (unknown_bits > 0) fail("unknown bits on code or done after reset");
    finish_bench("tb_reset");
  end
endmodule
