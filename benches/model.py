import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

import measure
import netlist
import powerup
from powerup import BenchError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import crown_trim as ct  # noqa: E402

AMPLIFIER_LEVEL = powerup.LEVELS[0]
SWEEP = "dc temp -40 85 5"
SEED_STEP = 25.0
SEED_SWEEP = f"dc temp -40 85 {SEED_STEP:g}"
LOOP_GAIN = 1e5
GATE_BELOW_SUPPLY = 1.25
IDEALITY_CURRENTS = (1e-6, 2e-6)
FIXTURE_CODES = (15, 16, 17)
MIDDLE_CODE = 16
REPLICAS = 40
AMPLIFIERS = 30
OFFSET_SHAPES = 3
MISMATCH_SEED = 11
DRAWS = 1000
DRAW_SEED = 20261225
CALIBRATION_TEMP = 27.0
NOISE_BAND = (10.0, 100e3)
PIN_LOAD = "2p"
STRINGS = {"r1": ("VB", "VE"), "r3a": ("VA", "VSS"), "r3b": ("VB", "VSS"), "r2": ("VOUT", "VSS")}
MIRRORS = {"d1": "VA", "d2": "VB", "d3": "VOUT"}
EMITTERS = {"q1": "VA", "q2": "VE"}
CORE_NODES = {"VA": "va", "VB": "vb", "VE": "xcore.ve", "VOUT": "vout", "VSS": "0"}
CORE_PROBES = ["v(va)", "v(vb)", "v(xcore.ve)", "v(vout)", "v(pg)", "i(vr1)", "i(vr3a)", "i(vr3b)", "i(vr2)",
               "v(qlow)", "v(qhigh)"]
OFFSET_RANGE = 50e-3
# the default reltol of 1e-3 leaves VOUT of the core uncertain by 0.4 mV, a quarter of the agreement row
TOLERANCE = ".option reltol=1e-5"
# an operating point that gmin stepping gives up on but true gmin or source stepping then finds is kept,
# because the fixtures' results are checked against their running point
FAILURES = [pattern for pattern in powerup.FAILURES if "gmin" not in pattern]
VREF_LIMITS = {"tt": (0.788, 0.812)}
VREF_CORNERS = (0.784, 0.816)
TC_LIMIT = 50.0
OFFSET_LIMIT = 1e-3


def run(folder, name, deck):
    powerup.ngspice(folder, name, deck, FAILURES)


def control(lines):
    return [".control", "set num_threads=1"] + lines + [".endc", ".end"]


