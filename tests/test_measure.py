import math
from pathlib import Path

import numpy as np
import pytest

from measure import (
    MeasureError,
    box_tc_ppm,
    core_at_release_pct,
    crossover_hz,
    dc_gain_db,
    decode_code,
    excursion_after,
    logic_edges,
    mean_window,
    offset_mv,
    peak_to_peak,
    phase_margin_deg,
    psrr_db,
    read_csv_columns,
    read_figures,
    read_wrdata,
    ready_false_us,
    ready_time_us,
    reset_release,
    rms_noise_uv,
    supply_crossing,
    window_peak,
)

CASES = Path(__file__).resolve().parent / "cases" / "measure"
DRAWS = Path(__file__).resolve().parent / "cases" / "datasheet"
DRAW_COLUMNS = ["offset_before_mv", "offset_after_mv", "vref_v", "tc_ppm"]
STARTUP_NAMES = ["v(vdd)", "v(ready)", "v(vref)"]


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# wrdata reader

def test_read_wrdata_columns():
    data = read_wrdata(CASES / "startup.txt", STARTUP_NAMES)
    assert sorted(data) == sorted(["scale"] + STARTUP_NAMES)
    assert data["scale"] == pytest.approx([0, 1e-6, 2e-6, 3e-6, 4e-6])
    assert data["v(vdd)"] == pytest.approx([0, 0.9, 1.8, 1.8, 1.8])
    assert data["v(ready)"] == pytest.approx([0, 0, 0, 1.8, 1.8])
    assert data["v(vref)"] == pytest.approx([0, 0.4, 0.75, 0.8, 0.8])


def test_read_wrdata_feeds_supply_crossing():
    data = read_wrdata(CASES / "startup.txt", STARTUP_NAMES)
    assert supply_crossing(data["scale"], data["v(vdd)"], 1.62) == pytest.approx(1.8e-6)


@pytest.mark.parametrize(
    "name",
    ["garbled.txt", "truncated.txt", "scale_mismatch.txt", "nan.txt", "empty.txt",
     "segments.txt", "missing.txt"],
)
def test_read_wrdata_rejects_bad_file(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, STARTUP_NAMES)


@pytest.mark.parametrize(
    "names",
    [["v(vdd)", "v(vref)"], STARTUP_NAMES + ["v(extra)"], [],
     ["v(vdd)", "v(vdd)", "v(vref)"], ["scale", "v(ready)", "v(vref)"]],
)
def test_read_wrdata_rejects_wrong_names(names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "startup.txt", names)


# printed figures

def test_read_figures_known_answer():
    figures = read_figures(CASES / "figures.txt")
    assert figures == {"t_ready_us": 56.5, "vref_v": 0.8017, "code": 16, "code_27c": 17, "tc_ppm": 20.6}


@pytest.mark.parametrize(
    "name", ["figures_garbled.txt", "figures_repeated.txt", "empty.txt", "startup.txt", "missing.txt"]
)
def test_read_figures_rejects_bad_file(name):
    with pytest.raises(MeasureError):
        read_figures(CASES / name)


# csv columns

def test_read_csv_columns_known_answer():
    draws = read_csv_columns(DRAWS / "draws.csv", DRAW_COLUMNS)
    assert sorted(draws) == sorted(DRAW_COLUMNS)
    assert draws["offset_before_mv"].size == 12
    assert draws["offset_before_mv"][:3] == pytest.approx([-3.2, 1.4, 0.6])
    assert draws["offset_after_mv"][-1] == pytest.approx(0.07)
    assert draws["vref_v"].sum() == pytest.approx(9.6047, abs=1e-9)
    assert draws["tc_ppm"].max() == pytest.approx(30.4)


def test_read_csv_columns_by_name_in_any_order():
    draws = read_csv_columns(DRAWS / "draws.csv", ["tc_ppm", "offset_before_mv"])
    assert sorted(draws) == ["offset_before_mv", "tc_ppm"]
    assert draws["tc_ppm"][0] == pytest.approx(21.5)
    assert draws["offset_before_mv"][0] == pytest.approx(-3.2)


@pytest.mark.parametrize(
    "name",
    ["draws_garbled.csv", "draws_short_row.csv", "draws_missing_column.csv", "draws_header_only.csv",
     "draws_nan.csv", "missing.csv"],
)
def test_read_csv_columns_rejects_bad_file(name):
    with pytest.raises(MeasureError):
        read_csv_columns(DRAWS / name, DRAW_COLUMNS)


@pytest.mark.parametrize("names", [[], ["vref_v", "vref_v"], ["offset_mv"]])
def test_read_csv_columns_rejects_wrong_names(names):
    with pytest.raises(MeasureError):
        read_csv_columns(DRAWS / "draws.csv", names)


# box temperature coefficient

def test_box_tc_parabola():
    temps = [-40, 0, 27, 85, 125]
    volts = [0.8 - 1e-6 * (temp - 27) ** 2 for temp in temps]
    expected = 0.009604 / (0.7963628 * 165) * 1e6
    assert box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temps, volts) == pytest.approx(73.0899, abs=1e-3)


