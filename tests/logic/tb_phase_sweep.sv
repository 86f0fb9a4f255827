`timescale 1ns/1ps

module tb_phase_sweep;
  `include "ctrl_harness.svh"

  initial begin
    power_up();

    // start offsets step through more than one reference period
    for (int run = 0; run < 50; run++) begin
      #(run * 1.37);
      convert_and_check($sformatf("start %0d", run));
      repeat (3 + run % 7) @(negedge clk);
    end

    if (windows_opened != 50)
      fail($sformatf("%0d windows opened for 50 starts", windows_opened));
    finish_bench("tb_phase_sweep");
  end
endmodule
