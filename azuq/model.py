# =============================================================================
# model.py: sampled model of the AZUQ loops and controller
# =============================================================================

import math
import numbers
from dataclasses import dataclass, field, replace

import numpy as np

# -----------------------------------------------------------------------------
# Controller constants, as in the RTL
# -----------------------------------------------------------------------------

SEL_QUAD      = 0
SEL_I         = 1
SEL_IB        = 2
SEL_QB        = 3
SEL_Q         = 4
SEL_HIGH      = 5
SEL_LOW       = 6

GEAR_AUTO     = 0
GEAR_FAST     = 1
GEAR_SLOW     = 2

S_MAX         = 63
S_MIN         = -63
TRIM_MID      = 8
TRIM_MAX      = 15
VOTE_LIMIT    = 8
SEARCH_SPAN   = 8
CROSS_START   = 1
REACH_PRODUCT = 3283
REACH_PS      = 22.1

IDLE_LIMIT    = 4
CLOSE_CYCLES  = 4
COUNT_WINDOW  = 128
TRUSTED_AGE   = 256
FRAME_PAIRS   = 4

# Trim index 0..3 is I, Q, Ib, Qb. Calibration and the slow-gear duty pairs
# take them in the order I, Ib, Qb, Q.
TRIM_ORDER    = (0, 2, 3, 1)
SEL_OF_TRIM   = (SEL_I, SEL_Q, SEL_IB, SEL_QB)

# The divider holds one of its four states while the input is stopped. I high
# and Q low is taken, which drives the XOR average to the supply.
STOPPED_PHASES = (1.0, 0.0, 0.0, 1.0)

# The XOR average alone swings half as far as XOR less XNOR
SINGLE_ENDED_FRACTION = 0.5

INPUT_HZ_1G6_OUT = 3.2e9
INPUT_HZ_3G2_OUT = 6.4e9

# -----------------------------------------------------------------------------
# Gains
# -----------------------------------------------------------------------------


def finite_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


@dataclass
class Gains:
    corner: str
    input_hz: float                    # the run's input clock; output is half
    adjuster_step_ps: dict             # starve range 0..3 -> ps of I-to-Q spacing per code LSB, at this input_hz; None where the range swallows the clock
    skew_ps: float                     # I-to-Q spacing error at s = 0 and 50% input duty, ps (the null is at s = -skew/step)
    detector_gain_v_per_ps: float      # XOR less XNOR average, volts per ps of spacing error, at this output period
    comparator_offset_v: float         # input-referred offset that chopping turns into a dead zone
    trim_step_pct: float               # output duty per trim LSB at this output period
    raw_duty_pct: tuple                # I, Q, Ib, Qb duty before trim (trim code 8)
    average_tau_s: float               # each of the two RC poles of the XOR and XNOR averages
    phase_tau_s: float                 # each pole of the four phase averages
    window_v: float                    # vhi - vmid ladder offset, volts of XOR average (about 0.0288 x vdd)
    vdd: float
    update_division: int = 32
    ref_period_s: float = 10e-9
    start_up_s: float = 8e-9           # bias and divider from zero to the first update edge
    retimer_output_cycles: float = 3.0 # enable to the pins through the analog retimer, output periods

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError(f"corner {self.corner!r} is not a name")

        positive = ("input_hz", "detector_gain_v_per_ps", "trim_step_pct", "average_tau_s",
                    "phase_tau_s", "window_v", "vdd", "update_division", "ref_period_s")
        not_negative = ("comparator_offset_v", "start_up_s", "retimer_output_cycles")
        for name in positive + not_negative + ("skew_ps",):
            value = getattr(self, name)
            if not finite_number(value):
                raise ValueError(f"{name} = {value!r} is not a finite number")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} = {getattr(self, name)} must be positive")
        for name in not_negative:
            if getattr(self, name) < 0:
                raise ValueError(f"{name} = {getattr(self, name)} must not be negative")
        if int(self.update_division) != self.update_division:
            raise ValueError(f"update_division = {self.update_division} is not a whole number")

        if not isinstance(self.adjuster_step_ps, dict) or set(self.adjuster_step_ps) != {0, 1, 2, 3}:
            raise ValueError(f"adjuster_step_ps needs ranges 0..3, got {self.adjuster_step_ps!r}")
        for range_code, step in self.adjuster_step_ps.items():
            if step is not None and (not finite_number(step) or step <= 0):
                raise ValueError(f"adjuster step {step!r} at range {range_code} must be positive")
        if all(step is None for step in self.adjuster_step_ps.values()):
            raise ValueError("no usable adjuster range")

        if not isinstance(self.raw_duty_pct, (tuple, list)) or len(self.raw_duty_pct) != 4:
            raise ValueError(f"raw_duty_pct needs I, Q, Ib, Qb, got {self.raw_duty_pct!r}")
        for duty in self.raw_duty_pct:
            if not finite_number(duty) or not 0 < duty < 100:
                raise ValueError(f"raw duty {duty!r} is not a percentage")

    @property
    def input_period_ps(self):
        return 1e12 / self.input_hz

    @property
    def output_period_s(self):
        return 2.0 / self.input_hz

    @property
    def update_period_s(self):
        return self.update_division * self.output_period_s

    def step_ps(self, range_code):
        step = self.adjuster_step_ps[range_code]
        if step is None:
            raise ValueError(f"range {range_code} swallows the clock at {self.input_hz / 1e9:.1f} GHz input")
        return step

    def spacing_error_ps(self, s, range_code, input_duty=0.5):
        return self.skew_ps + (input_duty - 0.5) * self.input_period_ps + self.step_ps(range_code) * s

    def null_s(self, range_code, input_duty=0.5):
        return -self.spacing_error_ps(0, range_code, input_duty) / self.step_ps(range_code)

    def reaching_range(self):
        """Finest usable range whose 63 codes cover the skew budget, as calibration picks it."""
        usable = [code for code in (3, 2, 1, 0) if self.adjuster_step_ps[code] is not None]
        for range_code in usable:
            if S_MAX * self.adjuster_step_ps[range_code] >= REACH_PS:
                return range_code
        return usable[-1]

# -----------------------------------------------------------------------------
# Code conversions
# -----------------------------------------------------------------------------


