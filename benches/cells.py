"""Cell benches: level shifter and combiner, reference buffer skew, and one stage's duty knob."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from shudlx import measure, spice  # noqa: E402

T = 2.5e-9
EDGE = 20e-12
# A 2 ps step gave every figure of the three cell benches at tt, ss and ff within 0.12 ps (the
# reference buffer's delay and skew, 1.33 against 1.42 ps of skew at tt) or 0.001% of T of a 1 ps
# step, in half the time.
MAX_STEP = 2e-12
DRIVE_OHMS = 300
CLOCK_OHMS = 1e3
PHASE_OHMS = 1e3
LOGIC_LOAD = 3e-15
SPINE_LOAD = 30e-15
SETTLE = 3
MEASURED = 3
# The knob's decks start from their own operating point with vduty held, so only the line's first
# edges settle. One period measured after two, the zero level from a third deck of the same form,
# gave a knob range at tt of 22.72 ps against 22.71 ps from three periods after three.
KNOB_SETTLE = 2
KNOB_MEASURED = 1
# 1 GOhm from every node to ground, as in the loop bench. At ss and -10 C the combiner's nodes
# between two off devices hold only by leakage, and its operating point failed without it.
SHUNT_OHMS = 1e9
# vduty swing either side of vdd / 2 that the knob must cover, inside duty_pump's clamp at vdd / 4
DUTY_SPAN = 0.12


class MeasurementError(ValueError):
    pass


# edge pairing

def _edges(name, edges):
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if edges.ndim != 1 or edges.size == 0:
        raise MeasurementError(f"{name} holds no edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} is not a sorted list of edge times")
    return edges


def follow(launch, arrival):
    """Time from each launch edge to the first arrival edge after it."""
    launch, arrival = _edges("launch", launch), _edges("arrival", arrival)
    if arrival[-1] <= launch[-1]:
        raise MeasurementError("an arrival edge is missing after the last launch edge")
    return arrival[np.searchsorted(arrival, launch, side="right")] - launch


def shifter_figures(input_rise, input_fall, tap_rise, tap_fall, timing_rise, timing_fall,
                    tap_b_rise, tap_b_fall, period):
    """Delays, duty error and tap skews of one level shifter, from the edges of one window.

    The input edges are the crossings of in_p - in_n through zero. The duty
    error is the high time of tap minus that of the input, in % of period.
    """
    rise = follow(input_rise, tap_rise)
    fall = follow(input_fall, tap_fall)
    input_high = follow(input_rise, input_fall)
    tap_high = follow(tap_rise, tap_fall)
    count = min(input_high.size, tap_high.size)
    return {
        "shifter_rise_ps": float(np.mean(rise)) * 1e12,
        "shifter_fall_ps": float(np.mean(fall)) * 1e12,
        "shifter_duty_error_pct": float(np.mean(tap_high[:count] - input_high[:count])) / period * 100,
        "shifter_timing_skew_ps": max(measure.nearest_skew(tap_rise, timing_rise),
                                      measure.nearest_skew(tap_fall, timing_fall)) * 1e12,
        "shifter_complement_skew_ps": max(measure.nearest_skew(tap_rise, tap_b_fall),
                                          measure.nearest_skew(tap_fall, tap_b_rise)) * 1e12,
    }


def stage_skew(input_rise, input_fall, output_rise, output_fall):
    """One stage's falling delay minus its rising delay, from the zero crossings of its input and output."""
    return float(np.mean(follow(input_fall, output_fall)) - np.mean(follow(input_rise, output_rise)))


def knob_range(zero, high, low):
    """The smaller of the two moves of a stage's skew from the zero level to the clamp ends.

    Each move counts positive in the direction the duty loop needs: vduty at the
    top of its clamp must lower D_fall - D_rise, at the bottom raise it. A knob
    that moves the wrong way gives a negative figure.
    """
    values = [zero, high, low]
    if not all(isinstance(value, float) and np.isfinite(value) for value in values):
        raise MeasurementError(f"stage skews must be finite numbers, got {values}")
    return min(zero - high, low - zero)


def half_period_deviation(edges):
    """Worst |interval - mean| / mean in % over the intervals between successive edges."""
    _, _, worst = measure.periods_stats(_edges("edges", edges))
    return worst


# decks

def window(edges, settle=SETTLE, measured=MEASURED):
    start = settle * T
    found = edges[(edges > start) & (edges <= start + measured * T)]
    if found.size == 0:
        raise MeasurementError("no edges in the measured window")
    return found


def simulate(name, title, body, probes, header, netlist, workdir, includes=(), periods=SETTLE + MEASURED):
    stop = (periods + 0.5) * T
    control = "\n".join([
        f".option rshunt={SHUNT_OHMS:g}",
        ".control",
        f"tran {MAX_STEP} {stop} 0 {MAX_STEP}",
        f"wrdata {name}.dat {' '.join(probes)}",
        "let sim_end = time[length(time)-1]",
        "print sim_end",
        ".endc"])
    deck = spice.deck_text(title, body + "\n" + control, header, netlist, includes)
    spice.run(deck, name, workdir, stop_time=stop)
    return spice.read_wrdata(Path(workdir) / f"{name}.dat", len(probes))


