from typing import NamedTuple

EXTRA = 6
F_MAX = 63 << (8 + EXTRA)
CODE_MAX = 63 * 256

DISABLED, WAIT, MEASURE, SOLVE, TRACK, STEP, FAIL, OPEN = range(8)
STATE_NAMES = ("disabled", "wait", "measure", "solve", "track", "step", "fail", "open")
STAGE_TARGET, STAGE_SEARCH, STAGE_LAND, STAGE_WALK = range(4)

TRIAL_CYCLES = 66
LAST_TRIAL = 10
CLIP_RISE = 3                   # clip level, up 3 a clipped cycle and down 1 a cycle without
CLIP_LIMIT = 48
ERROR_LIMIT = 2
STEP_LIMIT = 7
ACQUIRE_SHIFT = 4
ACQUIRE_CYCLES = 63
RUN_MIN = 3
COUNT_LIMIT = 7
CURVE_SHIFT = 3
TOP_NEAR = 61 * 256
BOTTOM_NEAR = 2 * 256
REACH_TOP = 56 * 256
LOCK_CYCLES = 64
PAIR_CYCLES = 64
SCALE_ONE = 64                  # gain scale in 1/64
SCALE_MIN = 32
SCALE_MAX = 255
SLOPE_REFERENCE = 2048          # the search's scale is this over the fine curve's linear term
SERVO_LIMIT = 2048


class Outputs(NamedTuple):
    band: int
    fine_code: int
    f: int              # F in 2^-14 of a code
    w: int
    lock: int
    en: int
    cal_done: int
    cal_fail: int
    band_steps: int
    slip_count: int
    state: str
    pair: int           # 0 acquisition gains (GAIN), 1 lock gains (GAIN_LOCK)
    scale_acquire: int  # gain scale of the acquisition pair, 1/64
    scale_lock: int     # gain scale of the lock pair, 1/64


def clamp_scale(value):
    return SCALE_MIN if value < SCALE_MIN else SCALE_MAX if value > SCALE_MAX else value


