// Synchroniser for a slowly changing code
// Every bit goes through two flops, and the code is passed on only after two equal
// samples, so a sample taken while the source changed never reaches the output. The
// source must hold each value for at least three destination cycles.
module licspine_bus_sync #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stage, sampled, previous;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage    <= RESET;
      sampled  <= RESET;
      previous <= RESET;
      q        <= RESET;
    end else begin
      stage    <= d;
      sampled  <= stage;
      previous <= sampled;
      if (sampled == previous)
        q <= previous;
    end

endmodule
