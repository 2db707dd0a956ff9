import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import crown_trim as ct  # noqa: E402
import model as bench  # noqa: E402
import netlist  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"

# a core of ideal devices: IS = 1e-17 A, N = 1, 4 kohm units with no drift, Q1 against eight Q2 units,
# R1 of 5 units, R3 of 49, R2 of 32. Equal R3 give Q1 and Q2 equal currents, so at 27 C
# dVBE = VT ln 8 = 53.7846 mV, the ptat current is 2.68923 uA, VBE = 0.680705 V, the mirror carries
# 6.16222 uA and VOUT = 0.788764 V.
UNITS = {"q1": 1, "q2": 8, "r1": 5, "r3a": 49, "r3b": 49, "r2": 32}
VOUT_27C = 0.788764
CURRENT_27C = 6.16222e-6


def ideal_pnp(**changes):
    values = dict(saturation=1e-17, exponent=3.0, band_gap=1.12, emission=ct.Drift(1.0))
    values.update(changes)
    return ct.Pnp(**values)


def core(pnp=None, conductance=0.0, m3=1.0, branches=(), **units):
    counts = dict(UNITS, **units)
    return ct.Core(pnp or ideal_pnp(), ct.Drift(4e3), counts, ct.Mirrors(1.0, m3, ct.Drift(conductance)),
                   list(branches))


def by_hand(model, temp_c):
    """The same core in closed form, with equal R3 and no offset."""
    slope = model.pnp.slope(temp_c)
    ptat = slope * math.log(model.units["q2"] / model.units["q1"]) / model.resistance("r1", temp_c)
    vbe = slope * np.log(ptat / (model.units["q1"] * model.pnp.saturation_at(temp_c)))
    return vbe, model.resistance("r2", temp_c) * model.mirrors.m3 * (ptat + vbe / model.resistance("r3b", temp_c))


def impedances(model, point):
    re1 = model.pnp.slope(27.0) / point.q1
    re2 = model.pnp.slope(27.0) / point.q2
    za = 1 / (1 / re1 + 1 / model.resistance("r3a", 27.0))
    zb = 1 / (1 / (model.resistance("r1", 27.0) + re2) + 1 / model.resistance("r3b", 27.0))
    return za, zb


# device laws

def test_thermal_voltage_at_27c():
    assert ct.thermal_voltage(27.0) == pytest.approx(0.0258649, rel=1e-5)


def test_drift_known_answer():
    drift = ct.Drift(4e3, 500e-6, 1e-6)
    assert drift.at(27.0) == pytest.approx(4e3, rel=1e-12)
    assert drift.at(37.0) == pytest.approx(4e3 * (1 + 10 * 500e-6 + 100 * 1e-6), rel=1e-12)
    assert drift.at(17.0) == pytest.approx(4e3 * (1 - 10 * 500e-6 + 100 * 1e-6), rel=1e-12)


def test_drift_fit_recovers_its_coefficients():
    temps = np.linspace(-40, 85, 26)
    fitted = ct.Drift.fit(temps, ct.Drift(4e3, 480e-6, 1.2e-6).at(temps))
    assert (fitted.value, fitted.tc1, fitted.tc2) == pytest.approx((4e3, 480e-6, 1.2e-6), rel=1e-8)


def test_saturation_current_follows_the_kit_law():
    pnp = ideal_pnp(exponent=3.0, band_gap=1.1)
    assert pnp.saturation_at(27.0) == pytest.approx(1e-17, rel=1e-12)
    ratio = 358.15 / 300.15
    expected = 1e-17 * ratio ** 3 * math.exp(1.1 / ct.thermal_voltage(85.0) * (ratio - 1))
    assert pnp.saturation_at(85.0) == pytest.approx(expected, rel=1e-12)
    assert pnp.saturation_at(85.0) / pnp.saturation_at(-40.0) > 1e6