def line_piece(vdd, input_p, input_n, duty_offset=0.0):
    """Bias and three stages, band 1 at the preset, stage 0 driven from input_p and input_n.

    vduty sits duty_offset above the zero-skew level vdd / 2.
    """
    return f"""
Vband0 band0 0 {vdd}
Vband1 band1 0 0
Vcntl vcntl 0 {vdd / 2}
Xbias vcntl vbn vbp vdd 0 line_bias
Vduty vduty 0 {{vdd/2+{duty_offset}}}
Xduty_bias vduty skew_p skew_n vdd 0 duty_bias
Xstage0 {input_p} {input_n} o0_p o0_n vbn vbp skew_p skew_n band0 band1 vdd 0 delay_stage
Xstage1 o0_p o0_n o1_p o1_n vbn vbp skew_p skew_n band0 band1 vdd 0 delay_stage
Xstage2 o1_p o1_n o2_p o2_n vbn vbp skew_p skew_n band0 band1 vdd 0 delay_stage
"""


def clock_sources(vdd):
    return f"""
Vvdd vdd 0 {vdd}
Vdrive_p drive_p 0 pulse(0 {vdd} 0.2n {EDGE} {EDGE} {T / 2 - EDGE} {T})
Vdrive_n drive_n 0 pulse({vdd} 0 0.2n {EDGE} {EDGE} {T / 2 - EDGE} {T})
"""


def run_shifter(vdd, header, netlist, workdir):
    """Level shifter on stage 1, with an xor3 input on its combiner taps and a latch and buffer on timing."""
    body = clock_sources(vdd) + f"""
Rdrive_p drive_p ref_p {DRIVE_OHMS}
Rdrive_n drive_n ref_n {DRIVE_OHMS}
""" + line_piece(vdd, "ref_p", "ref_n") + f"""
Vshift vdd_shift 0 {vdd}
Xshift o1_p o1_n tap tap_b timing vdd_shift 0 level_shifter
* b high and c low keep the xor3 in the states the combiner uses
Xcombiner tap tap_b vdd 0 0 vdd x x_b vdd 0 xor3
Xlatch timing 0 q vdd 0 sample_latch
Xbuffer timing buffered vdd 0 clock_buffer
"""
    probes = ["v(o0_p,o0_n)", "v(o1_p,o1_n)", "v(tap)", "v(tap_b)", "v(timing)", "i(Vshift)"]
    time, (stage0, stage1, tap, tap_b, timing, current) = simulate(
        "shifter", "cell bench, level shifter", body, probes, header, netlist, workdir)

    def edges(value, level, edge):
        return window(measure.crossings(time, value, level, edge))

    result = shifter_figures(edges(stage1, 0, "rise"), edges(stage1, 0, "fall"),
                             edges(tap, vdd / 2, "rise"), edges(tap, vdd / 2, "fall"),
                             edges(timing, vdd / 2, "rise"), edges(timing, vdd / 2, "fall"),
                             edges(tap_b, vdd / 2, "rise"), edges(tap_b, vdd / 2, "fall"), T)
    stage = follow(edges(stage0, 0, "rise"), edges(stage1, 0, "rise"))
    result["stage_delay_ps"] = float(np.mean(stage)) * 1e12
    result["stage_skew_zero_ps"] = stage_skew(edges(stage0, 0, "rise"), edges(stage0, 0, "fall"),
                                              edges(stage1, 0, "rise"), edges(stage1, 0, "fall")) * 1e12
    start = SETTLE * T
    result["shifter_power_uw"] = measure.mean_power(time, -current, vdd, start, start + MEASURED * T,
                                                    period=T) * 1e6
    return result


def run_knob(vdd, header, netlist, workdir):
    """Stage 1's own skew with vduty at its zero level and at the clamp ends, one deck each."""
    skews = {}
    for name, offset in (("knob_zero", 0.0), ("knob_high", DUTY_SPAN), ("knob_low", -DUTY_SPAN)):
        body = clock_sources(vdd) + f"""
Rdrive_p drive_p ref_p {DRIVE_OHMS}
Rdrive_n drive_n ref_n {DRIVE_OHMS}
""" + line_piece(vdd, "ref_p", "ref_n", offset) + """
Xshift o1_p o1_n tap tap_b timing vdd 0 level_shifter
"""
        time, (stage0, stage1) = simulate(name, f"cell bench, duty knob at {offset:+} V",
                                          body, ["v(o0_p,o0_n)", "v(o1_p,o1_n)"], header, netlist, workdir,
                                          periods=KNOB_SETTLE + KNOB_MEASURED)

        def edges(value, edge):
            return window(measure.crossings(time, value, 0, edge), KNOB_SETTLE, KNOB_MEASURED)

        skews[name] = stage_skew(edges(stage0, "rise"), edges(stage0, "fall"),
                                 edges(stage1, "rise"), edges(stage1, "fall"))
    return {"stage_knob_zero_ps": skews["knob_zero"] * 1e12,
            "stage_knob_range_ps": knob_range(skews["knob_zero"], skews["knob_high"], skews["knob_low"]) * 1e12}


