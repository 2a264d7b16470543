# ngspice runs

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from common import BUILD, AnalysisError, kit_folder

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


def run_folder(*parts):
    folder = BUILD.joinpath(*parts)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run(folder, name, deck):
    program = shutil.which("ngspice")
    if program is None:
        raise AnalysisError("ngspice not found on PATH")
    kit = kit_folder()
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise AnalysisError(f"{spiceinit} not found")

    # Copy the kit's .spiceinit
    folder = Path(folder)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    deck_path = folder / f"{name}.spice"
    deck_path.write_text(deck)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    result = subprocess.run([program, "-b", deck_path.name], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / f"{name}.log").write_text(log)

    # ngspice -b exits with 0 after many deck errors, so the log is read too
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise AnalysisError(f"ngspice failed on {deck_path}: {detail}")
    return log


def read_values(log, names, source):
    found = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise AnalysisError(f"{source}: {match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise AnalysisError(f"{source}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise AnalysisError(f"{source}: {', '.join(bad)} not finite")
    return found


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"data file {path} not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise AnalysisError(f"data file {path} is empty")
    header, rows = lines[0], lines[1:]
    if len(header) != columns:
        raise AnalysisError(f"data file {path}: header has {len(header)} columns, expected {columns}")

    values = []
    for number, fields in enumerate(rows, 2):
        if len(fields) != columns:
            raise AnalysisError(f"data file {path} line {number}: {len(fields)} columns, expected {columns}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise AnalysisError(f"data file {path} line {number}: not a number in {' '.join(fields)}") from None
    if not values:
        raise AnalysisError(f"data file {path} has no data rows")
    return np.array(values).T
