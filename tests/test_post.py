import math

import numpy as np
import pytest

from model import post
from model.measure import MeasureError

STEP = 1e-12
VDD = 1.8


def envelope_lines(time, first, half):
    """Four staggered envelopes two counts long, a count being two half-counts."""
    return {f"v(xdut.env{i})": np.where((time >= first + i * half) & (time < first + (i + 4) * half), VDD, 0.0)
            for i in range(4)}


# An ideal square carrier has its third harmonic 9.5 dB down, inside the -10 dB band, so square
# carriers pass a first-order low-pass as the output node does.
SQUARE_CORNER_HZ = 6e9


def lowpass(value, corner_hz):
    share = STEP * 2 * math.pi * corner_hz
    out = np.empty_like(value)
    out[0] = value[0]
    for index in range(1, value.size):
        out[index] = out[index - 1] + share * (value[index] - out[index - 1])
    return out


def gain(frequency_hz):
    return 1 / math.sqrt(1 + (frequency_hz / SQUARE_CORNER_HZ) ** 2)


def triangle_pulse(centre_hz, periods=10.5, first=5e-9, amplitude=0.3, high_share=None):
    time = np.arange(0, first + 12e-9, STEP)
    length = periods / centre_hz
    shape = np.clip(1 - np.abs((time - first - length / 2) / (length / 2)), 0, None)
    carrier = np.sin(2 * math.pi * centre_hz * (time - first))
    if high_share is not None:
        phase = (centre_hz * (time - first)) % 1.0
        carrier = lowpass(np.where(phase < high_share, 1.0, -1.0), SQUARE_CORNER_HZ)
    waves = {"time": time, "v(load)": amplitude * shape * carrier}
    waves.update(envelope_lines(time, first, length / 7))
    return waves, length


# ONE PULSE

def test_triangle_pulse_centre_and_bandwidth():
    waves, length = triangle_pulse(4.0e9)
    figures = post.pulse_figures(waves, 4.0e9)
    # a triangle of base T has |V| ~ sinc^2(pi f T / 2), 10 dB down where sin(u)/u = 10^-0.25
    u = 1.7495
    assert figures["centre_error_pct"] == pytest.approx(0.0, abs=0.2)
    assert figures["bw_ghz"] == pytest.approx(2 * 2 * u / (math.pi * length) / 1e9, rel=0.02)
    # the apex is a positive peak and the nearest negative one lies half a period away
    assert figures["swing_mv"] == pytest.approx(300 * (2 - 0.5 / 5.25), rel=0.01)
    assert figures["duty_pct"] == pytest.approx(50, abs=2)


def test_centre_error_sign():
    waves, _ = triangle_pulse(4.0e9)
    assert post.pulse_figures(waves, 3.5e9)["centre_error_pct"] == pytest.approx(100 * (4.0 / 3.5 - 1), abs=0.3)
    assert post.pulse_figures(waves, 4.5e9)["centre_error_pct"] < -10


def test_runt_half_cycle_is_seen():
    waves, _ = triangle_pulse(4.0e9)
    clean = post.pulse_figures(waves, 4.0e9)["min_half_ps"]
    time = waves["time"]
    # a dip for 20 ps in the middle of a positive half-cycle
    spike = (time > 6.0525e-9) & (time < 6.0725e-9)
    waves["v(load)"] = np.where(spike, -0.2, waves["v(load)"])
    assert post.pulse_figures(waves, 4.0e9)["min_half_ps"] < 0.5 * clean


def test_half_cycle_ratio_of_a_clean_carrier_is_one():
    waves, _ = triangle_pulse(4.0e9)
    assert post.pulse_figures(waves, 4.0e9)["min_half_ratio"] == pytest.approx(1.0, abs=0.05)


def test_square_carrier_duty_and_second_harmonic():
    # a square wave of duty d has its second harmonic at |sin(2 pi d)| / (2 sin(pi d)) of the first
    balanced = post.pulse_figures(triangle_pulse(4.0e9, high_share=0.5)[0], 4.0e9)
    skewed = post.pulse_figures(triangle_pulse(4.0e9, high_share=0.57)[0], 4.0e9)
    expected = 20 * math.log10(abs(math.sin(2 * math.pi * 0.57)) / (2 * math.sin(math.pi * 0.57))
                               * gain(8.0e9) / gain(4.0e9))
    assert balanced["duty_pct"] == pytest.approx(50, abs=1)
    assert skewed["duty_pct"] == pytest.approx(57, abs=1)
    assert balanced["harmonic2_dbc"] < -35
    assert skewed["harmonic2_dbc"] == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("results", [
    {12: {"centre_error_pct": -2.0}, 13: {"centre_error_pct": 1.0}},
    {13: {"centre_error_pct": 1.0}, 12: {"centre_error_pct": -2.0}},
])
def test_best_code_in_both_orders(results):
    assert post.best_code(results) == 13


