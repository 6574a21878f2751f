// Two-flop synchroniser
module licspine_sync #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage <= RESET;
      q     <= RESET;
    end else begin
      stage <= d;
      q     <= stage;
    end

endmodule