def signed_code(code):
    """Adjuster pins (sign-magnitude, bit 6 set for positive) to s."""
    magnitude = code & 0x3F
    return magnitude if code & 0x40 else -magnitude


def pin_code(s):
    return 0x40 | s if s > 0 else -s


def step_s(s, up, down):
    if up and s != S_MAX:
        return s + 1
    if down and s != S_MIN:
        return s - 1
    return s


def step_trim(trim, up, down):
    if up and trim != TRIM_MAX:
        return trim + 1
    if down and trim != 0:
        return trim - 1
    return trim


def s_of_offset(offset):
    """Offset binary u = s + 64 back to s; u = 0 has no code and reads as -63."""
    return S_MIN if offset == 0 else offset - 64


def low_point_of(middle, span):
    return middle - span if middle > span else 1


def next_gray(gray):
    """The Gray count's own register, 00, 01, 11, 10."""
    return ((gray & 1) << 1) | (0 if gray & 2 else 1)


def binary_of(gray):
    return ((gray >> 1) << 1) | ((gray >> 1) ^ (gray & 1))

# -----------------------------------------------------------------------------
# Plant
# -----------------------------------------------------------------------------


class TwoPoleAverage:
    """Two equal RC poles in cascade, driven by a piecewise-constant level."""

    def __init__(self, tau_s, level):
        self.tau_s = tau_s
        self.first = level
        self.second = level

    def advance(self, level, duration_s):
        decay = math.exp(-duration_s / self.tau_s)
        first = self.first - level
        second = self.second - level
        self.second = level + (second + first * duration_s / self.tau_s) * decay
        self.first = level + first * decay


class Plant:
    """Adjuster, divider, converters and detector as seen by the comparator.

    Averages start settled at the given codes, or from zero volts.
    """

    def __init__(self, gains, code=0, range_code=3, trims=(TRIM_MID,) * 4, input_duty=0.5,
                 time_s=0.0, from_zero=False):
        self.gains = gains
        self.s = signed_code(code)
        self.range_code = range_code
        self.trims = tuple(trims)
        self.input_duty = input_duty
        self.running = True
        self.time_s = time_s

        self.quadrature = TwoPoleAverage(gains.average_tau_s, 0.0 if from_zero else self.detector_level_v())
        self.phases = [TwoPoleAverage(gains.phase_tau_s, 0.0 if from_zero else level)
                       for level in self.phase_levels()]

    # Levels driving the averages

    def spacing_error_ps(self):
        return self.gains.spacing_error_ps(self.s, self.range_code, self.input_duty)

    def detector_level_v(self):
        if not self.running:
            xor = abs(STOPPED_PHASES[0] - STOPPED_PHASES[1])
            return self.gains.vdd * (2 * xor - 1)
        return self.gains.detector_gain_v_per_ps * self.spacing_error_ps()

    def duty(self, index):
        return (self.gains.raw_duty_pct[index] + self.gains.trim_step_pct * (self.trims[index] - TRIM_MID)) / 100

    def phase_levels(self):
        if not self.running:
            return list(STOPPED_PHASES)
        return [self.duty(index) for index in range(4)]

    # Time and events

    def advance(self, time_s):
        if time_s < self.time_s:
            raise ValueError(f"plant time {time_s} s is before {self.time_s} s")
        duration = time_s - self.time_s
        self.quadrature.advance(self.detector_level_v(), duration)
        for average, level in zip(self.phases, self.phase_levels()):
            average.advance(level, duration)
        self.time_s = time_s

    def set_controls(self, code, range_code, trims, time_s):
        self.advance(time_s)
        self.s = signed_code(code)
        self.range_code = range_code
        self.trims = tuple(trims)

    def set_input_duty(self, input_duty, time_s):
        self.advance(time_s)
        self.input_duty = input_duty

    def stop(self, time_s):
        self.advance(time_s)
        self.running = False

    def restart(self, time_s):
        self.advance(time_s)
        self.running = True

    # Comparator

    def difference_v(self, sel):
        vdd = self.gains.vdd
        quadrature = self.quadrature.second
        duty = [average.second for average in self.phases]
        if sel == SEL_QUAD:
            return quadrature
        if sel == SEL_HIGH:
            return SINGLE_ENDED_FRACTION * quadrature - self.gains.window_v
        if sel == SEL_LOW:
            return SINGLE_ENDED_FRACTION * quadrature + self.gains.window_v
        if sel == SEL_I:
            return vdd * (duty[0] - 0.5)
        if sel == SEL_IB:
            return vdd * (duty[2] - 0.5)
        if sel == SEL_QB:
            return vdd * (duty[3] - 0.5)
        if sel == SEL_Q:
            return vdd * (duty[1] - duty[0])
        raise ValueError(f"sel {sel} selects no comparator input")

    def comparator(self, sel, swap, code, range_code, trims, time_s, controls_time_s=None):
        """Decision at time_s, trims ordered I, Q, Ib, Qb.

        Controls that differ from the last ones seen are taken to have changed
        at controls_time_s, by default the update edge half a period earlier.
        """
        if (signed_code(code), range_code, tuple(trims)) != (self.s, self.range_code, self.trims):
            if controls_time_s is None:
                controls_time_s = time_s - self.gains.update_period_s / 2
            self.set_controls(code, range_code, trims, max(controls_time_s, self.time_s))
        self.advance(time_s)
        difference = self.difference_v(sel)
        if swap:
            difference = -difference
        return int(difference + self.gains.comparator_offset_v > 0)

# -----------------------------------------------------------------------------
# Reset values and registers
# -----------------------------------------------------------------------------


@dataclass
class Settings:
    reset_s: int = 0
    reset_range: int = 3
    reset_trims: tuple = (TRIM_MID,) * 4
    preset_valid: bool = False
    force_gear: int = GEAR_AUTO
    settle: int = 4
    enable_mask: int = 0xF


class Synchroniser:
    def __init__(self, reset_value):
        self.meta = reset_value
        self.q = reset_value

    def clock(self, data):
        self.q, self.meta = self.meta, data


class ResetSynchroniser:
    """Asynchronous assert, release on the second edge."""

    def __init__(self):
        self.meta = False
        self.released = False

    def clock(self):
        self.released, self.meta = self.meta, True