@pytest.mark.parametrize("slope", [20e-6, -20e-6])
def test_box_tc_maximum_at_either_end(slope):
    temps = np.array([-40.0, 40.0, 120.0])
    volts = 0.8 + slope * (temps - 40.0)
    assert box_tc_ppm(temps, volts) == pytest.approx(25.0, rel=1e-9)
    assert box_tc_ppm(temps[::-1], volts[::-1]) == pytest.approx(25.0, rel=1e-9)
    assert box_tc_ppm(temps[[2, 0, 1]], volts[[2, 0, 1]]) == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize(
    "temps, volts",
    [
        ([-40, 125], [0.80, 0.79]),
        ([20, 25, 29], [0.80, 0.79, 0.80]),
        ([-40, 27, 125], [0.80, float("nan"), 0.79]),
        ([-40, 27, 125], [0.80, 0.79]),
        ([-40, 27, 125], ["0.8", "x", "0.79"]),
        ([-40, 27, 125], [-0.8, -0.79, -0.8]),
    ],
)
def test_box_tc_rejects_bad_input(temps, volts):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, volts)


# supply crossing

def test_supply_crossing_ramp():
    t = np.arange(11) * 1e-6
    vdd = 1.8 * t / 10e-6
    assert supply_crossing(t, vdd, 1.62) == pytest.approx(9e-6, rel=1e-12)
    assert supply_crossing(t, vdd, 1.0) == pytest.approx(1.0 / 0.18 * 1e-6, rel=1e-12)


def test_supply_crossing_takes_first_rise():
    t = np.arange(6) * 1e-6
    vdd = [0.0, 1.8, 1.8, 1.0, 1.8, 1.8]
    assert supply_crossing(t, vdd, 1.62) == pytest.approx(0.9e-6, rel=1e-12)


def test_supply_crossing_ignores_falling_edge():
    t = np.arange(5) * 1e-6
    vdd = [1.8, 1.8, 1.0, 1.0, 1.8]
    assert supply_crossing(t, vdd, 1.62) == pytest.approx(3.775e-6, rel=1e-12)


@pytest.mark.parametrize(
    "t, vdd",
    [
        ([0, 1, 2, 3], [0.0, 0.5, 1.0, 1.5]),
        ([0, 1, 2, 3], [1.8, 1.8, 1.8, 1.8]),
        ([0, 2, 1, 3], [0.0, 0.9, 1.8, 1.8]),
        ([0, 1, 1, 3], [0.0, 0.9, 1.8, 1.8]),
        ([0, 1, 2, 3], [0.0, 0.9, 1.8]),
        ([0, 1, 2, 3], [0.0, float("nan"), 1.8, 1.8]),
    ],
)
def test_supply_crossing_rejects_bad_input(t, vdd):
    with pytest.raises(MeasureError):
        supply_crossing(t, vdd, 1.62)


# ready time

def startup_record(ready_edges, tau=2e-6, overshoot=False, vref_start=9e-6):
    t = np.arange(10001) * 10e-9
    vdd = np.minimum(1.8 * t / 10e-6, 1.8)
    ready = np.zeros_like(t)
    for rise, fall in ready_edges:
        ready += np.clip((t - rise) / 0.2e-6, 0, 1) * 1.8
        ready -= np.clip((t - fall) / 0.2e-6, 0, 1) * 1.8
    decay = np.exp(-np.clip(t - vref_start, 0, None) / tau)
    vref = 0.8 * (1 + 0.5 * decay) if overshoot else 0.8 * (1 - decay)
    return t, vdd, ready, vref


NEVER = 1.0


def test_ready_time_set_by_ready():
    t, vdd, ready, vref = startup_record([(30e-6, NEVER)])
    assert ready_time_us(t, vdd, ready, vref) == pytest.approx(21.1, abs=1e-3)


def test_ready_time_set_by_vref_rising():
    t, vdd, ready, vref = startup_record([(12e-6, NEVER)])
    expected = 2.0 * math.log(200)
    assert ready_time_us(t, vdd, ready, vref) == pytest.approx(expected, abs=1e-3)


def test_ready_time_set_by_vref_overshoot():
    t, vdd, ready, vref = startup_record([(12e-6, NEVER)], overshoot=True)
    expected = 2.0 * math.log(100)
    assert ready_time_us(t, vdd, ready, vref) == pytest.approx(expected, abs=1e-3)


def test_ready_time_tolerance_argument():
    t, vdd, ready, vref = startup_record([(12e-6, NEVER)])
    expected = 2.0 * math.log(50)
    assert ready_time_us(t, vdd, ready, vref, tolerance=0.02) == pytest.approx(
        expected, abs=1e-3
    )


def test_ready_time_uses_last_ready_rise():
    t, vdd, ready, vref = startup_record([(12e-6, 20e-6), (30e-6, NEVER)])
    assert ready_time_us(t, vdd, ready, vref) == pytest.approx(21.1, abs=1e-3)


