import argparse
import csv
import math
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
NOMINAL_SWEEP = f"dc temp {ct.NOMINAL_TEMP:g} {ct.NOMINAL_TEMP:g} 1"
LOOP_GAIN = 1e5
GATE_BELOW_SUPPLY = 1.25
UNIT_VOLTS = 0.1
DRAIN_STEP = 0.1
# gate loop of the mirror fixtures, in volts per uA of error
GATE_GAIN = 100.0
FIXTURE_CODES = (15, 16, 17)
MIDDLE_CODE = 16
# each bit alone, against code 0, at three temperatures only, because every code costs a new balance
STEP_CODES = (0, 1, 2, 4, 8)
STEP_SWEEP = "dc temp -40 85 62.5"
REPLICAS = 40
# each copy of the forcing amplifier costs as much as the rest of a replica, so fewer are drawn
FORCING_REPLICAS = 20
AMPLIFIERS = 30
# past the eighth, a shape of the seeded amplifiers carries under 1e-4 of their variance
AMPLIFIER_SHAPES = 8
DEVICE_SHAPES = 3
MISMATCH_SEED = 11
DRAWS = 1000
DRAW_SEED = 20261225
CALIBRATION_TEMP = ct.NOMINAL_TEMP
NOISE_BAND = (10.0, 100e3)
PIN_LOAD = "2p"
STRINGS = {"r1": ("VB", "VE"), "r3a": ("VA", "VSS"), "r3b": ("VB", "VSS"), "r2": ("VOUT", "VSS")}
MIRRORS = {"d1": "VA", "d2": "VB", "d3": "VOUT"}
EMITTERS = {"q1": "VA", "q2": "VE"}
# the correction's groups, by the node that each feeds
CORRECTION_MIRRORS = {"mq": "VQ"}
CORRECTION_EMITTERS = {"q3": "VQ"}
CORRECTION_STRINGS = {"r4": ("VC", "VQ")}
SINKS = {"mna": "VA", "mnb": "VB", "mnq": "VQ"}
CORRECTION_NODES = ("VC", "VQ")
# gate and drain of each group of the copy chain, the inner nodes by their role
COPIES = {"mc": ("CGATE", "VC"), "md": ("CGATE", "SINK"), "mn0": ("SINK", "SINK"), "mna": ("SINK", "VA"),
          "mnb": ("SINK", "VB"), "mnq": ("SINK", "VQ")}
IDEAL_COPIES = ct.Copies(1.0, 1.0, 1.0, 1.0, ct.Drift(0.0), ct.Drift(0.0), ct.Drift(0.0))
BIASED = ("PGATE", "VA", "VB", "VE", "VOUT", "VQ")
DEVICE_PROBES = ["v(qlow)", "v(qhigh)", "i(vqlow)", "i(vqhigh)", "i(vunit)"]
# copies of the chain in the forcing fixture, each a group, a tag, its gate and its drain against the diode's node
HELD_COPIES = [("mc", "ce", "CGATE", 0.0), ("md", "de", "CGATE", 0.0), ("mn0", "n0e", "SINK", 0.0),
               ("mna", "mnae", "SINK", 0.0), ("mnb", "mnbe", "SINK", 0.0), ("mnq", "mnqe", "SINK", 0.0),
               ("md", "dlow", "CGATE", -DRAIN_STEP), ("md", "dhigh", "CGATE", DRAIN_STEP),
               ("mna", "nlow", "SINK", -DRAIN_STEP), ("mna", "nhigh", "SINK", DRAIN_STEP)]
FORCING_PROBES = ["v(offset)", "v(sink)", "v(cgate)", "i(vfq)"] + [f"i(v{tag})" for _, tag, _, _ in HELD_COPIES] \
    + [f"i(v{name}d)" for name in SINKS]
SUPPLIES = ("VDD", "VSS")
# every device on these nodes must belong to a group above, or be the forcing amplifier's gate, since the
# model has an equation for no other
MODELLED_NODES = ("VA", "VB", "VE", "VOUT", "VC", "VQ")
CORE_PROBES = ["v(va)", "v(vb)", "v(vout)", "v(pg)"]
OFFSET_RANGE = 50e-3
# the default reltol of 1e-3 leaves VOUT of the core uncertain by 0.4 mV, a quarter of the agreement row
TOLERANCE = ".option reltol=1e-5"
# A seeded amplifier can miss its operating point from scratch, and the transient that ngspice then falls
# back on leaves the start-up's delay node half charged. Every amplifier fixture therefore guesses the
# amplifier's own gate a little below the core's gate at the first point, sweeps upwards from -40 C, where
# the gate is lowest, and allows more Newton iterations. A guess above the gate sends ngspice into gmin
# stepping at most points. The 10 pS from each node to ground moves the offset by under 3 uV.
GATE_GUESS_BELOW = 0.02
SETTLING = [".option rshunt=1e11", ".option itl1=400 itl2=400"]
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
    """Devices of ct_core in the groups that the model describes. A core with the correction also has its
    copy chain and, under "forcing", every other device of the cell that is not a dummy."""
    ports, devices = netlist.read_subckt(path, "ct_core")
    corrected = bool(netlist.on_nodes(devices, CORRECTION_NODES))
    mirrors = netlist.mirror_groups(devices, "PGATE", "VDD")
    emitters = netlist.emitter_groups(devices)
    tops = {top for top, _ in list(STRINGS.values()) + list(CORRECTION_STRINGS.values())}
    strings = netlist.resistor_strings(devices, ports, tops)
    named = [(MIRRORS, mirrors), (EMITTERS, emitters), (STRINGS, strings)]
    if corrected:
        named += [(CORRECTION_MIRRORS, mirrors), (CORRECTION_EMITTERS, emitters), (CORRECTION_STRINGS, strings)]
    groups = {name: found.get(node) for table, found in named for name, node in table.items()}
    if corrected:
        groups.update(copy_groups(devices))
    missing = [name for name, group in groups.items() if not group]
    if missing:
        raise BenchError(f"ct_core has no {', '.join(missing)} in {path}")

    known = {id(device) for group in groups.values() for device in group}
    if corrected:
        chain = {id(device) for name in ("mc", "md", "mn0") for device in groups[name]}
        groups["forcing"] = [device for device in devices if (id(device) not in known or id(device) in chain)
                             and not netlist.is_dummy(device, SUPPLIES)]
        inputs = [node for node in ("VA", "VC") if not any(
            netlist.is_mos(device) and device.nodes[1].upper() == node for device in groups["forcing"])]
        if inputs:
            raise BenchError(f"ct_core has no forcing amplifier input on {', '.join(inputs)}")
    gates = {id(device) for device in groups.get("forcing", []) if netlist.gate_only(device, MODELLED_NODES)}
    others = [device.name for device in netlist.on_nodes(devices, MODELLED_NODES)
              if id(device) not in known and id(device) not in gates]
    if others:
        raise BenchError(f"ct_core has {', '.join(others)} on {', '.join(MODELLED_NODES)}, which the model "
                         f"does not describe")
    return groups


