// Stand-in for the control logic with the real top level's ports, for the harness's own tests.
// It follows the sequence of doc/logic.md loosely and reads the div-domain count across domains
// without a handshake, which only a zero-delay simulation tolerates.
module licspine_ctrl #(parameter int TRIM_BITS = 5) (
  input  logic        pclk, presetn, psel, penable, pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready, pslverr,
  input  logic        ref_clk, div_clk, early, wide, bound,
  output logic        en,
  output logic [3:0]  band,
  output logic signed [TRIM_BITS-1:0] trim,
  output logic [2:0]  nsel,
  output logic        rst, injen, track, preset,
  output logic        lock, lol, lor
);
  typedef enum logic [3:0] {OFF, PRESET, SEARCH, ALIGN, ACQUIRE, LOCKED, STANDBY, FAIL} state_t;

  logic enable, standby, recal, auto_trim, manual_band;
  logic [4:0] ratio;
  logic [3:0] band_reg;
  logic signed [TRIM_BITS-1:0] trim_reg;
  logic lor_set, lor_ref, lol_set, cal_fail, ratio_err, stale;
  state_t state;

  // registers
  assign pready = 1'b1;
  assign pslverr = psel && penable && paddr > 5'h10;
  always_comb begin
    case (paddr)
      5'h00: prdata = {27'b0, manual_band, auto_trim, recal, standby, enable};
      5'h04: prdata = {27'b0, ratio};
      5'h08: prdata = {28'b0, band};
      5'h0c: prdata = {{(32-TRIM_BITS){trim[TRIM_BITS-1]}}, trim};
      5'h10: prdata = {20'b0, state, 3'b0, ratio_err, cal_fail, lor, lol, lock};
      default: prdata = 32'b0;
    endcase
  end

  logic [1:0] ref_sync;
  logic ref_toggle;
  logic [7:0] ref_timeout;
  always_ff @(posedge ref_clk or negedge presetn)
    if (!presetn) ref_toggle <= 1'b0; else ref_toggle <= ~ref_toggle;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      {enable, standby, recal, auto_trim, manual_band} <= '0;
      ratio <= 5'd16; band_reg <= 4'd8; trim_reg <= '0;
      ratio_err <= 1'b0; stale <= 1'b1; lol <= 1'b0; lor <= 1'b0;
      ref_sync <= '0; ref_timeout <= '0;
    end else begin
      if (psel && penable && pwrite) begin
        case (paddr)
          5'h00: {manual_band, auto_trim, recal, standby, enable} <= pwdata[4:0];
          5'h04: if (pwdata >= 12 && pwdata <= 16) begin
                   if (pwdata[4:0] != ratio) stale <= 1'b1;
                   ratio <= pwdata[4:0]; ratio_err <= 1'b0;
                 end else ratio_err <= 1'b1;
          5'h08: band_reg <= pwdata[3:0];
          5'h0c: trim_reg <= pwdata[TRIM_BITS-1:0];
          5'h10: begin
                   if (pwdata[1]) lol <= 1'b0;
                   if (pwdata[2]) lor <= 1'b0;
                 end
          default: ;
        endcase
      end
      if (state == SEARCH) stale <= 1'b0;
      if (lol_set) lol <= 1'b1;
      if (lor_ref) lor <= 1'b1;

      // no reference edge for 64 pclk cycles
      ref_sync <= {ref_sync[0], ref_toggle};
      if (!enable || ref_sync[1] != ref_sync[0]) ref_timeout <= '0;
      else if (ref_timeout != 8'd64) ref_timeout <= ref_timeout + 1'b1;
      if (ref_timeout == 8'd63) lor <= 1'b1;
    end
  end

  assign en = enable && !standby;
  assign nsel = ratio - 5'd12;

  // div-domain count and loss of reference
  logic [7:0] div_count;
  always_ff @(posedge div_clk or negedge presetn)
    if (!presetn) begin div_count <= '0; lor_set <= 1'b0; end
    else begin div_count <= div_count + 1'b1; lor_set <= bound; end

  // sequencer
  logic [7:0] cycles, count_start, lock_count;
  logic [2:0] decision;
  logic [4:0] votes, vote_cycles;
  logic [1:0] wide_run;
  always_ff @(posedge ref_clk or negedge presetn) begin
    if (!presetn) begin
      state <= OFF; cycles <= '0; band <= 4'd8; trim <= '0; rst <= 1'b0;
      {injen, track, preset, lock, cal_fail, lor_ref, lol_set} <= '0;
      decision <= '0; votes <= '0; vote_cycles <= '0; lock_count <= '0; wide_run <= '0;
      count_start <= '0;
    end else begin
      cycles <= cycles + 1'b1;
      lor_ref <= 1'b0; lol_set <= 1'b0;
      if (!enable) begin
        state <= OFF; {rst, injen, track, preset, lock} <= '0;
      end else case (state)
        OFF: begin state <= PRESET; cycles <= '0; preset <= 1'b1; end
        PRESET: if (cycles == 3) begin
          preset <= 1'b0; cycles <= '0;
          if (stale) begin state <= SEARCH; band <= 4'd8; decision <= '0; count_start <= div_count; cal_fail <= 1'b0; end
          else begin state <= ALIGN; rst <= 1'b1; end
        end
        SEARCH: if (cycles == 63) begin
          cycles <= '0; count_start <= div_count;
          decision <= decision + 1'b1;
          if (decision == 3) begin
            if ((band == 0 || band == 15) && (div_count - count_start > 8'd68 || div_count - count_start < 8'd60))
              begin state <= FAIL; cal_fail <= 1'b1; end
            else begin
              if (div_count - count_start > 8'd64 && band != 0) band <= band - 1'b1;
              state <= ALIGN; rst <= 1'b1;
            end
          end else if (div_count - count_start > 8'd64) band <= band - (4'd4 >> decision);
          else band <= band + (4'd4 >> decision);
        end
        ALIGN: if (cycles == 2) begin rst <= 1'b0; injen <= 1'b1; state <= ACQUIRE; cycles <= '0; end
        ACQUIRE, LOCKED: begin
          track <= 1'b1;
          if (lor_set) begin
            lor_ref <= 1'b1; lock <= 1'b0; state <= ALIGN; rst <= 1'b1; track <= 1'b0; cycles <= '0;
          end else begin
            vote_cycles <= vote_cycles + 1'b1;
            votes <= votes + early;
            if (vote_cycles == 15) begin
              if (votes + early > 8 && trim != {1'b0, {(TRIM_BITS-1){1'b1}}}) trim <= trim + 1'b1;
              else if (votes + early < 8 && trim != {1'b1, {(TRIM_BITS-1){1'b0}}}) trim <= trim - 1'b1;
              votes <= '0; vote_cycles <= '0;
            end
            lock_count <= wide ? '0 : (lock_count == 8 ? lock_count : lock_count + 1'b1);
            if (state == ACQUIRE && lock_count == 8) begin lock <= 1'b1; state <= LOCKED; end
            wide_run <= wide ? (wide_run == 3 ? wide_run : wide_run + 1'b1) : '0;
            if (state == LOCKED && wide && wide_run == 3) begin lol_set <= 1'b1; lock <= 1'b0; state <= ACQUIRE; end
          end
          if (standby) begin state <= STANDBY; {injen, track, lock} <= '0; end
        end
        STANDBY: if (!standby) begin state <= PRESET; preset <= 1'b1; cycles <= '0; end
        FAIL: if (recal) state <= PRESET;
        default: state <= OFF;
      endcase
    end
  end
endmodule
