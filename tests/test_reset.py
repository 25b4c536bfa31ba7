import pytest

from rhotrim.reset import SOURCE, Failed, run, unknown_outputs

CLOSING = "reset test done: 128 samples of 7 outputs"


def test_unknown_outputs_are_counted_once_each():
    text = "\n".join(["unknown code during reset from power-up at 0.2 ns",
                      "unknown en during the clocks after reset at 25.0 ns",
                      "unknown code during reset during a calibration at 1500.1 ns",
                      CLOSING])
    assert unknown_outputs(text) == ["code", "en"]


def test_clean_printout_counts_none():
    assert unknown_outputs("some other line\n" + CLOSING + "\n") == []


@pytest.mark.parametrize("text", ["", "unknown code during reset at 0.2 ns",
                                  "reset test done: 0 samples of 7 outputs",
                                  "reset test done: many samples of 7 outputs",
                                  "\n".join(f"unknown out{k} during reset at 0.2 ns" for k in range(3))
                                  + "\nreset test done: 10 samples of 2 outputs"])
def test_missing_or_garbled_printout_fails(text):
    with pytest.raises(ValueError):
        unknown_outputs(text)


def test_logic_leaves_no_output_unknown(tmp_path):
    assert unknown_outputs(run(tmp_path)) == []


def test_output_without_reset_is_seen(tmp_path):
    source = tmp_path / "rhotrim_logic.sv"
    text = SOURCE.read_text()
    assert "if (!rst_n) code <= '0;" in text
    source.write_text(text.replace("if (!rst_n) code <= '0;", "if (!rst_n) code <= code;"))
    assert unknown_outputs(run(tmp_path / "run", source)) == ["code"]


def test_compile_error_fails(tmp_path):
    source = tmp_path / "rhotrim_logic.sv"
    source.write_text(SOURCE.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(Failed):
        run(tmp_path / "run", source)
