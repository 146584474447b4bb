import os
import re
import sys
from pathlib import Path

import numpy as np

from model import measure
from model.measure import MeasureError

WINDOW_BEFORE_S = 1e-9   # spectrum window before the first envelope edge
WINDOW_AFTER_S = 2e-9    # and after the last
SWING_PRESENT_V = 0.15   # a pulse is present above half the 300 mV swing
SWING_GOOD_V = 0.30
CENTRE_TOLERANCE_PCT = 3.0   # a pulse off its centre or band is malformed
BAND_HZ = (0.5e9, 1.5e9)
RIPPLE_SHARE = 0.05          # a half-cycle must pass this share of the swing beyond the baseline


def logic_level(value):
    return 0.5 * (float(np.max(value)) + float(np.min(value)))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ONE PULSE

def pulse_edges(waves):
    """First and last envelope edge of one pulse."""
    time = waves["time"]
    level = logic_level(waves["v(xdut.env0)"])
    first, _ = measure.envelope_edges(time, waves["v(xdut.env0)"], level)
    _, last = measure.envelope_edges(time, waves["v(xdut.env3)"], level)
    return first, last


def pulse_window(first, last):
    """Spectrum window of a pulse from its first and last envelope edge."""
    return first - WINDOW_BEFORE_S, last + WINDOW_AFTER_S


def pulse_spectrum(waves):
    """Window of one pulse and its spectrum, taken against the load's level just before the window."""
    start, stop = pulse_window(*pulse_edges(waves))
    return (start, stop) + measure.rest_spectrum(waves["time"], waves["v(load)"], start, stop)


def pulse_figures(waves, target_hz):
    """Centre error, bandwidth, swing, duty and shortest half-cycle of one pulse across the load."""
    time = waves["time"]
    load = waves["v(load)"]
    level = logic_level(waves["v(xdut.env0)"])
    first, last = pulse_edges(waves)
    start, stop, frequency, magnitude = pulse_spectrum(waves)
    low, high = measure.minus_10db_band(frequency, magnitude)
    centre, width = 0.5 * (low + high), high - low

    # duty is taken where three or more slices drive, around the window's mean
    three_start, _ = measure.envelope_edges(time, waves["v(xdut.env2)"], level)
    _, three_end = measure.envelope_edges(time, waves["v(xdut.env1)"], level)
    inside = (time >= start) & (time <= stop)
    baseline = float(np.mean(load[inside]))
    height = measure.swing(time, load, first, last + WINDOW_AFTER_S)
    halves = measure.half_cycles(time, load, baseline, first, last, hysteresis=RIPPLE_SHARE * height)
    shortest = float(halves.min())
    return {
        "centre_hz": centre,
        "centre_error_pct": 100.0 * (centre / target_hz - 1.0),
        "bw_ghz": width / 1e9,
        "band_low_ghz": low / 1e9,
        "band_high_ghz": high / 1e9,
        "low_frequency_dbc": measure.low_frequency_dbc(frequency, magnitude),
        "swing_mv": 1e3 * height,
        "duty_pct": 100.0 * measure.duty(time, load, baseline, three_start, three_end),
        "min_half_ps": 1e12 * shortest,
        # a half-cycle of the carrier is one cell delay D
        "min_half_ratio": shortest * 2.0 * centre,
        "harmonic2_dbc": measure.harmonic_dbc(frequency, magnitude, centre, width),
    }


def best_code(results):
    """Code whose pulse centre lies nearest its target."""
    if not results:
        raise MeasureError("no pulse to choose from")
    return min(results, key=lambda code: abs(results[code]["centre_error_pct"]))


PULSE_VECTORS = ["v(load)"] + [f"v(xdut.env{line})" for line in range(4)]
CODE_FILE = re.compile(r"pulse_code(\d+)$")


def pulse(folder, target_ghz):
    target_hz = float(target_ghz) * 1e9
    results = {}
    for path in sorted(Path(folder).glob("pulse_code*")):
        code = int(CODE_FILE.search(path.name).group(1))
        results[code] = pulse_figures(measure.read_wrdata(path, PULSE_VECTORS), target_hz)
    code = best_code(results)
    figures = dict(results[code])
    figures["code"] = code
    mid_path = Path(folder) / "pulse_mid"
    if mid_path.exists():
        # the mid code is far from the target at the fast and slow corners, where its pulse may be
        # malformed; that is reported, and the trimmed figures stand
        try:
            mid = pulse_figures(measure.read_wrdata(mid_path, PULSE_VECTORS), target_hz)
            figures["untrimmed_error_pct"] = mid["centre_error_pct"]
        except MeasureError as error:
            print(f"note: the untrimmed pulse at the mid code was not measured: {error}")
    return figures


# OOK PATTERN

