import pytest

from tomkeep import command


def test_environment_names_the_missing_variables(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    with pytest.raises(SystemExit, match="model_check: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD not set"):
        command.environment("model_check")


def test_environment_reads_the_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    header, netlist, folder, vdd = command.environment("replica_cal")
    assert (header.name, netlist.name, folder, vdd) == ("header.spice", "netlist.spice", tmp_path, 1.32)


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    deck = "broken deck\nV1 a 0 1\nR1 a 0 1k\nQ1 a b c nomodel\n.control\ntran 1n 10n\nwrite broken.raw v(a)\nquit\n.endc\n.end\n"
    with pytest.raises(command.SimulationError, match="ngspice failed on broken"):
        command.simulate(tmp_path, "broken", deck)


def test_simulate_reads_the_raw_file(tmp_path):
    deck = "rc\nV1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 0.1n 10n\nwrite rc.raw v(b)\nquit\n.endc\n.end\n"
    result, log = command.simulate(tmp_path, "rc", deck)
    assert log.name == "rc.log"
    assert max(result.plot.trace("b")) > 0.9
