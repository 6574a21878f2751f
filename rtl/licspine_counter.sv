// div_clk domain: band-search count and loss of reference
// The search count is made here, because a counter on ref_clk would only see the beat
// between div and ref near the target. The sequencer opens and closes the window with
// a level that is synchronised here, and the count is handed back with a toggle. The
// detector's bound flag is taken while the synchronised track is high, and the lost
// flag it sets stays until track has dropped.
module licspine_counter #(
  parameter int COUNT_BITS = 8
) (
  input  logic                  div_clk,
  input  logic                  rst_n,

  input  logic                  window,
  input  logic                  track,
  input  logic                  bound,

  output logic [COUNT_BITS-1:0] count,
  output logic                  done,
  output logic                  lost,
  output logic                  lost_event,
  output logic                  heartbeat
);

  logic window_sync, window_last, armed;
  logic [4:0] beat;

  licspine_sync window_cdc (.clk(div_clk), .rst_n, .d(window), .q(window_sync));
  licspine_sync track_cdc  (.clk(div_clk), .rst_n, .d(track),  .q(armed));

  // count window
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      window_last <= 1'b0;
      count       <= '0;
      done        <= 1'b0;
    end else begin
      window_last <= window_sync;
      if (window_sync && !window_last)
        count <= COUNT_BITS'(1);
      else if (window_sync && count != '1)
        count <= count + 1'b1;
      if (window_last && !window_sync)
        done <= ~done;
    end

  // loss of reference
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      lost       <= 1'b0;
      lost_event <= 1'b0;
    end else begin
      lost <= armed && (lost || bound);
      if (armed && bound && !lost)
        lost_event <= ~lost_event;
    end

  // activity for the pclk watchdog
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n)
      beat <= '0;
    else
      beat <= beat + 1'b1;

  assign heartbeat = beat[4];

endmodule
