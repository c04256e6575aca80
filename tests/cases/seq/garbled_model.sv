module vasgate (
  input  real  vdda,
  input  logic clk
  output real  vout
endmodule