def test_vbe_known_answer_and_inverse():
    pnp = ideal_pnp()
    assert pnp.vbe(2.68923e-6, 27.0) == pytest.approx(0.680705, abs=2e-6)
    assert pnp.vbe(8e-6, 27.0, units=8) == pytest.approx(pnp.vbe(1e-6, 27.0), abs=1e-12)
    assert pnp.current(pnp.vbe(3e-6, 85.0), 85.0) == pytest.approx(3e-6, rel=1e-12)
    assert pnp.current(0.7, 27.0, error=0.01) == pytest.approx(1.01 * pnp.current(0.7, 27.0), rel=1e-12)


def test_pnp_fit_recovers_its_parameters():
    truth = ct.Pnp(saturation=5.4e-18, exponent=5.6, band_gap=1.10, emission=ct.Drift(1.0127, 25e-6, 7e-8))
    temps = np.linspace(-40, 85, 26)
    low = 0.3125e-6 * (temps + ct.KELVIN) / 300.15
    fitted = ct.Pnp.fit(temps, low, truth.vbe(low, temps), 8 * low, truth.vbe(8 * low, temps))
    assert fitted.saturation == pytest.approx(5.4e-18, rel=1e-6)
    assert fitted.exponent == pytest.approx(5.6, rel=1e-6)
    assert fitted.band_gap == pytest.approx(1.10, rel=1e-6)
    assert fitted.emission.tc1 == pytest.approx(25e-6, rel=1e-5)


def test_pnp_fit_refuses_swapped_currents():
    temps = np.linspace(-40, 85, 26)
    pnp = ideal_pnp()
    low = np.full(26, 1e-6)
    with pytest.raises(ct.ModelError):
        ct.Pnp.fit(temps, 8 * low, pnp.vbe(8 * low, temps), low, pnp.vbe(low, temps))


# core equations

def test_core_matches_the_hand_calculation():
    model = core()
    point = ct.solve_core(model, 27.0)
    assert point.vout == pytest.approx(VOUT_27C, rel=2e-6)
    assert point.current == pytest.approx(CURRENT_27C, rel=2e-6)
    assert point.va - point.ve == pytest.approx(0.0537846, abs=1e-7)
    assert point.q1 == pytest.approx(point.q2, rel=1e-9)


def test_core_over_temperature_matches_the_closed_form():
    model = core(pnp=ideal_pnp(emission=ct.Drift(1.012, 3e-5)))
    temps = np.array([-40.0, 27.0, 85.0])
    point = ct.solve_core(model, temps)
    vbe, vout = by_hand(model, temps)
    assert point.va == pytest.approx(vbe, abs=1e-9)
    assert point.vout == pytest.approx(vout, rel=1e-8)


def test_output_conductance_lowers_m3_when_vout_is_above_vb():
    plain = ct.solve_core(core(), 27.0)
    leaky = ct.solve_core(core(conductance=0.025), 27.0)
    k = plain.current
    expected = 128e3 * k * (1 + 0.025 * plain.vb) / (1 + 128e3 * k * 0.025)
    assert leaky.vout == pytest.approx(expected, rel=1e-9)
    assert leaky.vout < plain.vout
    assert leaky.current == pytest.approx(plain.current, rel=1e-12)


def test_q1_error_moves_dvbe_at_each_temperature():
    model = core()
    temps = np.array([0.0, 50.0])
    error = np.array([0.01, -0.02])
    point = ct.solve_core(model, temps, mismatch=ct.Mismatch(q1=error))
    expected = model.pnp.slope(temps) * np.log(8 / (1 + error))
    assert point.va - point.ve == pytest.approx(expected, abs=1e-9)


class Draw:
    """A branch that takes a fixed current from VA and VB alike."""

    def __init__(self, current):
        self.current = current

    def drawn(self, model, temp_c, va, vb, current, mismatch):
        return self.current, self.current


