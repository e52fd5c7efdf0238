import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from tomkeep import schedule

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(f"flow_{name}", ROOT / "flow" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


supply = load("supply")
pin_load = load("pin_load")
one_flop = load("one_flop")
power_groups = load("power_groups")
figures = load("figures")
stimulus = load("stimulus")

NS = 1e-9
FF = 1e-15


# CHARGE

def test_charge_of_a_constant_current():
    time = np.linspace(0, 20 * NS, 201)
    assert supply.charge(time, np.full(time.size, 1e-3), 5 * NS, 15 * NS) == pytest.approx(1e-11, rel=1e-9)


def test_charge_interpolates_the_window_ends():
    time = np.array([0, 10 * NS])
    current = np.array([0, 1e-3])
    # The ramp from 2.5 to 7.5 ns carries the mean of 0.25 and 0.75 mA.
    assert supply.charge(time, current, 2.5 * NS, 7.5 * NS) == pytest.approx(2.5e-12, rel=1e-9)


def test_charge_keeps_the_sign():
    time = np.linspace(0, 10 * NS, 11)
    assert supply.charge(time, np.full(time.size, -2e-3), 0, 10 * NS) == pytest.approx(-2e-11, rel=1e-9)


@pytest.mark.parametrize("time, current, start, stop", [
    (np.linspace(0, 10 * NS, 11), np.ones(11), 0, 11 * NS),
    (np.linspace(0, 10 * NS, 11), np.ones(11), 5 * NS, 5 * NS),
    (np.array([0, 2 * NS, 1 * NS]), np.ones(3), 0, NS),
    (np.linspace(0, 10 * NS, 11), np.ones(10), 0, NS),
    (np.linspace(0, 10 * NS, 11), np.r_[np.ones(10), np.nan], 0, NS),
    (np.array([0.0]), np.array([1.0]), 0, NS),
])
def test_charge_refuses_bad_input(time, current, start, stop):
    with pytest.raises(supply.ChargeError):
        supply.charge(time, current, start, stop)


# PIN LOAD

def edge_currents(rising, falling):
    """Input current of a gate that takes the rising charge at 1.05 ns and
    gives back the falling charge at 6.05 ns, each over 100 ps."""
    time = np.linspace(0, pin_load.STOP, 11001)
    current = np.zeros(time.size)
    current[(time >= 1.0 * NS) & (time < 1.1 * NS)] = -rising / (0.1 * NS)
    current[(time >= 6.0 * NS) & (time < 6.1 * NS)] = falling / (0.1 * NS)
    return time, current


def test_input_capacitance_is_charge_over_swing():
    time, current = edge_currents(1.2 * FF, 1.2 * FF)
    assert pin_load.input_capacitance(time, current, 1.2) == pytest.approx(1 * FF, rel=0.02)


@pytest.mark.parametrize("rising, falling", [(2.4 * FF, 1.2 * FF), (1.2 * FF, 2.4 * FF)])
def test_input_capacitance_takes_the_larger_edge(rising, falling):
    time, current = edge_currents(rising, falling)
    assert pin_load.input_capacitance(time, current, 1.2) == pytest.approx(2 * FF, rel=0.02)


def test_input_capacitance_refuses_a_swapped_sign():
    time, current = edge_currents(1.2 * FF, 1.2 * FF)
    with pytest.raises(pin_load.LoadError):
        pin_load.input_capacitance(time, -current, 1.2)


# ONE FLOP

def flop_run(charge_per_cycle, q_level=1.2):
    start, stop = one_flop.window()
    time = np.linspace(0, stop + one_flop.WINDOW_LEAD, 70001)
    current = np.zeros(time.size)
    for cycle in range(one_flop.WARM_CYCLES + one_flop.CYCLES + 1):
        edge = one_flop.FIRST_RISE + cycle * one_flop.PERIOD
        current[(time >= edge) & (time < edge + 0.1 * NS)] = -charge_per_cycle / (0.1 * NS)
    return time, current, np.full(time.size, q_level)


def test_flop_energy_per_cycle():
    time, current, q = flop_run(16 * FF)
    assert one_flop.energy_per_cycle(time, current, q, 1) == pytest.approx(16 * FF * 1.2, rel=0.01)


def test_flop_energy_refuses_a_moving_q():
    time, current, q = flop_run(16 * FF, q_level=0.0)
    with pytest.raises(one_flop.CheckError, match="Q leaves"):
        one_flop.energy_per_cycle(time, current, q, 1)


def test_flop_energy_refuses_a_supply_that_takes_charge():
    time, current, q = flop_run(-16 * FF, q_level=0.0)
    with pytest.raises(one_flop.CheckError, match="takes charge back"):
        one_flop.energy_per_cycle(time, current, q, 0)


POWER_REPORT = """     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 5.180000e-06 0.000000e+00 4.762555e-10 5.180476e-06 flop
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 6.238700e-06 0.000000e+00 5.573930e-10 6.239257e-06 flop
"""


def test_instance_powers_in_file_order():
    assert one_flop.instance_powers(POWER_REPORT) == pytest.approx([5.180476e-06, 6.239257e-06])


@pytest.mark.parametrize("text", [
    POWER_REPORT[:POWER_REPORT.index("flop\n") + 5],
    POWER_REPORT.replace("6.239257e-06", "7.239257e-06"),
    POWER_REPORT.replace("5.180000e-06", "five"),
    "",
])
def test_instance_powers_refuse_bad_reports(text):
    with pytest.raises(one_flop.CheckError):
        one_flop.instance_powers(text)


def test_verdict_keeps_the_nearer_copy():
    one_flop.verdict([19 * FF, 19 * FF], [52 * FF, 62 * FF], [21 * FF, 31 * FF])


@pytest.mark.parametrize("as_read, single", [
    ([25 * FF, 62 * FF], [40 * FF, 31 * FF]),
    ([52 * FF, 25 * FF], [21 * FF, 40 * FF]),
])
def test_verdict_refuses_a_copy_that_is_farther_in_either_state(as_read, single):
    with pytest.raises(one_flop.CheckError, match="must not replace it"):
        one_flop.verdict([19 * FF, 19 * FF], as_read, single)


# LIBERTY COPY

def group_values(text, cell, pin):
    """rise_power value and when condition of each internal_power group of a pin."""
    root = power_groups.parse(text)
    cells = [group for group in root.children[0].children if group.name == "cell" and group.argument == cell]
    pins = [group for group in cells[0].children if group.name == "pin" and group.argument == pin]
    found = []
    for group in pins[0].children:
        if group.name == "internal_power":
            value = text[group.body:group.end].split('values ( "')[1].split('"')[0]
            found.append((float(value), group.attributes.get("when")))
    return found


def test_copy_limits_a_default_to_the_uncovered_states():
    text, changes = power_groups.copy((CASES / "power_groups.lib").read_text(), "power_groups.lib")
    clock = group_values(text, "flop", "CLK")
    assert clock[-1] == (7.0, "(!D * !RESET_B * Q) + (D * !RESET_B * Q)")
    assert [value for value, _ in clock] == [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    assert sorted(kind for *_, kind in changes) == ["dropped", "limited"]


def test_copy_drops_a_default_that_the_conditions_cover():
    text, _ = power_groups.copy((CASES / "power_groups.lib").read_text(), "power_groups.lib")
    assert group_values(text, "gate", "A") == [(10.0, "B"), (11.0, "B'")]


def test_copy_keeps_groups_without_conditional_siblings():
    text, _ = power_groups.copy((CASES / "power_groups.lib").read_text(), "power_groups.lib")
    assert group_values(text, "gate", "B") == [(13.0, None)]
    assert group_values(text, "flop", "Q") == [(8.0, "D"), (9.0, None)]


def test_copy_states_its_rule():
    text, _ = power_groups.copy((CASES / "power_groups.lib").read_text(), "power_groups.lib")
    assert text.startswith("/* Run-time copy of power_groups.lib")
    assert "exactly one group applies in each state" in text.split("*/")[0]


@pytest.mark.parametrize("expression, state, value", [
    ("A * B", {"A": True, "B": True}, True),
    ("A & !B", {"A": True, "B": True}, False),
    ("A B'", {"A": True, "B": False}, True),
    ("A + B", {"A": False, "B": False}, False),
    ("A | B", {"A": False, "B": True}, True),
    ("A ^ B", {"A": True, "B": True}, False),
    ("!(A * B) * C", {"A": True, "B": False, "C": True}, True),
    ("(A + B) * C", {"A": True, "B": False, "C": False}, False),
    ("A + B * C", {"A": True, "B": False, "C": False}, True),
    ("1 * A", {"A": False}, False),
])
def test_condition_values(expression, state, value):
    function, names = power_groups.condition(expression)
    assert function(state) is value
    assert set(names) <= set(state)


@pytest.mark.parametrize("expression", ["A * (B", "A * B)", "A $ B", "A *", ""])
def test_condition_refuses_garbled_text(expression):
    with pytest.raises(power_groups.LibertyError):
        power_groups.condition(expression)


def test_overlapping_conditions_fail():
    with pytest.raises(power_groups.LibertyError, match="overlap"):
        power_groups.uncovered(["A", "A * B"])


@pytest.mark.parametrize("change", [
    lambda text: text.replace("  }\n}\n", "  }\n"),
    lambda text: text + "}\n",
    lambda text: text.replace('when : "B";', 'when : "B *";'),
    lambda text: text.replace('      direction : "input";\n      internal_power () {\n        when : "B";',
                              '      direction : "input"\n      internal_power () {\n        when : "B";'),
    lambda text: text.replace('"(D * RESET_B * Q)"', '"(D * RESET_B * Q'),
])
def test_copy_refuses_a_garbled_liberty(change):
    with pytest.raises(power_groups.LibertyError):
        power_groups.copy(change((CASES / "power_groups.lib").read_text()), "power_groups.lib")


def test_copy_refuses_two_defaults():
    text = (CASES / "power_groups.lib").read_text().replace(
        '        rise_power (scalar) { values ( "12.0" ); }\n      }\n',
        '        rise_power (scalar) { values ( "12.0" ); }\n      }\n'
        '      internal_power () {\n        rise_power (scalar) { values ( "14.0" ); }\n      }\n')
    with pytest.raises(power_groups.LibertyError, match="2 groups without a condition"):
        power_groups.copy(text, "power_groups.lib")


# FLOW FIGURES

def enable_report(paths):
    checks = [{"source_path": [{"pin": start, "arrival": 1.0e-9}, {"pin": "_1_/X", "arrival": 1.2e-9},
                               {"pin": end, "arrival": 1.0e-9 + delay}]}
              for start, end, delay in paths]
    return json.dumps({"checks": checks})


ALL_PAIRS = [("ce", "rd", 0.25e-9), ("we", "rd", 0.27e-9), ("ce", "wr", 0.26e-9), ("we", "wr", 0.287e-9)]


def test_enable_delay_is_the_largest_port_to_port_delay(tmp_path):
    path = tmp_path / "enable_slow.json"
    path.write_text(enable_report(ALL_PAIRS))
    assert figures.enable_delay(path) == pytest.approx(0.287e-9, rel=1e-6)
    path.write_text(enable_report(list(reversed(ALL_PAIRS))))
    assert figures.enable_delay(path) == pytest.approx(0.287e-9, rel=1e-6)


@pytest.mark.parametrize("text", [
    enable_report(ALL_PAIRS[:3]),
    enable_report(ALL_PAIRS + [("recal", "rd", 0.1e-9)]),
    enable_report([("ce", "rd", -0.1e-9)] + ALL_PAIRS[1:]),
    enable_report(ALL_PAIRS).replace('"arrival": 1.2e-09}, {"pin": "rd", "arrival"', '"arrival": 1.2e-09}, {"pin": "rd", "time"', 1),
    '{"checks": [',
    '{"paths": []}',
])
def test_enable_delay_refuses_bad_reports(tmp_path, text):
    path = tmp_path / "enable_slow.json"
    path.write_text(text)
    with pytest.raises(figures.Missing):
        figures.enable_delay(path)


def test_enable_delay_needs_its_file(tmp_path):
    with pytest.raises(figures.Missing, match="missing"):
        figures.enable_delay(tmp_path / "enable_slow.json")


INPUT_NETS = """input_net ce 0.009414 0.00000e+00
input_net clk 0.018 2.00000e+08
input_net recal 0.004012 0.00000e+00
input_net rep_q 0.003929 0.00000e+00
input_net rst_n 0.003312 0.00000e+00
input_net we 0.010 1.00000e+08
"""


def test_input_nets_are_half_c_v_squared_a_transition():
    # 18 fF at 2e8 and 10 fF at 1e8 transitions a second, 1.2 V.
    expected = 0.5 * 1.44 * (18e-15 * 2e8 + 10e-15 * 1e8)
    assert figures.input_nets(INPUT_NETS, "power.log") == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("text", [
    INPUT_NETS.replace("input_net we 0.010 1.00000e+08\n", ""),
    INPUT_NETS.replace("0.018", "-0.018"),
    INPUT_NETS.replace("0.018", "nan"),
    INPUT_NETS + "input_net ce 0.009414 0.00000e+00\n",
])
def test_input_nets_refuse_bad_lines(text):
    with pytest.raises((figures.Missing, ValueError)):
        figures.input_nets(text, "power.log")


def test_printed_lines(tmp_path):
    path = tmp_path / "one_flop.txt"
    path.write_text("flop_clock_spice_d0_fj = 19.105\nflop_clock_spice_d1_fj = 19.245\n")
    assert figures.printed(path, ["flop_clock_spice_d0_fj"]) == {"flop_clock_spice_d0_fj": 19.105,
                                                                  "flop_clock_spice_d1_fj": 19.245}


@pytest.mark.parametrize("text", [
    "flop_clock_spice_d0_fj = 19.105\nsomething else\n",
    "flop_clock_spice_d1_fj = 19.245\n",
    "flop_clock_spice_d0_fj = nan\n",
    "",
])
def test_printed_lines_refuse_bad_output(tmp_path, text):
    path = tmp_path / "one_flop.txt"
    path.write_text(text)
    with pytest.raises(figures.Missing):
        figures.printed(path, ["flop_clock_spice_d0_fj"])


# GATE-LEVEL TESTBENCH

def test_inputs_move_input_delay_after_the_rising_edge():
    events = stimulus.input_events(schedule.macro_power())
    assert events[0] == (pytest.approx(schedule.rise(schedule.RESET_RELEASE_CYCLE) + schedule.INPUT_DELAY),
                         "rst_n = 1'b1;")
    for time, _ in events:
        offset = (time - schedule.FIRST_RISE) % schedule.PERIOD
        assert offset == pytest.approx(schedule.INPUT_DELAY, abs=1e-15)


def test_enables_follow_ce_we_and_ready():
    assert stimulus.expected(stimulus.COMMIT_EDGE - 1, 1, 0)["rd"] == 0
    assert stimulus.expected(stimulus.COMMIT_EDGE, 1, 0) | {} == {
        "rd": 1, "wr": 0, "cal": 0, "ready": 1, "cal_fail": 0, "code": 1, "trial": 1}
    assert stimulus.expected(stimulus.COMMIT_EDGE, 1, 1)["wr"] == 1
    assert stimulus.expected(stimulus.COMMIT_EDGE, 0, 1)["wr"] == 0
    assert stimulus.expected(stimulus.SEARCH_START_EDGE, 0, 0)["cal"] == 1


def test_checks_sit_in_the_low_half_of_every_cycle():
    accesses = schedule.macro_power()
    checks = stimulus.checks(accesses)
    assert len(checks) == stimulus.check_count() == accesses[-1].cycle
    start, stop = schedule.power_window()
    for cycle, (time, _) in enumerate(checks, start=1):
        assert schedule.fall(cycle) < time < schedule.rise(cycle + 1)
        assert time < stop


def test_host_levels_hold_each_access():
    accesses = schedule.macro_power()
    levels = stimulus.host_levels(accesses)
    for access in accesses:
        assert levels[access.cycle] == (1, int(access.write))
    assert levels[accesses[0].cycle - 1] == (0, 0)