def run_reference(vdd, header, netlist, workdir):
    """Reference buffer from a CMOS clock through 1 kOhm, driving stage 0."""
    body = clock_sources(vdd) + f"""
Rclock drive_p ckref {CLOCK_OHMS}
Vref vdd_ref 0 {vdd}
Xref ckref ref_p ref_n ref_clk vdd_ref 0 reference_buffer
Clogic ref_clk 0 {LOGIC_LOAD}
""" + line_piece(vdd, "ref_p", "ref_n")
    probes = ["v(ckref)", "v(ref_p)", "v(ref_n)", "v(ref_clk)", "i(Vref)"]
    time, (ckref, ref_p, ref_n, ref_clk, current) = simulate(
        "reference", "cell bench, reference buffer", body, probes, header, netlist, workdir)

    def edges(value, edge):
        return window(measure.crossings(time, value, vdd / 2, edge))

    start = SETTLE * T
    return {
        "refbuf_skew_ps": max(measure.nearest_skew(edges(ref_p, "rise"), edges(ref_n, "fall")),
                              measure.nearest_skew(edges(ref_n, "rise"), edges(ref_p, "fall"))) * 1e12,
        "refbuf_delay_ps": float(np.mean(follow(edges(ckref, "rise"), edges(ref_p, "rise")))) * 1e12,
        "refclk_delay_ps": float(np.mean(follow(edges(ckref, "rise"), edges(ref_clk, "rise")))) * 1e12,
        "refbuf_power_uw": measure.mean_power(time, -current, vdd, start, start + MEASURED * T,
                                              period=T) * 1e6,
    }


def run_combiner(vdd, header, netlist, workdir):
    """Combiner from nine ideal phases through 1 kOhm, at 3.6 GHz into the two spines."""
    lines = [f"Vcomb vdd_comb 0 {vdd}"]
    ports = []
    for phase in range(1, 10):
        delay = 0.2e-9 + phase * T / 9
        lines.append(f"Vphase{phase} drive{phase} 0 pulse(0 {vdd} {delay} {EDGE} {EDGE} {T / 2 - EDGE} {T})")
        lines.append(f"Vphase{phase}_b drive{phase}_b 0 pulse({vdd} 0 {delay} {EDGE} {EDGE} {T / 2 - EDGE} {T})")
        lines.append(f"Rphase{phase} drive{phase} t{phase} {PHASE_OHMS}")
        lines.append(f"Rphase{phase}_b drive{phase}_b t{phase}_b {PHASE_OHMS}")
        ports += [f"t{phase}", f"t{phase}_b"]
    lines.append(f"Xcombiner {' '.join(ports)} clk9_p clk9_n vdd_comb 0 combiner")
    lines.append(f"Cspine_p clk9_p 0 {{{SPINE_LOAD}*cscale}}")
    lines.append(f"Cspine_n clk9_n 0 {{{SPINE_LOAD}*cscale}}")
    probes = ["v(clk9_p)", "v(clk9_n)", "i(Vcomb)"]
    time, (clk9_p, clk9_n, current) = simulate(
        "combiner", "cell bench, combiner", "\n".join(lines), probes, header, netlist, workdir,
        includes=("circuits/combiner.sp",))

    rising = window(measure.crossings(time, clk9_p, vdd / 2, "rise"))
    both = np.sort(np.concatenate([measure.crossings(time, clk9_p - clk9_n, 0, "rise"),
                                   measure.crossings(time, clk9_p - clk9_n, 0, "fall")]))
    start = SETTLE * T
    return {
        "combiner_period_dev_pct": half_period_deviation(rising),
        "combiner_half_period_dev_pct": half_period_deviation(window(both)),
        "combiner_period_ps": float(np.mean(np.diff(rising))) * 1e12,
        "combiner_power_uw": measure.mean_power(time, -current, vdd, start, start + MEASURED * T,
                                                period=T) * 1e6,
    }


PARTS = {
    "shifter": (run_shifter, run_combiner),
    "reference": (run_reference,),
    "knob": (run_knob,),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", choices=sorted(PARTS), required=True,
                        help="shifter: level shifter and combiner; reference: reference buffer; knob: duty knob")
    args = parser.parse_args()
    header, netlist, workdir = spice.signoff_env()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD is unset or not a number") from None
    result = {}
    for run in PARTS[args.part]:
        result.update(run(vdd, header, netlist, workdir))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"cell bench failed: {error}", file=sys.stderr)
        sys.exit(1)