def test_branch_drawing_equally_from_va_and_vb_adds_its_current_to_the_mirror():
    plain = ct.solve_core(core(), 27.0)
    loaded = ct.solve_core(core(branches=[Draw(0.5e-6)]), 27.0)
    assert loaded.va == pytest.approx(plain.va, abs=1e-9)
    assert loaded.current - plain.current == pytest.approx(0.5e-6, rel=1e-6)
    assert loaded.vout - plain.vout == pytest.approx(128e3 * 0.5e-6, rel=1e-5)


def test_sensitivity_is_r2_over_zb_less_za():
    model = core()
    za, zb = impedances(model, ct.solve_core(model, 27.0))
    assert ct.sensitivity(model, 27.0) == pytest.approx(128e3 / (zb - za), rel=0.02)
    assert ct.sensitivity(model, 27.0) > 0


@pytest.mark.parametrize("name", ["d3", "r2"])
def test_output_errors_pass_whole(name):
    plain = ct.solve_core(core(), 27.0).vout
    vout = ct.solve_core(core(), 27.0, mismatch=ct.Mismatch(**{name: 0.01})).vout
    assert vout / plain - 1 == pytest.approx(0.01, rel=1e-9)


def test_mirror_errors_follow_the_node_impedances():
    model = core()
    za, zb = impedances(model, ct.solve_core(model, 27.0))
    up_a = ct.solve_core(model, 27.0, mismatch=ct.Mismatch(d1=1e-3)).vout
    up_b = ct.solve_core(model, 27.0, mismatch=ct.Mismatch(d2=1e-3)).vout
    assert (up_a / VOUT_27C - 1) / 1e-3 == pytest.approx(za / (zb - za), rel=0.03)
    assert (up_b / VOUT_27C - 1) / 1e-3 == pytest.approx(-zb / (zb - za), rel=0.03)


def test_larger_r1_lowers_the_ptat_current():
    nominal = ct.solve_core(core(), 27.0)
    wider = ct.solve_core(core(), 27.0, mismatch=ct.Mismatch(r1=0.01))
    assert wider.q2 < nominal.q2


# trim and search

def test_trim_from_mid_scale():
    trim = ct.Trim.from_mid_scale(-0.25e-3, 0.25e-3, 0.75e-3)
    assert trim.unit == pytest.approx(0.5e-3)
    assert trim.offset == pytest.approx(0.0, abs=1e-15)
    assert trim.input_offset(16) == pytest.approx(0.25e-3)
    assert trim.input_offset(16, fixed=ct.SEARCH_FIXED_UNITS) == pytest.approx(0.0, abs=1e-15)
    assert trim.input_offset(16, scale=2.0) == pytest.approx(0.5e-3)


def test_trim_steps_move_only_the_bits_that_differ_from_mid_scale():
    trim = ct.Trim(offset=0.0, unit=1e-3)
    steps = np.array([1e-5, 2e-5, 4e-5, 8e-5, 16e-5])
    assert trim.input_offset(16, steps=steps) == pytest.approx(trim.input_offset(16), abs=1e-15)
    assert trim.input_offset(17, steps=steps) - trim.input_offset(17) == pytest.approx(1e-5, rel=1e-9)
    assert trim.input_offset(15, steps=steps) - trim.input_offset(15) == pytest.approx(-1e-5, rel=1e-9)
    assert trim.input_offset(0, steps=steps) - trim.input_offset(0) == pytest.approx(-16e-5, rel=1e-9)
    assert trim.input_offset(31, scale=2.0, steps=steps) - trim.input_offset(31, scale=2.0) == \
        pytest.approx(2 * 15e-5, rel=1e-9)


def test_search_follows_a_short_bit():
    # bit 4 one unit short leaves codes 15 and 16 on the same offset, so the last code that reads low is 14
    trim = ct.Trim(offset=0.0, unit=1e-3)
    short = np.array([0.0, 0.0, 0.0, 0.0, -1e-3])
    assert int(ct.search(trim, 0.4e-3, 1.0)) == 15
    assert int(ct.search(trim, 0.4e-3, 1.0, short)) == 14


