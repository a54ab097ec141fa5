// ---------------------------------------------------------------------------
// tb_logic.sv   self-checking bench of the DLL controller
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module tb_logic;

  // ------------------------------------------------------------------ limits
  localparam real ERROR_LIMIT_PS = 30.0;
  localparam real LOCK_LIMIT_NS  = 5000.0;
  localparam int  OUTPUT_BITS    = 43;

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_STATUS = 4'd1;
  localparam logic [3:0] ADDR_PERIOD = 4'd2;
  localparam logic [3:0] ADDR_CODE_M = 4'd3;
  localparam logic [3:0] ADDR_CODE_S = 4'd4;
  localparam logic [3:0] ADDR_TRIM   = 4'd5;
  localparam logic [3:0] ADDR_NREF_L = 4'd6;
  localparam logic [3:0] ADDR_NREF_H = 4'd7;
  localparam logic [3:0] ADDR_ERROR  = 4'd8;
  localparam logic [3:0] ADDR_STEP   = 4'd9;
  localparam logic [3:0] ADDR_SPAN   = 4'd10;
  localparam logic [3:0] ADDR_OFFSET = 4'd11;

  localparam logic [7:0] CTRL_EN       = 8'h01;
  localparam logic [7:0] CTRL_HOLD     = 8'h03;
  localparam logic [7:0] CTRL_SELFTEST = 8'h05;
  localparam logic [7:0] CTRL_WARM     = 8'h09;

  localparam logic [2:0] S_RESET    = 3'd0;
  localparam logic [2:0] S_CAL      = 3'd1;
  localparam logic [2:0] S_COARSE   = 3'd2;
  localparam logic [2:0] S_TRACK    = 3'd3;
  localparam logic [2:0] S_HOLD     = 3'd4;
  localparam logic [2:0] S_SELFTEST = 3'd5;

  localparam logic [1:0] SEL_REF    = 2'b00;
  localparam logic [1:0] SEL_MASTER = 2'b01;
  localparam logic [1:0] SEL_LEAD   = 2'b10;
  localparam logic [1:0] SEL_LAG    = 2'b11;

  // what the controller acted on when LOL rose
  localparam int CAUSE_NONE  = 0;
  localparam int CAUSE_FAIL  = 1;
  localparam int CAUSE_REF   = 2;
  localparam int CAUSE_END   = 3;
  localparam int CAUSE_ERROR = 4;
  localparam int CAUSE_MISSED = 5;

  // ------------------------------------------------------------------ stimulus
  real        period_ps = 2500.0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       kill_done = 1'b0;
  logic       force_ovf = 1'b0;

  logic [7:0] reg_rdata;
  logic       clk90, clk_q, lock, lol, pass;

  // each coarse step's difference from the segments' COARSE_PS
  real        step_extra_ps [7];

  always begin
    #(period_ps / 2.0) clk = 1'b1;
    #(period_ps / 2.0) clk = 1'b0;
  end

  dll_loop loop (.*);

  logic [6:0] code_a, code_b, code_s;

  assign code_a = {loop.coarse_m1, loop.fine_m1};
  assign code_b = {loop.coarse_m2, loop.fine_m2};
  assign code_s = {loop.coarse_s, loop.fine_s};

  // position in LSBs at the controller's K
  function automatic int position(input logic [6:0] code);
    return int'(code[6:4]) * int'(loop.dut.span) + int'(code[3:0]);
  endfunction

  // ------------------------------------------------------------------ CLK90 phase
  realtime clk_rise = 0.0;
  real     phase_error_ps = 0.0;
  int      clk90_edges = 0;

  always @(posedge clk) clk_rise = $realtime;

  always @(posedge clk90) begin
    phase_error_ps = ($realtime - clk_rise) - period_ps / 4.0;
    clk90_edges    = clk90_edges + 1;
  end

  // master line against half a period, which the dead zone holds within two steps
  realtime start_fall = 0.0;
  real     master_error_ps = 0.0;

  always @(negedge loop.clk_t) start_fall = $realtime;
  always @(negedge loop.mst)   master_error_ps = ($realtime - start_fall) - period_ps / 2.0;

  // ------------------------------------------------------------------ protocol monitor
  int         violations = 0;
  int         arm_rises = 0;
  int         master_writes = 0;
  int         coarse_entries = 0;
  int         cal_entries = 0;
  int         slave_writes = 0;
  logic [6:0] last_master_write = 7'd0;
  logic [6:0] first_slave_write = 7'd0;
  logic       prev_arm = 1'b0, prev_wr_m = 1'b0, prev_wr_s = 1'b0, prev_win = 1'b0;
  logic [1:0] prev_sel = 2'd0;
  logic [2:0] prev_state = 3'd0;
  logic [6:0] prev_code_m = 7'd0, prev_code_a = 7'd0, prev_code_s = 7'd0;

  // Slave moves of more than two LSBs or plain coarse steps, and master
  // writes in TRACK that leave L_A - L_B outside 0 to 1, counted over the
  // whole bench as well as flagged in each case.
  int         slave_wide_moves = 0;
  int         slave_coarse_steps = 0;
  int         slave_moves_checked = 0;
  int         master_apart = 0;
  int         slave_distance;

  // window master results since TRACK was entered, and their number when
  // the slave first moved
  int         track_results = 0;
  int         first_slave_result = -1;

  int         cycle_count = 0;
  int         arm_cycle = 0, longest_conversion = 0;

  // Conversion kinds, named by stop and window
  localparam int K_FULL_REF   = 0;
  localparam int K_WINDOW_REF = 1;
  localparam int K_WINDOW_MST = 2;
  localparam int K_FULL_MST   = 3;
  localparam int K_LEAD       = 4;
  localparam int K_LAG        = 5;
  localparam int K_OTHER      = 6;

  function automatic int kind_of(input logic [1:0] sel, input logic win);
    case ({sel, win})
      {SEL_REF, 1'b0}:    return K_FULL_REF;
      {SEL_REF, 1'b1}:    return K_WINDOW_REF;
      {SEL_MASTER, 1'b1}: return K_WINDOW_MST;
      {SEL_MASTER, 1'b0}: return K_FULL_MST;
      {SEL_LEAD, 1'b0}:   return K_LEAD;
      {SEL_LAG, 1'b0}:    return K_LAG;
      default:            return K_OTHER;
    endcase
  endfunction

  function automatic string kind_text(input int kind);
    case (kind)
      K_FULL_REF:   return "F";
      K_WINDOW_REF: return "R";
      K_WINDOW_MST: return "M";
      K_FULL_MST:   return "N";
      K_LEAD:       return "L";
      K_LAG:        return "G";
      default:      return "?";
    endcase
  endfunction

  // Locked slots: a window reference and then a window master conversion,
  // with a full N_ref conversion ahead of them in every 16th slot.
  int         slot_phase = 0;
  int         last_slot_cycle = -1;
  int         slot_min = 0, slot_max = 0, slot_faults = 0;
  int         locked_slots = 0;
  int         last_full_slot = -1;
  int         full_min = 0, full_max = 0, full_slots = 0;
  int         slot_end_cycle = -1;
  int         idle_min = 0;

  task automatic clear_slots;
    last_slot_cycle = -1;
    slot_min        = 1000;
    slot_max        = 0;
    slot_faults     = 0;
    locked_slots    = 0;
    slot_end_cycle  = -1;
    idle_min        = 1000;
    last_full_slot  = -1;
    full_min        = 1000;
    full_max        = 0;
    full_slots      = 0;
  endtask

  task automatic slot_start(input bit full);
    if (last_slot_cycle >= 0) begin
      if (cycle_count - last_slot_cycle < slot_min) slot_min = cycle_count - last_slot_cycle;
      if (cycle_count - last_slot_cycle > slot_max) slot_max = cycle_count - last_slot_cycle;
    end
    if (slot_end_cycle >= 0 && cycle_count - slot_end_cycle < idle_min) idle_min = cycle_count - slot_end_cycle;
    slot_end_cycle  = -1;
    last_slot_cycle = cycle_count;
    locked_slots    = locked_slots + 1;
    if (full) begin
      if (last_full_slot >= 0) begin
        if (locked_slots - last_full_slot < full_min) full_min = locked_slots - last_full_slot;
        if (locked_slots - last_full_slot > full_max) full_max = locked_slots - last_full_slot;
      end
      last_full_slot = locked_slots;
      full_slots     = full_slots + 1;
    end
  endtask

  // Unlocked TRACK: N_wr before the first window master conversion after
  // every entry, and a window reference again before every fifth update.
  // -1 means no N_wr since the entry.
  int         updates_since_ref = -1;
  int         track_sequence_faults = 0;
  string      track_kinds = "";

  task automatic flag(input string what);
    violations = violations + 1;
    if (violations <= 10) $display("PROTOCOL %0t ps %s", $realtime, what);
  endtask

  logic was_running = 1'b0;
  int   kind;
  int   hold_pin_faults = 0;

  // master line edges, and the first arm after mst_hold falls, in ps from the fall
  int      master_edges = 0;
  realtime hold_fall = 0.0;
  real     arm_after_hold_ps = -1.0;

  always @(loop.mst) master_edges = master_edges + 1;

  always @(negedge loop.mst_hold) begin
    hold_fall         = $realtime;
    arm_after_hold_ps = -1.0;
  end

  always @(posedge loop.tdc_arm) if (arm_after_hold_ps < 0.0) arm_after_hold_ps = $realtime - hold_fall;

  always @(posedge clk_q) begin
    #1;
    if (was_running && rst_n) begin
    if (loop.code_wr_m && prev_wr_m) flag("master write longer than one cycle");
    if (loop.code_wr_s && prev_wr_s) flag("slave write longer than one cycle");
    // Preset writes load the code registers while the controller is stopped,
    // and the warm start then writes them out.
    if (loop.dut.enable) begin
      if ((code_b != prev_code_m || code_a != prev_code_a) && !loop.code_wr_m) flag("master code moved without a write");
      if ({loop.coarse_s, loop.fine_s} != prev_code_s && !loop.code_wr_s) flag("slave code moved without a write");
    end
    if (loop.code_wr_s && loop.dut.enable) begin
      slave_distance      = position(code_s) - position(prev_code_s);
      slave_moves_checked = slave_moves_checked + 1;
      if (slave_distance > 2 || slave_distance < -2) begin
        slave_wide_moves = slave_wide_moves + 1;
        flag($sformatf("slave moved from %s to %s, %0d LSBs", code_text(prev_code_s), code_text(code_s), slave_distance));
      end
      if (code_s[6:4] != prev_code_s[6:4] && code_s[3:0] == prev_code_s[3:0]) begin
        slave_coarse_steps = slave_coarse_steps + 1;
        flag($sformatf("slave took a plain coarse step from %s to %s", code_text(prev_code_s), code_text(code_s)));
      end
    end
    if (loop.code_wr_m && loop.dut.state == S_TRACK
        && (position(code_a) - position(code_b) < 0 || position(code_a) - position(code_b) > 1)) begin
      master_apart = master_apart + 1;
      flag($sformatf("master segments %s and %s apart", code_text(code_a), code_text(code_b)));
    end
    if (loop.tdc_arm && !prev_arm && (loop.code_wr_m || loop.code_wr_s)) flag("arm raised with a code write");
    if (loop.mst_hold !== (loop.dut.state == S_HOLD)) begin
      hold_pin_faults = hold_pin_faults + 1;
      flag("mst_hold differs from the HOLD state");
    end
    if (loop.tdc_arm && prev_arm && loop.tdc_sel != prev_sel) flag("select moved while armed");
    if (loop.tdc_arm && prev_arm && loop.tdc_win != prev_win) flag("window bit moved while armed");
    if (loop.tdc_arm && !prev_arm && (loop.tdc_sel != prev_sel || loop.tdc_win != prev_win))
      flag("select or window bit set on the arming edge");
    if (loop.dut.state == S_TRACK && prev_state != S_TRACK) begin
      updates_since_ref  = -1;
      track_kinds        = "";
      track_results      = 0;
      first_slave_result = -1;
    end
    if (loop.code_wr_s && loop.dut.state == S_TRACK && first_slave_result < 0) first_slave_result = track_results;
    if (!lock) slot_phase = 0;
    if (loop.tdc_arm && !prev_arm) begin
      arm_rises = arm_rises + 1;
      arm_cycle = cycle_count;
      kind      = kind_of(loop.tdc_sel, loop.tdc_win);
      if (loop.tdc_win && loop.dut.state != S_TRACK) flag("window conversion outside TRACK");
      if (loop.dut.state == S_TRACK && kind != K_FULL_REF && kind != K_WINDOW_REF && kind != K_WINDOW_MST
          && kind != K_LEAD)
        flag($sformatf("conversion %s in TRACK", kind_text(kind)));
      if (lock) begin
        case (kind)
          K_FULL_REF: begin
            if (slot_phase != 0) slot_faults = slot_faults + 1;
            slot_start(1'b1);
            slot_phase = 1;
          end
          K_WINDOW_REF: begin
            if (slot_phase == 0) slot_start(1'b0);
            else if (slot_phase != 1) slot_faults = slot_faults + 1;
            slot_phase = 2;
          end
          K_WINDOW_MST: begin
            if (slot_phase != 2) slot_faults = slot_faults + 1;
            slot_phase = 0;
          end
          default: slot_faults = slot_faults + 1;
        endcase
      end else if (loop.dut.state == S_TRACK) begin
        if (track_kinds.len() < 64) track_kinds = {track_kinds, kind_text(kind)};
        if (kind == K_WINDOW_REF) begin
          if (updates_since_ref >= 0 && updates_since_ref < 4) begin
            track_sequence_faults = track_sequence_faults + 1;
            flag($sformatf("window reference after %0d updates", updates_since_ref));
          end
          updates_since_ref = 0;
        end else if (kind == K_WINDOW_MST) begin
          if (updates_since_ref < 0 || updates_since_ref >= 4) begin
            track_sequence_faults = track_sequence_faults + 1;
            flag(updates_since_ref < 0 ? "window master conversion with no N_wr since TRACK began"
                                       : "fifth update without a window reference");
          end
          if (updates_since_ref >= 0) updates_since_ref = updates_since_ref + 1;
        end
      end
    end
    if (!loop.tdc_arm && prev_arm && cycle_count - arm_cycle > longest_conversion)
      longest_conversion = cycle_count - arm_cycle;
    if (!loop.tdc_arm && prev_arm && lock && slot_phase == 0) slot_end_cycle = cycle_count;
    if (loop.code_wr_m) begin
      master_writes     = master_writes + 1;
      last_master_write = code_b;
    end
    if (loop.code_wr_s) begin
      if (slave_writes == 0) first_slave_write = {loop.coarse_s, loop.fine_s};
      slave_writes = slave_writes + 1;
    end
    if (loop.dut.state == S_COARSE && prev_state != S_COARSE) coarse_entries = coarse_entries + 1;
    if (loop.dut.state == S_CAL && prev_state != S_CAL) cal_entries = cal_entries + 1;
    end
    was_running = rst_n;
    cycle_count = cycle_count + 1;
    prev_arm    = loop.tdc_arm;
    prev_wr_m   = loop.code_wr_m;
    prev_wr_s   = loop.code_wr_s;
    prev_sel    = loop.tdc_sel;
    prev_win    = loop.tdc_win;
    prev_state  = loop.dut.state;
    prev_code_m = code_b;
    prev_code_a = code_a;
    prev_code_s = {loop.coarse_s, loop.fine_s};
  end

  // ------------------------------------------------------------------ conversion monitor
  // Sampled on the clk_q edge that takes each count, before the controller
  // acts on it. A window count is judged against N_wr, a full one against N_ref.
  int         conversions = 0;
  int         conversions_at_update = 0;
  int         first_kinds [32];
  int         conversions_at_lock = 0;
  int         first_master_error = 0;
  bit         first_master_seen = 1'b0;
  logic [1:0] last_conv_sel = SEL_REF;
  int         last_conv_kind = K_OTHER;
  int         locked_updates = 0;
  int         locked_off_error = 0;
  int         locked_error = 0;
  int         target_error = 0;
  int         conv_error = 0;
  realtime    warm_edge = -1.0;
  realtime    lock_edge = -1.0;
  realtime    locked_update_edge = -1.0;

  function automatic string kinds_text(input int count);
    string text;
    text = "";
    for (int i = 0; i < count && i < 32; i++) text = {text, kind_text(first_kinds[i])};
    return text;
  endfunction

  always @(posedge clk_q) begin
    if (loop.dut.warm_start) begin
      warm_edge          = $realtime;
      conversions        = 0;
      first_master_seen  = 1'b0;
      lock_edge          = -1.0;
      locked_update_edge = -1.0;
    end
    if (loop.dut.tdc_if.conv_done) begin
      conversions    = conversions + 1;
      last_conv_sel  = loop.tdc_sel;
      last_conv_kind = kind_of(loop.tdc_sel, loop.tdc_win);
      if (conversions <= 32) first_kinds[conversions - 1] = last_conv_kind;
      conv_error = loop.tdc_win ? int'(loop.tdc_count) - int'(loop.dut.seq.n_wr)
                                : int'(loop.tdc_count) - int'(loop.dut.n_ref);
      if (last_conv_kind == K_WINDOW_MST && loop.dut.state == S_TRACK) track_results = track_results + 1;
      if (last_conv_kind == K_WINDOW_MST && !first_master_seen) begin
        first_master_error = conv_error;
        first_master_seen  = 1'b1;
      end
      if (lock && last_conv_kind == K_WINDOW_MST) begin
        locked_error   = conv_error;
        locked_updates = locked_updates + 1;
        if (locked_error != target_error) locked_off_error = locked_off_error + 1;
        if (locked_update_edge < 0.0) begin
          locked_update_edge    = $realtime;
          conversions_at_update = conversions;
        end
      end
    end
  end

  always @(posedge lock)
    if (lock_edge < 0.0) begin
      lock_edge           = $realtime;
      conversions_at_lock = conversions;
    end

  // ------------------------------------------------------------------ LOL cause
  // The conversion result on the clk_q edge that raises LOL. A master count
  // taken with the code at either end reads as a saturation, and a window
  // count above N_ref less the offset as a missed stop.
  int last_result = CAUSE_NONE;
  int lol_cause   = CAUSE_NONE;

  always @(posedge clk_q)
    if (loop.dut.tdc_if.conv_fail) last_result = CAUSE_FAIL;
    else if (loop.dut.tdc_if.conv_done)
      last_result = loop.tdc_win && int'(loop.tdc_count) > int'(loop.dut.n_ref) - int'($signed(loop.dut.offset))
                                              ? CAUSE_MISSED :
                    loop.tdc_sel == SEL_REF ? CAUSE_REF :
                    code_a == 7'h7f || code_b == 7'h00 ? CAUSE_END
                                                                                                : CAUSE_ERROR;

  always @(posedge lol) lol_cause = last_result;

  function automatic string cause_text(input int cause);
    case (cause)
      CAUSE_FAIL:  return "failed conversion";
      CAUSE_REF:   return "N_ref moved";
      CAUSE_END:   return "code at its end";
      CAUSE_ERROR: return "coarse error";
      CAUSE_MISSED: return "missed stop";
      default:     return "none";
    endcase
  endfunction

  // ------------------------------------------------------------------ self-test monitor
  int         selftest_writes = 0;
  int         selftest_slave_writes = 0;
  int         selftest_arms = 0;
  int         selftest_apart = 0;
  logic [6:0] selftest_code [3];
  logic [1:0] selftest_sel [2];
  logic       selftest_win [2];
  logic       selftest_prev_arm = 1'b0;

  task automatic clear_selftest;
    selftest_writes       = 0;
    selftest_slave_writes = 0;
    selftest_arms         = 0;
    selftest_apart        = 0;
    selftest_code         = '{7'h7f, 7'h7f, 7'h7f};
    selftest_sel          = '{2'b00, 2'b00};
    selftest_win          = '{1'b1, 1'b1};
  endtask

  always @(posedge clk_q) begin
    #1;
    if (loop.dut.state == S_SELFTEST) begin
      if (loop.code_wr_m) begin
        if (selftest_writes < 3) selftest_code[selftest_writes] = code_b;
        if (code_a != code_b) selftest_apart = selftest_apart + 1;
        selftest_writes = selftest_writes + 1;
      end
      if (loop.code_wr_s) selftest_slave_writes = selftest_slave_writes + 1;
      if (loop.tdc_arm && !selftest_prev_arm) begin
        if (selftest_arms < 2) begin
          selftest_sel[selftest_arms] = loop.tdc_sel;
          selftest_win[selftest_arms] = loop.tdc_win;
        end
        selftest_arms = selftest_arms + 1;
      end
    end
    selftest_prev_arm = loop.tdc_arm;
  end

  // ------------------------------------------------------------------ reference dither
  // While dither_on is set, the window reference counts read dither_steps in
  // turn, the next one from the cycle after each window reference is taken.
  // Unlocked window master results in TRACK are counted from the first one
  // inside the zone, and a result that leaves the code as it was outside the
  // zone, or moves it inside, is a zone fault.
  bit dither_on = 1'b0;
  int dither_steps [2] = '{0, 0};
  int dither_index = 0;
  int unlocked_updates = 0;
  int first_zone_update = -1;
  int zone_faults = 0;
  int result_error;
  bit result_in_zone, result_taken;

  always @(negedge clk_q)
    if (dither_on && loop.dut.tdc_if.conv_done && loop.tdc_sel == SEL_REF && loop.tdc_win) begin
      @(posedge clk_q) #1;
      dither_index          = dither_index + 1;
      loop.reference_offset = dither_steps[dither_index % 2];
    end

  always @(posedge clk_q) begin
    result_taken = loop.dut.tdc_if.conv_done && loop.tdc_sel == SEL_MASTER && loop.tdc_win
                   && loop.dut.state == S_TRACK && !lock && loop.dut.seq.step == 4'd3;
    if (result_taken) begin
      result_error     = int'(loop.tdc_count) - int'(loop.dut.seq.n_wr);
      result_in_zone   = result_error <= 1
                         && result_error >= (5 * int'(loop.dut.coarse_counts) <= 16 * int'(loop.dut.span) ? 0 : -1);
      unlocked_updates = unlocked_updates + 1;
      if (result_in_zone && first_zone_update < 0) first_zone_update = unlocked_updates;
      #1;
      if (result_in_zone == loop.code_wr_m && !lol && loop.dut.state == S_TRACK) zone_faults = zone_faults + 1;
    end
  end

  // ------------------------------------------------------------------ results
  int cases = 0;
  int failures = 0;

  task automatic report(input string name, input bit ok, input string reason);
    cases = cases + 1;
    if (!ok) failures = failures + 1;
    $display("CASE %s %s %s", name, ok ? "PASS" : "FAIL", reason);
  endtask

  // ------------------------------------------------------------------ helpers
  task automatic cycles(input int n);
    repeat (n) @(posedge clk_q);
  endtask

  `include "reg_port.svh"

  task automatic set_scale(input real s);
    loop.rx.scale            = s;
    loop.out_drv.scale       = s;
    loop.slave.scale         = s;
    loop.master_first.scale  = s;
    loop.master_second.scale = s;
    loop.rep_first.scale     = s;
    loop.rep_second.scale    = s;
    loop.tdc.scale           = s;
  endtask

  task automatic set_line_scale(input real s);
    loop.rx.scale            = s;
    loop.out_drv.scale       = s;
    loop.slave.scale         = s;
    loop.master_first.scale  = s;
    loop.master_second.scale = s;
    loop.rep_first.scale     = s;
    loop.rep_second.scale    = s;
  endtask

  task automatic start_case(input real clock_ps);
    rst_n     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = ADDR_CTRL;
    kill_done = 1'b0;
    force_ovf = 1'b0;
    loop.count_offset = 0;
    loop.reference_offset = 0;
    dither_on = 1'b0;
    set_scale(1.0);
    set_fine(loop.master_first.FINE_PS);
    foreach (step_extra_ps[c]) step_extra_ps[c] = 0.0;
    set_coarse_steps;
    loop.tdc.ring_ps = loop.tdc.RING_PS;
    loop.tdc.window_ps = loop.tdc.WINDOW_PS;
    period_ps = clock_ps;
    cycles(4);
    rst_n = 1'b1;
    cycles(2);
    violations     = 0;
    arm_rises      = 0;
    master_writes  = 0;
    slave_writes   = 0;
    coarse_entries = 0;
    cal_entries    = 0;
    locked_updates = 0;
    locked_off_error = 0;
    longest_conversion = 0;
    lol_cause = CAUSE_NONE;
  endtask

  task automatic wait_lock(input real limit_ns, output bit locked, output real took_ns);
    realtime begin_time;
    begin_time = $realtime;
    locked     = 1'b0;
    while (!locked && $realtime - begin_time < limit_ns * 1000.0) begin
      @(posedge clk_q);
      locked = lock;
    end
    took_ns = ($realtime - begin_time) / 1000.0;
  endtask

  task automatic wait_lol(input real limit_ns, output bit seen);
    realtime begin_time;
    begin_time = $realtime;
    seen       = 1'b0;
    while (!seen && $realtime - begin_time < limit_ns * 1000.0) begin
      @(posedge clk_q);
      seen = lol;
    end
  endtask

  // worst CLK90 phase error over n edges, with lock required throughout
  // LOL from the acquisition is read, and so cleared, before the window opens.
  // held also fails when the master sits outside the dead zone.
  task automatic worst_error(input int n, output real worst, output bit held);
    logic [7:0] status;
    real  master_worst;
    read_reg(ADDR_STATUS, status);
    clear_slots;
    worst        = 0.0;
    master_worst = 0.0;
    held         = 1'b1;
    repeat (n) begin
      @(posedge clk90) #1;
      if ($abs(phase_error_ps) > $abs(worst)) worst = phase_error_ps;
      if ($abs(master_error_ps) > $abs(master_worst)) master_worst = master_error_ps;
      if (!lock || lol) held = 1'b0;
    end
    if ($abs(master_worst) >= 2.0 * loop.tdc.step_ps) begin
      held = 1'b0;
      $display("NOTE master line %0.1f ps from T/2, step %0.2f ps", master_worst, loop.tdc.step_ps);
    end
  endtask

  // A positive lsb_ps sets every segment's fine LSB after the case's reset values
  task automatic acquire(input real clock_ps, input logic [7:0] period_code,
                         output bit locked, output real took_ns, input real lsb_ps = 0.0);
    start_case(clock_ps);
    if (lsb_ps > 0.0) set_fine(lsb_ps);
    write_reg(ADDR_PERIOD, period_code);
    write_reg(ADDR_CTRL, CTRL_EN);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
  endtask

  function automatic string code_text(input logic [6:0] code);
    return $sformatf("%0d/%0d", code[6:4], code[3:0]);
  endfunction

  // ------------------------------------------------------------------ warm-start presets
  typedef struct packed {
    logic [7:0] period;
    logic [3:0] trim;
    logic [9:0] n_ref;
    logic [7:0] step;
    logic [3:0] span;
    logic [6:0] code_m;
    logic [6:0] code_s;
  } presets_t;

  presets_t presets_400 = '0;
  presets_t presets_533 = '0;

  // what a PHY saves before a power-down, read through the register port
  task automatic save_presets(output presets_t saved);
    logic [7:0] value;
    read_reg(ADDR_PERIOD, value);
    saved.period = value;
    read_reg(ADDR_TRIM, value);
    saved.trim = value[3:0];
    read_reg(ADDR_NREF_L, value);
    saved.n_ref[7:0] = value;
    read_reg(ADDR_NREF_H, value);
    saved.n_ref[9:8] = value[1:0];
    read_reg(ADDR_STEP, value);
    saved.step = value;
    read_reg(ADDR_SPAN, value);
    saved.span = value[3:0];
    read_reg(ADDR_CODE_M, value);
    saved.code_m = value[6:0];
    read_reg(ADDR_CODE_S, value);
    saved.code_s = value[6:0];
  endtask

  task automatic restore(input presets_t saved);
    write_reg(ADDR_PERIOD, saved.period);
    write_reg(ADDR_TRIM,   {4'b0, saved.trim});
    write_reg(ADDR_NREF_L, saved.n_ref[7:0]);
    write_reg(ADDR_NREF_H, {6'b0, saved.n_ref[9:8]});
    write_reg(ADDR_STEP,   saved.step);
    write_reg(ADDR_SPAN,   {4'b0, saved.span});
    write_reg(ADDR_CODE_M, {1'b0, saved.code_m});
    write_reg(ADDR_CODE_S, {1'b0, saved.code_s});
    write_reg(ADDR_CTRL,   CTRL_WARM);
  endtask

  function automatic string presets_text(input presets_t saved);
    return $sformatf("PERIOD %0d, trim %0d, N_ref %0d, STEP %0d, SPAN %0d, master %s, slave %s",
                     saved.period, saved.trim, saved.n_ref, saved.step, saved.span,
                     code_text(saved.code_m), code_text(saved.code_s));
  endfunction

  // ------------------------------------------------------------------ behavioural loop counts
  // Counts that the behavioural loop gives for a master code, from its own
  // delays, to place a warm start's first error.
  function automatic real segment_ps(input logic [6:0] code);
    return loop.master_first.scale * (loop.master_first.MIN_PS + loop.master_first.coarse_ps * code[6:4]
                                      + loop.master_first.coarse_offset_ps[code[6:4]]
                                      + loop.master_first.fine_ps * code[3:0]);
  endfunction

  // Window conversions start on clk_c, half a period after clk_t, and stop
  // on the first delayed master fall after it.
  function automatic real window_ps();
    return loop.tdc.window_ps * loop.tdc.scale;
  endfunction

  function automatic int window_reference_count(input logic [3:0] trim);
    return $rtoi($ceil(window_ps() / loop.tdc.step_at(trim)));
  endfunction

  function automatic int window_error_of(input logic [6:0] first, input logic [6:0] second, input logic [3:0] trim);
    real interval;
    interval = segment_ps(first) + segment_ps(second) + 2.0 * loop.rep_first.scale * loop.rep_first.DELAY_PS
               + window_ps() - period_ps / 2.0;
    while (interval <= 0.0) interval = interval + period_ps;
    while (interval > period_ps) interval = interval - period_ps;
    return $rtoi($ceil(interval / loop.tdc.step_at(trim))) - window_reference_count(trim);
  endfunction

  function automatic int window_error(input logic [6:0] code, input logic [3:0] trim);
    return window_error_of(code, code, trim);
  endfunction

  // the code nearest in delay to near whose first window error is target
  task automatic code_for_error(input int target, input logic [3:0] trim, input logic [6:0] near,
                                output logic [6:0] code, output bit found);
    real best, distance;
    best  = 1.0e9;
    found = 1'b0;
    code  = near;
    for (int candidate = 0; candidate < 128; candidate++) begin
      distance = $abs(segment_ps(7'(candidate)) - segment_ps(near));
      if (window_error(7'(candidate), trim) == target && distance < best) begin
        best  = distance;
        code  = 7'(candidate);
        found = 1'b1;
      end
    end
  endtask

  // until the controller enters CAL, noting any LOCK on the way
  task automatic wait_fall_back(input int limit, output bit fell_back, output bit locked_early);
    int waited;
    waited       = 0;
    fell_back    = 1'b0;
    locked_early = 1'b0;
    while (!fell_back && waited < limit) begin
      @(posedge clk_q) #1;
      if (lock) locked_early = 1'b1;
      fell_back = loop.dut.state == S_CAL;
      waited    = waited + 1;
    end
  endtask

  // ------------------------------------------------------------------ cases
  int   reset_unknowns = 0;

  task automatic case_reset;
    logic [OUTPUT_BITS-1:0] outputs, unknown;
    unknown = '0;
    rst_n   = 1'b0;
    cycles(3);
    repeat (2) begin
      #100;
      outputs = {loop.reg_rdata, loop.tdc_arm, loop.tdc_sel, loop.tdc_win, loop.tdc_trim,
                 loop.code_wr_m, loop.code_wr_s, code_a, code_b,
                 loop.coarse_s, loop.fine_s, lock, lol, pass, loop.mst_hold};
      for (int i = 0; i < OUTPUT_BITS; i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;
      rst_n = 1'b1;
      cycles(3);
    end
    reset_unknowns = $countones(unknown);
    report("reset", reset_unknowns == 0,
           $sformatf("%0d of %0d output bits unknown in and after reset", reset_unknowns, OUTPUT_BITS));
  endtask

  task automatic case_lock(input string name, input real clock_ps, input logic [7:0] period_code);
    bit  locked, held;
    real took_ns, worst;
    acquire(clock_ps, period_code, locked, took_ns);
    if (!locked) begin
      report(name, 1'b0, $sformatf("no lock within %0.0f ns", LOCK_LIMIT_NS));
      return;
    end
    worst_error(400, worst, held);
    if (clock_ps == 2500.0) save_presets(presets_400);
    else                    save_presets(presets_533);
    report(name, held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0
                 && slot_min >= 16 && slot_max <= 24 && slot_faults == 0,
           $sformatf("lock in %0.0f ns, code %s, trim %0d, N_ref %0d, N_wr %0d, worst CLK90 error %0.1f ps, held %0d, slots %0d to %0d cycles, slot faults %0d, protocol faults %0d",
                     took_ns, code_text(code_b), loop.tdc_trim, loop.dut.n_ref,
                     loop.dut.seq.n_wr, worst, held, slot_min, slot_max, slot_faults, violations));
  endtask

  task automatic case_cal_fail;
    logic [7:0] status;
    int   arms_before;
    start_case(2500.0);
    loop.tdc.scale = 1.6;
    write_reg(ADDR_CTRL, CTRL_EN);
    #(3000.0 * 1000.0);
    arms_before = arm_rises;
    #(1000.0 * 1000.0);
    read_reg(ADDR_STATUS, status);
    report("cal_fail", status[2] && !status[0] && !lock && status[6:4] == S_CAL
                       && arm_rises == arms_before && master_writes == 0 && violations == 0,
           $sformatf("status %02h, trim %0d, cal_fail %0d, lock %0d, arms in the last us %0d, master writes %0d, protocol faults %0d",
                     status, loop.tdc_trim, status[2], lock, arm_rises - arms_before, master_writes, violations));
  endtask

  task automatic case_period_write;
    bit  locked, left, held;
    real took_ns, worst;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("period_write", 1'b0, "no first lock");
      return;
    end
    write_reg(ADDR_PERIOD, 8'd246);
    cycles(1);
    left = !lock && loop.dut.state == S_CAL;
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("period_write", left && locked && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("CAL entered %0d, relock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     left, locked, took_ns, worst, violations));
  endtask

  task automatic case_done_lost;
    bit  locked, seen, held, restarted;
    real took_ns, worst;
    logic [7:0] status;
    int  entries;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("done_lost", 1'b0, "no first lock");
      return;
    end
    entries   = coarse_entries;
    kill_done = 1'b1;
    wait_lol(1000.0, seen);
    cycles(2);
    restarted = coarse_entries > entries && !lock && last_master_write == 7'h08;
    cycles(200);
    kill_done = 1'b0;
    read_reg(ADDR_STATUS, status);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("done_lost", seen && lol_cause == CAUSE_FAIL && restarted && status[1] && locked && held
                        && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("LOL %0d from %s, COARSE from 0/8 %0d, LOL read %0d, relock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     seen, cause_text(lol_cause), restarted, status[1], locked, took_ns, worst, violations));
  endtask

  task automatic case_overflow;
    bit  locked, seen, held, restarted;
    real took_ns, worst;
    int  entries;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("overflow", 1'b0, "no first lock");
      return;
    end
    entries = coarse_entries;
    @(posedge loop.tdc_arm);
    force_ovf = 1'b1;
    @(posedge loop.tdc_done);
    cycles(1);
    fork
      begin
        @(negedge loop.tdc_arm);
        force_ovf = 1'b0;
      end
    join_none
    // LOL within the synchroniser's latency of the done, well ahead of the time-out
    wait_lol(4.0 * period_ps * 4.0 / 1000.0, seen);
    cycles(2);
    restarted = coarse_entries > entries;
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("overflow", seen && lol_cause == CAUSE_FAIL && restarted && locked && held
                       && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("LOL %0d from %s, COARSE restarted %0d, relock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     seen, cause_text(lol_cause), restarted, locked, took_ns, worst, violations));
  endtask

  // The master is then 312 ps early against clk_c, which the window reads as
  // a coarse error in two successive updates before any N_ref conversion.
  task automatic case_frequency_step;
    bit  locked, seen, held;
    real took_ns, worst;
    acquire(1876.0, 8'd188, locked, took_ns);
    if (!locked) begin
      report("frequency_step", 1'b0, "no first lock at 533 MHz");
      return;
    end
    @(posedge clk);
    period_ps = 2500.0;
    wait_lol(1000.0, seen);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("frequency_step", seen && lol_cause == CAUSE_ERROR && locked && held && $abs(worst) <= ERROR_LIMIT_PS
                             && violations == 0,
           $sformatf("533 to 400 MHz: LOL %0d from %s, relock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     seen, cause_text(lol_cause), locked, took_ns, worst, violations));
  endtask

  // The window follows the master while N_ref is watched every 16th slot,
  // so LOL may wait up to 16 slots of 16 cycles.
  task automatic case_drift;
    bit  locked, seen, held;
    real took_ns, worst;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("drift", 1'b0, "no first lock");
      return;
    end
    set_scale(1.075);
    wait_lol(17.0 * 16.0 * 4.0 * period_ps / 1000.0, seen);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("drift", seen && lol_cause == CAUSE_REF && locked && held && $abs(worst) <= ERROR_LIMIT_PS
                    && violations == 0,
           $sformatf("delays +7.5 %%: LOL %0d from %s, locked %0d after %0.0f ns, code %s, worst CLK90 error %0.1f ps, protocol faults %0d",
                     seen, cause_text(lol_cause), locked, took_ns, code_text(code_b), worst,
                     violations));
  endtask

  // Warm start with the master a whole coarse step off, which TRACK walks back
  task automatic case_preset(input string name, input bit above);
    bit   locked, held, first_ok;
    real  took_ns, worst;
    logic [6:0] lock_code, preset;
    presets_t   saved;
    lock_code = presets_400.code_m;
    if (above) preset = {lock_code[6:4] == 3'd7 ? 3'd6 : lock_code[6:4] + 3'd1, lock_code[3:0]};
    else       preset = {lock_code[6:4] == 3'd0 ? 3'd1 : lock_code[6:4] - 3'd1, lock_code[3:0]};
    saved        = presets_400;
    saved.code_m = preset;
    start_case(2500.0);
    restore(saved);
    wait (master_writes > 0);
    first_ok = last_master_write == preset;
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report(name, first_ok && locked && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0
                 && cal_entries == 0 && coarse_entries == 0,
           $sformatf("warm start at %s, started there %0d, lock %0d in %0.0f ns, code %s, CAL or COARSE entered %0d, worst CLK90 error %0.1f ps, protocol faults %0d",
                     code_text(preset), first_ok, locked, took_ns, code_text(code_b),
                     cal_entries + coarse_entries, worst, violations));
  endtask

  task automatic case_slow_detector;
    bit  locked, held;
    real took_ns, worst;
    start_case(2500.0);
    loop.tdc.scale = 1.17;
    write_reg(ADDR_CTRL, CTRL_EN);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("slow_detector", locked && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("ring 351 ps, step %0.2f ps: lock %0d in %0.0f ns, longest conversion %0d of 16 cycles, worst CLK90 error %0.1f ps, protocol faults %0d",
                     loop.tdc.step_ps, locked, took_ns, longest_conversion, worst, violations));
  endtask

  task automatic case_line_drift;
    bit  locked, held, kept, followed;
    real took_ns, worst;
    logic [6:0] start_code;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("line_drift", 1'b0, "no first lock");
      return;
    end
    worst_error(10, worst, held);
    start_code = code_b;
    set_line_scale(1.03);
    kept = 1'b1;
    repeat (300) begin
      @(posedge clk_q);
      if (!lock || lol) kept = 1'b0;
    end
    followed = {loop.coarse_s, loop.fine_s} == code_b;
    worst_error(400, worst, held);
    report("line_drift", kept && followed && held && code_b != start_code
                         && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("line +3 %%: lock kept %0d, code %s to %s, slave followed %0d, worst CLK90 error %0.1f ps, protocol faults %0d",
                     kept, code_text(start_code), code_text(code_b), followed, worst, violations));
  endtask

  task automatic case_line_step;
    bit  locked, seen, held;
    real took_ns, worst;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("line_step", 1'b0, "no first lock");
      return;
    end
    worst_error(10, worst, held);
    set_line_scale(1.3);
    wait_lol(1000.0, seen);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("line_step", seen && lol_cause == CAUSE_ERROR && locked && held && $abs(worst) <= ERROR_LIMIT_PS
                        && violations == 0,
           $sformatf("line +30 %%: LOL %0d from %s, relock %0d in %0.0f ns, code %s, worst CLK90 error %0.1f ps, protocol faults %0d",
                     seen, cause_text(lol_cause), locked, took_ns, code_text(code_b), worst,
                     violations));
  endtask

  task automatic case_saturation;
    bit  seen, ever_locked;
    int  entries;
    start_case(1876.0);
    loop.slave.scale         = 2.2;
    loop.master_first.scale  = 2.2;
    loop.master_second.scale = 2.2;
    write_reg(ADDR_PERIOD, 8'd188);
    write_reg(ADDR_CTRL, CTRL_EN);
    wait_lol(LOCK_LIMIT_NS, seen);
    entries     = coarse_entries;
    ever_locked = 1'b0;
    repeat (400) begin
      @(posedge clk_q);
      if (lock) ever_locked = 1'b1;
    end
    report("saturation", seen && lol_cause == CAUSE_END && !ever_locked && coarse_entries > entries
                         && violations == 0,
           $sformatf("minimum master delay above T/2 at 533 MHz: LOL %0d from %s, lock seen %0d, COARSE restarts %0d in 400 cycles, protocol faults %0d",
                     seen, cause_text(lol_cause), ever_locked, coarse_entries - entries, violations));
  endtask

  task automatic case_enable_toggle;
    bit  locked, held, dropped;
    real took_ns, worst;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("enable_toggle", 1'b0, "no first lock");
      return;
    end
    write_reg(ADDR_CTRL, 8'h00);
    cycles(20);
    dropped = !lock && loop.dut.state == 2'd0 && !loop.tdc_arm;
    write_reg(ADDR_CTRL, CTRL_EN);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("enable_toggle", dropped && locked && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("RESET with lock low %0d, relock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     dropped, locked, took_ns, worst, violations));
  endtask

  // ------------------------------------------------------------------ warm starts

  // good presets with the master a few fine steps off
  task automatic case_warm_lock;
    bit   locked, held, first_ok;
    real  took_ns, worst;
    string order;
    logic [7:0] error_read;
    presets_t   saved;
    saved             = presets_400;
    saved.code_m[3:0] = saved.code_m[3:0] >= 4'd4 ? saved.code_m[3:0] - 4'd4 : saved.code_m[3:0] + 4'd4;
    start_case(2500.0);
    restore(saved);
    first_ok = master_writes == 1 && slave_writes == 1 && last_master_write == saved.code_m
               && first_slave_write == saved.code_s && !loop.tdc_arm;
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    read_reg(ADDR_ERROR, error_read);
    order = kinds_text(conversions_at_lock);
    report("warm_lock", first_ok && locked && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0
                        && cal_entries == 0 && coarse_entries == 0 && order.substr(0, 1) == "RM"
                        && order.substr(order.len() - 2, order.len() - 1) == "LF"
                        && $signed(error_read) >= -8'sd1 && $signed(error_read) <= 8'sd1
                        && slot_min >= 16 && slot_max <= 24 && slot_faults == 0,
           $sformatf("%s: presets written out %0d, conversions to LOCK %s, lock %0d in %0.0f ns, code %s, CAL or COARSE entered %0d, ERROR %0d, worst CLK90 error %0.1f ps, slots %0d to %0d cycles, protocol faults %0d",
                     presets_text(saved), first_ok, order, locked, took_ns,
                     code_text(code_b), cal_entries + coarse_entries,
                     $signed(error_read), worst, slot_min, slot_max, violations));
  endtask

  // A locked loop resting at e = +1 must not read it as a coarse error. With
  // D at 400 ps no code of the behavioural line reads +1, so D is lengthened
  // in 1 ps steps until one does.
  task automatic case_warm_rest_plus_one;
    bit   locked, found, kept;
    real  took_ns;
    logic [6:0] code;
    logic [7:0] error_read;
    presets_t   saved;
    saved = presets_400;
    start_case(2500.0);
    found = 1'b0;
    for (int extra = 0; extra <= 40 && !found; extra++) begin
      loop.tdc.window_ps = loop.tdc.WINDOW_PS + extra;
      code_for_error(1, saved.trim, saved.code_m, code, found);
    end
    saved.code_m = code;
    saved.code_s = code;
    target_error = 1;
    restore(saved);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    kept = locked;
    locked_updates   = 0;
    locked_off_error = 0;
    while (kept && locked_updates < 4) begin
      @(posedge clk_q) #1;
      if (!lock || lol) kept = 1'b0;
    end
    read_reg(ADDR_ERROR, error_read);
    target_error = 0;
    report("warm_rest_plus_one", found && locked && kept && locked_off_error == 0
                                 && code_b == code && error_read == 8'd1
                                 && cal_entries == 0 && coarse_entries == 0 && violations == 0,
           $sformatf("%s, D %0.0f ps: lock %0d in %0.0f ns, %0d locked slots at e = +1 with lock held and no LOL %0d, slots at another e %0d, code %s, ERROR %0d, protocol faults %0d",
                     presets_text(saved), loop.tdc.window_ps, locked, took_ns, locked_updates, kept, locked_off_error,
                     code_text(code_b), $signed(error_read), violations));
  endtask

  // presets saved at 533 MHz, PERIOD included, restored at 400 MHz
  task automatic case_warm_other_frequency;
    bit  locked, held, fell_back, locked_early;
    real took_ns, worst;
    logic [1:0] caught_by;
    start_case(2500.0);
    restore(presets_533);
    wait_fall_back(400, fell_back, locked_early);
    caught_by = last_conv_sel;
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("warm_other_frequency", fell_back && !locked_early && caught_by == SEL_REF && locked && held
                                   && $abs(worst) <= ERROR_LIMIT_PS && loop.dut.n_ref != presets_533.n_ref
                                   && violations == 0,
           $sformatf("%s at 400 MHz: CAL entered %0d after a conversion on stop %0d, LOCK before it %0d, relock %0d in %0.0f ns, N_ref %0d, worst CLK90 error %0.1f ps, protocol faults %0d",
                     presets_text(presets_533), fell_back, caught_by, locked_early, locked, took_ns,
                     loop.dut.n_ref, worst, violations));
  endtask

  // A master preset a whole period long at a slow line reads as locked modulo T.
  task automatic case_warm_period_long;
    bit   locked, held, fell_back, locked_early, found, wrong_lock;
    real  took_ns, worst;
    logic [1:0] caught_by;
    logic [6:0] code;
    presets_t   saved;
    start_case(1876.0);
    loop.slave.scale         = 1.5;
    loop.master_first.scale  = 1.5;
    loop.master_second.scale = 1.5;
    saved = presets_533;
    found = 1'b0;
    code  = 7'h7f;
    for (int candidate = 0; candidate < 128; candidate++)
      if (2.0 * (segment_ps(7'(candidate)) + loop.rep_first.DELAY_PS) > period_ps
          && window_error(7'(candidate), saved.trim) >= -1
          && window_error(7'(candidate), saved.trim) <= 1
          && !found) begin
        code  = 7'(candidate);
        found = 1'b1;
      end
    saved.code_m = code;
    saved.code_s = code;
    restore(saved);
    wait_fall_back(400, fell_back, locked_early);
    caught_by = last_conv_sel;
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    wrong_lock = locked && loop.coarse_m2 >= code[6:4];
    if (locked) worst_error(400, worst, held);
    report("warm_period_long", found && fell_back && !locked_early && caught_by == SEL_LEAD && locked && held
                               && !wrong_lock && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("line x1.5 at 533 MHz, %s, master %0.0f ps: CAL entered %0d after a conversion on stop %0d, LOCK before it %0d, relock %0d in %0.0f ns at %s, worst CLK90 error %0.1f ps, protocol faults %0d",
                     presets_text(saved), 2.0 * (segment_ps(code) + loop.rep_first.DELAY_PS), fell_back,
                     caught_by, locked_early, locked, took_ns, code_text(code_b),
                     worst, violations));
  endtask

  // N_ref of 533 MHz with the PERIOD of 400 MHz is judged before any conversion
  task automatic case_warm_outside_window;
    bit  locked, held, at_once;
    real took_ns, worst;
    presets_t saved;
    saved        = presets_533;
    saved.period = 8'd250;
    start_case(2500.0);
    restore(saved);
    at_once = loop.dut.state == S_CAL && master_writes == 0 && slave_writes == 0 && arm_rises == 0 && !lock;
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("warm_outside_window", at_once && locked && held && $abs(worst) <= ERROR_LIMIT_PS
                                  && loop.dut.n_ref == presets_400.n_ref && violations == 0,
           $sformatf("%s at 400 MHz: CAL on the CTRL write with no code write or arm %0d, lock %0d in %0.0f ns, N_ref %0d, worst CLK90 error %0.1f ps, protocol faults %0d",
                     presets_text(saved), at_once, locked, took_ns, loop.dut.n_ref, worst, violations));
  endtask

  // Settling from five counts outside the dead zone with a converter that
  // answers within one clk_q cycle. A conversion arms four cycles after the
  // one before it, or five when its stop or window bit differs, because the
  // select settles a cycle ahead of arm.
  function automatic int cycles_to_read(input int count);
    int total;
    total = 1;
    for (int i = 1; i < count; i++) total = total + (first_kinds[i] == first_kinds[i - 1] ? 4 : 5);
    return total + 3;
  endfunction

  task automatic case_warm_settling;
    bit    found, settled;
    int    moves, lock_cycles, update_cycles;
    real   clk_q_ps;
    string order;
    logic [6:0] code;
    presets_t   saved;
    saved = presets_400;
    code_for_error(6, saved.trim, saved.code_m, code, found);
    saved.code_m = code;
    saved.code_s = code;
    start_case(2500.0);
    loop.tdc.ring_ps = 20.0;
    restore(saved);
    fork
      wait (locked_update_edge >= 0.0);
      #(LOCK_LIMIT_NS * 1000.0);
    join_any
    disable fork;
    settled       = locked_update_edge >= 0.0 && lock_edge >= 0.0 && conversions_at_update <= 32;
    clk_q_ps      = 4.0 * period_ps;
    moves         = master_writes - 1;
    lock_cycles   = $rtoi((lock_edge - warm_edge) / clk_q_ps + 0.5);
    update_cycles = $rtoi((locked_update_edge - warm_edge) / clk_q_ps + 0.5);
    order      = kinds_text(conversions_at_update);
    report("warm_settling", found && settled && order.substr(0, 1) == "RM" && first_master_error == 6
                            && update_cycles == cycles_to_read(conversions_at_update)
                            && lock_cycles == cycles_to_read(conversions_at_lock)
                            && slave_writes >= 2 && violations == 0,
           $sformatf("%s, first master error %0d: %0d code moves, conversions %s, LOCK %0d clk_q cycles after the CTRL write (%0d expected), first locked update after %0d (%0d expected), protocol faults %0d",
                     presets_text(saved), first_master_error, moves, order, lock_cycles,
                     cycles_to_read(conversions_at_lock), update_cycles, cycles_to_read(conversions_at_update),
                     violations));
  endtask

  // ------------------------------------------------------------------ window conversions

  // Every entry into TRACK measures N_wr before its first window master
  // conversion. From reset N_wr holds 0, and D is set to 480 ps, so that
  // neither the reset value nor the count of a 400 ps window can stand in.
  task automatic case_warm_without_n_wr;
    bit    locked, held, found, lol_seen;
    real   took_ns, worst;
    int    expected_n_wr, n_wr_read;
    string order;
    logic [6:0] code;
    presets_t   saved;
    saved = presets_400;
    start_case(2500.0);
    loop.tdc.window_ps = 480.0;
    code_for_error(6, saved.trim, saved.code_m, code, found);
    saved.code_m  = code;
    expected_n_wr = window_reference_count(saved.trim);
    n_wr_read     = -1;
    lol_seen      = 1'b0;
    restore(saved);
    fork
      begin
        wait (conversions >= 1);
        @(posedge clk_q) #1;
        n_wr_read = loop.dut.seq.n_wr;
      end
    join_none
    fork
      begin
        while (!lock) begin
          @(posedge clk_q) #1;
          if (lol) lol_seen = 1'b1;
        end
      end
      #(LOCK_LIMIT_NS * 1000.0);
    join_any
    disable fork;
    locked = lock;
    took_ns = ($realtime - warm_edge) / 1000.0;
    order  = kinds_text(conversions_at_lock);
    if (locked) worst_error(400, worst, held);
    report("warm_without_n_wr", found && order.substr(0, 1) == "RM" && n_wr_read == expected_n_wr
                                && first_master_error == 6 && !lol_seen && locked && held
                                && cal_entries == 0 && coarse_entries == 0
                                && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("%s, D 480 ps, N_wr from reset: conversions to LOCK %s, N_wr read %0d against %0d, first master error %0d against 6, LOL %0d, lock %0d in %0.0f ns, CAL or COARSE entered %0d, worst CLK90 error %0.1f ps, protocol faults %0d",
                     presets_text(saved), order, n_wr_read, expected_n_wr, first_master_error, lol_seen, locked,
                     took_ns, cal_entries + coarse_entries, worst, violations));
  endtask

  // N_wr of a locked loop is left stale when EN drops, and D then moves as a
  // corner would move it. The warm start that follows must measure it again.
  task automatic case_warm_stale_n_wr;
    bit    locked, held, found, lol_seen;
    real   took_ns, worst;
    int    stale_n_wr, expected_n_wr;
    string order;
    logic [6:0] code;
    presets_t   saved;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("warm_stale_n_wr", 1'b0, "no first lock");
      return;
    end
    stale_n_wr     = loop.dut.seq.n_wr;
    cal_entries    = 0;
    coarse_entries = 0;
    write_reg(ADDR_CTRL, 8'h00);
    cycles(20);
    loop.tdc.window_ps = 330.0;
    saved = presets_400;
    code_for_error(-6, saved.trim, saved.code_m, code, found);
    saved.code_m  = code;
    expected_n_wr = window_reference_count(saved.trim);
    lol_seen      = 1'b0;
    restore(saved);
    fork
      begin
        while (!lock) begin
          @(posedge clk_q) #1;
          if (lol) lol_seen = 1'b1;
        end
      end
      #(LOCK_LIMIT_NS * 1000.0);
    join_any
    disable fork;
    locked  = lock;
    took_ns = ($realtime - warm_edge) / 1000.0;
    order   = kinds_text(conversions_at_lock);
    if (locked) worst_error(400, worst, held);
    report("warm_stale_n_wr", found && order.substr(0, 1) == "RM" && first_master_error == -6 && !lol_seen
                              && loop.dut.seq.n_wr == expected_n_wr && stale_n_wr != expected_n_wr
                              && locked && held && cal_entries == 0 && coarse_entries == 0
                              && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("%s, D 400 to 330 ps while stopped: N_wr %0d before, %0d after against %0d, conversions to LOCK %s, first master error %0d against -6, LOL %0d, lock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     presets_text(saved), stale_n_wr, loop.dut.seq.n_wr, expected_n_wr, order, first_master_error,
                     lol_seen, locked, took_ns, worst, violations));
  endtask

  // A master that falls more than D ahead of clk_c misses its window stop,
  // and the next stop, a period later, reads near T/step. That count must
  // fail the conversion (LOL and COARSE), never move the code as an error.
  task automatic case_missed_stop;
    bit   locked, seen, held, moved;
    real  took_ns, worst, early_ps;
    int   entries, writes, track_writes;
    logic [6:0] code;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("missed_stop", 1'b0, "no first lock");
      return;
    end
    worst_error(10, worst, held);
    code    = code_b;
    entries = coarse_entries;
    writes  = master_writes;
    set_line_scale(0.65);
    early_ps = period_ps / 2.0 - 2.0 * (segment_ps(code) + loop.rep_first.scale * loop.rep_first.DELAY_PS);
    wait_lol(1000.0, seen);
    cycles(2);
    track_writes = master_writes - writes - 1;
    moved        = track_writes != 0 || last_master_write != 7'h08;
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("missed_stop", seen && lol_cause == CAUSE_MISSED && coarse_entries > entries && !moved
                          && early_ps > window_ps() && locked && held && $abs(worst) <= ERROR_LIMIT_PS
                          && violations == 0,
           $sformatf("line x0.65 at %s, master %0.0f ps ahead of clk_c against D %0.0f ps: LOL %0d from %s, COARSE %0d, master writes before COARSE's 0/8 %0d, relock %0d in %0.0f ns at %s, worst CLK90 error %0.1f ps, protocol faults %0d",
                     code_text(code), early_ps, window_ps(), seen, cause_text(lol_cause), coarse_entries > entries,
                     track_writes, locked, took_ns, code_text(code_b), worst,
                     violations));
  endtask

  // Unlocked updates follow R M M M M from the entry into TRACK. Once
  // locked, every slot is R M, every 16th slot begins with F, and the
  // converter idles between slots.
  function automatic bit cadence_ok(input string kinds);
    string pattern;
    pattern = "RMMMM";
    if (kinds.len() == 0) return 1'b0;
    for (int i = 0; i < kinds.len(); i++)
      if (kinds.substr(i, i) != pattern.substr(i % 5, i % 5)) return 1'b0;
    return 1'b1;
  endfunction

  task automatic case_reference_cadence;
    bit    locked, kept;
    real   took_ns;
    string unlocked;
    acquire(2500.0, 8'd250, locked, took_ns);
    unlocked = track_kinds;
    clear_slots;
    kept = locked;
    while (kept && locked_slots < 40) begin
      @(posedge clk_q) #1;
      if (!lock || lol) kept = 1'b0;
    end
    cycles(8);
    report("reference_cadence", locked && kept && cadence_ok(unlocked) && unlocked.len() >= 6
                                && track_sequence_faults == 0 && slot_faults == 0 && full_slots >= 2
                                && full_min == 16 && full_max == 16 && slot_min == 16 && slot_max <= 24
                                && idle_min >= 1 && violations == 0,
           $sformatf("before LOCK %s; %0d locked slots, %0d with a full N_ref, every %0d to %0d slots, slots of %0d to %0d cycles, at least %0d idle cycles between slots, slot faults %0d, cadence faults %0d, protocol faults %0d",
                     unlocked, locked_slots, full_slots, full_min, full_max, slot_min, slot_max, idle_min,
                     slot_faults, track_sequence_faults, violations));
  endtask

  // ------------------------------------------------------------------ HOLD

  // Conversions and code writes after HOLD is left, until the first code
  // write or the limit. ends counts the conversions finished before it.
  // kinds names the conversions armed before that write.
  task automatic watch_resume(input int limit, output string kinds, output bit written, output int ends,
                              output int lol_cycles);
    int waited;
    bit was_armed;
    kinds      = "";
    ends       = 0;
    waited     = 0;
    written    = 1'b0;
    lol_cycles = -1;
    was_armed  = loop.tdc_arm;
    while (!written && waited < limit) begin
      @(posedge clk_q) #1;
      waited = waited + 1;
      if (loop.tdc_arm && !was_armed) kinds = {kinds, kind_text(kind_of(loop.tdc_sel, loop.tdc_win))};
      if (!loop.tdc_arm && was_armed) ends = ends + 1;
      if (lol && lol_cycles < 0) lol_cycles = waited;
      written   = loop.code_wr_m || loop.code_wr_s;
      was_armed = loop.tdc_arm;
    end
  endtask

  // HOLD from lock with nothing changed: codes frozen, the converter idle and
  // LOCK kept, then a full N_ref, N_wr and a window master conversion before
  // any code may move.
  task automatic case_hold;
    bit    locked, held, kept, quiet, written, lol_after;
    real   took_ns, worst;
    int    arms, writes, ends, lol_cycles;
    string kinds;
    logic [7:0] status, ctrl_read, status_held;
    logic [6:0] code_m, code_s;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("hold", 1'b0, "no first lock");
      return;
    end
    read_reg(ADDR_STATUS, status);
    write_reg(ADDR_CTRL, CTRL_HOLD);
    cycles(2);
    arms   = arm_rises;
    writes = master_writes + slave_writes;
    code_m = code_b;
    code_s = {loop.coarse_s, loop.fine_s};
    kept   = 1'b1;
    repeat (300) begin
      @(posedge clk_q) #1;
      if (!lock || lol || loop.dut.state != S_HOLD || loop.tdc_arm) kept = 1'b0;
    end
    read_reg(ADDR_STATUS, status_held);
    read_reg(ADDR_CTRL, ctrl_read);
    quiet = arm_rises == arms && master_writes + slave_writes == writes
            && code_b == code_m && {loop.coarse_s, loop.fine_s} == code_s;
    write_reg(ADDR_CTRL, CTRL_EN);
    watch_resume(60, kinds, written, ends, lol_cycles);
    lol_after = lol;
    worst_error(400, worst, held);
    report("hold", kept && quiet && status_held == {1'b0, S_HOLD, 4'b0001} && ctrl_read == CTRL_HOLD
                   && kinds.substr(0, 2) == "FRM" && (!written || ends >= 3)
                   && !lol_after && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("300 cycles in HOLD at %s: lock kept and converter idle %0d, no arm or code write %0d, STATUS %02h, CTRL %02h; after it conversions %s, code write before the third ended %0d, LOL %0d, worst CLK90 error %0.1f ps, protocol faults %0d",
                     code_text(code_m), kept, quiet, status_held, ctrl_read, kinds,
                     written && ends < 3, lol_after, worst, violations));
  endtask

  // HOLD gates the master line. mst_hold is high through HOLD and the master
  // output is static there once the edges already in the line have left it.
  // After HOLD mst_hold is low, the line runs again, and the first arm comes
  // at least two CLK cycles after the fall, ahead of N_ref, N_wr and N_mst.
  task automatic case_hold_gate;
    bit    locked, held, high_through, low_after, written;
    real   took_ns, worst, first_arm_ps;
    int    edges_in_hold, edges_after, ends, lol_cycles, start_edges;
    string kinds;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("hold_gate", 1'b0, "no first lock");
      return;
    end
    hold_pin_faults = 0;
    write_reg(ADDR_CTRL, CTRL_HOLD);
    cycles(3);
    start_edges  = master_edges;
    high_through = 1'b1;
    repeat (100) begin
      @(posedge clk_q) #1;
      if (loop.mst_hold !== 1'b1 || loop.dut.state != S_HOLD) high_through = 1'b0;
    end
    edges_in_hold = master_edges - start_edges;
    write_reg(ADDR_CTRL, CTRL_EN);
    start_edges = master_edges;
    watch_resume(60, kinds, written, ends, lol_cycles);
    first_arm_ps = arm_after_hold_ps;
    edges_after  = master_edges - start_edges;
    low_after    = 1'b1;
    repeat (100) begin
      @(posedge clk_q) #1;
      if (loop.mst_hold !== 1'b0) low_after = 1'b0;
    end
    worst_error(400, worst, held);
    report("hold_gate", high_through && edges_in_hold == 0 && low_after && edges_after > 0
                        && first_arm_ps >= 2.0 * period_ps && kinds.substr(0, 2) == "FRM"
                        && hold_pin_faults == 0 && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("mst_hold high through 100 cycles of HOLD %0d, master edges there %0d; after it mst_hold low %0d, master edges %0d, first arm %0.0f ps after the fall (%0.2f CLK cycles), conversions %s, mst_hold off the HOLD state %0d times, worst CLK90 error %0.1f ps, protocol faults %0d",
                     high_through, edges_in_hold, low_after, edges_after, first_arm_ps, first_arm_ps / period_ps,
                     kinds, hold_pin_faults, worst, violations));
  endtask

  // delays +7.5 % while in HOLD, found by the N_ref conversion on leaving
  task automatic case_hold_drift;
    bit    locked, held, kept, written, seen;
    real   took_ns, worst;
    int    ends, lol_cycles, entries;
    string kinds;
    logic [7:0] status;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("hold_drift", 1'b0, "no first lock");
      return;
    end
    read_reg(ADDR_STATUS, status);
    write_reg(ADDR_CTRL, CTRL_HOLD);
    cycles(20);
    set_scale(1.075);
    kept = 1'b1;
    repeat (100) begin
      @(posedge clk_q) #1;
      if (!lock || lol || loop.tdc_arm) kept = 1'b0;
    end
    entries = coarse_entries;
    write_reg(ADDR_CTRL, CTRL_EN);
    watch_resume(60, kinds, written, ends, lol_cycles);
    seen = lol;
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("hold_drift", kept && kinds == "F" && written && ends == 1 && seen
                         && lol_cause == CAUSE_REF && lol_cycles >= 0 && lol_cycles <= 16
                         && coarse_entries > entries && locked && held && $abs(worst) <= ERROR_LIMIT_PS
                         && violations == 0,
           $sformatf("delays +7.5 %% in HOLD, lock kept there %0d: conversions before the first code write %s, %0d ended, LOL %0d after %0d cycles from %s, COARSE %0d, relock %0d in %0.0f ns, code %s, worst CLK90 error %0.1f ps, protocol faults %0d",
                     kept, kinds, ends, seen, lol_cycles, cause_text(lol_cause), coarse_entries > entries,
                     locked, took_ns, code_text(code_b), worst, violations));
  endtask

  // ------------------------------------------------------------------ self-test

  // SELFTEST from lock: both master segments to A's coarse code and fine 8,
  // two steps each up on the lead source and down on the lag source, whose
  // full-conversion errors are far beyond eight counts. The slave stays
  // untouched, and no LOL is seen through the reacquisition.
  task automatic run_selftest(input string name, input string setting);
    bit   locked, held, busy, lol_seen, ended, slave_kept;
    real  took_ns, worst;
    int   waited, entries;
    logic [7:0] status, ctrl_during, ctrl_after;
    logic [6:0] start_code, centre, slave_code;
    read_reg(ADDR_STATUS, status);
    clear_selftest;
    start_code = code_b;
    slave_code = {loop.coarse_s, loop.fine_s};
    centre     = {loop.coarse_m1, 4'd8};
    entries    = coarse_entries;
    lol_seen   = 1'b0;
    write_reg(ADDR_CTRL, CTRL_SELFTEST);
    read_reg(ADDR_CTRL, ctrl_during);
    busy   = ctrl_during == 8'h05;
    waited = 0;
    while (loop.dut.state == S_SELFTEST && waited < 200) begin
      @(posedge clk_q) #1;
      if (lol) lol_seen = 1'b1;
      waited = waited + 1;
    end
    ended      = loop.dut.state == S_COARSE;
    slave_kept = {loop.coarse_s, loop.fine_s} == slave_code && selftest_slave_writes == 0;
    locked     = 1'b0;
    waited     = 0;
    while (!locked && waited < 1000) begin
      @(posedge clk_q) #1;
      if (lol) lol_seen = 1'b1;
      locked = lock;
      waited = waited + 1;
    end
    took_ns = waited * 4.0 * period_ps / 1000.0;
    read_reg(ADDR_STATUS, status);
    read_reg(ADDR_CTRL, ctrl_after);
    if (locked) worst_error(400, worst, held);
    report(name, busy && ended && slave_kept && !lol_seen && !status[1] && status[3] && pass
                 && ctrl_after == CTRL_EN && selftest_writes == 3 && selftest_code[0] == centre
                 && selftest_code[1] == centre + 7'd2 && selftest_code[2] == centre && selftest_apart == 0
                 && selftest_arms == 2 && selftest_sel[0] == SEL_LEAD && selftest_sel[1] == SEL_LAG
                 && !selftest_win[0] && !selftest_win[1]
                 && coarse_entries > entries && locked && held && $abs(worst) <= ERROR_LIMIT_PS
                 && violations == 0,
           $sformatf("%s, master %s: CTRL during %02h, master writes %s %s %s on stops %0d %0d with window bits %0d %0d, writes with A apart from B %0d, slave kept %0d, LOL seen %0d, STATUS %02h, PASS port %0d, COARSE %0d, relock %0d in %0.0f ns at %s, CTRL after %02h, worst CLK90 error %0.1f ps, protocol faults %0d",
                     setting, code_text(start_code), ctrl_during, code_text(selftest_code[0]),
                     code_text(selftest_code[1]), code_text(selftest_code[2]), selftest_sel[0], selftest_sel[1],
                     selftest_win[0], selftest_win[1], selftest_apart,
                     slave_kept, lol_seen, status, pass, coarse_entries > entries, locked, took_ns,
                     code_text(code_b), ctrl_after, worst, violations));
  endtask

  task automatic case_selftest_lock;
    bit  locked;
    real took_ns;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("selftest_lock", 1'b0, "no first lock");
      return;
    end
    run_selftest("selftest_lock", "400 MHz from lock");
  endtask

  // A line fast enough to lock at the top code, reached by a warm start
  task automatic case_selftest_top;
    bit   locked, found;
    real  took_ns, scale;
    presets_t saved;
    start_case(2500.0);
    found = 1'b0;
    scale = 1.0;
    for (int k = 0; k < 400 && !found; k++) begin
      scale = 0.5 + 0.001 * k;
      set_line_scale(scale);
      found = window_error(7'h7f, presets_400.trim) == 0;
    end
    saved        = presets_400;
    saved.code_m = 7'h7f;
    saved.code_s = 7'h7f;
    saved.step   = 8'($rtoi(presets_400.step * scale + 0.5));
    restore(saved);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (!found || !locked || code_b != 7'h7f) begin
      report("selftest_top", 1'b0, $sformatf("line x%0.3f found %0d: no lock at 7/15 (lock %0d, code %s)",
                                             scale, found, locked, code_text(code_b)));
      return;
    end
    run_selftest("selftest_top", $sformatf("line x%0.3f, warm start at 7/15", scale));
  endtask

  // ------------------------------------------------------------------ converter offset

  // lag-source conversions armed in CAL
  int   cal_lag_arms = 0;
  logic cal_prev_arm = 1'b0;

  always @(posedge clk_q) begin
    #1;
    if (loop.dut.state == S_CAL && loop.tdc_arm && !cal_prev_arm && loop.tdc_sel == SEL_LAG)
      cal_lag_arms = cal_lag_arms + 1;
    cal_prev_arm = loop.tdc_arm;
  end

  // An offset of 12 counts must not let CAL accept a true step above 11 ps.
  // The slow detector's step at trim 8 is 11.47 ps, whose raw count at
  // 400 MHz lies inside the window only with the offset added.
  task automatic case_cal_offset;
    bit   locked, held;
    real  took_ns, worst, true_step;
    logic [7:0] offset_read;
    start_case(2500.0);
    loop.tdc.scale    = 1.17;
    loop.count_offset = 12;
    cal_lag_arms      = 0;
    write_reg(ADDR_CTRL, CTRL_EN);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    true_step = loop.tdc.step_at(loop.tdc_trim);
    if (locked) worst_error(400, worst, held);
    read_reg(ADDR_OFFSET, offset_read);
    report("cal_offset", locked && held && true_step >= 8.0 && true_step <= 11.0
                         && $signed(offset_read) >= 8'sd11 && $signed(offset_read) <= 8'sd13
                         && cal_lag_arms == 1 && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("converter offset 12 counts, ring 351 ps: OFFSET %0d from %0d lag conversion, trim %0d, N_ref %0d, true step %0.2f ps against 8 to 11 ps, lock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     $signed(offset_read), cal_lag_arms, loop.tdc_trim, loop.dut.n_ref, true_step, locked,
                     took_ns, worst, violations));
  endtask

  // A ring of 430 ps at the 9.8 ps step of trim 8 converts T/2 at 400 MHz in
  // 55 ns, as the slow corner does. The lag conversion takes twice that and
  // must still end by its done, ahead of the time-out that would set CAL_FAIL.
  task automatic case_cal_offset_slow_ring;
    bit   locked, held;
    real  took_ns, worst, true_step;
    logic [7:0] offset_read, status;
    start_case(1876.0);
    loop.tdc.ring_ps  = 430.0;
    loop.count_offset = 20;
    cal_lag_arms      = 0;
    write_reg(ADDR_PERIOD, 8'd188);
    write_reg(ADDR_CTRL, CTRL_EN);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    true_step = loop.tdc.step_at(loop.tdc_trim);
    read_reg(ADDR_STATUS, status);
    if (locked) worst_error(400, worst, held);
    read_reg(ADDR_OFFSET, offset_read);
    report("cal_offset_slow_ring", locked && held && !status[2] && true_step >= 8.0 && true_step <= 11.0
                                   && $signed(offset_read) >= 8'sd19 && $signed(offset_read) <= 8'sd21
                                   && cal_lag_arms == 1
                                   && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("533 MHz, converter offset 20 counts, ring 430 ps: OFFSET %0d from %0d lag conversion, CAL_FAIL %0d, longest conversion %0d cycles, trim %0d, true step %0.2f ps, lock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     $signed(offset_read), cal_lag_arms, status[2], longest_conversion, loop.tdc_trim,
                     true_step, locked, took_ns, worst, violations));
  endtask

  // ------------------------------------------------------------------ segment LSBs

  task automatic set_fine(input real lsb_ps);
    loop.slave.fine_ps         = lsb_ps;
    loop.master_first.fine_ps  = lsb_ps;
    loop.master_second.fine_ps = lsb_ps;
  endtask

  task automatic set_segment_scale(input real s);
    loop.slave.scale         = s;
    loop.master_first.scale  = s;
    loop.master_second.scale = s;
  endtask

  // set in every segment of the loop from step_extra_ps
  task automatic set_coarse_steps;
    real offset_ps;
    offset_ps = 0.0;
    for (int c = 0; c < 8; c++) begin
      loop.slave.coarse_offset_ps[c]         = offset_ps;
      loop.master_first.coarse_offset_ps[c]  = offset_ps;
      loop.master_second.coarse_offset_ps[c] = offset_ps;
      if (c < 7) offset_ps = offset_ps + step_extra_ps[c];
    end
  endtask

  function automatic real coarse_step_ps(input int c);
    return segment_ps({3'(c + 1), 4'd0}) - segment_ps({3'(c), 4'd0});
  endfunction

  // K nearest to the line's own coarse step over its LSB
  function automatic int nearest_span();
    return $rtoi(loop.master_first.coarse_ps / loop.master_first.fine_ps + 0.5);
  endfunction

  // the larger of a fine step and a carry at the controller's K
  function automatic real largest_step_ps();
    real carry_ps;
    carry_ps = $abs(loop.master_first.coarse_ps - (loop.dut.span - 1) * loop.master_first.fine_ps);
    return loop.master_first.scale * (carry_ps > loop.master_first.fine_ps ? carry_ps : loop.master_first.fine_ps);
  endfunction

  // master writes and lock over n locked slots
  task automatic watch_locked(input int n, output bit kept, output int writes);
    int slots;
    slots  = 0;
    writes = master_writes;
    kept   = lock;
    while (kept && slots < n) begin
      @(posedge clk_q) #1;
      if (!lock || lol) kept = 1'b0;
      if (loop.dut.tdc_if.conv_done && loop.tdc_sel == SEL_MASTER) slots = slots + 1;
    end
    writes = master_writes - writes;
  endtask

  // A carry or a borrow on the way to lock at a fine span of span_steps
  // coarse steps. COARSE finds K from a cold start. The replicas are then
  // scaled so that both segments at the last code before the boundary read
  // three counts short (or long), and a warm start four LSBs further away
  // must cross it with both segments.
  // both master segments and the slave preset at one code, with the move counters noted
  task automatic warm_start_at(input logic [6:0] code, inout presets_t saved,
                               output int wide_before, output int coarse_before);
    saved.code_m   = code;
    saved.code_s   = code;
    wide_before    = slave_wide_moves;
    coarse_before  = slave_coarse_steps;
    cal_entries    = 0;
    coarse_entries = 0;
    restore(saved);
  endtask

  task automatic case_carry(input string name, input real span_steps, input bit carry);
    bit   locked, found, kept;
    real  took_ns, lsb_ps, scale, best_scale, apart_ps, limit_ps;
    int   k_nearest, edge_error, writes, coarse_far, wide_before, coarse_before;
    logic [6:0] edge_code, start_code;
    presets_t   saved;
    lsb_ps = span_steps * loop.master_first.COARSE_PS / 15.0;
    acquire(2500.0, 8'd250, locked, took_ns, lsb_ps);
    if (!locked) begin
      report(name, 1'b0, "no lock from reset");
      return;
    end
    save_presets(saved);
    k_nearest = nearest_span();
    write_reg(ADDR_CTRL, 8'h00);
    cycles(20);

    // boundary placed by the replicas' delay
    found      = 1'b0;
    best_scale = 0.0;
    coarse_far = 0;
    for (int c = 0; c < 7; c++)
      for (int i = 0; i <= 400; i++) begin
        scale = 0.6 + 0.002 * i;
        loop.rep_first.scale  = scale;
        loop.rep_second.scale = scale;
        edge_code  = carry ? {3'(c), 4'd15} : {3'(c + 1), 4'd0};
        edge_error = window_error(edge_code, saved.trim);
        if ((carry ? edge_error == -3 : edge_error == 3) && (!found || $abs(scale - 1.0) < $abs(best_scale - 1.0))) begin
          found      = 1'b1;
          best_scale = scale;
          coarse_far = carry ? c + 1 : c;
        end
      end
    loop.rep_first.scale  = best_scale;
    loop.rep_second.scale = best_scale;
    start_code   = carry ? {3'(coarse_far - 1), 4'd11} : {3'(coarse_far + 1), 4'd4};
    warm_start_at(start_code, saved, wide_before, coarse_before);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    watch_locked(8, kept, writes);
    apart_ps = $abs(segment_ps(code_a) - segment_ps(code_b));
    limit_ps = largest_step_ps();
    report(name, found && locked && kept && writes == 0 && cal_entries == 0 && coarse_entries == 0
                 && saved.span >= k_nearest - 1 && saved.span <= k_nearest + 1
                 && loop.coarse_m1 == 3'(coarse_far) && loop.coarse_m2 == 3'(coarse_far)
                 && position(code_a) - position(code_b) >= 0 && position(code_a) - position(code_b) <= 1
                 && apart_ps <= limit_ps + 0.01 && code_s == code_b
                 && slave_wide_moves == wide_before && slave_coarse_steps == coarse_before && violations == 0,
           $sformatf("LSB %0.2f ps, fine span %0.2f steps: SPAN %0d from COARSE (nearest %0d); replicas x%0.3f, warm start at %s, lock %0d in %0.0f ns at A %s B %s, L_A - L_B %0d, segments %0.1f ps apart against one step of %0.1f ps, slave %s, master writes in 8 locked slots %0d, CAL or COARSE entered %0d, protocol faults %0d",
                     lsb_ps, span_steps, saved.span, k_nearest, best_scale, code_text(start_code), locked, took_ns,
                     code_text(code_a), code_text(code_b), position(code_a) - position(code_b), apart_ps, limit_ps,
                     code_text(code_s), writes, cal_entries + coarse_entries, violations));
  endtask

  // Coarse steps that differ along the line, so that the fine span runs from
  // 1.26 to 1.62 coarse steps with the code, and COARSE measures SPAN at the
  // first step alone. The three segments' scale places a carry (or borrow)
  // boundary three counts from lock at 400 MHz, a cold start gives the
  // presets, and a warm start four LSBs away must cross the boundary. The
  // loop must lock with at most two reversals of the master's direction, then
  // hold its code with LOCK high for 16 locked slots, with the segments at
  // most one carry of the line apart and CLK90 within its limit.
  task automatic case_uneven_steps(input string name, input int boundary, input bit carry);
    bit   locked, found, kept, held;
    real  took_ns, lsb_ps, scale, apart_ps, limit_ps, carry_ps, worst, span_low, span_high;
    int   edge_error, writes, wide_before, coarse_before, reversals, direction, sum_before, sum_now;
    logic [6:0] edge_code, start_code;
    presets_t   saved;
    lsb_ps = 8.0;
    start_case(2500.0);
    set_fine(lsb_ps);
    step_extra_ps[0] = -16.0;
    step_extra_ps[1] = -16.0;
    step_extra_ps[2] = 5.0;
    step_extra_ps[3] = -16.0;
    step_extra_ps[4] = 5.0;
    step_extra_ps[5] = -1.0;
    step_extra_ps[6] = -13.0;
    set_coarse_steps;
    span_low  = 1.0e9;
    span_high = 0.0;
    for (int c = 0; c < 7; c++) begin
      if (15.0 * lsb_ps / coarse_step_ps(c) < span_low)  span_low  = 15.0 * lsb_ps / coarse_step_ps(c);
      if (15.0 * lsb_ps / coarse_step_ps(c) > span_high) span_high = 15.0 * lsb_ps / coarse_step_ps(c);
    end

    // boundary placed by the segments' scale
    edge_code = carry ? {3'(boundary), 4'd15} : {3'(boundary + 1), 4'd0};
    found     = 1'b0;
    scale     = 1.0;
    for (int i = 0; i <= 1300 && !found; i++) begin
      set_segment_scale(0.7 + 0.001 * i);
      edge_error = window_error(edge_code, 4'd8);
      if (carry ? edge_error == -3 : edge_error == 3) begin
        found = 1'b1;
        scale = 0.7 + 0.001 * i;
      end
    end
    set_segment_scale(scale);
    write_reg(ADDR_PERIOD, 8'd250);
    write_reg(ADDR_CTRL, CTRL_EN);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (!locked || !found) begin
      report(name, 1'b0, $sformatf("boundary placed %0d, no lock from reset %0d", found, !locked));
      return;
    end
    save_presets(saved);
    found = found && window_error(edge_code, saved.trim) == (carry ? -3 : 3);
    write_reg(ADDR_CTRL, 8'h00);
    cycles(20);

    start_code     = carry ? {3'(boundary), 4'd11} : {3'(boundary + 1), 4'd4};
    reversals      = 0;
    direction      = 0;
    warm_start_at(start_code, saved, wide_before, coarse_before);

    // direction of the master's moves, as the sum of both positions
    sum_before = position(code_a) + position(code_b);
    fork
      while (!lock) begin
        @(posedge clk_q) #1;
        sum_now = position(code_a) + position(code_b);
        if (loop.code_wr_m && sum_now != sum_before) begin
          if (direction != 0 && (sum_now > sum_before) != (direction > 0)) reversals = reversals + 1;
          direction  = sum_now > sum_before ? 1 : -1;
          sum_before = sum_now;
        end
      end
      wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    join_any
    disable fork;
    watch_locked(16, kept, writes);
    apart_ps = $abs(segment_ps(code_a) - segment_ps(code_b));
    limit_ps = lsb_ps * scale;
    for (int c = 0; c < 7; c++) begin
      carry_ps = $abs(coarse_step_ps(c) - (saved.span - 1) * lsb_ps * scale);
      if (carry_ps > limit_ps) limit_ps = carry_ps;
    end
    worst_error(400, worst, held);
    report(name, found && locked && kept && held && writes == 0 && reversals <= 2
                 && cal_entries == 0 && coarse_entries == 0
                 && position(code_a) - position(code_b) >= 0 && position(code_a) - position(code_b) <= 1
                 && apart_ps <= limit_ps + 0.01 && code_s == code_b && $abs(worst) <= ERROR_LIMIT_PS
                 && slave_wide_moves == wide_before && slave_coarse_steps == coarse_before && violations == 0,
           $sformatf("LSB %0.1f ps, fine span %0.2f to %0.2f steps, step %0d to %0d %0.1f ps, segments x%0.3f: SPAN %0d from COARSE, warm start at %s, lock %0d in %0.0f ns with %0d reversals at A %s B %s, L_A - L_B %0d, segments %0.1f ps apart against the largest carry of %0.1f ps, slave %s, master writes in 16 locked slots %0d, worst CLK90 error %0.1f ps, CAL or COARSE entered %0d, protocol faults %0d",
                     lsb_ps * scale, span_low, span_high, boundary, boundary + 1, coarse_step_ps(boundary), scale, saved.span,
                     code_text(start_code), locked, took_ns, reversals, code_text(code_a), code_text(code_b),
                     position(code_a) - position(code_b), apart_ps, limit_ps, code_text(code_s), writes, worst,
                     cal_entries + coarse_entries, violations));
  endtask

  // Lock from reset at a chosen number of counts per segment LSB. The zone
  // is two counts wide up to 1.6 counts per LSB (5 STEP <= 16 K) and three
  // above, and the locked loop must hold its code with no limit cycle.
  task automatic case_lsb_counts(input string name, input real counts, input int width_expected);
    bit   locked, held, kept;
    real  took_ns, worst, lsb_ps;
    int   writes, width, low;
    logic [7:0] step_read, span_read;
    lsb_ps = counts * loop.tdc.step_at(4'd8);
    acquire(2500.0, 8'd250, locked, took_ns, lsb_ps);
    if (!locked) begin
      report(name, 1'b0, $sformatf("LSB %0.2f ps: no lock from reset", lsb_ps));
      return;
    end
    read_reg(ADDR_STEP, step_read);
    read_reg(ADDR_SPAN, span_read);
    width = 5 * int'(step_read) <= 16 * int'(span_read) ? 2 : 3;
    low   = width == 2 ? 0 : -1;
    watch_locked(40, kept, writes);
    worst_error(400, worst, held);
    report(name, locked && kept && writes == 0 && width == width_expected
                 && loop.dut.seq.narrow_zone == (width == 2) && locked_error >= low && locked_error <= 1
                 && held && $abs(worst) <= ERROR_LIMIT_PS && code_s == code_b && violations == 0,
           $sformatf("LSB %0.2f ps, %0.2f counts at trim 8: lock %0d in %0.0f ns, STEP %0d, SPAN %0d, zone %0d counts (%0d expected), master writes in 40 locked slots %0d, last e %0d, A %s B %s, slave %s, worst CLK90 error %0.1f ps, protocol faults %0d",
                     lsb_ps, counts, locked, took_ns, step_read, span_read, width, width_expected, writes,
                     locked_error, code_text(code_a), code_text(code_b), code_text(code_s), worst, violations));
  endtask

  // The slave climbs from its reset code 0/0 from the first cycle of TRACK,
  // ahead of the first window master result and beside the master's
  // settling, at most two LSBs a move with a cycle between moves.
  task automatic case_slave_climb;
    bit   locked, held;
    real  took_ns, worst;
    int   writes_before, wide_before, coarse_before, moves, needed;
    start_case(2500.0);
    writes_before = slave_writes;
    wide_before   = slave_wide_moves;
    coarse_before = slave_coarse_steps;
    write_reg(ADDR_PERIOD, 8'd250);
    write_reg(ADDR_CTRL, CTRL_EN);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    moves  = slave_writes - writes_before;
    needed = (position(code_b) + 1) / 2;
    if (locked) worst_error(400, worst, held);
    report("slave_climb", locked && held && code_s == code_b && first_slave_result == 0
                          && moves >= needed && moves <= needed + 2
                          && slave_wide_moves == wide_before && slave_coarse_steps == coarse_before
                          && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("from 0/0 to %s (%0d LSBs at SPAN %0d): first move on window master result %0d of TRACK, %0d moves (at least %0d), moves over two LSBs %0d, plain coarse steps %0d, lock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     code_text(code_b), position(code_b), loop.dut.span, first_slave_result, moves, needed,
                     slave_wide_moves - wide_before, slave_coarse_steps - coarse_before, locked, took_ns, worst,
                     violations));
  endtask

  // every slave write of the whole bench, checked by the protocol monitor
  task automatic case_slave_bounded;
    report("slave_bounded", slave_moves_checked > 0 && slave_wide_moves == 0 && slave_coarse_steps == 0
                            && master_apart == 0,
           $sformatf("%0d slave writes over all cases: moves over two LSBs %0d, plain coarse steps %0d, master writes in TRACK with L_A - L_B outside 0 to 1 %0d",
                     slave_moves_checked, slave_wide_moves, slave_coarse_steps, master_apart));
  endtask

  // ------------------------------------------------------------------ register map

  task automatic case_registers;
    bit   locked, stopped_ok, running_ok, cold_ok;
    real  took_ns;
    logic [7:0] period_reset, ctrl_back, code_m_back, code_s_back, trim_back, n_ref_l_back, n_ref_h_back, offset_back;
    logic [7:0] step_back, span_back, span_reset, spare_back, status, master, slave, n_ref_low, n_ref_high, trim, step;
    logic [7:0] span, error_read;
    logic [6:0] running_code, cold_start;
    start_case(2500.0);

    // presets and CTRL while stopped
    read_reg(ADDR_PERIOD, period_reset);
    read_reg(ADDR_SPAN,   span_reset);
    write_reg(ADDR_CTRL, 8'h06);
    read_reg(ADDR_CTRL, ctrl_back);
    write_reg(ADDR_CODE_M, 8'hda);
    write_reg(ADDR_CODE_S, 8'h2b);
    write_reg(ADDR_TRIM,   8'hf3);
    write_reg(ADDR_NREF_L, 8'h34);
    write_reg(ADDR_NREF_H, 8'hfe);
    write_reg(ADDR_STEP,   8'ha7);
    write_reg(ADDR_SPAN,   8'h3b);
    write_reg(ADDR_OFFSET, 8'hc5);
    read_reg(ADDR_CODE_M, code_m_back);
    read_reg(ADDR_CODE_S, code_s_back);
    read_reg(ADDR_TRIM,   trim_back);
    read_reg(ADDR_NREF_L, n_ref_l_back);
    read_reg(ADDR_NREF_H, n_ref_h_back);
    read_reg(ADDR_STEP,   step_back);
    read_reg(ADDR_SPAN,   span_back);
    read_reg(ADDR_OFFSET, offset_back);
    read_reg(4'd12,       spare_back);
    stopped_ok = period_reset == 8'd250 && span_reset == 8'd10 && ctrl_back == 8'h02 && loop.dut.state == S_RESET
                 && code_m_back == 8'h5a && code_a == 7'h5a && code_s_back == 8'h2b && trim_back == 8'h03
                 && n_ref_l_back == 8'h34 && n_ref_h_back == 8'h02 && step_back == 8'ha7 && span_back == 8'h0b
                 && offset_back == 8'hc5 && spare_back == 8'h00;

    // a cold start ignores the presets and starts COARSE at the minimum code
    write_reg(ADDR_CTRL, CTRL_EN);
    wait (master_writes > 0);
    cold_start = last_master_write;
    cold_ok    = cold_start == 7'h08;
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    cycles(200);

    // presets written while running are dropped
    running_code = code_b;
    write_reg(ADDR_CODE_M, 8'h00);
    write_reg(ADDR_STEP,   8'h00);
    running_ok = code_b == running_code && loop.dut.coarse_counts != 8'd0;

    read_reg(ADDR_STATUS, status);
    read_reg(ADDR_CODE_M, master);
    read_reg(ADDR_CODE_S, slave);
    read_reg(ADDR_NREF_L, n_ref_low);
    read_reg(ADDR_NREF_H, n_ref_high);
    read_reg(ADDR_TRIM,   trim);
    read_reg(ADDR_STEP,   step);
    read_reg(ADDR_SPAN,   span);
    read_reg(ADDR_ERROR,  error_read);
    report("registers", stopped_ok && cold_ok && running_ok && locked && violations == 0
                        && status == {1'b0, S_TRACK, 4'b0001}
                        && master == {1'b0, code_b} && slave == {1'b0, code_s}
                        && {n_ref_high[1:0], n_ref_low} == loop.dut.n_ref && n_ref_high[7:2] == 6'd0
                        && trim == {4'b0, loop.tdc_trim} && step == loop.dut.coarse_counts
                        && span == {4'b0, loop.dut.span} && error_read == loop.dut.last_error,
           $sformatf("PERIOD %0d, SPAN %0d, CTRL after HOLD and SELFTEST %02h, presets back %02h %02h %02h %02h %02h %02h %02h %02h, spare %02h, cold start from %s, running preset dropped %0d, STATUS %02h, master %02h, slave %02h, N_ref %0d, trim %0d, STEP %0d, SPAN %0d, ERROR %0d",
                     period_reset, span_reset, ctrl_back, code_m_back, code_s_back, trim_back, n_ref_l_back, n_ref_h_back,
                     step_back, span_back, offset_back, spare_back, code_text(cold_start), running_ok, status, master,
                     slave, {n_ref_high[1:0], n_ref_low}, trim, step, span, $signed(error_read)));
  endtask

  // ------------------------------------------------------------------ reference dither

  function automatic logic [6:0] code_at(input int place, input int lsbs);
    return {3'(place / lsbs), 4'(place % lsbs)};
  endfunction

  // A segment LSB of 1.5 counts, and N_wr one count off on every other
  // window reference, in all four phases, from warm starts two and four LSBs
  // either side of the code of a cold lock with the slave there. LOCK must
  // rise within eight window master updates of the first one inside the zone.
  task automatic case_reference_dither;
    bit    locked, all_locked;
    real   took_ns, lsb_ps;
    int    runs, locked_runs, worst_updates, updates, faults, place;
    int    phases [4][2] = '{'{0, 1}, '{1, 0}, '{0, -1}, '{-1, 0}};
    int    shifts [4] = '{-4, -2, 2, 4};
    string slowest;
    presets_t lock_presets, saved;
    lsb_ps = 1.5 * loop.tdc.step_at(4'd8);
    acquire(2500.0, 8'd250, locked, took_ns, lsb_ps);
    if (!locked) begin
      report("reference_dither", 1'b0, "no lock from reset");
      return;
    end
    save_presets(lock_presets);
    all_locked    = 1'b1;
    worst_updates = 0;
    faults        = 0;
    runs          = 0;
    locked_runs   = 0;
    slowest       = "none";
    foreach (shifts[i])
      foreach (phases[j]) begin
        saved        = lock_presets;
        place        = int'(lock_presets.code_m[6:4]) * int'(lock_presets.span) + int'(lock_presets.code_m[3:0]) + shifts[i];
        saved.code_m = code_at(place, lock_presets.span);
        start_case(2500.0);
        set_fine(lsb_ps);
        dither_steps[0]       = phases[j][0];
        dither_steps[1]       = phases[j][1];
        dither_index          = 0;
        loop.reference_offset = phases[j][0];
        unlocked_updates      = 0;
        first_zone_update     = -1;
        zone_faults           = 0;
        dither_on             = 1'b1;
        restore(saved);
        wait_lock(3000.0, locked, took_ns);
        dither_on = 1'b0;
        runs      = runs + 1;
        updates   = locked && first_zone_update > 0 ? unlocked_updates - first_zone_update + 1 : 1000;
        faults    = faults + zone_faults + violations;
        if (locked) locked_runs = locked_runs + 1;
        else        all_locked  = 1'b0;
        if (updates > worst_updates) begin
          worst_updates = updates;
          slowest       = $sformatf("%s with N_wr %+0d, %+0d", code_text(saved.code_m), phases[j][0], phases[j][1]);
        end
      end
    report("reference_dither", all_locked && worst_updates <= 8 && faults == 0 && runs == 16,
           $sformatf("LSB %0.2f ps, 1.5 counts, lock code %s at SPAN %0d, %0d warm starts: %0d locked within 3 us, at most %0d window master updates from the first inside the zone to LOCK (slowest %s), zone or protocol faults %0d",
                     lsb_ps, code_text(lock_presets.code_m), lock_presets.span, runs, locked_runs, worst_updates,
                     slowest, faults));
  endtask

  // ------------------------------------------------------------------ run
  initial begin
    #(400.0 * 1000.0 * 1000.0);
    $fatal(1, "bench overran 400 us of simulated time");
  end

  initial begin
    case_reset;
    case_lock("lock_400", 2500.0, 8'd250);
    case_lock("lock_533", 1876.0, 8'd188);
    case_cal_fail;
    case_period_write;
    case_done_lost;
    case_overflow;
    case_frequency_step;
    case_drift;
    case_preset("preset_above", 1'b1);
    case_preset("preset_below", 1'b0);
    case_warm_lock;
    case_warm_rest_plus_one;
    case_warm_other_frequency;
    case_warm_period_long;
    case_warm_outside_window;
    case_warm_settling;
    case_warm_without_n_wr;
    case_warm_stale_n_wr;
    case_missed_stop;
    case_reference_cadence;
    case_slow_detector;
    case_line_drift;
    case_line_step;
    case_saturation;
    case_enable_toggle;
    case_registers;
    case_hold;
    case_hold_drift;
    case_hold_gate;
    case_selftest_lock;
    case_selftest_top;
    case_cal_offset;
    case_cal_offset_slow_ring;
    case_carry("carry_128", 1.28, 1'b1);
    case_carry("borrow_128", 1.28, 1'b0);
    case_carry("carry_165", 1.65, 1'b1);
    case_carry("borrow_165", 1.65, 1'b0);
    case_lsb_counts("lsb_counts_1", 1.0, 2);
    case_lsb_counts("lsb_counts_2", 2.0, 3);
    case_lsb_counts("limit_cycle", 1.5, 2);
    case_reference_dither;
    case_uneven_steps("uneven_carry_126", 2, 1'b1);
    case_uneven_steps("uneven_borrow_126", 2, 1'b0);
    case_uneven_steps("uneven_carry_162", 1, 1'b1);
    case_uneven_steps("uneven_borrow_162", 1, 1'b0);
    case_slave_climb;
    case_slave_bounded;
    $display("RESET_UNKNOWNS %0d", reset_unknowns);
    $display("BENCH_END cases %0d failures %0d", cases, failures);
    $finish;
  end

endmodule
