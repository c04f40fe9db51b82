"""Corners and cells from the signoff configuration"""

import copy
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from edpal.cell import CELLS, ROOT

CONFIG = ROOT / "signoff" / "edpal.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: tuple = ()


@dataclass
class Cell:
    name: str
    function: dict = field(default_factory=dict)
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    drive: float = 1.0
    kit_peer: str = ""
    welltap: bool = False
    body: str = ""
    through: list = field(default_factory=list)
    restored: dict = field(default_factory=dict)
    weak_from: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    settle_ns: float = None
    dont_use: bool = False
    inner_high: dict = field(default_factory=dict)
    settle_kohm: float = None
    receiver: str = ""

    def highest_low(self, output, vdd):
        if output not in self.levels:
            return None
        return level_value(self.levels[output][0], vdd)

    def lowest_high(self, output, vdd):
        if output not in self.levels:
            return None
        return level_value(self.levels[output][1], vdd)


def level_value(level, vdd):
    """A stated level: volts, or an expression such as vdd - 0.1"""
    if isinstance(level, (int, float)):
        return float(level)
    text = str(level).replace(" ", "")
    try:
        if text == "vdd":
            return vdd
        if text.startswith("vdd-"):
            return vdd - float(text[4:])
        return float(text)
    except ValueError:
        raise ConfigError(f"cannot read the level {level!r}") from None


_PARSED = {}


def _parse_toml(path):
    """Parsed text of one file, read again whenever the file changes"""
    stat = path.stat()
    key = (str(path.resolve()), stat.st_mtime_ns, stat.st_size)
    if key not in _PARSED:
        try:
            _PARSED[key] = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{path}: {error}") from None
    return copy.deepcopy(_PARSED[key])


def _parse_yaml(path):
    """Parsed cell description, read again whenever the file changes"""
    stat = path.stat()
    key = (str(path.resolve()), stat.st_mtime_ns, stat.st_size)
    if key not in _PARSED:
        _PARSED[key] = yaml.safe_load(path.read_text())
    return copy.deepcopy(_PARSED[key])


def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such configuration")
    data = _parse_toml(path)
    merged = {}
    include = data.get("include")
    if include:
        merged = _read_toml(ROOT / include)
    for key, value in data.items():
        if key == "include":
            continue
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value
    return merged


def read_config(path=CONFIG):
    return _read_toml(path)


def corners(path=CONFIG):
    """Corners of the configuration, the lib path joined to the limits' entry of the same name"""
    entries = {}
    for entry in read_config(path).get("corner", []):
        name = entry.get("name")
        if not name:
            raise ConfigError("a [[corner]] has no name")
        entries.setdefault(name, {}).update(entry)
    result = []
    for name, entry in entries.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise ConfigError(f"corner {name} has no {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise ConfigError(f"corner {name}: unknown process {entry['process']}")
        result.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), tuple(entry.get("lib", ()))))
    return result


def corner(name, path=CONFIG):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise ConfigError(f"no corner {name} in {path}")


def library_cells(path=CONFIG):
    return list(read_config(path).get("library", {}).get("cells", []))


def waveform(path=CONFIG):
    return read_config(path).get("models", {}).get("waveform")


def _signoff_entry(name, path=CONFIG):
    """levels and step_ns of a cell's [[cell]] entry in the signoff configuration"""
    for entry in read_config(path).get("cell", []):
        if entry.get("name") == name:
            levels = entry.get("levels", {})
            for pin, pair in levels.items():
                if not isinstance(pair, list) or len(pair) != 2:
                    raise ConfigError(f"{name}: levels of {pin} must be [highest low, lowest high]")
            if levels and entry.get("step_ns") is None:
                raise ConfigError(f"{name}: a stated swing needs step_ns, the time within which it is reached")
            return {"levels": levels, "settle_ns": entry.get("step_ns")}
    return {}


def _inner_levels(path, data, settle_ns):
    """Lowest high of each inner node, reached within step_ns with its keeper held off"""
    inner = data.get("inner") or {}
    if not isinstance(inner, dict):
        raise ConfigError(f"{path}: inner must map each inner node to its levels")
    levels = {}
    for node, entry in inner.items():
        if not isinstance(entry, dict) or sorted(entry) != ["lowest_high"]:
            raise ConfigError(f"{path}: inner node {node} needs exactly a lowest_high")
        level_value(entry["lowest_high"], 0.0)
        levels[node] = entry["lowest_high"]
    if levels and settle_ns is None:
        raise ConfigError(f"{path}: an inner level needs the cell's step_ns in the signoff configuration")
    return levels


def _settle_kohm(path, data):
    """Output resistance that sets the cell's transient lengths, where the default is too small"""
    value = data.get("settle_kohm")
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ConfigError(f"{path}: settle_kohm must be a positive resistance in kohm, not {value!r}")
    return float(value)


def _receiver(path, data):
    value = data.get("receiver", "")
    if not isinstance(value, str):
        raise ConfigError(f"{path}: receiver must name a cell, not {value!r}")
    return value


def cell(name, config_path=CONFIG):
    path = CELLS / name / "cell.yaml"
    if not path.is_file():
        raise ConfigError(f"{path}: no cell description")
    data = _parse_yaml(path) or {}
    pins = data.get("pins") or {}
    for pin, info in pins.items():
        if not isinstance(info, dict) or info.get("direction") not in ("input", "output"):
            raise ConfigError(f"{path}: pin {pin} is neither an input nor an output")
    inputs = [pin for pin, info in pins.items() if info.get("direction") == "input"]
    outputs = [pin for pin, info in pins.items() if info.get("direction") == "output"]
    function = data.get("function") or {}
    if isinstance(function, str):
        if len(outputs) != 1:
            raise ConfigError(f"{name}: a bare function needs exactly one output")
        function = {outputs[0]: function}
    stated = _signoff_entry(name, config_path)
    return Cell(
        name=name,
        function=function,
        inputs=inputs,
        outputs=outputs,
        drive=float(data.get("drive", 1)),
        kit_peer=data.get("kit_peer", ""),
        welltap=data.get("class") == "welltap",
        body=data.get("verilog", ""),
        through=[pin for pin in inputs if pins[pin].get("drives") == "diffusion"],
        restored={pin: pins[pin].get("restored", True) for pin in outputs},
        weak_from={pin: list(pins[pin].get("weak_low_from", [])) for pin in outputs},
        dont_use=bool(data.get("dont_use", False)),
        inner_high=_inner_levels(path, data, stated.get("settle_ns")),
        settle_kohm=_settle_kohm(path, data),
        receiver=_receiver(path, data),
        **stated,
    )
