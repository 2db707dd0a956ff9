import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import crown_trim as ct  # noqa: E402
import model as bench  # noqa: E402
import measure  # noqa: E402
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


# the second-order correction

# The core above with a correction of ideal copies, MQ at a quarter of M2 and R4 of 10 units (40 kohm), two
# Q3 units. The sinks take the same current from VA and VB, so VA stays at 0.680705 V and M2 adds R4's
# current to its 6.16222 uA. By hand: Q3 at a quarter of 6.89775 uA gives VQ = 0.651284 V, R4 then carries
# (0.680705 - 0.651284)/40 kohm = 0.735535 uA, and VOUT = 128 kohm x 6.89775 uA = 0.882912 V.
CORRECTED_CURRENT_27C = 6.89775e-6


def ideal_copies(**changes):
    values = dict(md=1.0, mna=1.0, mnb=1.0, mnq=1.0, pfet=ct.Drift(0.0), nfet=ct.Drift(0.0), sink=ct.Drift(0.6))
    values.update(changes)
    return ct.Copies(**values)


def correction(mq=0.25, temps=(27.0,), offset=(0.0,), **changes):
    return ct.Correction(mq, ideal_copies(**changes), list(temps), list(offset))


def corrected(branch=None, r4=10, **changes):
    return core(branches=[branch or correction()], q3=2, r4=r4, **changes)


def test_correction_matches_the_hand_calculation():
    model = corrected()
    point = ct.solve_core(model, 27.0)
    branch = model.branches[0].solve(model, 27.0, point.va, point.vb, point.current, ct.Mismatch())
    assert point.va == pytest.approx(0.680705, abs=2e-6)
    assert point.current == pytest.approx(CORRECTED_CURRENT_27C, rel=1e-5)
    assert point.vout == pytest.approx(0.882912, rel=1e-5)
    assert branch.vq == pytest.approx(0.651284, abs=1e-6)
    assert branch.current == pytest.approx(0.735535e-6, rel=1e-5)
    assert branch.q3 == pytest.approx(0.25 * point.current, rel=1e-12)
    assert branch.from_a == pytest.approx(branch.current, rel=1e-12)
    assert branch.from_b == pytest.approx(branch.current, rel=1e-12)

    # the same by iteration on the designer's equation, independent of the model
    slope = ct.thermal_voltage(27.0)
    ptat = slope * math.log(8) / 20e3
    va = slope * math.log(ptat / 1e-17)
    current = ptat + va / 196e3
    for _ in range(40):
        vq = slope * math.log(0.25 * current / 2e-17)
        current = ptat + va / 196e3 + (va - vq) / 40e3
    assert point.current == pytest.approx(current, rel=1e-9)


def test_correction_cancels_the_t_ln_t_term_when_r4_is_r3_over_xti_less_one():
    # Q1 at a ptat current and Q3 at a flat one, as the ideal design has them: VBE1/R3 plus R4's current is
    # then a straight line in temperature for R4 = R3/(XTI - 1), here 50 and 25 units with XTI = 3
    temps = np.linspace(-40, 85, 26)
    va = ideal_pnp().vbe(2e-6 * (temps + ct.KELVIN) / 300.15, temps)

    def bend(r4):
        model = corrected(r4=r4, r3a=50, r3b=50)
        branch = model.branches[0].solve(model, temps, va, va, 6e-6, ct.Mismatch())
        total = va / model.resistance("r3a", temps) + branch.current
        return np.abs(total - np.polyval(np.polyfit(temps, total, 1), temps)).max() / total.max()

    assert bend(25) < 1e-12
    assert bend(50) > 1e-4


def test_correction_takes_out_most_of_the_bow_and_too_much_reverses_it():
    temps = np.linspace(-40, 85, 26)

    def curvature(model):
        return np.polyfit(temps, ct.solve_core(model, temps).vout, 2)[0]

    plain = curvature(core(r3a=40, r3b=40))
    assert plain < 0
    assert abs(curvature(corrected(r4=20, r3a=40, r3b=40))) < 0.1 * abs(plain)
    assert curvature(corrected(r4=10, r3a=40, r3b=40)) > 0


def test_forcing_offset_moves_vref_by_r2_over_r4():
    # an offset dV drives dV/R4 into M2, less what VQ takes back as Q3 follows M2's current
    gain = 128e3 / 40e3 / (1 + ct.thermal_voltage(27.0) / (CORRECTED_CURRENT_27C * 40e3))
    assert ct.forcing_gain(corrected(), 27.0) == pytest.approx(gain, rel=1e-3)
    assert gain == pytest.approx(2.9257, rel=1e-4)


