"""ngspice wrdata files in the tests"""

import os
import shutil
import subprocess
from pathlib import Path


class ReadError(Exception):
    pass


def read_table(path, names, scale="time"):
    """Columns of an ngspice wrdata file, by vector name, with a rising scale first"""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ReadError(f"{path}: empty")
    header = lines[0].split()
    if header != [scale] + list(names):
        raise ReadError(f"{path}: columns {header}, expected {scale} and {list(names)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise ReadError(f"{path}:{number}: {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ReadError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise ReadError(f"{path}: fewer than two points")
    if any(t1 <= t0 for t0, t1 in zip(columns[0], columns[0][1:])):
        raise ReadError(f"{path}: {scale} does not rise")
    return dict(zip(header, columns))


def crossing(times, values, level, rising):
    """Time of the one crossing of level in the given direction, linear between points"""
    found = []
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    if len(found) != 1:
        raise ReadError(f"{len(found)} {'rising' if rising else 'falling'} crossings of {level:.4g} V, expected one")
    return found[0]


def switching_point(inputs, outputs):
    """Input level where a swept inverter's output falls through its input, linear between points"""
    found = []
    for a0, y0, a1, y1 in zip(inputs, outputs, inputs[1:], outputs[1:]):
        d0, d1 = y0 - a0, y1 - a1
        if d0 > 0 >= d1:
            found.append(a0 + d0 / (d0 - d1) * (a1 - a0))
    if len(found) != 1:
        raise ReadError(f"the output falls through the input {len(found)} times, expected once")
    return found[0]


def run_ngspice(text, folder, timeout):
    """Run one deck with one thread in its folder and return the wave.txt it writes"""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exited {done.returncode}; see {folder / 'run.log'}"
    return folder / "wave.txt"


def run_sta(folder, lines, timeout=120):
    """Run one OpenSTA script in its folder and return what it printed"""
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.tcl").write_text("\n".join(lines + [""]))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    (folder / "sta.log").write_text(output)
    assert done.returncode == 0, f"sta exited {done.returncode}; see {folder / 'sta.log'}"
    return output
