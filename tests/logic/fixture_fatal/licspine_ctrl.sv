// Fixture whose simulation stops with $fatal, for the cosim crash test
module licspine_ctrl (
  input  logic pclk, presetn, psel, penable, pwrite, ref_clk, div_clk, early, wide, bound,
  input  logic [4:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic pready, pslverr, en, rst, injen, track, preset, lock, lol, lor,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic [2:0] nsel
);
  initial #200 $fatal(1, "fixture stop");
endmodule