class SettingsCrossing:
    """A word sent from the reference to the update clock by request and acknowledge."""

    def __init__(self, reset_value):
        self.held = reset_value
        self.request = False
        self.acknowledge_sync = Synchroniser(False)
        self.request_sync = Synchroniser(False)
        self.q = reset_value
        self.acknowledge = False

    def source_edge(self, data):
        if self.request == self.acknowledge_sync.q and data != self.held:
            self.held = data
            self.request = not self.request
        self.acknowledge_sync.clock(self.acknowledge)

    def target_edge(self):
        if self.request_sync.q != self.acknowledge:
            self.q = self.held
            self.acknowledge = self.request_sync.q
        self.request_sync.clock(self.request)

# -----------------------------------------------------------------------------
# Reference domain: loss of input, park, frequency count
# -----------------------------------------------------------------------------


class ReferenceDomain:
    def __init__(self, settings, crossing):
        self.reset = ResetSynchroniser()
        self.crossing = crossing

        # registers
        self.cal_request   = False
        self.preset_valid  = settings.preset_valid
        self.gear_force    = settings.force_gear
        self.gate_enable   = False
        self.settle        = settings.settle
        self.enable_mask   = settings.enable_mask
        self.preset_s      = settings.reset_s
        self.preset_range  = settings.reset_range
        self.preset_trims  = tuple(settings.reset_trims)

        self.gray_sync     = Synchroniser(0)
        self.token_sync    = Synchroniser(False)
        self.token_differed = False
        self.gray_last     = 0
        self.idle_count    = 0
        self.change_count  = 0
        self.active        = False
        self.seen          = False
        self.sticky        = False
        self.loss_toggle   = False
        self.window        = 0
        self.accumulator   = 0
        self.freq_count    = 0
        self.active_age    = 0
        self.gate_meta     = False
        self.gate_auto_ref = False
        self.shut_meta     = True
        self.gate_shut_ref = True
        self.en            = 0

    def write_control(self, calibrate, preset_valid, gear_force, gate_enable, settle, enable_mask):
        if calibrate:
            self.cal_request = not self.cal_request
        self.preset_valid = preset_valid
        self.gear_force = gear_force
        self.gate_enable = gate_enable
        self.settle = settle
        self.enable_mask = enable_mask

    def write_presets(self, s, range_code, trims):
        self.preset_s = s
        self.preset_range = range_code
        self.preset_trims = tuple(trims)

    @property
    def park(self):
        return not self.active

    @property
    def loss(self):
        return self.seen and not self.active

    @property
    def freq_valid(self):
        return self.active_age >= TRUSTED_AGE

    def clock(self, gray, token, gate_auto, gate_shut):
        if not self.reset.released:
            self.reset.clock()
            return

        gray_now = self.gray_sync.q
        changed = gray_now != self.gray_last

        # idle time-out
        if changed:
            idle_next = 0
        elif self.idle_count == IDLE_LIMIT:
            idle_next = IDLE_LIMIT
        else:
            idle_next = self.idle_count + 1

        # Arm only on the second change, so one stray count cannot release
        # park, and after a loss on the third, once the update domain has
        # taken the loss toggle
        active_next = self.active
        if idle_next == IDLE_LIMIT:
            active_next = False
        elif changed and self.change_count == (2 if self.seen else 1):
            active_next = True

        if idle_next == IDLE_LIMIT:
            change_count = 0
        elif changed and self.change_count != 2:
            change_count = self.change_count + 1
        else:
            change_count = self.change_count

        # sticky enable block, cleared by a token that has differed from the
        # loss toggle since the latest loss and now equals it
        token_now = self.token_sync.q
        sticky, loss_toggle, token_differed = self.sticky, self.loss_toggle, self.token_differed
        if self.active and not active_next:
            sticky, loss_toggle, token_differed = True, not self.loss_toggle, False
        else:
            if token_now != self.loss_toggle:
                token_differed = True
            if self.active and self.token_differed and token_now == self.loss_toggle:
                sticky = False

        # frequency count
        advance = (binary_of(gray_now) - binary_of(self.gray_last)) % 4
        if self.window == COUNT_WINDOW - 1:
            self.freq_count = (self.accumulator + advance) % 512
            self.accumulator = 0
        else:
            self.accumulator = (self.accumulator + advance) % 512
        self.window = (self.window + 1) % COUNT_WINDOW

        # activity age
        if self.park:
            self.active_age = 0
        elif self.active_age < TRUSTED_AGE:
            self.active_age += 1

        # Sticky clears the enables asynchronously, so they open only at the
        # edge after it falls.
        if self.sticky or sticky:
            self.en = 0
        else:
            open_gates = not self.gate_shut_ref and (self.gate_auto_ref or self.gate_enable)
            self.en = self.enable_mask if open_gates else 0

        self.gray_last = gray_now
        self.idle_count = idle_next
        self.change_count = change_count
        self.active = active_next
        self.seen = self.seen or active_next
        self.sticky = sticky
        self.loss_toggle = loss_toggle
        self.token_differed = token_differed
        self.gate_meta = gate_auto
        self.shut_meta = gate_shut
        self.gray_sync.clock(gray)
        self.token_sync.clock(token)
        self.crossing.source_edge((self.gear_force, self.settle))

    def fall(self):
        """Falling reference edge: second stage of the gate synchronisers."""
        if self.reset.released:
            self.gate_auto_ref = self.gate_meta
            self.gate_shut_ref = self.shut_meta

# -----------------------------------------------------------------------------
# Update domain: sequencer registers
# -----------------------------------------------------------------------------


CAL_TRIM, CAL_CHECK, CAL_HIGH, CAL_WAIT, CAL_LOW, CAL_REACH, CAL_ADJUST, TRACK = range(8)


