"""Random jitter of the 9x clock, estimated from .noise at bias points along the edges and the stage ISF.

ngspice has no periodic noise analysis and its devices are silent in transient, so nothing here is
a simulated jitter. A transient gives the waveforms and, from small charge kicks, the line stage's
impulse sensitivity h(tau) (edge shift per coulomb). .noise with the nodes held at the transient's
voltages gives the device current noise at each instant. The loop, the pump and the line bias are
combined in the phase domain at one reference rate, and the phase noise is integrated over the band.
"""

import math
import re
from pathlib import Path

import numpy as np

from shudlx import measure as shared
from shudlx import spice

from . import blocks as blk
from . import loop, measure

F_REF = 400e6
MULTIPLY = 9
STAGES = 9
# both edges of the 9x clock carry timing, so a reference cycle holds 18 of them
EDGES = 2 * MULTIPLY
BAND = (100e3, 200e6)
GRID_POINTS = 241
# In lock the pump feeds vcntl only while up and down overlap. The detector's overlap is held
# to at most 30 ps (shudlx architecture, Blocks), and that bound is used here.
OVERLAP = 30e-12
OUTPUT_LOAD = 30e-15

# charge kicks
# 0.1 fC moves a band 1 output by about 4 mV (1% of its swing), well inside the linear range,
# and the kicked chain is run with both signs so that the even-order part cancels.
KICK_CHARGE = 0.1e-15
KICK_FLAT = 4e-12
KICK_RAMP = 1e-12
KICKS_PER_EDGE = 18
# Offsets from the predicted crossing of the kicked stage, in stage delays. At ss the ISF still
# holds 3% of its peak 2.5 stage delays ahead.
KICK_FIRST = -3.0
KICK_LAST = 1.3
SETTLE_CYCLES = 2
# The kicks' corners set the steps near each edge, so the largest step only spans the quiet parts.
# At the line decks' 7.9 ps the stage's edge jitter moves by 0.005% against 3.9 ps (tt). At 15.9 ps
# the run stopped at ff with a step too small.
ISF_MAX_STEP = 7.9e-12
# the first and last kicks must find h below this share of its peak, or the window misses some of it
EDGE_SHARE = 0.05

# .noise frequencies: spectra of the held stage, and of the pump and bias for the loop
STAGE_NOISE = "dec 2 1e4 1e9"
FIT_RANGE = (1e4, 1e8)
LOOP_NOISE = "dec 5 1e4 2e9"
ALIASES = 5


class NoiseError(measure.MeasurementError):
    pass


# operating point

def operating_point(blocks, f_ref=F_REF):
    """Band, lock vcntl, loop gain and delay gain at f_ref, as the model's rows find them."""
    # A failed search keeps the nearest band, as the logic does, and unlocked_rates counts it.
    band, _ = loop.choose_band(blocks, f_ref)
    vcntl = blk.vcntl_for(blocks, band, 1.0 / f_ref)
    if vcntl is None:
        raise NoiseError(f"band {band} does not reach {1e9 / f_ref:.3f} ns")
    # noise is a small signal, so the loop takes the pump's small-signal gain and the lag at vcntl
    return {"band": band, "vcntl": vcntl, "a": blk.small_signal_gain(blocks, band, vcntl),
            "kd": blk.kd(blocks, band, vcntl), "icp": blk.icp(blocks, band, vcntl),
            "lag": blk.line_lag_at(blocks, vcntl)}


def _line_supplies(vdd, band, vcntl):
    bits = [(band >> bit) & 1 for bit in (0, 1)]
    return [
        f"Vline vdd_line 0 {vdd}",
        f"Vcntl vcntl_source 0 {vcntl:.5f}",
        f"Rcntl vcntl_source vcntl {measure.CONTROL_OHMS}",
        f"Vband0 band0_source 0 {bits[0] * vdd}",
        f"Rband0 band0_source band0 {measure.CONTROL_OHMS}",
        f"Vband1 band1_source 0 {bits[1] * vdd}",
        f"Rband1 band1_source band1 {measure.CONTROL_OHMS}",
        "Xbias vcntl vbn vbp vdd_line 0 line_bias",
        "Vduty vduty 0 {vdd/2}",
        "Xduty_bias vduty skew_p skew_n vdd_line 0 duty_bias",
    ]


def _next_stage_load(prefix, node_p, node_n):
    return [
        f"N{prefix}_next_p vdd_line {node_p} {prefix}_next_tail 0 nmos_lvt nfin=1 l=60n m=16",
        f"N{prefix}_next_n vdd_line {node_n} {prefix}_next_tail 0 nmos_lvt nfin=1 l=60n m=16",
        f"N{prefix}_next_tail {prefix}_next_tail vbn 0 0 nmos_lvt nfin=2 l=80n m=16",
        f"C{prefix}_next_tail {prefix}_next_tail 0 {{wire_cap}}",
    ]


# ISF of a line stage