def test_best_code_of_nothing_fails():
    with pytest.raises(MeasureError):
        post.best_code({})


# OOK

def ook_waves(pattern, drop=None, extra=None, small=None, carrier_hz=None, shift=None):
    """Triangle bursts 3 ns long at 4 GHz in the slots of the pattern, one of them optionally dropped,
    extra, small, at another carrier, or with its mean moved by a step as long as the burst."""
    period = 100e-9
    time = np.arange(0, period * len(pattern) + 20e-9, 5e-12)
    trig = np.zeros_like(time)
    tx_en = np.zeros_like(time)
    load = np.zeros_like(time)
    env0 = np.zeros_like(time)
    env3 = np.zeros_like(time)
    for index, bit in enumerate(pattern):
        edge = 10e-9 + index * period
        trig += np.where((time >= edge) & (time < edge + period / 2), VDD, 0.0)
        tx_en += np.where((time >= edge - 50e-9) & (time < edge + 50e-9), VDD * bit, 0.0)
        fire = (bit and index != drop) or index == extra
        if fire:
            begin = edge + 2e-9
            burst = (time >= begin) & (time < begin + 3e-9)
            shape = np.clip(1 - np.abs((time - begin - 1.5e-9) / 1.5e-9), 0, None)
            height = 0.1 if index == small else 0.25
            frequency = carrier_hz if carrier_hz is not None and index == 2 else 4e9
            load += height * shape * np.sin(2 * math.pi * frequency * (time - begin))
            if shift is not None and index == 2:
                load += np.where(burst, shift, 0.0)
            env0 += np.where((time >= begin) & (time < begin + 2e-9), VDD, 0.0)
            env3 += np.where((time >= begin + 1e-9) & (time < begin + 3e-9), VDD, 0.0)
    return {"time": time, "v(trig)": trig, "v(tx_en)": tx_en, "v(load)": load, "v(xdut.env0)": env0,
            "v(xdut.env3)": env3}


PATTERN = [1, 0, 1, 1, 0, 1]


def test_ook_clean_pattern():
    figures = post.ook_errors(ook_waves(PATTERN), 4.0e9)
    assert figures["symbol_errors"] == 0
    assert figures["malformed"] == 0
    assert figures["symbols"] == 6
    assert figures["ones"] == 4
    # the carrier's peaks nearest the apex lie a quarter period, 62.5 ps, to each side of it
    assert figures["min_swing_mv"] == pytest.approx(500 * (1 - 62.5 / 1500), rel=0.005)
    assert abs(figures["worst_centre_error_pct"]) < 0.5


@pytest.mark.parametrize("fault", [{"drop": 2}, {"extra": 1}, {"small": 5}])
def test_ook_each_fault_is_one_error(fault):
    assert post.ook_errors(ook_waves(PATTERN, **fault), 4.0e9)["symbol_errors"] == 1


@pytest.mark.parametrize("fault, error_pct", [({"carrier_hz": 3.8e9}, -5.0), ({"carrier_hz": 4.2e9}, 5.0),
                                              ({"shift": -0.06}, None)])
def test_ook_pulse_off_its_centre_or_band_is_malformed(fault, error_pct):
    figures = post.ook_errors(ook_waves(PATTERN, **fault), 4.0e9)
    assert figures["symbol_errors"] == 1
    assert figures["malformed"] == 1
    if error_pct is not None:
        assert figures["worst_centre_error_pct"] == pytest.approx(error_pct, abs=0.3)
    else:
        assert figures["worst_centre_error_pct"] < -20


