"""Waveform measurements"""

from pathlib import Path

import numpy as np


def read_wrdata(path, count):
    """Return (time, [values]) for `count` vectors from an ngspice wrdata file.

    Both layouts are accepted: time/value pairs for every vector (the
    default) and one time column followed by the values (wr_singlescale).
    """
    path = Path(path)
    if count < 1:
        raise ValueError(f"{path}: vector count must be at least 1, got {count}")
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # Parse rows
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        # A name header comes from wr_vecnames and is skipped only on the first row.
        if not rows and tokens[0].lower() == "time":
            continue
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric token in {line.strip()!r}") from None
        if len(rows[-1]) != len(rows[0]):
            raise ValueError(
                f"{path}:{number}: {len(rows[-1])} columns where earlier rows have {len(rows[0])}")
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)
    columns = table.shape[1]

    # Pick the layout
    if columns == 2 * count:
        time = table[:, 0]
        scales = table[:, 0::2]
        if not np.allclose(scales, time[:, None], rtol=1e-9, atol=0.0):
            raise ValueError(f"{path}: time columns of the {count} vectors disagree")
        values = [table[:, 2 * k + 1] for k in range(count)]
    elif columns == count + 1:
        time = table[:, 0]
        values = [table[:, k + 1] for k in range(count)]
    else:
        raise ValueError(
            f"{path}: {columns} columns fit neither {2 * count} (pairs) "
            f"nor {count + 1} (single scale) for {count} vectors")

    # Check time order
    step = np.diff(time)
    if np.any(step < 0):
        first = int(np.argmax(step < 0)) + 1
        raise ValueError(f"{path}: time falls at data row {first + 1} ({time[first]:.9e} s)")

    # Merge repeated time points, keeping the last.
    # Printed time has nine digits, so two tiny solver steps late in a long run can print alike.
    keep = np.append(step > 0, True)
    return time[keep], [column[keep] for column in values]


def _check_pair(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError(f"{t.size} samples, at least 2 are needed")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Return the times where v crosses level, interpolated linearly."""
    t, v = _check_pair(t, v)
    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif edge == "fall":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    # Interpolate between samples
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _after(times, start):
    return times if start is None else times[times >= start]


def frequency(t, v, level, start=None):
    """Return the frequency in Hz from whole periods between rising crossings."""
    rises = _after(crossings(t, v, level, "rise"), start)
    if rises.size < 2:
        raise ValueError(f"frequency needs 2 rising crossings of {level} V, found {rises.size}")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_cycle(t, vp, vn=None, level=None, start=None):
    """Return the percentage of whole periods spent high."""
    t, vp = _check_pair(t, vp)
    if vn is not None:
        t, vn = _check_pair(t, vn)
        signal = vp - vn
        level = 0.0 if level is None else level
    else:
        signal = vp
        if level is None:
            window = signal if start is None else signal[t >= start]
            if window.size == 0:
                raise ValueError(f"no samples after start = {start}")
            level = 0.5 * (window.max() + window.min())

    # Find whole periods
    rises = _after(crossings(t, signal, level, "rise"), start)
    falls = _after(crossings(t, signal, level, "fall"), start)
    if rises.size < 2:
        raise ValueError(f"duty cycle needs 2 rising crossings, found {rises.size}")

    # Sum high time in each period
    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size == 0:
            raise ValueError(f"no falling crossing between rises at {begin:.6e} s and {end:.6e} s")
        high += inside[0] - begin
    return 100.0 * high / (rises[-1] - rises[0])


def phase_errors(ref_edges, fb_edges):
    """Return fb - ref in seconds for each reference edge and its nearest feedback edge."""
    ref = np.asarray(ref_edges, dtype=float).ravel()
    fb = np.sort(np.asarray(fb_edges, dtype=float).ravel())
    if ref.size == 0 or fb.size == 0:
        raise ValueError(f"phase errors need edges on both inputs, found {ref.size} reference "
                         f"and {fb.size} feedback")

    # Pick the nearer neighbour
    upper = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    lower = np.clip(upper - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[lower] - ref) <= np.abs(fb[upper] - ref), fb[lower], fb[upper])
    return nearest - ref


def average_power(t, current, volts, start=None, stop=None):
    """Return the mean of volts * current in W between start and stop."""
    t, current = _check_pair(t, current)
    power = np.broadcast_to(np.asarray(volts, dtype=float), t.shape) * current
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.6e} to {stop:.6e} s is empty or outside "
                         f"{t[0]:.6e} to {t[-1]:.6e} s")

    # Integrate over the window with interpolated ends
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside],
                             [np.interp(stop, t, power)]))
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return energy / (stop - start)
