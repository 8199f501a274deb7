# =============================================================================
# test_crossing.py: register words and enables across the two clock domains
# =============================================================================

import random

import cocotb
from cocotb.triggers import RisingEdge, ReadOnly, ReadWrite, Timer, ValueChange
from cocotb.utils import get_sim_time

from azuq_model import AnalogPath, ADJUSTER_STEP_PS, start, bus_idle, bus_read, bus_write, CONTROL

# Built on preset codes with RESET_ENABLE_MASK = 3, SETTLE = 3, FORCE_GEAR = 1
RESET_MASK = 0x3
RESET_SETTLE = 0x3
RESET_GEAR = 0x1

REF_PERIOD_PS = 10000
WINDOW_PS = 100
GATE_BIT = 1 << 4

# Field of the control register, its reset value and the two values written
FIELDS = {
    "enable_mask": (12, 0xF, RESET_MASK, 0xC),
    "settle":      (8,  0xF, RESET_SETTLE, 0xC),
    "gear_force":  (2,  0x3, RESET_GEAR, 0x2),
}

# A burst of writes closer together than one handshake
BURSTS = {
    "enable_mask": (0xC, 0x5, 0xA, 0x3, 0xC),
    "settle":      (0xC, 0x5, 0xA, 0x3, 0xC),
    "gear_force":  (0x2, 0x1, 0x2, 0x1, 0x2),
}

# Flops that sample the other domain, as (capturing clock, source, flop)
CROSSINGS = (
    ("upd_clk", "control_sync.d",                   "control_sync.meta"),
    ("upd_clk", "settings_sync.request_sync.d",     "settings_sync.request_sync.meta"),
    ("upd_clk", "settings_sync.held",               "settings_sync.q"),
    ("ref_clk", "settings_sync.acknowledge_sync.d", "settings_sync.acknowledge_sync.meta"),
    ("ref_clk", "gate_auto",                        "gate_meta"),
    ("ref_clk", "gate_shut",                        "shut_meta"),
)
WORD_CAPTURE = "settings_sync.q"
REQUEST_CAPTURE = "settings_sync.request_sync.meta"

# Update period, phase to ref_clk and edge spread in ps, then the seed. The
# 10001 ps clock walks its edges through the window after each ref_clk edge.
SWEEP = (
    (10000, 0,    300, 1), (10000, 0,    300, 2), (10000, 0,    300, 3),
    (10000, 50,   0,   1), (10000, 9950, 0,   1), (10000, 5000, 0,   1),
    (10001, 0,    0,   1), (20000, 0,    300, 4), (20000, 10050, 0,  1),
    (13333, 0,    300, 5),
)

# Bounds
OPEN_UPDATE_CYCLES = 40
ARRIVAL_UPDATE_CYCLES = 8
ARRIVAL_REF_CYCLES = 2
LOSS_REF_CYCLES = 10


def preset_path():
    return AnalogPath(spacing_error_ps=-9.7 * ADJUSTER_STEP_PS[3])


def handle(dut, path):
    for name in path.split("."):
        dut = getattr(dut, name)
    return dut


# -----------------------------------------------------------------------------
# Metastability model
# -----------------------------------------------------------------------------


class Metastability:
    """Capture flop that resolves at random when its source has just moved.

    A bit whose source changed within WINDOW_PS before the capturing edge, and
    which the flop took at that edge, is put back to its old value with
    probability one half. Only the setup side is modelled, so the sweep puts
    edges on both sides of each source change.
    """

    def __init__(self, dut, clock, source, flop, seed):
        self.clock = handle(dut, clock)
        self.source = handle(dut, source)
        self.flop = handle(dut, flop)
        self.random = random.Random(seed)
        self.history = [(get_sim_time("ps"), int(self.source.value))]
        self.hits = 0

    def source_at(self, time_ps):
        value = self.history[0][1]
        for changed_ps, level in self.history:
            if changed_ps > time_ps:
                break
            value = level
        return value

    async def watch(self):
        while True:
            await ValueChange(self.source)
            self.history.append((get_sim_time("ps"), int(self.source.value)))
            del self.history[:-8]

    async def run(self):
        previous = int(self.flop.value)
        while True:
            await RisingEdge(self.clock)
            edge_ps = get_sim_time("ps")
            await ReadWrite()
            before = self.source_at(edge_ps - WINDOW_PS)
            now = int(self.source.value)
            taken = int(self.flop.value)
            moving = (before ^ now) & ~(previous ^ before) & ~(taken ^ now)
            if moving:
                self.hits += 1
                for bit in range(len(self.flop)):
                    if moving >> bit & 1 and self.random.getrandbits(1):
                        taken ^= 1 << bit
                self.flop.value = taken
            previous = taken


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------