@dataclass
class SequencerState:
    state: int
    s: int
    range_code: int
    trim: list
    sel: int
    swap: bool = False
    slot: int = 0
    first_sample: bool = False
    cal_step: int = 0
    sar_bit: int = 3
    check_target: int = 0
    high_middle: int = 0

    locked: bool = False
    cal_done: bool = False
    cal_fail: bool = False
    cal_valid: bool = False
    fast_gear: bool = True
    gate_auto: bool = False
    gate_shut: bool = False
    preset_open: bool = False
    token: bool = False
    monitor_toggle: bool = False

    prev_up: bool = False
    prev_down: bool = False
    prev_repeat: bool = False
    moved_up: bool = False
    moved_down: bool = False
    moved_probe: bool = False
    searching: bool = False
    search_up: bool = True
    search_distance: int = 0
    above_found: bool = False
    hold_bottom: int = 0
    hold_top: int = 0
    frame_pair: int = 0
    frame_count: int = 0
    monitor_high: bool = True
    vote_s: int = 0
    vote_trim: list = field(default_factory=lambda: [0, 0, 0, 0])
    slow_last_up: bool = False
    slow_last_down: bool = False

    cal_request_seen: bool = False
    preset_valid_last: bool = False
    loss_seen: bool = False
    relock_due: bool = False
    unlocked_seen: bool = False
    close_count: int = 0
    pending_preset: bool = False
    gray: int = 0

    # frequency count and reach limit
    freq_last: tuple = (False, 0)
    freq: int = 0
    freq_known: bool = False
    divide_bit: int = 7
    divide_freq: int = 0
    divide_known: bool = False
    divide_sum: int = 0
    divide_quotient: int = 0
    span_limit: int = 0
    span_ready: bool = False

    def copy(self):
        return replace(self, trim=list(self.trim), vote_trim=list(self.vote_trim))


@dataclass
class Pair:
    """Decision of a chopped pair, read on its second capture."""
    too_high: bool
    too_low: bool

    @property
    def hold(self):
        return not self.too_high and not self.too_low


@dataclass
class Controls:
    """Reference-domain settings as the update domain sees them."""
    cal_request: bool
    preset_valid: bool
    loss_toggle: bool
    gear_force: int
    settle: int

# -----------------------------------------------------------------------------
# Update domain: sequencer
# -----------------------------------------------------------------------------


