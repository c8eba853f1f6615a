# Post-script runs and waveforms for the bench tests

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
VDD = 1.8
NS = 1e-9


def post(script, *arguments, signoff_dir=None):
    """Run a post script as signoff does and return its exit code and all it printed."""
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figures(text, names):
    """Return the 'name = number' lines as signoff would read them, requiring exactly the given names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in found, f"{match.group(1)} is printed twice"
            found[match.group(1)] = float(match.group(2))
    assert sorted(found) == sorted(names), f"judged lines {sorted(found)}, expected {sorted(names)}"
    return found


def level(points, instant):
    """Return a piecewise-linear signal at an instant, constant outside its points."""
    if instant <= points[0][0]:
        return points[0][1]
    for (start, low), (stop, high) in zip(points, points[1:]):
        if instant <= stop:
            return high if stop == start else low + (high - low) * (instant - start) / (stop - start)
    return points[-1][1]


def pulses(periods, rise, fall, skip=()):
    """Return the points of a 0 V to VDD phase high from rise to fall of every period, with 0.1 ns edges."""
    points = [(0.0, 0.0)]
    for period in range(periods):
        if period in skip:
            continue
        start = period * 100 * NS
        points += [(start + rise, 0.0), (start + rise + 0.1 * NS, VDD),
                   (start + fall, VDD), (start + fall + 0.1 * NS, 0.0)]
    return points


def steps(values, at, edge):
    """Return the points of a signal that takes each period's value at the given time of the period before."""
    points = [(0.0, values[0])]
    for period in range(1, len(values)):
        start = (period - 1) * 100 * NS + at
        points += [(start, values[period - 1]), (start + edge, values[period])]
    return points


def write_waveforms(path, names, signals, stop):
    """Write signals in the form of ngspice wrdata with a header, on an uneven time grid."""
    grid = {0.0, stop}
    for points in signals.values():
        grid.update(instant for instant, _ in points if instant <= stop)
    step = 0.0
    while step < stop:
        grid.add(step)
        step += 7.3 * NS
    lines = ["".join(f" {name:<15}" for name in names)]
    for instant in sorted(grid):
        row = [instant] + [level(signals[name], instant) for name in names[1:]]
        lines.append("".join(f" {value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path
