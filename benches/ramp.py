#!/usr/bin/env python3
"""ramp: codes of twelve inputs half an LSB apart across mid-scale, after one lead conversion."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402

LEAD = 1
CONVERSIONS = 13
STOP_NS = 6605
NAMES = ["v(clk)", "v(vinp_src)", "v(vinn_src)"] + [f"v(dout{bit})" for bit in range(records.BITS)]


def figures(record, vddd):
    levels = records.applied_inputs(record, CONVERSIONS)[LEAD:]
    codes = records.read_codes(record, CONVERSIONS, vddd)[LEAD:]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise records.RecordError("the ramp's inputs do not rise")
    return codes, records.ramp_faults(codes)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"]))
    try:
        record = records.read_wrdata(folder / "ramp.dat", NAMES, STOP_NS)
        codes, faults = figures(record, vddd)
    except records.RecordError as failure:
        print(f"ramp: {failure}", file=sys.stderr)
        return 1
    print(f"ramp: codes {codes}", file=sys.stderr)
    print(f"ramp_faults = {faults}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
