// APB registers and pclk watchdogs
// The register block drives en directly, so the bias and a free-running ring start
// without a reference. Two watchdogs count pclk cycles between heartbeats of ref_clk
// and div_clk. A silent ref_clk while enabled sets lor and holds the ref_clk logic in
// reset, which releases rst, and a silent div_clk during a search is passed to the
// sequencer, which ends the search with cal_fail.
module licspine_regs #(
  parameter int TRIM_BITS   = 6,
  parameter int REF_TIMEOUT = 64,
  parameter int DIV_TIMEOUT = 64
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

  // from the ref_clk and div_clk domains, not yet synchronised
  input  logic [3:0]           state_code,
  input  logic [3:0]           band,
  input  logic [TRIM_BITS-1:0] trim,
  input  logic                 searching,
  input  logic                 cal_fail,
  input  logic                 lock,
  input  logic                 lol_event,
  input  logic                 lost_event,
  input  logic                 ref_heartbeat,
  input  logic                 div_heartbeat,

  output logic                 en,
  output logic                 ref_run,
  output logic                 div_dead,
  output logic                 lol,
  output logic                 lor,

  // configuration for the ref_clk domain
  output logic                 auto_trim,
  output logic                 manual_band,
  output logic                 search_request,
  output logic [3:0]           manual_code,
  output logic [TRIM_BITS-1:0] trim_code,
  output logic [2:0]           ratio_select,
  output logic                 keep_vctrl
);

  localparam logic [4:0] CTRL   = 5'h00;
  localparam logic [4:0] RATIO  = 5'h04;
  localparam logic [4:0] BAND   = 5'h08;
  localparam logic [4:0] TRIM   = 5'h0C;
  localparam logic [4:0] STATUS = 5'h10;

  localparam logic [3:0] STATE_STANDBY = 4'd12;
  localparam logic [3:0] STATE_NOREF   = 4'd13;

  localparam int STATUS_BITS = 4 + 4 + TRIM_BITS + 2;
  localparam int REF_BITS    = $clog2(REF_TIMEOUT + 1);
  localparam int DIV_BITS    = $clog2(DIV_TIMEOUT + 1);

  logic                 enable, standby, ref_dead;
  logic [4:0]           ratio;
  logic                 ratio_err;
  logic                 write, access, known;
  logic                 enable_next, standby_next, en_next, ref_dead_next;

  logic [3:0]           state_sync, band_sync;
  logic [TRIM_BITS-1:0] trim_sync;
  logic                 searching_sync, searching_last, cal_fail_sync;
  logic                 lock_sync, lol_event_sync, lol_event_last;
  logic                 lost_event_sync, lost_event_last;
  logic                 ref_beat_sync, ref_beat_last, div_beat_sync, div_beat_last;
  logic [REF_BITS-1:0]  ref_idle;
  logic [DIV_BITS-1:0]  div_idle;
  logic [3:0]           state_read;

  // synchronisers
  licspine_bus_sync #(.WIDTH(STATUS_BITS), .RESET({4'd0, 4'd8, {TRIM_BITS{1'b0}}, 2'b00})) status_cdc (
    .clk(pclk), .rst_n(presetn),
    .d({state_code, band, trim, searching, cal_fail}),
    .q({state_sync, band_sync, trim_sync, searching_sync, cal_fail_sync})
  );
  licspine_sync #(.WIDTH(5)) event_cdc (
    .clk(pclk), .rst_n(presetn),
    .d({lock, lol_event, lost_event, ref_heartbeat, div_heartbeat}),
    .q({lock_sync, lol_event_sync, lost_event_sync, ref_beat_sync, div_beat_sync})
  );

  // APB access
  assign pready  = 1'b1;
  assign access  = psel && penable;
  assign write   = access && pwrite;
  assign known   = paddr == CTRL || paddr == RATIO || paddr == BAND
                || paddr == TRIM || paddr == STATUS;
  assign pslverr = access && !known;

  always_comb begin
    enable_next  = enable;
    standby_next = standby;
    if (write && paddr == CTRL) begin
      enable_next  = pwdata[0];
      standby_next = pwdata[1];
    end
  end

  assign en_next = enable_next && !standby_next;

  // ref_clk watchdog
  always_comb begin
    ref_dead_next = ref_dead;
    if (!en || ref_beat_sync != ref_beat_last)
      ref_dead_next = 1'b0;
    else if (ref_idle == REF_BITS'(REF_TIMEOUT))
      ref_dead_next = 1'b1;
  end

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      ref_idle      <= '0;
      ref_dead      <= 1'b0;
      ref_beat_last <= 1'b0;
    end else begin
      ref_beat_last <= ref_beat_sync;
      ref_dead      <= ref_dead_next;
      if (!en || ref_beat_sync != ref_beat_last)
        ref_idle <= '0;
      else if (ref_idle != REF_BITS'(REF_TIMEOUT))
        ref_idle <= ref_idle + 1'b1;
    end

  // div_clk watchdog, armed only during a search
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      div_idle      <= '0;
      div_dead      <= 1'b0;
      div_beat_last <= 1'b0;
    end else begin
      div_beat_last <= div_beat_sync;
      if (!searching_sync || !ref_run || div_beat_sync != div_beat_last) begin
        div_idle <= '0;
        if (!searching_sync)
          div_dead <= 1'b0;
      end else if (div_idle == DIV_BITS'(DIV_TIMEOUT))
        div_dead <= 1'b1;
      else
        div_idle <= div_idle + 1'b1;
    end

  // registers
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      enable          <= 1'b0;
      standby         <= 1'b0;
      auto_trim       <= 1'b1;
      manual_band     <= 1'b0;
      ratio           <= 5'd16;
      ratio_err       <= 1'b0;
      manual_code     <= 4'd8;
      trim_code       <= '0;
      en              <= 1'b0;
      ref_run         <= 1'b0;
      search_request  <= 1'b0;
      searching_last  <= 1'b0;
      lol             <= 1'b0;
      lor             <= 1'b0;
      lol_event_last  <= 1'b0;
      lost_event_last <= 1'b0;
      keep_vctrl      <= 1'b0;
    end else begin
      enable          <= enable_next;
      standby         <= standby_next;
      en              <= en_next;
      ref_run         <= en_next && !ref_dead_next;

      // The wake starts from the vctrl that the filter kept through standby. It is held
      // only while cold: at 105 C it drifts 1 to 2 mV/us (standby_hold in signoff/pending).
      // After a reference timeout or a power-down it may have run off, so it is preset again.
      if (!enable_next || ref_dead_next)
        keep_vctrl <= 1'b0;
      else if (standby_next && !standby)
        keep_vctrl <= 1'b1;
      searching_last  <= searching_sync;
      lol_event_last  <= lol_event_sync;
      lost_event_last <= lost_event_sync;

      if (searching_sync && !searching_last)
        search_request <= 1'b0;

      if (write) begin
        case (paddr)
          CTRL: begin
            auto_trim   <= pwdata[3];
            manual_band <= pwdata[4];
            if ((pwdata[0] && !enable) || pwdata[2])
              search_request <= 1'b1;
          end
          RATIO:
            if (pwdata >= 32'd12 && pwdata <= 32'd16) begin
              ratio     <= pwdata[4:0];
              ratio_err <= 1'b0;
            end else
              ratio_err <= 1'b1;
          BAND:
            manual_code <= pwdata[3:0];
          TRIM:
            trim_code <= pwdata[TRIM_BITS-1:0];
          STATUS: begin
            if (pwdata[1]) lol <= 1'b0;
            if (pwdata[2]) lor <= 1'b0;
          end
          default: ;
        endcase
      end

      // sticky flags, a new event wins over a clear in the same cycle
      if (lol_event_sync != lol_event_last)
        lol <= 1'b1;
      if (lost_event_sync != lost_event_last || (ref_dead_next && !ref_dead))
        lor <= 1'b1;
    end

  assign ratio_select = 3'(ratio - 5'd12);

  // read data
  always_comb begin
    if (!enable)
      state_read = 4'd0;
    else if (standby)
      state_read = STATE_STANDBY;
    else if (ref_dead)
      state_read = STATE_NOREF;
    else
      state_read = state_sync;

    prdata = '0;
    if (psel && !pwrite)
      case (paddr)
        CTRL:   prdata = {27'd0, manual_band, auto_trim, 1'b0, standby, enable};
        RATIO:  prdata = {27'd0, ratio};
        BAND:   prdata = {28'd0, band_sync};
        TRIM:   prdata = {{(32-TRIM_BITS){trim_sync[TRIM_BITS-1]}}, trim_sync};
        STATUS: prdata = {20'd0, state_read, 3'd0, ratio_err, cal_fail_sync, lor, lol, lock_sync};
        default: ;
      endcase
  end

endmodule
