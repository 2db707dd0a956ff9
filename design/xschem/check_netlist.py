import re
import sys
from pathlib import Path


def statements(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def problems(path):
    text = path.read_text() if path.is_file() else ""
    if not text.strip():
        return [f"{path}: no netlist"]
    found = []
    subckt = ends = 0
    for statement in statements(text):
        if "IS MISSING" in statement:
            found.append(f"missing symbol: {statement.strip()}")
        tokens = statement.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        subckt += head == ".subckt"
        ends += head == ".ends"
        if re.search(r"\bsky130_fd_pr__[np]fet", statement):
            keys = {token.split("=", 1)[0].lower() for token in tokens if "=" in token}
            absent = [key for key in ("ad", "as", "pd", "ps") if key not in keys]
            if absent:
                found.append(f"{tokens[0]}: junction area {', '.join(absent)} missing")
    if subckt != 1 or ends != 1:
        found.append(f"expected one .subckt and one .ends, found {subckt} and {ends}")
    return found


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: check_netlist.py CELL.spice")
    found = problems(Path(sys.argv[1]))
    if found:
        sys.exit(f"{sys.argv[1]}:\n  " + "\n  ".join(found))