def kick_schedule(period, stage_delay, kicks=KICKS_PER_EDGE):
    """Reference rises and kicks: (kick centre, cycle, sense) with sense 0 rising and 1 falling.

    Every kick cycle takes one kick before its rising output edge and one before its falling
    one. The two sets are offset by half a spacing, so together they sample h at twice the
    density of either.
    """
    rises = [measure.CHAIN_LEAD + k * period for k in range(SETTLE_CYCLES + kicks + 1)]
    offsets = np.linspace(KICK_FIRST, KICK_LAST, kicks) * stage_delay
    spacing = offsets[1] - offsets[0]
    crossing = measure.EDGE / 2 + 2 * stage_delay
    kicks_out = []
    for index in range(kicks):
        rise = rises[SETTLE_CYCLES + index]
        kicks_out.append((rise + crossing + offsets[index], SETTLE_CYCLES + index, 0))
        kicks_out.append((rise + period / 2 + crossing + offsets[index] + spacing / 2,
                          SETTLE_CYCLES + index, 1))
    return rises, kicks_out


def kick_source(name, node_from, node_to, centres, charge=KICK_CHARGE):
    """Current source that puts charge into node_to (and takes it from node_from) at each centre."""
    amplitude = charge / (KICK_FLAT + KICK_RAMP)
    points = ["0 0"]
    for centre in sorted(centres):
        start = centre - KICK_FLAT / 2 - KICK_RAMP
        points += [f"{start:.7e} 0", f"{start + KICK_RAMP:.7e} {amplitude:.6e}",
                   f"{start + KICK_RAMP + KICK_FLAT:.7e} {amplitude:.6e}",
                   f"{start + 2 * KICK_RAMP + KICK_FLAT:.7e} 0"]
    lines = [f"I{name} {node_from} {node_to} PWL("]
    for i in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def isf_deck(vdd, band, vcntl, period):
    """Two copies of a line stage with its driver, next stage and tap, kicked with opposite charges.

    The chains share the reference source, the line bias and the time steps, so (t+ - t-) / 2
    at the next stage's output is the edge shift of one kick with the solver's own error and
    the even-order part taken out. Returns (body, stop, rises, kicks).
    """
    stage_delay = period / STAGES
    rises, kicks = kick_schedule(period, stage_delay)
    stop = rises[-1] + 4 * stage_delay
    lines = _line_supplies(vdd, band, vcntl)
    lines += [
        measure.reference_source("ref_p", "ref_p", rises, [period] * len(rises), False),
        measure.reference_source("ref_n", "ref_n", rises, [period] * len(rises), True),
    ]
    centres = [k[0] for k in kicks]
    for chain, (node_from, node_to) in (("plus", ("b_n", "b_p")), ("minus", ("b_p", "b_n"))):
        lines += [
            f"Rref_p_{chain} ref_p a_in_p_{chain} {measure.SOURCE_OHMS}",
            f"Rref_n_{chain} ref_n a_in_n_{chain} {measure.SOURCE_OHMS}",
            f"Xa_{chain} a_in_p_{chain} a_in_n_{chain} a_p_{chain} a_n_{chain} vbn vbp skew_p skew_n band0 band1 vdd_line 0 "
            "delay_stage",
            f"Xb_{chain} a_p_{chain} a_n_{chain} b_p_{chain} b_n_{chain} vbn vbp skew_p skew_n band0 band1 vdd_line 0 "
            "delay_stage",
            f"Xc_{chain} b_p_{chain} b_n_{chain} c_p_{chain} c_n_{chain} vbn vbp skew_p skew_n band0 band1 vdd_line 0 "
            "delay_stage",
            f"Xshift_{chain} b_p_{chain} b_n_{chain} tap_{chain} tap_b_{chain} timing_{chain} vdd_line 0 "
            "level_shifter",
            f"Ctap_{chain} tap_{chain} 0 {measure.TAP_LOAD}",
            f"Ctap_b_{chain} tap_b_{chain} 0 {measure.TAP_LOAD}",
            f"Ctiming_{chain} timing_{chain} 0 {measure.TAP_LOAD}",
            kick_source(f"kick_{chain}", f"{node_from}_{chain}", f"{node_to}_{chain}", centres),
        ]
        lines += _next_stage_load(f"c_{chain}", f"c_p_{chain}", f"c_n_{chain}")
    lines += [
        f".option rshunt={measure.SHUNT_OHMS:g}",
        ".control",
        f"tran {ISF_MAX_STEP} {stop:.6e} 0 {ISF_MAX_STEP}",
        "let c_plus = v(c_p_plus) - v(c_n_plus)",
        "let c_minus = v(c_p_minus) - v(c_n_minus)",
        "let b_plus = v(b_p_plus) - v(b_n_plus)",
        "let b_minus = v(b_p_minus) - v(b_n_minus)",
        "wrdata isf.dat c_plus c_minus b_plus b_minus v(a_p_plus) v(a_n_plus) v(a_p_minus) v(a_n_minus) "
        "v(b_p_plus) v(b_n_plus) v(b_p_minus) v(b_n_minus) v(vbn) v(vbp)",
        "let sim_end = time[length(time)-1]",
        "print sim_end",
        ".endc",
    ]
    return "\n".join(lines), stop, rises, kicks


def _nearest(times, target, reach):
    if times.size == 0:
        return None
    found = times[np.argmin(np.abs(times - target))]
    return float(found) if abs(found - target) <= reach else None