def test_forcing_offset_comes_from_its_table():
    branch = correction(temps=(-40.0, 85.0), offset=(0.3e-3, 0.1e-3))
    assert branch.offset_at(22.5) == pytest.approx(0.2e-3, rel=1e-12)
    model = corrected(branch)
    point = ct.solve_core(model, 22.5)
    inner = branch.solve(model, 22.5, point.va, point.vb, point.current, ct.Mismatch(forcing=0.05e-3))
    assert inner.vc - point.va == pytest.approx(0.25e-3, rel=1e-9)


def test_an_unequal_sink_acts_as_a_mirror_error_at_va():
    plain = ct.solve_core(corrected(), 27.0).vout
    sink = ct.solve_core(corrected(correction(mna=1.01)), 27.0).vout
    error = -0.01 * 0.735535e-6 / CORRECTED_CURRENT_27C
    mirror = ct.solve_core(corrected(), 27.0, mismatch=ct.Mismatch(d1=error)).vout
    assert sink < plain
    assert sink - plain == pytest.approx(mirror - plain, rel=0.03)


def test_mnq_short_of_one_leaves_q3_the_rest_of_r4():
    model = corrected(correction(mnq=0.9))
    point = ct.solve_core(model, 27.0)
    branch = model.branches[0].solve(model, 27.0, point.va, point.vb, point.current, ct.Mismatch())
    assert branch.q3 == pytest.approx(0.25 * point.current + 0.1 * branch.current, rel=1e-9)
    assert branch.vq == pytest.approx(ideal_pnp().vbe(branch.q3, 27.0, units=2), abs=1e-12)


def test_mq_follows_its_drain_with_the_mirrors_conductance():
    model = core(branches=[correction()], conductance=0.025, q3=2, r4=10)
    point = ct.solve_core(model, 27.0)
    branch = model.branches[0].solve(model, 27.0, point.va, point.vb, point.current, ct.Mismatch())
    assert branch.q3 == pytest.approx(0.25 * point.current * (1 + 0.025 * (point.vb - branch.vq)), rel=1e-9)
    assert branch.q3 > 0.25 * point.current


def test_copies_follow_their_drains_about_the_sink():
    copies = ideal_copies(md=1.002, mna=0.999, mnq=1.001, pfet=ct.Drift(0.05), nfet=ct.Drift(0.03),
                          sink=ct.Drift(0.65))
    gains = copies.sinks(27.0, 0.8, (0.8, 0.65, 0.5), ct.Mismatch())
    pfet = 1.002 * (1 + 0.05 * 0.15)
    assert gains == pytest.approx([pfet * 0.999 * (1 + 0.03 * 0.15), pfet, pfet * 1.001 * (1 - 0.03 * 0.15)],
                                  rel=1e-12)
    errors = ct.Mismatch(mc=0.01, md=0.02, mn0=-0.01, mna=0.03)
    drawn = copies.sinks(27.0, 0.8, (0.8, 0.65, 0.5), errors)
    assert drawn[0] / gains[0] == pytest.approx(1.02 / 1.01 / 0.99 * 1.03, rel=1e-12)
    assert drawn[2] / gains[2] == pytest.approx(1.02 / 1.01 / 0.99, rel=1e-12)


def test_a_stronger_q3_lowers_vq_and_raises_vref():
    model = corrected()
    plain = ct.solve_core(model, 27.0)
    strong = ct.solve_core(model, 27.0, mismatch=ct.Mismatch(q3=0.01))
    before = model.branches[0].solve(model, 27.0, plain.va, plain.vb, plain.current, ct.Mismatch())
    after = model.branches[0].solve(model, 27.0, strong.va, strong.vb, strong.current, ct.Mismatch(q3=0.01))
    assert before.vq - after.vq == pytest.approx(ct.thermal_voltage(27.0) * math.log(1.01), rel=0.1)
    assert strong.vout > plain.vout


def test_r4_carries_no_current_when_vq_is_above_vc():
    model = corrected()
    branch = model.branches[0].solve(model, 27.0, 0.5, 0.5, CURRENT_27C, ct.Mismatch())
    assert branch.current == 0.0
    assert branch.q3 == pytest.approx(0.25 * CURRENT_27C, rel=1e-12)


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