def test_ready_threshold_follows_supply():
    t = np.arange(10001) * 20e-9
    vdd = 1.8 * np.minimum(t / 100e-6, 1.0)
    ready = vdd * np.clip((t - 50e-6) / 2e-6, 0, 1)
    vref = np.full_like(t, 0.8)
    assert ready_time_us(t, vdd, ready, vref, supply_level=0.9) == pytest.approx(
        1.0, abs=1e-3
    )


def test_ready_time_rejects_ready_never_rising():
    t, vdd, ready, vref = startup_record([])
    with pytest.raises(MeasureError, match="never rises"):
        ready_time_us(t, vdd, ready, vref)


def test_ready_time_rejects_ready_high_from_start():
    t, vdd, _, vref = startup_record([])
    with pytest.raises(MeasureError, match="never rises"):
        ready_time_us(t, vdd, vdd.copy(), vref)


def test_ready_time_rejects_ready_low_at_end():
    t, vdd, ready, vref = startup_record([(30e-6, 60e-6)])
    with pytest.raises(MeasureError, match="low at the end"):
        ready_time_us(t, vdd, ready, vref)


def test_ready_time_rejects_unsettled_vref():
    t, vdd, ready, vref = startup_record([(12e-6, NEVER)], tau=50e-6)
    with pytest.raises(MeasureError, match="settle"):
        ready_time_us(t, vdd, ready, vref)


def test_ready_time_rejects_low_supply():
    t, vdd, ready, vref = startup_record([(12e-6, NEVER)])
    with pytest.raises(MeasureError, match="never rises through"):
        ready_time_us(t, vdd * 0.8, ready, vref)


def test_ready_time_rejects_short_record():
    t, vdd, ready, vref = startup_record([(12e-6, NEVER)])
    with pytest.raises(MeasureError, match="too short"):
        ready_time_us(t, vdd, ready, vref, final_window=95e-6)


def test_ready_time_rejects_garbled_input():
    t, vdd, ready, vref = startup_record([(12e-6, NEVER)])
    with pytest.raises(MeasureError):
        ready_time_us(t, vdd, ready, vref[:-1])
    vref[5000] = np.nan
    with pytest.raises(MeasureError):
        ready_time_us(t, vdd, ready, vref)
    with pytest.raises(MeasureError):
        ready_time_us(t[::-1], vdd, ready, vref)


# peak to peak

def ripple_record(first, second):
    t = np.linspace(0, 10e-6, 1001)
    v = np.full_like(t, 0.8)
    v[50] += 50e-3
    v[400] += first
    v[700] += second
    return t, v


@pytest.mark.parametrize("first, second", [(3e-3, -1e-3), (-1e-3, 3e-3)])
def test_peak_to_peak_both_orders(first, second):
    t, v = ripple_record(first, second)
    assert peak_to_peak(t, v, 1e-6) == pytest.approx(4e-3, rel=1e-9)
    assert peak_to_peak(t, v, 1e-6, 6e-6) == pytest.approx(abs(first), rel=1e-9)


def test_peak_to_peak_rejects_bad_input():
    t, v = ripple_record(3e-3, -1e-3)
    with pytest.raises(MeasureError):
        peak_to_peak(t, v, 1e-6, 1.05e-6)
    with pytest.raises(MeasureError):
        peak_to_peak(t, v, 6e-6, 1e-6)
    with pytest.raises(MeasureError):
        peak_to_peak(t, v[:-1], 1e-6)
    v[500] = np.nan
    with pytest.raises(MeasureError):
        peak_to_peak(t, v, 1e-6)


# loop gain

FREQ = np.logspace(0, 9, 9 * 50 + 1)


def loop_gain(freq, gain, *poles):
    response = np.full(freq.shape, complex(gain))
    for pole in poles:
        response /= 1 + 1j * freq / pole
    return response.real, response.imag


def two_pole_margin(gain, pole1, pole2):
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


def test_phase_margin_one_pole():
    re, im = loop_gain(FREQ, 1000, 1e3)
    expected = 180 - math.degrees(math.atan(math.sqrt(1000**2 - 1)))
    assert phase_margin_deg(FREQ, re, im) == pytest.approx(expected, abs=0.05)


def test_phase_margin_two_pole():
    re, im = loop_gain(FREQ, 1e4, 100, 1e6)
    expected = two_pole_margin(1e4, 100, 1e6)
    assert expected == pytest.approx(51.83, abs=0.01)
    assert phase_margin_deg(FREQ, re, im) == pytest.approx(expected, abs=0.1)


def test_phase_margin_unwraps_past_180():
    re, im = loop_gain(FREQ, 1000, 1e3, 1e3, 1e3)
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(1000 ** (2 / 3) - 1)))
    assert phase_margin_deg(FREQ, re, im) == pytest.approx(expected, abs=0.2)
    assert expected < 0


