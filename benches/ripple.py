#!/usr/bin/env python3
"""ripple: mean-code shift of four inputs near each of codes 341 and 682 under a supply ripple."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402

LEAD = 1
INPUTS = 8
GROUP = 4
CONVERSIONS = LEAD + 2 * INPUTS
STOP_NS = 8605
NAMES = ["v(clk)", "v(vinp_src)", "v(vinn_src)", "v(xdut.clkc)", "v(xdut.xcore.topp)", "v(xdut.xcore.topn)"] + [
    f"v(dout{bit})" for bit in range(records.BITS)]


def figures(record, vddd):
    levels = records.applied_inputs(record, CONVERSIONS)[LEAD:]
    if any(abs(clean - rippled) > 1e-9 for clean, rippled in zip(levels[:INPUTS], levels[INPUTS:])):
        raise records.RecordError("the rippled inputs differ from the clean ones")
    codes = records.read_codes(record, CONVERSIONS, vddd)[LEAD:]
    clean, rippled = codes[:INPUTS], codes[INPUTS:]
    shifts = records.mean_shift(clean, rippled, GROUP)
    # the first clean conversion's last residue moves with every device, so it shows mismatch
    # acting where the codes read alike
    residue = records.residues(record, LEAD, vddd)[-1]
    return clean, rippled, shifts, residue


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"]))
    try:
        record = records.read_wrdata(folder / "ripple.dat", NAMES, STOP_NS)
        clean, rippled, shifts, residue = figures(record, vddd)
    except records.RecordError as failure:
        print(f"ripple: {failure}", file=sys.stderr)
        return 1
    print(f"ripple: clean {clean}, rippled {rippled}, shifts {shifts}", file=sys.stderr)
    print(f"residue_mv = {residue * 1e3:.4f}")
    print(f"shift_lsb = {max(shifts):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