def copy_groups(devices):
    """MC, the pfets that feed VC, MD on their gate, the diode MN0 that MD feeds, and the sinks on MN0's gate."""
    feeds = [device for device in devices if netlist.is_mos(device) and "VC" in netlist.channel(device)
             and "pfet" in device.model.lower()]
    gates = {device.nodes[1].upper() for device in feeds}
    if len(gates) != 1:
        raise BenchError(f"VC is fed by pfets on {len(gates)} gates, where the model knows one (MC)")
    gate = gates.pop()
    pfets = netlist.mirror_groups([device for device in devices if "pfet" in device.model.lower()], gate, "VDD")
    groups = {"mc": pfets.pop("VC")}
    if len(pfets) != 1:
        raise BenchError(f"MC's gate {gate} drives pfets on {', '.join(sorted(pfets)) or 'no node'}, where the "
                         f"model knows one (MD)")
    sink, groups["md"] = pfets.popitem()
    nfets = netlist.mirror_groups([device for device in devices if "nfet" in device.model.lower()], sink, "VSS")
    groups["mn0"] = nfets.get(sink)
    groups.update({name: nfets.get(node) for name, node in SINKS.items()})
    return groups


def copy_nodes(groups):
    """The gate of MC and MD, and the diode's node, by their names in the netlist."""
    return {"CGATE": groups["mc"][0].nodes[1].upper(), "SINK": groups["mn0"][0].nodes[1].upper()}


def core_units(groups):
    """Units in each pnp group and resistor string, every pnp one unit and every resistor another."""
    emitters = [name for name in list(EMITTERS) + list(CORRECTION_EMITTERS) if name in groups]
    strings = [name for name in list(STRINGS) + list(CORRECTION_STRINGS) if name in groups]
    units = {name: netlist.unit_count(groups[name], name) for name in emitters + strings}
    for kind in [emitters, strings]:
        shapes = {netlist.unit(groups[name][0]) for name in kind}
        if len(shapes) != 1:
            raise BenchError(f"{', '.join(kind)} are not built from one unit: {sorted(shapes)}")
    return units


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


def following(temps, values):
    """A source that follows a node of the model over temperature."""
    points = ", ".join(f"{temp:g}, {value:.9g}" for temp, value in zip(temps, values))
    return f"pwl(temper, {points})"


# device fixtures

def devices_deck(env, groups, units):
    """One pnp unit at Q1's current and at a Q2 unit's, and one resistor unit, over temperature.

    Q1 runs at VT ln(Q2/Q1 units) over R1, so the emitter currents follow the unit's own current in the deck.
    """
    lines = ["* crown-trim pnp and resistor units over temperature"] + cells(env)
    resistor = groups["r1"][0]
    lines += [f"vunit unit 0 {UNIT_VOLTS}", resistor.line("unit", ["unit", "0"] + ["0"] * (len(resistor.nodes) - 2))]
    ptat = (f"{math.log(units['q2'] / units['q1']) * ct.BOLTZMANN / ct.CHARGE:.9g}*(temper + {ct.KELVIN:g})"
            f"*abs(i(vunit))/{units['r1'] * UNIT_VOLTS:.9g}")
    pnp = groups["q1"][:1]
    for level, share in [("qlow", units["q1"] / units["q2"]), ("qhigh", 1.0)]:
        lines += [f"b{level} 0 {level}_s i = {share:.9g}*{ptat}", f"v{level} {level}_s {level} 0"]
        lines += renamed(pnp, level, {"VSS": "0", EMITTERS["q1"]: level})
    return "\n".join(lines + control(["save " + " ".join(DEVICE_PROBES), SWEEP,
                                      "wrdata devices.txt " + " ".join(DEVICE_PROBES)])) + "\n"


def read_devices(folder):
    data = measure.read_wrdata(folder / "devices.txt", DEVICE_PROBES)
    temps = data["scale"]
    low, high = data["i(vqlow)"], data["i(vqhigh)"]
    pnp = ct.Pnp.fit(temps, low, data["v(qlow)"], high, data["v(qhigh)"])
    error = max(np.abs(pnp.vbe(low, temps) - data["v(qlow)"]).max(),
                np.abs(pnp.vbe(high, temps) - data["v(qhigh)"]).max())
    ohms = UNIT_VOLTS / np.abs(data["i(vunit)"])
    resistor = ct.Drift.fit(temps, ohms)
    return pnp, resistor, error, np.abs(resistor.at(temps) / ohms - 1).max()


def gate_loop(tag, vdd, drain, target):
    """A copy of M2 whose gate an ideal loop moves until M2 gives target (uA) to the drain source."""
    start = vdd - GATE_BELOW_SUPPLY
    return [f"v{tag} {tag}_d {drain} 0",
            f"bg{tag} pg 0 v = max(0, min({vdd}, {start:.4g} + {GATE_GAIN:g}*(i(v{tag})*1e6 - {target})))",
            f".nodeset v(pg)={start:.4g}"]


