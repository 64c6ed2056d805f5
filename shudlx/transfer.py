"""Closed-loop transfer of the transistor loop at a tenth of the reference, from phase modulation.

The run starts at the lock point of the band's chain table, with the duty
loop held at zero skew. The reference carries a sine of
phase modulation at f_ref / 10 from its first edge. Once the start has died
away, the line delay of every edge and the reference period that it is
compared with are fitted with a sine at that frequency, plus an offset and a
drift, over a modulation period. The ratio of the two sines is the
transfer H from the reference period to the line delay at f_ref / 10, and the
loop's -3 dB point lies below f_ref / 10 where |H| is below 1/sqrt(2).
"""

import cmath
import math
import sys
from pathlib import Path

import numpy as np

from . import loop, loopbench, measure, ripple

# 10 ps of phase, 6.2 ps of period, keeps the detector's pulses within about 7 ps of their lock
# width at every rate, so the loop answers in its small-signal gain.
AMPLITUDE = 10e-12
# cycles in one modulation period
MODULATION_CYCLES = 10
# The first cycles carry the start's early edges, the chain's lock error of up to about 10 ps and
# the onset of the modulation. A sampled loop of a = 0.2 and a lag of 0.3 T, started 9 ps off, reads within 0.3%
# of its |H| from cycle 6 over one whole period, and whole periods keep the drift term apart from
# the sine.
SETTLE_CYCLES = 6
JUDGED_PERIODS = 1
# Largest time step. The answer comes from the pump's small-signal gain, which the step moves: at ff
# and 110 C in band 3 at 320 MHz, |H| was 0.666 at 3 ps and 0.642 at 4 ps, so the transfer runs at the
# loop bench's 3 ps.
STEP = loopbench.STEP

# The fit's residual may be this share of the period's sine. More means that the line's answer is
# not a sine at the modulation (a flag, a lost edge or a start that has not died away).
RESIDUAL_SHARE = 0.1


def phase_offsets(cycles, amplitude=AMPLITUDE, period_cycles=MODULATION_CYCLES):
    """Phase of each reference edge, a sine of `period_cycles` edges from edge 0."""
    amplitude = measure.checked_number("amplitude", amplitude, positive=True)
    period_cycles = measure.checked_count("period_cycles", period_cycles, 3)
    return amplitude * np.sin(2 * math.pi * np.arange(cycles) / period_cycles)


def sine_fit(values, period_cycles=MODULATION_CYCLES, first=0):
    """Phasor of the sine at 1/period_cycles a cycle in values, fitted with an offset and a drift.

    values[k] belongs to cycle first + k, and the phasor X gives
    Re(X exp(j w n)) at cycle n. Returns (X, rms residual).
    """
    values = measure.checked_vector("values", values, 6)
    period_cycles = measure.checked_count("period_cycles", period_cycles, 3)
    n = first + np.arange(values.size)
    omega = 2 * math.pi / period_cycles
    matrix = np.column_stack([np.ones(n.size), n - n.mean(), np.cos(omega * n), np.sin(omega * n)])
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - values) ** 2)))
    return complex(solution[2], -solution[3]), residual


def transfer_at(delays, periods, first, period_cycles=MODULATION_CYCLES):
    """H = delay phasor / period phasor, fitted over delays and periods from cycle `first` on.

    delays[k] is the line delay of edge first + k and periods[k] the
    reference period that it is compared with. A fit whose residual is more
    than RESIDUAL_SHARE of the period's sine fails.
    """
    delays = measure.checked_vector("delays", delays, 6)
    periods = measure.checked_vector("periods", periods, 6)
    if delays.size != periods.size:
        raise ValueError(f"{delays.size} delays for {periods.size} periods")
    drive, drive_residual = sine_fit(periods, period_cycles, first)
    if abs(drive) < 1e-6 * abs(np.mean(periods)):
        raise ValueError("the reference periods carry no modulation")
    answer, residual = sine_fit(delays, period_cycles, first)
    for name, rms in (("period", drive_residual), ("delay", residual)):
        if rms > RESIDUAL_SHARE * abs(drive):
            raise ValueError(f"the {name} fit leaves {rms * 1e12:.3f} ps rms against a sine of "
                             f"{abs(drive) * 1e12:.3f} ps")
    return answer / drive, residual


def run_deck(timing, band, v_start, header, netlist, workdir, step=STEP):
    """The closed loop from v_start, vcntl held as in the hold run, the reference phase modulated."""
    cycles = SETTLE_CYCLES + JUDGED_PERIODS * MODULATION_CYCLES + 2
    edges = timing.reference_edges(cycles) + phase_offsets(cycles)
    run = ripple.Run("transfer", edges, edges[-1] + timing.run_tail, v_start)
    text = ripple.top_deck(run, timing, band, [(0.0, v_start)], timing.hold_release, loopbench.hold_probes(), step,
                           0, header, netlist, "shudlx closed-loop transfer, reference phase modulated at f_ref / 10")
    return run, ripple.simulate(run, text, Path(workdir) / "transfer", ripple.COLUMNS)


def figures(run, time, phases, others, vdd, timing, table=None):
    """|H| and the phase of H at f_ref / 10, from one run's judged cycles."""
    vcntl, over, under, up, down, _, _ = others
    loopbench.released(time, phases[0], vdd)
    rows, _ = loop.cycles(time, phases, vcntl, over, under, up, down, vdd, timing.period,
                          start=loopbench.RELEASE)
    edges = [measure.crossings(time, phase, vdd / 2, "rise") for phase in phases]
    edges[0] = edges[0][edges[0] >= loopbench.RELEASE]
    starts, delays = measure.chained_delays(edges)
    last = SETTLE_CYCLES + JUDGED_PERIODS * MODULATION_CYCLES
    if delays.size < last or run.edges.size < last + 1:
        raise ValueError(f"{delays.size} edges came through the line, {last} needed")
    # phase 0 edge k must belong to reference edge k, one stage's delay later
    if not np.all(np.abs(starts[:last] - run.edges[:last] - timing.period / 18) < timing.period / 4):
        raise ValueError("the phase 0 edges do not line up with the reference edges")
    if any(row[4] or row[5] for row in rows[SETTLE_CYCLES:last]):
        raise ValueError("a flag held in the judged cycles, so the detector did not answer alone")
    periods = np.diff(run.edges)[SETTLE_CYCLES:last]
    response, residual = transfer_at(delays[SETTLE_CYCLES:last], periods, SETTLE_CYCLES)
    if table is not None:
        loop.write_table(rows, table)
    print(f"transfer run: |H| {abs(response):.3f} at {math.degrees(cmath.phase(response)):.1f} deg, "
          f"delay fit residual {residual * 1e12:.3f} ps rms", file=sys.stderr)
    return {"h_fref10": abs(response), "phase_fref10_deg": math.degrees(cmath.phase(response)),
            "fit_residual_ps": residual * 1e12}
