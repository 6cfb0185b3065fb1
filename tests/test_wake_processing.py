import pytest

import records
import wake

VDDD = 1.8
SETTLED = 921


def write_record(path, codes, stop_ns=wake.STOP_NS, level=None, vcmb=0.905, plate=0.897):
    """A wrdata file in wr_singlescale form whose DOUT holds each code around its reading time,
    with VCMB, VCM and the P plate held at fixed levels."""
    names = [records.CONVERTER[f"dout{bit}"] for bit in range(records.BITS)] + [records.VCMB, records.VCM_PIN,
                                                                                 wake.TOPP]
    rows = []

    def row(time_ns, code):
        bits = [level if level is not None else VDDD * ((code >> bit) & 1) for bit in range(records.BITS)]
        rows.append(" ".join(f"{value:.6e}" for value in [time_ns * 1e-9] + bits + [vcmb, 0.9, plate]))

    row(0.0, 0)
    for conversion, code in enumerate(codes):
        read_ns = records.PERIOD_NS * (conversion + 1) + records.READ_AFTER_NS
        row(read_ns - 2.0, code)
        row(read_ns + 2.0, code)
    row(stop_ns, codes[-1])
    path.write_text(" ".join(["time"] + names) + "\n" + "\n".join(rows) + "\n")


def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDDD))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    status = wake.main()
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def conversions(after, before=(SETTLED - 1, SETTLED), asleep=(0, 0)):
    return list(before) + list(asleep) + list(after)


def test_recovery_at_the_third_conversion_reads_one_and_a_half_microseconds(tmp_path, monkeypatch, capsys):
    after = [0, 400, SETTLED, SETTLED + 1] + [SETTLED] * 8
    write_record(tmp_path / "wake.dat", [SETTLED] + conversions(after))
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["t_wake_us"] == pytest.approx(1.5)
    assert figures["settled_error_lsb"] == 0
    assert figures["input_error_lsb"] == pytest.approx(0.6)


def test_common_mode_figures(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "wake.dat", [SETTLED] + conversions([SETTLED] * 12), vcmb=0.893, plate=0.9)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["plate_pd_mv"] == pytest.approx(7.0)
    assert figures["vcmb_error_mv"] == pytest.approx(7.0)


def test_first_conversion_in_the_window_reads_half_a_microsecond():
    assert wake.figures(conversions([SETTLED] * 12))["t_wake_us"] == pytest.approx(0.5)


def test_a_late_stray_code_moves_the_wake_time_past_it():
    after = [SETTLED] * 5 + [SETTLED + 3] + [SETTLED] * 6
    assert wake.figures(conversions(after))["t_wake_us"] == pytest.approx(3.5)


def test_last_four_codes_off_the_settled_code_give_no_figure(tmp_path, monkeypatch, capsys):
    after = [SETTLED] * 8 + [SETTLED + 3] * 4
    write_record(tmp_path / "wake.dat", [SETTLED] + conversions(after))
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "t_wake_us" not in figures
    assert figures["settled_error_lsb"] == 3
    assert "no wake-up time" in errors


@pytest.mark.parametrize("settled", [SETTLED - 31, SETTLED + 32])
def test_settled_code_far_from_the_input_gives_no_figure(settled):
    result = wake.figures(conversions([settled] * 12, before=(settled, settled)))
    assert result["t_wake_us"] is None
    assert result["settled_error_lsb"] == 0
    assert "applied input" in result["reason"]


def test_settled_code_within_three_percent_of_full_scale_gives_a_figure():
    settled = SETTLED + 30
    result = wake.figures(conversions([settled] * 12, before=(settled, settled)))
    assert result["t_wake_us"] == pytest.approx(0.5)


@pytest.mark.parametrize("tail", [[SETTLED - 2, SETTLED + 1, SETTLED, SETTLED],
                                  [SETTLED, SETTLED, SETTLED + 1, SETTLED - 2]])
def test_settled_error_is_the_worst_of_the_last_four_in_either_order(tail):
    result = wake.figures(conversions([SETTLED] * 8 + tail))
    assert result["settled_error_lsb"] == 2
    assert result["t_wake_us"] == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(SETTLED, SETTLED + 5), (SETTLED + 5, SETTLED)])
def test_settled_code_is_the_second_before_power_down(first, second):
    result = wake.figures(conversions([second] * 12, before=(first, second)))
    assert result["settled"] == second
    assert result["settled_error_lsb"] == 0


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures
    assert "no record" in errors


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "wake.dat", [SETTLED] + conversions([SETTLED] * 12))
    text = (tmp_path / "wake.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "wake.dat").write_text("\n".join(text) + "\n")
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "wake.dat", [SETTLED] + conversions([SETTLED] * 11), stop_ns=8200)
    status, figures, errors = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures
    assert "ends at" in errors


def test_output_between_the_rails_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "wake.dat", [SETTLED] + conversions([SETTLED] * 12), level=VDDD / 2)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures


def test_wrong_number_of_codes_fails():
    with pytest.raises(records.RecordError):
        wake.figures(conversions([SETTLED] * 11))