@pytest.mark.parametrize(
    "freq, response",
    [
        (FREQ, loop_gain(FREQ, 0.5, 1e3)),
        (FREQ[:200], loop_gain(FREQ[:200], 1000, 1e3)),
        (FREQ, loop_gain(FREQ, -1000, 1e3)),
        (np.array([1.0, 10, 100, 1000]), ([10.0, 0.5, 2.0, 0.5], [0.0, 0, 0, 0])),
        (FREQ[::-1], loop_gain(FREQ[::-1], 1000, 1e3)),
        (np.concatenate(([0.0], FREQ[1:])), loop_gain(FREQ, 1000, 1e3)),
        (FREQ, (loop_gain(FREQ, 1000, 1e3)[0], loop_gain(FREQ, 1000, 1e3)[1][:-1])),
        (FREQ, (loop_gain(FREQ, 1000, 1e3)[0], np.full(FREQ.size, np.nan))),
    ],
    ids=["low-gain", "no-crossing", "positive-feedback", "two-crossings",
         "descending", "zero-frequency", "short-im", "nan"],
)
def test_phase_margin_rejects_bad_loop(freq, response):
    with pytest.raises(MeasureError):
        phase_margin_deg(freq, *response)


def test_crossover_one_pole():
    re, im = loop_gain(FREQ, 1000, 1e3)
    assert crossover_hz(FREQ, re, im) == pytest.approx(1e3 * math.sqrt(1000**2 - 1), rel=1e-3)


def test_crossover_two_pole():
    re, im = loop_gain(FREQ, 1e4, 100, 1e6)
    a, b, c = 1 / (100 * 1e6) ** 2, 1 / 100**2 + 1 / 1e6**2, 1 - 1e4**2
    expected = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert expected == pytest.approx(7.86e5, rel=1e-3)
    assert crossover_hz(FREQ, re, im) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize(
    "freq, response",
    [
        (FREQ, loop_gain(FREQ, 0.5, 1e3)),
        (FREQ[:200], loop_gain(FREQ[:200], 1000, 1e3)),
        (FREQ, loop_gain(FREQ, -1000, 1e3)),
        (np.array([1.0, 10, 100, 1000]), ([10.0, 0.5, 2.0, 0.5], [0.0, 0, 0, 0])),
        (FREQ[::-1], loop_gain(FREQ[::-1], 1000, 1e3)),
        (np.array([1.0, 10, 100]), ([10.0, np.nan, 0.1], [0.0, 0, 0])),
    ],
)
def test_crossover_rejects_bad_loop(freq, response):
    with pytest.raises(MeasureError):
        crossover_hz(freq, *response)


def test_dc_gain():
    re, im = loop_gain(FREQ, 1000, 1e3, 1e6)
    assert dc_gain_db(FREQ, re, im) == pytest.approx(60.0, abs=1e-4)
    re, im = loop_gain(FREQ, 0.01, 1e3)
    assert dc_gain_db(FREQ, re, im) == pytest.approx(-40.0, abs=1e-4)
    re, im = loop_gain(FREQ[100:], 1000, 1e3)
    assert FREQ[100] == pytest.approx(100.0)
    assert dc_gain_db(FREQ[100:], re, im) == pytest.approx(
        60 - 10 * math.log10(1.01), abs=1e-6
    )


def test_dc_gain_rejects_bad_input():
    re, im = loop_gain(FREQ, 1000, 1e3)
    with pytest.raises(MeasureError):
        dc_gain_db(FREQ[::-1], re, im)
    with pytest.raises(MeasureError):
        dc_gain_db(FREQ, np.zeros_like(re), np.zeros_like(im))
    with pytest.raises(MeasureError):
        dc_gain_db(FREQ, re[:-1], im)
    re[0] = np.nan
    with pytest.raises(MeasureError):
        dc_gain_db(FREQ, re, im)


# window averages

def test_mean_window_ramp_between_samples():
    t = np.arange(11.0)
    assert mean_window(t, 3 * t, 2.5, 6.5) == pytest.approx(13.5, rel=1e-12)


def test_mean_window_is_time_weighted():
    t = np.array([0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 10.0])
    v = np.zeros_like(t)
    v[-1] = 1.0
    assert mean_window(t, v, 0.0, 10.0) == pytest.approx(0.45, rel=1e-12)


@pytest.mark.parametrize(
    "t_start, t_stop", [(2.2, 2.8), (2.5, 3.5), (6.0, 2.0), (-1.0, 5.0), (5.0, 12.0)]
)
def test_mean_window_rejects_bad_window(t_start, t_stop):
    t = np.arange(11.0)
    with pytest.raises(MeasureError):
        mean_window(t, 3 * t, t_start, t_stop)


