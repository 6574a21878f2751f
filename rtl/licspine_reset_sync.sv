// Reset synchroniser, asynchronous assert and synchronous release
module licspine_reset_sync (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);

  logic stage;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      stage <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      stage <= 1'b1;
      rst_n <= stage;
    end

endmodule
