import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path.cwd()
SAR_VVP = ROOT / "build" / "rtl" / "ct_sar.vvp"
LEVELS = [ROOT / "design" / "spice" / "ct_amp.spice", ROOT / "design" / "spice" / "ct_analog.spice"]

RAMP = 20e-6
SOURCE_OHMS = 10
STOP = 100e-6
SETTLE_WINDOW = 10e-6
SWEEP_AGREEMENT_MV = 1.0
RECORD_TAIL = 100e-6
DIP_EDGE = 1e-6
DIP_HOLD = 10e-6
FIRST_DIP = 90e-6
DIP_RECOVERY = 75e-6
BITS = ["trim4", "trim3", "trim2", "trim1", "trim0"]
INNER = "xdut.xsplit"
GLITCH_LEAD = 50e-9
GLITCH_WINDOW = 10e-6
PROBES = ["v(sup)", "v(ready)", "v(vref)", f"v({INNER}.va)", f"v({INNER}.vb)", "i(vsup)"] + \
    [f"v({INNER}.{bit})" for bit in BITS] + ["v(hold_d)", f"v({INNER}.vout)"]
RECORD_PROBES = PROBES + ["v(vdd)", "v(rst_n)", f"v({INNER}.cal)"]
FAILURES = [r"\berror\b", r"Transient op started", r"gmin stepping failed", r"source stepping failed",
            r"timestep too small"]


class BenchError(RuntimeError):
    pass


def environment():
    values = {}
    for key in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]:
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
        values[key] = os.environ[key]
    return values


def dut_lines(supply):
    # the dut comes first in every deck, so that a mismatch sample draws the same devices
    return [
        f"vsup sup 0 {supply}",
        f"rsup sup vdd {SOURCE_OHMS}",
        "xdut vdd 0 vref hold_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d cmp rst_n ct_analog",
        "cpin vref 0 2p",
    ]


def includes(env):
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in LEVELS]
    return lines