@pytest.mark.parametrize("offset, unit, code", [(3.2e-3, 1e-3, 12), (-3.2e-3, 1e-3, 19), (3.2e-3, -1e-3, 19),
                                                 (0.1, 1e-3, 0), (-0.1, 1e-3, 31)])
def test_search_finds_the_last_code_that_reads_low(offset, unit, code):
    trim = ct.Trim(offset=offset, unit=unit)
    assert int(ct.search(trim, 0.0, 1.0)) == code


def test_search_rounds_to_half_a_unit():
    trim = ct.Trim(offset=0.0, unit=1e-3)
    draws = np.linspace(-7e-3, 7e-3, 57)
    codes = ct.search(trim, draws, 1.0)
    residual = trim.input_offset(codes, draw=draws)
    assert np.abs(residual).max() <= 0.5e-3 + 1e-12
    assert np.all(np.diff(codes) <= 0)


def test_calibration_rounds_small_offsets_and_falls_short_on_large_ones():
    trim = ct.Trim(offset=0.2e-3, unit=0.46e-3)
    draws = ct.Mismatch(offset=np.array([-1.2e-3, -0.5e-3, 0.0, 0.8e-3, 6e-3]))
    code, vref, residual, before = ct.calibrate(core(), 27.0, trim, draws)
    assert np.abs(residual[:4]).max() <= 0.5 * 0.46e-3 * 1.02
    assert np.all(np.diff(code) < 0)

    # during the search the DAC carries the current of the untrimmed loop, so a large offset is
    # under-corrected and keeps its sign
    assert before[4] > 6e-3
    assert 0.5 * 0.46e-3 < residual[4] < 1.5 * 0.46e-3


def test_calibrate_takes_one_temperature():
    with pytest.raises(ct.ModelError):
        ct.calibrate(core(), np.array([25.0, 30.0]), ct.Trim(offset=0.0, unit=1e-3))


def test_closed_loop_offset_moves_vref_by_the_sensitivity():
    model = core()
    trim = ct.Trim(offset=1e-3, unit=0.5e-3)
    vref, vos, _ = ct.closed_loop(model, 27.0, trim, 15.5)
    assert vos == pytest.approx(1e-3, rel=1e-9)
    assert (vref - VOUT_27C) / 1e-3 == pytest.approx(ct.sensitivity(model, 27.0), rel=0.02)


# temperature coefficient, error shapes and noise

def test_box_tc_known_answer_both_orders():
    temps = np.linspace(-40, 85, 26)
    rising = np.linspace(0.800, 0.801, 26)
    assert ct.box_tc_ppm(temps, rising) == pytest.approx(0.001 / 0.8005 / 125 * 1e6, rel=1e-9)
    assert ct.box_tc_ppm(temps, rising[::-1]) == pytest.approx(0.001 / 0.8005 / 125 * 1e6, rel=1e-9)


def test_offset_shapes_keep_the_variance():
    rng = np.random.default_rng(1)
    temps = np.linspace(-40, 85, 26)
    curves = np.outer(rng.normal(0, 1e-3, 200), np.ones(26)) + np.outer(rng.normal(0, 1e-5, 200), temps)
    curves -= curves.mean(axis=0)
    shapes = ct.offset_shapes(curves, 2)
    assert np.sum(shapes ** 2, axis=0) == pytest.approx(np.var(curves, axis=0, ddof=1), rel=1e-6)
    with pytest.raises(ct.ModelError):
        ct.offset_shapes(curves[:2], 2)


def test_output_noise_adds_powers():
    freq = np.array([10.0, 100.0])
    density = ct.output_noise(freq, [10e-9, 10e-9], [1e-9, 1e-9], [1.0, 0.5], [0.0, 2e-9], 7.7)
    assert density[0] == pytest.approx(math.sqrt(100 + 7.7 ** 2) * 1e-9, rel=1e-9)
    assert density[1] == pytest.approx(math.sqrt(0.25 * (100 + 7.7 ** 2) + 4) * 1e-9, rel=1e-9)