def test_garbled_correction_fails():
    with pytest.raises(ct.ModelError):
        correction(mq=0.0)
    with pytest.raises(ct.ModelError):
        correction(temps=(85.0, 27.0), offset=(0.0, 0.0))
    with pytest.raises(ct.ModelError):
        correction(temps=(-40.0, 85.0), offset=(0.0,))
    with pytest.raises(ct.ModelError):
        correction(offset=("x",))
    with pytest.raises(ct.ModelError):
        ideal_copies(pfet=0.05)
    with pytest.raises(ct.ModelError):
        ideal_copies(mnq=-1.0)
    with pytest.raises(ct.ModelError):
        ct.Correction(0.25, "copies", [27.0], [0.0])
    with pytest.raises(ct.ModelError):
        ct.Mismatch(forcing="x")
    with pytest.raises(ct.ModelError):
        ct.Mismatch(mq=-1.0)


def test_correction_without_its_unit_counts_fails():
    with pytest.raises(ct.ModelError, match="q3"):
        core(branches=[correction()], r4=10)
    with pytest.raises(ct.ModelError, match="r4"):
        core(branches=[correction()], q3=2, r4=0)


def test_a_branch_without_drawn_fails():
    with pytest.raises(ct.ModelError):
        core(branches=[object()])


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


def test_corrected_core_groups_from_a_netlist():
    groups = bench.core_groups(CASES / "core_corrected.spice")
    names = {name: sorted(device.name for device in group) for name, group in groups.items()}
    assert names["mq"] == ["XMQ"] and names["q3"] == ["XQ3a", "XQ3b"]
    assert names["r4"] == ["XR4a", "XR4b", "XR4c"] and names["mc"] == ["XMCa", "XMCb"]
    assert [names[name] for name in ["md", "mn0", "mna", "mnb", "mnq"]] == [["XMD"], ["XMN0"], ["XMNA"], ["XMNB"],
                                                                             ["XMNQ"]]
    assert names["forcing"] == sorted(["XMBP", "XMFA", "XMFC", "XMFL", "XMFO", "XMBN", "XMFB", "XMFT", "XMCa",
                                       "XMCb", "XMD", "XMN0"])
    assert bench.core_units(groups) == {"q1": 1, "q2": 2, "q3": 2, "r1": 3, "r3a": 1, "r3b": 1, "r2": 2, "r4": 3}
    assert bench.copy_nodes(groups) == {"CGATE": "CGATE", "SINK": "SINK"}


def edited(tmp_path, drop=(), add=()):
    """The corrected case with some devices left out and some lines added before its .ends."""
    lines = [line for line in (CASES / "core_corrected.spice").read_text().splitlines()
             if line.split()[0] not in drop]
    lines[-1:-1] = list(add)
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


NFET = "sky130_fd_pr__nfet_01v8 W=4 L=20"


@pytest.mark.parametrize("drop, add, match", [
    (["XMNQ"], [], "mnq"),
    (["XQ3a", "XQ3b"], [], "q3"),
    (["XMD"], [], "MD"),
    (["XMFC"], [], "forcing amplifier input on VC"),
    ([], ["XRX VQ VSS VSS sky130_fd_pr__res_high_po_1p41 L=17.37"], "XRX"),
    ([], [f"XMX VC BIAS VSS VSS {NFET}"], "XMX"),
    ([], [f"XMY VB CGATE VSS VSS {NFET}"], "XMY"),
    ([], ["XMC2 VC OTHER VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10"], "gates"),
])
def test_an_undescribed_or_missing_part_of_the_correction_fails(tmp_path, drop, add, match):
    with pytest.raises(bench.BenchError, match=match):
        bench.core_groups(edited(tmp_path, drop, add))


def test_a_gate_on_a_core_node_joins_the_forcing_amplifier(tmp_path):
    groups = bench.core_groups(edited(tmp_path, add=[f"XMG G2 VB VSS VSS {NFET}"]))
    assert "XMG" in [device.name for device in groups["forcing"]]


def test_q3_of_another_unit_fails(tmp_path):
    other = "VSS VSS VQ sky130_fd_pr__pnp_05v5_W0p68L0p68"
    path = edited(tmp_path, drop=["XQ3a", "XQ3b"], add=[f"XQ3a {other}", f"XQ3b {other}"])
    with pytest.raises(bench.BenchError):
        bench.core_units(bench.core_groups(path))


