`timescale 1ns/1ps

module tb_en_drop;
  `include "ctrl_harness.svh"

  task automatic drop_in_window(input string label, input real low_time);
    pulse_start(1);
    wait_window();
    repeat (5) @(posedge clk_ref);
    #1.9;
    fork
      begin
        en = 1'b0;
        #(low_time);
        if (low_time > 100.0) check_aborted($sformatf("%s, end of en low", label));
        en = 1'b1;
      end
      begin
        repeat (4) @(posedge clk);
        #0.1 check_aborted($sformatf("%s, after en fell", label));
      end
    join
    repeat (20) @(negedge clk);
    check_aborted($sformatf("%s, en back", label));
    convert_and_check($sformatf("%s, next start", label));
  endtask

  initial begin
    power_up();
    convert_and_check("before drops");

    drop_in_window("short drop", 300.0);
    drop_in_window("long drop", 20000.0);

    // a drop shorter than one clk cycle must still abort
    drop_in_window("glitch", 1.5);

    // drop in the guard time
    pulse_start(1);
    wait_acknowledge();
    repeat (10) @(posedge clk_ref);
    en = 1'b0;
    repeat (4) @(posedge clk);
    #0.1 check_aborted("guard drop");
    #500.0 en = 1'b1;
    repeat (20) @(negedge clk);
    convert_and_check("after guard drop");

    // en low while idle clears the old result
    en = 1'b0;
    repeat (4) @(negedge clk);
    checks = checks + 1;
    if (done !== 1'b0 || code !== 14'd0)
      fail($sformatf("idle drop: done %b code %0d, cleared result expected", done, code));
    en = 1'b1;
    repeat (20) @(negedge clk);
    convert_and_check("after idle drop");

    finish_bench("tb_en_drop");
  end
endmodule
