"""The control logic closed around the phase-domain model, one reference cycle at a time."""

import json
import math
import os
import random
from dataclasses import dataclass, fields

from cocotb.triggers import ReadOnly, Timer

from model.loop import Plant

PS = 1e-12
FIRST_BAND = 1
LOCK_PATTERN = (0, 0, 0, 0, 1, 1, 1, 1)
PRESET, SEARCH, ACQUIRE, LOCKED, LOST, FAILED = range(6)
LOCK_CYCLES = 32
AWAY_CYCLES = 4
# a model cycle's q is driven in the next cycle, registered, then acted on
Q_LATENCY = 3

# control register bits
OVERRIDE_DISABLE = 1 << 0
BAND_OVERRIDE_ENABLE = 1 << 1
BAND_OVERRIDE_SHIFT = 2
RESTART = 1 << 4
DUTY_DISABLE = 1 << 5

# where things happen within a reference period, as a share of it
PHASE0_AT = 0.1
PHASE0_SPAN = 0.3
Q_AT = 0.2
WRITE_AT = 0.3
FALLING_AT = 0.5
FLAGS_AT = 0.65
PHASE9_WIDTH = 0.05
APERTURE_PS = 2
# largest step of vduty allowed in a cycle of hold
VDUTY_HOLD_V = 1e-6


def _vduty(record, index):
    value = getattr(record, "vduty", None)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"cycle {index}: vduty is {value!r}")
    return value


def vduty_drift(records, start, end):
    """Cycles from start to end in which the logic holds the duty loop (duty_release and
    duty_zero low), and the largest step of the model's vduty over one of them. Each cycle's
    vduty is its value at the cycle's end, so a held cycle is compared with the one before."""
    if not 0 <= start < end <= len(records):
        raise ValueError(f"cycles {start} to {end} are not in a record of {len(records)}")
    held = [i for i in range(max(start, 1), end)
            if not records[i].duty_release and not records[i].duty_zero]
    drift = max((abs(_vduty(records[i], i) - _vduty(records[i - 1], i - 1)) for i in held),
                default=0.0)
    return len(held), drift


def zero_error(records, zero, start, end):
    """Largest distance of vduty from zero over the cycles from start to end that drive
    duty_zero, or None when none does."""
    if not 0 <= start <= end <= len(records):
        raise ValueError(f"cycles {start} to {end} are not in a record of {len(records)}")
    errors = [abs(_vduty(records[i], i) - zero) for i in range(start, end) if records[i].duty_zero]
    return max(errors, default=None)


class BenchError(RuntimeError):
    """The bench itself could not go on."""


@dataclass
class Record:
    """One reference cycle: what the logic drove and what the model gave back."""
    index: int
    reference: bool
    period: float
    band: int
    preset: int
    override_enable: int
    control: int
    locked: int
    loss_of_lock: int
    search_failed: int
    status_band: int
    status_over: int
    status_under: int
    state: int
    q: tuple
    over: int
    under: int
    delay: float
    error: float
    phase0_edges: int
    phase9_edges: int
    duty_release: int
    duty_zero: int
    duty_disable: int
    status_release: int
    d_fall: float
    vduty: float

    @property
    def ratio(self):
        return self.delay / self.period


def control_word(override_disable=False, band_override=None, restart=False, duty_disable=False):
    word = OVERRIDE_DISABLE if override_disable else 0
    if band_override is not None:
        word |= BAND_OVERRIDE_ENABLE | (band_override << BAND_OVERRIDE_SHIFT)
    if restart:
        word |= RESTART
    if duty_disable:
        word |= DUTY_DISABLE
    return word


def lock_history(records):
    """For each cycle with a ref_clk edge, whether the lock pattern filled the last 32 samples of
    q that the logic acted on at that edge (None where the record does not reach back so far).

    q of cycle j is driven in cycle j + 1, so the edge after that registers it and the edge
    after that acts on it. With a dropped edge the sample simply waits for the next one.
    """
    history = [None] * len(records)
    samples = []
    last_edge = None
    for index, record in enumerate(records):
        if not record.reference:
            continue
        if last_edge is None or last_edge < 2:
            samples.append(None)
        else:
            samples.append(tuple(records[last_edge - 2].q[:8]) == LOCK_PATTERN)
        last_edge = index
        window = samples[-LOCK_CYCLES:]
        if False in window:
            history[index] = False
        elif len(window) == LOCK_CYCLES and None not in window:
            history[index] = True
    return history