def test_mean_window_rejects_garbled_input():
    t = np.arange(11.0)
    v = 3 * t
    with pytest.raises(MeasureError):
        mean_window(t, v[:-1], 2.0, 6.0)
    v[4] = np.inf
    with pytest.raises(MeasureError):
        mean_window(t, v, 2.0, 6.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_offset_both_signs(sign):
    t = np.linspace(0, 1e-6, 101)
    vinm = np.full_like(t, 0.6)
    vinp = vinm + sign * 2e-3 * t / 1e-6
    assert offset_mv(t, vinp, vinm, 0.5e-6, 1e-6) == pytest.approx(1.5, rel=1e-9)
    assert offset_mv(t, vinm, vinp, 0.5e-6, 1e-6) == pytest.approx(1.5, rel=1e-9)


def test_offset_rejects_bad_input():
    t = np.linspace(0, 1e-6, 101)
    vinm = np.full_like(t, 0.6)
    with pytest.raises(MeasureError):
        offset_mv(t, vinm[:-1], vinm[:-1], 0.5e-6, 1e-6)
    with pytest.raises(MeasureError):
        offset_mv(t, vinm, vinm, 0.5e-6, 0.505e-6)
    vinp = vinm.copy()
    vinp[60] = np.nan
    with pytest.raises(MeasureError):
        offset_mv(t, vinp, vinm, 0.5e-6, 1e-6)


# trim code

def test_decode_code_msb_first():
    assert decode_code([1.8, 0.0, 1.8, 1.8], 1.8) == 0b1011
    assert decode_code([1.8, 1.8, 0.0, 1.8], 1.8) == 0b1101
    assert decode_code([0.5, 1.3, 0.0], 1.8) == 0b010
    assert decode_code([0.0], 1.8) == 0


@pytest.mark.parametrize(
    "levels, vdd",
    [
        ([1.8, 0.9, 0.0], 1.8),
        ([0.55], 1.8),
        ([1.25], 1.8),
        ([0.3], 1.0),
        ([0.7], 1.0),
        ([3.6], 1.8),
        ([], 1.8),
        ([1.8, float("nan")], 1.8),
        ([1.8], 0.0),
        ([1.8], float("nan")),
    ],
)
def test_decode_code_rejects_unknown_bits(levels, vdd):
    with pytest.raises(MeasureError):
        decode_code(levels, vdd)


# noise

NOISE_FREQ = np.logspace(1, 6, 5 * 100 + 1)


def test_rms_noise_white_decade():
    density = np.full_like(NOISE_FREQ, 100e-9)
    assert rms_noise_uv(NOISE_FREQ, density, 1e3, 1e4) == pytest.approx(
        0.1 * math.sqrt(9000), rel=1e-9
    )
    assert rms_noise_uv(NOISE_FREQ, density, 1.5e3, 7e3) == pytest.approx(
        0.1 * math.sqrt(5500), rel=1e-9
    )


def test_rms_noise_flicker_decade():
    density = 1e-6 / np.sqrt(NOISE_FREQ)
    expected = math.sqrt(math.log(10))
    assert rms_noise_uv(NOISE_FREQ, density, 1e3, 1e4) == pytest.approx(expected, rel=1e-3)
    assert rms_noise_uv(NOISE_FREQ, density, 1.5e3, 15e3) == pytest.approx(expected, rel=1e-3)


def test_rms_noise_band_edges_log_log():
    freq = np.logspace(1, 6, 6)
    density = 1e-6 / np.sqrt(freq)
    assert rms_noise_uv(freq, density, 2e3, 5e3) == pytest.approx(math.sqrt(1.05), rel=1e-9)


@pytest.mark.parametrize(
    "f_low, f_high, density",
    [
        (1.0, 1e3, 100e-9),
        (1e5, 2e6, 100e-9),
        (1e4, 1e3, 100e-9),
        (1e3, 1e4, -100e-9),
        (1e3, 1e4, np.nan),
    ],
)
def test_rms_noise_rejects_bad_input(f_low, f_high, density):
    with pytest.raises(MeasureError):
        rms_noise_uv(NOISE_FREQ, np.full_like(NOISE_FREQ, density), f_low, f_high)


def test_rms_noise_rejects_garbled_axis():
    density = np.full_like(NOISE_FREQ, 100e-9)
    with pytest.raises(MeasureError):
        rms_noise_uv(NOISE_FREQ[::-1], density, 1e3, 1e4)
    with pytest.raises(MeasureError):
        rms_noise_uv(NOISE_FREQ, density[:-1], 1e3, 1e4)


# supply rejection

@pytest.mark.parametrize(
    "gain, expected",
    [(1e-3, 60.0), (-1e-3, 60.0), (0.6e-3 + 0.8e-3j, 60.0), (10.0, -20.0), (np.float64(0.1), 20.0)],
)
def test_psrr(gain, expected):
    assert psrr_db(gain) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("gain", [0.0, float("nan"), complex(1, float("inf")), "x", [1e-3, 1e-3]])
def test_psrr_rejects_bad_gain(gain):
    with pytest.raises(MeasureError):
        psrr_db(gain)


# logic edges

def test_logic_edges_against_a_ramped_supply():
    t = np.linspace(0, 10e-6, 1001)
    vdd = np.minimum(1.8 * t / 5e-6, 1.8)
    signal = np.where((t > 6e-6) & (t < 8e-6), 1.8, 0.0)
    rises, falls = logic_edges(t, signal, vdd)
    assert rises == pytest.approx([6.005e-6], abs=1e-12)
    assert falls == pytest.approx([7.995e-6], abs=1e-12)

    # a level that follows half of the supply is neither high nor low
    rises, falls = logic_edges(t, 0.4 * vdd, vdd)
    assert rises.size == 0 and falls.size == 0


def test_logic_edges_rejects_bad_input():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        logic_edges(t, np.zeros(10), np.ones(11))
    with pytest.raises(MeasureError):
        logic_edges(t[::-1], np.zeros(11), np.ones(11))
    with pytest.raises(MeasureError):
        logic_edges(t, np.full(11, np.nan), np.ones(11))


# reset release

RESET_NAMES = ["v(vdd)", "v(rst_n)", "v(reference)"]


def reset_record(up_edges, supply=None):
    t = np.arange(12001) * 0.1e-6
    vdd = np.minimum(1.8 * t / 1e-3, 1.8) if supply is None else supply(t)
    dead = vdd < 0.3
    reference = np.where(dead, 0.55 * vdd, 0.0)
    rst_n = np.where(dead, 0.55 * vdd, 0.0)
    for rise, fall in up_edges:
        rst_n = np.where((t >= rise) & (t < fall), vdd, rst_n)
    return t, vdd, rst_n, reference


def test_reset_release_from_case_file():
    data = read_wrdata(CASES / "reset.txt", RESET_NAMES)
    release, pulses, floor = reset_release(data["scale"], data["v(vdd)"], data["v(rst_n)"],
                                           data["v(reference)"])
    assert release == pytest.approx(1.5 + 0.1 * 0.75 / 1.55, abs=1e-6)
    assert pulses == 0
    assert floor == pytest.approx(0.4)


def test_reset_release_garbled_case_file():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "reset_garbled.txt", RESET_NAMES)


