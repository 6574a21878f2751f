// licspine control logic, top level
module licspine_ctrl #(
  parameter int TRIM_BITS = 5
) (
  input  logic                 pclk,
  input  logic                 presetn,
  input  logic                 psel,
  input  logic                 penable,
  input  logic                 pwrite,
  input  logic [4:0]           paddr,
  input  logic [31:0]          pwdata,
  output logic [31:0]          prdata,
  output logic                 pready,
  output logic                 pslverr,

  input  logic                 ref_clk,
  input  logic                 div_clk,
  input  logic                 early,
  input  logic                 wide,
  input  logic                 bound,

  output logic                 en,
  output logic [3:0]           band,
  output logic [TRIM_BITS-1:0] trim,
  output logic [2:0]           nsel,
  output logic                 rst,
  output logic                 injen,
  output logic                 track,
  output logic                 preset,
  output logic                 lock,
  output logic                 lol,
  output logic                 lor
);

  assign prdata  = '0;
  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign en      = 1'b0;
  assign band    = 4'd8;
  assign trim    = '0;
  assign nsel    = 3'd4;
  assign rst     = 1'b1;
  assign injen   = 1'b0;
  assign track   = 1'b0;
  assign preset  = 1'b0;
  assign lock    = 1'b0;
  assign lol     = 1'b0;
  assign lor     = 1'b0;

endmodule
