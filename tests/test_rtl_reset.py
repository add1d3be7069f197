import shutil

import pytest

from benches import reset


def test_summary_is_read():
    text = "unknown: code_ep[3] is x\nreset summary: checked_cycles = 120, unknown_outputs = 7\n"
    assert reset.parse_summary(text) == (120, 7)


@pytest.mark.parametrize("text", [
    "",
    "reset summary: checked_cycles = 120\n",
    "reset summary: checked_cycles = 120, unknown_outputs = x\n",
    "reset summary: checked_cycles = 0, unknown_outputs = 0\n",
    "reset summary: checked_cycles = 5, unknown_outputs = 0\nreset summary: checked_cycles = 5, unknown_outputs = 0\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(reset.ResetBenchError):
        reset.parse_summary(text)


def test_seed_is_fixed_by_name():
    assert reset.seed_from_name("reset-random-inputs") == reset.seed_from_name("reset-random-inputs")
    assert reset.seed_from_name("reset-random-inputs") != reset.seed_from_name("reset-random-input")
    assert 0 <= reset.seed_from_name("reset-random-inputs") < 2**31


def test_package_comes_first(tmp_path):
    for name in ("hutqal_a.sv", "hutqal_pkg.sv", "hutqal_z.sv"):
        (tmp_path / name).write_text("")
    assert [path.name for path in reset.rtl_sources(tmp_path)] == ["hutqal_pkg.sv", "hutqal_a.sv", "hutqal_z.sv"]
    (tmp_path / "hutqal_pkg.sv").unlink()
    with pytest.raises(reset.ResetBenchError):
        reset.rtl_sources(tmp_path)


def test_clean_logic_has_no_unknown_output(tmp_path):
    cycles, unknown, _ = reset.run(tmp_path)
    assert cycles > 10000
    assert unknown == 0


def test_register_without_reset_is_found(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(reset.RTL, rtl)
    sequencer = rtl / "hutqal_sequencer.sv"
    text = sequencer.read_text()
    reset_line = "      code_on <= '0;\n    end else if (state == ST_PRESET && manual_run"
    assert reset_line in text
    sequencer.write_text(text.replace(reset_line, "    end else if (state == ST_PRESET && manual_run", 1))

    _, unknown, log = reset.run(tmp_path / "run", rtl=rtl)
    assert unknown == 8
    assert "unknown: code_on[7]" in log


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(reset.ResetBenchError):
        reset.run(tmp_path, testbench=tmp_path / "absent_tb.sv")
