"""Logic bench: rhotrim_logic in Icarus with the model's comparators, and the search run for the trim bench."""

import json
import os
import resource
import shutil
import sys
from pathlib import Path

from rhotrim.dies import Die, bench_dies, read_corners, result_failures
from rhotrim.logic_checks import merge_cases
from rhotrim.search import Result, search

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "rhotrim_logic.sv"
MERGE_SOURCE = ROOT / "rtl" / "rhotrim_merge.sv"
CORNERS = ROOT / "tests" / "cases" / "logic_corners.toml"
TOP = "rhotrim_logic"

# The bench runs at the logic's own WAIT and again at a short one, below WAKE, where the first count
# after a wake-up must wait for the rest of WAKE.
PARAMETER_SETS = [{}, {"WAIT": 2}]

# Cases that fail and that the specification lets miss, with the reason. None so far.
LISTED_MISSES = {}


class Failed(Exception):
    pass


def run(job, folder, source=SOURCE, parameters=None, merge_source=MERGE_SOURCE):
    """Build the logic and run the cocotb bench on the job's dies; the bench's own record comes back."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise Failed(f"cocotb is not installed ({error}); make setup installs it") from error

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise Failed(f"{tool} is not installed")
    job_file, result_file = folder / "job.json", folder / "result.json"
    job_file.write_text(json.dumps(job))
    result_file.unlink(missing_ok=True)

    runner = get_runner("icarus")
    build = folder / "sim_build"
    try:
        runner.build(sources=[source, merge_source], hdl_toplevel=TOP, build_dir=build, parameters=parameters or {}, always=True,
                     log_file=folder / "build.log")
    except Exception as error:
        raise Failed(f"the logic did not compile: {error}; see {folder / 'build.log'}") from error

    # The runner hands vvp this process's sys.path, through which cocotb imports the bench.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        runner.test(test_module="rhotrim.logic_bench", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    results_xml=str(folder / "results.xml"), log_file=folder / "icarus.log",
                    extra_env={"RHOTRIM_LOGIC_JOB": str(job_file), "RHOTRIM_LOGIC_RESULT": str(result_file)})
    except Exception as error:
        raise Failed(f"Icarus did not run: {error}; see {folder / 'icarus.log'}") from error
    if not result_file.exists():
        raise Failed(f"the Icarus bench stopped before its record; see {folder / 'icarus.log'}")
    record = json.loads(result_file.read_text())
    if len(record["results"]) != len(job["dies"]):
        raise Failed(f"the Icarus bench gave {len(record['results'])} results for {len(job['dies'])} dies")
    return record


def as_result(found):
    return Result(found["coarse"], found["fine"], found["first_code_pass"], found["last_code_miss"])


def calibrate(dies, folder, encoder=False, source=SOURCE, parameters=None, merge=(), merge_source=MERGE_SOURCE):
    """Each die's search in Icarus, and every failed check: the bench's own, then the results' against
    the Python search with the same votes and against the model. merge holds (down, up) THERM word
    pairs for the merge encoder, run before the searches."""
    job = {"dies": [die.table() for die in dies], "encoder": encoder, "merge": [list(case) for case in merge]}
    record = run(job, folder, source, parameters, merge_source)
    failures = list(record["failures"])
    for die, found in zip(dies, record["results"]):
        if found is not None:
            failures += result_failures(die, as_result(found), search(die.votes, len(die.inputs)))
    return record, failures


def search_in_icarus(model, folder, noise=0.0, seed=0, shift=0):
    """Codes that rhotrim_logic picks on a model, after the bench's checks of that search.

    Each decision gets `noise` volts rms drawn from `seed`, as a logic-bench die does, and the
    comparators are calibrated against the target of `shift` (-1 down, 0 none, +1 up).
    """
    record, failures = calibrate([Die("trim", model, model.calibration_inputs(shift), noise, seed)], folder)
    if failures:
        raise Failed("the logic failed its checks on this model: " + "; ".join(failures))
    found = record["results"][0]
    if found is None:
        raise Failed("the logic gave no codes")
    return as_result(found)


def coverage(results):
    """How many slices ended at each end of each code, and with each flag."""
    counts = {"coarse 0": 0, "coarse 12": 0, "fine 0": 0, "fine 15": 0, "first-code pass": 0, "last-code miss": 0}
    for found in filter(None, results):
        counts["coarse 0"] += found["coarse"].count(0)
        counts["coarse 12"] += found["coarse"].count(12)
        counts["fine 0"] += found["fine"].count(0)
        counts["fine 15"] += found["fine"].count(15)
        counts["first-code pass"] += sum(found["first_code_pass"])
        counts["last-code miss"] += sum(found["last_code_miss"])
    return counts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    dies = bench_dies(read_corners(CORNERS))
    shifted = sum(die.shift != 0 for die in dies)
    cases = merge_cases()

    counted = []
    for parameters in PARAMETER_SETS:
        label = " ".join(f"{name} {value}" for name, value in parameters.items()) or "own parameters"
        record, failures = calibrate(dies, folder / label.replace(" ", "_"), True, SOURCE, parameters, cases)
        for failure in failures:
            reason = next((why for case, why in LISTED_MISSES.items() if failure.startswith(case)), None)
            if reason is None:
                counted.append(failure)
                print(f"failed at {label}: {failure}")
            else:
                print(f"listed miss at {label}: {failure} ({reason})")
        ends = ", ".join(f"{name} {count}" for name, count in coverage(record["results"]).items())
        print(f"{label}: {len(dies)} dies ({shifted} shifted), {record['checks']} pin-level checks, the codes of "
              f"{7 * len(dies)} slices against the rules and the model, {record['merge_words']} merged codes "
              f"({len(cases)} merge cases), {record['clocks']} clocks at WAIT {record['wait']} and WAKE {record['wake']}")
        print(f"{label}: slices ending at {ends}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"Icarus took {usage.ru_utime + usage.ru_stime:.1f} CPU-seconds")
    print(f"failures = {len(counted)}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, KeyError, OSError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
