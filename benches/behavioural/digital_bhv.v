// Behavioural divider, select-pulse generator and tri-state detector, one Icarus instance
`timescale 1fs/1fs
module digital_bhv(input clk, input fb, input rst, input injen, input ref_clk,
                   output reg sel, output reg div, output reg up, output reg dn);
  parameter integer N = 16;
  parameter integer D_FS = 40000;
  parameter integer RESET_FS = 15000;

  integer count;
  reg window, window_late, released, rst_pd;

  initial begin
    count = 0; window = 0; window_late = 0; released = 0;
    sel = 1; div = 0; up = 0; dn = 0; rst_pd = 0;
  end

  // divider: rst is taken on clk's falling edge, so the release is clean
  always @(negedge clk) begin
    if (rst) begin
      released <= 0;
      window <= #(D_FS) 0;
    end else begin
      released <= 1;
      window <= #(D_FS) (injen && count == N - 1);
    end
  end

  always @(posedge clk) begin
    if (released && !rst) begin
      count <= (count == N - 1) ? 0 : count + 1;
      div <= (count < N / 2);
    end else begin
      count <= 0;
    end
    window_late <= #(D_FS) window;
  end

  always @(*) sel = rst | (window & ~window_late);

  // detector on the gated feedback edge
  wire fb_gated = fb & sel & ~rst;
  always @(posedge ref_clk or posedge rst_pd) if (rst_pd) up <= 0; else if (!rst) up <= 1;
  always @(posedge fb_gated or posedge rst_pd) if (rst_pd) dn <= 0; else dn <= 1;
  always @(*) rst_pd <= #(RESET_FS) (up & dn);
endmodule
