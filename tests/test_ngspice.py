import math
import shutil

import pytest

from rhotrim.ngspice import Failed, Session, inline, subcircuits
from rhotrim import trim
from rhotrim.trim import Harness, read_decisions

CASES = "tests/cases"

def test_session_reads_a_known_rc_value(tmp_path):
    deck = tmp_path / "rc.sp"
    shutil.copy(f"{CASES}/rc_step.sp", deck)
    session = Session(deck, tmp_path)
    try:
        session.run("tran 1p 3n 0 5p", "meas tran at_tau find v(b) at=1n", "meas tran at_two find v(b) at=2n")
        at_tau, at_two = session.values(["at_tau", "at_two"])
        # 1 kOhm and 1 pF: 1 ns time constant
        assert at_tau == pytest.approx(1 - math.exp(-1), abs=2e-3)
        assert at_two == pytest.approx(1 - math.exp(-2), abs=2e-3)

        # pause, change the source, resume: the record goes on from where it stopped
        session.run("delete all", "stop when time > 4n", "tran 1p 20n 0 5p")
        session.run("alter v2 dc=1", "delete all", "stop when time > 10n", "resume")
        session.run("let last = length(time) - 1", "let now = time[last]", "let value = v(b)[last]")
        now, value = session.values(["now", "value"])
        assert now == pytest.approx(10e-9, abs=0.1e-9)
        at_pause = 1 - math.exp(-4)
        assert value == pytest.approx(2 - (2 - at_pause) * math.exp(-6), abs=5e-3)
    finally:
        session.close()


def test_session_fails_on_errors(tmp_path):
    deck = tmp_path / "rc.sp"
    shutil.copy(f"{CASES}/rc_step.sp", deck)
    session = Session(deck, tmp_path)
    try:
        with pytest.raises(Failed):
            session.values(["no_such_vector_here"])
    finally:
        session.close()
    with pytest.raises(Failed):
        Session(tmp_path / "missing.sp", tmp_path).run("op")


class Recorder:
    def __init__(self):
        self.commands = []

    def run(self, *commands):
        self.commands += commands
        return ""


def test_code_bits_go_to_the_right_sources():
    # code pins swing to the logic supply, not to VDDA
    harness = Harness(Recorder(), 1.32, 1.08)
    commands = harness._codes([(5, 10)] + [(0, 0)] * 6)
    assert "alter vcoarse1_0 dc=1.08" in commands and "alter vcoarse1_2 dc=1.08" in commands
    assert "alter vfine1_1 dc=1.08" in commands and "alter vfine1_3 dc=1.08" in commands
    assert "alter vcoarse1_1 dc=0" in commands and "alter vfine1_0 dc=0" in commands
    # an unchanged level is not sent again
    assert harness._codes([(5, 10)] + [(0, 0)] * 6) == []
    assert harness._codes([(4, 10)] + [(0, 0)] * 6) == ["alter vcoarse1_0 dc=0"]


def test_pauses_sit_before_each_falling_edge():
    assert Harness._pause(0) == pytest.approx(3.4e-9)
    assert Harness._pause(2) == pytest.approx(13.4e-9)


def test_only_read_nodes_are_saved():
    harness = Harness(Recorder(), 1.2, 1.2)
    delete, save = harness._saves()
    # a bare `delete all` would leave ngspice saving every node of the core
    assert delete == "delete all" and save.startswith("save ")
    nodes = save.split()[1:]
    assert {"v(therm0)", "v(therm6)", "v(xdut.pf)", "v(xdut.nt)"} <= set(nodes)
    assert {"v(xdut.l0)", "v(vref)", "v(xdut.l24)", "v(xdut.f0)", "v(xdut.f16)"} <= set(nodes)
    assert "v(xdut.l12)" not in nodes and len(nodes) == 9 + 25 + 17
    # the taps are read once, at the first conversion
    harness.ladder, harness.string = [0.2] * 25, [0.8] * 17
    assert harness._saves()[1].split()[1:] == Harness.SAVED


def test_trim_budget_and_brackets():
    assert trim.BEFORE_STEPS + trim.AFTER_STEPS + trim.RETRIES <= 20
    assert trim.BEFORE_STEPS + trim.PREDICTED_STEPS + trim.RETRIES <= 20
    assert trim.BEFORE_BRACKET >= 0.016 and trim.AFTER_BRACKET >= 0.006 and trim.PREDICTED_BRACKET >= 0.003
    # the offsets to 0.5 mV, trimtemp's trips after trim to 0.25 mV and trim's to 0.375 mV
    assert 2 * trim.BEFORE_BRACKET / 2 ** trim.BEFORE_STEPS == 0.0005
    assert 2 * trim.AFTER_BRACKET / 2 ** trim.AFTER_STEPS == 0.00025
    assert 2 * trim.PREDICTED_BRACKET / 2 ** trim.PREDICTED_STEPS == 0.000375