def test_rms_of_a_flat_spectrum():
    freq = np.logspace(1, 5, 81)
    assert ct.rms(freq, np.full(81, 10e-9), 10.0, 1e5) == pytest.approx(10e-9 * math.sqrt(1e5 - 10), rel=1e-3)
    with pytest.raises(ct.ModelError):
        ct.rms(freq, np.full(81, 10e-9), 1.0, 1e5)


# missing and garbled parameters

def test_missing_unit_count_fails():
    counts = dict(UNITS)
    del counts["r1"]
    with pytest.raises(ct.ModelError):
        ct.Core(ideal_pnp(), ct.Drift(4e3), counts, ct.Mirrors(1.0, 1.0, ct.Drift(0.0)))


@pytest.mark.parametrize("change", [{"r1": 0}, {"q2": 8.5}, {"r3a": "49"}, {"q1": True}])
def test_garbled_unit_count_fails(change):
    with pytest.raises(ct.ModelError):
        core(**change)


@pytest.mark.parametrize("change", [{"saturation": -1e-17}, {"saturation": float("nan")}, {"band_gap": "abc"},
                                    {"emission": 1.0}, {"emission": ct.Drift(0.0)}])
def test_garbled_pnp_fails(change):
    with pytest.raises(ct.ModelError):
        ideal_pnp(**change)


def test_garbled_drift_and_fit_fail():
    with pytest.raises(ct.ModelError):
        ct.Drift(float("inf"))
    with pytest.raises(ct.ModelError):
        ct.Drift.fit([27.0, 85.0], [1.0, 1.1])
    with pytest.raises(ct.ModelError):
        ct.Drift.fit([85.0, 27.0, -40.0], [1.0, 1.1, 1.2])
    with pytest.raises(ct.ModelError):
        ct.Drift.fit([-40.0, 27.0, 85.0], [1.0, 1.1])


def test_garbled_mismatch_and_trim_fail():
    with pytest.raises(ct.ModelError):
        ct.Mismatch(d1=-1.0)
    with pytest.raises(ct.ModelError):
        ct.Mismatch(offset="x")
    with pytest.raises(ct.ModelError):
        ct.Mismatch(steps=np.zeros(4))
    with pytest.raises(ct.ModelError):
        ct.Trim(offset=0.0, unit=0.0)


# netlist groups and printed values

def test_core_groups_from_a_netlist():
    ports, devices = netlist.read_subckt(CASES / "core.spice", "ct_core")
    assert ports == ["VDD", "VSS", "PGATE", "VA", "VB", "VOUT"]
    mirrors = netlist.mirror_groups(devices, "PGATE", "VDD")
    assert {node: len(group) for node, group in mirrors.items()} == {"VA": 2, "VB": 1, "VOUT": 1}
    assert mirrors["VOUT"][0].parameters == ["W=79.4", "L=20"]
    assert mirrors["VA"][0].parameters[-1] == "ad='int((nf+1)/2) * W/nf * 0.29'"
    emitters = netlist.emitter_groups(devices)
    assert {node: len(group) for node, group in emitters.items()} == {"VA": 1, "VE": 2}
    strings = netlist.resistor_strings(devices, ports, ["VB", "VA", "VOUT"])
    assert {ends: len(chain) for ends, chain in strings.items()} == {
        ("VB", "VE"): 3, ("VB", "VSS"): 1, ("VA", "VSS"): 1, ("VOUT", "VSS"): 2}


def test_bench_groups_name_every_part():
    groups = bench.core_groups(CASES / "core.spice")
    assert len(groups["r1"]) == 3 and len(groups["q2"]) == 2 and len(groups["d1"]) == 2
    assert bench.core_units(groups) == {"q1": 1, "q2": 2, "r1": 3, "r3a": 1, "r3b": 1, "r2": 2}


