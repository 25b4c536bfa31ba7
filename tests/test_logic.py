import subprocess

import pytest

from rhotrim.dies import NEAR, bench_dies, placed_die, read_corners
from rhotrim.logic import ROOT, SOURCE, Failed, calibrate, coverage, search_in_icarus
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