class Sequencer:
    def __init__(self, settings, crossing):
        self.settings = settings
        self.crossing = crossing
        self.reset = ResetSynchroniser()
        preset = settings.preset_valid
        trims = settings.reset_trims
        self.state = SequencerState(
            state=TRACK if preset else CAL_TRIM,
            s=settings.reset_s if preset else 0,
            range_code=settings.reset_range if preset else 3,
            trim=[trims[0] if preset else TRIM_MID, trims[1], trims[2], trims[3]],
            sel=SEL_QUAD if preset else SEL_I,
            cal_valid=preset,
            gate_shut=not preset,
            preset_open=preset,
            preset_valid_last=preset,
            fast_gear=settings.force_gear != GEAR_SLOW,
        )
        self.control_sync = Synchroniser((False, preset, False))
        self.freq_sync = Synchroniser((False, 0))

    @property
    def gray(self):
        return self.state.gray

    def clock(self, cmp, reference):
        """One rising edge of the update clock."""
        if not self.reset.released:
            self.reset.clock()
            return

        old = self.state
        new = old.copy()
        controls = Controls(*self.control_sync.q, *self.crossing.q)

        self.frequency_limit(old, new, self.freq_sync.q)
        self.sequence(old, new, cmp, controls, reference)

        self.state = new
        self.control_sync.clock((reference.cal_request, reference.preset_valid, reference.loss_toggle))
        self.freq_sync.clock((reference.freq_valid, reference.freq_count))
        self.crossing.target_edge()

    # Frequency count and reach limit

    def frequency_limit(self, old, new, freq_in):
        # The count is quasi-static, so two equal synchronised samples make a
        # clean word. The limit N <= 3283 / F is rebuilt every eight cycles.
        new.freq_last = freq_in
        if freq_in == old.freq_last:
            new.freq_known, new.freq = freq_in

        new.divide_bit = (old.divide_bit - 1) % 8
        if old.divide_bit == 7:
            new.divide_freq = old.freq
            new.divide_known = old.freq_known
            new.divide_sum = 0
            new.divide_quotient = 0
            return

        trial = old.divide_sum + (old.divide_freq << old.divide_bit)
        keep = trial <= REACH_PRODUCT
        quotient = old.divide_quotient | (1 << old.divide_bit) if keep else old.divide_quotient
        if keep:
            new.divide_sum = trial
        new.divide_quotient = quotient
        if old.divide_bit == 0:
            new.span_limit = quotient
            new.span_ready = old.divide_known

    # Edge of the sequencer

    def sequence(self, old, new, cmp, controls, reference):
        new.gray = next_gray(old.gray)
        new.cal_request_seen = controls.cal_request
        new.preset_valid_last = controls.preset_valid
        new.loss_seen = controls.loss_toggle

        cal_event = controls.cal_request != old.cal_request_seen
        preset_event = controls.preset_valid and not old.preset_valid_last
        loss_event = controls.loss_toggle != old.loss_seen

        # A loss turns the token away from its toggle, and lock seen low and
        # then high after it brings the token back
        if loss_event:
            new.token = not controls.loss_toggle
            new.relock_due = True
            new.unlocked_seen = False
        elif old.relock_due and not old.locked:
            new.unlocked_seen = True
        elif old.relock_due and old.unlocked_seen:
            new.token = old.loss_seen
            new.relock_due = False

        # A calibration or a preset first shuts the gates and holds the codes
        # for CLOSE_CYCLES, unless the gates have been shut that long already
        closing = old.close_count != 0
        gates_closed = old.gate_shut and not closing
        want_calibration = cal_event or (loss_event and not preset_event and not old.cal_valid
                                         and not closing)
        want_preset = not cal_event and preset_event
        hold_request = (want_calibration or want_preset) and not gates_closed
        launch = old.close_count == 1 and not hold_request and not loss_event
        start_calibration = (want_calibration and gates_closed) or (launch and not old.pending_preset)
        load_preset = (want_preset and gates_closed) or (launch and old.pending_preset)
        start_tracking = load_preset or (loss_event and old.cal_valid and not cal_event
                                         and not preset_event and not closing)

        wait_cycles = 0 if old.state == TRACK else controls.settle
        capture_first = old.slot == wait_cycles
        capture_second = old.slot == wait_cycles + 1
        sample = bool(cmp) != old.swap
        pair = Pair(too_high=old.first_sample and sample, too_low=not old.first_sample and not sample)

        if hold_request:
            new.close_count = CLOSE_CYCLES
            new.pending_preset = want_preset
            new.gate_shut = True
            new.gate_auto = False
            new.locked = False
            if want_calibration:
                new.cal_done = False
                new.cal_fail = False
                new.cal_valid = False
        elif closing and not launch:
            new.close_count = CLOSE_CYCLES if loss_event else old.close_count - 1
        elif start_calibration:
            self.start_calibration(new)
        elif start_tracking:
            self.start_tracking(new, controls, reference if load_preset else None)
        elif old.state == CAL_WAIT:
            self.calibrate_wait(old, new)
        elif not capture_first and not capture_second:
            new.slot = old.slot + 1
        elif capture_first:
            new.first_sample = sample
            new.swap = True
            new.slot = old.slot + 1
        else:
            new.swap = False
            new.slot = 0
            step = {
                CAL_TRIM:   self.calibrate_trim,
                CAL_CHECK:  self.check_trim,
                CAL_HIGH:   self.calibrate_high,
                CAL_LOW:    self.calibrate_low,
                CAL_REACH:  self.calibrate_reach,
                CAL_ADJUST: self.calibrate_adjust,
                TRACK:      self.track,
            }[old.state]
            step(old, new, pair, controls)

    # Starts

    def start_calibration(self, new):
        new.close_count = 0
        new.gate_shut = True
        new.state = CAL_TRIM
        new.cal_step = 0
        new.sar_bit = 3
        new.trim[0] = TRIM_MID
        new.s = 0
        new.range_code = 3
        new.sel = SEL_I
        new.swap = False
        new.slot = 0
        new.locked = False
        new.cal_done = False
        new.cal_fail = False
        new.cal_valid = False
        new.gate_auto = False
        new.fast_gear = True
        new.vote_s = 0
        new.vote_trim = [0, 0, 0, 0]
        new.slow_last_up = False
        new.slow_last_down = False

    def start_tracking(self, new, controls, presets):
        # Presets cross without synchronisers, read only on the load edge
        new.close_count = 0
        if presets is not None:
            new.s = S_MIN if presets.preset_s == -64 else presets.preset_s
            new.range_code = presets.preset_range
            new.trim = list(presets.preset_trims)
            new.cal_valid = True
            new.cal_fail = False
            new.preset_open = True
            new.gate_shut = False
        self.enter_tracking(new, controls)
        new.swap = False
        new.slot = 0
        new.vote_s = 0
        new.vote_trim = [0, 0, 0, 0]
        new.slow_last_up = False
        new.slow_last_down = False

    def enter_tracking(self, new, controls):
        new.state = TRACK
        new.sel = SEL_QUAD
        new.locked = False
        new.prev_up = False
        new.prev_down = False
        new.prev_repeat = False
        self.clear_moves(new)
        new.fast_gear = controls.gear_force != GEAR_SLOW
        new.frame_pair = 0

    @staticmethod
    def clear_moves(new):
        new.moved_up = False
        new.moved_down = False
        new.moved_probe = False
        new.searching = False

    @staticmethod
    def search_move(new, target, up):
        new.s = target
        new.moved_up = up
        new.moved_down = not up
        new.moved_probe = True

    # Calibration

    @staticmethod
    def offset_kept(old, pair):
        offset = old.s + 64
        return offset & ~(1 << old.sar_bit) if pair.too_high else offset

    @staticmethod
    def span_usable(old):
        return old.span_ready and old.freq_known

    def begin_high(self, new, range_code):
        new.state = CAL_HIGH
        new.sel = SEL_HIGH
        new.range_code = range_code
        new.s = CROSS_START
        new.sar_bit = 6

    def begin_adjust(self, new):
        new.state = CAL_ADJUST
        new.sel = SEL_QUAD
        new.s = 0
        new.sar_bit = 6

    def next_trim(self, old, new):
        index = TRIM_ORDER[(old.cal_step + 1) % 4]
        new.state = CAL_TRIM
        new.cal_step = old.cal_step + 1
        new.sar_bit = 3
        new.trim[index] = TRIM_MID
        new.sel = SEL_OF_TRIM[index]

    def calibrate_trim(self, old, new, pair, controls):
        index = TRIM_ORDER[old.cal_step]
        bit = 1 << old.sar_bit
        kept = old.trim[index] & ~bit if pair.too_high else old.trim[index]
        if old.sar_bit != 0:
            new.trim[index] = kept | bit >> 1
            new.sar_bit = old.sar_bit - 1
            return

        # Trim 15 was the last trial, but trim 0 was never measured
        new.trim[index] = kept
        if kept == TRIM_MAX and pair.too_low:
            new.cal_fail = True
        if kept == 0:
            new.state = CAL_CHECK
            new.check_target = index
        elif old.cal_step == 3:
            self.begin_high(new, 3)
        else:
            self.next_trim(old, new)

    def check_trim(self, old, new, pair, controls):
        if old.trim[old.check_target] == 0 and pair.too_high:
            new.cal_fail = True
        if old.cal_step == 3:
            self.begin_high(new, 3)
        else:
            self.next_trim(old, new)

    def calibrate_high(self, old, new, pair, controls):
        kept = self.offset_kept(old, pair)
        if old.sar_bit != 1:
            new.s = s_of_offset(kept | 1 << (old.sar_bit - 1))
            new.sar_bit = old.sar_bit - 1
            return

        middle = (kept + 1) % 128
        new.high_middle = middle
        high_found = kept != 127
        if not high_found and old.range_code != 0:
            self.begin_high(new, old.range_code - 1)
        elif not high_found:
            new.cal_fail = True
            self.begin_adjust(new)
        elif self.span_usable(old):
            new.state = CAL_LOW
            new.sel = SEL_LOW
            new.s = s_of_offset(low_point_of(middle, old.span_limit))
        else:
            new.state = CAL_WAIT

    def calibrate_wait(self, old, new):
        if self.span_usable(old):
            new.state = CAL_LOW
            new.sel = SEL_LOW
            new.s = s_of_offset(low_point_of(old.high_middle, old.span_limit))

    def calibrate_low(self, old, new, pair, controls):
        if not pair.too_high:
            self.begin_adjust(new)
        elif old.range_code != 0:
            self.begin_high(new, old.range_code - 1)
        elif old.s != S_MIN:
            new.state = CAL_REACH
            new.s = S_MIN
        else:
            new.cal_fail = True
            self.begin_adjust(new)

    def calibrate_reach(self, old, new, pair, controls):
        if pair.too_high:
            new.cal_fail = True
        self.begin_adjust(new)

    def calibrate_adjust(self, old, new, pair, controls):
        kept = self.offset_kept(old, pair)
        if old.sar_bit != 0:
            new.s = s_of_offset(kept | 1 << (old.sar_bit - 1))
            new.sar_bit = old.sar_bit - 1
            return

        s_final = s_of_offset(kept)
        adjust_fail = (s_final == S_MAX and pair.too_low) or (s_final == S_MIN and pair.too_high)
        failed = old.cal_fail or adjust_fail
        self.enter_tracking(new, controls)
        new.s = s_final
        new.cal_done = True
        new.cal_fail = failed
        new.cal_valid = not failed
        new.gate_auto = not failed
        new.gate_shut = False

    # Tracking

    def track(self, old, new, pair, controls):
        too_high, too_low, hold = pair.too_high, pair.too_low, pair.hold

        pair_quad = old.fast_gear or old.frame_pair < 2
        pair_duty = not old.fast_gear and old.frame_pair == 2
        pair_monitor = not old.fast_gear and old.frame_pair == 3
        same_way = (too_low and old.prev_up) or (too_high and old.prev_down)
        third_way = same_way and old.prev_repeat

        # evidence of a null
        reversal = (too_low and old.moved_down) or (too_high and old.moved_up)
        settled = hold and (old.moved_up or old.moved_down) and not old.moved_probe

        # votes
        duty_index = TRIM_ORDER[old.frame_count]
        vote_s_next = old.vote_s + too_low - too_high
        vote_duty_next = old.vote_trim[duty_index] + too_low - too_high
        slow_up = pair_quad and not old.fast_gear and vote_s_next == VOTE_LIMIT
        slow_down = pair_quad and not old.fast_gear and vote_s_next == -VOTE_LIMIT
        duty_up = pair_duty and vote_duty_next == VOTE_LIMIT
        duty_down = pair_duty and vote_duty_next == -VOTE_LIMIT
        monitor_flag = pair_monitor and (too_high if old.sel == SEL_HIGH else too_low)

        # dead-zone search: up through the holds to a too-high pair, then down
        # from below them to a too-low pair, locking in the middle of the holds
        search_pair = pair_quad and old.fast_gear and not old.locked
        search_start = search_pair and not old.searching and hold and not settled
        search_end = (old.search_distance == SEARCH_SPAN
                      or old.s == (S_MAX if old.search_up else S_MIN))
        bracket = search_pair and old.searching and not old.search_up and too_low and old.above_found
        turn_down = search_pair and old.searching and old.search_up and (too_high or (hold and search_end))
        restart = search_pair and old.searching and not old.search_up and hold and search_end
        hold_middle = (old.hold_bottom + old.hold_top) // 2

        # lock rules
        lock_gain = pair_quad and not old.locked and (bracket if old.searching else reversal or settled)
        lock_drop = old.locked and (monitor_flag
                                    or (pair_quad and old.fast_gear and third_way)
                                    or (slow_up and old.slow_last_up)
                                    or (slow_down and old.slow_last_down))
        locked_next = (old.locked and not lock_drop) or lock_gain
        if controls.gear_force == GEAR_FAST:
            fast_next = True
        elif controls.gear_force == GEAR_SLOW:
            fast_next = False
        else:
            fast_next = not locked_next

        if pair_quad:
            new.prev_up = too_low
            new.prev_down = too_high
            new.prev_repeat = same_way

        # moves of the code, dead-zone search first
        if search_start:
            new.searching = True
            new.search_up = True
            new.search_distance = 1
            new.above_found = False
            new.hold_bottom = old.s
            new.hold_top = old.s
            self.search_move(new, step_s(old.s, True, False), True)
        elif bracket:
            new.s = hold_middle
        elif turn_down:
            new.search_up = False
            new.search_distance = 1
            new.above_found = too_high
            if hold:
                new.hold_top = old.s
            self.search_move(new, step_s(old.hold_bottom, False, True), False)
        elif restart:
            new.searching = False
            self.search_move(new, hold_middle, True)
        elif search_pair and old.searching and hold:
            new.search_distance = old.search_distance + 1
            if old.search_up:
                new.hold_top = old.s
            else:
                new.hold_bottom = old.s
            self.search_move(new, step_s(old.s, old.search_up, not old.search_up), old.search_up)
        elif pair_quad and old.fast_gear:
            # a decision that closes no bracket ends the search
            new.searching = False
            new.s = step_s(old.s, too_low, too_high)
            if not hold:
                new.moved_up = too_low
                new.moved_down = too_high
                new.moved_probe = False
        elif pair_quad:
            new.vote_s = 0 if slow_up or slow_down else vote_s_next
            if slow_up or slow_down:
                new.s = step_s(old.s, slow_up, slow_down)
                new.slow_last_up = slow_up
                new.slow_last_down = slow_down
                new.moved_up = slow_up
                new.moved_down = slow_down
                new.moved_probe = False

        if pair_duty:
            new.vote_trim[duty_index] = 0 if duty_up or duty_down else vote_duty_next
            new.trim[duty_index] = step_trim(old.trim[duty_index], duty_up, duty_down)

        if monitor_flag:
            new.monitor_toggle = not old.monitor_toggle

        new.locked = locked_next
        new.fast_gear = fast_next
        if lock_drop or lock_gain:
            self.clear_moves(new)
            new.vote_s = 0
            new.slow_last_up = False
            new.slow_last_down = False

        # Preset codes stand in for a finished calibration
        if (locked_next or old.preset_open) and old.cal_valid:
            new.gate_auto = True
        new.preset_open = False

        self.next_pair(old, new, fast_next, duty_index)

    def next_pair(self, old, new, fast_next, duty_index):
        if fast_next:
            new.frame_pair = 0
            new.sel = SEL_QUAD
            return
        frame_pair = 0 if old.fast_gear else (old.frame_pair + 1) % FRAME_PAIRS
        new.frame_pair = frame_pair
        if frame_pair == 2:
            new.sel = SEL_OF_TRIM[duty_index]
        elif frame_pair == 3:
            new.sel = SEL_HIGH if old.monitor_high else SEL_LOW
        else:
            new.sel = SEL_QUAD
        if not old.fast_gear and old.frame_pair == 3:
            new.frame_count = (old.frame_count + 1) % 4
            new.monitor_high = not old.monitor_high