def mirror_copy(groups, name, tag, drain):
    node = {**MIRRORS, **CORRECTION_MIRRORS}[name]
    return [f"v{tag} {tag}_d {drain} 0"] + renamed(groups[name], tag, {"VDD": "vdd", "PGATE": "pg", node: f"{tag}_d"})


def mirror_names(groups):
    return ["d1", "d3"] + [name for name in CORRECTION_MIRRORS if name in groups]


def mirrors_deck(env, vdd, groups, current, drain):
    """M2 and its copies at 27 C on one gate, all drains at VB, with M2 at the core's current."""
    lines = ["* crown-trim mirrors at 27 C"] + cells(env) + [f"vdd vdd 0 {vdd}", f"vdrain drain 0 {drain:.9g}"]
    lines += gate_loop("m2", vdd, "drain", f"{current * 1e6:.9g}")
    lines += renamed(groups["d2"], "m2", {"VDD": "vdd", "PGATE": "pg", MIRRORS["d2"]: "m2_d"})
    for name in mirror_names(groups):
        lines += mirror_copy(groups, name, f"c{name}", "drain")
    probes = ["i(vm2)"] + [f"i(vc{name})" for name in mirror_names(groups)]
    return "\n".join(lines + control(["save " + " ".join(probes), NOMINAL_SWEEP,
                                      "wrdata mirrors.txt " + " ".join(probes)])) + "\n"


def read_mirrors(folder, current, names):
    """Each copy's current for each unit of M2's."""
    data = measure.read_wrdata(folder / "mirrors.txt", ["i(vm2)"] + [f"i(vc{name})" for name in names])
    if data["scale"].size != 1 or abs(data["scale"][0] - ct.NOMINAL_TEMP) > 1e-9:
        raise BenchError(f"the mirror fixture ran at {data['scale']} C, not at 27 C alone")
    reference = float(data["i(vm2)"][0])
    if abs(reference / current - 1) > 1e-3:
        raise BenchError(f"the mirror fixture holds M2 at {reference:.4g} A against {current:.4g} A")
    return {name: float(data[f"i(vc{name})"][0]) / reference for name in names}


def gate_deck(env, vdd, groups, temps, point, output="gate"):
    """M2 at the model's current and VB over temperature, which gives PGATE, and two more copies a drain
    step below and above VB, which give the mirrors' output conductance."""
    lines = ["* crown-trim mirror gate over temperature"] + cells(env) + [f"vdd vdd 0 {vdd}"]
    lines += [f"bdrain drain 0 v = {following(temps, point.vb)}",
              f"btarget target 0 v = {following(temps, point.current * 1e6)}"]
    lines += gate_loop("m2", vdd, "drain", "v(target)")
    lines += renamed(groups["d2"], "m2", {"VDD": "vdd", "PGATE": "pg", MIRRORS["d2"]: "m2_d"})
    for tag, step in [("low", -DRAIN_STEP), ("high", DRAIN_STEP)]:
        lines.append(f"b{tag} {tag} 0 v = {following(temps, point.vb + step)}")
        lines += mirror_copy(groups, "d2", f"m{tag}", tag)
    probes = ["v(pg)", "i(vm2)", "i(vmlow)", "i(vmhigh)"]
    return "\n".join(lines + control(["save " + " ".join(probes), SWEEP,
                                      f"wrdata {output}.txt " + " ".join(probes)])) + "\n"


def read_gate(folder, temps, point, output="gate"):
    data = measure.read_wrdata(folder / f"{output}.txt", ["v(pg)", "i(vm2)", "i(vmlow)", "i(vmhigh)"])
    same_temperatures(data, temps, "gate")
    if np.abs(data["i(vm2)"] / point.current - 1).max() > 1e-3:
        raise BenchError("the gate fixture does not hold M2 at the model's current")
    conductance = (data["i(vmlow)"] - data["i(vmhigh)"]) / (2 * DRAIN_STEP * data["i(vm2)"])
    if np.any(conductance <= 0):
        raise BenchError("the gate fixture gives M2 more current with less drain voltage")
    return data["v(pg)"], ct.Drift.fit(temps, conductance)


def same_temperatures(data, temps, name):
    if data["scale"].size != temps.size or not np.allclose(data["scale"], temps):
        raise BenchError(f"{name} has other temperatures than the model")


# the forcing amplifier and the copy chain

def held_copy(groups, name, tag, gate, level):
    """A copy of a group with its gate on gate and its drain held at level through an ammeter v{tag}."""
    roles = copy_nodes(groups)
    gate_node, drain_node = (roles.get(node, node) for node in COPIES[name])
    mapping = {"VDD": "vdd", "VSS": "0", gate_node: gate, drain_node: f"{tag}_d"}
    if gate_node == drain_node:
        del mapping[gate_node]
        mapping[drain_node] = f"{tag}_d"
    return [f"bh{tag} {tag}_h 0 v = {level}", f"v{tag} {tag}_d {tag}_h 0"] + renamed(groups[name], tag, mapping)


def forcing_copy(groups, tag, shared):
    """The forcing amplifier with MC, MD, MN0 and R4; the core's nodes on the shared nets."""
    return renamed(groups["forcing"] + groups["r4"], tag, {"VDD": "vdd", "VSS": "0", **shared})


def inner(tag, groups, name):
    """The net of a copy's inner node, as ngspice names it."""
    return f"{tag}_{copy_nodes(groups)[name] if name in ('CGATE', 'SINK') else name}".lower()


def bias_sources(temps, nodes):
    return [f"b{name.lower()} bias_{name.lower()} 0 v = {following(temps, nodes[name])}" for name in BIASED]