def test_amplifier_deck_sweeps_up_from_its_gate_guess():
    temps = bench.sweep_temperatures()
    pgate = np.linspace(0.48, 0.65, temps.size)
    deck = bench.amplifier_deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, 1.8, 16, temps,
                                np.full(temps.size, 0.7), pgate, "amp", sweep=bench.SEED_SWEEP, steps=True)
    lines = deck.splitlines()
    assert f".nodeset v(px_a)={0.48 - bench.GATE_GUESS_BELOW:.6g}" in lines
    sweeps = [line for line in lines if line.startswith("dc temp")]
    assert sweeps == [bench.SEED_SWEEP] + [bench.STEP_SWEEP] * len(bench.STEP_CODES)
    assert all(float(line.split()[2]) == -40 and float(line.split()[4]) > 0 for line in sweeps)
    end = lines.index("wrdata amp_code2.txt v(offset)")
    assert lines[end - 6:end - 1] == [f"alter vt{bit}_a dc={1.8 if bit == 1 else 0}" for bit in range(5)]


def test_forcing_deck_copies_the_amplifier_and_holds_the_copies():
    groups = bench.core_groups(CASES / "core_corrected.spice")
    temps = bench.sweep_temperatures()
    nodes = {name: np.full(temps.size, 0.7) for name in bench.BIASED}
    deck = bench.forcing_deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, 1.8, groups, temps, nodes)
    copied = [line.split()[0] for line in deck.splitlines() if line.endswith("_f") or "_f " in line.split()[0] + " "]
    assert sorted(copied) == sorted(f"{device.name}_f" for device in groups["forcing"] + groups["r4"])
    assert "XMFA_f f_CGATE bias_va f_TAIL 0 sky130_fd_pr__nfet_01v8 W=40 L=10" in deck
    assert "XR4c_f f_c2 f_q 0 sky130_fd_pr__res_high_po_1p41 L=17.37" in deck
    assert "XMNA_nlow nlow_d f_sink 0 0 " + NFET in deck
    assert "bhnlow nlow_h 0 v = v(f_sink) -0.1" in deck
    assert "bhmnqd mnqd_h 0 v = v(bias_vq)" in deck


def forcing_data(temps, pfet=0.05, nfet=0.03, swap=False):
    """Columns of the forcing fixture: MD 0.2 percent over MC and MNA 0.1 percent over MN0 with equal
    drains, and each step copy off its middle by the conductance times the drain step."""
    step = bench.DRAIN_STEP
    middle = np.full(temps.size, 2.5e-7)
    columns = {"v(offset)": 0.2e-3 - 1e-6 * (temps - 27), "v(sink)": 0.68 + 1e-4 * (temps - 27),
               "v(cgate)": np.full(temps.size, 0.7), "i(vfq)": 2 * middle,
               "i(vce)": middle, "i(vde)": 1.002 * middle, "i(vn0e)": -1.002 * middle,
               "i(vmnae)": -1.003002 * middle, "i(vmnbe)": -1.002 * middle, "i(vmnqe)": -0.997992 * middle,
               "i(vdlow)": 1.002 * middle * (1 + pfet * step), "i(vdhigh)": 1.002 * middle * (1 - pfet * step),
               "i(vnlow)": -1.003002 * middle * (1 - nfet * step), "i(vnhigh)": -1.003002 * middle * (1 + nfet * step),
               "i(vmnad)": -2.01 * middle, "i(vmnbd)": -2.0 * middle, "i(vmnqd)": -1.99 * middle}
    if swap:
        columns["i(vdlow)"], columns["i(vdhigh)"] = columns["i(vdhigh)"], columns["i(vdlow)"]
    return [columns[probe] for probe in bench.FORCING_PROBES]


def test_read_forcing_known_ratios_and_conductances(tmp_path):
    temps = bench.sweep_temperatures()
    wrdata(tmp_path / "forcing.txt", temps, forcing_data(temps))
    wrdata(tmp_path / "forcing_27c.txt", [27.0], [column[:1] for column in forcing_data(temps)])
    copies, offset, cgate, direct = bench.read_forcing(tmp_path, temps, np.full(temps.size, 5e-7))
    assert (copies.md, copies.mna, copies.mnb, copies.mnq) == pytest.approx((1.002, 1.001, 1.0, 0.996), rel=1e-9)
    assert copies.pfet.at(27.0) == pytest.approx(0.05, rel=1e-9)
    assert copies.nfet.at(27.0) == pytest.approx(0.03, rel=1e-9)
    assert copies.sink.at(85.0) == pytest.approx(0.6858, rel=1e-9)
    assert offset[0] == pytest.approx(0.267e-3, rel=1e-9)
    assert direct[:, 0] == pytest.approx([1.005, 1.0, 0.995], rel=1e-9)


