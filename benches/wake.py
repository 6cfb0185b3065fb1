#!/usr/bin/env python3
"""wake: codes of a +0.8 FS input before power-down and after its release, and the wake-up time."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402

LEAD = 1
BEFORE = 2
ASLEEP = 2
AFTER = 12
CONVERSIONS = LEAD + BEFORE + ASLEEP + AFTER
STOP_NS = 8605
INPUT = 0.8 * records.FULL_SCALE
WINDOW_LSB = 2
# the settled code must lie within 3 % of the full-scale span of 1024 codes from the applied input
INPUT_WINDOW_LSB = 0.03 * records.CODES
RELEASE_NS = 2500
TOPP = records.CONVERTER["topp"]
NAMES = [records.CONVERTER[f"dout{bit}"] for bit in range(records.BITS)] + [records.VCMB, records.VCM_PIN, TOPP]


def figures(codes):
    """Figures from the codes after the lead; t_wake_us is None, with a reason, where no figure holds."""
    if len(codes) != BEFORE + ASLEEP + AFTER:
        raise records.RecordError(f"{len(codes)} codes for {BEFORE + ASLEEP + AFTER} conversions")
    settled = codes[BEFORE - 1]
    awake = codes[BEFORE + ASLEEP:]
    expected = records.CODES // 2 + INPUT / records.LSB
    result = {
        "settled": settled,
        "settled_error_lsb": max(abs(code - settled) for code in awake[-4:]),
        "input_error_lsb": abs(settled - expected),
        "t_wake_us": None,
        "reason": None,
    }
    if result["input_error_lsb"] > INPUT_WINDOW_LSB:
        result["reason"] = (f"settled code {settled} is {result['input_error_lsb']:.1f} LSB from the applied input,"
                            f" over {INPUT_WINDOW_LSB:.2f} LSB")
        return result
    if result["settled_error_lsb"] > WINDOW_LSB:
        result["reason"] = (f"the last four codes {awake[-4:]} miss the settled code {settled}"
                            f" by {result['settled_error_lsb']} LSB")
        return result
    # a conversion sampled on the first falling edge after release ends at the next clock rise
    for index in range(len(awake)):
        if all(abs(code - settled) <= WINDOW_LSB for code in awake[index:]):
            result["t_wake_us"] = (index + 1) * records.PERIOD_NS * 1e-3
            break
    return result


def common_mode(record):
    """The P plate's distance from VCMB as power-down ends, and VCMB's from VCM at the sampling edges after it."""
    time = record["time"]
    release = RELEASE_NS * 1e-9
    plate = records.value_at(time, record[TOPP], release) - records.value_at(time, record[records.VCMB], release)
    errors = records.common_mode_errors(record, CONVERSIONS, first=LEAD + BEFORE + ASLEEP)
    return abs(plate), records.worst([abs(error) for error in errors])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"]))
    try:
        record = records.read_wrdata(folder / "wake.dat", NAMES, STOP_NS)
        codes = records.read_codes(record, CONVERSIONS, vddd)[LEAD:]
        result = figures(codes)
        plate, vcmb = common_mode(record)
    except records.RecordError as failure:
        print(f"wake: {failure}", file=sys.stderr)
        return 1
    print(f"wake: before {codes[:BEFORE]}, asleep {codes[BEFORE:BEFORE + ASLEEP]},"
          f" after {codes[BEFORE + ASLEEP:]}", file=sys.stderr)
    if result["t_wake_us"] is None:
        print(f"wake: no wake-up time, because {result['reason']}", file=sys.stderr)
    else:
        print(f"t_wake_us = {result['t_wake_us']:.3f}")
    print(f"settled_error_lsb = {result['settled_error_lsb']}")
    print(f"input_error_lsb = {result['input_error_lsb']:.1f}")
    print(f"plate_pd_mv = {plate * 1e3:.2f}")
    print(f"vcmb_error_mv = {vcmb * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