def forcing_deck(env, vdd, groups, temps, nodes):
    """The forcing amplifier alone on the model's VA, gate and VQ, over temperature and at 27 C.

    Copies of the chain on its gates give each ratio with the drains on the diode's node, the output
    conductances a drain step either side of it, and the sinks' currents at the model's drains.
    """
    lines = ["* crown-trim forcing amplifier and copy chain"] + cells(env) + [f"vdd vdd 0 {vdd}"]
    lines += bias_sources(temps, nodes)
    shared = {name: f"bias_{name.lower()}" for name in BIASED}
    shared["VQ"] = "f_q"
    lines += ["vfq f_q bias_vq 0"] + forcing_copy(groups, "f", shared)
    cgate, sink = inner("f", groups, "CGATE"), inner("f", groups, "SINK")
    gates = {"CGATE": cgate, "SINK": sink}
    for name, tag, gate, step in HELD_COPIES:
        lines += held_copy(groups, name, tag, gates[gate], f"v({sink}) {step:+g}")
    for name, node in SINKS.items():
        lines += held_copy(groups, name, f"{name}d", sink, f"v(bias_{node.lower()})")
    lines += [f"boffset offset 0 v = v({inner('f', groups, 'VC')}) - v(bias_va)", f"bsink sink 0 v = v({sink})",
              f"bcgate cgate 0 v = v({cgate})"]
    probes = " ".join(FORCING_PROBES)
    steps = [f"save {probes}", SWEEP, f"wrdata forcing.txt {probes}", NOMINAL_SWEEP, f"wrdata forcing_27c.txt {probes}"]
    return "\n".join(lines + control(steps)) + "\n"


def read_forcing(folder, temps, model_current):
    """The forcing amplifier's offset, the chain's ratios at 27 C and its conductances over temperature, the
    gate of MC and MD, and the sinks' gains at the model's drains."""
    data = measure.read_wrdata(folder / "forcing.txt", FORCING_PROBES)
    same_temperatures(data, temps, "the forcing fixture")
    nominal = measure.read_wrdata(folder / "forcing_27c.txt", FORCING_PROBES)
    if nominal["scale"].size != 1 or abs(nominal["scale"][0] - ct.NOMINAL_TEMP) > 1e-9:
        raise BenchError(f"the forcing fixture's second run is at {nominal['scale']} C, not at 27 C alone")
    current = data["i(vfq)"]
    if np.any(current <= 0) or np.abs(current / model_current - 1).max() > 0.2:
        raise BenchError("the forcing fixture's R4 current is far from the model's, so it is not running")
    if np.abs(data["v(offset)"]).max() > OFFSET_RANGE:
        raise BenchError(f"the forcing amplifier is {np.abs(data['v(offset)']).max() * 1e3:.3g} mV off")

    def ratio(top, bottom):
        return float(np.abs(nominal[f"i(v{top})"][0] / nominal[f"i(v{bottom})"][0]))

    def conductance(low, high, middle, sign):
        values = sign * (np.abs(data[f"i(v{high})"]) - np.abs(data[f"i(v{low})"])) / (2 * DRAIN_STEP)
        if np.any(values <= 0):
            raise BenchError(f"the copies {low} and {high} give more current with less drain voltage")
        return ct.Drift.fit(temps, values / np.abs(data[f"i(v{middle})"]))

    copies = ct.Copies(md=ratio("de", "ce"), mna=ratio("mnae", "n0e"), mnb=ratio("mnbe", "n0e"),
                       mnq=ratio("mnqe", "n0e"), pfet=conductance("dlow", "dhigh", "de", -1),
                       nfet=conductance("nlow", "nhigh", "mnae", 1), sink=ct.Drift.fit(temps, data["v(sink)"]))
    direct = np.array([np.abs(data[f"i(v{name}d)"]) / current for name in SINKS])
    return copies, data["v(offset)"], data["v(cgate)"], direct


def core_model(folder, env, vdd, groups, units, temps):
    """The core from its device fixtures, the gate voltage that carries its current, and the forcing
    amplifier's gate and diode node for the mismatch copies."""
    run(folder, "devices", devices_deck(env, groups, units))
    pnp, resistor, pnp_error, resistor_error = read_devices(folder)
    fits = {"pnp_fit_error_uv": pnp_error * 1e6, "resistor_fit_error_ppm": resistor_error * 1e6}

    # M2's current at zero offset hardly depends on M3, the drains or the correction, so a first core
    # with ideal mirrors places the mirror fixture
    ideal = ct.Mirrors(1.0, 1.0, ct.Drift(0.0))
    first = ct.solve_core(ct.Core(pnp, resistor, units, ideal), ct.NOMINAL_TEMP)
    run(folder, "mirrors", mirrors_deck(env, vdd, groups, float(first.current), float(first.vb)))
    ratios = read_mirrors(folder, float(first.current), mirror_names(groups))

    # ideal copies and no offset then place the gate and forcing fixtures
    corrected = "forcing" in groups
    branches = [ct.Correction(ratios["mq"], IDEAL_COPIES, [ct.NOMINAL_TEMP], [0.0])] if corrected else []
    point = ct.solve_core(ct.Core(pnp, resistor, units, ct.Mirrors(ratios["d1"], ratios["d3"], ct.Drift(0.0)),
                                  branches), temps)
    run(folder, "gate", gate_deck(env, vdd, groups, temps, point))
    pgate, conductance = read_gate(folder, temps, point)
    mirrors = ct.Mirrors(ratios["d1"], ratios["d3"], conductance)
    if not corrected:
        return ct.Core(pnp, resistor, units, mirrors), pgate, fits, {}

    placed = ct.Core(pnp, resistor, units, mirrors, branches)
    point = ct.solve_core(placed, temps)
    branch = branches[0].solve(placed, temps, point.va, point.vb, point.current, ct.Mismatch())
    nodes = bias(temps, point, pgate, branch)
    run(folder, "forcing", forcing_deck(env, vdd, groups, temps, nodes))
    copies, offset, cgate, direct = read_forcing(folder, temps, branch.current)
    correction = ct.Correction(ratios["mq"], copies, temps, offset)

    # the gate again at the corrected core's current, which the copies and the offset move by about 0.2 percent
    point = ct.solve_core(ct.Core(pnp, resistor, units, mirrors, [correction]), temps)
    run(folder, "gate_corrected", gate_deck(env, vdd, groups, temps, point, "gate_corrected"))
    pgate, conductance = read_gate(folder, temps, point, "gate_corrected")
    core = ct.Core(pnp, resistor, units, ct.Mirrors(ratios["d1"], ratios["d3"], conductance), [correction])

    # the chain's equations against the sinks' currents at the model's drains in the same fixture
    gains = copies.sinks(temps, nodes["VA"] + offset, (nodes["VA"], nodes["VB"], nodes["VQ"]), ct.Mismatch())
    fits["copy_fit_error_ppm"] = np.abs(np.array(gains) / direct - 1).max() * 1e6
    return core, pgate, fits, {"CGATE": cgate, "SINK": copies.sink.at(temps)}