# -----------------------------------------------------------------------------
# Controller: both clock domains around the plant
# -----------------------------------------------------------------------------


@dataclass
class UpdateRecord:
    time_s: float
    s: int
    range_code: int
    trims: tuple
    locked: bool
    fast_gear: bool
    cal_done: bool
    cal_fail: bool
    en: int
    park: bool


class Controller:
    """azuq_ctrl on its two clocks, closed around a Plant.

    Reset is released at time zero. The reference clock rises at ref_phase_s
    plus whole periods, and update edges start at the gains' start-up time.
    Edges at the same instant take the reference edge first.
    """

    def __init__(self, plant, settings=None, ref_phase_s=None, first_update_s=None):
        gains = plant.gains
        self.plant = plant
        self.gains = gains
        self.settings = settings or Settings()
        crossing = SettingsCrossing((self.settings.force_gear, self.settings.settle))
        self.reference = ReferenceDomain(self.settings, crossing)
        self.sequencer = Sequencer(self.settings, crossing)

        self.next_ref_s = gains.ref_period_s / 2 if ref_phase_s is None else ref_phase_s
        self.next_update_s = gains.start_up_s if first_update_s is None else first_update_s
        self.ref_rising = True
        self.update_rising = True
        self.input_running = True
        self.stopped_s = None
        self.time_s = 0.0
        self.cmp = 0
        self.update_edges = 0

        self.records = []
        self.enabled = False
        self.enable_changes = []
        self.plant.set_controls(*self.analog_controls(), 0.0)

    # Outputs

    def analog_controls(self):
        state = self.sequencer.state
        return pin_code(state.s), state.range_code, tuple(state.trim)

    @property
    def en(self):
        return self.reference.en

    @property
    def locked(self):
        return self.sequencer.state.locked

    # Input clock

    def stop_input(self, time_s):
        """Stop the input; the update divider holds its count until the input returns."""
        if not self.input_running:
            raise RuntimeError("input stopped twice")
        self.run(time_s)
        self.plant.stop(time_s)
        self.input_running = False
        self.stopped_s = time_s

    def start_input(self, time_s):
        if self.input_running:
            raise RuntimeError("input started while running")
        self.run(time_s)
        self.plant.restart(time_s)
        self.next_update_s += time_s - self.stopped_s
        self.input_running = True

    def set_input_duty(self, input_duty, time_s):
        self.run(time_s)
        self.plant.set_input_duty(input_duty, time_s)

    # Registers, written as if the bus wrote them at the last reference edge

    def write_control(self, calibrate=False, **fields):
        reference = self.reference
        values = {"preset_valid": reference.preset_valid, "gear_force": reference.gear_force,
                  "gate_enable": reference.gate_enable, "settle": reference.settle,
                  "enable_mask": reference.enable_mask}
        unknown = set(fields) - set(values)
        if unknown:
            raise KeyError(f"no control field {sorted(unknown)}")
        values.update(fields)
        reference.write_control(calibrate, **values)

    def write_presets(self, s, range_code, trims):
        self.reference.write_presets(s, range_code, trims)

    # Edges

    def step(self):
        """Take the next clock edge and return its time."""
        update_s = self.next_update_s if self.input_running else math.inf
        if self.next_ref_s <= update_s:
            self.time_s = self.next_ref_s
            if self.ref_rising:
                self.reference_edge()
            else:
                self.reference.fall()
            self.next_ref_s += self.gains.ref_period_s / 2
            self.ref_rising = not self.ref_rising
        elif self.update_rising:
            self.time_s = update_s
            self.update_rise()
            self.next_update_s += self.gains.update_period_s / 2
            self.update_rising = False
        else:
            self.time_s = update_s
            self.update_fall()
            self.next_update_s += self.gains.update_period_s / 2
            self.update_rising = True
        self.watch_enables()
        return self.time_s

    def reference_edge(self):
        state = self.sequencer.state
        self.reference.clock(self.sequencer.gray, state.token, state.gate_auto, state.gate_shut)

    def update_rise(self):
        self.sequencer.clock(self.cmp, self.reference)
        self.plant.set_controls(*self.analog_controls(), self.time_s)
        self.update_edges += 1
        state = self.sequencer.state
        self.records.append(UpdateRecord(self.time_s, state.s, state.range_code, tuple(state.trim),
                                         state.locked, state.fast_gear, state.cal_done,
                                         state.cal_fail, self.en, self.reference.park))

    def update_fall(self):
        state = self.sequencer.state
        code, range_code, trims = self.analog_controls()
        self.cmp = self.plant.comparator(state.sel, state.swap, code, range_code, trims, self.time_s)

    def watch_enables(self):
        enabled = self.en == 0xF and not self.reference.park
        if enabled != self.enabled:
            self.enabled = enabled
            self.enable_changes.append((self.time_s, enabled))

    # Runs

    def run(self, until_s):
        while True:
            update_s = self.next_update_s if self.input_running else math.inf
            if min(self.next_ref_s, update_s) > until_s:
                break
            self.step()
        self.time_s = until_s

    def run_until(self, condition, edge_limit, what):
        """Take edges until condition() holds; return the time of that edge."""
        for _ in range(edge_limit):
            if condition():
                return self.time_s
            self.step()
        if condition():
            return self.time_s
        raise RuntimeError(f"{what} not reached within {edge_limit} clock edges")

    def pins_enabled_s(self, after_s):
        """Time the outputs start at the pins, from the first enable after after_s."""
        for time_s, enabled in self.enable_changes:
            if enabled and time_s >= after_s:
                return time_s + self.gains.retimer_output_cycles * self.gains.output_period_s
        raise RuntimeError(f"outputs not enabled after {after_s * 1e9:.1f} ns")

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

