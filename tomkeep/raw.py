from pathlib import Path

import numpy as np
from spicelib import RawRead

BINARY_MARK = b"\nBinary:\n"
VALUES_MARK = b"\nValues:\n"
BYTES_PER_VALUE = 8


class RawFileError(Exception):
    pass


class Plot:
    def __init__(self, path, name, traces):
        self.path = path
        self.name = name
        self.traces = traces  # file order, name as written by the simulator

    @property
    def names(self):
        return list(self.traces)

    @property
    def points(self):
        return len(next(iter(self.traces.values())))

    def trace(self, name):
        """Return one trace as a read-only float array.

        Names match without regard to case, and a bare node name also finds
        its v(...) trace (and the other way round).
        """
        by_key = {trace_name.casefold(): values for trace_name, values in self.traces.items()}
        key = name.strip().casefold()
        candidates = [key, f"v({key})"]
        if key.startswith("v(") and key.endswith(")"):
            candidates.append(key[2:-1])
        for candidate in candidates:
            if candidate in by_key:
                return by_key[candidate]
        raise RawFileError(f"{self.path}: plot '{self.name}' has no trace '{name}' "
                           f"(traces: {', '.join(self.traces)})")


class RawFile:
    def __init__(self, path, plots):
        self.path = path
        self.plots = plots

    @property
    def plot(self):
        """The only plot of a single-plot file."""
        if len(self.plots) != 1:
            raise RawFileError(f"{self.path}: holds {len(self.plots)} plots, so a plot must be picked "
                               f"from plots ({', '.join(plot.name for plot in self.plots)})")
        return self.plots[0]

    def trace(self, name):
        return self.plot.trace(name)


def read(path):
    """Read every plot of an ngspice binary raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob:
        raise RawFileError(f"{path}: empty raw file")

    headers = _scan(path, blob)

    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
        read_plots = raw.plots
    except Exception as error:
        raise RawFileError(f"{path}: spicelib cannot read it ({type(error).__name__}: {error})") from error
    if len(read_plots) != len(headers):
        raise RawFileError(f"{path}: spicelib found {len(read_plots)} plots where the headers "
                           f"give {len(headers)}")

    plots = []
    for number, (header, read_plot) in enumerate(zip(headers, read_plots), start=1):
        label = f"{path}: plot {number} ({header['name']})"
        names = read_plot.get_trace_names()
        if names != header["variables"]:
            raise RawFileError(f"{label}: spicelib gives traces {names}, "
                               f"the header lists {header['variables']}")
        traces = {}
        for name in names:
            values = np.array(read_plot.get_wave(name), dtype=float)
            if values.shape != (header["points"],):
                raise RawFileError(f"{label}: trace '{name}' has {values.size} points, "
                                   f"the header says {header['points']}")
            if not np.all(np.isfinite(values)):
                bad = int(np.flatnonzero(~np.isfinite(values))[0])
                raise RawFileError(f"{label}: trace '{name}' holds {values[bad]} at point {bad}")
            values.setflags(write=False)
            traces[name] = values
        plots.append(Plot(path, header["name"], traces))
    return RawFile(path, plots)


def _scan(path, blob):
    # Walk the headers and check the binary sections against the file length
    # ourselves, because spicelib can return short arrays or drop a plot
    # without complaint.
    headers = []
    offset = 0
    while offset < len(blob):
        number = len(headers) + 1
        mark = blob.find(BINARY_MARK, offset)
        if mark < 0:
            if blob.find(VALUES_MARK, offset) >= 0:
                raise RawFileError(f"{path}: plot {number} is ASCII, only binary raw files are read")
            raise RawFileError(f"{path}: garbled header in plot {number} (no Binary: line)")
        header = _parse_header(path, number, blob[offset:mark].decode("latin-1"))

        start = mark + len(BINARY_MARK)
        record = header["variables_count"] * BYTES_PER_VALUE
        available = (len(blob) - start) // record
        if available < header["points"]:
            raise RawFileError(f"{path}: plot {number} ({header['name']}) is truncated, the header "
                               f"says {header['points']} points and the file holds {available}")
        headers.append(header)
        offset = start + header["points"] * record
    return headers


def _parse_header(path, number, text):
    fields = {}
    lines = text.split("\n")
    for index, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header in plot {number} (line {line[:40]!r})")
        if key == "Variables":
            variable_lines = lines[index + 1:]
            break
        fields[key] = value.strip()
    else:
        raise RawFileError(f"{path}: garbled header in plot {number} (no Variables: line)")

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawFileError(f"{path}: garbled header in plot {number} (no '{key}' line)")
    name = fields["Plotname"]
    if "complex" in fields["Flags"].split():
        raise RawFileError(f"{path}: plot {number} ({name}) holds complex data, only real plots are read")
    try:
        variables_count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled header in plot {number} (counts "
                           f"'{fields['No. Variables']}', '{fields['No. Points']}')") from None
    if points <= 0:
        raise RawFileError(f"{path}: plot {number} ({name}) has no points")
    if variables_count <= 0:
        raise RawFileError(f"{path}: plot {number} ({name}) has no variables")

    variables = []
    for line in variable_lines:
        columns = line.split()
        if len(columns) < 3 or columns[0] != str(len(variables)):
            raise RawFileError(f"{path}: garbled header in plot {number} (variable line {line.strip()[:40]!r})")
        variables.append(columns[1])
    if len(variables) != variables_count:
        raise RawFileError(f"{path}: garbled header in plot {number} ({len(variables)} variables "
                           f"listed, {variables_count} announced)")
    return {"name": name, "points": points, "variables_count": variables_count, "variables": variables}
