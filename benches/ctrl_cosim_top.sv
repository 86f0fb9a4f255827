`timescale 1ns/10ps

// 10 ps precision, as the rtl: ngspice can step back a few ps behind a time already handed
// to Icarus, which the shim reports as a time reversal when that exceeds one tick

// d_cosim takes inputs, then outputs, in port order, with vector bits msb first
module ctrl_cosim_top (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        start,
  input  logic        clk_ptat,
  input  logic        clk_ref,
  output logic        done,
  output logic        window,
  output logic [13:0] code
);

  anotherm_ctrl #(.N(4)) ctrl (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start),
    .clk_ptat(clk_ptat), .clk_ref(clk_ref),
    .code(code), .done(done)
  );

  assign window = ctrl.window;

endmodule
