#!/usr/bin/env python3
"""decide: the gates and the co-simulated logic converting the same three inputs side by side."""

import os
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import records  # noqa: E402

CONVERSIONS = 3
STOP_NS = 1605
WINDOW_S = (records.PERIOD_NS - records.HIGH_NS) * 1e-9

# a conversion with no tenth RDY is finished by the rising CLK edge
FORCED_NS = records.PERIOD_NS - records.HIGH_NS

# a plate or a comparator output has moved once it leaves its level by this share
MOVE_FRACTION = 0.1
# a bottom plate that steps less than this did not switch
LEAST_STEP_V = 0.1

LIBERTY = {
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ss_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "ff_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
DECISION_CELL = "sky130_fd_sc_hd__dfrtp_1"


def view(dut, suffix):
    names = records.probes(dut, suffix)
    names["clk"] = f"v(clk{suffix})"
    names["stb"] = f"v({dut}.stb)"
    return names


GATES = view("xgates", "_g")
GATES["outp"] = "v(xgates.outp)"
GATES["outn"] = "v(xgates.outn)"
# the register clock, behind the logic's clock buffer
GATES["strobe"] = "v(xgates.xsar.strobe)"
COSIM = view("xcosim", "_c")
NAMES = [name for names in (GATES, COSIM) for key, name in names.items() if key not in ("topp", "topn")]


def departure(time, values, start, stop, threshold):
    """First time after start at which values have moved threshold from their level at start."""
    level = records.value_at(time, values, start)
    previous = start
    for index in range(len(time)):
        if time[index] <= start:
            continue
        if time[index] > stop:
            break
        moved = abs(values[index] - level)
        if moved >= threshold:
            earlier = abs(records.value_at(time, values, previous) - level)
            if moved == earlier:
                return time[index]
            return previous + (time[index] - previous) * (threshold - earlier) / (moved - earlier)
        previous = time[index]
    return None


def plate_delay(time, plates, strobe, settled):
    """From the strobe to the first plate that moves a tenth of its step, the step ending at settled."""
    found = []
    for values in plates:
        step = abs(records.value_at(time, values, settled) - records.value_at(time, values, strobe))
        if step < LEAST_STEP_V:
            continue
        when = departure(time, values, strobe, settled, MOVE_FRACTION * step)
        if when is not None:
            found.append(when - strobe)
    if not found:
        raise records.RecordError(f"no bottom plate moved after the strobe at {strobe * 1e9:.2f} ns")
    return min(found)


def strobe_delays(stb_rises, stb_falls, clkc_rises, clkc_falls, stop):
    """Delays from each STB rise to the next CLKC fall and from each STB fall to the next CLKC rise.

    Every STB rise must drop CLKC before STB falls; the last STB fall of a conversion
    raises no CLKC.
    """
    rise_to_fall, fall_to_rise = [], []
    for rise in stb_rises:
        ends = [fall for fall in stb_falls if fall > rise] + [stop]
        follow = [fall for fall in clkc_falls if rise < fall < ends[0]]
        if not follow:
            raise records.RecordError(f"CLKC did not fall after the STB rise at {rise * 1e9:.2f} ns")
        rise_to_fall.append(follow[0] - rise)
    for fall in stb_falls:
        ends = [rise for rise in stb_rises if rise > fall] + [stop]
        follow = [rise for rise in clkc_rises if fall < rise < ends[0]]
        if follow:
            fall_to_rise.append(follow[0] - fall)
        elif ends[0] != stop:
            raise records.RecordError(f"CLKC did not rise after the STB fall at {fall * 1e9:.2f} ns")
    if not rise_to_fall or not fall_to_rise:
        raise records.RecordError("a conversion has no complete strobe cycle")
    return rise_to_fall, fall_to_rise


def view_ratio(first, second):
    """Largest ratio, larger over smaller, of paired delays of the two views."""
    if not first or len(first) != len(second):
        raise records.RecordError(f"{len(first)} and {len(second)} delays to pair")
    ratios = []
    for one, other in zip(first, second):
        if one is None or other is None or not one > 0 or not other > 0:
            raise records.RecordError(f"delays {one} and {other} cannot be compared")
        ratios.append(max(one, other) / min(one, other))
    return max(ratios)


def worst_tenth(times, forced=FORCED_NS):
    """Worst time to the tenth decision; a conversion with none counts as forced."""
    if not times:
        raise records.RecordError("no conversion")
    return max(forced if time is None else time for time in times)


def code_difference(first, second):
    if not first or len(first) != len(second):
        raise records.RecordError(f"{len(first)} and {len(second)} codes to compare")
    return max(abs(one - other) for one, other in zip(first, second))


def capture_margin(delays, hold):
    """Least delay from a decision clock to the comparator reset, less the hold time."""
    if not delays or any(delay is None for delay in delays) or hold is None:
        raise records.RecordError("a capture delay or the hold time is missing")
    return min(delays) - hold


def rise_time(time, values, low, high, start, stop):
    """Time of the first rise from low to high after start."""
    lows = records.crossings(time, values, low, start, stop)
    if not lows:
        raise records.RecordError(f"no rise after {start * 1e9:.2f} ns")
    highs = records.crossings(time, values, high, lows[0], stop)
    if not highs:
        raise records.RecordError(f"a rise after {start * 1e9:.2f} ns does not finish")
    return highs[0] - lows[0]


def liberty_group(text, head, start=0):
    """Body of the first group whose header matches the regular expression head, and its end."""
    match = re.compile(head).search(text, start)
    if not match:
        return None, None
    opening = text.index("{", match.end())
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index], index
    raise records.RecordError(f"the Liberty group {head} is not closed")