class Bench:
    """Clocks, metastability and a log of every value an observed signal takes."""

    def __init__(self, dut, update, seed):
        self.dut = dut
        self.update = update
        self.tasks = []
        self.ref_rises = set()
        self.models = {}
        self.logs = {}
        for number, (clock, source, flop) in enumerate(CROSSINGS):
            model = Metastability(dut, clock, source, flop, seed * 100 + number)
            self.models[flop] = model
            self.tasks.append(cocotb.start_soon(model.watch()))
            self.tasks.append(cocotb.start_soon(model.run()))
        self.tasks.append(cocotb.start_soon(self.count_ref_rises()))

    @classmethod
    async def start(cls, dut, period_ps=10000, phase_ps=3000, spread_ps=0, seed=1):
        update = await start(dut, preset_path(), upd_period_ps=period_ps,
                             upd_phase_ps=phase_ps, upd_jitter_ps=spread_ps)
        update.random.seed(seed)
        return cls(dut, update, seed)

    def stop(self):
        for task in self.tasks:
            task.cancel()

    async def count_ref_rises(self):
        while True:
            await RisingEdge(self.dut.ref_clk)
            self.ref_rises.add(get_sim_time("ps"))

    def observe(self, name, signal):
        log = [(get_sim_time("ps"), int(signal.value))]
        self.logs[name] = log

        async def record():
            while True:
                await ValueChange(signal)
                log.append((get_sim_time("ps"), int(signal.value)))

        self.tasks.append(cocotb.start_soon(record()))
        return log

    def off_edge_changes(self, name):
        return [(time_ps, value) for time_ps, value in self.logs[name][1:]
                if time_ps not in self.ref_rises]

    def hits(self, flop):
        return self.models[flop].hits


async def wait_value(dut, signal, value, clock, cycles, what):
    for _ in range(cycles):
        await RisingEdge(clock)
        await ReadOnly()
        if int(signal.value) == value:
            return
    raise AssertionError(f"{what} not reached within {cycles} cycles")


async def write_field(dut, control, field, value):
    shift, mask, _, _ = FIELDS[field]
    control = (control & ~(mask << shift) & 0xFFFE) | (value << shift)
    await bus_write(dut, CONTROL, control)
    return control


def observed_signal(dut, field):
    return {"enable_mask": dut.en, "settle": dut.sequencer.settle,
            "gear_force": dut.sequencer.gear_force}[field]


async def arrival(dut, field, value, handshakes=1):
    if field == "enable_mask":
        await wait_value(dut, dut.en, value, dut.ref_clk, ARRIVAL_REF_CYCLES, f"en = {value:#x}")
    else:
        await wait_value(dut, observed_signal(dut, field), value, dut.upd_clk,
                         ARRIVAL_UPDATE_CYCLES * handshakes, f"{field} = {value:#x}")


async def open_gates(dut):
    await wait_value(dut, dut.en, RESET_MASK, dut.upd_clk, OPEN_UPDATE_CYCLES, "gates open")

# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------


@cocotb.test()
async def reset_values_follow_parameters(dut):
    bus_idle(dut)
    dut.cmp.value = 0
    dut.ref_clk.value = 0
    dut.upd_clk.value = 0
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    held = {"en": int(dut.en.value), "settle": int(dut.sequencer.settle.value),
            "gear_force": int(dut.sequencer.gear_force.value)}
    assert held == {"en": 0, "settle": RESET_SETTLE, "gear_force": RESET_GEAR}, \
        f"in reset with no clocks: {held}"

    bench = await Bench.start(dut)
    control = await bus_read(dut, CONTROL)
    fields = {field: control >> shift & mask for field, (shift, mask, _, _) in FIELDS.items()}
    assert fields == {"enable_mask": RESET_MASK, "settle": RESET_SETTLE, "gear_force": RESET_GEAR}, \
        f"control register after reset {control:#06x}"
    await open_gates(dut)
    assert int(dut.sequencer.settle.value) == RESET_SETTLE
    assert int(dut.sequencer.gear_force.value) == RESET_GEAR
    bench.stop()

# -----------------------------------------------------------------------------
# Word crossings
# -----------------------------------------------------------------------------


