# Corners and shared paths

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "analysis"
LIMITS = ROOT / "signoff" / "phase_shifter.limits.toml"
SIZES = ROOT / "layout" / "sizes.tcl"
PROCESSES = ("tt", "ss", "ff")
MAX_JOBS = 3


class AnalysisError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"limits file {path} not found")
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise AnalysisError(f"cannot read {path} as TOML: {error}") from None

    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise AnalysisError(f"{path} has no [[corner]] tables")

    # Check every table
    corners = []
    for index, table in enumerate(tables, 1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in table]
        if missing:
            raise AnalysisError(f"{path}: corner {index} has no {', '.join(missing)}")
        name, process = table["name"], table["process"]
        if process not in PROCESSES:
            raise AnalysisError(f"{path}: corner {name} has unknown process {process!r}, "
                                f"expected one of {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise AnalysisError(f"{path}: corner {name} has {key} = {value!r}, not a number")
        if not 0 < table["vdd"] <= 2:
            raise AnalysisError(f"{path}: corner {name} has vdd = {table['vdd']} V, outside 0 to 2 V")
        if any(corner.name == name for corner in corners):
            raise AnalysisError(f"{path}: corner {name} appears twice")
        corners.append(Corner(name, process, float(table["vdd"]), float(table["temp"])))
    return corners


def select_corners(corners, names):
    if names in (None, "", "all"):
        return list(corners)
    known = {corner.name: corner for corner in corners}
    chosen = []
    for name in names.split(","):
        name = name.strip()
        if name not in known:
            raise AnalysisError(f"unknown corner {name!r}, expected one of {', '.join(known)}")
        chosen.append(known[name])
    return chosen


def job_count(requested):
    if not 1 <= requested <= MAX_JOBS:
        raise AnalysisError(f"--jobs {requested} is outside 1 to {MAX_JOBS}")
    return requested


def kit_folder():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice").is_dir():
        raise AnalysisError(f"kit folder {kit} has no libs.tech/ngspice")
    return kit