def test_inline_resolves_includes_and_drops_listed_subcircuits(tmp_path):
    (tmp_path / "leaf.spice").write_text("* leaf\n.subckt core a b\nr1 a b 1k\n.ends core\n.subckt pad a\nc1 a 0 1p\n.ENDS\n")
    (tmp_path / "top.spice").write_text("* top\n.include leaf.spice\n.subckt top a b\nxcore a b core\n.ends top\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt CORE a b\nr1 a b 2k\n.ends\n")

    assert subcircuits(netlist) == {"core"}
    text = inline(tmp_path / "top.spice", subcircuits(netlist))
    assert "r1 a b 1k" not in text and ".subckt core" not in text
    assert ".subckt pad a" in text and ".subckt top a b" in text and "xcore a b core" in text
    assert ".include" not in text
    # with nothing skipped every definition stays
    assert "r1 a b 1k" in inline(tmp_path / "top.spice")


def test_inline_fails_on_an_open_subcircuit_or_a_missing_include(tmp_path):
    (tmp_path / "open.spice").write_text(".subckt core a b\nr1 a b 1k\n")
    with pytest.raises(Failed):
        inline(tmp_path / "open.spice", {"core"})
    (tmp_path / "lost.spice").write_text(".include absent.spice\n")
    with pytest.raises(OSError):
        inline(tmp_path / "lost.spice")


def test_decisions_at_the_capture_edge():
    # low, high, and two latches still between the rails, one on each side of half the supply
    above, unresolved = read_decisions([0.01, 1.19, 0.573, 0.65], 1.2)
    assert above == [False, True, False, True]
    assert unresolved == [2, 3]
    assert read_decisions([1.19, 0.01], 1.2) == ([True, False], [])


def test_decisions_outside_the_supply_fail():
    with pytest.raises(Failed):
        read_decisions([0.01, 1.5], 1.2)
    with pytest.raises(Failed):
        read_decisions([], 1.2)
    with pytest.raises(Failed):
        read_decisions([float("nan")], 1.2)


class StallingHarness(Harness):
    """Decides against fixed trips, and stalls ngspice at the conversions listed."""

    def __init__(self, trips, stalls):
        super().__init__(Recorder(), 1.2, 1.2)
        self.true_trips, self.stalls, self.calls, self.restarts = trips, set(stalls), 0, 0
        self.methods = []

    def restart(self, codes, cal, inputs, method=trim.METHOD):
        self.restarts += 1
        self.methods.append(method)
        return self._decide(inputs)

    def next(self, inputs):
        self.calls += 1
        if self.calls in self.stalls:
            raise Failed("ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.7e-08")
        return self._decide(inputs)

    def _decide(self, inputs):
        self.conversions += 1
        return [level > trip for level, trip in zip(inputs, self.true_trips)]


def test_a_stalled_conversion_is_made_again_after_a_restart():
    trips = [0.1841, 0.2013]
    harness = StallingHarness(trips, stalls={3})
    found = harness.trips([(6, 8)] * 2, [0.184, 0.2], 0.016, 8)
    assert found == pytest.approx(trips, abs=0.07e-3)
    assert harness.retries == 1 and harness.restarts == 2 and harness.conversions == 9
    # the set starts under the harness's method and goes on under gear after the stall
    assert harness.methods == ["trap", "gear"]
    # the next set starts under trap again
    harness.trips([(6, 8)] * 2, [0.184, 0.2], 0.008, 7)
    assert harness.methods == ["trap", "gear", "trap"]


def test_stalls_past_the_budget_or_other_errors_fail():
    harness = StallingHarness([0.2], stalls={1, 2, 3, 4})
    with pytest.raises(Failed):
        harness.trips([(6, 8)], [0.2], 0.016, 8)

    class Broken(StallingHarness):
        def next(self, inputs):
            raise Failed("ngspice: Error: no such vector")

    with pytest.raises(Failed):
        Broken([0.2], stalls=()).trips([(6, 8)], [0.2], 0.016, 8)


class Answering(Recorder):
    """A session that answers every probe with a settled, biased core at the first pause."""

    def values(self, expressions):
        if len(expressions) == len(Harness.SAVED) + 1:
            return [0.0] * 7 + [0.5, 0.6, Harness._pause(0)]
        return [0.2] * len(expressions)


def test_restart_sets_the_integration_method_once():
    session = Answering()
    harness = Harness(session, 1.2, 1.2)
    harness.restart([(6, 8)] * 7, False, [0.2] * 7)
    harness.restart([(6, 9)] * 7, False, [0.2] * 7)
    assert session.commands.count("option method=trap") == 1
    harness.restart([(6, 9)] * 7, False, [0.2] * 7, "gear")
    # the option comes before the analysis that it is meant for
    last_tran = max(i for i, command in enumerate(session.commands) if command.startswith("tran "))
    assert session.commands.index("option method=gear") < last_tran
    assert session.commands.index("option method=trap") < session.commands.index("option method=gear")