def core_deck(env, vdd, probes=CORE_PROBES):
    """The whole core on an ideal loop, only to compare with the model."""
    lines = ["* crown-trim core on an ideal loop, swept over temperature"] + cells(env)
    lines += [f"vdd vdd 0 {vdd}", "xcore vdd 0 pg va vb vout ct_core"] + ideal_loop(vdd)
    steps = ["save " + " ".join(probes), SWEEP, "wrdata core.txt " + " ".join(probes)]
    return "\n".join(lines + control(steps)) + "\n"


def read_core(folder, temps, probes=CORE_PROBES):
    data = measure.read_wrdata(folder / "core.txt", probes)
    same_temperatures(data, temps, "the core")
    if np.abs(data["v(vb)"] - data["v(va)"]).max() > 1e-5:
        raise BenchError("the core's ideal loop leaves VA and VB apart")
    if data["v(vout)"].min() < 0.5:
        raise BenchError(f"the core has VOUT down to {data['v(vout)'].min():.3g} V, so it is not running")
    return data


def circuit_sweep(env, folder, vdd, code):
    """The whole circuit at a held code over temperature, in the power-up bench's own deck.

    It runs under the model's failure patterns, because at ff a point can need true gmin stepping after
    dynamic gmin stepping gives up. The power-up bench still checks the sweep for a resting start-up.
    """
    _, temps, vref = powerup.sweep(env, folder, vdd, code, [TOLERANCE], FAILURES)
    return temps, vref


# amplifier fixtures

def amplifier_deck(env, vdd, code, temps, va, pgate, output, header=None, sweep=SWEEP, steps=False):
    """The amplifier, its DAC and its start-up at one code, on the model's VA and gate over temperature,
    and then at each of the step codes if asked.

    The core is a table here, because the ideal loop and the amplifier's own self-biased cells in one
    deck defeat the operating point search at ff.
    """
    lines = [f"* crown-trim amplifier at code {code}, swept over temperature"] + cells(env, header) + SETTLING
    lines += [f"vdd vdd 0 {vdd}", f"bva va 0 v = {following(temps, va)}", f"bpg pg 0 v = {following(temps, pgate)}"]
    lines += trim_sources("a", code, vdd) + amplifier("a", "va", "pg", trim_nodes("a"))
    lines += ["boffset offset 0 v = v(vb_a) - v(va)", gate_nodeset("a", np.interp(sweep_temperatures(sweep)[0], temps, pgate))]
    commands = ["save v(offset)", sweep, f"wrdata {output}.txt v(offset)"]
    for step in STEP_CODES if steps else ():
        commands += [f"alter vt{bit}_a dc={vdd if step >> bit & 1 else 0}" for bit in range(ct.BITS)]
        commands += [STEP_SWEEP, f"wrdata {output}_code{step}.txt v(offset)"]
    return "\n".join(lines + control(commands)) + "\n"


def gate_nodeset(tag, pgate):
    """A first guess for the amplifier's own gate, which reaches DC only through the loop switch."""
    return f".nodeset v(px_{tag})={float(pgate) - GATE_GUESS_BELOW:.6g}"


def read_steps(folder, name, offset, seed_temps):
    """Each bit's step (V) over the seed temperatures, a row a bit, from its own code against code 0; bit 4
    from the mid-scale sweep. The step sweep's temperatures are interpolated in between."""
    points = sweep_temperatures(STEP_SWEEP)
    codes = {code: read_offset(folder, f"{name}_code{code}", points) for code in STEP_CODES}
    rows = [codes[1 << bit] - codes[0] for bit in range(ct.BITS - 1)]
    rows.append(np.interp(points, seed_temps, offset) - codes[0])
    return np.array([np.interp(seed_temps, points, row) for row in rows])


def read_offset(folder, name, temps):
    """VB - VA at balance over temperature, in rising order whichever way the deck swept."""
    data = measure.read_wrdata(folder / f"{name}.txt", ["v(offset)"])
    order = np.argsort(data["scale"])
    data = {key: values[order] for key, values in data.items()}
    same_temperatures(data, temps, name)
    if np.abs(data["v(offset)"]).max() > OFFSET_RANGE:
        raise BenchError(f"{name} is {np.abs(data['v(offset)']).max() * 1e3:.3g} mV off, so it is not running")
    return data["v(offset)"]


def at_temperature(values, temps, temp):
    return float(np.interp(temp, temps, values))


def at_column(values, temps, temp):
    """Each row of values, read at temp."""
    values = np.atleast_2d(values)
    return np.array([np.interp(temp, temps, row) for row in values])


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


# device mismatch over temperature

def bias(temps, point, pgate, branch=None, inner=None):
    """Node voltages and emitter currents of the model's core at zero offset, over temperature, with those of
    the correction and the forcing amplifier's inner nodes if given."""
    nodes = {"PGATE": pgate, "VA": point.va, "VB": point.vb, "VE": point.ve, "VOUT": point.vout,
             "VSS": np.zeros_like(temps), "IQ1": point.q1, "IQ2": point.q2}
    if branch is not None:
        nodes.update({"VC": branch.vc, "VQ": branch.vq, "IQ3": branch.q3})
    nodes.update(inner or {})
    return nodes


def current_groups(groups):
    """Gate and drain of each group whose error is a current, M1 to M3 and those of the correction."""
    table = {name: ("PGATE", node) for name, node in {**MIRRORS, **CORRECTION_MIRRORS}.items()}
    table.update(COPIES)
    return {name: ends for name, ends in table.items() if name in groups}