def powerup_deck(env, name, vdd, temp, supply=None, stop=STOP, probes=PROBES):
    half = vdd / 2
    supply = supply or f"pwl(0 0 {RAMP} {vdd})"
    lines = ["* crown-trim power-up with the SAR in co-simulation"] + includes(env) + dut_lines(supply)
    lines += [
        "",
        "* bench supply for the clock and READY buffers, kept off the measured current",
        f"vbench vbench 0 {vdd}",
        f"vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)",
        "rclk clk_source clk_in 1k",
        "xclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_1",
        "",
        "* sar",
        "asar_in [clk rst_n cmp] [d_clk d_rst_n d_cmp] sar_adc",
        "asar [d_clk d_rst_n d_cmp] [d_hold d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ready] sar_logic",
        "asar_out [d_hold d_cal d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ready]",
        "+ [hold_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d ready_d] sar_dac",
        "xready ready_d 0 0 vbench vbench ready sky130_fd_sc_hd__buf_1",
        "cready ready 0 20f",
        f".model sar_adc adc_bridge in_low={half:.4g} in_high={half:.4g} rise_delay=10p fall_delay=10p",
        '.model sar_logic d_cosim simulation="ivlng" sim_args=["ct_sar.vvp"] delay=0.3n',
        f".model sar_dac dac_bridge out_low=0 out_high={vdd} out_undef={half:.4g} t_rise=1n t_fall=1n",
        "",
        ".control",
        "set num_threads=1",
        f"set temp={temp}",
        "save " + " ".join(probes),
        f"tran 10n {stop}",
        f"wrdata {name}.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_deck(env, vdd, code, options=()):
    lines = ["* crown-trim temperature sweep at a held trim code"] + includes(env) + dut_lines(f"{vdd}")
    lines += list(options)
    lines += ["", "* logic levels of the held code, loop closed"]
    lines += ["vhold hold_d 0 0", "vcal cal_d 0 0"]
    for index, bit in enumerate(BITS):
        level = vdd if code >> (4 - index) & 1 else 0
        lines.append(f"v{bit} {bit}_d 0 {level}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "dc temp -40 85 5",
        f"wrdata sweep.txt v(vref) v({INNER}.va) v({INNER}.vb) v({INNER}.core_ok)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, deck, failures=FAILURES):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {folder / name}.log")
    for pattern in failures:
        if re.search(pattern, log, re.IGNORECASE):
            raise BenchError(f"{name}: '{pattern}' in the ngspice log, see {folder / name}.log")


def powerup(env, folder, name, vdd, temp, probes=PROBES):
    ngspice(folder, name, powerup_deck(env, name, vdd, temp, probes=probes))
    data = measure.read_wrdata(folder / f"{name}.txt", probes)
    t = data["scale"]
    # the supply is taken ahead of its source impedance, which a 1.62 V corner would never cross
    supply, ready, vref = data["v(sup)"], data["v(ready)"], data["v(vref)"]
    t_ready = measure.ready_time_us(t, supply, ready, vref, supply_level=1.62, tolerance=0.005,
                                    final_window=SETTLE_WINDOW)
    start, stop = t[-1] - SETTLE_WINDOW, t[-1]

    # glitch on VOUT as the loop closes at the end of calibration, beyond the move that the new code makes
    _, hold_falls = measure.logic_edges(t, data["v(hold_d)"], np.full_like(t, vdd))
    if not hold_falls.size:
        raise BenchError("HOLD never falls, so the calibration did not end")
    glitch = measure.excursion_after(t, data[f"v({INNER}.vout)"], hold_falls[-1], GLITCH_LEAD, GLITCH_WINDOW)
    return {
        "t_ready_us": t_ready,
        "vref_v": measure.mean_window(t, vref, start, stop),
        "offset_mv": measure.offset_mv(t, data[f"v({INNER}.vb)"], data[f"v({INNER}.va)"], start, stop),
        "idd_ua": -1e6 * measure.mean_window(t, data["i(vsup)"], start, stop),
        "code": code_in(data, vdd, start, stop),
        "hold_glitch_mv": glitch * 1e3,
    }


def sweep(env, folder, vdd, code, options=(), failures=FAILURES):
    ngspice(folder, "sweep", sweep_deck(env, vdd, code, options), failures)
    data = measure.read_wrdata(folder / "sweep.txt", ["v(vref)", f"v({INNER}.va)", f"v({INNER}.vb)",
                                                      f"v({INNER}.core_ok)"])
    temps, vref = data["scale"], data["v(vref)"]

    # the start-up must rest at every point, or its kick holds the core away from its own bias
    resting = data[f"v({INNER}.core_ok)"] > 0.9 * vdd
    if not resting.all():
        raise BenchError(f"CORE_OK is low at {temps[~resting][0]:g} C in the sweep, so the start-up kicks the core")
    return measure.box_tc_ppm(temps, vref), temps, vref


def code_in(data, vdd, start, stop):
    t = data["scale"]
    levels = [measure.mean_window(t, data[f"v({INNER}.{bit})"], start, stop) for bit in BITS]
    return measure.decode_code(levels, vdd)


def record(env, folder, name, vdd, temp, supply, stop):
    ngspice(folder, name, powerup_deck(env, name, vdd, temp, supply=supply, stop=stop, probes=RECORD_PROBES))
    data = measure.read_wrdata(folder / f"{name}.txt", RECORD_PROBES)
    t = data["scale"]

    # READY is buffered from the bench supply, RST_N and CAL from the ramped pin
    ready = measure.logic_edges(t, data["v(ready)"], np.full_like(t, vdd))
    reset = measure.logic_edges(t, data["v(rst_n)"], data["v(vdd)"])
    cal = measure.logic_edges(t, data[f"v({INNER}.cal)"], data["v(vdd)"])
    return data, ready, reset, cal


def pin_at(data, time):
    return float(np.interp(time, data["scale"], data["v(vdd)"]))


def slow_ramp(env, folder, vdd, temp, ramp):
    stop = ramp + RECORD_TAIL
    data, ready, reset, cal = record(env, folder, "slow_ramp", vdd, temp, f"pwl(0 0 {ramp} {vdd})", stop)
    t, vref = data["scale"], data["v(vref)"]
    if not ready[0].size:
        raise BenchError("READY never rises")
    if not reset[0].size or not cal[0].size or not cal[1].size:
        raise BenchError("RST_N or CAL never switches")
    release = reset[0][-1]
    start, stop = t[-1] - SETTLE_WINDOW, t[-1]
    peak_time, peak = measure.window_peak(t, vref, t[0], t[-1])
    return {
        "release_v": pin_at(data, release),
        "search_start_v": pin_at(data, cal[0][-1]),
        "search_end_v": pin_at(data, cal[1][-1]),
        "ready_us": ready[0][0] * 1e6,
        "ready_supply_v": pin_at(data, ready[0][0]),
        "ready_rises": ready[0].size,
        "ready_before_release": int(np.count_nonzero(ready[0] < release)),
        "t_ready_us": measure.ready_time_us(t, data["v(sup)"], data["v(ready)"], vref, supply_level=1.62,
                                            tolerance=0.005, final_window=SETTLE_WINDOW),
        "vref_v": measure.mean_window(t, vref, start, stop),
        "vref_peak_v": peak,
        "vref_peak_supply_v": pin_at(data, peak_time),
        "code": code_in(data, vdd, start, stop),
    }


def dips(env, folder, vdd, temp, level):
    # a dip straight back, then one held at the bottom, each once READY is up
    first = FIRST_DIP
    second = first + 2 * DIP_EDGE + DIP_RECOVERY
    stop = second + 2 * DIP_EDGE + DIP_HOLD + DIP_RECOVERY + SETTLE_WINDOW
    points = [(0, 0), (RAMP, vdd),
              (first, vdd), (first + DIP_EDGE, level), (first + 2 * DIP_EDGE, vdd),
              (second, vdd), (second + DIP_EDGE, level), (second + DIP_EDGE + DIP_HOLD, level),
              (second + 2 * DIP_EDGE + DIP_HOLD, vdd)]
    supply = "pwl(" + " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points) + ")"
    data, ready, reset, _ = record(env, folder, "dip", vdd, temp, supply, stop)
    t, vref = data["scale"], data["v(vref)"]
    ready_level = data["v(ready)"] > 0.5 * vdd

    for name, start in [("first", first), ("second", second)]:
        if not ready_level[np.searchsorted(t, start)]:
            raise BenchError(f"READY is not up when the {name} dip starts")
    if not ready_level[-1]:
        raise BenchError("READY is not back at the end of the record")

    # the final value comes after the second dip, once READY is back and Vref has settled
    later = t >= second
    start, end = t[-1] - SETTLE_WINDOW, t[-1]
    final = measure.mean_window(t, vref, start, end)
    settle = measure.ready_time_us(t[later], data["v(sup)"][later], data["v(ready)"][later], vref[later],
                                   supply_level=1.62, tolerance=0.005, final_window=SETTLE_WINDOW)
    figures = {
        "vref_before_v": measure.mean_window(t, vref, first - SETTLE_WINDOW, first),
        "code_before": code_in(data, vdd, first - SETTLE_WINDOW, first),
        "vref_peak_v": measure.window_peak(t, vref, first, end)[1],
        "ready_false_us": measure.ready_false_us(t, data["v(ready)"], np.full_like(t, vdd), vref, final,
                                                 tolerance=0.005, t_start=first),
    }
    # when Vref leaves its band and READY and RST_N fall in each dip, where they do
    for name, begin, finish in [("first", first, second), ("second", second, end)]:
        inside = (t >= begin) & (t < finish)
        outside = np.flatnonzero(inside & (np.abs(vref - final) > 0.005 * final))
        if outside.size:
            figures[f"{name}_vref_out_us"] = (t[outside[0]] - begin) * 1e6
        for signal, edges in [("ready", ready[1]), ("reset", reset[1])]:
            falls = edges[(edges >= begin) & (edges < finish)]
            if falls.size:
                figures[f"{name}_{signal}_fall_us"] = (falls[0] - begin) * 1e6
    figures.update({
        "t_ready_us": settle,
        "vref_v": final,
        "code": code_in(data, vdd, start, end),
    })
    return figures


