"""Read ngspice `wrdata` files and resample them onto a uniform time grid.

`wrdata FILE v(a) v(b)` writes one row per time point with the scale repeated
before every vector:  t v(a) t v(b).  With `set wr_vecnames` the first line
holds the names (time v(a) time v(b)).  Both forms are read here.  ngspice
takes uneven time steps unless the deck ran `linearize`, so nothing here trusts
the spacing: every read resamples by linear interpolation onto its own grid.

Every fault in a file raises WaveformError, whose message names the file and
what is wrong; the command-line reads turn it into a non-zero exit.
"""

import math
import re

import numpy as np


class WaveformError(Exception):
    """A waveform file that cannot be read, or does not fit the read asked of it."""

    def __init__(self, path, what):
        super().__init__(f"{path}: {what}")
        self.path = str(path)
        self.what = what


def canonical_name(name):
    """Name used to match a vector: lower case, no blanks, v(x) -> x, i(vx) -> vx#branch.

    ngspice writes a vector's name in the header as the deck spelled it, so
    `v(out)` and `out` are the same node, and `i(vdd)` is `vdd#branch`.
    """
    s = re.sub(r"\s+", "", str(name)).lower()
    m = re.fullmatch(r"v\(([^,()]+)\)", s)
    if m:
        return m.group(1)
    m = re.fullmatch(r"i\(([^,()]+)\)", s)
    if m:
        return m.group(1) + "#branch"
    return s


class Record:
    """One wrdata file: a time axis and one or more vectors on it."""

    def __init__(self, path, names, time, values):
        self.path = str(path)
        self.names = names          # list of vector names, or None without a header
        self.time = time            # 1-D, increasing
        self.values = values        # 2-D, one row per vector

    @property
    def count(self):
        return self.values.shape[0]

    def vector(self, node=None, column=None):
        """One vector, by 1-based position (`column`) or by name (`node`, needs a header).

        Without a header and without a position, a file holding a single vector
        gives that vector.
        """
        if column is not None:
            if not 1 <= column <= self.count:
                raise WaveformError(self.path, f"vector {column} asked for, file holds {self.count}")
            return self.values[column - 1]
        if self.names is None:
            if self.count == 1:
                return self.values[0]
            raise WaveformError(
                self.path,
                f"no header line (deck lacks 'set wr_vecnames') and {self.count} vectors: "
                "give the vector's position")
        want = canonical_name(node)
        hits = [i for i, n in enumerate(self.names) if canonical_name(n) == want]
        if not hits:
            raise WaveformError(self.path, f"no vector {node!r}; the header names {', '.join(self.names)}")
        if len(hits) > 1:
            raise WaveformError(self.path, f"vector {node!r} appears {len(hits)} times")
        return self.values[hits[0]]


def _numbers(path, lines, first_line_no):
    """Parse the data rows into a float array, naming the first bad field."""
    rows = [ln.split() for ln in lines]
    width = len(rows[0])
    for k, r in enumerate(rows):
        if len(r) != width:
            raise WaveformError(
                path, f"line {first_line_no + k}: {len(r)} columns where the first row has {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for k, r in enumerate(rows):
            for j, field in enumerate(r):
                try:
                    float(field)
                except ValueError:
                    raise WaveformError(
                        path, f"line {first_line_no + k}, column {j + 1}: non-numeric field {field!r}"
                    ) from None
        raise WaveformError(path, "non-numeric field") from None
    bad = ~np.isfinite(data)
    if bad.any():
        k, j = np.argwhere(bad)[0]
        raise WaveformError(
            path, f"line {first_line_no + k}, column {j + 1}: {rows[k][j]} (NaN or inf) in the data")
    return data


def read_wrdata(path):
    """Read one wrdata file (paired scale columns, header line optional) into a Record."""
    try:
        with open(path, "r", encoding="ascii", errors="replace") as f:
            text = f.read()
    except FileNotFoundError:
        raise WaveformError(path, "file not found") from None
    except OSError as e:
        raise WaveformError(path, f"cannot read ({e.strerror})") from None

    numbered = [(i + 1, ln) for i, ln in enumerate(text.splitlines()) if ln.strip()]
    if not numbered:
        raise WaveformError(path, "empty file")

    names = None
    first_no, first = numbered[0]
    fields = first.split()
    if not any(_is_number(x) for x in fields):
        # header line from `set wr_vecnames`: scale name before every vector
        if len(fields) % 2:
            raise WaveformError(path, f"header has {len(fields)} names, expected scale/vector pairs")
        scales = {x.lower() for x in fields[0::2]}
        if len(scales) != 1:
            raise WaveformError(
                path, f"header {first.strip()!r} is not scale/vector pairs ('set wr_singlescale' is not read)")
        names = fields[1::2]
        numbered = numbered[1:]
        if not numbered:
            raise WaveformError(path, "header line only, no data")

    data = _numbers(path, [ln for _, ln in numbered], numbered[0][0])
    width = data.shape[1]
    if width % 2 or width == 0:
        raise WaveformError(
            path, f"{width} columns: wrdata writes scale/vector pairs, an even count")
    if names is not None and len(names) != width // 2:
        raise WaveformError(path, f"header names {len(names)} vectors, data rows hold {width // 2}")

    time = data[:, 0]
    for j in range(2, width, 2):
        if not np.array_equal(data[:, j], time):
            k = int(np.argmax(data[:, j] != time))
            raise WaveformError(
                path, f"line {numbered[k][0]}: scale column {j + 1} differs from column 1")
    values = data[:, 1::2].T.copy()

    step = np.diff(time)
    if (step < 0).any():
        k = int(np.argmax(step < 0)) + 1
        raise WaveformError(
            path, f"line {numbered[k][0]}: time goes backwards ({time[k - 1]:.9g} then {time[k]:.9g})")
    # ngspice prints 9 digits, so two close steps near a breakpoint can print as
    # the same time: keep the last value written at each time.
    keep = np.append(step > 0, True)
    time, values = time[keep], values[:, keep]
    if time.size < 2:
        raise WaveformError(path, "fewer than two time points")
    return Record(path, names, time, values)


def _is_number(s):
    try:
        float(s)
    except ValueError:
        return False
    return True


def check_covers(path, time, start, stop):
    """Raise unless the record spans [start, stop] (to the 9 digits ngspice prints)."""
    tol = 1e-8 * max(abs(start), abs(stop), stop - start)
    if time[0] > start + tol or time[-1] < stop - tol:
        raise WaveformError(
            path,
            f"record spans {time[0]:.6g} s to {time[-1]:.6g} s, "
            f"the read needs {start:.6g} s to {stop:.6g} s")


def resample(time, value, grid):
    """Linear interpolation of (time, value) onto `grid` (which the caller has checked is covered)."""
    return np.interp(grid, time, value)


def write_wrdata(path, time, vectors, names=None):
    """Write vectors in the wrdata layout (t v1 t v2 ...), with a header if `names` is given.

    Used for test inputs and for handing a resampled waveform back to a plot.
    """
    time = np.asarray(time, dtype=float)
    cols = []
    for v in vectors:
        cols += [time, np.asarray(v, dtype=float)]
    header = ""
    if names is not None:
        header = " " + "".join(f"{x:<16s}" for n in names for x in ("time", n))
    # ngspice's own layout: 9 significant digits, a sign column, blank-separated
    np.savetxt(path, np.column_stack(cols), fmt="% .8e", delimiter=" ", newline=" \n",
               header=header, comments="")


def grid_points(span, max_step):
    """Number of uniform points over `span` with a step of at most `max_step`."""
    return int(math.ceil(span / max_step - 1e-9))