def elements_deck(env, header, vdd, groups, temps, nodes):
    """Copies of each mirror, string and pnp group of the core and of the forcing amplifier, each copy its
    own mismatch draw, on the model's operating point over temperature."""
    corrected = "forcing" in groups
    biased = ["PGATE", "VA", "VB", "VE", "VOUT"] + (["VC", "VQ", "CGATE", "SINK"] if corrected else [])
    roles = copy_nodes(groups) if corrected else {}
    lines = ["* crown-trim core devices over mismatch"] + cells(env, header) + [f"vdd vdd 0 {vdd}"]
    lines += [f"b{node.lower()} bias_{node.lower()} 0 v = {following(temps, nodes[node])}" for node in biased]
    shared = {node: f"bias_{node.lower()}" for node in biased}
    shared["VSS"] = "0"
    strings = {**STRINGS, **(CORRECTION_STRINGS if corrected else {})}
    emitters = {**EMITTERS, **(CORRECTION_EMITTERS if corrected else {})}
    probes = ["v(bias_va)"] if corrected else []
    for copy in range(REPLICAS):
        for name, (gate, drain) in current_groups(groups).items():
            tag = f"{name}_{copy}"
            mapping = {"VDD": "vdd", "VSS": "0", roles.get(gate, gate): shared[gate]}
            mapping[roles.get(drain, drain)] = f"{tag}_d"
            lines.append(f"v{tag} {tag}_d {shared[drain]} 0")
            lines += renamed(groups[name], tag, mapping)
            probes.append(f"i(v{tag})")
        for name, (top, bottom) in strings.items():
            tag = f"{name}_{copy}"
            lines.append(f"v{tag} {tag}_t {shared[top]} 0")
            lines += renamed(groups[name], tag, {top: f"{tag}_t", bottom: shared[bottom], "VSS": "0"})
            probes.append(f"i(v{tag})")
        for name, node in emitters.items():
            tag = f"{name}_{copy}"
            lines.append(f"b{tag} 0 {tag}_e i = {following(temps, nodes['I' + name.upper()])}")
            lines += renamed(groups[name], tag, {"VSS": "0", node: f"{tag}_e"})
            probes.append(f"v({tag}_e)")
        if corrected and copy < FORCING_REPLICAS:
            tag = f"forcing_{copy}"
            lines += forcing_copy(groups, tag, {node: shared[node] for node in BIASED})
            probes.append(f"v({inner(tag, groups, 'VC')})")
    steps = ["save " + " ".join(probes), SEED_SWEEP, "wrdata elements.txt " + " ".join(probes)]
    return "\n".join(lines + control(steps)) + "\n", probes


def element_errors(data, pnp, groups):
    """Relative error of each copy against the mean of the copies, as rows over temperature: the current
    for mirrors and strings, the saturation current for pnps; and the forcing amplifier's offset (V)."""
    temps = data["scale"]
    corrected = "forcing" in groups
    errors = {}
    for name in list(current_groups(groups)) + list(STRINGS) + (list(CORRECTION_STRINGS) if corrected else []):
        currents = np.abs([data[f"i(v{name}_{copy})"] for copy in range(REPLICAS)])
        errors[name] = currents / currents.mean(axis=0) - 1
    for name in list(EMITTERS) + (list(CORRECTION_EMITTERS) if corrected else []):
        vbe = np.array([data[f"v({name}_{copy}_e)"] for copy in range(REPLICAS)])
        errors[name] = np.exp(-(vbe - vbe.mean(axis=0)) / pnp.slope(temps)) - 1
    if corrected:
        offsets = np.array([data[f"v({inner(f'forcing_{copy}', groups, 'VC')})"] - data["v(bias_va)"]
                            for copy in range(FORCING_REPLICAS)])
        if np.abs(offsets).max() > OFFSET_RANGE:
            raise BenchError(f"a forcing amplifier copy is {np.abs(offsets).max() * 1e3:.3g} mV off")
        errors["forcing"] = offsets - offsets.mean(axis=0)
    return errors


def linearity_deck(env, vdd, nodes):
    """The amplifier balanced at every code, at the corner's temperature."""
    lines = ["* crown-trim trim linearity"] + cells(env) + SETTLING
    lines += [f"vdd vdd 0 {vdd}", f"vva va 0 {nodes['VA']:.9g}", f"vpg pg 0 {nodes['PGATE']:.9g}"]
    lines += trim_sources("a", 0, vdd) + amplifier("a", "va", "pg", trim_nodes("a"))
    lines.append(gate_nodeset("a", nodes["PGATE"]))
    steps = []
    for code in range(2 ** ct.BITS):
        steps += [f"alter vt{bit}_a dc={vdd if code >> bit & 1 else 0}" for bit in range(ct.BITS)]
        steps += ["op", f"let offset_{code} = v(vb_a) - v(va)", f"print offset_{code}"]
    return "\n".join(lines + control(steps)) + "\n"


def linearity(folder, env, vdd, nodes, trim):
    run(folder, "linearity", linearity_deck(env, vdd, nodes))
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


def noise_deck(env, vdd, nodes, band=NOISE_BAND):
    """Noise of the core with an ideal loop, of the amplifier balanced at its input, and of the filter."""
    lines = ["* crown-trim block noise"] + cells(env)
    lines += [f"vdd vdd 0 {vdd} ac 1", "xcore vdd 0 pg va vb vout ct_core"] + ideal_loop(vdd) + ["",
              f"vva vaa 0 {nodes['VA']:.9g}", f"vpg pga 0 {nodes['PGATE']:.9g}"]
    lines += trim_sources("a", MIDDLE_CODE, vdd) + amplifier("a", "vaa", "pga", trim_nodes("a"))
    lines.append(gate_nodeset("a", nodes["PGATE"]))
    lines += ["", f"vfin fin 0 {nodes['VOUT']:.9g} ac 1", "xfilter fin fref 0 0 ct_filter", f"cpin fref 0 {PIN_LOAD}"]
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


