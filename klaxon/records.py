import re

import numpy as np

from klaxon import MeasurementError


class Record:
    """Waveforms at the simulator's own time points, the first column being time."""

    def __init__(self, names, data, source):
        self.source = source
        self.names = [name.lower() for name in names]
        self.data = data
        if len(set(self.names)) != len(self.names):
            raise MeasurementError(f"{source} names a column twice")
        if self.names[0] != "time":
            raise MeasurementError(f"{source} starts with the column {names[0]}, not time")
        if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 2:
            raise MeasurementError(f"{source} holds fewer than two time points")
        if not np.all(np.isfinite(data)):
            row = int(np.argwhere(~np.isfinite(data))[0][0])
            raise MeasurementError(f"{source} holds a value that is not a number at time point {row + 1}")
        steps = np.diff(data[:, 0])
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 1
            raise MeasurementError(f"time does not increase at point {row + 1} of {source} ({data[row, 0]:.10g} s)")
        self.time = data[:, 0]

    @property
    def start(self):
        return float(self.time[0])

    @property
    def end(self):
        return float(self.time[-1])

    def column(self, name):
        name = name.lower()
        for candidate in (name, _bare(name), f"v({name})"):
            if candidate in self.names:
                return self.data[:, self.names.index(candidate)]
        raise MeasurementError(f"{self.source} has no column {name} (it has {' '.join(self.names)})")

    def has(self, name):
        name = name.lower()
        return any(candidate in self.names for candidate in (name, _bare(name), f"v({name})"))

    def at(self, name, times):
        """Values at the given instants by linear interpolation."""
        times = np.asarray(times, dtype=float)
        if np.any(times < self.start) or np.any(times > self.end):
            raise MeasurementError(f"an instant lies outside {self.source}, which runs from {self.start:.6g} to {self.end:.6g} s")
        return np.interp(times, self.time, self.column(name))

    def average(self, name, start, stop):
        """Time average over [start, stop] of the linearly interpolated waveform."""
        if not self.start <= start < stop <= self.end:
            raise MeasurementError(f"the window {start:.6g} to {stop:.6g} s lies outside {self.source}")
        inside = (self.time > start) & (self.time < stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        values = self.at(name, times)
        return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))

    def edges(self, name, rising=True):
        """Instants at which a clock column crosses half its high level."""
        clock = self.column(name)
        high = float(np.max(clock))
        if high <= 0 or np.min(clock) > 0.1 * high:
            raise MeasurementError(f"the clock {name} in {self.source} never switches between 0 and its high level")
        threshold = high / 2
        above = clock >= threshold
        if rising:
            index = np.flatnonzero(~above[:-1] & above[1:])
        else:
            index = np.flatnonzero(above[:-1] & ~above[1:])
        left, right = clock[index], clock[index + 1]
        return self.time[index] + (threshold - left) / (right - left) * (self.time[index + 1] - self.time[index])


def _bare(name):
    found = re.fullmatch(r"v\((.*)\)", name)
    return found[1] if found else name


def _numbers(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


def text_lines(path):
    """The lines of a whole text record, which must end with a line end."""
    try:
        with open(path, encoding="ascii") as file:
            text = file.read()
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} is not a text record") from None
    if not text.strip():
        raise MeasurementError(f"{path} is empty")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path} is truncated: its last line has no end")
    return text.split("\n")[:-1]


def read_wrdata(path):
    """A record written by wrdata with wr_singlescale and wr_vecnames."""
    lines = text_lines(path)
    names = lines[0].split()
    if not names or re.fullmatch(r"[-+.\deE]+", names[0]):
        raise MeasurementError(f"{path} has no line of column names")
    rows = [line.split() for line in lines[1:]]
    for number, words in enumerate(rows, start=2):
        if len(words) != len(names):
            raise MeasurementError(f"line {number} of {path} has {len(words)} values for {len(names)} columns")
    if not rows:
        raise MeasurementError(f"{path} holds column names but no values")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        number = next(number for number, words in enumerate(rows, start=2) if not _numbers(words))
        raise MeasurementError(f"line {number} of {path} is garbled: {lines[number - 1].strip()[:80]}") from None
    return Record(names, data, str(path))


def read_raw(path):
    """An ngspice binary rawfile holding one plot of real data."""
    with open(path, "rb") as file:
        blob = file.read()
    if not blob:
        raise MeasurementError(f"{path} is empty")
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not an ngspice binary rawfile (no Binary: line)")
    try:
        header = blob[:marker].decode("ascii").split("\n")
    except UnicodeDecodeError:
        raise MeasurementError(f"the header of {path} is garbled") from None
    fields, variables, listing = {}, [], False
    for line in header:
        if listing and line[:1] in ("\t", " ") and line.strip():
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise MeasurementError(f"{path} lists a variable as {line.strip()!r}")
            variables.append(words[1])
            continue
        listing = False
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        elif key:
            fields.setdefault(key.strip(), value.strip())
    flags = fields.get("Flags", "").lower().split()
    if "complex" in flags or "real" not in flags:
        raise MeasurementError(f"{path} holds {fields.get('Flags', 'unflagged')} data, not real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} gives no count of variables and points") from None
    if count != len(variables) or count < 2:
        raise MeasurementError(f"{path} announces {count} variables and lists {len(variables)}")
    body = blob[marker + len(b"Binary:\n"):]
    size = 8 * count * points
    if len(body) < size:
        raise MeasurementError(f"{path} is truncated: {len(body)} bytes of data where {points} points need {size}")
    if len(body) > size:
        raise MeasurementError(f"{path} holds {len(body) - size} bytes after its plot, so it is not one plot of real data")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return Record(variables, data.copy(), str(path))
