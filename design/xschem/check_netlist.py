#!/usr/bin/env python3
import re
import sys
from pathlib import Path

# ct_amp.spice and ct_analog.spice instantiate the cells by position
PORTS = {
    "ct_core": "VDD VSS PGATE VA VB VOUT",
    "ct_amp_input": "VDD VSS INP INM TAIL LOADP LOADM",
    "ct_amp_output": "VDD VSS TAIL LOADP OUT PGATE VA VB INP INM IBIAS HOLD HOLDB CAL CALB CMP IBSU FLOORB",
    "ct_amp_bias": "VDD VSS KICK IBIAS IBSU",
    "ct_trim_dac": "VDD VSS PGATE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL LOADP LOADM",
    "ct_startup": "VDD VSS PGATE VA IBIAS IBSU LOADP KICK SUPPLY_OK CORE_OK PROTECT FLOORB",
    "ct_filter": "VOUT VREF VSS PROTECT",
}


def problems(schematic, netlist):
    cell = schematic.stem
    if cell not in PORTS:
        return [f"no expected ports for {cell} in {Path(__file__).name}"]
    if not netlist.is_file() or netlist.stat().st_size == 0:
        return [f"xschem wrote no netlist {netlist}"]
    text = netlist.read_text()
    found = []
    if "IS MISSING" in text:
        found += [line.strip() for line in text.splitlines() if "IS MISSING" in line]

    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line)

    subckts = [line.split()[1:] for line in statements if line.split()[0].lower() == ".subckt"]
    if subckts != [[cell] + PORTS[cell].split()]:
        found.append(f".subckt lines {subckts}, expected {cell} {PORTS[cell]}")

    nets = set()
    for line in statements:
        if line.startswith("."):
            continue
        name = line.split()[0]
        keys = dict(re.findall(r"(\w+)=(\S+)", line))
        if re.search(r"\ssky130_fd_pr__[np]fet", line):
            absent = [key for key in ("ad", "as", "pd", "ps") if key not in keys]
            if absent:
                found.append(f"{name}: no {' '.join(absent)}")
        # every repeated device must be its own instance with its own mismatch draw
        if keys.get("m", "1") != "1" or keys.get("mult", "1") != "1":
            found.append(f"{name}: m or mult is not 1")
        head = re.split(r"\s(?:sky130_fd_pr__\S+|\d\S*)", line)[0]
        nets.update(head.split()[1:])

    for net in sorted(nets):
        if re.fullmatch(r"net\d+(\[\d+\])?", net):
            found.append(f"net {net} has no label")
    # two labels joined by a wire leave only one of the names in the netlist
    labels = set(re.findall(r"\blab=([A-Za-z_]\w*)(?=[\s}])", schematic.read_text()))
    for label in sorted(labels - nets - set(PORTS[cell].split())):
        found.append(f"label {label} names no net, so it is shorted to another")
    return found


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: check_netlist.py CELL.sch CELL.spice")
    found = problems(Path(sys.argv[1]), Path(sys.argv[2]))
    for problem in found:
        print(f"{sys.argv[2]}: {problem}", file=sys.stderr)
    sys.exit(1 if found else 0)
