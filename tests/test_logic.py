import subprocess

import pytest

from rhotrim.dies import NEAR, bench_dies, placed_die, read_corners, shifted_dies
from rhotrim.logic import MERGE_SOURCE, ROOT, SOURCE, Failed, calibrate, coverage, search_in_icarus
from rhotrim.logic_checks import merge_cases
from rhotrim.search import search

CORNERS = read_corners(ROOT / "tests" / "cases" / "logic_corners.toml")


def test_icarus_search_matches_the_python_search(tmp_path):
    corner = CORNERS["tt"]
    model = corner.model([0.004, -0.006, 0.001, 0.0, 0.009, -0.002, -0.011])
    inputs = model.calibration_inputs()
    found = search_in_icarus(model, tmp_path)
    reference = search(lambda codes: model.decide(codes, inputs), 7)
    assert (found.coarse, found.fine) == (reference.coarse, reference.fine)
    assert found.first_code_pass == reference.first_code_pass and found.last_code_miss == reference.last_code_miss


def test_planted_fault_fails_the_bench(tmp_path):
    copy = tmp_path / "rtl"
    copy.mkdir()
    (copy / "rhotrim_logic.sv").write_text(SOURCE.read_text())
    patch = ROOT / "tests" / "faults" / "search_step_back.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    dies = [placed_die("crossings", CORNERS["tt"], [(c, 2, NEAR) for c in range(2, 9)])]
    _, clean = calibrate(dies, tmp_path / "clean")
    _, planted = calibrate(dies, tmp_path / "planted", source=copy / "rhotrim_logic.sv")
    assert clean == [] and len(planted) >= 7


def test_compile_error_fails(tmp_path):
    source = tmp_path / "rhotrim_logic.sv"
    source.write_text(SOURCE.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(Failed):
        calibrate(bench_dies(CORNERS)[:1], tmp_path / "run", source=source)


def test_coverage_counts_ends_and_flags():
    results = [{"coarse": [0, 12, 5, 0, 12, 12, 7], "fine": [0, 15, 3, 15, 0, 2, 15],
                "first_code_pass": [True] + [False] * 6, "last_code_miss": [False, True] + [False] * 5}, None]
    counts = coverage(results)
    assert counts == {"coarse 0": 2, "coarse 12": 3, "fine 0": 2, "fine 15": 3, "first-code pass": 1,
                      "last-code miss": 1}


LOGIC_TEXT = SOURCE.read_text()
MERGE_TEXT = MERGE_SOURCE.read_text()
REFUSAL = "reg_address == ADDRESS_SHIFT && reg_write_data[1:0] != 2'b11)"


def planted(tmp_path, name, text, old, new):
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def one_shifted_die(shift):
    return next(die for die in shifted_dies(CORNERS) if die.shift == shift)


@pytest.mark.parametrize("shift", [-1, 1])
def test_shifted_noisy_die_passes(tmp_path, shift):
    record, failures = calibrate([one_shifted_die(shift)], tmp_path)
    assert failures == [] and record["results"][0] is not None


def test_merge_cases_pass_and_are_counted(tmp_path):
    cases = merge_cases()
    record, failures = calibrate([], tmp_path, merge=cases)
    assert failures == [] and record["merge_words"] == len(cases)


@pytest.mark.parametrize("old, new", [
    # capture on the rising edge, where THERM is unknown
    ("always_ff @(negedge clk or negedge rst_n) begin\n        if (!rst_n) begin\n            down_captured",
     "always_ff @(posedge clk or negedge rst_n) begin\n        if (!rst_n) begin\n            down_captured"),
    # up macro placed below the down macro
    ("padded[2*k+1] = down_captured[k];\n            padded[2*k+2] = up_captured[k];",
     "padded[2*k+1] = up_captured[k];\n            padded[2*k+2] = down_captured[k];"),
    # no majority
    ("cleaned[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2]) | (padded[k] & padded[k+2]);",
     "cleaned[k] = padded[k+1];"),
])
def test_planted_merge_faults_fail(tmp_path, old, new):
    source = planted(tmp_path, "rhotrim_merge.sv", MERGE_TEXT, old, new)
    _, failures = calibrate([], tmp_path / "run", merge=merge_cases(), merge_source=source)
    assert any(failure.startswith("merge:") for failure in failures)


def shift_write_always(text):
    """The SHIFT write moved out of the idle state, so that a search takes it too."""
    write = "if (reg_write && " + REFUSAL + "\n"
    idle = " " * 20 + write + " " * 24 + "shift <= reg_write_data[1:0];\n"
    assert idle in text
    every = " " * 12 + write + " " * 16 + "shift <= reg_write_data[1:0];\n"
    return text.replace(idle, "").replace("        end else begin\n            case (state)",
                                          "        end else begin\n" + every + "            case (state)")


SHIFT_FAULTS = {
    "both bits taken": (lambda text: text.replace(REFUSAL, "reg_address == ADDRESS_SHIFT)"), -1, "refused write of 11"),
    "taken during a search": (shift_write_always, 1, "SHIFT pins moved off (0, 1)"),
    "pins exchanged": (lambda text: text.replace("assign shift_down = shift[0];\n    assign shift_up = shift[1];",
                                                 "assign shift_down = shift[1];\n    assign shift_up = shift[0];"),
                       -1, "the field reads 1 and the pins (0, 1), not (1, 0)"),
}


@pytest.mark.parametrize("fault", SHIFT_FAULTS)
def test_planted_shift_faults_fail(tmp_path, fault):
    change, shift, words = SHIFT_FAULTS[fault]
    text = change(LOGIC_TEXT)
    assert text != LOGIC_TEXT
    source = tmp_path / "rhotrim_logic.sv"
    source.write_text(text)
    _, failures = calibrate([one_shifted_die(shift)], tmp_path / "run", source=source)
    assert any(words in failure for failure in failures)
