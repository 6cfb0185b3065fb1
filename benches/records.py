"""Figures of the whole-converter decks, from the waveforms that each deck writes with wrdata."""

import itertools
import math

PERIOD_NS = 500.0
HIGH_NS = 250.0
BITS = 10
CODES = 1 << BITS
FULL_SCALE = 0.8
LSB = 2 * FULL_SCALE / CODES

# DOUT is read 100 ns into the sampling phase after its conversion
READ_AFTER_NS = 100.0

# a decision counts as wrong only against a residue of at least this size, which stays
# clear of the nominal comparator's own threshold
DECISION_MARGIN_LSB = 0.2


class RecordError(RuntimeError):
    """A record that is missing, garbled or shorter than the deck's run."""


def probes(dut="xdut", suffix=""):
    """Vector names of one converter: dut is its instance, suffix ends its output nets' names."""
    names = {
        "clk": "v(clk)",
        "done": f"v(done{suffix})",
        "clkc": f"v({dut}.clkc)",
        "rdy": f"v({dut}.rdy)",
        "topp": f"v({dut}.xcore.topp)",
        "topn": f"v({dut}.xcore.topn)",
        "bp8": f"v({dut}.xcore.bp8)",
        "bn8": f"v({dut}.xcore.bn8)",
    }
    for bit in range(BITS):
        names[f"dout{bit}"] = f"v(dout{bit}{suffix})"
    return names


CONVERTER = probes()

# the array's common-mode node and the pin it follows
VCMB = "v(xdut.xcore.vcmb)"
VCM_PIN = "v(vcm)"


