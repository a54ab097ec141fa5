// ---------------------------------------------------------------------------
// tb_logic.sv   self-checking bench of the DLL controller
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module tb_logic;

  // ------------------------------------------------------------------ limits
  localparam real ERROR_LIMIT_PS = 30.0;
  localparam real LOCK_LIMIT_NS  = 5000.0;
  localparam int  OUTPUT_BITS    = 34;

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_PERIOD = 3'd1;
  localparam logic [2:0] ADDR_PRESET = 3'd2;
  localparam logic [2:0] ADDR_STATUS = 3'd3;
  localparam logic [2:0] ADDR_MASTER = 3'd4;

  localparam logic [1:0] S_CAL    = 2'd1;
  localparam logic [1:0] S_COARSE = 2'd2;
  localparam logic [1:0] S_TRACK  = 2'd3;

  // ------------------------------------------------------------------ stimulus
  real        period_ps = 2500.0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       kill_done = 1'b0;
  logic       force_ovf = 1'b0;

  logic [7:0] reg_rdata;
  logic       clk90, clk_q, lock, lol, pass;

  always begin
    #(period_ps / 2.0) clk = 1'b1;
    #(period_ps / 2.0) clk = 1'b0;
  end

  dll_loop loop (.*);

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
  logic [6:0] last_master_write = 7'd0;
  logic       prev_arm = 1'b0, prev_wr_m = 1'b0, prev_wr_s = 1'b0;
  logic [1:0] prev_sel = 2'd0, prev_state = 2'd0;
  logic [6:0] prev_code_m = 7'd0, prev_code_s = 7'd0;

  int         cycle_count = 0;
  int         last_ref_cycle = -1;
  int         slot_min = 0, slot_max = 0, slot_faults = 0;
  int         arm_cycle = 0, longest_conversion = 0;
  logic [1:0] last_armed_sel = 2'b01;

  task automatic clear_slots;
    last_ref_cycle     = -1;
    slot_min           = 1000;
    slot_max           = 0;
    slot_faults        = 0;
  endtask

  task automatic flag(input string what);
    violations = violations + 1;
    if (violations <= 10) $display("PROTOCOL %0t ps %s", $realtime, what);
  endtask

  logic was_running = 1'b0;

  always @(posedge clk_q) begin
    #1;
    if (was_running && rst_n) begin
    if (loop.code_wr_m && prev_wr_m) flag("master write longer than one cycle");
    if (loop.code_wr_s && prev_wr_s) flag("slave write longer than one cycle");
    if ({loop.coarse_m, loop.fine_m} != prev_code_m && !loop.code_wr_m) flag("master code moved without a write");
    if ({loop.coarse_s, loop.fine_s} != prev_code_s && !loop.code_wr_s) flag("slave code moved without a write");
    if (loop.code_wr_s && (loop.coarse_s > prev_code_s[6:4] + 3'd1 || prev_code_s[6:4] > loop.coarse_s + 3'd1))
      flag("slave moved by more than one coarse step");
    if (loop.tdc_arm && !prev_arm && (loop.code_wr_m || loop.code_wr_s)) flag("arm raised with a code write");
    if (loop.tdc_arm && prev_arm && loop.tdc_sel != prev_sel) flag("select moved while armed");
    if (loop.tdc_arm && !prev_arm) begin
      arm_rises = arm_rises + 1;
      arm_cycle = cycle_count;
      // once locked every slot holds one N_ref and then one N_mst conversion
      if (lock) begin
        if (loop.tdc_sel == 2'b00) begin
          if (last_armed_sel == 2'b00) slot_faults = slot_faults + 1;
          if (last_ref_cycle >= 0) begin
            if (cycle_count - last_ref_cycle < slot_min) slot_min = cycle_count - last_ref_cycle;
            if (cycle_count - last_ref_cycle > slot_max) slot_max = cycle_count - last_ref_cycle;
          end
          last_ref_cycle = cycle_count;
        end else if (last_armed_sel != 2'b00) slot_faults = slot_faults + 1;
      end
      last_armed_sel = loop.tdc_sel;
    end
    if (!loop.tdc_arm && prev_arm && cycle_count - arm_cycle > longest_conversion)
      longest_conversion = cycle_count - arm_cycle;
    if (loop.code_wr_m) begin
      master_writes     = master_writes + 1;
      last_master_write = {loop.coarse_m, loop.fine_m};
    end
    if (loop.dut.state == S_COARSE && prev_state != S_COARSE) coarse_entries = coarse_entries + 1;
    end
    was_running = rst_n;
    cycle_count = cycle_count + 1;
    prev_arm    = loop.tdc_arm;
    prev_wr_m   = loop.code_wr_m;
    prev_wr_s   = loop.code_wr_s;
    prev_sel    = loop.tdc_sel;
    prev_state  = loop.dut.state;
    prev_code_m = {loop.coarse_m, loop.fine_m};
    prev_code_s = {loop.coarse_s, loop.fine_s};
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

  task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
    @(posedge clk_q) #10;
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge clk_q) #10;
    reg_we    = 1'b0;
    reg_addr  = ADDR_CTRL;
  endtask

  task automatic read_reg(input logic [2:0] addr, output logic [7:0] data);
    @(posedge clk_q) #10;
    reg_addr = addr;
    @(posedge clk_q) #10;
    data     = reg_rdata;
    reg_addr = ADDR_CTRL;
  endtask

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
    set_scale(1.0);
    period_ps = clock_ps;
    cycles(4);
    rst_n = 1'b1;
    cycles(2);
    violations     = 0;
    arm_rises      = 0;
    master_writes  = 0;
    coarse_entries = 0;
    longest_conversion = 0;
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

  task automatic acquire(input real clock_ps, input logic [7:0] period_code,
                         output bit locked, output real took_ns);
    start_case(clock_ps);
    write_reg(ADDR_PERIOD, period_code);
    write_reg(ADDR_CTRL, 8'h01);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
  endtask

  function automatic string code_text(input logic [6:0] code);
    return $sformatf("%0d/%0d", code[6:4], code[3:0]);
  endfunction

  // ------------------------------------------------------------------ cases
  int   reset_unknowns = 0;
  logic [6:0] lock_code_400 = 7'h38;

  task automatic case_reset;
    logic [OUTPUT_BITS-1:0] outputs, unknown;
    unknown = '0;
    rst_n   = 1'b0;
    cycles(3);
    repeat (2) begin
      #100;
      outputs = {loop.reg_rdata, loop.tdc_arm, loop.tdc_sel, loop.tdc_trim,
                 loop.code_wr_m, loop.code_wr_s, loop.coarse_m, loop.fine_m,
                 loop.coarse_s, loop.fine_s, lock, lol, pass};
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
    if (clock_ps == 2500.0) lock_code_400 = {loop.coarse_m, loop.fine_m};
    worst_error(400, worst, held);
    report(name, held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0
                 && slot_min >= 16 && slot_max <= 24 && slot_faults == 0,
           $sformatf("lock in %0.0f ns, code %s, trim %0d, N_ref %0d, worst CLK90 error %0.1f ps, held %0d, slots %0d to %0d cycles, slot faults %0d, protocol faults %0d",
                     took_ns, code_text({loop.coarse_m, loop.fine_m}), loop.tdc_trim, loop.dut.n_ref,
                     worst, held, slot_min, slot_max, slot_faults, violations));
  endtask

  task automatic case_cal_fail;
    logic [7:0] status;
    int   arms_before;
    start_case(2500.0);
    loop.tdc.scale = 1.6;
    write_reg(ADDR_CTRL, 8'h01);
    #(3000.0 * 1000.0);
    arms_before = arm_rises;
    #(1000.0 * 1000.0);
    read_reg(ADDR_STATUS, status);
    report("cal_fail", status[2] && !status[0] && !lock && status[5:4] == S_CAL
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
    report("done_lost", seen && restarted && status[1] && locked && held
                        && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("LOL %0d, COARSE from 0/8 %0d, LOL read %0d, relock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     seen, restarted, status[1], locked, took_ns, worst, violations));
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
    report("overflow", seen && restarted && locked && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("LOL %0d, COARSE restarted %0d, relock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     seen, restarted, locked, took_ns, worst, violations));
  endtask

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
    report("frequency_step", seen && locked && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("533 to 400 MHz: LOL %0d, relock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     seen, locked, took_ns, worst, violations));
  endtask

  task automatic case_drift;
    bit  locked, seen, held;
    real took_ns, worst;
    acquire(2500.0, 8'd250, locked, took_ns);
    if (!locked) begin
      report("drift", 1'b0, "no first lock");
      return;
    end
    set_scale(1.075);
    wait_lol(500.0, seen);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("drift", locked && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("delays +7.5 %%: LOL %0d, locked %0d after %0.0f ns, code %s, worst CLK90 error %0.1f ps, protocol faults %0d",
                     seen, locked, took_ns, code_text({loop.coarse_m, loop.fine_m}), worst, violations));
  endtask

  task automatic case_preset(input string name, input bit above);
    bit   locked, held, first_ok;
    real  took_ns, worst;
    logic [6:0] preset;
    if (above) preset = {lock_code_400[6:4] == 3'd7 ? 3'd6 : lock_code_400[6:4] + 3'd1, lock_code_400[3:0]};
    else       preset = {lock_code_400[6:4] == 3'd0 ? 3'd1 : lock_code_400[6:4] - 3'd1, lock_code_400[3:0]};
    start_case(2500.0);
    write_reg(ADDR_PRESET, {1'b0, preset});
    write_reg(ADDR_CTRL, 8'h03);
    wait (master_writes > 0);
    first_ok = last_master_write == preset;
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report(name, first_ok && locked && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("preset %s, started there %0d, lock %0d in %0.0f ns, code %s, worst CLK90 error %0.1f ps, protocol faults %0d",
                     code_text(preset), first_ok, locked, took_ns, code_text({loop.coarse_m, loop.fine_m}), worst, violations));
  endtask

  task automatic case_slow_detector;
    bit  locked, held;
    real took_ns, worst;
    start_case(2500.0);
    loop.tdc.scale = 1.17;
    write_reg(ADDR_CTRL, 8'h01);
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
    start_code = {loop.coarse_m, loop.fine_m};
    set_line_scale(1.03);
    kept = 1'b1;
    repeat (300) begin
      @(posedge clk_q);
      if (!lock || lol) kept = 1'b0;
    end
    followed = {loop.coarse_s, loop.fine_s} == {loop.coarse_m, loop.fine_m};
    worst_error(400, worst, held);
    report("line_drift", kept && followed && held && {loop.coarse_m, loop.fine_m} != start_code
                         && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("line +3 %%: lock kept %0d, code %s to %s, slave followed %0d, worst CLK90 error %0.1f ps, protocol faults %0d",
                     kept, code_text(start_code), code_text({loop.coarse_m, loop.fine_m}), followed, worst, violations));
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
    report("line_step", seen && locked && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("line +30 %%: LOL %0d, relock %0d in %0.0f ns, code %s, worst CLK90 error %0.1f ps, protocol faults %0d",
                     seen, locked, took_ns, code_text({loop.coarse_m, loop.fine_m}), worst, violations));
  endtask

  task automatic case_saturation;
    bit  seen, ever_locked;
    int  entries;
    start_case(1876.0);
    loop.slave.scale         = 2.2;
    loop.master_first.scale  = 2.2;
    loop.master_second.scale = 2.2;
    write_reg(ADDR_PERIOD, 8'd188);
    write_reg(ADDR_CTRL, 8'h01);
    wait_lol(LOCK_LIMIT_NS, seen);
    entries     = coarse_entries;
    ever_locked = 1'b0;
    repeat (400) begin
      @(posedge clk_q);
      if (lock) ever_locked = 1'b1;
    end
    report("saturation", seen && !ever_locked && coarse_entries > entries && violations == 0,
           $sformatf("minimum master delay above T/2 at 533 MHz: LOL %0d, lock seen %0d, COARSE restarts %0d in 400 cycles, protocol faults %0d",
                     seen, ever_locked, coarse_entries - entries, violations));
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
    write_reg(ADDR_CTRL, 8'h01);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    if (locked) worst_error(400, worst, held);
    report("enable_toggle", dropped && locked && held && $abs(worst) <= ERROR_LIMIT_PS && violations == 0,
           $sformatf("RESET with lock low %0d, relock %0d in %0.0f ns, worst CLK90 error %0.1f ps, protocol faults %0d",
                     dropped, locked, took_ns, worst, violations));
  endtask

  task automatic case_registers;
    bit   locked, ok;
    real  took_ns;
    logic [7:0] period_reset, preset_reset, preset_back, status, master, slave, n_ref_low, trim;
    start_case(2500.0);
    read_reg(ADDR_PERIOD, period_reset);
    read_reg(ADDR_PRESET, preset_reset);
    write_reg(ADDR_PRESET, 8'hda);
    read_reg(ADDR_PRESET, preset_back);
    write_reg(ADDR_CTRL, 8'h01);
    wait_lock(LOCK_LIMIT_NS, locked, took_ns);
    cycles(200);
    read_reg(ADDR_STATUS, status);
    read_reg(ADDR_MASTER, master);
    read_reg(3'd5, slave);
    read_reg(3'd6, n_ref_low);
    read_reg(3'd7, trim);
    ok = period_reset == 8'd250 && preset_reset == 8'h08 && preset_back == 8'h5a
         && status == {2'b00, S_TRACK, 4'b0001}
         && master == {1'b0, loop.coarse_m, loop.fine_m} && slave == {1'b0, loop.coarse_s, loop.fine_s}
         && n_ref_low == loop.dut.n_ref[7:0] && trim == {4'b0, loop.tdc_trim};
    report("registers", ok && locked && violations == 0,
           $sformatf("PERIOD %0d, PRESET %02h then %02h, STATUS %02h, master %02h, slave %02h, N_ref %0d, trim %0d",
                     period_reset, preset_reset, preset_back, status, master, slave, n_ref_low, trim));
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
    case_slow_detector;
    case_line_drift;
    case_line_step;
    case_saturation;
    case_enable_toggle;
    case_registers;
    $display("RESET_UNKNOWNS %0d", reset_unknowns);
    $display("BENCH_END cases %0d failures %0d", cases, failures);
    $finish;
  end

endmodule