def arguments():
    parser = argparse.ArgumentParser(description="crown-trim power-up with the SAR in co-simulation")
    parser.add_argument("--ramp", type=float, help="record a power-up from a supply ramp of this many seconds")
    parser.add_argument("--dip", type=float, help="two supply dips to this many volts after READY, the second held")
    return parser.parse_args()


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, (int, np.integer)) else f"{key} = {value:.6g}")


def main():
    options = arguments()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    if not SAR_VVP.is_file():
        raise BenchError(f"{SAR_VVP} is missing; run make first")

    # ngspice lowers the case of sim_args, so the model is linked into the run folder
    link = folder / "ct_sar.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(SAR_VVP)

    # two supply dips after a power-up
    if options.dip is not None:
        print_figures(dips(env, folder, vdd, temp, options.dip))
        return
    if options.ramp is not None:
        print_figures(slow_ramp(env, folder, vdd, temp, options.ramp))
        return

    # the datasheet's power-up waveform (signoff sim ... --at waveform=1) also records RST_N and CAL
    probes = RECORD_PROBES if os.environ.get("SIGNOFF_WAVEFORM") else PROBES
    figures = powerup(env, folder, "powerup", vdd, temp, probes)
    for key in ["t_ready_us", "vref_v", "offset_mv", "idd_ua", "hold_glitch_mv"]:
        print(f"{key} = {figures[key]:.6g}")
    print(f"code = {figures['code']}")

    at_27 = figures
    if abs(temp - 27) > 1e-6:
        at_27 = powerup(env, folder, "powerup_27c", vdd, 27)
        print(f"code_27c = {at_27['code']}")

    tc, temps, vref = sweep(env, folder, vdd, at_27["code"])
    print(f"tc_ppm = {tc:.6g}")

    # the sweep must see the same mismatch sample and code as the 27 C power-up
    difference = abs(float(np.interp(27.0, temps, vref)) - at_27["vref_v"]) * 1e3
    print(f"sweep_difference_mv = {difference:.4g}")
    if difference > SWEEP_AGREEMENT_MV:
        raise BenchError(f"the sweep at 27 C is {difference:.3g} mV from the power-up, more than {SWEEP_AGREEMENT_MV} mV")
    print(f"vref_min_v = {min(vref):.6g}")
    print(f"vref_max_v = {max(vref):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)
