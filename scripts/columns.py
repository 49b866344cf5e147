"""Whitespace-separated numeric columns written by a bench, with '#' comments."""
import math


def read_rows(path, columns):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: expected {columns} columns, got {line.strip()!r}")
            try:
                rows.append((number, [float(field) for field in fields]))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in rows[-1][1]):
                raise ValueError(f"{path}:{number}: value not finite in {line.strip()!r}")
    return rows