def isf_results(path, rises, kicks, period, charge=KICK_CHARGE):
    """h(tau) of the stage, tau from its own crossing, and the node voltages at every kick.

    Returns (offsets, h, bias) sorted by offset, where h is the delay of a rising edge per
    coulomb put into out_p (negative, as such a charge advances it; a falling edge's shift is
    negated), and bias holds in_p, in_n, out_p, out_n, vbn, vbp
    at each kick, the mean of the two chains.
    """
    time, columns = measure.distinct(*spice.read_wrdata(path, 14))
    measure._check_waveform(time, columns)
    c_plus, c_minus, b_plus, b_minus = columns[:4]
    nodes = [0.5 * (columns[4 + k] + columns[6 + k]) for k in range(2)]
    nodes += [0.5 * (columns[8 + k] + columns[10 + k]) for k in range(2)]
    nodes += columns[12:14]
    b_mean = 0.5 * (b_plus + b_minus)
    stage_delay = period / STAGES
    reach = 1.5 * stage_delay

    def edge_shift(launch, sense):
        edge = "rise" if sense == 0 else "fall"
        expected = launch + 3 * stage_delay
        plus = _nearest(shared.crossings(time, c_plus, 0.0, edge), expected, reach)
        minus = _nearest(shared.crossings(time, c_minus, 0.0, edge), expected, reach)
        crossing = _nearest(shared.crossings(time, b_mean, 0.0, edge), launch + 2 * stage_delay, reach)
        if plus is None or minus is None or crossing is None:
            raise NoiseError(f"no {edge} edge of the kicked chains near {expected:.4g} s")
        return 0.5 * (plus - minus), crossing

    offsets, h, bias = [], [], []
    for centre, cycle, sense in kicks:
        launch = rises[cycle] + sense * period / 2
        shift, crossing = edge_shift(launch, sense)
        offsets.append(centre - crossing)
        h.append((shift if sense == 0 else -shift) / charge)
        bias.append([float(np.interp(centre, time, node)) for node in nodes])

    order = np.argsort(offsets)
    offsets, h, bias = np.array(offsets)[order], np.array(h)[order], np.array(bias)[order]
    peak = np.max(np.abs(h))
    if not peak > 0 or max(abs(h[0]), abs(h[-1])) > EDGE_SHARE * peak:
        raise NoiseError(f"the kicks from {offsets[0] * 1e12:.0f} to {offsets[-1] * 1e12:.0f} ps do not "
                         f"span the ISF: {h[0]:.4g} and {h[-1]:.4g} s/C at the ends, {peak:.4g} at its peak")
    return offsets, h, bias


# held-node noise

