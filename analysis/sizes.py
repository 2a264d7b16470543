# Delay cell sizes

import re
from dataclasses import dataclass
from pathlib import Path

from common import SIZES, AnalysisError

KEYS = ("stages", "wn", "ratio", "l", "fingers", "cap_w", "cap_l", "switch_w", "tie_w")
COUNTS = ("stages", "fingers")
ARRAY = re.compile(r"array\s+set\s+diglap::sizes\s*\{")
ENTRY = re.compile(r"\s*([A-Za-z_]\w*)\s*\{([^{}]*)\}")
NUMBER = re.compile(r"^[+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


@dataclass(frozen=True)
class Sizes:
    cell: str
    stages: int
    wn: float
    ratio: float
    l: float
    fingers: int
    cap_w: float
    cap_l: float
    switch_w: float
    tie_w: float

    @property
    def wp(self):
        return self.wn * self.ratio


def array_body(text, path):
    match = ARRAY.search(text)
    if match is None:
        raise AnalysisError(f"{path}: no 'array set diglap::sizes {{' line")
    depth, start = 1, match.end()
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise AnalysisError(f"{path}: the sizes array has no closing brace")


def parse_entry(cell, body, path):
    fields = body.split()
    if len(fields) % 2:
        raise AnalysisError(f"{path}: cell {cell} has an odd number of words, keys and values must pair")
    pairs = dict(zip(fields[0::2], fields[1::2]))
    if len(pairs) != len(fields) // 2:
        raise AnalysisError(f"{path}: cell {cell} repeats a key")
    unknown = [key for key in pairs if key not in KEYS]
    if unknown:
        raise AnalysisError(f"{path}: cell {cell} has unknown key {', '.join(unknown)}")
    missing = [key for key in KEYS if key not in pairs]
    if missing:
        raise AnalysisError(f"{path}: cell {cell} has no {', '.join(missing)}")

    values = {}
    for key in KEYS:
        text = pairs[key]
        if not NUMBER.match(text) or float(text) <= 0:
            raise AnalysisError(f"{path}: cell {cell} has {key} {text!r}, not a positive number")
        if key in COUNTS:
            if not text.isdigit():
                raise AnalysisError(f"{path}: cell {cell} has {key} {text!r}, not a whole number")
            values[key] = int(text)
        else:
            values[key] = float(text)
    return Sizes(cell, **values)


def read_sizes(path=SIZES):
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"sizes file {path} not found")
    body = array_body(path.read_text(), path)

    cells, position = {}, 0
    while body[position:].strip():
        match = ENTRY.match(body, position)
        if match is None:
            line = body[position:].strip().splitlines()[0]
            raise AnalysisError(f"{path}: cannot read the sizes entry at {line!r}")
        cell = match.group(1)
        if cell in cells:
            raise AnalysisError(f"{path}: cell {cell} appears twice")
        cells[cell] = parse_entry(cell, match.group(2), path)
        position = match.end()
    if not cells:
        raise AnalysisError(f"{path}: the sizes array is empty")
    return cells


def cell_sizes(cell, path=SIZES):
    cells = read_sizes(path)
    if cell not in cells:
        raise AnalysisError(f"{path}: unknown cell {cell}, expected one of {', '.join(cells)}")
    return cells[cell]
