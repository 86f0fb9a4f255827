`timescale 1ns/1ps

module tb_saturation;
  `include "ctrl_harness.svh"

  int cycles;

  initial begin
    power_up();
    pulse_start(1);
    wait_done(cycles);
    @(negedge clk);
    $display("window edges %0d, code %0d", window_edges, code);
    checks = checks + 1;
    if (window_edges <= 16383) fail($sformatf("N = %0d gives only %0d edges, no overflow", N, window_edges));
    checks = checks + 1;
    if (code !== 14'h3fff) fail($sformatf("code %0d, saturation at 16383 expected", code));
    finish_bench("tb_saturation");
  end
endmodule