def stage_noise_deck(vdd, band, bias):
    """One line stage with its ports held at each kick's voltages, one .noise per kick.

    The sense output is half the difference of the currents into the two held outputs, the
    part of the device noise that matches a kick's pattern (charge into out_p, out of out_n).
    The bias lines are held too, since their noise is common to every stage and counted apart.
    """
    bits = [(band >> bit) & 1 for bit in (0, 1)]
    first = bias[0]
    lines = [
        f"Vdd vdd 0 {vdd} ac 1",
        f"Vband0 band0 0 {bits[0] * vdd}",
        f"Vband1 band1 0 {bits[1] * vdd}",
        f"Vin_p in_p 0 {first[0]:.6f}",
        f"Vin_n in_n 0 {first[1]:.6f}",
        f"Vout_p out_p 0 {first[2]:.6f}",
        f"Vout_n out_n 0 {first[3]:.6f}",
        f"Vbn vbn 0 {first[4]:.6f}",
        f"Vbp vbp 0 {first[5]:.6f}",
        "Vsense_p out_p held_p 0",
        "Vsense_n out_n held_n 0",
        "Vduty vduty 0 {vdd/2}",
        "Xduty_bias vduty skew_p skew_n vdd 0 duty_bias",
        "Xstage in_p in_n held_p held_n vbn vbp skew_p skew_n band0 band1 vdd 0 delay_stage",
        "Hsense sense 0 poly(2) Vsense_p Vsense_n 0 0.5 -0.5",
        ".control",
    ]
    for index, point in enumerate(bias):
        for name, value in zip(("vin_p", "vin_n", "vout_p", "vout_n", "vbn", "vbp"), point):
            lines.append(f"alter {name} dc={value:.6f}")
        lines += [f"noise v(sense) vdd {STAGE_NOISE}", "setplot noise1",
                  f"wrdata stage_{index:02d}.dat onoise_spectrum", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


def read_spectrum(path):
    """Frequency and one-sided density (unit^2/Hz) of an ngspice onoise or inoise spectrum."""
    freq, (density,) = spice.read_wrdata(path, 1)
    if freq.size < 3 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError(f"{path}: the noise spectrum is garbled")
    return freq, density ** 2


def fit_white_flicker(freq, density, span=FIT_RANGE):
    """Least squares of density = white + flicker / f over span, each point weighted by its size.

    Returns (white, flicker) with flicker the density at 1 Hz times 1 Hz, both 0 or more.
    """
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    keep = (freq >= span[0] * 0.999) & (freq <= span[1] * 1.001)
    if np.count_nonzero(keep) < 3:
        raise NoiseError("too few noise points to fit white and flicker noise")
    f, s = freq[keep], density[keep]
    matrix = np.column_stack([np.ones_like(f), 1.0 / f]) / s[:, None]
    solution, *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    white, flicker = (max(float(value), 0.0) for value in solution)
    if white <= 0:
        raise NoiseError("the fitted white noise is not positive")
    return white, flicker


def edge_jitter(offsets, h, white, flicker):
    """Per-edge timing noise of one stage from its ISF and the noise along the edge.

    white and flicker are the one-sided current densities at each offset, S(f) = W + K / f.
    A current noise i(t) moves the edge by the integral of h(tau) i(tau), so white noise gives
    sigma^2 = integral of h^2 W / 2 dtau. Flicker changes little over one edge, so it acts as a
    slow current scaled by sqrt(K(tau)) along the edge, and the edge's delay carries
    S_t(f) = (integral of h sqrt(K) dtau)^2 / f. Returns (sigma^2 in s^2, K_t in s^2).
    """
    offsets = np.asarray(offsets, dtype=float)
    h = np.asarray(h, dtype=float)
    if offsets.size < 3 or np.any(np.diff(offsets) <= 0):
        raise NoiseError("the ISF needs three or more kicks at rising offsets")
    variance = float(np.trapezoid(h ** 2 * np.asarray(white) / 2, offsets))
    coherent = float(np.trapezoid(h * np.sqrt(np.asarray(flicker)), offsets))
    return variance, coherent ** 2


# line bias and pump

def bias_noise_deck(vdd, vcntl):
    """Line bias noise referred to vcntl, once from vbn and once from vbp."""
    lines = [
        f"Vdd vdd 0 {vdd}",
        f"Vcntl vcntl 0 {vcntl:.5f} ac 1",
        "Xbias vcntl vbn vbp vdd 0 line_bias",
        "Vduty vduty 0 {vdd/2}",
        "Xduty_bias vduty skew_p skew_n vdd 0 duty_bias",
        ".control",
        f"noise v(vbn) vcntl {LOOP_NOISE}", "setplot noise1", "wrdata bias_vbn.dat inoise_spectrum",
        "destroy all",
        f"noise v(vbp) vcntl {LOOP_NOISE}", "setplot noise1", "wrdata bias_vbp.dat inoise_spectrum",
        ".endc",
    ]
    return "\n".join(lines)


def pump_noise_deck(vdd, band, vcntl):
    """Noise current into a held vcntl from the pump, its bias and the filter, switches on and off."""
    bits = ["on" if (band >> bit) & 1 else "0" for bit in (0, 1)]
    lines = [
        f"Vdd vdd 0 {vdd} ac 1",
        f"Von on 0 {vdd}",
        "Vup up 0 0", f"Vup_b up_b 0 {vdd}", "Vdown down 0 0", f"Vdown_b down_b 0 {vdd}",
        "Vpreset preset 0 0",
        f"Vvcntl held 0 {vcntl:.5f}",
        "Vsense vcntl held 0",
        "Hsense sense 0 Vsense 1",
        "Xptat ibias vdd 0 ptat_bias",
        f"Xpump up up_b down down_b ibias {bits[0]} {bits[1]} vcntl vdd 0 charge_pump",
        "Xfilter vcntl preset vdd 0 loop_filter",
        ".control",
        "option itl1=500 itl2=500",
        f"noise v(sense) vdd {LOOP_NOISE}", "setplot noise1", "wrdata pump_off.dat onoise_spectrum",
        "destroy all",
        f"alter vup dc={vdd}", "alter vup_b dc=0", f"alter vdown dc={vdd}", "alter vdown_b dc=0",
        f"noise v(sense) vdd {LOOP_NOISE}", "setplot noise1", "wrdata pump_on.dat onoise_spectrum",
        ".endc",
    ]
    return "\n".join(lines)


def bias_equivalent(vbn, vbp):
    """Line bias noise as a vcntl noise, from its vbn and vbp spectra referred to vcntl.

    Noise that reaches vbn moves vbp through the replica as vcntl would, so the vbn referral
    holds it exactly. What vbp carries beyond that is the replica's own, and it is added as if
    it moved the delay as much as vcntl does, which is an upper bound.
    """
    vbn, vbp = np.asarray(vbn, dtype=float), np.asarray(vbp, dtype=float)
    return vbn + np.maximum(vbp - vbn, 0.0)


def interpolate(freq, density, at):
    """Log-log interpolation of a spectrum, held flat past its ends."""
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(np.maximum(density, 1e-300))))


def sampled(freq, density, at, f_ref, window):
    """Per-cycle sequence density of the integral of a noise over window, over 0 to f_ref / 2.

    q[n] integrates the noise over window in cycle n, so its density is window^2 times the
    sum over aliases f + m f_ref of S sinc^2(f window). The aliases reach ten times 1 / window,
    and the spectrum is held flat past its last point. Returns units^2 s^2 / Hz.
    """
    at = np.asarray(at, dtype=float)
    total = np.zeros_like(at)
    aliases = max(ALIASES, math.ceil(10 / (f_ref * window)))
    for m in range(-aliases, aliases + 1):
        shifted = np.abs(at + m * f_ref)
        total += interpolate(freq, density, np.maximum(shifted, freq[0])) * np.sinc(shifted * window) ** 2
    return window ** 2 * total


# CMOS path: reference buffer, level shifter, two xor3 levels and the output buffer