EDGE_LIMIT      = 20000
PHASES          = 8
LOCK_DWELL      = 64               # update cycles held in lock before a loss
LOSS_DWELL_S    = 200e-9           # input stopped for this long
FRAME_CYCLES    = 2 * FRAME_PAIRS  # update cycles of one slow-gear frame


def require_input(gains, input_hz, figure):
    if abs(gains.input_hz / input_hz - 1) > 0.005:
        raise ValueError(f"{figure} is defined at {input_hz / 1e9:.1f} GHz input, "
                         f"gains are at {gains.input_hz / 1e9:.3f} GHz")


def locked_start(gains, range_code=None, input_duty=0.5, force_gear=GEAR_AUTO):
    """Controller started from preset codes at the lock code, plant settled there."""
    range_code = gains.reaching_range() if range_code is None else range_code
    lock_code = int(round(gains.null_s(range_code, input_duty)))
    if not S_MIN <= lock_code <= S_MAX:
        raise ValueError(f"lock code {lock_code} at range {range_code} is beyond the adjuster")
    plant = Plant(gains, pin_code(lock_code), range_code, input_duty=input_duty)
    settings = Settings(reset_s=lock_code, reset_range=range_code, preset_valid=True,
                        force_gear=force_gear)
    return Controller(plant, settings)