def test_ook_pulse_whose_envelope_never_falls_fails():
    waves = ook_waves(PATTERN)
    waves["v(xdut.env3)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        post.ook_errors(waves, 4.0e9)


def prebias_end_waves(step=0.0):
    """Pattern whose last trig arrives as prebias ends, with a step at the load between the two."""
    waves = ook_waves(PATTERN)
    time = waves["time"]
    end = 10e-9 + 5 * 100e-9
    waves["v(prebias)"] = np.where((time >= end - 106e-9) & (time < end), VDD, 0.0)
    waves["v(load)"] = waves["v(load)"] + np.where((time > end + 0.2e-9) & (time < end + 0.6e-9), step, 0.0)
    return waves


@pytest.mark.parametrize("step_mv", [0.0, 20.0, -35.0])
def test_prebias_end_step(step_mv):
    figures = post.prebias_end_step(prebias_end_waves(step_mv / 1e3))
    assert figures == pytest.approx(abs(step_mv), abs=0.5)


def test_prebias_end_without_trig_fails():
    waves = prebias_end_waves()
    waves["v(prebias)"] = np.where(waves["time"] < 50e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        post.prebias_end_step(waves)


def test_prebias_that_never_falls_fails():
    waves = prebias_end_waves()
    waves["v(prebias)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        post.prebias_end_step(waves)


def test_ook_folder(tmp_path):
    write_wrdata(tmp_path / "ook.txt", prebias_end_waves(0.02))
    figures = post.ook(tmp_path, "4.0")
    assert figures["symbol_errors"] == 0
    assert figures["prebias_end_step_mv"] == pytest.approx(20, abs=0.5)


# START-UP

def test_startup_counts_slow_first_periods():
    carrier = 250e-12
    lengths = [1.08 * carrier, 1.03 * carrier] + [carrier] * 40
    edges = 1e-9 + np.concatenate([[0.0], np.cumsum(lengths)])
    second = edges[-1] + 10e-9
    time = np.arange(0, second + 5e-9, STEP)
    # every carrier edge toggles the next of the three lines in turn
    carrier_edges = np.sort(np.concatenate([edges[:-1], (edges[:-1] + edges[1:]) / 2]))
    lines = [np.zeros_like(time) for _ in range(3)]
    for number, edge in enumerate(carrier_edges):
        line = lines[number % 3]
        line[time >= edge] = VDD - line[time >= edge]
    run = np.where((time >= 0.9e-9) & (time < edges[-1] - 0.1e-9), VDD, 0.0)
    run = np.where((time >= second) & (time < second + 2e-9), VDD, run)
    trig = np.where((time >= 0.8e-9) & (time < 3e-9), VDD, 0.0)
    trig = np.where((time >= second - 0.1e-9) & (time < second + 3e-9), VDD, trig)
    # pa rises 300 ps after the first trig and 320 ps after the second
    pa = np.where((time >= 1.1e-9) & (time < 1.3e-9), VDD, 0.0)
    pa = np.where((time >= second + 0.22e-9) & (time < second + 0.5e-9), VDD, pa)
    # 6 mV step at run, 15 mV more once the envelope starts at 3 ns
    supply = np.where(time > 1e-9, VDD - 0.006, VDD) - np.where(time > 3.05e-9, 0.015, 0.0)
    env0 = np.where((time >= 3e-9) & (time < 8e-9), VDD, 0.0)
    figures = post.startup_figures({"time": time, "v(xdut.run)": run, "v(xdut.xsum.la)": lines[0],
                                    "v(xdut.xsum.lb)": lines[1], "v(xdut.xsum.lc)": lines[2], "v(vdd)": supply,
                                    "v(trig)": trig, "v(xdut.pa)": pa, "v(xdut.env0)": env0})
    assert figures["settle_periods"] == 2
    assert figures["supply_step_mv"] == pytest.approx(6.0, abs=0.1)
    assert figures["supply_droop_mv"] == pytest.approx(21.0, abs=0.1)
    assert figures["carrier_ps"] == pytest.approx(250, abs=1)
    assert figures["pulse_counts"] == pytest.approx(len(lengths) / 3, abs=0.5)
    assert figures["first_edge_ps"] == pytest.approx(300, abs=2)
    assert figures["rest_shift_ps"] == pytest.approx(20, abs=2)
    assert figures["rest_ns"] == pytest.approx(10.0, abs=0.05)


# ENERGY

def write_wrdata(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def energy_waves(current):
    time = np.linspace(0, 400e-9, 4001)
    trig = np.where(((time % 100e-9) >= 60e-9) & ((time % 100e-9) < 90e-9), VDD, 0.0)
    return {"time": time, "v(supply)": np.full_like(time, VDD), "i(vsupply)": np.full_like(time, -current),
            "v(trig)": trig}


@pytest.mark.parametrize("names", [("energy_36", "energy_23"), ("energy_23", "energy_36")])
def test_energy_picks_the_worst_centre(tmp_path, names):
    write_wrdata(tmp_path / names[0], energy_waves(1e-3))
    write_wrdata(tmp_path / names[1], energy_waves(2e-3))
    assert post.energy(tmp_path)["pj_per_pulse"] == pytest.approx(360, rel=0.01)


def test_energy_without_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.energy(tmp_path)


# ENVELOPE EDGES

def edge_waves(start, stop, delay=100e-12, late=None):
    count = 1e-9
    time = np.arange(0, 20e-9, STEP)
    clock = np.where((time % count) < count / 2, VDD, 0.0)
    clock[time < 0.5e-9] = 0.0
    # first rising edge at 1 ns
    waves = {"time": time, "v(xdut.ck)": clock}
    for line in range(4):
        rise = 1e-9 + start * count + line * count / 2 + delay
        fall = 1e-9 + stop * count + line * count / 2 + delay
        if late == line:
            fall += count / 2
        waves[f"v(xdut.env{line})"] = np.where((time >= rise) & (time < fall), VDD, 0.0)
    return waves


def test_edges_on_their_half_counts():
    figures = post.edge_figures(edge_waves(1, 3), 1, 3)
    assert figures["misplaced"] == 0
    assert figures["worst_margin_ps"] == pytest.approx(100, abs=2)


def test_late_edge_is_misplaced():
    assert post.edge_figures(edge_waves(1, 3, late=2), 1, 3)["misplaced"] == 1


def test_edges_for_wrong_start_are_misplaced():
    assert post.edge_figures(edge_waves(2, 4), 1, 3)["misplaced"] == 8


# WAKE

def test_wake_compares_first_with_tenth():
    time = np.arange(0, 1.05e-6, 2e-12)
    load = np.zeros_like(time)
    env0 = np.zeros_like(time)
    env3 = np.zeros_like(time)
    for index in range(10):
        first = 20e-9 + index * 100e-9
        centre = 4.08e9 if index == 0 else 4.0e9
        length = 10.5 / centre
        inside = (time >= first) & (time < first + length)
        shape = np.clip(1 - np.abs((time - first - length / 2) / (length / 2)), 0, None)
        load += np.where(inside, 0.3 * shape * np.sin(2 * math.pi * centre * (time - first)), 0.0)
        env0 += np.where((time >= first) & (time < first + 4 * length / 7), VDD, 0.0)
        env3 += np.where((time >= first + 3 * length / 7) & (time < first + length), VDD, 0.0)
    figures = post.wake_figures({"time": time, "v(load)": load, "v(xdut.env0)": env0, "v(xdut.env3)": env3}, 4.0e9)
    assert figures["first_vs_tenth_pct"] == pytest.approx(2.0, abs=0.3)
    assert figures["tenth_error_pct"] == pytest.approx(0.0, abs=0.3)


# COMMAND LINE

def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ook"]) == 1
    assert "error" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert post.main(["post", "nobench"]) == 2


@pytest.mark.parametrize("centres", [(3.9e9, 4.05e9), (4.05e9, 3.9e9)])
def test_pulse_folder_picks_the_nearer_code(tmp_path, centres):
    for code, centre in zip((12, 13), centres):
        waves, _ = triangle_pulse(centre)
        write_wrdata(tmp_path / f"pulse_code{code}", {name: value[::4] for name, value in waves.items()})
    figures = post.pulse(tmp_path, "4.0")
    assert figures["code"] == (13 if centres[1] == 4.05e9 else 12)
    assert figures["centre_error_pct"] == pytest.approx(1.25, abs=0.3)
    assert "untrimmed_error_pct" not in figures


def test_untrimmed_pulse_is_reported(tmp_path, capsys):
    waves, _ = triangle_pulse(4.0e9)
    write_wrdata(tmp_path / "pulse_code12", {name: value[::4] for name, value in waves.items()})
    mid, _ = triangle_pulse(3.8e9)
    write_wrdata(tmp_path / "pulse_mid", {name: value[::4] for name, value in mid.items()})
    assert post.pulse(tmp_path, "4.0")["untrimmed_error_pct"] == pytest.approx(-5.0, abs=0.3)


def test_unmeasurable_untrimmed_pulse_is_a_note(tmp_path, capsys):
    waves, _ = triangle_pulse(4.0e9)
    write_wrdata(tmp_path / "pulse_code12", {name: value[::4] for name, value in waves.items()})
    flat = {name: np.zeros_like(value[::4]) for name, value in waves.items()}
    flat["time"] = waves["time"][::4]
    write_wrdata(tmp_path / "pulse_mid", flat)
    figures = post.pulse(tmp_path, "4.0")
    assert "untrimmed_error_pct" not in figures
    assert "not measured" in capsys.readouterr().out