CMOS_NODES = ["ckref", "xref.ck_b", "xref.pass", "xref.inv", "ref_p", "ref_n", "ref_clk",
              "o1_p", "o1_n", "xshift.out_a", "xshift.out_b", "tap", "tap_b", "timing", "xshift.dummy",
              "x", "x_b", "y", "y_b", "xbuf_p.mid", "clk9_p", "xbuf_n.mid", "clk9_n"]
# The path to the single-ended clk9_p output, the nodes whose crossings time an edge.
# The reference buffer's share is common to every edge of a launch and to phase 0.
REFERENCE_PATH = ["xref.ck_b", "xref.pass", "ref_p"]
TAP_PATH = ["xshift.out_b", "tap", "x", "y", "xbuf_p.mid", "clk9_p"]
TIMING_PATH = ["xshift.out_b", "timing"]
CMOS_CYCLES = 3
# The path has no latch, so it runs at twice the block decks' step. Against 1.9 ps the reference
# buffer's edge jitter moves by 4% and rj_cmos_ps by 0.3% (tt).
CMOS_MAX_STEP = 3.9e-12


def cmos_gates():
    """The CMOS gates of one tap's path, with the xor3 side inputs at a state the combiner uses.

    When tap 1 rises, tap 4 is low and tap 7 high, and the 3x clocks of 2/5/8 and 3/6/9 are
    high and low.
    """
    return [
        "Xref ckref ref_p ref_n ref_clk vdd 0 reference_buffer",
        "Xshift o1_p o1_n tap tap_b timing vdd 0 level_shifter",
        "Xx147 tap tap_b 0 vdd vdd 0 x x_b vdd 0 xor3",
        "Xout x x_b vdd 0 0 vdd y y_b vdd 0 xor3",
        "Xbuf_p y clk9_p vdd 0 clock_buffer",
        "Xbuf_n y_b clk9_n vdd 0 clock_buffer",
    ]


def cmos_deck(vdd, band, vcntl, period):
    """Reference buffer, two line stages and a next stage, and the path of stage 1's tap to clk9_p."""
    rises = [measure.CHAIN_LEAD + k * period for k in range(CMOS_CYCLES)]
    stop = rises[-1] + period
    points = [(0.0, False)]
    for rise in rises:
        points += [(rise, False), (rise + measure.EDGE, True), (rise + period / 2, True),
                   (rise + period / 2 + measure.EDGE, False)]
    lines = [f"Vdd vdd 0 {vdd}"] + _line_supplies(vdd, band, vcntl) + [
        spice.pwl_source("ck", "ck_source", points),
        f"Rck ck_source ckref {measure.SOURCE_OHMS}",
        "Xstage0 ref_p ref_n o0_p o0_n vbn vbp skew_p skew_n band0 band1 vdd_line 0 delay_stage",
        "Xstage1 o0_p o0_n o1_p o1_n vbn vbp skew_p skew_n band0 band1 vdd_line 0 delay_stage",
        "Xstage2 o1_p o1_n o2_p o2_n vbn vbp skew_p skew_n band0 band1 vdd_line 0 delay_stage",
    ]
    lines += _next_stage_load("o2", "o2_p", "o2_n")
    lines += cmos_gates()
    lines += [f"Ctiming timing 0 {measure.TAP_LOAD}", f"Cref_clk ref_clk 0 {measure.TAP_LOAD}",
              f"Cclk9_p clk9_p 0 {OUTPUT_LOAD}", f"Cclk9_n clk9_n 0 {OUTPUT_LOAD}"]
    lines += [
        f".option rshunt={measure.SHUNT_OHMS:g}",
        ".control",
        f"tran {CMOS_MAX_STEP} {stop:.6e} 0 {CMOS_MAX_STEP}",
        "wrdata cmos.dat " + " ".join(f"v({node})" for node in CMOS_NODES),
        "let sim_end = time[length(time)-1]",
        "print sim_end",
        ".endc",
    ]
    return "\n".join(lines), stop, rises


def _either(time, wave, level, start=None, stop=None):
    return np.sort(np.concatenate([shared.crossings(time, wave, level, edge, start, stop)
                                   for edge in ("rise", "fall")]))


def cmos_crossings(path, rises, period):
    """Per sensed node and launch sense: (crossing time, 10 to 90% time, voltages of every node).

    The last reference cycle is used. Each node is expected to cross its own mid level once
    in each half cycle.
    """
    time, columns = measure.distinct(*spice.read_wrdata(path, len(CMOS_NODES)))
    measure._check_waveform(time, columns)
    start = rises[-1]
    found = {}
    for name in set(REFERENCE_PATH + TAP_PATH + TIMING_PATH):
        wave = columns[CMOS_NODES.index(name)]
        window = (time >= start) & (time <= start + period)
        low, high = float(np.min(wave[window])), float(np.max(wave[window]))
        if high - low < 0.1:
            raise NoiseError(f"{name} does not switch in the last cycle")
        middle = 0.5 * (low + high)
        for sense in (0, 1):
            half = (start + sense * period / 2, start + (sense + 1) * period / 2)
            times = _either(time, wave, middle, *half)
            if times.size != 1:
                raise NoiseError(f"{name} crosses {times.size} times in half cycle {sense}")
            at = float(times[0])
            marks = [_nearest(_either(time, wave, low + share * (high - low)), at, period / 4) for share in (0.1, 0.9)]
            if None in marks:
                raise NoiseError(f"{name} has no 10 or 90% point near {at:.4g} s")
            transition = abs(marks[1] - marks[0])
            voltages = [float(np.interp(at, time, column)) for column in columns]
            found[(name, sense)] = (at, transition, voltages)
    return found


