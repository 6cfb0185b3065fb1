import pytest

import decide
from records import RecordError

NS = 1e-9

LIBERTY = """library ("sample") {
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("D") {
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3000000000, 0.9000000000, 0.9000000000", \\
                        "0.4000000000, 0.9000000000, 0.9000000000", \\
                        "0.5000000000, 0.9000000000, 0.9000000000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0400000000, -0.2000000000, -0.5000000000", \\
                        "0.0580000000, -0.1000000000, -0.4000000000", \\
                        "0.1500000000, -0.0400000000, -0.3000000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0300000000, -0.1300000000, -0.1800000000", \\
                        "0.0800000000, -0.0600000000, -0.1100000000", \\
                        "0.0600000000, -0.0300000000, -0.0800000000");
                }
                timing_type : "hold_rising";
            }
        }
    }
}
"""


def ramp(start, stop, low, high, points=201, end=10 * NS):
    """A waveform at low until start, rising linearly to high at stop, held to end."""
    time = [end * index / (points - 1) for index in range(points)]
    values = []
    for when in time:
        if when <= start:
            values.append(low)
        elif when >= stop:
            values.append(high)
        else:
            values.append(low + (high - low) * (when - start) / (stop - start))
    return time, values


def test_departure_of_a_ramp():
    time, values = ramp(2 * NS, 4 * NS, 0.0, 1.0)
    assert decide.departure(time, values, 1 * NS, 9 * NS, 0.25) == pytest.approx(2.5 * NS)
    falling = [1.0 - value for value in values]
    assert decide.departure(time, falling, 1 * NS, 9 * NS, 0.25) == pytest.approx(2.5 * NS)
    assert decide.departure(time, values, 1 * NS, 2.2 * NS, 0.25) is None


def test_plate_delay_takes_the_first_plate_in_either_order():
    time, up = ramp(1 * NS, 2 * NS, 0.9, 1.3)
    _, down = ramp(1.5 * NS, 2.5 * NS, 0.9, 0.5)
    assert decide.plate_delay(time, (up, down), 0.5 * NS, 8 * NS) == pytest.approx(0.6 * NS)
    assert decide.plate_delay(time, (down, up), 0.5 * NS, 8 * NS) == pytest.approx(0.6 * NS)


def test_plate_delay_ignores_a_plate_that_did_not_switch():
    time, still = ramp(1 * NS, 2 * NS, 0.9, 0.92)
    _, down = ramp(1.5 * NS, 2.5 * NS, 0.9, 0.5)
    assert decide.plate_delay(time, (still, down), 0.5 * NS, 8 * NS) == pytest.approx(1.1 * NS)
    with pytest.raises(RecordError):
        decide.plate_delay(time, (still, still), 0.5 * NS, 8 * NS)


def test_strobe_delays_pair_each_edge_with_the_next_clock_edge():
    stb_rises = [10.0, 20.0, 30.0]
    stb_falls = [14.0, 24.0, 34.0]
    clkc_falls = [11.0, 21.5, 30.5]
    clkc_rises = [5.0, 16.0, 25.0]
    rise_to_fall, fall_to_rise = decide.strobe_delays(stb_rises, stb_falls, clkc_rises, clkc_falls, 50.0)
    assert rise_to_fall == pytest.approx([1.0, 1.5, 0.5])
    assert fall_to_rise == pytest.approx([2.0, 1.0])


def test_strobe_delays_fail_where_clkc_does_not_follow():
    with pytest.raises(RecordError):
        decide.strobe_delays([10.0, 20.0], [14.0, 24.0], [16.0], [11.0], 50.0)
    with pytest.raises(RecordError):
        decide.strobe_delays([10.0, 20.0], [14.0, 24.0], [], [11.0, 21.0], 50.0)


def test_view_ratio_is_the_largest_in_either_order():
    gates = [1.0, 2.0, 3.0]
    cosim = [1.1, 1.0, 3.0]
    assert decide.view_ratio(gates, cosim) == pytest.approx(2.0)
    assert decide.view_ratio(cosim, gates) == pytest.approx(2.0)
    assert decide.view_ratio([1.0, 1.5], [1.2, 1.5]) == pytest.approx(1.2)


@pytest.mark.parametrize("first, second", [([], []), ([1.0], [1.0, 2.0]), ([1.0, None], [1.0, 1.0]),
                                           ([1.0, -1.0], [1.0, 1.0]), ([0.0], [1.0])])
