// licspine control logic, top level
module licspine_ctrl #(
  parameter int TRIM_BITS     = 6,
  parameter int PRESET_CYCLES = 4,
  parameter int ALIGN_CYCLES  = 2,
  parameter int SETTLE_CYCLES = 2,
  parameter int COUNT_CYCLES  = 64,
  parameter int FINE_COUNT    = 4,
  parameter int PUMP_WAIT     = 17,
  parameter int VOTES         = 16,
  parameter int TRIM_BLANK    = 6,
  parameter int LOCK_CYCLES   = 8,
  parameter int LOL_CYCLES    = 4,
  parameter int REF_TIMEOUT   = 64,
  parameter int DIV_TIMEOUT   = 64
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

  logic                 ref_por_n, ref_run_n, div_por_n;
  logic                 ref_run, div_dead;
  logic                 auto_trim, manual_band, search_request;
  logic [3:0]           manual_code;
  logic [TRIM_BITS-1:0] trim_code;
  logic [2:0]           ratio_select;
  logic                 keep_vctrl, keep_vctrl_ref;
  logic                 auto_trim_ref, manual_band_ref, search_request_ref;
  logic [3:0]           manual_code_ref;
  logic [TRIM_BITS-1:0] trim_code_ref;
  logic [2:0]           ratio_select_ref;
  logic                 lost, lost_ref, lost_event, div_dead_ref;
  logic                 count_window, count_done, count_done_ref;
  logic [7:0]           count;
  logic                 track_seq, injen_seq, lock_seq;
  logic [3:0]           state_code;
  logic                 searching, cal_fail, lol_event, ref_heartbeat, div_heartbeat;

  // resets
  licspine_reset_sync ref_por_sync (.clk(ref_clk), .arst_n(presetn),            .rst_n(ref_por_n));
  licspine_reset_sync ref_run_sync (.clk(ref_clk), .arst_n(presetn && ref_run), .rst_n(ref_run_n));
  licspine_reset_sync div_por_sync (.clk(div_clk), .arst_n(presetn),            .rst_n(div_por_n));

  licspine_regs #(
    .TRIM_BITS(TRIM_BITS), .REF_TIMEOUT(REF_TIMEOUT), .DIV_TIMEOUT(DIV_TIMEOUT)
  ) regs (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .state_code, .band, .trim, .searching, .cal_fail, .lock, .lol_event, .lost_event,
    .ref_heartbeat, .div_heartbeat,
    .en, .ref_run, .div_dead, .lol, .lor,
    .auto_trim, .manual_band, .search_request, .manual_code, .trim_code, .ratio_select,
    .keep_vctrl
  );

  // pclk to ref_clk
  licspine_bus_sync #(
    .WIDTH(4 + 4 + TRIM_BITS + 3),
    .RESET({1'b0, 1'b1, 1'b0, 1'b0, 4'd8, {TRIM_BITS{1'b0}}, 3'd4})
  ) config_cdc (
    .clk(ref_clk), .rst_n(ref_por_n),
    .d({keep_vctrl, auto_trim, manual_band, search_request, manual_code, trim_code,
        ratio_select}),
    .q({keep_vctrl_ref, auto_trim_ref, manual_band_ref, search_request_ref, manual_code_ref,
        trim_code_ref, ratio_select_ref})
  );

  // div_clk and pclk flags to ref_clk
  licspine_sync #(.WIDTH(3)) flag_cdc (
    .clk(ref_clk), .rst_n(ref_por_n),
    .d({lost, div_dead, count_done}),
    .q({lost_ref, div_dead_ref, count_done_ref})
  );

  licspine_seq #(
    .TRIM_BITS(TRIM_BITS), .COUNT_BITS(8), .PRESET_CYCLES(PRESET_CYCLES),
    .ALIGN_CYCLES(ALIGN_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES), .COUNT_CYCLES(COUNT_CYCLES),
    .FINE_COUNT(FINE_COUNT), .PUMP_WAIT(PUMP_WAIT), .VOTES(VOTES), .TRIM_BLANK(TRIM_BLANK),
    .LOCK_CYCLES(LOCK_CYCLES), .LOL_CYCLES(LOL_CYCLES)
  ) seq (
    .clk(ref_clk), .por_n(ref_por_n), .run_n(ref_run_n),
    .auto_trim(auto_trim_ref), .manual_band(manual_band_ref),
    .search_request(search_request_ref), .manual_code(manual_code_ref),
    .trim_code(trim_code_ref), .ratio_select(ratio_select_ref), .keep_vctrl(keep_vctrl_ref),
    .early, .wide, .lost(lost_ref), .div_stopped(div_dead_ref),
    .count_window, .count_done(count_done_ref), .count,
    .band, .trim, .nsel, .rst, .injen(injen_seq), .track(track_seq), .preset, .lock(lock_seq),
    .state_code, .searching, .cal_fail, .lol_event, .heartbeat(ref_heartbeat)
  );

  licspine_counter #(.COUNT_BITS(8)) counter (
    .div_clk, .rst_n(div_por_n),
    .window(count_window), .track(track_seq), .bound,
    .count, .done(count_done), .lost, .lost_event, .heartbeat(div_heartbeat)
  );

  // A lost reference stops ref_clk, so the div_clk flag drops track and lock directly.
  // It drops injen too, so a reference that returns never meets a window while the ring
  // is far off its frequency.
  assign track = track_seq && !lost;
  assign injen = injen_seq && !lost;
  assign lock  = lock_seq && !lost;

endmodule