def cells(env, header=None):
    return [f".include {header or env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            f".include {AMPLIFIER_LEVEL}", TOLERANCE]


def core_groups(path):
    ports, devices = netlist.read_subckt(path, "ct_core")
    mirrors = netlist.mirror_groups(devices, "PGATE", "VDD")
    emitters = netlist.emitter_groups(devices)
    strings = netlist.resistor_strings(devices, ports, {top for top, _ in STRINGS.values()})
    groups = {}
    for name, node in MIRRORS.items():
        groups[name] = mirrors.get(node)
    for name, node in EMITTERS.items():
        groups[name] = emitters.get(node)
    for name, ends in STRINGS.items():
        groups[name] = strings.get(ends)
    missing = [name for name, devices in groups.items() if not devices]
    if missing:
        raise BenchError(f"ct_core has no {', '.join(missing)} in {path}")
    return groups


def renamed(devices, tag, mapping):
    """Copies of a group of the core's devices, its ends mapped and its inner nodes made its own."""
    return [device.line(tag, [mapping.get(node.upper(), f"{tag}_{node}") for node in device.nodes])
            for device in devices]


def amplifier(tag, va, pgate, trims):
    """Amplifier, trim DAC and start-up, with OUT fed back onto VB about the core's gate.

    At balance VB - VA equals the offset that puts OUT on the gate, to within one part in the
    amplifier's gain, since OUT sits off the gate by that offset alone.
    """
    def node(name):
        return f"{name}_{tag}"
    return [
        f"xamp_{tag} vdd 0 {va} {node('vb')} {node('px')} {node('out')} {node('lp')} {node('lm')} {node('kick')}"
        f" {node('ibias')} {node('ibsu')} 0 vdd 0 vdd {node('cmp')} {node('floorb')} ct_amp",
        f"xdac_{tag} vdd 0 {pgate} {trims} 0 {node('lp')} {node('lm')} ct_trim_dac",
        f"xstart_{tag} vdd 0 {pgate} {va} {node('ibias')} {node('ibsu')} {node('lp')} {node('kick')}"
        f" {node('sok')} {node('cok')} {node('protect')} {node('floorb')} ct_startup",
        f"bvb_{tag} {node('vb')} 0 v = v({va}) - (v({node('out')}) - v({pgate}))",
    ]


def ideal_loop(vdd):
    """The core's gate moved by an ideal amplifier on VB - VA, held inside the supply.

    Unlimited, the loop also solves with the gate tens of kilovolts high, which ff at -30 C finds.
    """
    start = vdd - GATE_BELOW_SUPPLY
    return [f"bloop pg 0 v = max(0, min({vdd}, {start:.4g} + {LOOP_GAIN:g}*(v(vb) - v(va))))",
            f".nodeset v(va)=0.7 v(vb)=0.7 v(xcore.ve)=0.65 v(pg)={start:.4g} v(vout)=0.8"]


def trim_sources(tag, code, vdd):
    return [f"vt{bit}_{tag} t{bit}_{tag} 0 {vdd if code >> bit & 1 else 0}" for bit in reversed(range(ct.BITS))]


def trim_nodes(tag):
    return " ".join(f"t{bit}_{tag}" for bit in reversed(range(ct.BITS)))


def core_deck(env, vdd, groups):
    """The core on an ideal loop, with copies of its strings and of Q1 biased as in the core."""
    lines = ["* crown-trim core on an ideal loop, swept over temperature"] + cells(env)
    lines += [f"vdd vdd 0 {vdd}", "xcore vdd 0 pg va vb vout ct_core"] + ideal_loop(vdd) + [""]
    for name, (top, bottom) in STRINGS.items():
        lines += [f"e{name} {name}_copy 0 {CORE_NODES[top]} 0 1", f"v{name} {name}_top {name}_copy 0"]
        mapping = {top: f"{name}_top", "VSS": "0"}
        if bottom != "VSS":
            lines.append(f"e{name}b {name}_bottom 0 {CORE_NODES[bottom]} 0 1")
            mapping[bottom] = f"{name}_bottom"
        lines += renamed(groups[name], name, mapping)
    for level, current in zip(["qlow", "qhigh"], IDEALITY_CURRENTS):
        lines.append(f"i{level} 0 {level} {current}")
        lines += renamed(groups["q1"], level, {"VSS": "0", "VA": level})
    steps = ["save " + " ".join(CORE_PROBES), SWEEP, "wrdata core.txt " + " ".join(CORE_PROBES)]
    return "\n".join(lines + control(steps)) + "\n"


def following(temps, values):
    """A source that follows the core's node over temperature."""
    points = ", ".join(f"{temp:g}, {value:.9g}" for temp, value in zip(temps, values))
    return f"pwl(temper, {points})"


def amplifier_deck(env, vdd, code, core, output, header=None, sweep=SWEEP):
    """The amplifier, its DAC and its start-up at one code, on the core's VA and gate over temperature.

    The core is a table here, because the ideal loop and the amplifier's own self-biased cells in one
    deck defeat the operating point search at ff.
    """
    lines = [f"* crown-trim amplifier at code {code}, swept over temperature"] + cells(env, header)
    lines += [f"vdd vdd 0 {vdd}", f"bva va 0 v = {following(core['scale'], core['v(va)'])}",
              f"bpg pg 0 v = {following(core['scale'], core['v(pg)'])}"]
    lines += trim_sources("a", code, vdd) + amplifier("a", "va", "pg", trim_nodes("a"))
    lines += ["boffset offset 0 v = v(vb_a) - v(va)"]
    steps = ["save v(offset)", sweep, f"wrdata {output}.txt v(offset)"]
    return "\n".join(lines + control(steps)) + "\n"


def read_core(folder):
    data = measure.read_wrdata(folder / "core.txt", CORE_PROBES)
    if np.abs(data["v(vb)"] - data["v(va)"]).max() > 1e-5:
        raise BenchError("the core's ideal loop leaves VA and VB apart")
    if data["v(vout)"].min() < 0.5:
        raise BenchError(f"the core has VOUT down to {data['v(vout)'].min():.3g} V, so it is not running")
    temps = data["scale"]
    vt = ct.thermal_voltage(temps)
    ideality = (data["v(qhigh)"] - data["v(qlow)"]) / (vt * np.log(IDEALITY_CURRENTS[1] / IDEALITY_CURRENTS[0]))
    resistance = {name: np.abs(_string_volts(data, top, bottom) / data[f"i(v{name})"])
                  for name, (top, bottom) in STRINGS.items()}
    core = ct.Core(temp_c=temps, vbe=data["v(va)"], dvbe=data["v(va)"] - data["v(xcore.ve)"],
                   vout=data["v(vout)"], ideality=float(np.mean(ideality)), **resistance)
    return core, data


def read_offset(folder, name, temps):
    data = measure.read_wrdata(folder / f"{name}.txt", ["v(offset)"])
    if data["scale"].size != temps.size or not np.allclose(data["scale"], temps):
        raise BenchError(f"{name} has other temperatures than the core")
    if np.abs(data["v(offset)"]).max() > OFFSET_RANGE:
        raise BenchError(f"{name} is {np.abs(data['v(offset)']).max() * 1e3:.3g} mV off, so it is not running")
    return data["v(offset)"]


def _string_volts(data, top, bottom):
    low = 0.0 if bottom == "VSS" else data[f"v({CORE_NODES[bottom]})"]
    return data[f"v({CORE_NODES[top]})"] - low


def at_temperature(values, temps, temp):
    return float(np.interp(temp, temps, values))


def mismatch_header(env, folder, seed):
    """The corner's header with the kit's mismatch switched on, at one of this bench's own fixed seeds."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    text, switched = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\d+", ".param MC_MM_SWITCH=1", text)
    if switched != 1:
        raise BenchError("the header has no single MC_MM_SWITCH line to switch on")
    text = re.sub(r"(?im)^\.option\s+seed\s*=.*$", "", text) + f".option seed={seed}\n"
    path = folder / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def elements_deck(env, header, vdd, groups, bias):
    """Copies of each mirror, string and pnp group of the core, each copy its own mismatch draw."""
    lines = ["* crown-trim core devices over mismatch"] + cells(env, header)
    lines += [f"vdd vdd 0 {vdd}", f"vpg pg 0 {bias['PGATE']:.9g}"]
    probes = []
    for copy in range(REPLICAS):
        for name, node in MIRRORS.items():
            tag = f"{name}_{copy}"
            lines.append(f"v{tag} {tag}_d 0 {bias[node]:.9g}")
            lines += renamed(groups[name], tag, {"VDD": "vdd", "PGATE": "pg", node: f"{tag}_d"})
            probes.append(f"i(v{tag})")
        for name, (top, bottom) in STRINGS.items():
            tag = f"{name}_{copy}"
            lines.append(f"v{tag} {tag}_t 0 {bias[top] - bias[bottom]:.9g}")
            lines += renamed(groups[name], tag, {top: f"{tag}_t", bottom: "0", "VSS": "0"})
            probes.append(f"i(v{tag})")
        for name, node in EMITTERS.items():
            tag = f"{name}_{copy}"
            lines.append(f"i{tag} 0 {tag}_e {bias['I' + name.upper()]:.9g}")
            lines += renamed(groups[name], tag, {"VSS": "0", node: f"{tag}_e"})
            probes.append(f"v({tag}_e)")
    return "\n".join(lines + control(["op", "print " + " ".join(probes)])) + "\n", probes


def linearity_deck(env, vdd, bias):
    """The amplifier balanced at every code, at the corner's temperature."""
    lines = ["* crown-trim trim linearity"] + cells(env)
    lines += [f"vdd vdd 0 {vdd}", f"vva va 0 {bias['VA']:.9g}", f"vpg pg 0 {bias['PGATE']:.9g}"]
    lines += trim_sources("a", 0, vdd) + amplifier("a", "va", "pg", trim_nodes("a"))
    steps = []
    for code in range(2 ** ct.BITS):
        steps += [f"alter vt{bit}_a dc={vdd if code >> bit & 1 else 0}" for bit in range(ct.BITS)]
        steps += ["op", f"let offset_{code} = v(vb_a) - v(va)", f"print offset_{code}"]
    return "\n".join(lines + control(steps)) + "\n"


def linearity(folder, env, vdd, bias, trim):
    run(folder, "linearity", linearity_deck(env, vdd, bias))
    codes = np.arange(2 ** ct.BITS)
    measured = printed(folder, "linearity", [f"offset_{code}" for code in codes])
    unit = float(trim.unit)
    inl = (measured - trim.input_offset(codes)) / unit
    dnl = np.diff(measured) / unit - 1
    with open(folder / "linearity.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "offset_mv", "model_mv", "inl_lsb"])
        for code in codes:
            writer.writerow([code, f"{measured[code] * 1e3:.5g}", f"{trim.input_offset(code) * 1e3:.5g}",
                             f"{inl[code]:.4g}"])
    print(f"inl_max_lsb = {np.abs(inl).max():.4g}")
    print(f"inl_worst_code = {int(np.argmax(np.abs(inl)))}")
    print(f"dnl_max_lsb = {np.abs(dnl).max():.4g}")
    print(f"dnl_worst_step = {int(np.argmax(np.abs(dnl)))}")
    print(f"reversals = {int(np.count_nonzero(np.diff(measured) / unit <= 0))}")


def noise_deck(env, vdd, bias, band=NOISE_BAND):
    """Noise of the core with an ideal loop, of the amplifier balanced at its input, and of the filter."""
    lines = ["* crown-trim block noise"] + cells(env)
    lines += [f"vdd vdd 0 {vdd} ac 1", "xcore vdd 0 pg va vb vout ct_core"] + ideal_loop(vdd) + ["",
              f"vva vaa 0 {bias['VA']:.9g}", f"vpg pga 0 {bias['PGATE']:.9g}"]
    lines += trim_sources("a", MIDDLE_CODE, vdd) + amplifier("a", "vaa", "pga", trim_nodes("a"))
    lines += ["", f"vfin fin 0 {bias['VOUT']:.9g} ac 1", "xfilter fin fref 0 0 ct_filter", f"cpin fref 0 {PIN_LOAD}"]
    sweep = "dec 20 {:g} {:g}".format(*band)
    steps = ["op", f"noise v(vout) vdd {sweep}", "setplot noise1", "wrdata noise_core.txt onoise_spectrum",
             f"noise v(vb_a,vaa) vdd {sweep}", "setplot noise3", "wrdata noise_amplifier.txt onoise_spectrum",
             f"noise v(fref) vfin {sweep}", "setplot noise5", "wrdata noise_filter.txt onoise_spectrum",
             f"ac {sweep}", "let gain = mag(v(fref)/v(fin))", "wrdata filter_gain.txt gain"]
    return "\n".join(lines + control(steps)) + "\n"


def printed(folder, name, probes):
    try:
        log = (Path(folder) / f"{name}.log").read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{name}: cannot read its log ({error})") from None
    values = {}
    for match in re.finditer(r"^(\S+) = (\S+)\s*$", log, re.MULTILINE):
        values[match.group(1).lower()] = match.group(2)
    result = []
    for probe in probes:
        if probe.lower() not in values:
            raise BenchError(f"{name}: {probe} is not in the log")
        try:
            result.append(float(values[probe.lower()]))
        except ValueError:
            raise BenchError(f"{name}: {probe} = {values[probe.lower()]!r} is not a number") from None
    return np.array(result)


def spreads(folder, env, vdd, groups, bias, temp, nominal, nominal_offset):
    temps = nominal["scale"]
    header = mismatch_header(env, folder, MISMATCH_SEED)
    deck, probes = elements_deck(env, header, vdd, groups, bias)
    run(folder, "elements", deck)
    values = dict(zip(probes, printed(folder, "elements", probes)))
    sigma = {}
    for name in list(MIRRORS) + list(STRINGS):
        samples = np.abs([values[f"i(v{name}_{copy})"] for copy in range(REPLICAS)])
        sigma[name] = float(np.std(samples / samples.mean(), ddof=1))
    vt = float(ct.thermal_voltage(temp))
    for name in EMITTERS:
        vbe = np.array([values[f"v({name}_{copy}_e)"] for copy in range(REPLICAS)])
        sigma[name] = float(np.std(np.exp(-(vbe - vbe.mean()) / vt), ddof=1))

    # one amplifier a run, since a deck of many copies takes gigabytes
    seed_temps = np.arange(-40.0, 85.1, SEED_STEP)
    curves = []
    for seed in range(MISMATCH_SEED + 1, MISMATCH_SEED + 1 + AMPLIFIERS):
        name = f"amplifier_seed{seed}"
        deck = amplifier_deck(env, vdd, MIDDLE_CODE, nominal, name, mismatch_header(env, folder, seed), SEED_SWEEP)
        run(folder, name, deck)
        curves.append(read_offset(folder, name, seed_temps))

    # the random part over the core's temperatures, less the nominal amplifier
    nominal_at_seeds = np.interp(seed_temps, temps, nominal_offset)
    offsets = np.array([np.interp(temps, seed_temps, row - nominal_at_seeds) for row in curves])
    sigma["offset"] = float(np.std([np.interp(temp, temps, row) for row in offsets], ddof=1))
    return sigma, offsets


def noise(folder, env, vdd, bias, gain, band=NOISE_BAND):
    run(folder, "noise", noise_deck(env, vdd, bias, band))
    spectra = {}
    for name, vector in [("core", "onoise_spectrum"), ("amplifier", "onoise_spectrum"),
                         ("filter", "onoise_spectrum")]:
        spectra[name] = measure.read_wrdata(folder / f"noise_{name}.txt", [vector])
    response = measure.read_wrdata(folder / "filter_gain.txt", ["gain"])
    freq = spectra["core"]["scale"]
    for data in list(spectra.values()) + [response]:
        if data["scale"].size != freq.size or not np.allclose(data["scale"], freq):
            raise BenchError("the noise runs have different frequencies")
    density = ct.output_noise(freq, spectra["core"]["onoise_spectrum"], spectra["amplifier"]["onoise_spectrum"],
                              response["gain"], spectra["filter"]["onoise_spectrum"], gain)
    return freq, density


def trim_at(trim, temps, temp):
    return ct.Trim(offset=at_temperature(trim.offset, temps, temp), unit=at_temperature(trim.unit, temps, temp))


def draws(core, trim, sigma, offsets, corner_temp):
    """A thousand draws of the core's mismatch, and of the amplifier's offset over temperature as the
    principal shapes of the seeded runs, each calibrated at the corner and at 27 C."""
    rng = np.random.default_rng(DRAW_SEED)
    names = list(MIRRORS) + list(STRINGS) + list(EMITTERS)
    values = {name: rng.normal(0.0, sigma[name], size=(DRAWS, 1)) for name in names}
    shapes = ct.offset_shapes(offsets, OFFSET_SHAPES)
    curves = rng.normal(size=(DRAWS, shapes.shape[0])) @ shapes
    temps = core.temp_c

    def at(temp):
        fields = {name: value[:, 0] for name, value in values.items()}
        offset = np.array([np.interp(temp, temps, row) for row in curves])
        return ct.Mismatch(offset=offset, **fields)

    here = at(corner_temp)
    code, vref, offset, before = ct.calibrate(core.at(corner_temp), trim_at(trim, temps, corner_temp), here)
    code_27, *_ = ct.calibrate(core.at(CALIBRATION_TEMP), trim_at(trim, temps, CALIBRATION_TEMP),
                               at(CALIBRATION_TEMP))
    loop, _, _ = ct.closed_loop(core, trim, code_27[:, None], ct.Mismatch(offset=curves, **values))
    return {"code": code, "vref_v": vref, "offset_mv": offset * 1e3, "offset_before_mv": before * 1e3,
            "tc_ppm": ct.box_tc_ppm(temps, loop), "code_27c": code_27}


def judge(result, vref_limits, unit):
    """Shares of the draws that meet the offset, Vref and temperature rows, and that the trim covers:
    a search that ends inside the codes, or at an end within half a step."""
    low, high = vref_limits
    good = ((np.abs(result["offset_mv"]) <= OFFSET_LIMIT * 1e3) & (result["vref_v"] >= low)
            & (result["vref_v"] <= high) & (result["tc_ppm"] <= TC_LIMIT))
    inside = (result["code"] > 0) & (result["code"] < 2 ** ct.BITS - 1)
    covered = inside | (np.abs(result["offset_mv"]) <= unit * 1e3 / 2)
    return {"yield_pct": 100 * good.mean(), "coverage_pct": 100 * covered.mean()}


def write_draws(path, result):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_before_mv", "offset_after_mv", "vref_v", "tc_ppm", "code"])
        for row in zip(result["offset_before_mv"], result["offset_mv"], result["vref_v"], result["tc_ppm"],
                       result["code"]):
            writer.writerow([f"{row[0]:.6g}", f"{row[1]:.6g}", f"{row[2]:.7g}", f"{row[3]:.5g}", int(row[4])])


def arguments():
    parser = argparse.ArgumentParser(description="crown-trim model against the transistors")
    parser.add_argument("--linearity", action="store_true", help="record the trim's linearity at every code")
    parser.add_argument("--band", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="record the noise spectrum over this band in Hz")
    return parser.parse_args()


def write_spectrum(path, freq, density):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["freq_hz", "density_nv"])
        writer.writerows([f"{f:.6g}", f"{d * 1e9:.5g}"] for f, d in zip(freq, density))


def main():
    options = arguments()
    env = powerup.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    corner = env.get("SIGNOFF_CORNER") or ""
    groups = core_groups(env["SIGNOFF_NETLIST"])

    # block parameters
    run(folder, "core", core_deck(env, vdd, groups))
    core, nominal = read_core(folder)
    offsets = {}
    for code in FIXTURE_CODES:
        name = f"amplifier_{code}"
        run(folder, name, amplifier_deck(env, vdd, code, nominal, name))
        offsets[code] = read_offset(folder, name, core.temp_c)
    trim = ct.Trim.from_mid_scale(offsets[15], offsets[16], offsets[17])
    temps = core.temp_c
    bias = {"PGATE": at_temperature(nominal["v(pg)"], temps, temp), "VSS": 0.0}
    for node in ["VA", "VB", "VOUT"]:
        bias[node] = at_temperature(nominal[f"v({node.lower()})"], temps, temp)
    bias["VE"] = at_temperature(nominal["v(xcore.ve)"], temps, temp)
    here = core.at(temp)
    bias["IQ1"], bias["IQ2"] = float(here.q1_current[0]), float(here.ptat[0])

    gain = float(ct.sensitivity(here)[0])

    # records outside sign-off
    if options.linearity:
        linearity(folder, env, vdd, bias, trim_at(trim, temps, temp))
        return
    if options.band:
        freq, density = noise(folder, env, vdd, bias, gain, tuple(options.band))
        write_spectrum(folder / "noise_model.csv", freq, density)
        print(f"noise_uvrms = {ct.rms(freq, density, *options.band) * 1e6:.4g}")
        return

    unit = at_temperature(trim.unit, temps, temp)
    code, *_ = ct.calibrate(core.at(CALIBRATION_TEMP), trim_at(trim, temps, CALIBRATION_TEMP))
    code = int(np.asarray(code).item())
    print(f"sensitivity_mv_per_mv = {gain:.4g}")
    print(f"lsb_mv = {abs(unit) * 1e3:.4g}")
    print(f"amplifier_offset_mv = {at_temperature(trim.offset, temps, temp) * 1e3:.4g}")
    carry = (offsets[16] - trim.input_offset(16)) / trim.unit
    print(f"mid_scale_error_lsb = {np.abs(carry).max():.4g}")
    print(f"code = {code}")

    # model against the whole circuit at the same held code
    vref_model, _, _ = ct.closed_loop(core, trim, code)
    _, circuit_temps, vref_circuit = powerup.sweep(env, folder, vdd, code, [TOLERANCE])
    if circuit_temps.size != temps.size or not np.allclose(circuit_temps, temps):
        raise BenchError("the circuit sweep and the core have other temperatures")
    error = np.abs(vref_model - vref_circuit)
    print(f"vref_model_27c_v = {np.interp(CALIBRATION_TEMP, temps, vref_model):.6g}")
    print(f"vref_circuit_27c_v = {np.interp(CALIBRATION_TEMP, temps, vref_circuit):.6g}")
    print(f"vref_error_mv = {error.max() * 1e3:.4g}")

    # thousand draws
    sigma, offsets = spreads(folder, env, vdd, groups, bias, temp, nominal, offsets[MIDDLE_CODE])
    for name, value in sigma.items():
        print(f"sigma_{name}_{'mv' if name == 'offset' else 'pct'} = {value * (1e3 if name == 'offset' else 100):.4g}")
    drift = (offsets[:, -1] - offsets[:, 0]) / (temps[-1] - temps[0])
    print(f"offset_drift_sigma_uv_per_c = {np.std(drift, ddof=1) * 1e6:.4g}")
    result = draws(core, trim, sigma, offsets, temp)
    write_draws(folder / "draws.csv", result)
    shares = judge(result, VREF_LIMITS.get(corner, VREF_CORNERS), abs(unit))
    before = result["offset_before_mv"]
    print(f"offset_before_mean_mv = {before.mean():.4g}")
    print(f"offset_before_sigma_mv = {before.std(ddof=1):.4g}")
    print(f"offset_before_3sigma_mv = {3 * before.std(ddof=1):.4g}")
    print(f"trim_coverage_pct = {shares['coverage_pct']:.4g}")
    print(f"offset_after_max_mv = {np.abs(result['offset_mv']).max():.4g}")
    print(f"vref_draw_min_v = {result['vref_v'].min():.6g}")
    print(f"vref_draw_max_v = {result['vref_v'].max():.6g}")
    print(f"tc_draw_max_ppm = {result['tc_ppm'].max():.4g}")
    print(f"yield_pct = {shares['yield_pct']:.4g}")

    # noise
    freq, density = noise(folder, env, vdd, bias, gain)
    write_spectrum(folder / "noise_model.csv", freq, density)
    print(f"noise_uvrms = {ct.rms(freq, density, *NOISE_BAND) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, netlist.NetlistError, ct.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