def test_extra_groups_away_from_the_core_nodes_are_tolerated():
    groups = bench.core_groups(CASES / "core_branch.spice")
    assert bench.core_units(groups) == {"q1": 1, "q2": 2, "r1": 3, "r3a": 1, "r3b": 1, "r2": 2}
    assert len(groups["d3"]) == 1


def test_an_undescribed_device_on_a_core_node_fails():
    with pytest.raises(bench.BenchError, match="XMC"):
        bench.core_groups(CASES / "core_injected.spice")


@pytest.mark.parametrize("name", ["core_mixed.spice", "core_multiplied.spice"])
def test_groups_of_unequal_units_fail(name):
    groups = bench.core_groups(CASES / name)
    with pytest.raises((netlist.NetlistError, bench.BenchError)):
        bench.core_units(groups)


@pytest.mark.parametrize("name", ["core_foreign.spice", "core_open.spice", "no_such_file.spice"])
def test_bad_netlists_fail(name):
    with pytest.raises(netlist.NetlistError):
        netlist.read_subckt(CASES / name, "ct_core")


def test_missing_cell_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read_subckt(CASES / "core.spice", "ct_other")


def test_printed_values():
    values = bench.printed(CASES, "elements", ["v(q1_0_e)", "i(vd1_0)"])
    assert list(values) == [0.7, -5.8e-6]
    with pytest.raises(bench.BenchError):
        bench.printed(CASES, "elements", ["i(vd2_0)"])
    with pytest.raises(bench.BenchError):
        bench.printed(CASES, "elements_garbled", ["i(vd1_0)"])


# fixture readers

def wrdata(path, temps, columns):
    rows = [" ".join(f"{temp:.10e} {column[index]:.10e}" for column in columns) for index, temp in enumerate(temps)]
    path.write_text("\n".join(rows) + "\n")


def test_read_devices_recovers_the_units(tmp_path):
    temps = bench.sweep_temperatures()
    pnp = ct.Pnp(saturation=5.4e-18, exponent=5.6, band_gap=1.10, emission=ct.Drift(1.0127, 25e-6))
    ratio = (temps + ct.KELVIN) / 300.15
    low = 0.3125e-6
    unit = ct.Drift(4.28e3, 481e-6, 1.1e-6)
    wrdata(tmp_path / "devices.txt", temps, [pnp.vbe(low * ratio, temps), pnp.vbe(2.5e-6 * ratio, temps),
                                             -bench.UNIT_VOLTS / unit.at(temps)])
    fitted, resistor, pnp_error, resistor_error = bench.read_devices(tmp_path, low)
    assert fitted.saturation == pytest.approx(5.4e-18, rel=1e-5)
    assert resistor.value == pytest.approx(4.28e3, rel=1e-9)
    assert resistor.tc1 == pytest.approx(481e-6, rel=1e-6)
    assert pnp_error < 1e-7 and resistor_error < 1e-9


def test_read_mirrors_known_ratios_at_27c_only(tmp_path):
    (tmp_path / "mirrors.txt").write_text("27 6.0e-06 27 5.9e-06 27 5.8e-06 27 0.55\n")
    assert bench.read_mirrors(tmp_path, 5.9e-6) == pytest.approx((6.0 / 5.9, 5.8 / 5.9), rel=1e-12)
    with pytest.raises(bench.BenchError):
        bench.read_mirrors(tmp_path, 6.5e-6)
    (tmp_path / "mirrors.txt").write_text("85 6.0e-06 85 5.9e-06 85 5.8e-06 85 0.55\n")
    with pytest.raises(bench.BenchError):
        bench.read_mirrors(tmp_path, 5.9e-6)