def test_read_forcing_refuses_swapped_steps_and_a_missing_or_foreign_run(tmp_path):
    temps = bench.sweep_temperatures()
    wrdata(tmp_path / "forcing.txt", temps, forcing_data(temps, swap=True))
    wrdata(tmp_path / "forcing_27c.txt", [27.0], [column[:1] for column in forcing_data(temps)])
    with pytest.raises(bench.BenchError, match="less drain voltage"):
        bench.read_forcing(tmp_path, temps, np.full(temps.size, 5e-7))

    wrdata(tmp_path / "forcing.txt", temps, forcing_data(temps))
    with pytest.raises(bench.BenchError, match="not running"):
        bench.read_forcing(tmp_path, temps, np.full(temps.size, 1e-6))
    wrdata(tmp_path / "forcing_27c.txt", [85.0], [column[:1] for column in forcing_data(temps)])
    with pytest.raises(bench.BenchError, match="27 C"):
        bench.read_forcing(tmp_path, temps, np.full(temps.size, 5e-7))
    (tmp_path / "forcing_27c.txt").unlink()
    with pytest.raises(measure.MeasureError):
        bench.read_forcing(tmp_path, temps, np.full(temps.size, 5e-7))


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


def test_circuit_sweep_reads_vref_and_refuses_a_kicking_start_up(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.powerup, "ngspice", lambda folder, name, deck, failures: None)
    monkeypatch.setattr(bench.powerup, "sweep_deck", lambda env, vdd, code, options: "")
    temps = bench.sweep_temperatures()
    vref = 0.8 + 1e-5 * (temps - 27)
    core_ok = np.full(temps.size, 1.8)
    wrdata(tmp_path / "sweep.txt", temps, [vref, np.full(26, 0.7), np.full(26, 0.7), core_ok])
    read_temps, read_vref = bench.circuit_sweep({}, tmp_path, 1.8, 16)
    assert read_temps == pytest.approx(temps) and read_vref == pytest.approx(vref, rel=1e-9)

    core_ok[3] = 0.2
    wrdata(tmp_path / "sweep.txt", temps, [vref, np.full(26, 0.7), np.full(26, 0.7), core_ok])
    with pytest.raises(bench.BenchError, match="-25 C"):
        bench.circuit_sweep({}, tmp_path, 1.8, 16)
    (tmp_path / "sweep.txt").unlink()
    with pytest.raises(measure.MeasureError):
        bench.circuit_sweep({}, tmp_path, 1.8, 16)


def test_read_devices_recovers_the_units(tmp_path):
    temps = bench.sweep_temperatures()
    pnp = ct.Pnp(saturation=5.4e-18, exponent=5.6, band_gap=1.10, emission=ct.Drift(1.0127, 25e-6))
    high = 1.57e-6 * (temps + ct.KELVIN) / 300.15
    low = high / 8
    unit = ct.Drift(4.28e3, 481e-6, 1.1e-6)
    wrdata(tmp_path / "devices.txt", temps, [pnp.vbe(low, temps), pnp.vbe(high, temps), low, high,
                                             -bench.UNIT_VOLTS / unit.at(temps)])
    fitted, resistor, pnp_error, resistor_error = bench.read_devices(tmp_path)
    assert fitted.saturation == pytest.approx(5.4e-18, rel=1e-5)
    assert fitted.exponent == pytest.approx(5.6, rel=1e-5)
    assert resistor.value == pytest.approx(4.28e3, rel=1e-9)
    assert resistor.tc1 == pytest.approx(481e-6, rel=1e-6)
    assert pnp_error < 1e-7 and resistor_error < 1e-9

    # the two emitter currents exchanged read as a pnp whose VBE falls with current
    wrdata(tmp_path / "devices.txt", temps, [pnp.vbe(low, temps), pnp.vbe(high, temps), high, low,
                                             -bench.UNIT_VOLTS / unit.at(temps)])
    with pytest.raises(ct.ModelError):
        bench.read_devices(tmp_path)


def test_devices_deck_runs_q1_at_the_ptat_current_of_r1():
    groups = bench.core_groups(CASES / "core_corrected.spice")
    deck = bench.devices_deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, groups, bench.core_units(groups))
    # VT ln 2 / (3 units of 0.1 V over the unit's current), Q1 against two Q2 units
    assert "bqhigh 0 qhigh_s i = 1*5.97308025e-05*(temper + 273.15)*abs(i(vunit))/0.3" in deck
    assert "bqlow 0 qlow_s i = 0.5*" in deck
    assert "XQ1_qhigh 0 0 qhigh sky130_fd_pr__pnp_05v5_W3p40L3p40" in deck


