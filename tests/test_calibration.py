import numpy as np
import pytest

from rhotrim.blocks import memory_from_output
from rhotrim.calibration import calibrate, histograms, population, summary
from rhotrim.codes import TRIPS
from rhotrim.defaults import DEFAULT_CODES
from rhotrim.model import BodyEffect, Model
from rhotrim.ngspice import Failed

LADDER = [0.2 + (n - 12) * 0.004 for n in range(25)]
STRING = [0.731 + (n - 8) * 0.005 for n in range(17)]


def corner_model(noise=0.0, memory=0.0):
    model = Model(BodyEffect(0.531, 0.354, 0.458), LADDER, STRING, noise=noise, memory=memory)
    model.fit_offsets(DEFAULT_CODES, TRIPS)
    return model


def test_die_without_noise_trims_within_a_fine_step():
    die = calibrate(corner_model(), corner_model().offsets, np.random.default_rng(1))
    assert die.worst < 0.8e-3
    assert not die.flagged


def test_large_offset_is_flagged_and_fails():
    model = corner_model()
    offsets = list(model.offsets)
    # 30 mV is beyond the coarse range of about 20 mV
    offsets[3] += 0.030
    die = calibrate(model, offsets, np.random.default_rng(1))
    assert die.first_code_pass[3]
    assert die.worst > 3e-3
    offsets[3] -= 0.060
    die = calibrate(model, offsets, np.random.default_rng(1))
    assert die.last_code_miss[3]
    assert die.worst > 3e-3


def test_population_is_seeded_and_counted():
    model = corner_model(noise=0.3e-3)
    first = summary(population(model, 50, 4.4e-3, np.random.default_rng(5)))
    again = summary(population(model, 50, 4.4e-3, np.random.default_rng(5)))
    assert first == again
    assert first["dies"] == 50
    assert first["failures"] == round((1 - first["yield"]) * 50)
    wide = summary(population(model, 200, 15e-3, np.random.default_rng(5)))
    assert wide["yield"] < 1.0
    assert wide["last_code_miss"] + wide["first_code_pass"] > 0


def test_histograms_of_a_trimmed_die_are_near_ideal():
    model = corner_model(noise=0.3e-3, memory=0.19)
    die = calibrate(model, model.offsets, np.random.default_rng(1))
    records = histograms(model, die.codes, np.random.default_rng(2))
    for name in ("ramp", "sine"):
        found = np.array(records[name]["transitions_mv"]) * 1e-3 + 0.2
        assert found == pytest.approx(die.trips, abs=0.05e-3)
        assert sum(records[name]["counts"]) == 1 << 20


def test_memory_from_a_known_step(tmp_path):
    # the preamp output moves from 0 to 10 mV with a 1 ns time constant from 1 ns on
    times = np.linspace(0, 4e-9, 401)
    moving = np.where(times < 1e-9, 0.0, 0.010 * (1 - np.exp(-(times - 1e-9) / 1e-9)))
    path = tmp_path / "memory.txt"
    path.write_text("\n".join(f"{t:.6e} {v:.9e}" for t, v in zip(times, moving)))
    assert memory_from_output("after = 0.010\n", path, start=1e-9, settle=2e-9) == pytest.approx(np.exp(-2), rel=1e-3)
    # a falling step gives the same share
    path.write_text("\n".join(f"{t:.6e} {-v:.9e}" for t, v in zip(times, moving)))
    assert memory_from_output("after = -0.010\n", path, start=1e-9, settle=2e-9) == pytest.approx(np.exp(-2), rel=1e-3)


@pytest.mark.parametrize("output, text", [
    ("", "0 0\n1e-9 0\n4e-9 0.01\n"),
    ("after = 0.01\nafter = 0.01\n", "0 0\n1e-9 0\n4e-9 0.01\n"),
    ("after = 0.01\n", "0 0\n1e-9 x\n4e-9 0.01\n"),
    ("after = 0.01\n", "0 0\n1e-9 0\n2e-9 0.01\n"),
    ("after = 0.0\n", "0 0\n1e-9 0\n4e-9 0.0\n"),
])
def test_garbled_memory_records_fail(tmp_path, output, text):
    path = tmp_path / "memory.txt"
    path.write_text(text)
    with pytest.raises((ValueError, Failed)):
        memory_from_output(output, path, start=1e-9, settle=2e-9)