def ook_errors(waves, target_hz):
    """Symbols whose pulse is missing, extra, below the swing or off its centre and band, slot by slot
    from the trig edges."""
    time = waves["time"]
    trig = waves["v(trig)"]
    load = waves["v(load)"]
    level = logic_level(trig)
    edges = measure.crossings(time, trig, level, +1)
    if edges.size == 0:
        raise MeasureError("no trig edge")
    bounds = list(edges) + [time[-1]]
    tx_en = np.interp(edges, time, waves["v(tx_en)"]) > level
    env_rises = measure.crossings(time, waves["v(xdut.env0)"], level, +1)
    env_falls = measure.crossings(time, waves["v(xdut.env3)"], level, -1)
    errors = 0
    malformed = 0
    swings = []
    centre_errors = []
    for index, sent in enumerate(tx_en):
        start, stop = bounds[index], bounds[index + 1]
        rises = env_rises[(env_rises >= start) & (env_rises < stop)]
        height = measure.swing(time, load, start, stop)
        if not sent:
            errors += int(rises.size != 0 or height >= SWING_PRESENT_V)
            continue
        swings.append(height)
        if rises.size != 1 or height < SWING_GOOD_V:
            errors += 1
            continue
        falls = env_falls[env_falls > rises[0]]
        if falls.size == 0:
            raise MeasureError(f"symbol {index}: the last envelope never falls")
        centre, width = measure.centre_and_bandwidth(time, load, *pulse_window(rises[0], falls[0]))
        centre_errors.append(100.0 * (centre / target_hz - 1.0))
        off = abs(centre_errors[-1]) > CENTRE_TOLERANCE_PCT or not BAND_HZ[0] <= width <= BAND_HZ[1]
        malformed += int(off)
        errors += int(off)
    figures = {
        "symbol_errors": errors,
        "symbols": len(tx_en),
        "ones": int(np.sum(tx_en)),
        "malformed": malformed,
        "min_swing_mv": 1e3 * min(swings) if swings else 0.0,
    }
    if centre_errors:
        figures["worst_centre_error_pct"] = max(centre_errors, key=abs)
    return figures


def prebias_end_step(waves):
    """Largest move of the load from its level 1 ns before prebias last falls, up to the first envelope
    edge of the pulse whose trig arrives as prebias ends."""
    time = waves["time"]
    prebias = waves["v(prebias)"]
    falls = measure.crossings(time, prebias, logic_level(prebias), -1)
    if falls.size == 0:
        raise MeasureError("prebias never falls")
    end = falls[-1]
    trig = waves["v(trig)"]
    edges = measure.crossings(time, trig, logic_level(trig), +1)
    if edges.size == 0 or np.min(np.abs(edges - end)) > 1e-9:
        raise MeasureError("no trig edge within 1 ns of the end of prebias")
    env0 = waves["v(xdut.env0)"]
    rises = measure.crossings(time, env0, logic_level(env0), +1)
    rises = rises[rises > end]
    if rises.size == 0:
        raise MeasureError("no pulse after the end of prebias")
    load = waves["v(load)"]
    before = end - 1e-9
    window = (time >= before) & (time <= rises[0])
    return 1e3 * float(np.max(np.abs(load[window] - np.interp(before, time, load))))


def ook(folder, target_ghz):
    vectors = ["v(load)", "v(trig)", "v(tx_en)", "v(prebias)", "v(xdut.env0)", "v(xdut.env3)"]
    waves = measure.read_wrdata(Path(folder) / "ook.txt", vectors)
    figures = ook_errors(waves, float(target_ghz) * 1e9)
    figures["prebias_end_step_mv"] = prebias_end_step(waves)
    return figures


# START-UP

def startup_figures(waves):
    """Settling of the first pulse's carrier, the supply step before the first envelope edge, and the
    shift of the first ring edge after a short rest, with the rest from run falling to the second trig."""
    time = waves["time"]
    run = waves["v(xdut.run)"]
    level = logic_level(run)
    run_rises = measure.crossings(time, run, level, +1)
    run_falls = measure.crossings(time, run, level, -1)
    if run_rises.size < 2 or run_falls.size < 1:
        raise MeasureError("two pulses expected")
    run_rise = run_rises[0]
    run_fall = run_falls[run_falls > run_rise][0]
    lines = [waves[f"v(xdut.xsum.l{phase})"] for phase in "abc"]
    period_list = measure.carrier_periods(time, lines, logic_level(lines[0]), start=run_rise)
    period_list = period_list[: np.searchsorted(np.cumsum(period_list), run_fall - run_rise)]
    settled = float(np.median(period_list))
    envelope_start, _ = measure.envelope_edges(time, waves["v(xdut.env0)"], level)
    supply = waves["v(vdd)"]
    before = float(np.interp(run_rise, time, supply))
    ring_only = (time >= run_rise) & (time <= envelope_start)
    during = (time >= run_rise) & (time <= run_fall)
    trig = measure.crossings(time, waves["v(trig)"], level, +1)
    ring = measure.crossings(time, waves["v(xdut.pa)"], level, +1)
    if trig.size < 2:
        raise MeasureError("two trig edges expected")
    delays = [ring[ring > edge][0] - edge for edge in trig[:2]]
    return {
        "settle_periods": measure.settle_count(period_list),
        "supply_step_mv": 1e3 * float(np.max(np.abs(supply[ring_only] - before))),
        "supply_droop_mv": 1e3 * float(np.max(np.abs(supply[during] - before))),
        "pulse_counts": (run_fall - run_rise) / (3.0 * settled),
        "carrier_ps": 1e12 * settled,
        "first_edge_ps": 1e12 * delays[0],
        "rest_shift_ps": 1e12 * (delays[1] - delays[0]),
        "rest_ns": 1e9 * (trig[1] - run_fall),
    }