def test_read_mirrors_known_ratios_at_27c_only(tmp_path):
    names = ["d1", "d3", "mq"]
    (tmp_path / "mirrors.txt").write_text("27 5.9e-06 27 6.0e-06 27 5.8e-06 27 1.6e-06\n")
    ratios = bench.read_mirrors(tmp_path, 5.9e-6, names)
    assert ratios == pytest.approx({"d1": 6.0 / 5.9, "d3": 5.8 / 5.9, "mq": 1.6 / 5.9}, rel=1e-12)
    with pytest.raises(bench.BenchError):
        bench.read_mirrors(tmp_path, 6.5e-6, names)
    (tmp_path / "mirrors.txt").write_text("85 5.9e-06 85 6.0e-06 85 5.8e-06 85 1.6e-06\n")
    with pytest.raises(bench.BenchError):
        bench.read_mirrors(tmp_path, 5.9e-6, names)
    (tmp_path / "mirrors.txt").write_text("27 5.9e-06 27 6.0e-06 27 5.8e-06\n")
    with pytest.raises(measure.MeasureError):
        bench.read_mirrors(tmp_path, 5.9e-6, names)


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
    groups = bench.core_groups(CASES / "core.spice")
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
    errors = bench.element_errors(data, pnp, groups)
    assert set(errors) == {"d1", "d2", "d3", "r1", "r3a", "r3b", "r2", "q1", "q2"}
    assert errors["d1"] == pytest.approx(np.array([[0.01, 0.02], [-0.01, -0.02]]), rel=1e-9)
    assert errors["q1"][0] == pytest.approx(np.full(2, 0.01), rel=1e-9)
    assert errors["q1"][1] == pytest.approx(np.full(2, 1 / 1.01 - 1), rel=1e-9)


def test_element_errors_of_the_correction(monkeypatch):
    monkeypatch.setattr(bench, "REPLICAS", 3)
    monkeypatch.setattr(bench, "FORCING_REPLICAS", 2)
    groups = bench.core_groups(CASES / "core_corrected.spice")
    temps = np.array([-40.0, 85.0])
    data = {"scale": temps, "v(bias_va)": np.array([0.8, 0.58])}
    for name in list(bench.current_groups(groups)) + list(bench.STRINGS) + ["r4"]:
        data[f"i(v{name}_0)"] = np.array([2.0e-7, 5.0e-7])
        data[f"i(v{name}_1)"] = np.array([2.2e-7, 5.0e-7])
        data[f"i(v{name}_2)"] = np.array([2.1e-7, 5.0e-7])
    pnp = ideal_pnp()
    for name in ["q1", "q2", "q3"]:
        data[f"v({name}_0_e)"] = np.array([0.8, 0.6])
        data[f"v({name}_1_e)"] = np.array([0.8, 0.6]) + pnp.slope(temps) * math.log(2.0)
        data[f"v({name}_2_e)"] = np.array([0.8, 0.6]) + pnp.slope(temps) * math.log(2.0) / 2
    data["v(forcing_0_vc)"] = np.array([0.8003, 0.5801])
    data["v(forcing_1_vc)"] = np.array([0.7999, 0.5803])
    errors = bench.element_errors(data, pnp, groups)
    assert set(errors) == {"d1", "d2", "d3", "mq", "mc", "md", "mn0", "mna", "mnb", "mnq", "r1", "r3a", "r3b",
                           "r2", "r4", "q1", "q2", "q3", "forcing"}
    assert errors["mnq"][:, 0] == pytest.approx([-1 / 21, 1 / 21, 0.0], abs=1e-12)
    assert errors["q3"][:, 1] == pytest.approx([math.sqrt(2) - 1, 1 / math.sqrt(2) - 1, 0.0], abs=1e-12)
    # offsets of 0.3, -0.1 and 0.1, 0.3 mV, each less the mean of the copies
    assert errors["forcing"] == pytest.approx(np.array([[2e-4, -1e-4], [-2e-4, 1e-4]]), abs=1e-12)

    data["v(forcing_1_vc)"] = np.array([0.8, 0.7])
    with pytest.raises(bench.BenchError):
        bench.element_errors(data, pnp, groups)
    del data["v(forcing_1_vc)"]
    with pytest.raises(KeyError):
        bench.element_errors(data, pnp, groups)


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
