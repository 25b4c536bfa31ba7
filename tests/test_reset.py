import pytest

from rhotrim.reset import MERGE_SOURCE, SOURCE, Failed, read_printout, run, unknown_outputs, wrong_reset_values

CLOSING = "reset test done: 128 samples of 10 outputs, 16 in reset of 8 reset values"


def test_unknown_outputs_are_counted_once_each():
    text = "\n".join(["unknown code during reset from power-up at 0.2 ns",
                      "unknown en during the clocks after reset at 25.0 ns",
                      "unknown code during reset during a calibration at 1500.1 ns",
                      CLOSING])
    assert unknown_outputs(text) == ["code", "en"]


def test_clean_printout_counts_none():
    assert unknown_outputs("some other line\n" + CLOSING + "\n") == []


def test_wrong_reset_values_are_counted_once_each():
    text = "\n".join(["wrong shift_up during reset from power-up at 0.2 ns",
                      "unknown code during reset from power-up at 0.2 ns",
                      "wrong shift_field during reset during a calibration at 1500.1 ns",
                      "wrong shift_up during reset during a calibration at 1500.1 ns",
                      CLOSING])
    assert read_printout(text) == (["code"], ["shift_up", "shift_field"])
    assert wrong_reset_values(text) == ["shift_up", "shift_field"]


@pytest.mark.parametrize("text", ["", "unknown code during reset at 0.2 ns",
                                  "reset test done: 0 samples of 7 outputs, 4 in reset of 8 reset values",
                                  "reset test done: 10 samples of 7 outputs, 0 in reset of 8 reset values",
                                  "reset test done: many samples of 7 outputs, 4 in reset of 8 reset values",
                                  "reset test done: 128 samples of 7 outputs",
                                  "\n".join(f"unknown out{k} during reset at 0.2 ns" for k in range(3))
                                  + "\nreset test done: 10 samples of 2 outputs, 4 in reset of 8 reset values",
                                  "\n".join(f"wrong out{k} during reset at 0.2 ns" for k in range(3))
                                  + "\nreset test done: 10 samples of 7 outputs, 4 in reset of 2 reset values"])
def test_missing_or_garbled_printout_fails(text):
    with pytest.raises(ValueError):
        read_printout(text)


def test_logic_leaves_no_output_unknown_or_off_its_reset_value(tmp_path):
    assert read_printout(run(tmp_path)) == ([], [])


def test_output_without_reset_is_seen(tmp_path):
    source = tmp_path / "rhotrim_logic.sv"
    text = SOURCE.read_text()
    assert "if (!rst_n) code <= '0;" in text
    source.write_text(text.replace("if (!rst_n) code <= '0;", "if (!rst_n) code <= code;"))
    assert unknown_outputs(run(tmp_path / "run", source)) == ["code"]


def test_shift_without_reset_is_seen(tmp_path):
    source = tmp_path / "rhotrim_logic.sv"
    text = SOURCE.read_text()
    assert "            shift <= '0;\n" in text
    source.write_text(text.replace("            shift <= '0;\n", ""))
    unknown, wrong = read_printout(run(tmp_path / "run", source))
    assert unknown == ["reg_read_data", "shift_down", "shift_up"]
    assert wrong == ["shift_down", "shift_up", "shift_field"]


def test_shift_reset_to_down_is_a_wrong_value(tmp_path):
    source = tmp_path / "rhotrim_logic.sv"
    source.write_text(SOURCE.read_text().replace("            shift <= '0;\n", "            shift <= 2'b01;\n"))
    assert read_printout(run(tmp_path / "run", source)) == ([], ["shift_down", "shift_field"])


def test_merged_code_without_reset_is_seen(tmp_path):
    source = tmp_path / "rhotrim_merge.sv"
    text = MERGE_SOURCE.read_text()
    assert "if (!rst_n) code <= '0;" in text
    source.write_text(text.replace("if (!rst_n) code <= '0;", "if (!rst_n) code <= code;"))
    assert read_printout(run(tmp_path / "run", merge_source=source)) == (["merged_code"], ["merged_code"])


def test_compile_error_fails(tmp_path):
    source = tmp_path / "rhotrim_logic.sv"
    source.write_text(SOURCE.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(Failed):
        run(tmp_path / "run", source)
