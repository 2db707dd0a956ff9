import os
import sys
from pathlib import Path

import measure

PROBES = ["v(vdd)", "v(rst_n)", "v(reference)", "v(xdut.xsplit.va)"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    data = measure.read_wrdata(Path(folder) / "reset_fast.txt", PROBES)
    share = measure.core_at_release_pct(data["scale"], data["v(vdd)"], data["v(rst_n)"], data["v(reference)"],
                                        data["v(xdut.xsplit.va)"])
    print(f"core_at_release_pct = {share:.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"reset_fast: {error}", file=sys.stderr)
        sys.exit(1)
