import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# SUMMARY LINE

def test_summary_value():
    text = "case reset\nFAIL reset at 12.00 ns: READY high\nfailures = 3\n"
    assert logic.summary(text, "failures") == 3


def test_summary_zero_counts():
    assert logic.summary("cases = 21\nfailures = 0\n", "failures") == 0


@pytest.mark.parametrize("text", [
    "",
    "case reset\n",
    "failures = 0\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "no failures = 0\n",
])
def test_summary_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.summary(text, "failures")


# RUN FOLDER

def test_refuses_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.BenchError):
        logic.run_folder(["logic.py"])


def test_folder_from_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.run_folder(["logic.py"]) == tmp_path


def test_folder_from_the_command_line(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.run_folder(["logic.py", str(tmp_path)]) == tmp_path


# KIT AND RUN

def test_refuses_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(logic.BenchError, match="missing"):
        logic.kit_verilog()


def test_every_count_must_be_printed(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "kit_verilog", lambda: tmp_path)
    monkeypatch.setattr(logic, "compile_bench", lambda top, folder, kit: folder / f"{top}.vvp")
    printed = {"tk_ctrl_tb": "cases = 45\nfailures = 0\nwrites_judged = 520\n",
               "tk_ctrl_reset_tb": "unknown_outputs = 0\n"}
    monkeypatch.setattr(logic, "simulate", lambda top, image, folder: printed[top])
    with pytest.raises(logic.BenchError, match="reads_judged"):
        logic.main(["logic.py"])
    assert "failures = 0" not in capsys.readouterr().out
