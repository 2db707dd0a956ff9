import os
import sys
from pathlib import Path

import measure

PULSE_LIMIT = 1.5
PROBES = ["v(vdd)", "v(rst_n)", "v(reference)"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    data = measure.read_wrdata(Path(folder) / "reset.txt", PROBES)
    release, pulses, floor = measure.reset_release(data["scale"], data["v(vdd)"], data["v(rst_n)"],
                                                   data["v(reference)"], below=PULSE_LIMIT)
    print(f"release_v = {release:.6g}")
    print(f"pulses = {pulses}")
    print(f"logic_floor_v = {floor:.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