def liberty_numbers(body, name):
    match = re.search(name + r'\s*\(\s*"((?:[^"]|"\s*,\s*\\?\s*")*)"\s*\)', body)
    if not match:
        raise records.RecordError(f"the Liberty table has no {name}")
    text = re.sub(r'["\\\s]', " ", match.group(1))
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError:
        raise records.RecordError(f"the Liberty {name} is garbled")


def liberty_attribute(text, name):
    match = re.search(name + r'\s*:\s*"?([^";\s]+)"?\s*;', text)
    if not match:
        raise records.RecordError(f"the Liberty has no {name}")
    return match.group(1)


def hold_tables(text, cell, pin="D", clock="CLK"):
    """The hold_rising constraint tables of a pin: (clock slews, data slews, rows of values)."""
    body, _ = liberty_group(text, r'cell\s*\(\s*"' + re.escape(cell) + r'"\s*\)')
    if body is None:
        raise records.RecordError(f"the Liberty has no cell {cell}")
    pin_body, _ = liberty_group(body, r'pin\s*\(\s*"' + re.escape(pin) + r'"\s*\)')
    if pin_body is None:
        raise records.RecordError(f"{cell} has no pin {pin}")
    tables = []
    position = 0
    while True:
        timing, position = liberty_group(pin_body, r"timing\s*\(\s*\)", position)
        if timing is None:
            break
        if '"hold_rising"' not in timing or f'related_pin : "{clock}"' not in timing:
            continue
        for kind in ("rise_constraint", "fall_constraint"):
            constraint, _ = liberty_group(timing, kind + r"\s*\(\s*\"?(\w+)\"?\s*\)")
            if constraint is None:
                raise records.RecordError(f"{cell} {pin} hold has no {kind}")
            template = re.search(kind + r'\s*\(\s*"?(\w+)"?\s*\)', timing).group(1)
            variables, _ = liberty_group(text, r'lu_table_template\s*\(\s*"?' + template + r'"?\s*\)')
            if variables is None or liberty_attribute(variables, "variable_1") != "related_pin_transition":
                raise records.RecordError(f"template {template} does not index the clock slew first")
            clocks = liberty_numbers(constraint, "index_1")
            datas = liberty_numbers(constraint, "index_2")
            values = liberty_numbers(constraint, "values")
            if len(values) != len(clocks) * len(datas) or len(clocks) < 2:
                raise records.RecordError(f"{cell} {pin} {kind} has {len(values)} values")
            rows = [values[row * len(datas):(row + 1) * len(datas)] for row in range(len(clocks))]
            tables.append((clocks, datas, rows))
    if not tables:
        raise records.RecordError(f"{cell} {pin} has no hold_rising against {clock}")
    return tables


def hold_time(tables, clock_slew):
    """Hold time at the clock slew, interpolated linearly, and the largest over the data slews."""
    worst = None
    for clocks, _, rows in tables:
        upper = next((index for index, slew in enumerate(clocks) if slew >= clock_slew), len(clocks) - 1)
        upper = max(upper, 1)
        low, high = clocks[upper - 1], clocks[upper]
        share = (clock_slew - low) / (high - low)
        for column in range(len(rows[0])):
            value = rows[upper - 1][column] + share * (rows[upper][column] - rows[upper - 1][column])
            worst = value if worst is None else max(worst, value)
    return worst


def conversion_window(conversion):
    edge = records.sampling_edge(conversion)
    return edge, edge + WINDOW_S


def view_delays(record, conversion, vddd, names):
    """STB to the 256 pair, median STB rise to CLKC fall, and median STB fall to CLKC rise, in seconds."""
    time = record["time"]
    start, stop = conversion_window(conversion)
    stb, clkc = record[names["stb"]], record[names["clkc"]]
    stb_rises = records.crossings(time, stb, vddd / 2, start, stop)
    stb_falls = records.crossings(time, stb, vddd / 2, start, stop, rising=False)
    clkc_rises = records.crossings(time, clkc, vddd / 2, start, stop)
    clkc_falls = records.crossings(time, clkc, vddd / 2, start, stop, rising=False)
    if len(stb_rises) < 2 or len(clkc_rises) < 2:
        raise records.RecordError(f"conversion {conversion} of {names['stb']} has no second decision")
    plates = (record[names["bp8"]], record[names["bn8"]])
    settled = min(rise for rise in clkc_rises[1:] if rise > stb_rises[0])
    to_plate = plate_delay(time, plates, stb_rises[0], settled)
    rise_to_fall, fall_to_rise = strobe_delays(stb_rises, stb_falls, clkc_rises, clkc_falls, stop)
    return [to_plate, statistics.median(rise_to_fall), statistics.median(fall_to_rise)]