def startup(folder):
    vectors = ["v(xdut.run)", "v(xdut.xsum.la)", "v(xdut.xsum.lb)", "v(xdut.xsum.lc)", "v(vdd)", "v(trig)",
               "v(xdut.pa)", "v(xdut.env0)"]
    return startup_figures(measure.read_wrdata(Path(folder) / "startup.txt", vectors))


# ENERGY

def energy(folder):
    """Supply energy of the third pulse, worst of the centres that the deck ran."""
    results = {}
    for path in sorted(Path(folder).glob("energy_*")):
        waves = measure.read_wrdata(path, ["v(supply)", "i(vsupply)", "v(trig)"])
        time = waves["time"]
        edges = measure.crossings(time, waves["v(trig)"], logic_level(waves["v(trig)"]), +1)
        if edges.size < 3:
            raise MeasureError(f"{path.name}: fewer than three trig edges")
        start = edges[2] - 5e-9
        # the source current flows out of its positive node, so it reads negative
        results[path.stem] = -measure.energy(time, waves["v(supply)"], waves["i(vsupply)"], start, start + 100e-9)
    if not results:
        raise MeasureError("no energy waveform")
    worst = max(results, key=results.get)
    return {"pj_per_pulse": 1e12 * results[worst]}


# ENVELOPE EDGES

def edge_windows(time, clock, start, stop):
    """Launch and deadline of each envelope edge, from the clock's rising and falling crossings.

    ENV0 moves at the rising edge where q leaves the programmed count, and ENVi i half-counts later.
    """
    level = logic_level(clock)
    rises = measure.crossings(time, clock, level, +1)
    half = np.sort(np.concatenate([rises, measure.crossings(time, clock, level, -1)]))
    windows = {}
    for line in range(4):
        for name, count in (("rise", start), ("fall", stop)):
            launch = int(np.searchsorted(half, rises[count])) + line if count < rises.size else half.size
            windows[(line, name)] = (half[launch], half[launch + 1]) if launch + 1 < half.size else None
    return windows


def edge_figures(waves, start, stop):
    time = waves["time"]
    windows = edge_windows(time, waves["v(xdut.ck)"], start, stop)
    misplaced = 0
    margins = []
    for line in range(4):
        value = waves[f"v(xdut.env{line})"]
        level = logic_level(waves["v(xdut.ck)"])
        try:
            edges = dict(zip(("rise", "fall"), measure.envelope_edges(time, value, level)))
        except MeasureError:
            edges = {}
        for name in ("rise", "fall"):
            window = windows[(line, name)]
            if window is None or name not in edges:
                misplaced += 1
                continue
            margin = min(edges[name] - window[0], window[1] - edges[name])
            margins.append(margin)
            misplaced += int(margin < 0)
    if not margins:
        raise MeasureError("no envelope edge to place")
    return {"misplaced": misplaced, "worst_margin_ps": 1e12 * min(margins)}


def edges(folder, start, stop):
    vectors = ["v(xdut.ck)"] + [f"v(xdut.env{line})" for line in range(4)]
    return edge_figures(measure.read_wrdata(Path(folder) / "edges.txt", vectors), int(start), int(stop))


# WAKE

def wake_figures(waves, target_hz):
    """Centre of the first pulse against the tenth, each from its own envelope window."""
    time = waves["time"]
    env0 = waves["v(xdut.env0)"]
    env3 = waves["v(xdut.env3)"]
    level = logic_level(env0)
    rises = measure.crossings(time, env0, level, +1)
    falls = measure.crossings(time, env3, level, -1)
    if rises.size < 10 or falls.size < 10:
        raise MeasureError(f"{rises.size} pulses, ten expected")
    centres = []
    for index in (0, 9):
        centre, _ = measure.centre_and_bandwidth(time, waves["v(load)"], *pulse_window(rises[index], falls[index]))
        centres.append(centre)
    return {
        "first_vs_tenth_pct": 100.0 * (centres[0] / centres[1] - 1.0),
        "tenth_error_pct": 100.0 * (centres[1] / target_hz - 1.0),
    }


def wake(folder, target_ghz):
    vectors = ["v(load)", "v(xdut.env0)", "v(xdut.env3)"]
    return wake_figures(measure.read_wrdata(Path(folder) / "wake.txt", vectors), float(target_ghz) * 1e9)


BENCHES = {"pulse": pulse, "ook": ook, "startup": startup, "energy": energy, "edges": edges, "wake": wake}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m model.post {{{'|'.join(BENCHES)}}} [arguments]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder, *argv[2:])
    except (MeasureError, OSError, TypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
