"""Two Liberty files of one corner, table by table: every value within 1 % or 0.5 ps.

Used when a characterisation method changes: the files of the new method are compared with those of the old
one before the old one is dropped. Timing tables (under a timing group, in ns) pass where the two values
differ by at most 1 % of the old one or 0.5 ps. Other tables (power) pass within 1 % of the old value or 1 % of
the largest magnitude of the old table, because their entries pass through zero. Both files must hold the
same cells, pins and tables on the same indices; a table of one file that the other lacks fails.
"""

import argparse
import sys
from pathlib import Path

from uguisu.characterise import liberty

SHARE = 0.01
TIMING_FLOOR_NS = 0.0005
# attributes that tell apart two groups of one kind under one parent
KEYS = ("related_pin", "timing_type", "timing_sense", "when", "related_pg_pin")


class DiffError(ValueError):
    pass


def _label(group):
    keys = [f"{k}={group.attributes[k]}" for k in KEYS if k in group.attributes]
    return f"{group.kind}({','.join(group.args)})" + (f"[{' '.join(keys)}]" if keys else "")


def tables(group, path=(), timing=False):
    """{path: (is timing, {index name: numbers}, rows)} of every group under GROUP that holds values."""
    found = {}
    for child in group.groups:
        where = path + (_label(child),)
        names = [key for key, _ in child.complex]
        if "values" in names:
            if where in found:
                raise DiffError(f"two tables at {'/'.join(where)}")
            what = "/".join(where)
            try:
                rows = [liberty.numbers(row, what) for row in child.complex_values("values")]
                indices = {key: liberty.numbers(child.complex_values(key)[0], what)
                           for key in ("index_1", "index_2", "index_3") if key in names}
            except liberty.LibertyError as error:
                raise DiffError(str(error)) from None
            found[where] = (timing or child.kind == "timing", indices, rows)
        for key, value in tables(child, where, timing or child.kind == "timing").items():
            if key in found:
                raise DiffError(f"two tables at {'/'.join(key)}")
            found[key] = value
    return found


def read(path):
    try:
        return tables(liberty.parse(Path(path).read_text()))
    except (OSError, liberty.LibertyError) as error:
        raise DiffError(f"{path}: {error}") from None


def compare(old, new):
    """Every value of the tables OLD and NEW, by path; returns (worst share of its allowance, where) and the
    list of entries past their allowance. A table or index that differs in presence or shape fails."""
    if set(old) != set(new):
        missing = sorted("/".join(k) for k in set(old) ^ set(new))
        raise DiffError(f"tables in one file only: {', '.join(missing[:3])}")
    if not old:
        raise DiffError("the files hold no table")
    worst, failures = (0.0, None), []
    for key in sorted(old):
        timing, old_index, old_rows = old[key]
        _, new_index, new_rows = new[key]
        where = "/".join(key)
        if old_index != new_index:
            raise DiffError(f"{where}: the indices differ")
        if [len(r) for r in old_rows] != [len(r) for r in new_rows]:
            raise DiffError(f"{where}: the tables differ in shape")
        largest = max(abs(v) for row in old_rows for v in row)
        for i, (old_row, new_row) in enumerate(zip(old_rows, new_rows)):
            for j, (a, b) in enumerate(zip(old_row, new_row)):
                floor = TIMING_FLOOR_NS if timing else SHARE * largest
                allowed = max(SHARE * abs(a), floor)
                share = abs(a - b) / allowed if allowed > 0 else (0.0 if a == b else float("inf"))
                if share > worst[0]:
                    worst = (share, f"{where}[{i}][{j}] {a:g} against {b:g}")
                if share > 1:
                    failures.append(f"{where}[{i}][{j}]: {a:g} against {b:g}")
    return worst, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.views.libdiff", description=__doc__.splitlines()[0])
    parser.add_argument("old")
    parser.add_argument("new")
    arguments = parser.parse_args(argv)
    try:
        old, new = read(arguments.old), read(arguments.new)
        (share, where), failures = compare(old, new)
    except DiffError as error:
        print(f"libdiff: {error}", file=sys.stderr)
        return 1
    print(f"tables: {len(old)}; largest difference: {share:.3f} of its allowance, at {where}")
    for line in failures:
        print(f"past: {line}")
    print("EQUAL" if not failures else f"DIFFERENT: {len(failures)} values past 1 % or 0.5 ps")
    return 0 if not failures else 1


if __name__ == "__main__":
    sys.exit(main())