def test_view_ratio_fails_on_missing_delays(first, second):
    with pytest.raises(RecordError):
        decide.view_ratio(first, second)


def test_worst_tenth_counts_a_forced_conversion():
    assert decide.worst_tenth([150.0, 180.0, 120.0]) == pytest.approx(180.0)
    assert decide.worst_tenth([180.0, 150.0]) == pytest.approx(180.0)
    assert decide.worst_tenth([150.0, None, 120.0]) == pytest.approx(250.0)
    with pytest.raises(RecordError):
        decide.worst_tenth([])


def test_code_difference_in_either_order():
    assert decide.code_difference([512, 341, 682], [512, 343, 681]) == 2
    assert decide.code_difference([512, 343, 681], [512, 341, 682]) == 2
    assert decide.code_difference([512, 341, 682], [512, 341, 682]) == 0
    with pytest.raises(RecordError):
        decide.code_difference([512, 341], [512, 341, 682])


def test_capture_margin_subtracts_the_hold_time():
    assert decide.capture_margin([0.50, 0.45, 0.60], 0.05) == pytest.approx(0.40)
    assert decide.capture_margin([0.45, 0.50], -0.03) == pytest.approx(0.48)
    with pytest.raises(RecordError):
        decide.capture_margin([0.45, None], 0.05)
    with pytest.raises(RecordError):
        decide.capture_margin([0.45], None)
    with pytest.raises(RecordError):
        decide.capture_margin([], 0.05)


def test_hold_time_interpolates_the_clock_slew_and_takes_the_worst_data_slew():
    tables = decide.hold_tables(LIBERTY, "sky130_fd_sc_hd__dfrtp_1")
    assert len(tables) == 2
    # fall: -0.04 + 0.5 * (0.058 + 0.04); rise: -0.03 + 0.5 * (0.08 + 0.03)
    assert decide.hold_time(tables, 0.255) == pytest.approx(0.025)
    assert decide.hold_time(tables, 0.5) == pytest.approx(0.08)
    assert decide.hold_time(tables, 1.0) == pytest.approx(0.104)
    assert decide.hold_time(tables, 0.01) == pytest.approx(-0.03)


def test_hold_tables_fail_without_a_hold_value():
    with pytest.raises(RecordError):
        decide.hold_tables(LIBERTY, "sky130_fd_sc_hd__dfrtp_2")
    with pytest.raises(RecordError):
        decide.hold_tables(LIBERTY.replace('"hold_rising"', '"removal_rising"'), "sky130_fd_sc_hd__dfrtp_1")
    with pytest.raises(RecordError):
        decide.hold_tables(LIBERTY.replace("0.0580000000", "0.05x0000000"), "sky130_fd_sc_hd__dfrtp_1")
    with pytest.raises(RecordError):
        decide.hold_tables(LIBERTY.replace('"-0.0300000000, ', '"'), "sky130_fd_sc_hd__dfrtp_1")


def environment(monkeypatch, tmp_path, liberty=LIBERTY):
    folder = tmp_path / "run"
    folder.mkdir()
    library = tmp_path / "pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib"
    library.mkdir(parents=True)
    (library / decide.LIBERTY["tt"]).write_text(liberty)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return folder


def test_missing_record_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    assert decide.main() == 1
    assert "=" not in capsys.readouterr().out


def test_garbled_record_fails(monkeypatch, tmp_path, capsys):
    folder = environment(monkeypatch, tmp_path)
    header = " ".join(["time"] + decide.NAMES)
    row = " ".join(["0"] + ["0.9"] * len(decide.NAMES))
    (folder / "decide.dat").write_text(f"{header}\n{row}\n{row.replace('0.9', 'nan?', 1)}\n")
    assert decide.main() == 1
    assert "=" not in capsys.readouterr().out


def test_short_record_fails(monkeypatch, tmp_path, capsys):
    folder = environment(monkeypatch, tmp_path)
    header = " ".join(["time"] + decide.NAMES[:-1])
    (folder / "decide.dat").write_text(f"{header}\n")
    assert decide.main() == 1
    assert "=" not in capsys.readouterr().out


def test_corner_without_liberty_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "fs")
    assert decide.main() == 1
    assert "=" not in capsys.readouterr().out
