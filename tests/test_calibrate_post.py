import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rhotrim.calibrate_post import bits, first_sample, last_votes, read_trim_codes, read_votes

CASES = Path("tests/cases")
VDD = 1.2


def run_folder(tmp_path, record="calibrate_record.txt", votes="calibrate_votes.txt"):
    for case, name in ((record, "calibrate.txt"), (votes, "calibrate_votes.txt")):
        if case is not None:
            shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def run_post(folder, *arguments, signoff=True):
    environment = dict(os.environ)
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD"):
        environment.pop(name, None)
    if signoff:
        environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "SIGNOFF_VDDD": str(VDD)}
    return subprocess.run([sys.executable, "-m", "rhotrim.calibrate_post", *arguments], env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_records_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "calibrate_records.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written and written == sorted(path.name for path in CASES.glob("calibrate_*") if path.suffix != ".py")
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_flag_bits_run_from_slice_1_at_the_right():
    assert bits("0000001", "flags") == [True] + [False] * 6
    assert bits("1000000", "flags") == [False] * 6 + [True]
    for word in ("000001", "00000012", "00000x1"):
        with pytest.raises(ValueError):
            bits(word, "flags")


def test_known_search(tmp_path):
    result = run_post(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert {name: found[name] for name in ("coarse_steps", "fine_steps", "first_code_passes", "last_code_misses",
                                           "wrong_codes_before", "jump_first_wrong_codes_before",
                                           "jump_wrong_codes_before", "wrong_codes_after", "jump_wrong_codes_after",
                                           "conversions_after", "jumps_after")} == {
        "coarse_steps": 3, "fine_steps": 3, "first_code_passes": 1, "last_code_misses": 1, "wrong_codes_before": 1,
        "jump_first_wrong_codes_before": 1, "jump_wrong_codes_before": 1, "wrong_codes_after": 0,
        "jump_wrong_codes_after": 0, "conversions_after": 8, "jumps_after": 4}
    assert found["search_ns"] == pytest.approx(30.0, abs=0.5)
    lines = result.stdout.splitlines()
    assert "kept slice 1: coarse 0, fine 1 first-code pass" in lines
    assert "kept slice 7: coarse 0, fine 2 last-code miss" in lines
    assert "kept slice 3: coarse 1, fine 1" in lines
    assert "register 8: 0x01" in lines and "register 9: 0x40" in lines
    assert "last coarse votes slice 2: 12 of 16 at step 2, 0 of 16 at step 1" in lines
    assert "last fine votes slice 4: 10 of 16 at step 2, 5 of 16 at step 1" in lines
    assert "before calibration: wrong at 10.62 ns: expected 1111100, got 1111000" in lines


def test_last_votes_take_each_slices_own_last_step():
    _, steps, _ = read_votes(CASES / "calibrate_votes.txt")
    found = last_votes(steps)
    assert found["coarse"][0] == (1, 16, 0) and found["coarse"][1] == (2, 12, 0)
    assert found["fine"][2] == (1, 9, 2) and found["fine"][6] == (2, 13, 5)


def test_trim_comparison_and_plot(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.sp").write_text(f".param vdd={VDD}\n.param vddd=1.0\n.param vddd={VDD}\n")
    plot = tmp_path / "search.png"
    result = run_post(folder, str(folder), "--trim", str(CASES / "calibrate_trim.log"), "--plot", str(plot), signoff=False)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "trim bench slice 1: coarse 0, fine 3; kept minus trim bench: coarse +0, fine -2" in lines
    assert "trim bench slice 3: coarse 2, fine 0; kept minus trim bench: coarse -1, fine +1" in lines
    assert plot.stat().st_size > 1000


def test_trim_codes_need_every_slice():
    assert read_trim_codes(CASES / "calibrate_trim.log")[5] == (1, 4)
    with pytest.raises(ValueError, match="slices"):
        read_trim_codes(CASES / "calibrate_trim_short.log")


def test_first_sample_takes_the_lowest(tmp_path):
    for name in ("tt_sample_10002", "tt_sample_10001", "tt_sample_9"):
        (tmp_path / name).mkdir()
    assert first_sample(tmp_path).name == "tt_sample_9"
    with pytest.raises(ValueError):
        first_sample(tmp_path / "tt_sample_10001")


@pytest.mark.parametrize("votes, record, reason", [
    ("calibrate_votes_unfinished.txt", "calibrate_record.txt", "did not end"),
    ("calibrate_votes_garbled.txt", "calibrate_record.txt", "garbled step line"),
    ("calibrate_votes_order.txt", "calibrate_record.txt", "does not follow"),
    ("calibrate_votes.txt", "calibrate_record_busy.txt", "busy rose 1 and fell 0 times"),
    ("calibrate_votes.txt", "calibrate_record_late.txt", "does not start after busy falls"),
    (None, "calibrate_record.txt", "calibrate_votes.txt"),
    ("calibrate_votes.txt", None, "calibrate.txt"),
])
def test_broken_runs_fail(tmp_path, votes, record, reason):
    result = run_post(run_folder(tmp_path, record, votes))
    assert result.returncode != 0 and reason in result.stderr
    assert "wrong_codes_after" not in result.stdout


def test_missing_supplies_fail(tmp_path):
    result = run_post(run_folder(tmp_path), str(tmp_path), signoff=False)
    assert result.returncode != 0 and "run.sp" in result.stderr