def test_reset_release_counts_pulses_below_the_limit():
    # pulses at 0.6 to 0.8 V and 1.2 to 1.25 V, a glitch at 1.52 V, release at 1.55 V
    edges = [(0.6 / 1.8e3, 0.8 / 1.8e3), (1.2 / 1.8e3, 1.25 / 1.8e3), (1.52 / 1.8e3, 1.53 / 1.8e3),
             (1.55 / 1.8e3, 1.0)]
    t, vdd, rst_n, reference = reset_record(edges)
    release, pulses, floor = reset_release(t, vdd, rst_n, reference)
    assert release == pytest.approx(1.55, abs=1e-3)
    assert pulses == 2
    assert floor == pytest.approx(0.3, abs=1e-3)
    assert reset_release(t, vdd, rst_n, reference, below=1.0)[1] == 1


def test_reset_release_counts_a_level_high_at_the_floor():
    t, vdd, rst_n, reference = reset_record([(0.0, 0.5 / 1.8e3), (1.51 / 1.8e3, 1.0)])
    release, pulses, _ = reset_release(t, vdd, rst_n, reference)
    assert release == pytest.approx(1.51, abs=1e-3)
    assert pulses == 1


def test_reset_release_needs_a_full_level():
    # a level that stays at 0.6 of the supply is no pulse, one at the supply is
    t, vdd, rst_n, reference = reset_record([(1.51 / 1.8e3, 1.0)])
    partial = np.where((vdd > 0.6) & (vdd < 0.8), 0.6 * vdd, rst_n)
    assert reset_release(t, vdd, partial, reference)[1] == 0
    whole = np.where((vdd > 0.6) & (vdd < 0.8), vdd, rst_n)
    assert reset_release(t, vdd, whole, reference)[1] == 1


@pytest.mark.parametrize("first, second", [(1.53, 1.52), (1.52, 1.53)])
def test_reset_release_takes_the_last_rise_in_time(first, second):
    # the supply ramps to 1.8 V, dips to 1.2 V at 1.05 ms and comes back in 100 us
    def supply(t):
        return np.interp(t, [0, 1e-3, 1.05e-3, 1.06e-3, 1.07e-3, 1.17e-3], [0, 1.8, 1.8, 1.2, 1.2, 1.8])

    back = 1.07e-3 + (second - 1.2) / 0.6 * 0.1e-3
    t, vdd, rst_n, reference = reset_record([(first / 1.8e3, 1.055e-3), (back, 1.0)], supply)
    release, pulses, _ = reset_release(t, vdd, rst_n, reference)
    assert release == pytest.approx(second, abs=1e-3)
    assert pulses == 0


def test_reset_release_rejects_bad_records():
    t, vdd, rst_n, reference = reset_record([(1.55 / 1.8e3, 1.1e-3)])
    with pytest.raises(MeasureError, match="not high at the end"):
        reset_release(t, vdd, rst_n, reference)
    t, vdd, rst_n, reference = reset_record([(1.55 / 1.8e3, 1.0)])
    with pytest.raises(MeasureError, match="never reaches"):
        reset_release(t, 0.8 * vdd, rst_n, reference)
    with pytest.raises(MeasureError, match="reference"):
        reset_release(t, vdd, rst_n, vdd)
    with pytest.raises(MeasureError):
        reset_release(t, vdd, rst_n[:-1], reference)
    with pytest.raises(MeasureError):
        reset_release(t[::-1], vdd, rst_n, reference)
    rst_n[100] = np.nan
    with pytest.raises(MeasureError):
        reset_release(t, vdd, rst_n, reference)