def read_wrdata(path, names, stop_ns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    The file must hold every name and reach stop_ns.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as failure:
        raise RecordError(f"no record: {failure}")
    if not header or header[0] != "time":
        raise RecordError(f"{path} has no vector names")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise RecordError(f"{path} line {number} has {len(row)} values for {len(header)} names")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise RecordError(f"{path} line {number} is garbled")
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2 or time[-1] < stop_ns * 1e-9 * (1 - 1e-6):
        end = time[-1] * 1e9 if time else 0.0
        raise RecordError(f"{path} ends at {end:.1f} ns, before {stop_ns:g} ns")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise RecordError(f"{path} goes back in time")
    return columns


def value_at(time, values, when):
    """Linear interpolation of values at time when."""
    if not time[0] <= when <= time[-1]:
        raise RecordError(f"{when * 1e9:.2f} ns is outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (when - time[low]) / span


def crossings(time, values, level, start, stop, rising=True):
    """Times at which values cross level in one direction between start and stop."""
    found = []
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        if time[index - 1] >= stop:
            break
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            when = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
            if start <= when < stop:
                found.append(when)
    return found


def sampling_edge(conversion):
    """CLK falls at the end of each high half; times in seconds."""
    return (HIGH_NS + PERIOD_NS * conversion) * 1e-9


def common_mode_errors(record, conversions, first=0):
    """VCMB less the VCM pin at each sampling edge from conversion first on, in volts."""
    time = record["time"]
    return [value_at(time, record[VCMB], sampling_edge(conversion))
            - value_at(time, record[VCM_PIN], sampling_edge(conversion))
            for conversion in range(first, conversions)]


def read_codes(record, conversions, vddd, names=CONVERTER):
    """DOUT of each conversion, read in the next sampling phase; a level between rails fails."""
    codes = []
    time = record["time"]
    for conversion in range(conversions):
        when = (PERIOD_NS * (conversion + 1) + READ_AFTER_NS) * 1e-9
        code = 0
        for bit in range(BITS):
            level = value_at(time, record[names[f"dout{bit}"]], when)
            if 0.3 * vddd < level < 0.7 * vddd or not -0.2 * vddd < level < 1.2 * vddd:
                raise RecordError(f"conversion {conversion} bit {bit} reads {level:.3f} V")
            code |= (level > vddd / 2) << bit
        codes.append(code)
    return codes


def tenth_decisions(record, conversions, vdd, vddd, names=CONVERTER):
    """Time from each sampling edge to the tenth RDY rise, in ns; None where there is no tenth."""
    time = record["time"]
    times = []
    for conversion in range(conversions):
        edge = sampling_edge(conversion)
        falls = crossings(time, record[names["clk"]], vddd / 2, edge - 5e-9, edge + 5e-9, rising=False)
        if len(falls) != 1:
            raise RecordError(f"conversion {conversion} has {len(falls)} sampling edges")
        rises = crossings(time, record[names["rdy"]], vdd / 2, falls[0], edge + (PERIOD_NS - HIGH_NS) * 1e-9)
        times.append((rises[9] - falls[0]) * 1e9 if len(rises) >= BITS else None)
    return times


def comparator_starts(record, conversion, vddd, names=CONVERTER):
    """The rises of CLKC in one conversion, from its sampling edge to the next rise of CLK."""
    edge = sampling_edge(conversion)
    return crossings(record["time"], record[names["clkc"]], vddd / 2, edge, edge + (PERIOD_NS - HIGH_NS) * 1e-9)


def residues(record, conversion, vddd, names=CONVERTER):
    """The differential top-plate voltage at each rise of CLKC in one conversion, in volts."""
    time = record["time"]
    return [value_at(time, record[names["topp"]], when) - value_at(time, record[names["topn"]], when)
            for when in comparator_starts(record, conversion, vddd, names)]


def wrong_decisions(code, decision_residues, margin_lsb=DECISION_MARGIN_LSB):
    """Decisions whose bit disagrees with the sign of a residue of at least the margin.

    Decision k (from 1) sets bit 10 - k, and a 1 means that TOPP was above TOPN.
    """
    wrong = 0
    for decision, residue in enumerate(decision_residues[:BITS], start=1):
        bit = (code >> (BITS - decision)) & 1
        if residue >= margin_lsb * LSB and bit == 0:
            wrong += 1
        elif residue <= -margin_lsb * LSB and bit == 1:
            wrong += 1
    return wrong


def settling_lsb(record, conversion, vddd, names=CONVERTER):
    """The 256 pair's remaining step at the second CLKC rise, referred to the comparator input.

    The pair moves after the first decision, and its final level is taken at DONE. A
    side's top plate follows its bottom plate by C_256 / C_T, a half; the top-plate
    parasitic only shrinks that, so the half is the larger bound.
    """
    time = record["time"]
    starts = comparator_starts(record, conversion, vddd, names)
    edge = sampling_edge(conversion)
    done = crossings(time, record[names["done"]], vddd / 2, edge, edge + (PERIOD_NS - HIGH_NS) * 1e-9)
    if len(starts) < 2 or not done:
        raise RecordError(f"conversion {conversion} has no second decision or no DONE")
    bp8, bn8 = record[names["bp8"]], record[names["bn8"]]
    early = value_at(time, bp8, starts[1]) - value_at(time, bn8, starts[1])
    late = value_at(time, bp8, done[0]) - value_at(time, bn8, done[0])
    return abs(early - late) * 0.5 / LSB


def applied_inputs(record, conversions):
    """The differential input that each conversion sampled, at its sampling edge, in volts."""
    time = record["time"]
    return [value_at(time, record["v(vinp_src)"], sampling_edge(conversion))
            - value_at(time, record["v(vinn_src)"], sampling_edge(conversion))
            for conversion in range(conversions)]


def minimax_error(xs, ys):
    """Largest residual of the best straight line in the minimax sense.

    A line is a two-parameter Haar system, so its minimax error over a finite set is the
    largest minimax error over any three of its points, and for three points that is half
    the distance of the middle one from the chord of the outer two.
    """
    points = sorted(zip(xs, ys))
    if len(points) < 3:
        raise RecordError("a minimax line needs at least three points")
    if len({x for x, _ in points}) != len(points):
        raise RecordError("inputs repeat")
    worst = 0.0
    for (x0, y0), (x1, y1), (x2, y2) in itertools.combinations(points, 3):
        chord = y0 + (y2 - y0) * (x1 - x0) / (x2 - x0)
        worst = max(worst, abs(y1 - chord) / 2)
    return worst


def convert_error(levels, codes):
    """The inner codes against their minimax line, or an over-range end code's distance from its end.

    The first and last inputs lie beyond the full scale and must read 0 and 1023.
    """
    if len(levels) != len(codes) or len(levels) < 5:
        raise RecordError(f"{len(levels)} inputs and {len(codes)} codes")
    order = sorted(range(len(levels)), key=lambda index: levels[index])
    low, high = order[0], order[-1]
    inner = order[1:-1]
    fit = minimax_error([levels[index] for index in inner], [codes[index] for index in inner])
    return max(fit, codes[low], CODES - 1 - codes[high])


def ramp_faults(codes):
    """Neighbouring inputs whose codes fall, or rise by 2 or more."""
    return sum(1 for first, second in zip(codes, codes[1:]) if second < first or second - first >= 2)


def mean_shift(clean, rippled, group):
    """Shift of the mean code of each group of neighbouring inputs, in LSB."""
    if len(clean) != len(rippled) or not clean or len(clean) % group:
        raise RecordError(f"{len(clean)} clean and {len(rippled)} rippled codes in groups of {group}")
    return [abs(sum(rippled[start:start + group]) - sum(clean[start:start + group])) / group
            for start in range(0, len(clean), group)]


def worst(values):
    """Largest of values; a missing value is no pass."""
    if not values or any(value is None or math.isnan(value) for value in values):
        raise RecordError("a value is missing")
    return max(values)
