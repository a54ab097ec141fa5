# ---------------------------------------------------------------------------
# logic.py   sequencer and converter interface in clk_q cycles
# ---------------------------------------------------------------------------
from dataclasses import dataclass

# ---------------------------------------------------------------- constants

S_RESET, S_CAL, S_COARSE, S_TRACK, S_HOLD, S_SELFTEST = range(6)
SEL_REF, SEL_MASTER, SEL_LEAD, SEL_LAG = 0, 1, 2, 3

FINE_MID      = 8
FINE_TOP      = 15
COARSE_TOP    = 7
SPAN_RESET    = 10              # SPAN register, LSBs per coarse step
SPAN_TOP      = 15
LOCK_COUNT    = 4
SLOT_CYCLES   = 15
TIMEOUT       = 15
PERIOD_RESET  = 250
REF_DUE       = 4               # unlocked updates a window reference serves
FULL_SLOT     = 15              # cadence of the locked slot that starts with a full N_ref
WINDOW_TOP    = 255             # N_wr is a byte
BIG_ERROR     = 8               # counts over which both master segments take two steps

(T_REQUEST, T_WREF, T_MASTER_REQUEST, T_MASTER, T_LEAD, T_REF_CHECK, T_RESUME,
 T_SLOT_REF, T_SLOT_WREF_REQ, T_SLOT_WREF, T_SLOT_MASTER) = range(11)

(X_CENTRE, X_SETTLE, X_LEAD, X_LEAD_READ, X_LAG, X_LAG_READ, X_END) = range(7)

# COARSE steps from the conversion at coarse 0 on
A_ZERO, A_ZERO_READ, A_ONE, A_ONE_READ, A_TOP, A_TOP_READ, A_JUMP = range(3, 10)


class LogicError(ValueError):
    pass


# ---------------------------------------------------------------- code arithmetic

def step_code(code, direction, span):
    """One segment LSB toward a longer (+1) or shorter (-1) delay. A carry or borrow goes to the
    fine code that moves the segment by one LSB, with span LSBs to a coarse step.

    Returns the new code, or None when the code is already at its end.
    """
    coarse, fine = code
    if direction > 0:
        if fine != FINE_TOP:
            return coarse, fine + 1
        return (coarse + 1, FINE_TOP + 1 - span) if coarse != COARSE_TOP else None
    if fine != 0:
        return coarse, fine - 1
    return (coarse - 1, span - 1) if coarse != 0 else None


def position(code, span):
    """The code's place in segment LSBs, which every step moves by one."""
    return code[0] * span + code[1]


