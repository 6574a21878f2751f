// Directed cases of licspine_ctrl against a behavioural ring, divider and detector
`timescale 1ps/1fs
module ctrl_tb;

  localparam int  TRIM_BITS = 6;
  localparam real TREF      = 3200.0;
  localparam int  PUMP_WAIT = 17;

  logic                 pclk = 1'b0, presetn = 1'b1;
  logic                 psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]           paddr = '0;
  logic [31:0]          pwdata = '0;
  logic                 ref_clk = 1'b0, div_clk = 1'b0;
  logic                 early, wide, bound = 1'b0;

  wire [31:0]           prdata;
  wire                  pready, pslverr, en, rst, injen, track, preset, lock, lol, lor;
  wire [3:0]            band;
  wire [TRIM_BITS-1:0]  trim;
  wire [2:0]            nsel;

  licspine_ctrl #(.TRIM_BITS(TRIM_BITS), .PUMP_WAIT(PUMP_WAIT)) dut (.*);

  // stimulus knobs
  real scale       = 1.0;   // ring speed against the typical ladder
  bit  ref_on      = 1'b1;
  bit  div_on      = 1'b1;
  int  trim_target = 3;
  bit  wide_force  = 1'b0;
  real trim_lag    = 1.0;   // share of the code's step that the loop follows a cycle
  real trim_seen   = 0.0;

  int  failures = 0;
  int  ref_cycles = 0;
  bit  searched = 1'b0;
  real release_time = 0.0, track_time = 0.0;

  always #5000 pclk = ~pclk;

  // reference buffer, held low while en is low
  initial forever begin
    if (ref_on && en) begin
      #(TREF / 2) ref_clk = ~ref_clk;
    end else begin
      ref_clk = 1'b0;
      @(ref_on or en);
    end
  end

  always @(posedge ref_clk) ref_cycles++;

  // ring and divider, band 15 fastest, div held while rst is high
  function automatic real ring_hz(input logic [3:0] code);
    return scale * 2.97e9 * (1.0653 ** code);
  endfunction

  initial forever begin
    if (en && !rst && div_on) begin
      #(0.5e12 * (nsel + 12) / ring_hz(band)) div_clk = ~div_clk;
    end else begin
      div_clk = 1'b0;
      @(en or rst or div_on);
    end
  end

  // detector: early below the trim target, wide on request; with trim_lag below 1 the
  // settled error follows the code as a first-order loop would
  always @(posedge ref_clk) trim_seen <= trim_seen + trim_lag * ($itor($signed(trim)) - trim_seen);
  assign early = trim_lag < 1.0 ? trim_seen < trim_target - 0.5 : $signed(trim) < trim_target;
  assign wide  = wide_force;

  always @(dut.seq.state_code) if (dut.seq.state_code == 4'd2) searched = 1'b1;
  always @(negedge rst) release_time = $realtime;
  always @(posedge track) track_time = $realtime;

  task automatic verify(input string name, input bit ok);
    if (ok)
      $display("check %s: ok", name);
    else begin
      $display("check %s: FAIL", name);
      failures++;
    end
  endtask

  // APB
  task automatic apb_write(input logic [4:0] address, input logic [31:0] data);
    @(negedge pclk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge pclk);
    penable = 1'b1;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [4:0] address, output logic [31:0] data, output logic error);
    @(negedge pclk);
    psel = 1'b1; pwrite = 1'b0; paddr = address;
    @(negedge pclk);
    penable = 1'b1;
    #1;
    data = prdata;
    error = pslverr;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0;
  endtask


  task automatic status(output logic [31:0] data);
    logic error;
    apb_read(5'h10, data, error);
  endtask

  task automatic reset_all();
    scale = 1.0; ref_on = 1'b1; div_on = 1'b1; trim_target = 3; wide_force = 1'b0; bound = 1'b0;
    trim_lag = 1.0; trim_seen = 0.0;
    #1 presetn = 1'b0;
    repeat (3) @(negedge pclk);
    presetn = 1'b1;
    repeat (2) @(negedge pclk);
  endtask

  // bounded waits, counted in pclk cycles
  task automatic wait_lock(input int limit, output bit ok);
    ok = 1'b0;
    for (int i = 0; i < limit && !ok; i++) begin
      @(posedge pclk);
      ok = lock;
    end
  endtask

  task automatic wait_state(input logic [3:0] code, input int limit, output bit ok);
    ok = 1'b0;
    for (int i = 0; i < limit && !ok; i++) begin
      @(posedge pclk);
      ok = dut.seq.state_code == code;
    end
  endtask

  function automatic int nearest_band(input int ratio);
    int best = 0;
    real target = 1.0e12 / TREF, best_error = 1.0e30, error;
    for (int code = 0; code < 16; code++) begin
      error = ring_hz(4'(code)) / ratio - target;
      if (error < 0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = code;
      end
    end
    return best;
  endfunction

  logic [31:0] data;
  logic        error;
  bit          ok;
  int          start, relock_cycles;
  real         wake_time;

  initial begin
    // registers after reset
    reset_all();
    apb_read(5'h00, data, error); verify("CTRL reset value 0x08", data == 32'h08 && !error);
    apb_read(5'h04, data, error); verify("RATIO reset value 16", data == 32'd16);
    apb_read(5'h08, data, error); verify("BAND reset value 8", data == 32'd8);
    apb_read(5'h0C, data, error); verify("TRIM reset value 0", data == 32'd0);
    apb_read(5'h10, data, error); verify("STATUS reset value 0", data == 32'd0);
    apb_read(5'h14, data, error); verify("pslverr on 0x14", error);
    apb_read(5'h02, data, error); verify("pslverr on 0x02", error);
    verify("pready high", pready);
    verify("en low until enabled", !en);

    apb_write(5'h04, 32'd11);
    apb_read(5'h04, data, error); verify("RATIO 11 refused, 16 kept", data == 32'd16);
    status(data);                  verify("ratio_err after 11", data[4]);
    apb_write(5'h04, 32'd17);
    apb_read(5'h04, data, error); verify("RATIO 17 refused", data == 32'd16);
    apb_write(5'h04, 32'd16);
    status(data);                  verify("ratio_err cleared by a valid write", !data[4]);

    // cold start at N = 16
    apb_write(5'h00, 32'h09);
    verify("en follows CTRL enable", en);
    wait_state(4'd2, 40, ok);
    verify("search reached", ok);
    verify("search runs with injen, track and rst low", !injen && !track && !rst && preset);
    @(posedge ref_clk);
    start = ref_cycles;
    wait_lock(400, ok);
    verify("cold lock at N = 16", ok);
    verify("band 8 picked at N = 16", band == 4'(nearest_band(16)));
    $display("band = %0d, trim = %0d, ref cycles from search to lock = %0d",
             band, $signed(trim), ref_cycles - start);
    repeat (6) @(negedge pclk);
    verify("track half a period after the release",
           track_time - release_time > 1500.0 && track_time - release_time < 1700.0);
    verify("trim settled next to its target", $signed(trim) == 2 || $signed(trim) == 3);
    status(data);
    verify("STATUS lock and state LOCKED", data[0] && data[11:8] == 4'd7);
    apb_read(5'h08, data, error); verify("BAND reads the searched band", data == band);
    apb_read(5'h0C, data, error);
    verify("TRIM reads the live code", $signed(data) - $signed(trim) <= 1 && $signed(trim) - $signed(data) <= 1);

    // loss of lock
    @(negedge ref_clk) wide_force = 1'b1;
    repeat (6) @(negedge ref_clk);
    verify("lock cleared by wide", !lock);
    repeat (4) @(negedge pclk);
    verify("lol pin set", lol);
    status(data); verify("STATUS lol set", data[1]);
    wide_force = 1'b0;
    apb_write(5'h10, 32'h2);
    status(data); verify("lol cleared by writing 1", !data[1] && !lol);
    wait_lock(100, ok);
    verify("lock again after wide clears", ok);

    // lost reference from the detector's bound flag
    searched = 1'b0;
    @(posedge ref_clk);
    ref_on = 1'b0;
    @(negedge div_clk) bound = 1'b1;
    @(negedge div_clk);
    @(posedge div_clk) #1;
    verify("track, injen and lock drop on bound", !track && !injen && !lock);
    @(negedge div_clk) bound = 1'b0;
    repeat (4) @(negedge pclk);
    verify("lor set on bound", lor);
    repeat (6) @(negedge pclk);
    start = ref_cycles;
    ref_on = 1'b1;
    wait_lock(200, ok);
    verify("relock after the reference returns", ok && !searched);
    verify("track waits for the pump", track_time > 0 && ref_cycles - start >= PUMP_WAIT);
    $display("ref cycles from the return to lock = %0d", ref_cycles - start);
    apb_write(5'h10, 32'h4);
    verify("lor cleared by writing 1", !lor);

    // standby and wake from kept codes
    apb_write(5'h00, 32'h0B);
    verify("en low in standby", !en);
    verify("lock low in standby", !lock);
    status(data); verify("STATUS state STANDBY", data[11:8] == 4'd12);
    #1us;
    verify("band and trim kept in standby", band == 4'(nearest_band(16)) && ($signed(trim) == 2 || $signed(trim) == 3));
    searched = 1'b0;
    apb_write(5'h00, 32'h09);
    wake_time = $realtime;
    wait_lock(200, ok);
    relock_cycles = int'(($realtime - wake_time) / TREF);
    verify("relock from kept codes", ok && !searched);
    $display("relock_cycles = %0d", relock_cycles);
    verify("relock within 40 reference cycles", relock_cycles <= 40);
    verify("no lor from standby", !lor);

    // ratio change in standby reruns the search on waking
    apb_write(5'h00, 32'h0B);
    apb_write(5'h04, 32'd15);
    repeat (20) @(negedge pclk);
    verify("nsel held in standby", nsel == 3'd4);
    searched = 1'b0;
    apb_write(5'h00, 32'h09);
    wait_state(4'd2, 40, ok);
    verify("search on waking after a ratio change", ok && nsel == 3'd3);
    wait_lock(600, ok);
    verify("lock at N = 15", ok && band == 4'(nearest_band(15)));

    // ratio change while running reruns the search
    searched = 1'b0;
    apb_write(5'h04, 32'd12);
    wait_state(4'd2, 40, ok);
    wait_lock(600, ok);
    verify("lock at N = 12 after the ratio change", ok && searched);
    verify("nsel = N - 12", nsel == 3'd0);
    verify("band 4 picked at N = 12 by the last count", band == 4'(nearest_band(12)) && band == 4'd4);

    // a ring too fast must move the band down
    scale = 1.5;
    searched = 1'b0;
    apb_write(5'h04, 32'd16);
    wait_state(4'd2, 40, ok);
    wait_lock(600, ok);
    verify("lock with a fast ring", ok && searched);
    verify("fast ring ends on a low band", band == 4'(nearest_band(16)) && band < 4'd8);
    $display("fast ring band = %0d", band);

    // recal with a ring too slow for every band
    scale = 0.5;
    apb_write(5'h00, 32'h0D);
    wait_state(4'd2, 40, ok);
    wait_state(4'd8, 600, ok);
    repeat (6) @(negedge pclk);
    status(data);
    verify("cal_fail at band 15 with a slow ring", ok && data[3] && band == 4'd15);
    verify("no lock and no injection after cal_fail", !lock && !injen && !track && !rst);

    // a ring too fast for every band
    scale = 3.0;
    apb_write(5'h00, 32'h0D);
    wait_state(4'd2, 40, ok);
    wait_state(4'd8, 600, ok);
    repeat (6) @(negedge pclk);
    status(data);
    verify("cal_fail at band 0 with a fast ring", ok && data[3] && band == 4'd0);

    // div stops during a search
    scale = 1.0;
    apb_write(5'h00, 32'h0D);
    wait_state(4'd2, 40, ok);
    repeat (6) @(negedge pclk);
    status(data); verify("cal_fail cleared by a new search", ok && !data[3]);
    repeat (30) @(negedge pclk);
    div_on = 1'b0;
    wait_state(4'd8, 200, ok);
    repeat (6) @(negedge pclk);
    status(data);
    verify("cal_fail when div stops in a search", ok && data[3]);
    div_on = 1'b1;

    // no reference at enable
    reset_all();
    ref_on = 1'b0;
    apb_write(5'h00, 32'h09);
    verify("en without a reference", en);
    repeat (80) @(negedge pclk);
    verify("lor from the pclk timeout", lor);
    verify("rst and injen low, ring free", !rst && !injen && !track);
    status(data); verify("STATUS state NOREF", data[11:8] == 4'd13);
    ref_on = 1'b1;
    wait_lock(600, ok);
    verify("lock once the reference appears", ok);

    // trim held at its ends still settles
    reset_all();
    trim_target = 72;
    apb_write(5'h00, 32'h09);
    wait_lock(1500, ok);
    verify("lock with the trim stopped at 31", ok && $signed(trim) == 31);
    reset_all();
    trim_target = -72;
    apb_write(5'h00, 32'h09);
    wait_lock(1500, ok);
    verify("lock with the trim stopped at -32", ok && $signed(trim) == -32);

    // A loop that follows a trim step slowly swings the code over four values
    // (up, up, up, down, down, down) and never turns twice in a row.
    reset_all();
    trim_lag = 0.02;
    apb_write(5'h00, 32'h09);
    wait_lock(1500, ok);
    verify("lock with the trim swinging about a lagging loop", ok);
    verify("lagging trim settled next to its target", $signed(trim) >= 1 && $signed(trim) <= 4);

    // manual trim
    reset_all();
    apb_write(5'h0C, 32'hFFFF_FFFD);
    apb_write(5'h00, 32'h01);
    wait_lock(600, ok);
    verify("lock with auto_trim off", ok);
    verify("trim holds the TRIM register's code", $signed(trim) == -3);

    // manual band
    reset_all();
    apb_write(5'h08, 32'd5);
    searched = 1'b0;
    apb_write(5'h00, 32'h19);
    wait_lock(600, ok);
    verify("manual band without a search", ok && !searched && band == 4'd5);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #400us;
    $fatal(1, "directed bench did not finish");
  end

endmodule