DUTY_FIELDS = ("reference", "locked", "state", "status_over", "status_under", "duty_release",
               "duty_zero", "duty_disable", "status_release")


def duty_breaches(records):
    """Checks of duty_release and duty_zero against the logic's own outputs, every cycle.

    duty_zero is high from reset and while duty_disable is set, and falls only as duty_release
    rises. duty_release is high only while locked, with no flag and duty_disable clear. It rises
    one edge after locked is set, once the lock pattern has filled the last 32 samples, and falls
    on a flag, a loss of lock, a restart or duty_disable. Returns the number of checks and a list
    of (cycle, text) for every breach. A record that is missing a value or holds one that is not
    a bit raises ValueError.
    """
    if not records:
        raise ValueError("no cycles to check")
    for index, record in enumerate(records):
        for name in DUTY_FIELDS:
            value = getattr(record, name, None)
            if name == "state":
                valid = type(value) is int and PRESET <= value <= FAILED
            else:
                valid = type(value) in (bool, int) and value in (0, 1)
            if not valid:
                raise ValueError(f"cycle {index}: {name} is {value!r}")
        q = getattr(record, "q", None)
        if not isinstance(q, tuple) or len(q) < 8 or any(bit not in (0, 1) for bit in q):
            raise ValueError(f"cycle {index}: q is {q!r}")

    checks = 0
    breaches = []

    def rule(index, condition, text):
        nonlocal checks
        checks += 1
        if not condition:
            breaches.append((index, text))

    history = lock_history(records)
    first = records[0]
    rule(0, first.duty_zero and not first.duty_release,
         "duty_zero high and duty_release low from reset")
    for index, record in enumerate(records):
        flag = record.status_over or record.status_under
        rule(index, record.status_release == record.duty_release, "status reports duty_release")
        rule(index, not (record.duty_zero and record.duty_release),
             "duty_zero and duty_release never high together")
        rule(index, record.duty_zero or not record.duty_disable,
             "duty_zero high while duty_disable")
        if record.duty_release:
            rule(index, record.locked and record.state == LOCKED and not flag
                 and not record.duty_disable,
                 "duty_release high only while locked, with no flag and duty_disable clear")
        if index == 0:
            continue

        previous = records[index - 1]
        if not record.reference:
            rule(index, (record.duty_release, record.duty_zero)
                 == (previous.duty_release, previous.duty_zero),
                 "duty_release and duty_zero change only on a ref_clk edge")
            continue

        # duty_zero
        if record.duty_zero and not previous.duty_zero:
            rule(index, record.duty_disable, "duty_zero rises only with duty_disable")
        if previous.duty_zero and not record.duty_zero:
            rule(index, record.duty_release, "duty_zero falls only as duty_release rises")

        # duty_release
        held = history[index]
        if previous.duty_release and not record.duty_release:
            rule(index, flag or record.duty_disable or not record.locked,
                 "duty_release falls only on a flag, a loss of lock, a restart or duty_disable")
        if record.duty_release and not previous.duty_release:
            rule(index, previous.locked and held is not False,
                 "duty_release rises only after locked, with 32 samples of the lock pattern")
        if (not previous.duty_release and previous.locked and record.locked and not flag
                and not record.duty_disable and held):
            rule(index, record.duty_release, "duty_release rises once locked is set")
    return checks, breaches


def pulse_train(count, start, span):
    """Rising times and width, as shares of the period, for count pulses spread over a span."""
    if count <= 0:
        return [], 0.0
    return [start + span * i / count for i in range(count)], span / (2 * count)