# window peak

@pytest.mark.parametrize("first, second", [(0.9, 0.85), (0.85, 0.9)])
def test_window_peak_both_orders(first, second):
    t = np.linspace(0, 10e-6, 101)
    v = np.full_like(t, 0.8)
    v[30] = first
    v[60] = second
    time, peak = window_peak(t, v, 1e-6, 9e-6)
    assert peak == pytest.approx(max(first, second))
    assert time == pytest.approx(3e-6 if first > second else 6e-6)
    assert window_peak(t, v, 4e-6, 9e-6)[1] == pytest.approx(second)


def test_window_peak_rejects_bad_window():
    t = np.linspace(0, 10e-6, 101)
    v = np.full_like(t, 0.8)
    with pytest.raises(MeasureError):
        window_peak(t, v, 5e-6, 2e-6)
    with pytest.raises(MeasureError):
        window_peak(t, v, 5e-6, 12e-6)
    with pytest.raises(MeasureError):
        window_peak(t, v[:-1], 1e-6, 9e-6)


# excursion after an edge

def test_excursion_after_known_answer():
    t = np.linspace(0, 10e-6, 1001)
    v = np.full_like(t, 0.8)
    v[(t > 5e-6) & (t < 5.5e-6)] += 0.0031
    assert excursion_after(t, v, 5e-6, 50e-9, 2e-6) == pytest.approx(0.0031)
    # a bump before the edge is not counted
    assert excursion_after(t, v, 6e-6, 50e-9, 2e-6) == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(0.004, -0.007), (-0.007, 0.004)])
def test_excursion_after_either_sign_in_both_orders(first, second):
    t = np.linspace(0, 10e-6, 1001)
    v = np.full_like(t, 0.8)
    v[(t > 5.2e-6) & (t < 5.4e-6)] += first
    v[(t > 5.6e-6) & (t < 5.8e-6)] += second
    assert excursion_after(t, v, 5e-6, 50e-9, 2e-6) == pytest.approx(0.007)


def test_excursion_after_leaves_out_the_move_itself():
    # a settled move of 50 mV is no excursion, an overshoot of 10 mV past it is
    t = np.linspace(0, 10e-6, 1001)
    move = np.clip((t - 5e-6) / 1e-6, 0, 1) * 0.05
    assert excursion_after(t, 0.8 + move, 5e-6, 50e-9, 3e-6) == pytest.approx(0.0)
    assert excursion_after(t, 0.8 - move, 5e-6, 50e-9, 3e-6) == pytest.approx(0.0)
    bump = np.where((t > 6.2e-6) & (t < 6.4e-6), 0.01, 0.0)
    assert excursion_after(t, 0.8 + move + bump, 5e-6, 50e-9, 3e-6) == pytest.approx(0.01)
    assert excursion_after(t, 0.8 - move - bump, 5e-6, 50e-9, 3e-6) == pytest.approx(0.01)


def test_excursion_after_rejects_bad_input():
    t = np.linspace(0, 10e-6, 1001)
    v = np.full_like(t, 0.8)
    with pytest.raises(MeasureError):
        excursion_after(t, v, 9e-6, 50e-9, 2e-6)
    with pytest.raises(MeasureError):
        excursion_after(t, v, 20e-9, 50e-9, 2e-6)
    with pytest.raises(MeasureError):
        excursion_after(t, v, 5e-6, -50e-9, 2e-6)
    with pytest.raises(MeasureError):
        excursion_after(t, v[:-1], 5e-6, 50e-9, 2e-6)
    v[500] = np.nan
    with pytest.raises(MeasureError):
        excursion_after(t, v, 5e-6, 50e-9, 2e-6)


# core at the release of reset

def core_record(core_start, release, supply_ramp=1e-6):
    t = np.arange(4001) * 10e-9
    vdd = np.minimum(1.8 * t / supply_ramp, 1.8)
    dead = vdd < 0.3
    reference = np.where(dead, 0.55 * vdd, 0.0)
    rst_n = np.where(dead, 0.55 * vdd, np.where(t >= release, vdd, 0.0))
    va = np.where(t >= core_start, 0.7, 0.0)
    return t, vdd, rst_n, reference, va


def test_core_at_release_known_answer():
    t, vdd, rst_n, reference, va = core_record(core_start=2e-6, release=3e-6)
    assert core_at_release_pct(t, vdd, rst_n, reference, va) == pytest.approx(100.0)
    va = np.where(t >= 5e-6, 0.7, np.where(t >= 2e-6, 0.35, 0.0))
    assert core_at_release_pct(t, vdd, rst_n, reference, va) == pytest.approx(50.0)


@pytest.mark.parametrize("core_start, release", [(3e-6, 2e-6), (2e-6, 3e-6)])
def test_core_at_release_either_order(core_start, release):
    t, vdd, rst_n, reference, va = core_record(core_start, release)
    share = core_at_release_pct(t, vdd, rst_n, reference, va)
    assert share == pytest.approx(0.0 if release < core_start else 100.0)


