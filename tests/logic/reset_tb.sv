// Reset check of licspine_ctrl: every output known after presetn
`timescale 1ps/1ps
module reset_tb;

  localparam int TRIM_BITS = 6;

  logic                 pclk = 1'b0, presetn = 1'b1;
  logic                 psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]           paddr = '0;
  logic [31:0]          pwdata = '0;
  logic                 ref_clk = 1'b0, div_clk = 1'b0;
  logic                 early = 1'b0, wide = 1'b0, bound = 1'b0;
  logic                 ref_on = 1'b0, div_on = 1'b0;

  wire [31:0]           prdata;
  wire                  pready, pslverr, en, rst, injen, track, preset, lock, lol, lor;
  wire [3:0]            band;
  wire [TRIM_BITS-1:0]  trim;
  wire [2:0]            nsel;

  int unknowns = 0;
  int flagged[14];

  licspine_ctrl #(.TRIM_BITS(TRIM_BITS)) dut (.*);

  always #5000 pclk = ~pclk;
  always #1600 if (ref_on) ref_clk = ~ref_clk;
  always #1550 if (div_on) div_clk = ~div_clk;

  // unknown bits of one output, the worst check point of each output is counted
  task automatic check(input int index, input string name, input logic [63:0] value, input int width);
    int bad = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        bad++;
    if (bad > flagged[index]) begin
      $display("unknown: %s has %0d unknown bits (%b)", name, bad, value);
      unknowns += bad - flagged[index];
      flagged[index] = bad;
    end
  endtask

  task automatic check_all(input string when);
    $display("check %s", when);
    check(0, "prdata", 64'(prdata), 32);
    check(1, "pready", 64'(pready), 1);
    check(2, "pslverr", 64'(pslverr), 1);
    check(3, "en", 64'(en), 1);
    check(4, "band", 64'(band), 4);
    check(5, "trim", 64'(trim), TRIM_BITS);
    check(6, "nsel", 64'(nsel), 3);
    check(7, "rst", 64'(rst), 1);
    check(8, "injen", 64'(injen), 1);
    check(9, "track", 64'(track), 1);
    check(10, "preset", 64'(preset), 1);
    check(11, "lock", 64'(lock), 1);
    check(12, "lol", 64'(lol), 1);
    check(13, "lor", 64'(lor), 1);
  endtask

  task automatic read_all(input string when);
    for (int address = 0; address <= 16; address += 4) begin
      @(negedge pclk);
      psel = 1'b1; pwrite = 1'b0; paddr = 5'(address);
      @(negedge pclk);
      penable = 1'b1;
      #1;
      check_all($sformatf("%s, read of 0x%02x", when, address));
      @(negedge pclk);
      psel = 1'b0; penable = 1'b0;
    end
  endtask

  initial begin
    // presetn falls with pclk alone
    #1 presetn = 1'b0;
    repeat (4) @(negedge pclk);
    check_all("in reset, pclk only");

    presetn = 1'b1;
    repeat (4) @(negedge pclk);
    check_all("after reset, pclk only");
    read_all("pclk only");

    // ref_clk and div_clk start
    ref_on = 1'b1;
    div_on = 1'b1;
    repeat (20) @(negedge pclk);
    check_all("after reset, all clocks");
    read_all("all clocks");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #10us;
    $fatal(1, "reset bench did not finish");
  end

endmodule
