// shared body of the tests/logic cases, with rings of fixed period

  parameter real CLK_PERIOD = 10.0;
  parameter int  N          = 4;

  `include "ctrl_core.svh"

  localparam real PTAT_PERIOD = 22.2;
  localparam real REF_PERIOD  = 48.8;
  localparam real NOMINAL     = (2.0 ** N) * REF_PERIOD / PTAT_PERIOD;

  real ptat_phase = 3.1;
  real ref_phase = 7.3;
  int  window_edges = 0;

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
  always @(posedge dut.window) window_edges = 0;

  always @(posedge clk_ptat)
    if (dut.window === 1'b1) window_edges = window_edges + 1;

  task automatic check_live(input string label);
    checks = checks + 1;
    if (code === 14'd0 || $isunknown(code))
      fail($sformatf("%s: code %0d is not a live code", label, code));
    else if (code > window_edges + 1 || code + 1 < window_edges)
      fail($sformatf("%s: code %0d, window edges %0d", label, code, window_edges));
    else if (code > NOMINAL + 2.0 || code < NOMINAL - 2.0)
      fail($sformatf("%s: code %0d far from nominal %0.2f", label, code, NOMINAL));
  endtask

  task automatic convert_and_check(input string label);
    int cycles;
    pulse_start(1);
    wait_done(cycles);
    @(negedge clk);
    check_live(label);
  endtask