def span_of(step, fine_counts):
    """LSBs per coarse step from STEP and the count F of seven fine codes: round(7 STEP / F) in 1 to 15."""
    if fine_counts < 1:
        return SPAN_TOP
    return max(1, min(SPAN_TOP, (14 * step + fine_counts) // (2 * fine_counts)))


def zone_width(step, span):
    """Two counts while a segment LSB (STEP / 2K counts) is at most 1.6 counts, else three."""
    return 2 if 5 * step <= 16 * span else 3


def in_zone(error, width):
    return (0 if width == 2 else -1) <= error <= 1


def beyond_edge(error, width):
    """One count outside either edge of the zone."""
    return error in ((-1, 2) if width == 2 else (-2, 2))


def master_move(codes, error, span):
    """The master's two codes after an error outside the zone, or None when a step saturates.

    While |e| exceeds BIG_ERROR both segments take two steps. Otherwise one segment takes one step,
    the first when the master gets longer from equal positions and the second when it gets shorter,
    so the first segment is never more than one LSB ahead of the second.
    """
    direction = -1 if error > 0 else 1
    first, second = codes
    if abs(error) > BIG_ERROR:
        moved = []
        for code in (first, second):
            for _ in range(2):
                code = code and step_code(code, direction, span)
            moved.append(code)
        return None if None in moved else tuple(moved)
    level = position(first, span) == position(second, span)
    if (direction > 0) == level:
        code = step_code(first, direction, span)
        return None if code is None else (code, second)
    code = step_code(second, direction, span)
    return None if code is None else (first, code)


def slave_move(slave, target, span):
    """The slave's next code toward target, or None when it writes nothing.

    Within two LSBs it takes the target's code, else two steps toward it, never a plain coarse step.
    """
    if slave == target:
        return None
    distance = position(target, span) - position(slave, span)
    if abs(distance) <= 2:
        return target
    direction = 1 if distance > 0 else -1
    code = step_code(slave, direction, span)
    code = code and step_code(code, direction, span)
    return code


def check_code(code):
    coarse, fine = code
    if not (0 <= coarse <= COARSE_TOP and 0 <= fine <= FINE_TOP):
        raise LogicError(f"code {code} is outside coarse 0 to 7 and fine 0 to 15")
    return int(coarse), int(fine)


# ---------------------------------------------------------------- presets

@dataclass
class Presets:
    period: int = PERIOD_RESET          # PERIOD register, units of 10 ps
    trim: int = 8
    n_ref: int = 0
    offset: int = 0                     # OFFSET register, 2 N_ref - N_T, signed
    step: int = 0                       # coarse step in counts
    span: int = SPAN_RESET              # SPAN register, LSBs per coarse step
    master: tuple = (0, 0)              # both master segments
    slave: tuple = (0, 0)


# ---------------------------------------------------------------- logic

class Logic:
    """dll_ctrl's sequencer and converter interface, one call of clock() a clk_q edge.

    Registers change only in clock(); every decision reads the values from before the edge,
    as the nonblocking assignments of the RTL do. master holds the first segment's code (A) and
    the second's (B).
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.enable = False
        self.period = PERIOD_RESET
        self.state, self.step = S_RESET, 0
        self.trim, self.trim_mask = 8, 8
        self.refresh = False
        self.n_ref = 0
        self.n_wr = 0
        self.cadence = 0
        self.coarse_try = 0
        self.remainder = 0
        self.coarse_counts = 0
        self.span = SPAN_RESET
        self.quiet_updates = 0
        self.edge_moved = False
        self.big_last = False
        self.slot_timer = 0
        self.lead_verified = self.ref_verified = False
        self.lead_rose = False
        self.last_error = 0
        self.code_wr_m = self.code_wr_s = False
        self.master = [(0, 0), (0, 0)]
        self.slave = (0, 0)
        self.lock = self.lol = self.cal_fail = self.passed = False
        self.cal_offset = None
        self.cal_reference = 0

        # converter interface
        self.done_meta = self.done_sync = self.done_last = False
        self.timer = 0
        self.tdc_arm = False
        self.tdc_sel = SEL_REF
        self.tdc_win = False

    # ------------------------------------------------------------ views

    @property
    def zone(self):
        """Dead zone width in counts, from STEP and SPAN."""
        return zone_width(self.coarse_counts, self.span)

    def in_zone(self, error):
        return in_zone(error, self.zone)

    def positions(self):
        return tuple(position(code, self.span) for code in self.master)

    # ------------------------------------------------------------ combinational

    def _window(self, count):
        value = count if self.enable else self.n_ref
        if self.cal_offset is not None:
            value -= self.cal_offset
        half_period = 5 * self.period
        # steps of 9 to 10.8 ps, in whole numbers as in the logic
        return 54 * value >= 5 * half_period and 9 * value <= half_period, 9 * value > half_period

    def _done_rise(self):
        return self.done_sync and not self.done_last

    def _conv_flags(self, ovf):
        rise = self._done_rise()
        done = self.tdc_arm and rise and not ovf
        fail = self.tdc_arm and (ovf if rise else self.timer == TIMEOUT)
        return done, fail

    def missed_stop(self, count):
        """A window count above N_ref less the offset, or one that N_wr could not hold: the stop came
        ahead of clk_c and the next one, a period later, ended the conversion."""
        limit = self.n_ref - (self.cal_offset or 0)
        return self.tdc_win and (count > WINDOW_TOP or count > limit)

    def _want_conv(self, held):
        """The request of this edge: whether a conversion is wanted, its stop source and window bit.
        The source and bit are given on every edge, since the converter's select follows them while
        it is idle."""
        want, sel, win = False, SEL_REF, True
        step = self.step
        if self.state == S_CAL:
            want = step in (1, 4, 6)
            sel, win = (SEL_LAG if step == 6 else SEL_REF), False
        elif self.state == S_COARSE:
            want = (step == 1 and self.refresh) or step in (A_ZERO, A_ONE, A_TOP)
            if step <= A_TOP_READ:
                win = False
                if step >= A_ZERO or not self.refresh:
                    sel = SEL_MASTER
        elif self.state == S_TRACK:
            if step == T_REQUEST:
                if self.lock:
                    want, win = self.slot_timer == SLOT_CYCLES, self.cadence != FULL_SLOT
                elif held and not self.lead_verified:
                    want, sel, win = True, SEL_LEAD, False
                elif held and not self.ref_verified:
                    want, win = True, False
                else:
                    want = True
                    if self.cadence < REF_DUE:
                        sel = SEL_MASTER
            elif step in (T_MASTER_REQUEST, T_SLOT_MASTER):
                want, sel = True, SEL_MASTER
            elif step == T_SLOT_WREF_REQ:
                want = True
        elif self.state == S_SELFTEST:
            want = step in (X_LEAD, X_LAG)
            sel, win = (SEL_LAG if step == X_LAG else SEL_LEAD), False
        return want, sel, win

    # ------------------------------------------------------------ edge

    def clock(self, done_level, count, ovf, warm_start=False, enable_write=None, period_write=None,
              status_read=False, selftest_write=False):
        """One clk_q edge. done_level is the converter's done as the synchroniser samples it; count
        and ovf are the converter's outputs. Returns (arm_rose, record), the record describing a
        conversion that this edge takes."""
        held = self.quiet_updates >= LOCK_COUNT
        conv_done, conv_fail = self._conv_flags(ovf)
        abort = (not self.enable or period_write is not None
                 or (self.state == S_TRACK and selftest_write)
                 or (self.state == S_SELFTEST and self.step == X_CENTRE))
        want, sel, win = self._want_conv(held)
        # arm rises only once the select and window bit already match the request
        ready = not self.tdc_arm and self.tdc_sel == sel and self.tdc_win == win
        conv_start = want and ready and not abort
        error = count - (self.n_wr if self.tdc_win else self.n_ref)
        record = None
        if conv_done:
            record = {"sel": self.tdc_sel, "win": int(self.tdc_win), "count": count, "trim": self.trim,
                      "e": error if self.tdc_sel == SEL_MASTER else 0,
                      "zone": int(self.tdc_sel == SEL_MASTER and self.in_zone(error)),
                      "master_a": self.master[0], "master": self.master[1], "slave": self.slave,
                      "span": self.span, "lock": int(self.lock), "lol": int(self.lol), "state": self.state}

        # converter interface
        arm_before = self.tdc_arm
        timer = self.timer
        if not self.tdc_arm:
            self.tdc_sel, self.tdc_win = sel, win
        if abort or conv_done or conv_fail:
            self.tdc_arm = False
        elif conv_start:
            self.tdc_arm, timer = True, 0
        elif self.tdc_arm:
            timer += 1
        self.done_last, self.done_sync, self.done_meta = self.done_sync, self.done_meta, bool(done_level)
        self.timer = timer
        armed = self.tdc_arm and not arm_before

        self._sequence(held, conv_start, conv_done, conv_fail, count, error, warm_start, enable_write,
                       period_write, status_read, selftest_write)
        return armed, record

    # ------------------------------------------------------------ sequencer

    def _restart_coarse(self):
        self.lol, self.lock = True, False
        self.state, self.step = S_COARSE, 0
        self.refresh = True

    def _fall_back(self):
        self.lock = False
        self.state, self.step = S_CAL, 0

    def _lose_track(self):
        if self.ref_verified:
            self._restart_coarse()
        else:
            self._fall_back()

    def _enter_track(self):
        # N_wr has no address in the register map and D moves with the corner, so every
        # entry converts it before the first window master conversion.
        self.quiet_updates = 0
        self.edge_moved = False
        self.big_last = False
        self.cadence = REF_DUE
        self.state, self.step = S_TRACK, T_REQUEST

    def _write_master(self, first, second=None):
        self.master = [first, first if second is None else second]
        self.code_wr_m = True

    def _sequence(self, held, conv_start, conv_done, conv_fail, count, error, warm_start, enable_write,
                  period_write, status_read, selftest_write):
        slave_wrote = self.code_wr_s
        self.code_wr_m = False
        self.code_wr_s = False
        if status_read:
            self.lol = False
        if self.slot_timer != SLOT_CYCLES:
            self.slot_timer += 1

        if warm_start:
            in_window, _ = self._window(count)
            self.enable = True
            self.lock = self.cal_fail = False
            self.step = 0
            if not in_window:
                self.state = S_CAL
            else:
                self.code_wr_m = self.code_wr_s = True
                self.quiet_updates = 0
                self.big_last = False
                self.lead_verified = self.ref_verified = False
                self._enter_track()
            return

        if not self.enable:
            self.state, self.lock = S_RESET, False
            if period_write is not None:
                self.period = period_write
            if enable_write is not None:
                self.enable = bool(enable_write)
            return

        if period_write is not None:
            self.period = period_write
            self.state, self.step, self.lock = S_CAL, 0, False
            return

        if self.state == S_RESET:
            self.state, self.step = S_CAL, 0
        elif self.state == S_CAL:
            self._calibrate(conv_start, conv_done, conv_fail, count)
        elif self.state == S_COARSE:
            self._coarse(conv_start, conv_done, conv_fail, count)
        elif self.state == S_TRACK:
            if selftest_write:
                self.state, self.step = S_SELFTEST, X_CENTRE
                self.lock = self.passed = False
            else:
                self._track(held, conv_start, conv_done, conv_fail, count, error, slave_wrote)
        elif self.state == S_SELFTEST:
            self._selftest(conv_start, conv_done, conv_fail, error)

    # ------------------------------------------------------------ trim search

    def _calibrate(self, conv_start, conv_done, conv_fail, count):
        if self.step == 0:
            self.trim, self.trim_mask = 8, 8
            self.cal_fail = False
            self.cal_offset = None
            self.step = 4
        elif self.step == 1:
            if conv_start:
                self.step = 2
        elif self.step == 2:
            if conv_fail:
                self.cal_fail, self.step = True, 3
            elif conv_done:
                in_window, too_high = self._window(count)
                if in_window:
                    self.n_ref = count
                    self.refresh = False
                    self.state, self.step = S_COARSE, 0
                elif self.trim_mask == 0:
                    self.cal_fail, self.step = True, 3
                else:
                    self.trim = (self.trim & ~self.trim_mask if too_high else self.trim) | (self.trim_mask >> 1)
                    self.trim_mask >>= 1
                    self.step = 1 if self.cal_offset is not None else 4

        # reference, then the lag source at the same trim for the offset
        elif self.step == 4:
            if conv_start:
                self.step = 5
        elif self.step == 5:
            if conv_fail:
                self.cal_fail, self.step = True, 3
            elif conv_done:
                self.cal_reference = count
                self.step = 6
        elif self.step == 6:
            if conv_start:
                self.step = 7
        elif self.step == 7:
            if conv_fail:
                self.cal_fail, self.step = True, 3
            elif conv_done:
                self.cal_offset = 2 * self.cal_reference - count
                self.step = 2
                self._calibrate(False, True, False, self.cal_reference)

    # ------------------------------------------------------------ coarse acquisition

    def _coarse(self, conv_start, conv_done, conv_fail, count):
        step = self.step
        if step == 0:
            self._write_master((0, FINE_MID))
            self.coarse_try = 0
            self.lock = False
            self.quiet_updates = 0
            self.edge_moved = False
            self.big_last = False
            self.step = 1
        elif step == 1:
            if not self.refresh:
                self.step = A_ZERO
            elif conv_start:
                self.step = 2
        elif step in (A_ZERO, A_ONE, A_TOP):
            if conv_start:
                self.step = step + 1
        elif conv_fail and step in (2, A_ZERO_READ, A_ONE_READ, A_TOP_READ):
            self._restart_coarse()
        elif step == 2:
            if conv_done:
                self.n_ref, self.refresh, self.step = count, False, A_ZERO
        elif step == A_ZERO_READ:
            if conv_done:
                self.remainder = count
                coarse = 6 if self.coarse_try == COARSE_TOP else self.coarse_try + 1
                self._write_master((coarse, self.master[0][1]))
                self.step = A_ONE
        elif step == A_ONE_READ:
            if conv_done:
                delta = abs(count - (self.remainder & 0x3FF))
                self.coarse_counts = min(delta, 255)
                self.remainder = self.n_ref - count
                self.coarse_try = self.master[0][0]
                self._write_master((self.master[0][0], FINE_TOP))
                self.step = A_TOP

        # F = N(1/15) - N(1/8), where N(1/8) = N_ref - remainder
        elif step == A_TOP_READ:
            if conv_done:
                self.span = span_of(self.coarse_counts, count - (self.n_ref - self.remainder))
                self.step = A_JUMP
        else:
            twice = 2 * self.remainder
            cap_margin = twice - 2 * self.coarse_counts + self.n_ref
            step_up = twice > self.coarse_counts and self.coarse_try != COARSE_TOP and cap_margin > 0
            step_down = twice < -self.coarse_counts and self.coarse_try != 0
            if step_up:
                self.coarse_try += 1
                self.remainder -= self.coarse_counts
            elif step_down:
                self.coarse_try -= 1
                self.remainder += self.coarse_counts
            else:
                self._write_master((self.coarse_try, FINE_MID))
                self.lead_verified = self.ref_verified = True
                self._enter_track()

    # ------------------------------------------------------------ tracking

    def _track(self, held, conv_start, conv_done, conv_fail, count, error, slave_wrote):
        target = self.master[1]
        slave_equal = self.slave == target
        locked = self.lock
        _, sel, win = self._want_conv(held)
        lock_rise = not locked and held and slave_equal and self.ref_verified
        missed = conv_done and self.missed_stop(count)
        good, bad = conv_done and not missed, conv_fail or missed
        if lock_rise:
            self.lock = True

        # The slave moves on every other cycle, never on an arming edge, and not in the slot that
        # follows HOLD.
        step = self.step
        resuming = step in (T_RESUME, T_SLOT_REF, T_SLOT_WREF_REQ, T_SLOT_WREF, T_SLOT_MASTER)
        if not (slave_equal or slave_wrote or resuming or conv_start or bad):
            self._follow(target)

        if step == T_REQUEST:
            if conv_start:
                self.slot_timer = 0
                if locked:
                    self.cadence = (self.cadence + 1) & 0xF
                    self.step = T_SLOT_WREF if win else T_SLOT_REF
                else:
                    self.step = (T_LEAD if sel == SEL_LEAD else T_MASTER if sel == SEL_MASTER
                                 else T_WREF if win else T_REF_CHECK)

        # window reference
        elif step in (T_WREF, T_SLOT_WREF):
            if bad:
                self._lose_track()
            elif good:
                self.n_wr = count & WINDOW_TOP
                if not locked:
                    self.cadence = 0
                self.step = T_MASTER_REQUEST if step == T_WREF else T_SLOT_MASTER
        elif step in (T_MASTER_REQUEST, T_SLOT_MASTER):
            if conv_start:
                self.step = T_MASTER
        elif step == T_SLOT_WREF_REQ:
            if conv_start:
                self.step = T_SLOT_WREF

        # full N_ref of every 16th locked slot
        elif step == T_SLOT_REF:
            if bad:
                self._lose_track()
            elif good:
                if abs(error) > 1:
                    self._lose_track()
                else:
                    self.step = T_SLOT_WREF_REQ

        # warm start's checks
        elif step == T_LEAD:
            if bad:
                self._fall_back()
            elif good:
                lead_offset = 2 * count - self.remainder
                if abs(lead_offset) <= 2 * self.coarse_counts:
                    self.lead_verified, self.step = True, T_REQUEST
                else:
                    self._fall_back()
        elif step == T_REF_CHECK:
            if bad:
                self._fall_back()
            elif good:
                if abs(error) > 1:
                    self._fall_back()
                else:
                    self.ref_verified = True
                    if held and slave_equal:
                        self.lock, self.cadence, self.step = True, 0, T_SLOT_WREF_REQ
                    else:
                        self.step = T_REQUEST

        # window master
        else:
            if bad:
                self._lose_track()
            elif good:
                big_error = abs(error) > self.coarse_counts
                big_last = self.big_last
                self.big_last = big_error
                self.last_error = max(-128, min(127, error))
                # N_mst for the check on the lead source, rebuilt from the window error
                self.remainder = self.n_ref + error
                self.step = T_REQUEST
                if not locked:
                    self.cadence = (self.cadence + 1) & 0xF
                if locked and big_error and big_last:
                    self._restart_coarse()
                elif self.in_zone(error):
                    if not held:
                        self.quiet_updates += 1
                else:
                    moved = master_move(tuple(self.master), error, self.span)
                    if moved is None:
                        self._lose_track()
                    else:
                        self._write_master(*moved)
                        # Before LOCK one move from a count beyond the zone's edge is allowed once
                        # inside the quiet count, and LOCK still waits for a quiet update after it.
                        if (not locked and beyond_edge(error, self.zone) and self.quiet_updates
                                and not self.edge_moved):
                            self.quiet_updates = min(self.quiet_updates, LOCK_COUNT - 1)
                            self.edge_moved = True
                        else:
                            self.quiet_updates = 0
                            self.edge_moved = False

        # the slots count from the edge that raises LOCK
        if lock_rise:
            self.cadence = 0

    def _follow(self, target):
        code = slave_move(self.slave, target, self.span)
        if code is not None:
            self.slave = code
            self.code_wr_s = True

    # ------------------------------------------------------------ self-test

    def _selftest(self, conv_start, conv_done, conv_fail, error):
        step = self.step
        if step == X_CENTRE:
            self._write_master((self.master[0][0], FINE_MID))
            self.step = X_SETTLE
        elif step == X_SETTLE:
            self.step = X_LEAD
        elif step in (X_LEAD, X_LAG):
            if conv_start:
                self.step = step + 1
        elif step in (X_LEAD_READ, X_LAG_READ):
            if conv_fail:
                self.step = X_END
            elif conv_done:
                moved = self._selftest_move(error, 1 if step == X_LEAD_READ else -1)
                if step == X_LEAD_READ:
                    self.lead_rose, self.step = moved, X_LAG
                else:
                    self.passed, self.step = self.lead_rose and moved, X_END
        else:
            self.state, self.step = S_COARSE, 0
            self.refresh = True

    def _selftest_move(self, error, direction):
        """The tracking rule on a full conversion's error; the code is written only when the sum of
        both positions moves in direction."""
        if self.in_zone(error):
            return False
        moved = master_move(tuple(self.master), error, self.span)
        if moved is None:
            return False
        change = sum(position(code, self.span) for code in moved) - sum(self.positions())
        if change * direction <= 0:
            return False
        self._write_master(*moved)
        return True

    # ------------------------------------------------------------ warm start

    def load(self, presets):
        """Register writes of a warm start, made while EN is low."""
        self.master = [check_code(presets.master)] * 2
        self.slave = check_code(presets.slave)
        if not 0 <= presets.trim <= 15:
            raise LogicError(f"trim {presets.trim} is outside 0 to 15")
        self.trim = presets.trim
        self.n_ref = presets.n_ref & 0x3FF
        if not -128 <= presets.offset <= 127:
            raise LogicError(f"offset {presets.offset} does not fit the signed OFFSET byte")
        self.cal_offset = presets.offset
        self.coarse_counts = presets.step & 0xFF
        if not 1 <= presets.span <= SPAN_TOP:
            raise LogicError(f"span {presets.span} is outside 1 to {SPAN_TOP}")
        self.span = presets.span
        self.period = presets.period