def test_core_at_release_ignores_levels_below_the_logic_floor():
    # RST_N follows the dead gate to half the supply below 0.3 V, which is no release
    t, vdd, rst_n, reference, va = core_record(core_start=2e-6, release=3e-6)
    rst_n = np.where(vdd < 0.3, vdd, rst_n)
    assert core_at_release_pct(t, vdd, rst_n, reference, va) == pytest.approx(100.0)


def test_core_at_release_rejects_bad_input():
    t, vdd, rst_n, reference, va = core_record(core_start=2e-6, release=3e-6)
    with pytest.raises(MeasureError):
        core_at_release_pct(t, vdd, np.zeros_like(t), reference, va)
    with pytest.raises(MeasureError):
        core_at_release_pct(t, vdd, rst_n, reference, np.zeros_like(t))
    with pytest.raises(MeasureError):
        core_at_release_pct(t, vdd, rst_n, reference, va[:-1])
    va[100] = np.nan
    with pytest.raises(MeasureError):
        core_at_release_pct(t, vdd, rst_n, reference, va)


# READY high while Vref is out of its band

def ready_record(ready_falls, vref_steps, supply=1.8):
    """READY high until it falls, and Vref at 0.8 V but for (start, stop, volts) stretches."""
    t = np.linspace(0, 10e-6, 2001)
    ready = np.where(t < ready_falls, supply, 0.0)
    vref = np.full_like(t, 0.8)
    for start, stop, volts in vref_steps:
        vref = np.where((t >= start) & (t < stop), volts, vref)
    return t, ready, np.full_like(t, supply), vref


def test_ready_false_known_answer():
    # Vref drops 10 mV at 5.3 us, READY falls at 5.7 us
    t, ready, supply, vref = ready_record(5.7e-6, [(5.3e-6, 10e-6, 0.79)])
    assert ready_false_us(t, ready, supply, vref, 0.8) == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("volts", [0.79, 0.81])
def test_ready_false_counts_either_side(volts):
    t, ready, supply, vref = ready_record(8e-6, [(2e-6, 3e-6, volts)])
    assert ready_false_us(t, ready, supply, vref, 0.8) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)])
def test_ready_false_takes_the_longest_stretch_in_both_orders(first, second):
    t, ready, supply, vref = ready_record(9e-6, [(1e-6, 1e-6 + first, 0.79), (5e-6, 5e-6 + second, 0.81)])
    assert ready_false_us(t, ready, supply, vref, 0.8) == pytest.approx(0.6, abs=0.01)


def test_ready_false_tolerance():
    # 3 mV is inside 0.5 percent of 0.8 V, outside 0.3 percent
    t, ready, supply, vref = ready_record(8e-6, [(2e-6, 3e-6, 0.803)])
    assert ready_false_us(t, ready, supply, vref, 0.8) == 0.0
    assert ready_false_us(t, ready, supply, vref, 0.8, tolerance=0.003) == pytest.approx(1.0, abs=0.01)


def test_ready_false_ready_threshold_follows_its_supply():
    # READY at 0.6 V is low against a 1.8 V supply and high against a 1 V one
    t, _, _, vref = ready_record(8e-6, [(2e-6, 3e-6, 0.79)])
    ready = np.full_like(t, 0.6)
    assert ready_false_us(t, ready, np.full_like(t, 1.8), vref, 0.8) == 0.0
    assert ready_false_us(t, ready, np.full_like(t, 1.0), vref, 0.8) == pytest.approx(1.0, abs=0.01)


def test_ready_false_from_the_start_time():
    t, ready, supply, vref = ready_record(9e-6, [(1e-6, 2e-6, 0.79), (4e-6, 4.5e-6, 0.79)])
    assert ready_false_us(t, ready, supply, vref, 0.8) == pytest.approx(1.0, abs=0.01)
    assert ready_false_us(t, ready, supply, vref, 0.8, t_start=1.8e-6) == pytest.approx(0.5, abs=0.01)


def test_ready_false_rejects_bad_input():
    t, ready, supply, vref = ready_record(5e-6, [(2e-6, 3e-6, 0.79)])
    with pytest.raises(MeasureError):
        ready_false_us(t, ready[:-1], supply, vref, 0.8)
    with pytest.raises(MeasureError):
        ready_false_us(t[::-1], ready, supply, vref, 0.8)
    with pytest.raises(MeasureError):
        ready_false_us(t, ready, supply, np.full_like(t, np.nan), 0.8)
    with pytest.raises(MeasureError):
        ready_false_us(t, ready, supply, vref, 0.0)
    with pytest.raises(MeasureError):
        ready_false_us(t, ready, supply, vref, 0.8, tolerance=0.0)
    with pytest.raises(MeasureError):
        ready_false_us(t, ready, supply, vref, 0.8, t_start=12e-6)
    with pytest.raises(MeasureError):
        ready_false_us(t, ready, supply, vref, "x")
