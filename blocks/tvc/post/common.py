# ====================================================================
# common.py
# Tables and figure output for the converter post scripts
# ====================================================================

import math
import os
import re
import sys

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class PostError(Exception):
    pass


# --------------------------------------------------------------------
# Input tables
# --------------------------------------------------------------------

def data_path(name):
    if len(sys.argv) > 2:
        raise PostError(f"usage: {os.path.basename(sys.argv[0])} [{name}]")
    if len(sys.argv) == 2:
        return sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError(f"no table given and SIGNOFF_DIR is not set, so {name} cannot be found")
    return os.path.join(folder, name)


def parse_number(field, where):
    if not NUMBER.fullmatch(field):
        raise PostError(f"{where}: '{field}' is not a number")
    value = float(field)
    if not math.isfinite(value):
        raise PostError(f"{where}: '{field}' is out of range")
    return value


def read_table(path, columns):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"cannot read {path}: {error}")

    rows = [(number, line.split())
            for number, line in enumerate(text.splitlines(), start=1)
            if line.strip()]
    if not rows:
        raise PostError(f"{path} is empty")

    # header
    number, header = rows[0]
    header = [name.lower() for name in header]
    if any(NUMBER.fullmatch(name) for name in header):
        raise PostError(f"{path} line {number}: a header of vector names is expected")
    if len(set(header)) != len(header):
        raise PostError(f"{path} line {number}: a vector name repeats")
    missing = [name for name in columns if name not in header]
    if missing:
        raise PostError(f"{path} has no column {', '.join(missing)}")
    if len(rows) < 2:
        raise PostError(f"{path} holds no data rows")

    # data rows
    table = {name: [] for name in header}
    for number, fields in rows[1:]:
        where = f"{path} line {number}"
        if len(fields) != len(header):
            raise PostError(f"{where}: expected {len(header)} fields, found {len(fields)}")
        for name, field in zip(header, fields):
            table[name].append(parse_number(field, where))
    return {name: table[name] for name in columns}


def constant(path, table, name):
    """The one value of a column that repeats a deck setting on every row."""
    values = table[name]
    if any(value != values[0] for value in values):
        raise PostError(f"{path}: column {name} changes from row to row")
    return values[0]


def check_time(path, times):
    for earlier, later in zip(times, times[1:]):
        if later < earlier:
            raise PostError(f"{path}: time runs backwards at {later:g} s")
    if times[-1] <= times[0]:
        raise PostError(f"{path}: the table spans no time")


# --------------------------------------------------------------------
# Waveforms
# --------------------------------------------------------------------

def rising_crossings(times, values, levels):
    """Instants at which values rise through levels, interpolated."""
    found = []
    for i in range(1, len(times)):
        before = values[i - 1] - levels[i - 1]
        after = values[i] - levels[i]
        if before < 0 <= after:
            share = -before / (after - before)
            found.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return found


def integrate(times, values, start, stop):
    """Trapezoidal integral of a sampled waveform from start to stop."""
    total = 0.0
    for i in range(1, len(times)):
        t0, t1 = times[i - 1], times[i]
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (values[i] - values[i - 1]) / (t1 - t0)
        v_low = values[i - 1] + slope * (low - t0)
        v_high = values[i - 1] + slope * (high - t0)
        total += 0.5 * (v_low + v_high) * (high - low)
    return total


# --------------------------------------------------------------------
# Output
# --------------------------------------------------------------------

def emit(figures):
    """Prints every figure, or none when any is not a finite number."""
    for name, value in figures:
        if not math.isfinite(value):
            raise PostError(f"{name} came out as {value}")
    for name, value in figures:
        print(f"{name} = {value:.10g}")


def run(bench, compute):
    try:
        emit(compute())
    except PostError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