def cmos_noise_deck(vdd, points):
    """The path's gates with every port held, one .noise per sensed node and launch sense."""
    keys = sorted(points)
    first = points[keys[0]][2]
    lines = [f"Vdd vdd 0 {vdd} ac 1"] + cmos_gates()
    for index, name in enumerate(CMOS_NODES):
        lines.append(f"Vhold_{index} held_{index} 0 {first[index]:.6f}")
        lines.append(f"Vsense_{index} {name} held_{index} 0")
    sensed = sorted({name for name, _ in keys})
    for name in sensed:
        lines.append(f"Hsense_{CMOS_NODES.index(name)} sense_{CMOS_NODES.index(name)} 0 "
                     f"Vsense_{CMOS_NODES.index(name)} 1")
    # With every port held, the xor3 stack nodes between two off devices float, and at ff the
    # operating point needed source stepping. 1 TOhm from each node settles them and adds
    # noise eight orders below the gates' own.
    lines += [".option rshunt=1e12", ".control"]
    # Each op goes straight to source stepping, which finds every held point. With gmin stepping
    # tried first, the deck took ten times as long at ff.
    lines.append("option noopiter gminsteps=0")
    for run, key in enumerate(keys):
        name, _ = key
        for index, value in enumerate(points[key][2]):
            lines.append(f"alter vhold_{index} dc={value:.6f}")
        column = CMOS_NODES.index(name)
        lines += ["op", f"let net_{run} = i(vsense_{column})", f"print net_{run}",
                  f"noise v(sense_{column}) vdd {STAGE_NOISE}", "setplot noise1",
                  f"wrdata cmos_{run:02d}.dat onoise_spectrum", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines), keys


def node_jitter(white, flicker, net_current, transition):
    """Edge timing noise of one CMOS node from its noise current at the crossing.

    A charge q at the node moves its crossing by q / (C dv/dt) = q / I, I being the net device
    current at the crossing (the held node's current). Noise charges the node for about the
    10 to 90% time t_w, so sigma^2 = W / 2 t_w / I^2 and K_t = (t_w / I)^2 K. This errs high:
    kicks at the level shifter's amplifier output (tt, working tree of 2026-12-21) gave an ISF
    about 60 ps wide and 1.0 ps of edge jitter, where this gives 2.7 ps.
    """
    if not net_current or not math.isfinite(net_current):
        raise NoiseError("a CMOS node has no net current at its crossing")
    gain = 1.0 / abs(net_current)
    return white / 2 * transition * gain ** 2, flicker * (transition * gain) ** 2


def net_currents(text, count):
    found = spice.measures(text)
    values = []
    for run in range(count):
        if f"net_{run}" not in found:
            raise NoiseError(f"no net current for CMOS noise run {run}")
        values.append(found[f"net_{run}"])
    return values


# phase domain

def edge_positions(period):
    """(tap, sense) of the 18 edges of a launch pair and their times within the cycle."""
    taps = np.repeat(np.arange(1, MULTIPLY + 1), 2)
    senses = np.tile([0, 1], MULTIPLY)
    return taps, senses, taps * period / MULTIPLY + senses * period / 2


def responses(freq, period, a, kd, c_loop, line_lag):
    """Loop solution at each frequency for unit sources.

    A launch n of the reference meets a control delay u[n] spread over the nine stages, and
    the detector error is e[n] = u[n] (1 + (1 - z) / 9) + G X, the last part being any noise
    that reaches phase 9 and not the next phase 0 (stage 0 sits in both, hence 1 - z). The pump
    moves vcntl by -Icp e / C a cycle, the line follows vcntl through its lag L, and u = Kd
    (L V + B) with B the line bias noise as a vcntl, already through the lag. Solving
    z V = V - (a / Kd) e + Q / C gives

        V (z - 1 + a L g) = -a g B - (a / Kd) G X + Q / C,  g = 1 + (1 - z) / 9,

    so that B reaches u as Kd B (z - 1) / (z - 1 + a L g), the loop's high-pass.

    Returns z, L, g and the denominator z - 1 + a L g.
    """
    z = np.exp(2j * np.pi * freq * period)
    lag = 1.0 / (1 + 2j * np.pi * freq * line_lag)
    g = 1 + (1 - z) / STAGES
    return z, lag, g, z - 1 + a * lag * g


