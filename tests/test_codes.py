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


def test_thermometer_count_removes_a_lone_bubble():
    from rhotrim.codes import thermometer_count
    assert thermometer_count((1, 1, 1, 0, 0, 0, 0)) == 3
    assert thermometer_count((1, 1, 0, 1, 0, 0, 0)) == 3
    assert thermometer_count((0, 0, 0, 0, 1, 0, 0)) == 0
    assert thermometer_count((1, 1, 1, 1, 1, 0, 1)) == 6
    assert thermometer_count((0,) * 7) == 0 and thermometer_count((1,) * 7) == 7


def encoded_record(levels, codes, encoded, vdd=1.2, period=5e-9):
    """clock_record with one more period, and the logic's code of conversion n from the rise of n + 1 on."""
    columns = clock_record(levels + levels[-1:], codes + codes[-1:], period, vdd)
    step = period / 10
    columns["v(window)"] = [1.0 if t < len(levels) * period else 0.0 for t in columns["time"]]
    for k in range(3):
        column = []
        for t in columns["time"]:
            # the rise of period n lies half a step in, and the code follows it by a step
            shown = round((t - step) // period) - 1
            value = encoded[shown] if 0 <= shown < len(encoded) else 0
            column.append(vdd * (value >> k & 1))
        columns[f"v(code{k})"] = column
    return columns


def test_encoder_codes_read_after_the_next_rising_edge():
    from rhotrim.codes import encoder_check
    levels = [0.180, 0.196, 0.204, 0.212, 0.228]
    codes = [expected(level) for level in levels]
    counts = [sum(code) for code in codes]
    columns = encoded_record(levels, codes, counts)
    results, wrong = check(columns, 1.2)
    assert wrong == []
    read, disagreeing = encoder_check(columns, results, 1.2)
    assert [value for _, value in read] == [1, 3, 4, 5, 7]
    assert disagreeing == []
    # a code read one edge early would be the one before, so a late encoder shows as a disagreement
    late = encoded_record(levels, codes, [0] + counts[:-1])
    _, disagreeing = encoder_check(late, check(late, 1.2)[0], 1.2)
    assert [count for *_, count in disagreeing] == [1, 3, 4, 5, 7]


def test_one_wrong_encoder_code_and_an_unknown_bit():
    from rhotrim.codes import encoder_check
    levels = [0.196, 0.204, 0.212]
    codes = [expected(level) for level in levels]
    columns = encoded_record(levels, codes, [3, 2, 5])
    results, _ = check(columns, 1.2)
    _, disagreeing = encoder_check(columns, results, 1.2)
    assert [(value, count) for _, value, count in disagreeing] == [(2, 4)]
    columns["v(code1)"] = [0.6] * len(columns["time"])
    read, disagreeing = encoder_check(columns, results, 1.2)
    assert [value for _, value in read] == [None] * 3 and len(disagreeing) == 3


def test_encoder_check_fails_on_a_short_record_or_a_missing_code():
    from rhotrim.codes import encoder_check
    levels = [0.196, 0.204]
    codes = [expected(level) for level in levels]
    columns = clock_record(levels, codes)
    for k in range(3):
        columns[f"v(code{k})"] = [0.0] * len(columns["time"])
    results, _ = check(columns, 1.2)
    with pytest.raises(ValueError):
        encoder_check(columns, results, 1.2)
    columns = encoded_record(levels, codes, [3, 4])
    del columns["v(code2)"]
    with pytest.raises(KeyError):
        encoder_check(columns, check(columns, 1.2)[0], 1.2)
