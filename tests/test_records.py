import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import records  # noqa: E402
from records import LSB, RecordError  # noqa: E402

VDD = 1.8
STEP_NS = 0.25


def ideal_sar(x_lsb):
    """Bits and the residue before each decision of an ideal binary search, in LSB."""
    residue = x_lsb
    bits, seen = [], []
    for decision in range(1, 11):
        seen.append(residue)
        bit = 1 if residue >= 0 else 0
        bits.append(bit)
        if decision < 10:
            residue -= (2 * bit - 1) * 2 ** (9 - decision)
    code = sum(bit << (10 - decision) for decision, bit in enumerate(bits, start=1))
    return code, seen


def cycle_start(conversion, decision):
    """CLKC rises 5 ns after the sampling edge and every 8 ns after that."""
    return 250 + 500 * conversion + 5 + 8 * decision


class Waves:
    """Piecewise-constant test waveforms with 1 ns edges, sampled on a fixed grid."""

    def __init__(self, stop_ns):
        self.stop = stop_ns
        self.columns = {}

    def steps(self, name, changes, start):
        """changes: sorted (time_ns, level) pairs; each edge takes 1 ns."""
        values = []
        for index in range(int(self.stop / STEP_NS) + 1):
            t = index * STEP_NS
            level = start
            for when, new in changes:
                if t >= when + 1:
                    level = new
                elif t > when:
                    level = level + (new - level) * (t - when)
                    break
                else:
                    break
            values.append(level)
        self.columns[name] = values

    def write(self, path, drop=(), stop_ns=None, garble=False):
        names = [name for name in self.columns if name not in drop]
        rows = int((stop_ns or self.stop) / STEP_NS) + 1
        with open(path, "w") as out:
            out.write(" ".join(["time"] + names) + "\n")
            for index in range(rows):
                values = [f"{index * STEP_NS * 1e-9:.6e}"] + [f"{self.columns[name][index]:.9e}" for name in names]
                if garble and index == rows // 2:
                    values[1] = "nan?"
                out.write(" ".join(values) + "\n")


def converter_waves(inputs_lsb, wrong=None, settle_v=0.0, stop_ns=None):
    """A record of an ideal converter: one conversion an input, DOUT loaded at the next CLK rise.

    wrong = (conversion, decision) inverts that decision's bit; settle_v leaves the P-side 256
    plate that far from its final level at the second decision.
    """
    conversions = len(inputs_lsb)
    stop = stop_ns or 500 * conversions + 105
    waves = Waves(stop)
    clk, clkc, rdy, done, topp, topn, bp8, bn8 = [], [], [], [], [], [], [], []
    douts = {bit: [] for bit in range(10)}
    codes = []
    for conversion, x in enumerate(inputs_lsb):
        code, seen = ideal_sar(x)
        if wrong and wrong[0] == conversion:
            code ^= 1 << (10 - wrong[1])
        codes.append(code)
        base = 500 * conversion
        clk += [(base, VDD), (base + 250, 0.0)]
        for decision in range(10):
            rise = cycle_start(conversion, decision)
            clkc += [(rise, VDD), (rise + 4, 0.0)]
            rdy += [(rise + 1, VDD), (rise + 5, 0.0)]
            topp.append((rise - 2, 0.9 + seen[decision] * LSB / 2))
            topn.append((rise - 2, 0.9 - seen[decision] * LSB / 2))
        first_move = cycle_start(conversion, 0) + 5
        second = cycle_start(conversion, 1)
        side = 0.5 if (code >> 9) & 1 else 1.3
        bp8 += [(first_move, side + settle_v), (second + 1, side), (base + 500, 0.9)]
        bn8 += [(first_move, 1.8 - side), (base + 500, 0.9)]
        finish = cycle_start(conversion, 9) + 6
        done += [(finish, VDD), (base + 500, 0.0)]
        for bit in range(10):
            douts[bit].append((base + 500, VDD if (code >> bit) & 1 else 0.0))
    waves.steps("v(clk)", clk + [(500 * conversions, VDD)], 0.0)
    waves.steps("v(xdut.clkc)", clkc, 0.0)
    waves.steps("v(xdut.rdy)", rdy, 0.0)
    waves.steps("v(done)", done, 0.0)
    waves.steps("v(xdut.xcore.topp)", topp, 0.9)
    waves.steps("v(xdut.xcore.topn)", topn, 0.9)
    waves.steps("v(xdut.xcore.bp8)", bp8, 0.9)
    waves.steps("v(xdut.xcore.bn8)", bn8, 0.9)
    for bit in range(10):
        waves.steps(f"v(dout{bit})", douts[bit], 0.0)
    waves.steps("v(vinp_src)", [(270 + 500 * (n - 1), 0.9 + x * LSB / 2) for n, x in enumerate(inputs_lsb) if n],
                0.9 + inputs_lsb[0] * LSB / 2)
    waves.steps("v(vinn_src)", [(270 + 500 * (n - 1), 0.9 - x * LSB / 2) for n, x in enumerate(inputs_lsb) if n],
                0.9 - inputs_lsb[0] * LSB / 2)
    return waves, codes, stop