def output_density(freq, period, a, kd, c_loop, line_lag, parts):
    """One-sided density (s^2/Hz) of the 9x clock's edge times for each part.

    parts maps a name to a list of sources. Each source is a dict with "density" (the per-cycle
    density, units^2/Hz at each freq) and one of:
      "direct": weights of the 18 edges, and "detector": "plain", "difference" or None
      "bias": True (density in V^2/Hz as a vcntl)
      "charge": True (density in C^2/Hz per cycle)
    An edge sequence y[18 n + e] built from per-cycle sources has the density
    |sum_e Y_e(f) exp(-j 2 pi f t_e)|^2 S(f) / 18^2 at f, so a white per-cycle source of
    variance s^2 on one edge gives s^2 / 18 spread over 0 to 18 f_ref / 2, as it must.
    """
    z, lag, g, denominator = responses(freq, period, a, kd, c_loop, line_lag)
    taps, senses, times = edge_positions(period)
    share = (taps + 1) / STAGES
    phase = np.exp(-2j * np.pi * np.outer(freq, times))
    result = {}
    for name, sources in parts.items():
        total = np.zeros_like(freq)
        for source in sources:
            if source.get("bias"):
                control = kd * (z - 1) / denominator
                edges = np.outer(control, share)
            elif source.get("charge"):
                control = kd * lag / (c_loop * denominator)
                edges = np.outer(control, share)
            else:
                detector = {"plain": np.ones_like(z), "difference": 1 - z, None: np.zeros_like(z)}[
                    source.get("detector")]
                control = -a * lag * detector / denominator
                edges = np.asarray(source["direct"], dtype=float)[None, :] + np.outer(control, share)
            total += np.abs(np.sum(edges * phase, axis=1)) ** 2 * source["density"] / EDGES ** 2
        result[name] = total
    return result


