"""Reading the tables that ngspice's wrdata writes (set wr_singlescale, set wr_vecnames).

A table is a header line of column names, then rows of as many numbers; with
`set appendwrite` one file holds several tables one after another. Anything
else (a missing or empty file, a short row, a word where a number belongs, nan
or inf, a table with too few rows) is a MeasureError naming the file and line.
"""

from __future__ import annotations

import math
import os

from . import MeasureError


def read_table(path: str, columns: int, least_rows: int = 2) -> tuple[list[str], list[list[float]]]:
    """(names, rows) of a wrdata file with exactly `columns` columns and at least `least_rows` rows."""
    blocks = read_blocks(path, columns, least_rows)
    if len(blocks) != 1:
        raise MeasureError(f"data file {path} holds {len(blocks)} tables where one belongs")
    return blocks[0]


def read_blocks(path: str, columns: int, least_rows: int = 2) -> list[tuple[list[str], list[list[float]]]]:
    """[(names, rows)] of a wrdata file that `set appendwrite` made: tables one after another, each
    with its header line, exactly `columns` columns and at least `least_rows` rows."""
    name = os.path.basename(path)
    try:
        with open(path, encoding="ascii", errors="strict") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"missing data file {path}: the deck wrote no {name}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read data file {path}: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"data file {path} is empty")
    blocks: list = []
    for number, words in lines:
        if not _is_number(words[0]):
            if len(words) != columns or any(_is_number(word) for word in words):
                raise MeasureError(f"data file {path} line {number}: expected a header of {columns} column names, "
                                   f"found {' '.join(words)[:60]!r}")
            blocks.append((words, []))
            continue
        if not blocks:
            raise MeasureError(f"data file {path} line {number}: numbers before any header line")
        if len(words) != columns:
            raise MeasureError(f"data file {path} line {number}: {len(words)} fields where {columns} belong")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"data file {path} line {number}: not a number in {' '.join(words)[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"data file {path} line {number}: a value that is not finite")
        blocks[-1][1].append(row)
    for names, rows in blocks:
        if len(rows) < least_rows:
            raise MeasureError(f"data file {path}: a table holds {len(rows)} rows of data, fewer than {least_rows}")
    return blocks


def _is_number(word: str) -> bool:
    try:
        float(word)
    except ValueError:
        return False
    return True