class Loop:
    """Drives the logic's clocks and inputs from a Plant and records every cycle."""

    def __init__(self, dut, name, blocks, f_ref, seed=1, phase9_on_sampling_edge=False,
                 jitter_ps=3):
        self.dut = dut
        self.name = name
        self.blocks = blocks
        self.f_ref = f_ref
        self.period = 1 / f_ref
        self.random = random.Random(seed)
        self.phase9_on_sampling_edge = phase9_on_sampling_edge
        self.jitter_ps = jitter_ps
        self.plant = Plant(blocks, f_ref, FIRST_BAND, blocks.preset_v)
        self.previous = None
        self.reference_next = True
        self.records = []
        self.checks = 0
        self.failures = 0
        self.messages = []
        self.figures = {}
        self.pending_word = None
        self.pending_release = False
        self.writing = False
        self.phase9_offsets_ps = []
        self.metastable_samples = 0
        self.glitches = []

    # checks

    def check(self, condition, text, cycle=None):
        self.checks += 1
        if not condition:
            self.failures += 1
            where = f"cycle {len(self.records) if cycle is None else cycle}"
            self.messages.append(f"{where}: {text}")
            self.dut._log.error("%s: check failed at %s: %s", self.name, where, text)
        return bool(condition)

    def check_lock_detector(self):
        """Every rise of locked follows 32 cycles of the lock pattern, and every rise of
        loss_of_lock four cycles away from it, as the logic saw q."""
        records = self.records
        for i in range(1, len(records)):
            record, previous = records[i], records[i - 1]
            for rose, length, wanted, text in (
                    (record.locked and not previous.locked, LOCK_CYCLES, True,
                     "locked follows 32 cycles of the lock pattern"),
                    (record.loss_of_lock and not previous.loss_of_lock, AWAY_CYCLES, False,
                     "loss_of_lock follows four cycles away from the lock pattern")):
                start = i - Q_LATENCY - length + 1
                if not rose or start < 0 or not all(r.reference for r in records[start:i + 1]):
                    continue
                seen = [r.q[:8] == LOCK_PATTERN for r in records[start:i - Q_LATENCY + 1]]
                self.check(all(value == wanted for value in seen), text)

    def check_duty_controls(self):
        checks, breaches = duty_breaches(self.records)
        self.checks += checks - len(breaches)
        for index, text in breaches:
            self.check(False, text, cycle=index)

    def check_vduty_held(self, start, end):
        """The model's vduty stays put in the cycles from start to end that hold the duty loop."""
        held, drift = vduty_drift(self.records, start, end)
        self.check(held, f"the duty loop is held between cycles {start} and {end}")
        self.check(drift <= VDUTY_HOLD_V, f"vduty moves {drift * 1e3:.3f} mV in a cycle of hold")
        return drift

    def finish(self):
        self.check_lock_detector()
        self.check_duty_controls()
        entry = {
            "scenario": self.name,
            "checks": self.checks,
            "failures": self.failures,
            "cycles": len(self.records),
            "finished": True,
            "figures": self.figures,
            "messages": self.messages[:20],
        }
        path = os.environ.get("LOGIC_RESULTS", "logic_results.jsonl")
        with open(path, "a") as stream:
            stream.write(json.dumps(entry) + "\n")
        self.write_trace(os.path.join(os.path.dirname(path) or ".", f"{self.name}.csv"))
        self.dut._log.info("%s: %d checks, %d failed, %d cycles", self.name, self.checks,
                           self.failures, len(self.records))
        assert self.failures == 0, f"{self.name}: {self.failures} failed checks"

    def write_trace(self, path):
        names = [field.name for field in fields(Record)]
        with open(path, "w") as stream:
            stream.write(",".join(names) + "\n")
            for record in self.records:
                values = []
                for name in names:
                    value = getattr(record, name)
                    if name == "q":
                        value = "".join(str(bit) for bit in value)
                    elif isinstance(value, float):
                        value = f"{value:.6g}"
                    values.append(str(value))
                stream.write(",".join(values) + "\n")

    # stimulus

    def glitch(self, q, over=0, under=0, cycles=1):
        """Drive the logic q and flags of its own for the next cycles instead of the model's.
        The model does not see them, and the record holds what the logic was given."""
        self.glitches += [(tuple(q), int(over), int(under))] * cycles

    def write(self, word):
        """Write the control register on the next ref_clk edge."""
        self.pending_word = word

    async def start(self, reset_cycles=2):
        """Reset with no clock, a few cycles in reset, then two for the reset synchronizer."""
        dut = self.dut
        for handle in (dut.ref_clk, dut.phase0_clock, dut.phase9_clock, dut.over, dut.under,
                       dut.write_enable, dut.write_data, dut.q):
            handle.value = 0
        dut.reset_n.value = 1
        await Timer(1000, unit="ps")
        dut.reset_n.value = 0
        await Timer(100, unit="ps")
        await ReadOnly()
        self.check(str(dut.preset.value) == "1", "reset asserts preset without a clock")
        self.check(str(dut.duty_zero.value) == "1" and str(dut.duty_release.value) == "0",
                   "reset asserts duty_zero and clears duty_release without a clock")
        await Timer(100, unit="ps")

        for _ in range(reset_cycles):
            await self.cycle()
        self.pending_release = True
        await self.run(3)

    def read_outputs(self):
        values = {}
        for name in ("band", "preset", "override_enable", "duty_release", "duty_zero", "control",
                     "status"):
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.check(False, f"{name} is unknown ({value})")
                values[name] = 0
            else:
                values[name] = int(value)
        return values

    def phase9_times(self, count, error, period):
        """Rising times of phase 9 as shares of the period, and their width."""
        if count <= 0:
            return [], 0.0
        if count == 1:
            position = (PHASE0_AT + error / period) % 1.0 if math.isfinite(error) else PHASE0_AT
            return [min(max(position, 0.02), 0.9)], PHASE9_WIDTH
        return pulse_train(count, 0.55, 0.4)

    def metastable_sample(self):
        """Callbacks around a phase 9 edge inside the synchronizer's aperture. Every bit that
        changes with the edge settles at random in the first flop, as a metastable flop would."""
        activity = self.dut.watchdog.phase9_activity
        before = {}

        def read():
            before["count"] = int(activity.gray.value)

        def settle():
            after = int(activity.gray.value)
            changed = before["count"] ^ after
            value = before["count"]
            for bit in range(3):
                if changed >> bit & 1 and self.random.random() < 0.5:
                    value ^= 1 << bit
            activity.first.value = value
            self.metastable_samples += 1

        return read, settle

    async def cycle(self, reference=True, period=None):
        """One reference cycle of the model, from this ref_clk edge to the next.

        The model's cycle ends on a phase 0 edge and returns q as sampled there, so q reaches
        the logic in the following cycle, after that phase 0 edge. The flags load on the falling
        edge of phase 0 within the cycle. reference=False drops the edge that ends this cycle.
        """
        dut = self.dut
        period = period or self.period
        total_ps = round(period / PS)
        edge = self.reference_next

        if edge:
            dut.ref_clk.value = 1
        await ReadOnly()
        out = self.read_outputs()
        status = out["status"]
        try:
            result = self.plant.cycle(out["band"], bool(out["preset"]),
                                      bool(out["override_enable"]), reference=reference,
                                      period=period, duty_release=bool(out["duty_release"]),
                                      duty_zero=bool(out["duty_zero"]))
        except Exception as error:
            raise BenchError(f"{self.name}: model cycle failed: {error}") from error
        previous = self.previous
        self.previous = result
        self.reference_next = reference
        q, over, under = tuple(result.q), int(result.over), int(result.under)
        if self.glitches:
            q, over, under = self.glitches.pop(0)

        record = Record(
            index=len(self.records), reference=edge, period=period, band=out["band"],
            preset=out["preset"], override_enable=out["override_enable"], control=out["control"],
            locked=status & 1, loss_of_lock=(status >> 1) & 1, search_failed=(status >> 2) & 1,
            status_band=(status >> 3) & 3, status_over=(status >> 5) & 1,
            status_under=(status >> 6) & 1, state=(status >> 7) & 7, q=q,
            over=over, under=under, delay=result.delay, error=result.error,
            phase0_edges=int(result.phase0_edges), phase9_edges=int(result.phase9_edges),
            duty_release=out["duty_release"], duty_zero=out["duty_zero"],
            duty_disable=(out["control"] >> 5) & 1, status_release=(status >> 10) & 1,
            d_fall=float(result.d_fall), vduty=float(result.vduty))
        self.records.append(record)

        # events of this period, as (share of the period, signal, value)
        events = []
        if edge:
            events.append((FALLING_AT, dut.ref_clk, 0))
        times, width = pulse_train(previous.phase0_edges if previous else 1, PHASE0_AT, PHASE0_SPAN)
        for start in times:
            events += [(start, dut.phase0_clock, 1), (start + width, dut.phase0_clock, 0)]
        driven = self.records[-2].q if len(self.records) > 1 else (0,) * 9
        events.append((Q_AT, dut.q, sum(bit << k for k, bit in enumerate(driven))))
        events += [(FLAGS_AT, dut.over, record.over), (FLAGS_AT, dut.under, record.under)]
        if self.writing:
            events.append((WRITE_AT, dut.write_enable, 0))
            self.writing = False
        if self.pending_word is not None:
            events += [(WRITE_AT, dut.write_data, self.pending_word),
                       (WRITE_AT, dut.write_enable, 1)]
            self.pending_word = None
            self.writing = True
        if self.pending_release:
            events.append((WRITE_AT, dut.reset_n, 1))
            self.pending_release = False
        timed = [(round(share * total_ps), handle, value) for share, handle, value in events]

        # phase 9 edges, in one scenario on the synchronizers' edge with seeded jitter
        if self.phase9_on_sampling_edge and edge and record.phase9_edges:
            falling_ps = round(FALLING_AT * total_ps)
            offset = self.random.randint(-self.jitter_ps, self.jitter_ps)
            self.phase9_offsets_ps.append(offset)
            starts = [falling_ps + offset + round(0.4 * total_ps * i / record.phase9_edges)
                      for i in range(record.phase9_edges)]
            width = round(min(PHASE9_WIDTH, 0.2 / record.phase9_edges) * total_ps)
            if abs(offset) <= APERTURE_PS:
                read, settle = self.metastable_sample()
                timed += [(falling_ps - self.jitter_ps - 1, read, None),
                          (falling_ps + self.jitter_ps + 1, settle, None)]
        else:
            times, share = self.phase9_times(record.phase9_edges, record.error, period)
            starts = [round(start * total_ps) for start in times]
            width = round(share * total_ps)
        for start in starts:
            timed += [(start, dut.phase9_clock, 1), (start + width, dut.phase9_clock, 0)]

        # walk the events in time order (a clear before a set at the same instant)
        schedule = sorted(((max(1, min(total_ps - 1, time_ps)), handle, value)
                           for time_ps, handle, value in timed),
                          key=lambda event: (event[0], 2 if event[2] is None else event[2]))
        now = 0
        for time_ps, handle, value in schedule:
            if time_ps > now:
                await Timer(time_ps - now, unit="ps")
                now = time_ps
            if value is None:
                handle()
            else:
                handle.value = value
        await Timer(total_ps - now, unit="ps")
        return record

    def change_rate(self, f_ref):
        """A step of the reference rate. The model runs at one rate, so a new Plant takes over
        from the old one's band, vcntl and vduty, and the latches keep what they last sampled."""
        self.f_ref = f_ref
        self.period = 1 / f_ref
        self.plant = Plant(self.blocks, f_ref, self.last().band, self.previous.vcntl,
                           vduty=self.previous.vduty)

    def change_line(self, blocks):
        """A step of the line, as a supply step would give. The model goes on from its own state
        with the new blocks, so the duty loop keeps its vduty, which a new Plant would not."""
        self.blocks = blocks
        self.plant.blocks = blocks

    async def run(self, cycles, **options):
        for _ in range(cycles):
            await self.cycle(**options)

    async def run_until(self, predicate, limit, **options):
        """Run until predicate(record) holds, at most limit cycles; the cycle index or None."""
        for _ in range(limit):
            record = await self.cycle(**options)
            if predicate(record):
                return record.index
        return None

    # reading the record

    def last(self):
        return self.records[-1]

    def releases(self, start=0):
        """Cycles at which the preset was released."""
        return [r.index for r in self.records[max(start, 1):]
                if not r.preset and self.records[r.index - 1].preset]

    def presets(self, start=0):
        """Cycles at which the preset was asserted again after a release."""
        return [r.index for r in self.records[max(start, 1):]
                if r.preset and not self.records[r.index - 1].preset]

    def first(self, predicate, start=0):
        for record in self.records[start:]:
            if predicate(record):
                return record.index
        return None

    def search_bands(self, release):
        """Bands driven during the search that ended at a release, in order."""
        start = release - 1
        while start > 0 and self.records[start - 1].preset:
            start -= 1
        bands = []
        for record in self.records[start:release]:
            if record.state == SEARCH and (not bands or bands[-1] != record.band):
                bands.append(record.band)
        return bands