async def sweep_field(dut, field):
    _, _, old, new = FIELDS[field]
    word_hits = 0
    request_hits = 0
    for period_ps, phase_ps, spread_ps, seed in SWEEP:
        where = f"period {period_ps} ps, phase {phase_ps} ps, spread {spread_ps} ps, seed {seed}"
        bench = await Bench.start(dut, period_ps, phase_ps, spread_ps, seed)
        await open_gates(dut)
        control = await bus_read(dut, CONTROL)
        signal = observed_signal(dut, field)
        log = bench.observe(field, signal)

        # Single writes in both orders, each left to arrive
        for value in (new, old, new, old, new, old):
            control = await write_field(dut, control, field, value)
            await arrival(dut, field, value)
            await Timer(period_ps * 3, unit="ps")
        seen = sorted({value for _, value in log})
        assert seen == sorted({old, new}), f"{field} took {[hex(v) for v in seen]}, {where}"

        # Back-to-back writes, of which only written values may show
        for value in BURSTS[field]:
            control = await write_field(dut, control, field, value)
        await arrival(dut, field, BURSTS[field][-1], handshakes=2)
        stray = {value for _, value in log} - set(BURSTS[field]) - {old}
        assert not stray, f"{field} took {[hex(v) for v in stray]} in a burst, {where}"

        if field == "enable_mask":
            late = bench.off_edge_changes(field)
            assert not late, f"en changed off a ref_clk edge at {late[:3]}, {where}"
        word_hits += bench.hits(WORD_CAPTURE)
        request_hits += bench.hits(REQUEST_CAPTURE)
        bench.stop()

    dut._log.info("%s: %d requests and %d settings words taken just after a change",
                  field, request_hits, word_hits)
    assert word_hits == 0, f"settings word taken while it moved, {word_hits} times"
    if field != "enable_mask":
        assert request_hits > 0, "the sweep never placed an update edge just after a request"


@cocotb.test()
async def enable_mask_write_reaches_en_whole(dut):
    await sweep_field(dut, "enable_mask")


@cocotb.test()
async def settle_write_reaches_sequencer_whole(dut):
    await sweep_field(dut, "settle")


@cocotb.test()
async def gear_force_write_reaches_sequencer_whole(dut):
    await sweep_field(dut, "gear_force")

# -----------------------------------------------------------------------------
# Enables at loss of the update clock
# -----------------------------------------------------------------------------


async def loss_closes_gates(dut, stop_level):
    bench = await Bench.start(dut, 10000, 3000, 0)
    await open_gates(dut)
    log = bench.observe("en", dut.en)
    control = await bus_read(dut, CONTROL)

    bench.update.stop_level = stop_level
    bench.update.running = False
    while True:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if int(dut.en.value) == 0:
            break
        assert int(dut.park.value) == 0, "park raised with the enables still open"
    closed_ps = get_sim_time("ps")
    cycles = (closed_ps - bench.update.last_rise_ps) / REF_PERIOD_PS
    dut._log.info("enables closed %.1f ref_clk cycles after the last update edge", cycles)
    assert cycles <= LOSS_REF_CYCLES, f"enables closed {cycles:.1f} cycles after the last update edge"
    assert int(dut.park.value) == 1, "enables closed before loss was seen"

    # Neither the software enable nor a new mask opens them during loss
    await write_field(dut, control | GATE_BIT, "enable_mask", 0xC)
    for _ in range(50):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        assert int(dut.en.value) == 0, "enables opened during loss"
    late = bench.off_edge_changes("en")
    assert not late, f"en changed off a ref_clk edge at {late[:3]}"
    assert [value for _, value in log] == [RESET_MASK, 0], f"en took {log}"
    bench.stop()


@cocotb.test()
async def loss_closes_gates_with_clock_stopped_high(dut):
    await loss_closes_gates(dut, 1)


@cocotb.test()
async def loss_closes_gates_with_clock_stopped_low(dut):
    await loss_closes_gates(dut, 0)

# -----------------------------------------------------------------------------
# Registered enables
# -----------------------------------------------------------------------------


@cocotb.test()
async def en_changes_only_on_ref_edges(dut):
    # Edges of the two clocks never meet at this period and phase
    bench = await Bench.start(dut, 13000, 3000, 0)
    log = bench.observe("en", dut.en)
    await open_gates(dut)
    control = await bus_read(dut, CONTROL)

    for value in (0xC, 0x3, 0xF):
        control = await write_field(dut, control, "enable_mask", value)
        await arrival(dut, "enable_mask", value)

    # Loss and return, with the gates reopened by the lock taken after it
    bench.update.running = False
    await wait_value(dut, dut.en, 0, dut.ref_clk, LOSS_REF_CYCLES, "enables closed at loss")
    await Timer(500, unit="ns")
    bench.update.running = True
    await wait_value(dut, dut.en, 0xF, dut.upd_clk, 200, "enables reopened after relock")

    # A calibration request shuts the gates whatever the software enable says
    await bus_write(dut, CONTROL, control | GATE_BIT | 0x1)
    await Timer(1, unit="us")
    assert int(dut.en.value) == 0, "software enable held the gates open through a calibration"
    await bus_write(dut, CONTROL, control & ~GATE_BIT)
    await wait_value(dut, dut.en, 0, dut.ref_clk, ARRIVAL_REF_CYCLES, "gates shut")

    values = [value for _, value in log]
    assert values == [0, RESET_MASK, 0xC, 0x3, 0xF, 0, 0xF, 0], f"en took {values}"
    late = bench.off_edge_changes("en")
    assert not late, f"en changed off a ref_clk edge at {late[:3]}"
    bench.stop()
