// ---------------------------------------------------------------------------
// dll_seq.sv   DLL sequencer, code update and lock detection
// ---------------------------------------------------------------------------
module dll_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       preset_start,
  input  logic [7:0] period,
  input  logic [6:0] preset_code,
  input  logic       period_write,
  input  logic       status_read,
  input  logic       conv_ready,
  input  logic       conv_done,
  input  logic       conv_fail,
  input  logic [9:0] count,
  output logic       conv_start,
  output logic [1:0] conv_sel,
  output logic       conv_abort,
  output logic [3:0] trim,
  output logic       code_wr_m,
  output logic [2:0] coarse_m,
  output logic [3:0] fine_m,
  output logic       code_wr_s,
  output logic [2:0] coarse_s,
  output logic [3:0] fine_s,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail,
  output logic [1:0] state,
  output logic [9:0] n_ref
);

  // ------------------------------------------------------------------ constants

  localparam logic [1:0] S_RESET  = 2'd0;
  localparam logic [1:0] S_CAL    = 2'd1;
  localparam logic [1:0] S_COARSE = 2'd2;
  localparam logic [1:0] S_TRACK  = 2'd3;

  localparam logic [1:0] SEL_REF    = 2'b00;
  localparam logic [1:0] SEL_MASTER = 2'b01;

  localparam logic [3:0] FINE_MID    = 4'd8;
  localparam logic [2:0] LOCK_COUNT  = 3'd4;
  localparam logic [3:0] SLOT_CYCLES = 4'd15;

  // ------------------------------------------------------------------ registers

  logic [2:0]         step;
  logic [3:0]         trim_mask;
  logic               refresh;
  logic [2:0]         coarse_try;
  logic signed [11:0] remainder;
  logic [6:0]         coarse_counts;
  logic [2:0]         quiet_updates;
  logic               big_last;
  logic [3:0]         slot_timer;

  // ------------------------------------------------------------------ calibration window

  // N_ref must lie in [T/2 / 11 ps, T/2 / 8 ps], with T/2 = 5 * PERIOD ps.
  logic [10:0] half_period;
  logic [13:0] count_x11, count_x8;
  logic        in_window, too_high;

  assign half_period = {period, 2'b00} + 11'(period);
  assign count_x8    = {1'b0, count, 3'b000};
  assign count_x11   = count_x8 + {3'b0, count, 1'b0} + {4'b0, count};
  assign in_window   = count_x11 >= 14'(half_period) && count_x8 <= 14'(half_period);
  assign too_high    = count_x8 > 14'(half_period);

  // ------------------------------------------------------------------ phase error

  logic signed [10:0] error;
  logic        [10:0] error_abs;
  logic               dead_zone, big_error, want_shorter;

  assign error        = $signed({1'b0, count}) - $signed({1'b0, n_ref});
  assign error_abs    = error < 0 ? 11'(-error) : 11'(error);
  assign dead_zone    = error_abs <= 11'd1;
  assign big_error    = error_abs > 11'(coarse_counts);
  assign want_shorter = !error[10];

  // ------------------------------------------------------------------ next master code

  logic [2:0] coarse_next;
  logic [3:0] fine_next;
  logic       saturated;

  always_comb begin
    coarse_next = coarse_m;
    fine_next   = fine_m;
    saturated   = 1'b0;
    if (want_shorter) begin
      if (fine_m != 4'd0)        fine_next = fine_m - 4'd1;
      else if (coarse_m != 3'd0) begin coarse_next = coarse_m - 3'd1; fine_next = FINE_MID; end
      else                       saturated = 1'b1;
    end else begin
      if (fine_m != 4'd15)       fine_next = fine_m + 4'd1;
      else if (coarse_m != 3'd7) begin coarse_next = coarse_m + 3'd1; fine_next = FINE_MID; end
      else                       saturated = 1'b1;
    end
  end

  // ------------------------------------------------------------------ coarse prediction

  // remainder = N_ref - N at coarse_try. Step toward the nearest code, and
  // stop short of a predicted master delay of 3T/4 (N = 1.5 N_ref).
  logic signed [13:0] twice_remainder, coarse_signed, cap_margin;
  logic               step_up, step_down;

  assign twice_remainder = $signed({remainder[11], remainder, 1'b0});
  assign coarse_signed   = $signed({7'b0, coarse_counts});
  assign cap_margin      = twice_remainder - (coarse_signed <<< 1) + $signed({4'b0, n_ref});
  assign step_up   = twice_remainder > coarse_signed && coarse_try != 3'd7 && cap_margin > 0;
  assign step_down = twice_remainder < -coarse_signed && coarse_try != 3'd0;

  logic [9:0] count_delta;
  assign count_delta = count >= remainder[9:0] ? count - remainder[9:0] : remainder[9:0] - count;

  // ------------------------------------------------------------------ slave copy

  logic       held, slave_equal;
  logic [2:0] coarse_s_next;

  assign held          = quiet_updates >= LOCK_COUNT;
  assign slave_equal   = coarse_s == coarse_m && fine_s == fine_m;
  assign coarse_s_next = coarse_s < coarse_m ? coarse_s + 3'd1 :
                         coarse_s > coarse_m ? coarse_s - 3'd1 : coarse_s;

  // ------------------------------------------------------------------ conversion requests

  logic want_conv;

  always_comb begin
    want_conv = 1'b0;
    conv_sel  = SEL_MASTER;
    case (state)
      S_CAL: begin
        want_conv = step == 3'd1;
        conv_sel  = SEL_REF;
      end
      S_COARSE: begin
        want_conv = (step == 3'd1 && refresh) || step == 3'd3 || step == 3'd5;
        if (step == 3'd1) conv_sel = SEL_REF;
      end
      S_TRACK: begin
        if (step == 3'd0) begin
          want_conv = !lock || slot_timer == SLOT_CYCLES;
          if (lock) conv_sel = SEL_REF;
        end
        if (step == 3'd2) want_conv = 1'b1;
      end
      default: ;
    endcase
  end

  assign conv_abort = !enable || period_write;
  assign conv_start = want_conv && conv_ready && !conv_abort;

  // ------------------------------------------------------------------ sequencer

  task automatic restart_coarse();
    lol     <= 1'b1;
    lock    <= 1'b0;
    state   <= S_COARSE;
    step    <= 3'd0;
    refresh <= 1'b1;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= S_RESET;
      step          <= 3'd0;
      trim          <= 4'b1000;
      trim_mask     <= 4'b1000;
      refresh       <= 1'b0;
      n_ref         <= 10'd0;
      coarse_try    <= 3'd0;
      remainder     <= 12'sd0;
      coarse_counts <= 7'd0;
      quiet_updates <= 3'd0;
      big_last      <= 1'b0;
      slot_timer    <= 4'd0;
      code_wr_m     <= 1'b0;
      coarse_m      <= 3'd0;
      fine_m        <= 4'd0;
      code_wr_s     <= 1'b0;
      coarse_s      <= 3'd0;
      fine_s        <= 4'd0;
      lock          <= 1'b0;
      lol           <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      code_wr_m <= 1'b0;
      code_wr_s <= 1'b0;
      if (status_read) lol <= 1'b0;
      if (slot_timer != SLOT_CYCLES) slot_timer <= slot_timer + 4'd1;

      if (!enable) begin
        state <= S_RESET;
        lock  <= 1'b0;
      end else if (period_write) begin
        state <= S_CAL;
        step  <= 3'd0;
        lock  <= 1'b0;
      end else begin
        case (state)

          // ------------------------------------------------ reset
          S_RESET: begin
            state <= S_CAL;
            step  <= 3'd0;
          end

          // ------------------------------------------------ trim search
          S_CAL: case (step)
            3'd0: begin
              trim      <= 4'b1000;
              trim_mask <= 4'b1000;
              cal_fail  <= 1'b0;
              step      <= 3'd1;
            end
            3'd1: if (conv_start) step <= 3'd2;
            3'd2: begin
              if (conv_fail) begin
                cal_fail <= 1'b1;
                step     <= 3'd3;
              end else if (conv_done) begin
                if (in_window) begin
                  n_ref   <= count;
                  refresh <= 1'b0;
                  state   <= S_COARSE;
                  step    <= 3'd0;
                end else if (trim_mask == 4'b0000) begin
                  cal_fail <= 1'b1;
                  step     <= 3'd3;
                end else begin
                  trim      <= (too_high ? trim & ~trim_mask : trim) | (trim_mask >> 1);
                  trim_mask <= trim_mask >> 1;
                  step      <= 3'd1;
                end
              end
            end
            default: ;
          endcase

          // ------------------------------------------------ coarse acquisition
          S_COARSE: case (step)
            3'd0: begin
              {coarse_m, fine_m} <= preset_start ? preset_code : {3'd0, FINE_MID};
              coarse_try    <= preset_start ? preset_code[6:4] : 3'd0;
              code_wr_m     <= 1'b1;
              lock          <= 1'b0;
              quiet_updates <= 3'd0;
              big_last      <= 1'b0;
              step          <= 3'd1;
            end
            3'd1: if (!refresh) step <= 3'd3;
                  else if (conv_start) step <= 3'd2;
            3'd2: if (conv_fail) restart_coarse();
                  else if (conv_done) begin
                    n_ref   <= count;
                    refresh <= 1'b0;
                    step    <= 3'd3;
                  end
            3'd3: if (conv_start) step <= 3'd4;
            3'd4: if (conv_fail) restart_coarse();
                  else if (conv_done) begin
                    remainder <= $signed({2'b0, count});
                    coarse_m  <= coarse_try == 3'd7 ? 3'd6 : coarse_try + 3'd1;
                    code_wr_m <= 1'b1;
                    step      <= 3'd5;
                  end
            3'd5: if (conv_start) step <= 3'd6;
            3'd6: if (conv_fail) restart_coarse();
                  else if (conv_done) begin
                    coarse_counts <= count_delta > 10'd127 ? 7'd127 : count_delta[6:0];
                    remainder     <= $signed({2'b0, n_ref}) - $signed({2'b0, count});
                    coarse_try    <= coarse_m;
                    step          <= 3'd7;
                  end
            default: begin
              if (step_up) begin
                coarse_try <= coarse_try + 3'd1;
                remainder  <= remainder - $signed({5'b0, coarse_counts});
              end else if (step_down) begin
                coarse_try <= coarse_try - 3'd1;
                remainder  <= remainder + $signed({5'b0, coarse_counts});
              end else begin
                coarse_m  <= coarse_try;
                fine_m    <= FINE_MID;
                code_wr_m <= 1'b1;
                state     <= S_TRACK;
                step      <= 3'd0;
              end
            end
          endcase

          // ------------------------------------------------ tracking
          S_TRACK: begin
            // Before lock the slave may follow every other cycle, which keeps
            // each write pulse one cycle long, but never on an arming edge.
            // A restart below overrides both.
            if (!lock && held && !slave_equal && !code_wr_s && !conv_start) begin
              coarse_s  <= coarse_s_next;
              fine_s    <= fine_m;
              code_wr_s <= 1'b1;
            end
            if (!lock && held && slave_equal) lock <= 1'b1;

            case (step)
              3'd0: if (conv_start) begin
                step       <= lock ? 3'd1 : 3'd3;
                slot_timer <= 4'd0;
              end
              3'd1: if (conv_fail) restart_coarse();
                    else if (conv_done) begin
                      if (error_abs > 11'd1) restart_coarse();
                      else step <= 3'd2;
                    end
              3'd2: if (conv_start) step <= 3'd3;
              default: if (conv_fail) restart_coarse();
                       else if (conv_done) begin
                         big_last <= big_error;
                         step     <= 3'd0;
                         if (lock && held && !slave_equal) begin
                           coarse_s  <= coarse_s_next;
                           fine_s    <= fine_m;
                           code_wr_s <= 1'b1;
                         end
                         if (lock && big_error && big_last) restart_coarse();
                         else if (dead_zone) begin
                           if (!held) quiet_updates <= quiet_updates + 3'd1;
                         end else if (saturated) restart_coarse();
                         else begin
                           quiet_updates <= 3'd0;
                           coarse_m      <= coarse_next;
                           fine_m        <= fine_next;
                           code_wr_m     <= 1'b1;
                         end
                       end
            endcase

          end

          default: ;
        endcase
      end
    end

endmodule
