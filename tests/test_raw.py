from pathlib import Path

import numpy as np
import pytest

from tomkeep import raw
from tomkeep.raw import RawFileError

CASES = Path(__file__).parent / "cases"


def test_plots_in_file_order():
    result = raw.read(CASES / "rc.raw")

    assert [plot.name for plot in result.plots] == [
        "DC transfer characteristic", "DC transfer characteristic", "Transient Analysis"]
    assert result.plots[2].names == ["time", "v(in)", "v(out)"]

    # divider is 1k over 1k, then 3k over 1k after alterparam
    sweep = np.array([0, 0.25, 0.5, 0.75, 1.0])
    assert result.plots[0].trace("v(in)") == pytest.approx(sweep, abs=1e-12)
    assert result.plots[0].trace("v(out)") == pytest.approx(sweep / 2, abs=1e-12)
    assert result.plots[1].trace("v(out)") == pytest.approx(sweep / 4, abs=1e-12)


def test_transient_values():
    transient = raw.read(CASES / "rc.raw").plots[2]
    time = transient.trace("time")

    # 750 ohm and 1 pF settle toward 0.25 V from the step at 1.05 ns
    settled = 0.25 * (1 - np.exp(-(5e-9 - 1.05e-9) / 750e-12))
    assert transient.points == 66
    assert time[0] == 0 and time[-1] == pytest.approx(5e-9)
    assert transient.trace("in")[-1] == pytest.approx(1.0)
    assert transient.trace("out")[-1] == pytest.approx(settled, abs=2e-3)


def test_trace_names():
    plot = raw.read(CASES / "rc.raw").plots[2]

    for name in ("v(out)", "V(OUT)", "out", " Out "):
        assert plot.trace(name) is plot.trace("v(out)")
    with pytest.raises(RawFileError, match=r"rc\.raw.*no trace 'v\(missing\)'"):
        plot.trace("v(missing)")


def test_single_plot_access():
    single = raw.read(CASES / "tran.raw")

    assert single.plot.name == "Transient Analysis"
    assert single.trace("out")[-1] == pytest.approx(raw.read(CASES / "rc.raw").plots[2].trace("out")[-1])
    with pytest.raises(RawFileError, match="holds 3 plots"):
        raw.read(CASES / "rc.raw").plot


def test_read_only_traces():
    values = raw.read(CASES / "tran.raw").trace("out")
    with pytest.raises(ValueError):
        values[0] = 1.0


@pytest.mark.parametrize("name, message", [
    ("garbled.raw", r"garbled\.raw: garbled header in plot 1"),
    ("truncated.raw", r"truncated\.raw: plot 3 \(Transient Analysis\) is truncated.* 66 points .* holds 20"),
    ("nan.raw", r"nan\.raw: plot 3 .*'v\(out\)' holds nan at point 10"),
    ("zero_points.raw", r"zero_points\.raw: plot 1 .* has no points"),
    ("missing.raw", r"missing\.raw: no such raw file"),
])
def test_bad_files(name, message):
    with pytest.raises(RawFileError, match=message):
        raw.read(CASES / name)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match=r"empty\.raw: empty raw file"):
        raw.read(path)
