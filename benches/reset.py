import os
import sys
from pathlib import Path

import measure

PULSE_LIMIT = 1.5
PROBES = ["v(vdd)", "v(rst_n)", "v(reference)"]
FAST_PROBES = PROBES + ["v(xdut.xsplit.va)"]


def main(fast):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")

    # fast ramp: the core must run whenever RST_N is high
    if fast:
        data = measure.read_wrdata(Path(folder) / "reset_fast.txt", FAST_PROBES)
        share = measure.core_at_release_pct(data["scale"], data["v(vdd)"], data["v(rst_n)"], data["v(reference)"],
                                            data["v(xdut.xsplit.va)"])
        print(f"core_at_release_pct = {share:.4g}")
        return

    data = measure.read_wrdata(Path(folder) / "reset.txt", PROBES)
    release, pulses, floor = measure.reset_release(data["scale"], data["v(vdd)"], data["v(rst_n)"],
                                                   data["v(reference)"], below=PULSE_LIMIT)
    print(f"release_v = {release:.6g}")
    print(f"pulses = {pulses}")
    print(f"logic_floor_v = {floor:.4g}")


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["fast"]):
        sys.exit("usage: reset.py [fast]")
    try:
        main(sys.argv[1:] == ["fast"])
    except measure.MeasureError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