def capture_delays(record, conversion, vdd, vddd, names):
    """From each register clock rise to the first comparator output leaving its decided level, and each clock rise time."""
    time = record["time"]
    start, stop = conversion_window(conversion)
    stb = record[names["strobe"]]
    rises = records.crossings(time, stb, vddd / 2, start, stop)
    if not rises:
        raise records.RecordError(f"conversion {conversion} has no decision")
    delays, slews = [], []
    for index, rise in enumerate(rises):
        end = rises[index + 1] if index + 1 < len(rises) else stop
        moves = [departure(time, record[names[side]], rise, end, MOVE_FRACTION * vdd) for side in ("outp", "outn")]
        moves = [move for move in moves if move is not None]
        if not moves:
            raise records.RecordError(f"the comparator did not reset after the clock rise at {rise * 1e9:.2f} ns")
        delays.append((min(moves) - rise) * 1e9)
        slews.append(rise_time(time, stb, 0.2 * vddd, 0.8 * vddd, rise - 5e-9, end) * 1e9)
    return delays, slews


def figures(record, vdd, vddd, liberty_text):
    gates_codes = records.read_codes(record, CONVERSIONS, vddd, GATES)
    cosim_codes = records.read_codes(record, CONVERSIONS, vddd, COSIM)
    gates_tenth = records.tenth_decisions(record, CONVERSIONS, vdd, vddd, GATES)
    cosim_tenth = records.tenth_decisions(record, CONVERSIONS, vdd, vddd, COSIM)
    gates_delays, cosim_delays = [], []
    capture, slews = [], []
    for conversion in range(CONVERSIONS):
        gates_delays += view_delays(record, conversion, vddd, GATES)
        cosim_delays += view_delays(record, conversion, vddd, COSIM)
        delays, rise_times = capture_delays(record, conversion, vdd, vddd, GATES)
        capture += delays
        slews += rise_times
    for threshold, value in (("slew_lower_threshold_pct_rise", "20"), ("slew_upper_threshold_pct_rise", "80")):
        if float(liberty_attribute(liberty_text, threshold)) != float(value):
            raise records.RecordError(f"the Liberty's {threshold} is not {value} %")
    clock_slew = max(slews) / float(liberty_attribute(liberty_text, "slew_derate_from_library"))
    hold = hold_time(hold_tables(liberty_text, DECISION_CELL), clock_slew)
    return {
        "gates_codes": gates_codes,
        "cosim_codes": cosim_codes,
        "gates_tenth": gates_tenth,
        "cosim_tenth": cosim_tenth,
        "gates_delays": gates_delays,
        "cosim_delays": cosim_delays,
        "clock_slew_ns": clock_slew,
        "hold_ns": hold,
        "least_capture_ns": min(capture),
        "t10_ns": worst_tenth(gates_tenth),
        "code_diff": code_difference(gates_codes, cosim_codes),
        "delay_ratio": view_ratio(gates_delays, cosim_delays),
        "capture_ns": capture_margin(capture, hold),
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
        corner = os.environ["SIGNOFF_CORNER"]
        if corner not in LIBERTY:
            raise records.RecordError(f"no Liberty for corner {corner}")
        library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]
        try:
            liberty_text = library.read_text()
        except OSError as failure:
            raise records.RecordError(f"no Liberty: {failure}")
        record = records.read_wrdata(folder / "decide.dat", NAMES, STOP_NS)
        result = figures(record, vdd, vddd, liberty_text)
    except (KeyError, ValueError, records.RecordError) as failure:
        print(f"decide: {failure}", file=sys.stderr)
        return 1
    print(f"decide: codes, gates {result['gates_codes']}, co-simulated {result['cosim_codes']}", file=sys.stderr)
    for label, times in (("gates", result["gates_tenth"]), ("co-simulated", result["cosim_tenth"])):
        shown = ", ".join("none" if time is None else f"{time:.2f}" for time in times)
        print(f"decide: tenth decision, {label}: {shown} ns", file=sys.stderr)
    for label, delays in (("gates", result["gates_delays"]), ("co-simulated", result["cosim_delays"])):
        shown = ", ".join(f"{delay * 1e9:.3f}" for delay in delays)
        print(f"decide: STB to plate, to CLKC fall, to CLKC rise, {label}: {shown} ns", file=sys.stderr)
    print(f"decide: least register clock to comparator reset {result['least_capture_ns']:.3f} ns, "
          f"clock rise {result['clock_slew_ns']:.3f} ns, hold {result['hold_ns']:.4f} ns", file=sys.stderr)
    print(f"t10_ns = {result['t10_ns']:.2f}")
    print(f"code_diff = {result['code_diff']}")
    print(f"delay_ratio = {result['delay_ratio']:.4f}")
    print(f"capture_ns = {result['capture_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