NAMES = list(records.CONVERTER.values()) + ["v(vinp_src)", "v(vinn_src)"]


@pytest.fixture
def clean(tmp_path):
    inputs = [0.25, -100.6, 300.3]
    waves, codes, stop = converter_waves(inputs)
    waves.write(tmp_path / "run.dat")
    return records.read_wrdata(tmp_path / "run.dat", NAMES, stop), inputs, codes


def test_codes_and_inputs_read_back(clean):
    record, inputs, codes = clean
    assert codes == [512, 411, 812]
    assert records.read_codes(record, 3, VDD) == codes
    applied = records.applied_inputs(record, 3)
    assert applied == pytest.approx([x * LSB for x in inputs], abs=1e-9)


def test_tenth_decision_time(clean):
    record, _, _ = clean
    # CLKC's tenth rise is 77 ns after the edge, RDY follows 1 ns later and crosses half way
    # through its 1 ns edge; CLK crosses half way 0.5 ns after the edge starts
    assert records.tenth_decisions(record, 3, VDD, VDD) == pytest.approx([78.0, 78.0, 78.0], abs=0.01)


def test_residues_follow_the_search(clean):
    record, inputs, _ = clean
    _, seen = ideal_sar(inputs[1])
    assert [value / LSB for value in records.residues(record, 1, VDD)] == pytest.approx(seen, abs=1e-6)


def test_no_wrong_decision_in_an_ideal_record(clean):
    record, _, codes = clean
    assert sum(records.wrong_decisions(code, records.residues(record, n, VDD)) for n, code in enumerate(codes)) == 0


def test_a_flipped_decision_is_counted(tmp_path):
    # decision 6 of -100.6 LSB sees a residue of -4.6 LSB, far beyond the margin
    waves, codes, stop = converter_waves([0.25, -100.6], wrong=(1, 6))
    waves.write(tmp_path / "run.dat")
    record = records.read_wrdata(tmp_path / "run.dat", NAMES, stop)
    counts = [records.wrong_decisions(code, records.residues(record, n, VDD)) for n, code in enumerate(codes)]
    assert counts == [0, 1]


def test_small_residues_are_not_counted():
    # the first decision of 0.1 LSB sees 0.1 LSB, under the 0.2 LSB margin, so either bit passes
    code, seen = ideal_sar(0.1)
    volts = [value * LSB for value in seen]
    assert records.wrong_decisions(code, volts) == 0
    assert records.wrong_decisions(code ^ (1 << 9), volts) == 0
    # the last sees -0.9 LSB
    assert records.wrong_decisions(code ^ 1, volts) == 1
    # a swapped sign of every residue shows in the nine decisions beyond the margin
    assert records.wrong_decisions(code, [-value for value in volts]) == 9


def test_settling_known_answer(tmp_path):
    # 2 mV left on one side is 1 mV differential at the top plates, 0.64 LSB
    waves, _, stop = converter_waves([0.25, 300.3], settle_v=0.002)
    waves.write(tmp_path / "run.dat")
    record = records.read_wrdata(tmp_path / "run.dat", NAMES, stop)
    assert records.settling_lsb(record, 1, VDD) == pytest.approx(0.64, abs=0.01)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        records.read_wrdata(tmp_path / "none.dat", NAMES, 100)


def test_missing_vector_fails(tmp_path):
    waves, _, stop = converter_waves([0.25])
    waves.write(tmp_path / "run.dat", drop=("v(xdut.rdy)",))
    with pytest.raises(RecordError, match="lacks"):
        records.read_wrdata(tmp_path / "run.dat", NAMES, stop)


def test_garbled_record_fails(tmp_path):
    waves, _, stop = converter_waves([0.25])
    waves.write(tmp_path / "run.dat", garble=True)
    with pytest.raises(RecordError, match="garbled"):
        records.read_wrdata(tmp_path / "run.dat", NAMES, stop)


def test_truncated_record_fails(tmp_path):
    waves, _, stop = converter_waves([0.25, 1.0])
    waves.write(tmp_path / "run.dat", stop_ns=600)
    with pytest.raises(RecordError, match="ends at"):
        records.read_wrdata(tmp_path / "run.dat", NAMES, stop)


def test_a_bit_between_rails_fails(tmp_path):
    waves, _, stop = converter_waves([0.25])
    waves.columns["v(dout3)"] = [0.9] * len(waves.columns["v(dout3)"])
    waves.write(tmp_path / "run.dat")
    record = records.read_wrdata(tmp_path / "run.dat", NAMES, stop)
    with pytest.raises(RecordError, match="bit 3"):
        records.read_codes(record, 1, VDD)


