`timescale 1ns/1ps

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