def search_scale(linear):
    """Gain scale from the fine curve's linear term, as the sequencer's divider gives it."""
    return clamp_scale(SLOPE_REFERENCE // max(linear, 1))


def scaled_gains(k_p, k_i, scale):
    """K_P in 1/256 of a code and K_I in 2^-14 of a code at a gain scale in 1/64."""
    return (k_p * scale) >> 6, k_i * scale


def f_word(value):
    """A 6.8 register value as F, limited to code 63.0."""
    return min(value << EXTRA, F_MAX)


def trial_band(trial, base):
    if trial <= 6:
        return base | (1 << (6 - trial))
    if trial == 8:
        return base if base == 127 else base + 1
    return base


def trial_code(trial):
    return 16 if trial == 9 else 48 if trial == 10 else 32


def servo_target_at(target, ratio):
    """The servo's target correlation (1/64) at ratio N: the register's value holds at N = 12
    and falls by 11/8 a step of N above it, rounded down and floored at 0 (gain_servo.sv)."""
    return max(target - (max(ratio - 12, 0) * 11 >> 3), 0)


class LogicTwin:
    """Bit-exact twin of the ref_clk side of echlock_logic, one rising edge of ref_clk a step.

    It follows rtl/loop_filter.sv, rtl/sequencer.sv, rtl/lock_detector.sv and rtl/gain_servo.sv
    register by register. Its integers are the RTL's: F and its integral part
    in 2^-14 of a fine code, K_P and K_I in 1/256 of a code, w in sixteenths.

    The keyword arguments are the register fields as the core sees them
    (CTRL, GAIN, GAIN_LOCK, HANDOVER, BAND, FINE and SERVO), and can be changed
    between steps as attributes. ``pair`` tells which gains the next update
    uses: 0 for GAIN (k_p, k_i), 1 for GAIN_LOCK (k_p_lock, k_i_lock).
    ``band_reset`` and ``fine_reset`` are the top's BAND_RESET and FINE_RESET
    parameters, which set the codes in reset; they default to the
    register values. ``enable_wait`` is the top's ENABLE_WAIT parameter.

    Pin timing, as the RTL samples it:

    * ``count`` is taken as it stands at the rising edge, up to 1.5 ns after
      the capture register moved at the edge before, so ``step(early, count)``
      is given the capture register's value just before the rising edge that
      it models. It is registered there and used in the update at the next
      rising edge.
    * ``early`` is sampled on the rising edge itself. The sampler retimes its
      decision on the reference's falling edge, so the value at a rising edge
      is the decision taken at the previous rising edge of the reference.
    * The outputs (band, fine, en, lock) change on the rising edge and hold
      until the next one.

    The first ``step`` models the first rising edge after the one at which the
    synchronised reset is released (the third rising edge after rst_n rises
    while ref_clk is stopped), so a falling edge with the logic out of reset
    comes before it. The first three count differences after reset are never used.

    Closed around :class:`echlock.plant.Plant`::

        twin = LogicTwin(ratio=15, enable=1)
        early, count = plant.pins()
        for _ in range(2000):
            out = twin.step(early, count)
            early, count = plant.step(out.band, out.fine_code, out.en)
    """

    def __init__(self, ratio=18, k_p=192, k_i=16, m=8, threshold=6, w_start=0,
                 band_override=64, fine_override=0x2000, mode=0, enable=0,
                 enable_wait=16, band_reset=None, fine_reset=None, k_p_lock=64, k_i_lock=2,
                 servo_enable=1, servo_target=14, manual_scale=SCALE_ONE):
        self.enable = enable
        self.mode = mode
        self.ratio = ratio
        self.k_p = k_p
        self.k_i = k_i
        self.k_p_lock = k_p_lock
        self.k_i_lock = k_i_lock
        self.servo_enable = servo_enable
        self.servo_target = servo_target
        self.manual_scale = manual_scale
        self.m = m
        self.threshold = threshold
        self.w_start = w_start
        self.band_override = band_override
        self.fine_override = fine_override
        self.enable_wait = enable_wait
        self.wait_last = enable_wait - 1 if enable_wait > 0 else 0
        band_reset = band_override if band_reset is None else band_reset
        fine_reset = fine_override if fine_reset is None else fine_reset

        # loop filter
        self.count_in = 0
        self.count_in_valid = 0
        self.count_fall = 0
        self.count_fall_valid = 0
        self.count_prev = 0
        self.count_prev_valid = 0
        self.big_last = 0
        self.early_history = 0          # bit 0 is the previous cycle, 15 bits
        self.early_ones = 0
        self.integral = f_word(fine_reset)
        self.proportional = 0
        self.w = 0
        self.hold_timer = 0
        self.sigma = 0
        self.fine_code = self.integral >> (8 + EXTRA)
        self.gains = (0, 0, 0, 0)       # K_P, K_I of GAIN, then of GAIN_LOCK, each scaled
        self.acquire_seen = None        # GAIN and the acquisition scale at the last edge

        # sequencer
        self.state = DISABLED
        self.entry = 0
        self.manual = 0
        self.timer = 0
        self.trial = 0
        self.band = band_reset & 127
        self.base = 0
        self.code = 32
        self.sum = 0
        self.early_start = 0
        self.sum_band = 0
        self.sum16 = 0
        self.sum32 = 0
        self.sum48 = 0
        self.delta = 0
        self.upper = 0
        self.other = 0
        self.en = 0
        self.stage = STAGE_TARGET
        self.bit = 0
        self.x = 0
        self.walk = 0
        self.target = 0
        self.up = 0
        self.clip_high_level = 0
        self.clip_low_level = 0
        self.slow_run = 0
        self.fast_run = 0
        self.steps = 0
        self.record_valid = 0
        self.record_up = 0
        self.gear = 0
        self.restore = 0
        self.saved = 0
        self.armed = 0
        self.start = 0
        self.early_last = 0
        self.run_length = 0
        self.scale_acquire = SCALE_ONE

        # lock detector
        self.run = 0
        self.lock = 0
        self.slip_count = 0
        self.quiet = 0
        self.pair = 0

        # gain servo
        self.scale_lock = SCALE_ONE
        self.servo_sum = 0
        self.scale_load = None

        # last edge, for traces
        self.count_delta = 0
        self.count_valid = 0
        self.slip = 0
        self.jump = 0

    # OUTPUTS

    @property
    def f(self):
        value = self.integral + self.proportional
        return 0 if value < 0 else F_MAX if value > F_MAX else value

    @property
    def state_name(self):
        return STATE_NAMES[self.state]

    @property
    def cal_done(self):
        return int(self.state in (TRACK, STEP, FAIL))

    @property
    def cal_fail(self):
        return int(self.state == FAIL)

    def outputs(self):
        return Outputs(self.band, self.fine_code, self.f, self.w, self.lock, self.en,
                       self.cal_done, self.cal_fail, self.steps, self.slip_count,
                       STATE_NAMES[self.state], self.pair, self.scale_acquire, self.scale_lock)

    # FINE CURVE

    def curve(self):
        """Linear and curvature terms of the fine curve, as the RTL limits them."""
        linear = self.sum48 - self.sum16
        if linear <= 0:
            linear = 1
        curvature = self.sum48 + self.sum16 - 2 * self.sum32
        limit = linear >> CURVE_SHIFT
        if curvature > limit:
            curvature = limit
        elif curvature < -limit:
            curvature = -limit
        return linear, curvature

    def q_value(self, x):
        """Twice the 64-cycle sum in half DCO cycles at code x / 256, times 2^24."""
        linear, curvature = self.curve()
        u = x - 8192
        return (self.sum32 << 25) + ((linear * u) << 12) + curvature * u * u

    # STEP

    def step(self, early, count, restart=False):
        """One rising edge of ref_clk; returns the outputs after it."""
        self.advance(early, count, restart)
        return self.outputs()

    def advance(self, early, count, restart=False):
        """One rising edge of ref_clk; returns (band, fine code) after it."""
        early = 1 if early else 0
        restart = bool(restart)
        state = self.state
        w_state = self.w
        ratio = self.ratio
        pair = self.pair

        # scaled gains, registered from the gains and scales before this edge: the
        # acquisition pair's in the edge after they change, the lock pair's otherwise
        gains = self.gains
        acquire = (self.k_p, self.k_i, self.scale_acquire)
        if acquire != self.acquire_seen:
            self.gains = scaled_gains(*acquire) + gains[2:]
        else:
            self.gains = gains[:2] + scaled_gains(self.k_p_lock, self.k_i_lock, self.scale_lock)
        self.acquire_seen = acquire

        # count register, which took the capture at the edge before; the first
        # difference after reset stays unused, so validity starts an edge later
        self.count_fall = self.count_in
        self.count_fall_valid = self.count_in_valid >> 1
        self.count_in = count & 63
        self.count_in_valid = ((self.count_in_valid << 1) | 1) & 3

        # SEQUENCER CONTROLS
        hold = 1
        land = 0
        f_load = self.fine_override
        w_load = 0
        if state == MEASURE or state == SOLVE:
            f_load = self.code << 8
        elif state == TRACK:
            hold = self.entry
            if hold:
                if self.manual:
                    w_load = self.w_start
                else:
                    f_load = min(self.x, CODE_MAX)
            elif self.gear and ((early != self.early_last and self.run_length >= RUN_MIN
                                 and (self.restore or self.armed))
                                or (self.restore and self.gear == 1)):
                # see the sequencer's acquisition
                land = 1
                if self.restore:
                    f_load = self.saved
                else:
                    middle = ((self.start + (self.integral >> EXTRA)) >> 1) + (self.proportional >> EXTRA)
                    f_load = 0 if middle < 0 else CODE_MAX if middle > CODE_MAX else middle
        elif state == STEP:
            hold = 0
            land = self.stage == STAGE_LAND
            f_load = min(self.x, CODE_MAX)
        elif state == FAIL:
            hold = 0
        tracking = (state == TRACK and not self.entry) or state == STEP
        jump_check = tracking or state == FAIL
        weight_zero = state == FAIL
        k_i_shift = ACQUIRE_SHIFT if jump_check and self.gear else 0

        # COUNT ERROR
        count_delta = (self.count_fall - self.count_prev) & 63
        count_valid = self.count_prev_valid
        error = ratio - count_delta if count_valid else 0
        slip = error != 0
        big = error >= 2 or error <= -2
        jump = jump_check and big and not self.big_last
        count_slow = slip and not jump and error > 0
        count_fast = slip and not jump and error < 0

        # GAIN PAIR
        # a slip leaves the lock gains in the update that sees it
        lock_gains = pair and not slip
        k_p, k_i = gains[2:] if lock_gains else gains[:2]
        settling = state == STEP or k_i_shift != 0

        # F UPDATE
        history = self.early_history
        early_four = early + (history & 1) + ((history >> 1) & 1) + ((history >> 2) & 1)
        sign_four = 4 - 2 * early_four
        sign_sum = 16 - 2 * (early + self.early_ones)
        w_active = 0 if slip or weight_zero else w_state
        # the count term's error is limited to +-7
        count_term = 0 if jump else (16 - w_active) * k_p * max(min(error, COUNT_LIMIT), -COUNT_LIMIT) * 8
        integral_term = k_i << k_i_shift
        if early:
            integral_term = -integral_term
        i_sum = self.integral + count_term + integral_term
        clip_high = not hold and not land and i_sum > F_MAX
        clip_low = not hold and not land and i_sum < 0
        if hold or land:
            i_next = f_word(f_load)
        elif i_sum < 0:
            i_next = 0
        elif i_sum > F_MAX:
            i_next = F_MAX
        else:
            i_next = i_sum
        if hold:
            p_next = 0
        else:
            p_next = k_p * ((16 - w_active) * sign_four + (-4 * w_active if early else 4 * w_active))
        f_next = i_next + p_next
        if f_next < 0:
            f_next = 0
        elif f_next > F_MAX:
            f_next = F_MAX

        # DELTA-SIGMA
        sigma_sum = self.sigma + ((f_next >> EXTRA) & 255)
        fine_code = (f_next >> (8 + EXTRA)) + (sigma_sum >> 8)
        if fine_code > 63:
            fine_code = 63

        # HANDOVER
        balanced = -self.threshold <= sign_sum <= self.threshold
        timer_next = 0
        if hold:
            w_next = 16 if w_load > 16 else w_load
        elif slip or weight_zero:
            w_next = 0
        elif balanced:
            w_next = w_state
            if self.hold_timer + 1 >= self.m:
                if w_state < 16:
                    w_next = w_state + 1
            else:
                timer_next = self.hold_timer + 1
        else:
            w_next = w_state

        # LOCK DETECTOR
        # both waits need balanced decisions in every cycle, and only the rise does
        lock = self.lock
        if not (tracking and not slip and w_state == 16):
            run_next = 0
        elif self.run == LOCK_CYCLES:
            run_next = self.run
        else:
            run_next = self.run + 1 if balanced else 0
        if restart:
            self.slip_count = 0
        elif lock and slip and self.slip_count != 15:
            self.slip_count += 1
        self.run = run_next
        self.lock = 1 if run_next == LOCK_CYCLES else 0
        if not (lock and self.lock and not settling and not restart):
            self.quiet = 0
        elif self.quiet != PAIR_CYCLES:
            self.quiet = self.quiet + 1 if balanced else 0
        self.pair = 1 if self.quiet == PAIR_CYCLES else 0

        # SEQUENCER
        self.sequence(state, restart, early, count_delta, count_valid, count_slow, count_fast,
                      clip_high, clip_low, lock, ratio, land, jump)
        if early != self.early_last or state == STEP or jump:
            self.run_length = 0
        elif self.run_length < 7:
            self.run_length += 1
        self.early_last = early

        # GAIN SERVO
        # The lock pair's scale follows the product of decisions two cycles apart
        # toward the target correlation, in the lock pair only.
        if self.scale_load is not None:
            self.scale_lock = self.scale_load
            self.servo_sum = 0
            self.scale_load = None
        elif pair and not slip and self.servo_enable:
            target = servo_target_at(self.servo_target, self.ratio)
            if early == (history >> 1) & 1:
                servo_sum = self.servo_sum + 64 - target
            else:
                servo_sum = self.servo_sum - 64 - target
            if servo_sum >= SERVO_LIMIT:
                self.scale_lock = min(self.scale_lock + 1, SCALE_MAX)
                servo_sum = 0
            elif servo_sum <= -SERVO_LIMIT:
                self.scale_lock = max(self.scale_lock - 1, SCALE_MIN)
                servo_sum = 0
            self.servo_sum = servo_sum

        # FILTER REGISTERS
        self.count_prev = self.count_fall
        self.count_prev_valid = self.count_fall_valid
        self.big_last = 1 if count_valid and big else 0
        self.early_ones += early - ((history >> 14) & 1)
        self.early_history = ((history << 1) | early) & 0x7FFF
        self.integral = i_next
        self.proportional = p_next
        self.w = w_next
        self.hold_timer = timer_next
        self.sigma = sigma_sum & 255
        self.fine_code = fine_code

        self.count_delta = count_delta
        self.count_valid = count_valid
        self.slip = int(slip)
        self.jump = int(jump)
        return self.band, fine_code

    def clear_histories(self):
        self.clip_high_level = self.clip_low_level = 0
        self.slow_run = self.fast_run = 0

    def sequence(self, state, restart, early, count_delta, count_valid, count_slow, count_fast,
                 clip_high, clip_low, lock, ratio, land=0, jump=0):
        if not self.enable or restart or state == DISABLED or state == WAIT:
            self.band = self.band_override & 127
            self.entry = 0
            timer = self.timer
            self.timer = 0
            self.clear_histories()
            self.steps = 0
            self.record_valid = 0
            self.gear = 0
            if not self.enable:
                self.state = DISABLED
                self.en = 0
            elif (state == WAIT and not restart and timer == self.wait_last) or self.enable_wait == 0:
                start = TRACK if self.mode == 1 else OPEN if self.mode == 2 else MEASURE
                self.state = start
                self.en = 1
                self.entry = int(start == TRACK)
                self.manual = int(start == TRACK)
                self.trial = 0
                self.base = 0
                self.sum = 0
                self.code = 32
                if start == MEASURE:
                    self.band = trial_band(0, 0)
                elif start == TRACK:
                    self.scale_acquire = self.scale_load = clamp_scale(self.manual_scale)
            else:
                self.state = WAIT
                self.en = 1
                self.timer = (timer + 1) & 255 if state == WAIT and not restart else 0
            return

        if state == TRACK:
            entry = self.entry
            gear = self.gear
            self.entry = 0
            if gear and early != self.early_last:
                self.armed = 1
                self.start = self.integral >> EXTRA
            if land:
                self.gear = 0
            elif jump and not entry:
                self.gear = ACQUIRE_CYCLES
                self.restore = 1
                self.saved = self.integral >> EXTRA
            elif self.gear:
                self.gear -= 1
            if not self.manual and not entry:
                if gear:
                    clip_high = clip_low = False
                # each level rises by 3 a clipped cycle and falls by 1 a cycle without
                high = self.clip_high_level
                low = self.clip_low_level
                self.clip_high_level = high + CLIP_RISE if clip_high else max(high - 1, 0)
                self.clip_low_level = low + CLIP_RISE if clip_low else max(low - 1, 0)
                clip_high_total, clip_low_total = self.clip_high_level, self.clip_low_level

                # count errors of one sign with the integral at that end, however far apart
                integral = self.integral >> EXTRA
                if count_slow:
                    self.slow_run = min(self.slow_run + 1, ERROR_LIMIT) if integral >= TOP_NEAR else 0
                    self.fast_run = 0
                elif count_fast:
                    self.fast_run = min(self.fast_run + 1, ERROR_LIMIT) if integral <= BOTTOM_NEAR else 0
                    self.slow_run = 0
                saturate_up = clip_high_total >= CLIP_LIMIT or self.slow_run >= ERROR_LIMIT
                saturate_down = clip_low_total >= CLIP_LIMIT or self.fast_run >= ERROR_LIMIT
                if saturate_up or saturate_down:
                    band = self.band
                    up = int(saturate_up)
                    fail = ((band == 127) if up else (band == 0)) or (self.record_valid and self.record_up != up) \
                        or self.steps == STEP_LIMIT
                    self.record_valid = 1
                    self.record_up = up
                    if fail:
                        self.state = FAIL
                    else:
                        self.state = STEP
                        self.stage = STAGE_TARGET
                        self.up = up
                        self.steps += 1
                    return
            if lock:
                self.steps = 0
                self.record_valid = 0
            return

        if state == MEASURE:
            timer = self.timer
            sum_add = self.sum + count_delta if timer >= 2 and count_valid else self.sum
            if timer != TRIAL_CYCLES - 1:
                if timer == 1:
                    self.early_start = early
                self.timer = timer + 1
                self.sum = sum_add
                return
            # in half DCO cycles, from the sampler's decisions at both ends
            total = max(2 * sum_add + early - self.early_start, 0)
            trial = self.trial
            base = self.base
            target_sum = ratio << 7
            base_new = base
            if trial <= 6:
                if total <= target_sum:
                    base_new = trial_band(trial, base)
            elif trial == 7:
                self.sum_band = total
            elif trial == 8:
                choose = abs(total - target_sum) < abs(self.sum_band - target_sum) and base != 127
                self.delta = total - self.sum_band
                self.sum32 = total if choose else self.sum_band
                self.upper = int(choose)
                self.other = 0
                if choose:
                    base_new = base + 1
            elif trial == 9:
                self.sum16 = total
            else:
                self.sum48 = total
            self.base = base_new
            self.timer = 0
            self.sum = 0
            if trial == LAST_TRIAL:
                self.state = SOLVE
                self.stage = STAGE_SEARCH
                self.bit = 13
                self.x = 0
                self.target = ratio << 32
            else:
                self.trial = trial + 1
                self.band = trial_band(trial + 1, base_new)
                self.code = trial_code(trial + 1)
            return

        if state == SOLVE:
            x_eval = self.x | (1 << self.bit)
            if self.q_value(x_eval) <= self.target:
                self.x = x_eval
            if self.bit:
                self.bit -= 1
                return

            # other band near either end of the fine range
            other_up = not self.other and not self.upper and self.base != 127 and self.x > REACH_TOP
            other_down = not self.other and self.upper and self.x < BOTTOM_NEAR
            if other_up or other_down:
                self.state = MEASURE
                self.trial = 9
                self.base = self.base + 1 if other_up else self.base - 1
                self.band = self.base
                self.code = trial_code(9)
                self.sum32 = (self.sum_band + self.delta) & 0x1FFF if other_up else self.sum_band
                self.upper = int(other_up)
                self.other = 1
            else:
                self.state = TRACK
                self.entry = 1
                self.scale_acquire = self.scale_load = search_scale(self.curve()[0])
            return

        if state == STEP:
            if self.gear:
                self.gear -= 1
            if self.stage == STAGE_TARGET:
                # the RTL walks Q to the integral's code one bit a cycle
                self.walk = self.integral >> EXTRA
                self.stage = STAGE_WALK
                self.bit = 13
            elif self.stage == STAGE_WALK:
                if self.bit:
                    self.bit -= 1
                    return
                offset = (self.delta if self.delta > 0 else 1) << 25
                value = self.q_value(self.walk)
                self.target = value - offset if self.up else value + offset
                self.stage = STAGE_SEARCH
                self.bit = 13
                self.x = 0
            elif self.stage == STAGE_SEARCH:
                x_eval = self.x | (1 << self.bit)
                if self.q_value(x_eval) <= self.target:
                    self.x = x_eval
                if self.bit == 0:
                    self.stage = STAGE_LAND
                else:
                    self.bit -= 1
            else:
                self.state = TRACK
                self.band = self.band + 1 if self.up else self.band - 1
                self.gear = ACQUIRE_CYCLES
                self.restore = 0
                self.armed = 0
                self.clear_histories()
            return

        if state == OPEN:
            self.band = self.band_override & 127