def test_missing_tenth_decision_is_none(tmp_path):
    waves, _, stop = converter_waves([0.25])
    rdy = waves.columns["v(xdut.rdy)"]
    cut = int((250 + 60) / STEP_NS)
    waves.columns["v(xdut.rdy)"] = rdy[:cut] + [0.0] * (len(rdy) - cut)
    waves.write(tmp_path / "run.dat")
    record = records.read_wrdata(tmp_path / "run.dat", NAMES, stop)
    assert records.tenth_decisions(record, 1, VDD, VDD) == [None]
    with pytest.raises(RecordError):
        records.worst(records.tenth_decisions(record, 1, VDD, VDD))


# convert's minimax figure


def convert_levels():
    step = 2 * 0.95 * 0.8 / 8
    return [-0.84] + [-0.76 + index * step for index in range(9)] + [0.84]


def quantiser(gain, offset_lsb):
    return lambda levels: [max(0, min(1023, int((x * gain / LSB + 512 + offset_lsb) // 1))) for x in levels]


@pytest.mark.parametrize("gain", [0.98, 1.0, 1.02])
@pytest.mark.parametrize("offset", [-3.0, 0.3, 3.0])
def test_ideal_quantiser_reads_at_most_half_an_lsb(gain, offset):
    levels = convert_levels()
    assert records.convert_error(levels, quantiser(gain, offset)(levels)) <= 0.5


def test_one_wrong_code_reads_half_its_error():
    levels = convert_levels()
    codes = quantiser(1.0, 0.3)(levels)
    codes[5] += 4
    assert records.convert_error(levels, codes) == pytest.approx(2.0, abs=0.5)
    codes[5] -= 8
    assert records.convert_error(levels, codes) == pytest.approx(2.0, abs=0.5)


def test_minimax_in_both_orders():
    xs = list(range(9))
    ys = [2.0 * x + 5 for x in xs]
    ys[4] += 3.0
    assert records.minimax_error(xs, ys) == pytest.approx(1.5)
    assert records.minimax_error(list(reversed(xs)), list(reversed(ys))) == pytest.approx(1.5)


def test_half_gain_or_swapped_sign_shows():
    levels = convert_levels()
    halved = quantiser(0.5, 0.0)(levels)
    assert max(halved[0], 1023 - halved[-1]) > 200
    assert records.convert_error(levels, halved) > 200
    swapped = quantiser(-1.0, 0.0)(levels)
    assert records.convert_error(levels, swapped) > 500


def test_over_range_end_not_at_its_rail():
    levels = convert_levels()
    codes = quantiser(1.0, 0.0)(levels)
    codes[-1] = 1020
    assert records.convert_error(levels, codes) == 3


def test_convert_error_needs_matching_lengths():
    with pytest.raises(RecordError):
        records.convert_error(convert_levels(), [0] * 10)


# ramp and ripple figures


def test_ramp_faults():
    assert records.ramp_faults([510, 510, 511, 511, 512, 512, 513]) == 0
    assert records.ramp_faults([510, 511, 513, 514]) == 1
    assert records.ramp_faults([514, 513, 511, 510]) == 3


def test_mean_shift_in_both_orders():
    clean = [340, 341, 341, 342, 681, 682, 682, 683]
    rippled = [340, 341, 342, 342, 681, 682, 682, 683]
    assert records.mean_shift(clean, rippled, 4) == pytest.approx([0.25, 0.0])
    assert records.mean_shift(rippled, clean, 4) == pytest.approx([0.25, 0.0])
    assert records.worst(records.mean_shift(clean[4:] + clean[:4], rippled[4:] + rippled[:4], 4)) == 0.25


def test_mean_shift_needs_whole_groups():
    with pytest.raises(RecordError):
        records.mean_shift([1, 2, 3], [1, 2, 3], 4)


def test_worst_of_unequal_values_in_both_orders():
    assert records.worst([0.1, 0.3]) == 0.3
    assert records.worst([0.3, 0.1]) == 0.3
    with pytest.raises(RecordError):
        records.worst([])


def test_common_mode_error_at_each_sampling_edge():
    time = [0.0, 200e-9, 300e-9, 800e-9, 900e-9]
    record = {
        "time": time,
        records.VCMB: [0.95, 0.95, 0.92, 0.92, 0.90],
        records.VCM_PIN: [0.9] * len(time),
    }
    errors = records.common_mode_errors(record, 2)
    assert errors[0] == pytest.approx(0.935 - 0.9)
    assert errors[1] == pytest.approx(0.92 - 0.9)
    assert records.common_mode_errors(record, 2, first=1) == pytest.approx([0.02])
