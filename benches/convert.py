#!/usr/bin/env python3
"""convert: codes of eleven DC inputs, their minimax error, the 256 pair's settling and wrong decisions."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402

CONVERSIONS = 11
STOP_NS = 5605
NAMES = list(records.CONVERTER.values()) + ["v(vinp_src)", "v(vinn_src)", records.VCMB, records.VCM_PIN]


def figures(record, vdd, vddd):
    levels = records.applied_inputs(record, CONVERSIONS)
    codes = records.read_codes(record, CONVERSIONS, vddd)
    settling = [records.settling_lsb(record, conversion, vddd) for conversion in range(CONVERSIONS)]
    tops = [records.residues(record, conversion, vddd) for conversion in range(CONVERSIONS)]
    wrong = sum(records.wrong_decisions(code, residues) for code, residues in zip(codes, tops))
    return {
        "levels": levels,
        "codes": codes,
        "err_lsb": records.convert_error(levels, codes),
        "settle_lsb": records.worst(settling),
        "wrong_decisions": wrong,
        # the mid-scale conversion's last residue moves with every device of the array and
        # the comparator, so it shows mismatch acting where the codes read alike
        "residue_mv": tops[CONVERSIONS // 2][-1] * 1e3,
        "vcmb_error_mv": records.worst([abs(error) for error in records.common_mode_errors(record, CONVERSIONS)]) * 1e3,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    try:
        record = records.read_wrdata(folder / "convert.dat", NAMES, STOP_NS)
        result = figures(record, vdd, vddd)
    except records.RecordError as failure:
        print(f"convert: {failure}", file=sys.stderr)
        return 1
    with open(folder / "convert_points.txt", "w") as out:
        out.write("input_v code\n")
        for level, code in zip(result["levels"], result["codes"]):
            out.write(f"{level:.6f} {code}\n")
    print(f"convert: codes {result['codes']}", file=sys.stderr)
    print(f"residue_mv = {result['residue_mv']:.4f}")
    print(f"settle_lsb = {result['settle_lsb']:.4f}")
    print(f"wrong_decisions = {result['wrong_decisions']}")
    print(f"err_lsb = {result['err_lsb']:g}")
    print(f"vcmb_error_mv = {result['vcmb_error_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
