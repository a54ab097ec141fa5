// ---------------------------------------------------------------------------
// dll_seq.sv   DLL sequencer, code update and lock detection
// ---------------------------------------------------------------------------
`timescale 1ps/1ps
module dll_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       hold,
  input  logic       selftest_write,
  input  logic       warm_start,
  input  logic [7:0] period,
  input  logic       period_write,
  input  logic       status_read,
  input  logic [7:0] preset_data,
  input  logic       master_write,
  input  logic       slave_write,
  input  logic       trim_write,
  input  logic       n_ref_low_write,
  input  logic       n_ref_high_write,
  input  logic       step_write,
  input  logic       span_write,
  input  logic       offset_write,
  input  logic       conv_ready,
  input  logic       conv_done,
  input  logic       conv_fail,
  input  logic       window_conv,
  input  logic [9:0] count,
  output logic       conv_start,
  output logic [1:0] conv_sel,
  output logic       conv_win,
  output logic       conv_abort,
  output logic [3:0] trim,
  output logic       code_wr_m,
  output logic [2:0] coarse_m1,
  output logic [3:0] fine_m1,
  output logic [2:0] coarse_m2,
  output logic [3:0] fine_m2,
  output logic       code_wr_s,
  output logic [2:0] coarse_s,
  output logic [3:0] fine_s,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail,
  output logic       pass,
  output logic       selftest_busy,
  output logic       mst_hold,
  output logic [2:0] state,
  output logic [9:0] n_ref,
  output logic [7:0] coarse_counts,
  output logic [3:0] span,
  output logic [7:0] offset,
  output logic [7:0] last_error
);

  // ------------------------------------------------------------------ constants

  localparam logic [2:0] S_RESET    = 3'd0;
  localparam logic [2:0] S_CAL      = 3'd1;
  localparam logic [2:0] S_COARSE   = 3'd2;
  localparam logic [2:0] S_TRACK    = 3'd3;
  localparam logic [2:0] S_HOLD     = 3'd4;
  localparam logic [2:0] S_SELFTEST = 3'd5;

  // stop multiplexer of tdc_front, sel = {sel1, sel0}
  localparam logic [1:0] SEL_REF    = 2'b00;
  localparam logic [1:0] SEL_MASTER = 2'b01;
  localparam logic [1:0] SEL_LEAD   = 2'b10;
  localparam logic [1:0] SEL_LAG    = 2'b11;

  localparam logic [3:0] FINE_MID    = 4'd8;
  localparam logic [3:0] FINE_TOP    = 4'd15;
  localparam logic [3:0] SPAN_RESET  = 4'd10;
  localparam logic [3:0] BIG_MOVE    = 4'd8;
  localparam logic [2:0] LOCK_COUNT  = 3'd4;
  localparam logic [3:0] SLOT_CYCLES = 4'd15;

  // cadence counts updates before LOCK and slots after it
  localparam logic [3:0] REF_DUE     = 4'd4;
  localparam logic [3:0] FULL_SLOT   = 4'd15;

  // calibration steps
  localparam logic [3:0] C_START    = 4'd0;
  localparam logic [3:0] C_REF      = 4'd1;
  localparam logic [3:0] C_REF_READ = 4'd2;
  localparam logic [3:0] C_LAG      = 4'd3;
  localparam logic [3:0] C_LAG_READ = 4'd4;
  localparam logic [3:0] C_FAILED   = 4'd5;

  // tracking steps
  localparam logic [3:0] T_REQUEST        = 4'd0;
  localparam logic [3:0] T_WREF           = 4'd1;
  localparam logic [3:0] T_MASTER_REQUEST = 4'd2;
  localparam logic [3:0] T_MASTER         = 4'd3;
  localparam logic [3:0] T_LEAD           = 4'd4;
  localparam logic [3:0] T_REF_CHECK      = 4'd5;
  localparam logic [3:0] T_RESUME         = 4'd6;
  localparam logic [3:0] T_SLOT_REF       = 4'd7;
  localparam logic [3:0] T_SLOT_WREF_REQ  = 4'd8;
  localparam logic [3:0] T_SLOT_WREF      = 4'd9;
  localparam logic [3:0] T_SLOT_MASTER    = 4'd10;

  // self-test steps
  localparam logic [3:0] X_CENTRE    = 4'd0;
  localparam logic [3:0] X_SETTLE    = 4'd1;
  localparam logic [3:0] X_LEAD      = 4'd2;
  localparam logic [3:0] X_LEAD_READ = 4'd3;
  localparam logic [3:0] X_LAG       = 4'd4;
  localparam logic [3:0] X_LAG_READ  = 4'd5;
  localparam logic [3:0] X_END       = 4'd6;

  // ------------------------------------------------------------------ registers

  (* fsm_encoding = "none" *)
  logic [3:0]         step;
  logic               trim_last;
  logic               refresh;
  logic [2:0]         coarse_try;
  logic signed [11:0] remainder;
  logic [2:0]         quiet_updates;
  logic               edge_moved;
  logic               big_last;
  logic [3:0]         slot_timer;
  logic [3:0]         cadence;
  logic [7:0]         n_wr;
  logic               lead_verified, ref_verified;

  // ------------------------------------------------------------------ calibration window

  // N_ref less the converter's offset must lie in [T/2 / 10.8 ps, T/2 / 9 ps],
  // with T/2 = 5 * PERIOD ps. The lower end keeps the selected step 10 % above
  // the 8 ps minimum, and the upper end keeps it under the 11 ps that the dead
  // zone and the static-error budget assume. The lag conversion reads N_T =
  // 2 (N_ref - offset) + offset, so at the first trim N_T - N_ref is already
  // free of the offset. While EN is low the window judges the N_ref preset of
  // a warm start.
  logic signed [11:0] window_signed, offset_signed, lag_offset;
  logic        [10:0] window_count;
  logic        [10:0] half_period;
  logic        [13:0] count_x9;
  logic        [16:0] count_x54, half_period_x5;
  logic               window_positive, in_window, too_high, offset_fits;

  assign offset_signed   = $signed({{4{offset[7]}}, offset});
  assign window_signed   = !enable              ? $signed({2'b0, n_ref}) - offset_signed :
                           step == C_LAG_READ   ? $signed({2'b0, count}) - $signed({2'b0, n_ref}) :
                                                  $signed({2'b0, count}) - offset_signed;
  assign window_positive = !window_signed[11];
  assign window_count    = window_signed[10:0];
  assign half_period     = {period, 2'b00} + 11'(period);
  assign count_x9        = {window_count, 3'b000} + {3'b0, window_count};
  assign count_x54       = {1'b0, count_x9, 2'b00} + {2'b0, count_x9, 1'b0};
  assign half_period_x5  = {4'b0, half_period, 2'b00} + {6'b0, half_period};
  assign in_window       = window_positive && count_x54 >= half_period_x5 && count_x9 <= 14'(half_period);
  assign too_high        = window_positive && count_x9 > 14'(half_period);

  // offset = 2 N_ref - N_T, which must fit its signed byte
  assign lag_offset  = $signed({1'b0, n_ref, 1'b0}) - $signed({2'b0, count});
  assign offset_fits = lag_offset >= -12'sd128 && lag_offset <= 12'sd127;

  // ------------------------------------------------------------------ phase error

  logic signed [10:0] error;
  logic        [10:0] error_abs;
  logic        [7:0]  error_byte;
  logic               narrow_zone, dead_zone, big_error, big_move, want_shorter;

  // A window count is taken against N_wr, a full count against N_ref
  logic [9:0] reference;

  assign reference    = window_conv ? {2'b0, n_wr} : n_ref;
  assign error        = $signed({1'b0, count}) - $signed({1'b0, reference});
  assign error_abs    = error < 0 ? 11'(-error) : 11'(error);
  assign error_byte   = error > 11'sd127  ? 8'h7f :
                        error < -11'sd128 ? 8'h80 : error[7:0];
  assign big_error    = error_abs > 11'(coarse_counts);
  assign big_move     = error_abs > 11'(BIG_MOVE);
  assign want_shorter = !error[10];

  // The zone is 0 to +1 while a segment LSB is at most 1.6 counts
  // (5 STEP <= 16 K), and -1 to +1 above that.
  assign narrow_zone = 11'(coarse_counts) * 11'd5 <= 11'(span) * 11'd16;
  assign dead_zone   = want_shorter ? error_abs <= 11'd1 : !narrow_zone && error_abs == 11'd1;

  // One count beyond either edge of the zone. Before LOCK one such move is
  // allowed once inside the quiet count, so that a window reference that
  // reads a count more or less does not restart it. The move itself is
  // made as at any other error, so the zone is no wider.
  logic beyond_edge, edge_move;

  assign beyond_edge = want_shorter ? error_abs == 11'd2 : error_abs == (narrow_zone ? 11'd1 : 11'd2);
  assign edge_move   = !lock && beyond_edge && quiet_updates != 3'd0 && !edge_moved;

  // ------------------------------------------------------------------ missed stop

  // A window stop before clk_c is missed, and the next one a period later
  // ends the conversion near T/step. A window count above N_ref less the
  // offset is taken as that miss, and so is one that N_wr could not hold.
  logic signed [11:0] window_limit;
  logic               missed_stop, conv_good, conv_bad;

  assign window_limit = $signed({2'b0, n_ref}) - offset_signed;
  assign missed_stop  = window_conv && (count[9:8] != 2'b00 || $signed({2'b0, count}) > window_limit);
  assign conv_good    = conv_done && !missed_stop;
  assign conv_bad     = conv_fail || (conv_done && missed_stop);

  // ------------------------------------------------------------------ lead check

  // The lead source must read half of N_mst within one coarse step. TRACK
  // reads no N_mst, so remainder holds N_ref + e from its last window
  // conversion. A master locked a whole period long reads e modulo the
  // period, and its lead then reads far more than half of N_mst.
  logic signed [12:0] lead_offset;
  logic        [12:0] lead_offset_abs;
  logic               lead_ok;

  assign lead_offset     = $signed({2'b0, count, 1'b0}) - $signed({remainder[11], remainder});
  assign lead_offset_abs = lead_offset < 0 ? 13'(-lead_offset) : 13'(lead_offset);
  assign lead_ok         = lead_offset_abs <= {4'b0, coarse_counts, 1'b0};

  // ------------------------------------------------------------------ code steps

  // One LSB along a segment's codes. A carry or borrow lands on the fine
  // code that moves the segment by one LSB, from K LSBs per coarse step.
  // The top bit flags a code that cannot move.
  function automatic logic [7:0] code_step(input logic [6:0] code, input logic longer, input logic [3:0] lsbs);
    code_step = {1'b0, code};
    if (longer) begin
      if (code[3:0] != 4'd15)     code_step = {1'b0, code[6:4], code[3:0] + 4'd1};
      else if (code[6:4] != 3'd7) code_step = {1'b0, code[6:4] + 3'd1, 4'd0 - lsbs};
      else                        code_step = {1'b1, code};
    end else begin
      if (code[3:0] != 4'd0)      code_step = {1'b0, code[6:4], code[3:0] - 4'd1};
      else if (code[6:4] != 3'd0) code_step = {1'b0, code[6:4] - 3'd1, lsbs - 4'd1};
      else                        code_step = {1'b1, code};
    end
  endfunction

  // position in LSBs, c K + f
  function automatic logic [6:0] position(input logic [6:0] code, input logic [3:0] lsbs);
    position = 7'(code[6:4]) * 7'(lsbs) + 7'(code[3:0]);
  endfunction

  // ------------------------------------------------------------------ next master codes

  // Beyond eight counts both segments take two steps. Otherwise one segment
  // takes one step, chosen so that A stays equal to B or one LSB above it.
  logic [6:0] code_a, code_b, code_s, code_a_next, code_b_next;
  logic [6:0] position_a, position_b;
  logic [7:0] a_one, a_two, b_one, b_two;
  logic       first_moves, move_a, move_b;
  logic       saturated, master_moves, code_rises, code_falls;

  assign code_a     = {coarse_m1, fine_m1};
  assign code_b     = {coarse_m2, fine_m2};
  assign code_s     = {coarse_s, fine_s};
  assign position_a = position(code_a, span);
  assign position_b = position(code_b, span);

  assign a_one = code_step(code_a, !want_shorter, span);
  assign a_two = code_step(a_one[6:0], !want_shorter, span);
  assign b_one = code_step(code_b, !want_shorter, span);
  assign b_two = code_step(b_one[6:0], !want_shorter, span);

  assign first_moves = want_shorter != (position_a == position_b);
  assign move_a      = big_move || first_moves;
  assign move_b      = big_move || !first_moves;
  assign code_a_next = !move_a ? code_a : big_move ? a_two[6:0] : a_one[6:0];
  assign code_b_next = !move_b ? code_b : big_move ? b_two[6:0] : b_one[6:0];
  assign saturated   = (move_a && (a_one[7] || (big_move && a_two[7])))
                       || (move_b && (b_one[7] || (big_move && b_two[7])));

  // Every step moves its segment by one LSB, so the sign of a move alone
  // says whether L_A + L_B rises or falls.
  assign master_moves = !dead_zone && !saturated;
  assign code_rises   = master_moves && !want_shorter;
  assign code_falls   = master_moves && want_shorter;

  // ------------------------------------------------------------------ LSBs per coarse step

  // F = c15 - c1 = count + remainder - N_ref, held in n_wr, which COARSE
  // does not use, as 0 to 255. K = round(7 STEP / F) clamped to 1..15 is
  // the largest K with (2K - 1) F <= 14 STEP, found one bit a cycle from
  // the top, which costs four cycles instead of fourteen multipliers.
  logic signed [12:0] fine_counts;
  logic        [7:0]  fine_held;
  logic        [3:0]  span_try;
  logic               span_fits;

  assign fine_counts = $signed({3'b0, count}) + $signed({remainder[11], remainder}) - $signed({3'b0, n_ref});
  assign fine_held   = fine_counts < 13'sd0 ? 8'd0 : fine_counts > 13'sd255 ? 8'd255 : fine_counts[7:0];
  assign span_try    = span | (4'b1000 >> 2'(step - 4'd10));
  assign span_fits   = 13'({span_try, 1'b1} - 5'd2) * 13'(n_wr) <= 13'(coarse_counts) * 13'd14;

  // ------------------------------------------------------------------ coarse prediction

  // remainder = N_ref - N at coarse_try. Step toward the nearest code, and
  // stop short of a predicted master delay of 3T/4 (N = 1.5 N_ref).
  logic signed [13:0] twice_remainder, coarse_signed, cap_margin;
  logic               step_up, step_down;

  assign twice_remainder = $signed({remainder[11], remainder, 1'b0});
  assign coarse_signed   = $signed({6'b0, coarse_counts});
  assign cap_margin      = twice_remainder - (coarse_signed <<< 1) + $signed({4'b0, n_ref});
  assign step_up   = twice_remainder > coarse_signed && coarse_try != 3'd7 && cap_margin > 0;
  assign step_down = twice_remainder < -coarse_signed && coarse_try != 3'd0;

  logic [9:0] count_delta;
  assign count_delta = count >= remainder[9:0] ? count - remainder[9:0] : remainder[9:0] - count;

  // ------------------------------------------------------------------ slave moves

  // The slave takes B's code when it is within two LSBs of it, and two
  // single steps toward it otherwise, so it never takes a plain coarse step.
  logic       held, slave_equal, slave_up, resuming, lock_rise;
  logic [6:0] position_s, slave_distance, slave_next;
  logic [7:0] s_one, s_two;

  assign held           = quiet_updates >= LOCK_COUNT;
  assign slave_equal    = code_s == code_b;
  assign position_s     = position(code_s, span);
  assign slave_up       = position_s < position_b;
  assign slave_distance = slave_up ? position_b - position_s : position_s - position_b;
  assign s_one          = code_step(code_s, slave_up, span);
  assign s_two          = code_step(s_one[6:0], slave_up, span);
  assign slave_next     = slave_distance <= 7'd2 ? code_b : s_two[6:0];

  // Leaving HOLD unlocked runs one slot before the slave or LOCK may move.
  // Unlocked TRACK reaches these steps in no other way.
  assign resuming = step == T_RESUME || step == T_SLOT_REF || step == T_SLOT_WREF_REQ
                    || step == T_SLOT_WREF || step == T_SLOT_MASTER;

  assign lock_rise = state == S_TRACK && !lock && !resuming && held && slave_equal && ref_verified;

  // The slave moves on every other cycle of TRACK, not only on updates, so
  // that its climb from the reset code overlaps the master's settling.
  // code_rt opens once for a request that stays high, so two writes need a
  // cycle between them, and the edge that arms a conversion writes nothing.
  logic slave_moves;

  assign slave_moves = !slave_equal && !code_wr_s && !resuming && !conv_start && !conv_bad;

  // ------------------------------------------------------------------ conversion requests

  // Before LOCK an update is one window master conversion, with a window
  // reference conversion first when cadence has counted four updates. A warm
  // start checks its presets once the master has held, the lead source first
  // and then N_ref, both as full conversions. Once locked, a slot is a window
  // reference and a window master conversion, and every 16th slot starts
  // with a full N_ref conversion.
  logic want_conv;

  always_comb begin
    want_conv = 1'b0;
    conv_sel  = SEL_REF;
    conv_win  = 1'b1;
    case (state)
      S_CAL: begin
        want_conv = step == C_REF || step == C_LAG;
        conv_sel  = step == C_LAG ? SEL_LAG : SEL_REF;
        conv_win  = 1'b0;
      end
      S_COARSE: begin
        want_conv = (step == 4'd1 && refresh) || step == 4'd3 || step == 4'd5 || step == 4'd8;
        if (step <= 4'd9) begin
          conv_win = 1'b0;
          if (step >= 4'd3 || !refresh) conv_sel = SEL_MASTER;
        end
      end
      S_TRACK: case (step)
        T_REQUEST:
          if (lock) begin
            want_conv = slot_timer == SLOT_CYCLES;
            conv_win  = cadence != FULL_SLOT;
          end else if (held && !lead_verified) begin
            want_conv = 1'b1;
            conv_sel  = SEL_LEAD;
            conv_win  = 1'b0;
          end else if (held && !ref_verified) begin
            want_conv = 1'b1;
            conv_win  = 1'b0;
          end else begin
            want_conv = 1'b1;
            if (cadence < REF_DUE) conv_sel = SEL_MASTER;
          end
        T_MASTER_REQUEST, T_SLOT_MASTER: begin
          want_conv = 1'b1;
          conv_sel  = SEL_MASTER;
        end
        T_SLOT_WREF_REQ: want_conv = 1'b1;
        T_RESUME: begin
          want_conv = slot_timer == SLOT_CYCLES;
          conv_win  = 1'b0;
        end
        default: ;
      endcase
      S_SELFTEST: begin
        want_conv = step == X_LEAD || step == X_LAG;
        conv_sel  = step == X_LAG ? SEL_LAG : SEL_LEAD;
        conv_win  = 1'b0;
      end
      default: ;
    endcase
  end

  // HOLD and the self-test drop a conversion in flight as they begin
  logic leave_track;

  assign leave_track   = state == S_TRACK && (hold || selftest_write);
  assign conv_abort    = !enable || period_write || leave_track || state == S_HOLD
                         || (state == S_SELFTEST && step == X_CENTRE);
  assign conv_start    = want_conv && conv_ready && !conv_abort;
  assign selftest_busy = state == S_SELFTEST;

  // ------------------------------------------------------------------ sequencer

  task automatic restart_coarse();
    lol     <= 1'b1;
    lock    <= 1'b0;
    state   <= S_COARSE;
    step    <= 4'd0;
    refresh <= 1'b1;
  endtask

  // A warm start whose presets have not passed both checks goes back to CAL
  // on any failure.
  task automatic fall_back();
    lock  <= 1'b0;
    state <= S_CAL;
    step  <= 4'd0;
  endtask

  task automatic lose_track();
    if (ref_verified) restart_coarse();
    else              fall_back();
  endtask

  task automatic fail_cal();
    cal_fail <= 1'b1;
    step     <= C_FAILED;
  endtask

  // Binary search of the trim, one bit a conversion. The bit under search is
  // the lowest set bit of trim until the last bit has been judged.
  logic [3:0] trim_bit;

  assign trim_bit = trim & (~trim + 4'd1);

  task automatic next_trim();
    if (trim_last) fail_cal();
    else begin
      trim      <= (too_high ? trim & ~trim_bit : trim) | (trim_bit >> 1);
      trim_last <= trim_bit == 4'b0001;
      step      <= C_REF;
    end
  endtask

  task automatic write_master(input logic [6:0] first, input logic [6:0] second);
    {coarse_m1, fine_m1} <= first;
    {coarse_m2, fine_m2} <= second;
    code_wr_m            <= 1'b1;
  endtask

  task automatic end_cal();
    refresh <= 1'b0;
    state   <= S_COARSE;
    step    <= 4'd0;
  endtask

  // N_wr has no address in the register map and D moves with the corner, so
  // every entry into TRACK converts it before the first window master
  // conversion.
  task automatic enter_track();
    quiet_updates <= 3'd0;
    edge_moved    <= 1'b0;
    big_last      <= 1'b0;
    cadence       <= REF_DUE;
    state         <= S_TRACK;
    step          <= T_REQUEST;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= S_RESET;
      step          <= 4'd0;
      trim          <= 4'b1000;
      trim_last     <= 1'b0;
      refresh       <= 1'b0;
      n_ref         <= 10'd0;
      n_wr          <= 8'd0;
      coarse_try    <= 3'd0;
      remainder     <= 12'sd0;
      coarse_counts <= 8'd0;
      span          <= SPAN_RESET;
      offset        <= 8'd0;
      quiet_updates <= 3'd0;
      edge_moved    <= 1'b0;
      big_last      <= 1'b0;
      slot_timer    <= 4'd0;
      cadence       <= 4'd0;
      lead_verified <= 1'b0;
      ref_verified  <= 1'b0;
      last_error    <= 8'd0;
      code_wr_m     <= 1'b0;
      coarse_m1     <= 3'd0;
      fine_m1       <= 4'd0;
      coarse_m2     <= 3'd0;
      fine_m2       <= 4'd0;
      code_wr_s     <= 1'b0;
      coarse_s      <= 3'd0;
      fine_s        <= 4'd0;
      lock          <= 1'b0;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
      pass          <= 1'b0;
      mst_hold      <= 1'b0;
    end else begin
      code_wr_m <= 1'b0;
      mst_hold  <= 1'b0;
      code_wr_s <= 1'b0;
      if (status_read) lol <= 1'b0;
      if (slot_timer != SLOT_CYCLES) slot_timer <= slot_timer + 4'd1;

      if (warm_start) begin
        lock     <= 1'b0;
        cal_fail <= 1'b0;
        step     <= 4'd0;
        if (!in_window) state <= S_CAL;
        else begin
          code_wr_m     <= 1'b1;
          code_wr_s     <= 1'b1;
          lead_verified <= 1'b0;
          ref_verified  <= 1'b0;
          enter_track();
        end

      // The presets share the working registers, so they are taken only
      // while the loop is stopped.
      end else if (!enable) begin
        state <= S_RESET;
        lock  <= 1'b0;
        if (master_write)     {coarse_m1, fine_m1, coarse_m2, fine_m2} <= {2{preset_data[6:0]}};
        if (slave_write)      {coarse_s, fine_s} <= preset_data[6:0];
        if (trim_write)       trim               <= preset_data[3:0];
        if (n_ref_low_write)  n_ref[7:0]         <= preset_data;
        if (n_ref_high_write) n_ref[9:8]         <= preset_data[1:0];
        if (step_write)       coarse_counts      <= preset_data;
        if (span_write)       span               <= preset_data[3:0];
        if (offset_write)     offset             <= preset_data;

      end else if (period_write) begin
        state <= S_CAL;
        step  <= 4'd0;
        lock  <= 1'b0;

      end else begin
        case (state)

          // ------------------------------------------------ reset
          S_RESET: begin
            state <= S_CAL;
            step  <= 4'd0;
          end

          // ------------------------------------------------ trim search
          // The first trim also converts the lag source, which gives the
          // offset. Later trims judge their count less that offset.
          S_CAL: case (step)
            C_START: begin
              trim      <= 4'b1000;
              trim_last <= 1'b0;
              cal_fail  <= 1'b0;
              step      <= C_REF;
            end
            C_REF: if (conv_start) step <= C_REF_READ;
            C_REF_READ: if (conv_fail) fail_cal();
                        else if (conv_done) begin
                          n_ref <= count;
                          if (trim == 4'b1000 && !trim_last) step <= C_LAG;
                          else if (in_window)       end_cal();
                          else                      next_trim();
                        end
            C_LAG: if (conv_start) step <= C_LAG_READ;
            C_LAG_READ: if (conv_fail) fail_cal();
                        else if (conv_done) begin
                          offset <= lag_offset[7:0];
                          if (!offset_fits)   fail_cal();
                          else if (in_window) end_cal();
                          else                next_trim();
                        end
            default: ;
          endcase

          // ------------------------------------------------ coarse acquisition
          S_COARSE: case (step)
            4'd0: begin
              write_master({3'd0, FINE_MID}, {3'd0, FINE_MID});
              coarse_try    <= 3'd0;
              lock          <= 1'b0;
              quiet_updates <= 3'd0;
              edge_moved    <= 1'b0;
              big_last      <= 1'b0;
              step          <= 4'd1;
            end
            4'd1: if (!refresh) step <= 4'd3;
                  else if (conv_start) step <= 4'd2;
            4'd2: if (conv_fail) restart_coarse();
                  else if (conv_done) begin
                    n_ref   <= count;
                    refresh <= 1'b0;
                    step    <= 4'd3;
                  end
            4'd3: if (conv_start) step <= 4'd4;
            4'd4: if (conv_fail) restart_coarse();
                  else if (conv_done) begin
                    remainder <= $signed({2'b0, count});
                    write_master({3'd1, FINE_MID}, {3'd1, FINE_MID});
                    step      <= 4'd5;
                  end
            4'd5: if (conv_start) step <= 4'd6;
            4'd6: if (conv_fail) restart_coarse();
                  else if (conv_done) begin
                    coarse_counts <= count_delta > 10'd255 ? 8'd255 : count_delta[7:0];
                    remainder     <= $signed({2'b0, n_ref}) - $signed({2'b0, count});
                    coarse_try    <= coarse_m1;
                    step          <= 4'd7;
                  end

            // one more conversion at fine 15 gives the LSBs per coarse step
            4'd7: begin
              write_master({coarse_m1, FINE_TOP}, {coarse_m1, FINE_TOP});
              step <= 4'd8;
            end
            4'd8: if (conv_start) step <= 4'd9;
            4'd9: if (conv_fail) restart_coarse();
                  else if (conv_done) begin
                    n_wr <= fine_held;
                    span <= 4'd0;
                    step <= 4'd10;
                  end
            4'd10, 4'd11, 4'd12, 4'd13: begin
              if (span_fits || (step == 4'd13 && span == 4'd0)) span <= span_try;
              step <= step + 4'd1;
            end
            default: begin
              if (step_up) begin
                coarse_try <= coarse_try + 3'd1;
                remainder  <= remainder - $signed({4'b0, coarse_counts});
              end else if (step_down) begin
                coarse_try <= coarse_try - 3'd1;
                remainder  <= remainder + $signed({4'b0, coarse_counts});
              end else begin
                write_master({coarse_try, FINE_MID}, {coarse_try, FINE_MID});
                lead_verified <= 1'b1;
                ref_verified  <= 1'b1;
                enter_track();
              end
            end
          endcase

          // ------------------------------------------------ tracking
          S_TRACK: if (selftest_write) begin
            state <= S_SELFTEST;
            step  <= X_CENTRE;
            lock  <= 1'b0;
            pass  <= 1'b0;

          // The resume slot waits out the slot timer, which also keeps the
          // done of the dropped conversion out of the synchroniser.
          end else if (hold) begin
            state      <= S_HOLD;
            step       <= T_RESUME;
            slot_timer <= 4'd0;
            mst_hold   <= 1'b1;

          end else begin
            if (lock_rise) lock <= 1'b1;

            if (slave_moves) begin
              {coarse_s, fine_s} <= slave_next;
              code_wr_s          <= 1'b1;
            end

            case (step)
              T_REQUEST: if (conv_start) begin
                slot_timer <= 4'd0;
                if (lock) begin
                  cadence <= cadence + 4'd1;
                  step    <= conv_win ? T_SLOT_WREF : T_SLOT_REF;
                end else
                  step    <= conv_sel == SEL_LEAD   ? T_LEAD      :
                             conv_sel == SEL_MASTER ? T_MASTER    :
                             conv_win               ? T_WREF      : T_REF_CHECK;
              end

              T_RESUME: if (conv_start) begin
                step       <= T_SLOT_REF;
                slot_timer <= 4'd0;
              end

              T_WREF, T_SLOT_WREF: if (conv_bad) lose_track();
                                   else if (conv_good) begin
                                     n_wr <= count[7:0];
                                     if (!lock) cadence <= 4'd0;
                                     step <= step == T_WREF ? T_MASTER_REQUEST : T_SLOT_MASTER;
                                   end

              T_MASTER_REQUEST, T_SLOT_MASTER: if (conv_start) step <= T_MASTER;
              T_SLOT_WREF_REQ:                 if (conv_start) step <= T_SLOT_WREF;

              T_SLOT_REF: if (conv_bad) lose_track();
                          else if (conv_good) begin
                            if (error_abs > 11'd1) lose_track();
                            else step <= T_SLOT_WREF_REQ;
                          end

              T_LEAD: if (conv_bad) fall_back();
                      else if (conv_good) begin
                        if (lead_ok) begin
                          lead_verified <= 1'b1;
                          step          <= T_REQUEST;
                        end else fall_back();
                      end

              // A match opens the first locked slot when the slave is already
              // in place, and the check stands for that slot's full N_ref.
              T_REF_CHECK: if (conv_bad) fall_back();
                           else if (conv_good) begin
                             if (error_abs > 11'd1) fall_back();
                             else begin
                               ref_verified <= 1'b1;
                               if (held && slave_equal) begin
                                 lock    <= 1'b1;
                                 cadence <= 4'd0;
                                 step    <= T_SLOT_WREF_REQ;
                               end else step <= T_REQUEST;
                             end
                           end

              default: if (conv_bad) lose_track();
                       else if (conv_good) begin
                         big_last   <= big_error;
                         last_error <= error_byte;
                         remainder  <= $signed({2'b0, n_ref}) + $signed({error[10], error});
                         step       <= T_REQUEST;
                         if (!lock) cadence <= cadence + 4'd1;
                         if (lock && big_error && big_last) restart_coarse();
                         else if (dead_zone) begin
                           if (!held) quiet_updates <= quiet_updates + 3'd1;
                         end else if (saturated) lose_track();
                         else if (edge_move) begin
                           if (held) quiet_updates <= LOCK_COUNT - 3'd1;
                           edge_moved <= 1'b1;
                           write_master(code_a_next, code_b_next);
                         end else begin
                           quiet_updates <= 3'd0;
                           edge_moved    <= 1'b0;
                           write_master(code_a_next, code_b_next);
                         end
                       end
            endcase

            // The slots count from the edge that raises LOCK
            if (lock_rise) cadence <= 4'd0;
          end

          // ------------------------------------------------ hold
          // mst_hold is high exactly while the state is HOLD and falls on the
          // edge that returns to TRACK. conv_abort still holds arm low at that
          // edge, so the master line restarts at least one clk_q cycle (four
          // CLK cycles) before the first conversion is armed.
          S_HOLD: begin
            mst_hold <= hold;
            if (!hold) state <= S_TRACK;
          end

          // ------------------------------------------------ self-test
          // Both master segments start at A's coarse code and fine code 8, so
          // that a master at either end of its range can still move both ways.
          // LOL is never set here, and the slave keeps its code. The result of
          // the lead source waits in big_last, which only TRACK reads otherwise.
          S_SELFTEST: case (step)
            X_CENTRE: begin
              write_master({coarse_m1, FINE_MID}, {coarse_m1, FINE_MID});
              step <= X_SETTLE;
            end
            X_SETTLE:    step <= X_LEAD;
            X_LEAD:      if (conv_start) step <= X_LEAD_READ;
            X_LEAD_READ: if (conv_fail) step <= X_END;
                         else if (conv_done) begin
                           if (code_rises) write_master(code_a_next, code_b_next);
                           big_last <= code_rises;
                           step     <= X_LAG;
                         end
            X_LAG:       if (conv_start) step <= X_LAG_READ;
            X_LAG_READ:  if (conv_fail) step <= X_END;
                         else if (conv_done) begin
                           if (code_falls) write_master(code_a_next, code_b_next);
                           pass <= big_last && code_falls;
                           step <= X_END;
                         end
            default: begin
              state   <= S_COARSE;
              step    <= 4'd0;
              refresh <= 1'b1;
            end
          endcase

          default: ;
        endcase
      end
    end

endmodule