def spreads(folder, env, vdd, groups, core, temps, nodes, nominal_offset):
    """Each device group's relative error, a row for each seeded copy, and the seeded amplifiers' offset and
    trim steps (V) less the nominal one's, each row the offset followed by the steps of bits 0 to 4."""
    header = mismatch_header(env, folder, MISMATCH_SEED)
    deck, probes = elements_deck(env, header, vdd, groups, temps, nodes)
    run(folder, "elements", deck)
    data = measure.read_wrdata(folder / "elements.txt", probes)
    seed_temps = data["scale"]
    errors = element_errors(data, core.pnp, groups)

    name = "amplifier_steps"
    run(folder, name, amplifier_deck(env, vdd, MIDDLE_CODE, temps, nodes["VA"], nodes["PGATE"], name,
                                     sweep=SEED_SWEEP, steps=True))
    nominal = np.concatenate([np.interp(seed_temps, temps, nominal_offset),
                              read_steps(folder, name, read_offset(folder, name, seed_temps), seed_temps).ravel()])

    # one amplifier a run, since a deck of many copies takes gigabytes
    rows = []
    for seed in range(MISMATCH_SEED + 1, MISMATCH_SEED + 1 + AMPLIFIERS):
        name = f"amplifier_seed{seed}"
        deck = amplifier_deck(env, vdd, MIDDLE_CODE, temps, nodes["VA"], nodes["PGATE"], name,
                              mismatch_header(env, folder, seed), SEED_SWEEP, steps=True)
        run(folder, name, deck)
        offset = read_offset(folder, name, seed_temps)
        rows.append(np.concatenate([offset, read_steps(folder, name, offset, seed_temps).ravel()]))
    return errors, np.array(rows) - nominal, seed_temps


def noise(folder, env, vdd, nodes, gain, band=NOISE_BAND):
    run(folder, "noise", noise_deck(env, vdd, nodes, band))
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


def tilt_ppm(core, temps, mismatch):
    """Slope (ppm/C of the mean) that an error adds to Vref at zero offset."""
    plain = ct.solve_core(core, temps).vout
    moved = ct.solve_core(core, temps, mismatch=mismatch).vout
    return np.polyfit(temps, moved - plain, 1)[0] / plain.mean() * 1e6


def trim_at(trim, temps, temp):
    return ct.Trim(offset=at_temperature(trim.offset, temps, temp), unit=at_temperature(trim.unit, temps, temp))


def draws(core, temps, trim, shapes, amplifier_shapes, seed_temps, corner_temp):
    """A thousand draws of every device group's error and of the amplifier's offset and trim steps over
    temperature, each a sum of its seeded runs' principal shapes, calibrated at the corner and at 27 C."""
    rng = np.random.default_rng(DRAW_SEED)

    def drawn(shape):
        return rng.normal(size=(DRAWS, shape.shape[0])) @ shape

    def spread(rows):
        return np.array([np.interp(temps, seed_temps, row) for row in rows])

    curves = {name: spread(drawn(shape)) for name, shape in shapes.items()}
    amplifier = drawn(amplifier_shapes).reshape(DRAWS, ct.BITS + 1, seed_temps.size)
    curves["offset"] = spread(amplifier[:, 0])
    curves["steps"] = np.stack([spread(amplifier[:, 1 + bit]) for bit in range(ct.BITS)], axis=-1)

    def at(temp):
        values = {name: at_column(values, temps, temp) for name, values in curves.items() if name != "steps"}
        steps = np.stack([at_column(curves["steps"][..., bit], temps, temp) for bit in range(ct.BITS)], axis=-1)
        return ct.Mismatch(steps=steps, **values)

    code, vref, offset, before = ct.calibrate(core, corner_temp, trim_at(trim, temps, corner_temp), at(corner_temp))
    code_27, *_ = ct.calibrate(core, CALIBRATION_TEMP, trim_at(trim, temps, CALIBRATION_TEMP), at(CALIBRATION_TEMP))
    loop, _, _ = ct.closed_loop(core, temps, trim, code_27[:, None], ct.Mismatch(**curves))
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
        writer.writerow(["offset_before_mv", "offset_after_mv", "vref_v", "tc_ppm", "code", "code_27c"])
        for row in zip(result["offset_before_mv"], result["offset_mv"], result["vref_v"], result["tc_ppm"],
                       result["code"], result["code_27c"]):
            writer.writerow([f"{row[0]:.6g}", f"{row[1]:.6g}", f"{row[2]:.7g}", f"{row[3]:.5g}", int(row[4]),
                             int(row[5])])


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


def sweep_temperatures(sweep=SWEEP):
    start, stop, step = (float(word) for word in sweep.split()[2:])
    return np.arange(start, stop + step / 2, step)