def startup_time(gains, phases=PHASES):
    """Reset release to all four outputs enabled at 1.6 GHz output, the slowest
    over reference phases spread across one reference period."""
    require_input(gains, INPUT_HZ_1G6_OUT, "start-up")
    slowest = 0.0
    for phase in range(phases):
        plant = Plant(gains, from_zero=True)
        controller = Controller(plant, ref_phase_s=(phase + 0.5) / phases * gains.ref_period_s)
        controller.run_until(lambda: controller.enabled, EDGE_LIMIT, "start-up")
        if controller.sequencer.state.cal_fail:
            raise RuntimeError("calibration failed during start-up")
        slowest = max(slowest, controller.pins_enabled_s(0.0))
    return slowest


def relock_time(gains, phases=PHASES, range_code=None):
    """Input return after a loss in lock to lock asserted and all four outputs
    enabled, the slowest over input stops spread across one update period."""
    slowest = 0.0
    for phase in range(phases):
        controller = locked_start(gains, range_code)
        controller.run_until(lambda: controller.locked and controller.enabled, EDGE_LIMIT, "first lock")
        dwell = controller.update_edges + LOCK_DWELL
        controller.run_until(lambda: controller.update_edges >= dwell, EDGE_LIMIT, "lock dwell")
        if not (controller.locked and controller.enabled):
            raise RuntimeError("lock or enables lost before the input stop")

        stop_s = controller.time_s + (phase + 0.5) / phases * gains.update_period_s
        controller.stop_input(stop_s)
        return_s = stop_s + LOSS_DWELL_S
        controller.run(return_s)
        if not (controller.reference.loss and controller.reference.sticky and controller.en == 0):
            raise RuntimeError("loss not taken while the input was stopped")

        controller.start_input(return_s)
        controller.run_until(lambda: controller.locked and controller.enabled, EDGE_LIMIT, "relock")
        slowest = max(slowest, controller.pins_enabled_s(return_s) - return_s)
    return slowest


def settling_time(times_s, codes, target, frame_s):
    """First time after which every code stays within 1 LSB of target for a
    whole frame; times are relative to the step and codes are taken at them."""
    times_s = np.asarray(times_s, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if times_s.ndim != 1 or times_s.shape != codes.shape or times_s.size == 0:
        raise ValueError("settling needs equal, non-empty series of times and codes")
    if not (np.all(np.isfinite(times_s)) and np.all(np.isfinite(codes)) and math.isfinite(target)):
        raise ValueError("settling series hold a value that is not finite")
    if np.any(np.diff(times_s) <= 0):
        raise ValueError("settling times do not increase")
    if not frame_s > 0:
        raise ValueError(f"frame {frame_s} s must be positive")

    inside = np.abs(codes - target) <= 1
    after = times_s >= 0
    for index in np.flatnonzero(inside & after):
        end = times_s[index] + frame_s
        if times_s[-1] < end:
            break
        window = (times_s >= times_s[index]) & (times_s <= end)
        if np.all(inside[window]):
            return float(times_s[index])
    raise RuntimeError(f"code does not hold within 1 LSB of {target:.2f} for a whole frame")


@dataclass
class DutyStep:
    times_s: np.ndarray            # update edges, from the step
    codes: np.ndarray
    locked: np.ndarray
    range_code: int
    gear: str
    lock_code_before: float
    lock_code_after: float
    settling_s: float
    lock_hold: bool


def duty_step(gains, range_code=None, gear="slow", duty_before=0.5, duty_after=0.54,
              update_cycles=600):
    """A 50 to 54% input duty step at 6.4 GHz input, started in lock at the 50%
    lock code. The slow gear (gear="slow") is reached by the controller's own
    rules, or the fast gear is held by its register (gear="fast"). One frame is
    held in lock before the step."""
    require_input(gains, INPUT_HZ_3G2_OUT, "duty step")
    if gear not in ("slow", "fast"):
        raise ValueError(f"gear {gear!r} is neither slow nor fast")
    range_code = gains.reaching_range() if range_code is None else range_code
    before = gains.null_s(range_code, duty_before)
    after = gains.null_s(range_code, duty_after)
    controller = locked_start(gains, range_code, duty_before, GEAR_FAST if gear == "fast" else GEAR_AUTO)

    # lock in the gear asked for, at a frame start
    def frame_start_in_lock():
        state = controller.sequencer.state
        in_gear = gear == "fast" or not state.fast_gear
        return state.locked and in_gear and state.frame_pair == 0 and state.slot == 0

    controller.run_until(frame_start_in_lock, EDGE_LIMIT, f"lock in the {gear} gear")

    # one frame held
    first = len(controller.records)
    held_until = controller.update_edges + FRAME_CYCLES
    controller.run_until(lambda: controller.update_edges >= held_until, EDGE_LIMIT, "held frame")
    held = controller.records[first:]
    lock_hold = all(record.locked and abs(record.s - before) <= 1 for record in held)

    step_at_s = controller.time_s
    controller.set_input_duty(duty_after, step_at_s)
    end = controller.update_edges + update_cycles
    controller.run_until(lambda: controller.update_edges >= end, 8 * update_cycles, "duty step run")

    records = controller.records[first:]
    times = np.array([record.time_s - step_at_s for record in records])
    codes = np.array([record.s for record in records])
    locked = np.array([record.locked for record in records])
    settling = settling_time(times, codes, after, FRAME_CYCLES * gains.update_period_s)
    return DutyStep(times, codes, locked, range_code, gear, before, after, settling, lock_hold)