def test_read_gate_takes_the_conductance_with_its_sign(tmp_path):
    temps = bench.sweep_temperatures()
    model = core()
    point = ct.solve_core(model, temps)
    conductance = 0.025 * (1 - 2e-3 * (temps - 27))
    lower = point.current * (1 + conductance * bench.DRAIN_STEP)
    higher = point.current * (1 - conductance * bench.DRAIN_STEP)
    wrdata(tmp_path / "gate.txt", temps, [np.full(26, 0.55), point.current, lower, higher])
    pgate, fitted = bench.read_gate(tmp_path, temps, point)
    assert fitted.at(27.0) == pytest.approx(0.025, rel=1e-9)
    assert fitted.tc1 == pytest.approx(-2e-3, rel=1e-6)

    # the drain steps the other way round give a negative conductance
    wrdata(tmp_path / "gate.txt", temps, [np.full(26, 0.55), point.current, higher, lower])
    with pytest.raises(bench.BenchError):
        bench.read_gate(tmp_path, temps, point)
    wrdata(tmp_path / "gate.txt", temps[:-1], [np.full(25, 0.55), point.current, lower, higher])
    with pytest.raises(bench.BenchError):
        bench.read_gate(tmp_path, temps, point)


def test_element_errors_known_answer(monkeypatch):
    monkeypatch.setattr(bench, "REPLICAS", 2)
    temps = np.array([-40.0, 85.0])
    data = {"scale": temps}
    for name in list(bench.MIRRORS) + list(bench.STRINGS):
        data[f"i(v{name}_0)"] = np.array([-1.01e-6, -1.02e-6])
        data[f"i(v{name}_1)"] = np.array([-0.99e-6, -0.98e-6])
    pnp = ideal_pnp()
    step = pnp.slope(temps) * math.log(1.01)
    for name in bench.EMITTERS:
        data[f"v({name}_0_e)"] = 0.7 - step
        data[f"v({name}_1_e)"] = 0.7 + step
    errors = bench.element_errors(data, pnp)
    assert errors["d1"] == pytest.approx(np.array([[0.01, 0.02], [-0.01, -0.02]]), rel=1e-9)
    assert errors["q1"][0] == pytest.approx(np.full(2, 0.01), rel=1e-9)
    assert errors["q1"][1] == pytest.approx(np.full(2, 1 / 1.01 - 1), rel=1e-9)


def draw_results(**changes):
    result = {"offset_mv": np.array([0.1, -0.2, 0.3, 0.0]), "vref_v": np.array([0.80, 0.79, 0.81, 0.80]),
              "tc_ppm": np.array([20.0, 30.0, 40.0, 10.0]), "code": np.array([16, 9, 20, 14])}
    result.update({name: np.array(value) for name, value in changes.items()})
    return result


def test_judge_counts_each_row():
    assert bench.judge(draw_results(), (0.788, 0.812), 0.46e-3) == {"yield_pct": 100.0, "coverage_pct": 100.0}
    failing = draw_results(offset_mv=[1.2, -0.2, 0.3, 0.0], vref_v=[0.80, 0.787, 0.81, 0.80],
                           tc_ppm=[20.0, 30.0, 40.0, 51.0])
    assert bench.judge(failing, (0.788, 0.812), 0.46e-3)["yield_pct"] == 25.0
    reversed_order = {name: value[::-1] for name, value in failing.items()}
    assert bench.judge(reversed_order, (0.788, 0.812), 0.46e-3)["yield_pct"] == 25.0


def test_judge_coverage_at_the_ends():
    ends = draw_results(code=[0, 31, 0, 31], offset_mv=[0.2, -0.2, 0.9, -0.9])
    assert bench.judge(ends, (0.784, 0.816), 0.46e-3)["coverage_pct"] == 50.0


def test_judge_fails_on_a_missing_figure():
    result = draw_results()
    del result["tc_ppm"]
    with pytest.raises(KeyError):
        bench.judge(result, (0.788, 0.812), 0.46e-3)