def main():
    options = arguments()
    env = powerup.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    corner = env.get("SIGNOFF_CORNER") or ""
    groups = core_groups(env["SIGNOFF_NETLIST"])
    units = core_units(groups)
    temps = sweep_temperatures()

    # core from its devices, and the amplifier on the model's VA and gate
    core, pgate, fits, inner_nodes = core_model(folder, env, vdd, groups, units, temps)
    point = ct.solve_core(core, temps)
    branch = core.branches[0].solve(core, temps, point.va, point.vb, point.current, ct.Mismatch()) \
        if core.branches else None
    nodes = bias(temps, point, pgate, branch, inner_nodes)
    offsets = {}
    for code in FIXTURE_CODES:
        name = f"amplifier_{code}"
        run(folder, name, amplifier_deck(env, vdd, code, temps, point.va, pgate, name))
        offsets[code] = read_offset(folder, name, temps)
    trim = ct.Trim.from_mid_scale(offsets[15], offsets[16], offsets[17])
    here = {name: at_temperature(values, temps, temp) for name, values in nodes.items()}
    gain = float(ct.sensitivity(core, temp))

    # records outside sign-off
    if options.linearity:
        linearity(folder, env, vdd, here, trim_at(trim, temps, temp))
        return
    if options.band:
        freq, density = noise(folder, env, vdd, here, gain, tuple(options.band))
        write_spectrum(folder / "noise_model.csv", freq, density)
        print(f"noise_uvrms = {ct.rms(freq, density, *options.band) * 1e6:.4g}")
        return

    for name, value in fits.items():
        print(f"{name} = {value:.3g}")
    print(f"pnp_xti = {core.pnp.exponent:.4g}")
    print(f"pnp_eg_ev = {core.pnp.band_gap:.4g}")
    print(f"pnp_emission = {core.pnp.emission.value:.5g}")
    print(f"unit_kohm = {core.resistor.value / 1e3:.5g}")
    print(f"unit_tc1_ppm = {core.resistor.tc1 * 1e6:.4g}")
    print(f"mirror_m3 = {core.mirrors.m3:.6g}")
    print(f"mirror_conductance_pct_per_v = {core.mirrors.conductance.at(temp) * 100:.4g}")
    if branch is not None:
        correction = core.branches[0]
        print(f"mirror_mq = {correction.mq:.6g}")
        for name in SINKS:
            print(f"copy_{name} = {getattr(correction.copies, name) * correction.copies.md:.6g}")
        print(f"copy_pfet_pct_per_v = {correction.copies.pfet.at(temp) * 100:.4g}")
        print(f"copy_nfet_pct_per_v = {correction.copies.nfet.at(temp) * 100:.4g}")
        print(f"forcing_offset_mv = {at_temperature(correction.offset, temps, temp) * 1e3:.4g}")
        print(f"correction_ua = {at_temperature(branch.current, temps, temp) * 1e6:.4g}")
        print(f"correction_min_mv = {np.min(branch.vc - branch.vq) * 1e3:.4g}")
        print(f"forcing_gain_mv_per_mv = {float(ct.forcing_gain(core, temp)):.4g}")
        print(f"q3_tilt_ppm_per_pct = {tilt_ppm(core, temps, ct.Mismatch(q3=0.01)):.4g}")

    unit = at_temperature(trim.unit, temps, temp)
    code, *_ = ct.calibrate(core, CALIBRATION_TEMP, trim_at(trim, temps, CALIBRATION_TEMP))
    code = int(np.asarray(code).item())
    print(f"sensitivity_mv_per_mv = {gain:.4g}")
    print(f"lsb_mv = {abs(unit) * 1e3:.4g}")
    print(f"amplifier_offset_mv = {at_temperature(trim.offset, temps, temp) * 1e3:.4g}")
    carry = (offsets[16] - trim.input_offset(16)) / trim.unit
    print(f"mid_scale_error_lsb = {np.abs(carry).max():.4g}")
    print(f"code = {code}")

    # the core alone on an ideal loop, against the model's core at zero offset
    probes = CORE_PROBES + (["v(xcore.vq)"] if branch is not None else [])
    run(folder, "core", core_deck(env, vdd, probes))
    alone = read_core(folder, temps, probes)
    print(f"core_error_mv = {np.abs(point.vout - alone['v(vout)']).max() * 1e3:.4g}")
    if branch is not None:
        print(f"vq_error_mv = {np.abs(branch.vq - alone['v(xcore.vq)']).max() * 1e3:.4g}")
    print(f"pgate_error_mv = {np.abs(pgate - alone['v(pg)']).max() * 1e3:.4g}")

    # model against the whole circuit at the same held code
    vref_model, _, _ = ct.closed_loop(core, temps, trim, code)
    circuit_temps, vref_circuit = circuit_sweep(env, folder, vdd, code)
    if circuit_temps.size != temps.size or not np.allclose(circuit_temps, temps):
        raise BenchError("the circuit sweep and the model have other temperatures")
    error = np.abs(vref_model - vref_circuit)
    print(f"vref_model_27c_v = {np.interp(CALIBRATION_TEMP, temps, vref_model):.6g}")
    print(f"vref_circuit_27c_v = {np.interp(CALIBRATION_TEMP, temps, vref_circuit):.6g}")
    print(f"vref_error_mv = {error.max() * 1e3:.4g}")
    print(f"vref_error_worst_c = {temps[np.argmax(error)]:g}")

    # thousand draws
    errors, amplifiers, seed_temps = spreads(folder, env, vdd, groups, core, temps, nodes, offsets[MIDDLE_CODE])
    for name, rows in errors.items():
        sigma = np.std(at_column(rows, seed_temps, temp), ddof=1)
        print(f"sigma_{name}_mv = {sigma * 1e3:.4g}" if name in ct.VOLTS else f"sigma_{name}_pct = {sigma * 100:.4g}")
    offset = amplifiers[:, :seed_temps.size]
    print(f"sigma_offset_mv = {np.std(at_column(offset, seed_temps, temp), ddof=1) * 1e3:.4g}")
    drift = (offset[:, -1] - offset[:, 0]) / (seed_temps[-1] - seed_temps[0])
    print(f"offset_drift_sigma_uv_per_c = {np.std(drift, ddof=1) * 1e6:.4g}")
    steps = amplifiers[:, seed_temps.size:].reshape(-1, ct.BITS, seed_temps.size)
    print(f"sigma_bit4_step_uv = {np.std(at_column(steps[:, 4], seed_temps, temp), ddof=1) * 1e6:.4g}")
    shapes = {name: ct.offset_shapes(rows, DEVICE_SHAPES) for name, rows in errors.items()}
    result = draws(core, temps, trim, shapes, ct.offset_shapes(amplifiers, AMPLIFIER_SHAPES), seed_temps, temp)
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
    print(f"tc_draw_min_ppm = {result['tc_ppm'].min():.4g}")
    print(f"tc_draw_median_ppm = {np.median(result['tc_ppm']):.4g}")
    print(f"tc_draw_p95_ppm = {np.percentile(result['tc_ppm'], 95):.4g}")
    print(f"tc_draw_max_ppm = {result['tc_ppm'].max():.4g}")
    print(f"yield_pct = {shares['yield_pct']:.4g}")

    # noise
    freq, density = noise(folder, env, vdd, here, gain)
    write_spectrum(folder / "noise_model.csv", freq, density)
    print(f"noise_uvrms = {ct.rms(freq, density, *NOISE_BAND) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, netlist.NetlistError, ct.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