def integrate(freq, density, band=BAND):
    """rms of a one-sided density over band, trapezoids in log f."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("a density to integrate is garbled")
    if freq[0] > band[0] * 1.0001 or freq[-1] < band[1] * 0.9999:
        raise NoiseError(f"the density covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not the band")
    keep = (freq >= band[0] * 0.9999) & (freq <= band[1] * 1.0001)
    return math.sqrt(float(np.trapezoid(density[keep], freq[keep])))


def phase_noise_dbc(density, f_out):
    """Single-sideband phase noise L(f) in dBc/Hz of an edge-time density at carrier f_out."""
    return 10 * np.log10((2 * np.pi * f_out) ** 2 * np.asarray(density) / 2)


def line_sources(white_variance, flicker, freq, f_ref):
    """Independent sources of the nine stages and stage 0, white for each sense, flicker shared."""
    taps, senses, _ = edge_positions(1.0 / f_ref)
    white = np.full_like(freq, 2 * white_variance / f_ref)
    sources = []
    for stage in range(STAGES + 1):
        reached = (taps >= stage).astype(float)
        detector = "difference" if stage == 0 else "plain"
        for sense in (0, 1):
            sources.append({"direct": reached * (senses == sense), "density": white,
                            "detector": detector if sense == 0 else None})
        sources.append({"direct": reached, "density": flicker / freq, "detector": detector})
    return sources


def cmos_sources(reference, tap, timing, freq, f_ref):
    """Reference buffer per sense (common, also in phase 0), each edge's own path, the two timing taps.

    reference and tap map a sense to (variance, flicker K_t); timing is the rising one.
    """
    taps, senses, _ = edge_positions(1.0 / f_ref)
    sources = []
    for sense in (0, 1):
        variance, flicker = reference[sense]
        sources.append({"direct": (senses == sense).astype(float),
                        "density": np.full_like(freq, 2 * variance / f_ref),
                        "detector": "difference" if sense == 0 else None})
        sources.append({"direct": (senses == sense).astype(float), "density": flicker / freq,
                        "detector": "difference" if sense == 0 else None})
    for edge in range(EDGES):
        variance, _ = tap[senses[edge]]
        weights = np.zeros(EDGES)
        weights[edge] = 1.0
        sources.append({"direct": weights, "density": np.full_like(freq, 2 * variance / f_ref), "detector": None})
    for k in range(1, MULTIPLY + 1):
        flicker = 0.5 * (tap[0][1] + tap[1][1])
        sources.append({"direct": (taps == k).astype(float), "density": flicker / freq, "detector": None})
    # phase 0 and phase 9 timing taps, white, seen by the detector alone
    sources.append({"direct": np.zeros(EDGES), "density": np.full_like(freq, 2 * 2 * timing[0] / f_ref),
                    "detector": "plain"})
    return sources


# the whole estimate

def run(blocks, header, netlist, workdir, simulate, pool):
    """All noise decks and the arithmetic. simulate(name, title, body, stop, header, netlist, folder)
    runs one deck, pool runs two at a time. Returns (figures, table of densities)."""
    point = operating_point(blocks)
    band, vcntl = point["band"], point["vcntl"]
    vdd = blocks.vdd
    period = 1.0 / F_REF
    root = Path(workdir) / "noise"

    isf_body, isf_stop, rises, kicks = isf_deck(vdd, band, vcntl, period)
    cmos_body, cmos_stop, cmos_rises = cmos_deck(vdd, band, vcntl, period)
    isf_job = pool.submit(simulate, "isf", "model bench, line stage ISF from charge kicks", isf_body, isf_stop,
                          header, netlist, root / "isf")

    def cmos_chain():
        simulate("cmos", "model bench, CMOS path waveforms", cmos_body, cmos_stop, header, netlist, root / "cmos")
        points = cmos_crossings(root / "cmos" / "cmos.dat", cmos_rises, period)
        body, keys = cmos_noise_deck(vdd, points)
        text = simulate("cmos_noise", "model bench, CMOS path noise at its crossings", body, None, header,
                        netlist, root / "cmos_noise")
        simulate("bias", "model bench, line bias noise", bias_noise_deck(vdd, vcntl), None, header, netlist,
                 root / "bias")
        simulate("pump", "model bench, pump and filter noise into vcntl", pump_noise_deck(vdd, band, vcntl),
                 None, header, netlist, root / "pump")
        return points, keys, net_currents(text, len(keys))

    cmos_job = pool.submit(cmos_chain)
    isf_job.result()
    offsets, h, bias = isf_results(root / "isf" / "isf.dat", rises, kicks, period)
    simulate("stage_noise", "model bench, line stage noise along its edge", stage_noise_deck(vdd, band, bias),
             None, header, netlist, root / "stage_noise")
    points, keys, currents = cmos_job.result()

    # line stage
    fits = [fit_white_flicker(*read_spectrum(root / "stage_noise" / f"stage_{k:02d}.dat")) for k in range(len(h))]
    white = np.array([fit[0] for fit in fits])
    flicker = np.array([fit[1] for fit in fits])
    stage_variance, stage_flicker = edge_jitter(offsets, h, white, flicker)

    # CMOS nodes
    node = {}
    for run_index, key in enumerate(keys):
        w, k = fit_white_flicker(*read_spectrum(root / "cmos_noise" / f"cmos_{run_index:02d}.dat"))
        node[key] = node_jitter(w, k, currents[run_index], points[key][1])

    def path(names, sense):
        return (sum(node[(name, sense)][0] for name in names), sum(math.sqrt(node[(name, sense)][1])
                                                                     for name in names) ** 2)

    reference = {sense: path(REFERENCE_PATH, sense) for sense in (0, 1)}
    tap = {sense: path(TAP_PATH, sense) for sense in (0, 1)}
    timing = path(TIMING_PATH, 0)

    # bias and pump
    bias_freq, vbn = read_spectrum(root / "bias" / "bias_vbn.dat")
    _, vbp = read_spectrum(root / "bias" / "bias_vbp.dat")
    pump_freq, off = read_spectrum(root / "pump" / "pump_off.dat")
    _, on = read_spectrum(root / "pump" / "pump_on.dat")

    freq = np.geomspace(BAND[0], BAND[1], GRID_POINTS)
    # the line follows its bias through the lag before an edge samples it, aliases included
    lagged = bias_equivalent(vbn, vbp) / (1 + (2 * np.pi * bias_freq * point["lag"]) ** 2)
    bias_density = sampled(bias_freq, lagged, freq, F_REF, period) / period ** 2
    charge_density = sampled(pump_freq, off, freq, F_REF, period) + sampled(pump_freq, on, freq, F_REF, OVERLAP)
    parts = {
        "stages": line_sources(stage_variance, stage_flicker, freq, F_REF),
        "bias": [{"bias": True, "density": bias_density}],
        "pump": [{"charge": True, "density": charge_density}],
        "cmos": cmos_sources(reference, tap, timing, freq, F_REF),
    }
    densities = output_density(freq, period, point["a"], point["kd"], blocks.c_loop, point["lag"], parts)
    shares = {name: integrate(freq, density) * 1e12 for name, density in densities.items()}
    densities["line"] = densities.pop("stages") + densities.pop("bias")
    densities["total"] = densities["line"] + densities["pump"] + densities["cmos"]
    figures = {"rj_rms_ps": integrate(freq, densities["total"]) * 1e12,
               "rj_line_ps": integrate(freq, densities["line"]) * 1e12,
               "rj_pump_ps": shares["pump"], "rj_cmos_ps": shares["cmos"]}
    details = {"band": band, "vcntl": vcntl, "a": point["a"], "kd": point["kd"],
               "line stages ps": shares["stages"], "line bias ps": shares["bias"],
               "stage edge fs": math.sqrt(stage_variance) * 1e15,
               "stage flicker fs at 1 Hz": math.sqrt(stage_flicker) * 1e15,
               "tap path fs": math.sqrt(tap[0][0]) * 1e15, "timing path fs": math.sqrt(timing[0]) * 1e15,
               "reference buffer fs": math.sqrt(reference[0][0]) * 1e15,
               "ISF peak ps/fC": float(np.max(np.abs(h))) * 1e-3}
    write_table(root / "phase_noise.csv", freq, densities, MULTIPLY * F_REF)
    return figures, details


def write_table(path, freq, densities, f_out):
    names = ["line", "pump", "cmos", "total"]
    lines = ["offset_hz," + ",".join(f"{name}_dbc_hz" for name in names)]
    for k, f in enumerate(freq):
        lines.append(f"{f:.6e}," + ",".join(f"{phase_noise_dbc(densities[name][k], f_out):.3f}" for name in names))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Offsets and the dBc/Hz columns of a table written by write_table."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    rows = [line.split(",") for line in path.read_text().splitlines() if line.strip()]
    if not rows or not re.match(r"offset_hz$", rows[0][0]):
        raise NoiseError(f"{path} has no header")
    names = [name.removesuffix("_dbc_hz") for name in rows[0][1:]]
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise NoiseError(f"{path} is garbled")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}
