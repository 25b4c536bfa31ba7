import pytest

from rhotrim.codes import check, crossings, expected, read_table, value_at

CASES = "tests/cases"


def clock_record(levels, codes, period=5e-9, vdd=1.2, window_from=0):
    """A clean record: one conversion a period, source level and THERM bits as given."""
    rows = []
    step = period / 10
    for n, (level, code) in enumerate(zip(levels, codes)):
        for i in range(10):
            t = n * period + i * step
            clk = vdd if 1 <= i <= 5 else 0.0
            rows.append([t, clk, level, 1.0 if n >= window_from else 0.0] + [vdd * bit for bit in code])
    names = ["time", "v(clk)", "v(vin_source)", "v(window)"] + [f"v(therm{k})" for k in range(7)]
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def test_expected_code_counts_trips_below():
    assert expected(0.200 + 0.004) == (1, 1, 1, 1, 0, 0, 0)
    assert expected(0.200 - 0.004) == (1, 1, 1, 0, 0, 0, 0)
    assert expected(0.200 + 0.028) == (1,) * 7
    assert expected(0.200 - 0.028) == (0,) * 7


def test_right_codes_pass_and_a_wrong_one_counts():
    levels = [0.196, 0.204, 0.212, 0.228]
    codes = [expected(level) for level in levels]
    results, wrong = check(clock_record(levels, codes), 1.2)
    assert len(results) == 4 and wrong == []
    codes[2] = (1, 1, 1, 1, 0, 0, 0)
    results, wrong = check(clock_record(levels, codes), 1.2)
    assert len(wrong) == 1


def test_swapped_bit_order_is_caught():
    levels = [0.204, 0.212]
    codes = [expected(level)[::-1] for level in levels]
    _, wrong = check(clock_record(levels, codes), 1.2)
    assert len(wrong) == 2


def test_window_excludes_wake():
    levels = [0.204, 0.204, 0.204]
    codes = [(0,) * 7, expected(0.204), expected(0.204)]
    results, wrong = check(clock_record(levels, codes, window_from=1), 1.2)
    assert len(results) == 2 and wrong == []


def test_edges_and_interpolation():
    times, values = [0, 1, 2, 3], [0, 1, 1, 0]
    assert crossings(times, values, 0.5, True) == [0.5]
    assert crossings(times, values, 0.5, False) == [2.5]
    assert value_at(times, values, 0.25) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        value_at(times, values, 4)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(OSError):
        read_table(tmp_path / "absent.txt")
    garbled = f"{CASES}/staircase_garbled.txt"
    with pytest.raises(ValueError):
        read_table(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        read_table(empty)


def test_file_record_reads(tmp_path):
    table = read_table(f"{CASES}/staircase_short.txt")
    results, wrong = check(table, 1.2)
    assert len(results) == 2
    assert len(wrong) == 1


def test_first_lasting_code():
    from rhotrim.codes import first_lasting
    right, bad = (0, 1, (1,), (1,)), (0, 1, (1,), (0,))
    assert first_lasting([bad, right, bad, right, right]) == 3
    assert first_lasting([right, right]) == 0
    assert first_lasting([right, bad]) is None


def test_settle_time_both_directions():
    from rhotrim.codes import settle_time
    times = [0, 1, 2, 3, 4, 5]
    rising = [0.0, 0.5, 0.9, 0.99, 1.0, 1.0]
    falling = [1.0 - v for v in rising]
    assert settle_time(times, rising, 0.05) == 3
    assert settle_time(times, falling, 0.05) == 3
    assert settle_time(times, rising, 0.2) == 2
