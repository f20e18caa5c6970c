"""Two Liberty files of one corner, figure by figure, each within the tolerance of its kind.

Used when a characterisation method or its numerics change: the files of the new method are compared with those
of the old one before the old one is dropped. Every number in the files is read and given a kind by where it
stands, and it passes where the two values differ by at most the larger of a share of the old value and a floor.

Delays and transitions are the tables of a timing group whose timing_type is an arc (combinational, rising_edge,
falling_edge, preset, clear or three-state). They pass within 1 % or 1 ps. Constraints are the tables of a timing
group whose timing_type is a setup, hold, recovery, removal, non_seq or skew check or min_pulse_width. They pass
within 2 % or 2 ps. Energies are the tables of an internal_power group and pass within 3 % of the value or 3 % of
the largest magnitude of the old table, because their entries pass through zero. Leakage (the value of each
leakage_power group and cell_leakage_power) and pin capacitance (capacitance, rise_capacitance, fall_capacitance
and both ends of rise_capacitance_range and fall_capacitance_range) pass within 3 %. Because the share is taken
of the old value, the order of the two files can decide a value close to its tolerance.

The numbers that are not simulated must be equal within 1e-9 of the old value. These are area, max_transition,
max_capacitance, the thresholds, slew_derate_from_library, nom_process, nom_temperature, nom_voltage and the
operating conditions, and every other number that stands alone as an attribute or in a complex attribute.
Table and template indices must be exactly equal. Text (function, direction, when, units and the like) must be
exactly equal, except the library's comment, which names the netlists the files were made from.

A figure, group or attribute of one file that the other lacks fails. So do a library whose time_unit is not
1ns, a timing group without a timing_type or with one not named above, a table of a name that does not fit its
group, a table anywhere else and a table whose values do not fit its indices.
"""

import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

from uguisu.characterise import liberty

# kind: (share of the old value, floor in the file's units, or None for the share of the table's largest magnitude)
TOLERANCES = {
    "delay": (0.01, 0.001),
    "constraint": (0.02, 0.002),
    "energy": (0.03, None),
    "leakage": (0.03, 0.0),
    "capacitance": (0.03, 0.0),
    "other": (1e-9, 0.0),
}
RULE = ("1 % or 1 ps (delays, transitions), 2 % or 2 ps (constraints), "
        "3 % or 3 % of the table's largest magnitude (energies), 3 % (leakage, pin capacitance), "
        "1e-9 (other numbers)")
# kinds that are compared for equality and hold no tolerance
EXACT = ("group", "indices", "text")

DELAY_TYPES = {
    "combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge", "preset", "clear",
    "three_state_enable", "three_state_disable", "three_state_enable_rise", "three_state_enable_fall",
    "three_state_disable_rise", "three_state_disable_fall",
}
CONSTRAINT_TYPES = {
    f"{check}_{edge}" for check in ("setup", "hold", "recovery", "removal", "non_seq_setup", "non_seq_hold", "skew")
    for edge in ("rising", "falling")
} | {"min_pulse_width"}
TABLES = {
    "delay": {"cell_rise", "cell_fall", "rise_transition", "fall_transition"},
    "constraint": {"rise_constraint", "fall_constraint"},
    "energy": {"rise_power", "fall_power", "power"},
}
PIN_CAPACITANCES = {"capacitance", "rise_capacitance", "fall_capacitance"}
CAPACITANCE_RANGES = {"rise_capacitance_range", "fall_capacitance_range"}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
INDEX = re.compile(r"index_\d+")
# attributes that tell apart two groups of one kind under one parent
KEYS = ("related_pin", "timing_type", "timing_sense", "when", "related_pg_pin")

Figure = namedtuple("Figure", "kind rows table")
Entry = namedtuple("Entry", "kind path position old new allowed share")


class DiffError(ValueError):
    pass


def _label(group):
    keys = [f"{k}={group.attributes[k]}" for k in KEYS if k in group.attributes]
    return f"{group.kind}({','.join(group.args)})" + (f"[{' '.join(keys)}]" if keys else "")


def _numbers(text, what, count=None):
    values = liberty.numbers(text, what)
    if not all(math.isfinite(v) for v in values):
        raise liberty.LibertyError(f"{what}: {text!r} holds a number that is not finite")
    if count is not None and len(values) != count:
        raise liberty.LibertyError(f"{what}: {text!r} is not {count} number{'s' if count > 1 else ''}")
    return values


def timing_kind(group):
    """delay or constraint, from the timing_type of the timing group GROUP."""
    timing_type = group.attribute("timing_type")
    if timing_type in DELAY_TYPES:
        return "delay"
    if timing_type in CONSTRAINT_TYPES:
        return "constraint"
    raise liberty.LibertyError(f"timing (line {group.line}): timing_type {timing_type} is of no known kind")


def _table(group, parent, what):
    if parent.kind == "timing":
        kind = timing_kind(parent)
    elif parent.kind == "internal_power":
        kind = "energy"
    else:
        raise liberty.LibertyError(f"{what} (line {group.line}): a table under {parent.kind} is of no known kind")
    if group.kind not in TABLES[kind]:
        raise liberty.LibertyError(f"{what} (line {group.line}): {group.kind} is not a table of a {kind} group")

    rows = [_numbers(row, what) for row in group.complex_values("values")]
    names = sorted((key for key, _ in group.complex if INDEX.fullmatch(key)), key=lambda key: int(key[6:]))
    if names != [f"index_{k}" for k in range(1, len(names) + 1)]:
        raise liberty.LibertyError(f"{what} (line {group.line}): indices {', '.join(names)}")
    lengths = [len(_numbers(group.complex_values(key)[0], what)) for key in names] or [1]
    if len(rows) != math.prod(lengths[:-1]) or any(len(row) != lengths[-1] for row in rows):
        raise liberty.LibertyError(f"{what} (line {group.line}): the values do not fit the indices")
    return Figure(kind, tuple(tuple(row) for row in rows), True)


def _attribute(group, name, value, what):
    if group.kind == "cell" and name == "cell_leakage_power" or group.kind == "leakage_power" and name == "value":
        return Figure("leakage", (tuple(_numbers(value, what, 1)),), False)
    if group.kind == "pin" and name in PIN_CAPACITANCES:
        return Figure("capacitance", (tuple(_numbers(value, what, 1)),), False)
    if NUMBER.fullmatch(value):
        return Figure("other", (tuple(_numbers(value, what, 1)),), False)
    return Figure("text", value, False)


def _complex(group, name, args, what):
    if INDEX.fullmatch(name):
        return Figure("indices", tuple(_numbers(",".join(args), what)), False)
    if group.kind == "pin" and name in CAPACITANCE_RANGES:
        return Figure("capacitance", (tuple(_numbers(",".join(args), what, 2)),), False)
    if args and all(NUMBER.fullmatch(arg) for arg in args):
        return Figure("other", (tuple(_numbers(",".join(args), what)),), False)
    return Figure("text", ", ".join(args), False)


def figures(group, parent=None, path=()):
    """{path: Figure} of every group, attribute, complex attribute and table under GROUP, itself included."""
    found = {}

    def add(key, figure):
        if key in found:
            raise liberty.LibertyError(f"two figures at {'/'.join(key)}")
        found[key] = figure

    what = "/".join(path) or group.kind
    if group.kind == "timing":
        timing_kind(group)
    for name, value in group.attributes.items():
        if not (group.kind == "library" and name == "comment"):
            add(path + (name,), _attribute(group, name, value, f"{what}/{name}"))
    for name, args in group.complex:
        if name != "values":
            add(path + (name,), _complex(group, name, args, f"{what}/{name}"))
    if any(name == "values" for name, _ in group.complex):
        if parent is None:
            raise liberty.LibertyError(f"{what}: a table outside every group")
        add(path, _table(group, parent, what))
    else:
        add(path, Figure("group", (), False))

    for child in group.groups:
        for key, figure in figures(child, group, path + (_label(child),)).items():
            add(key, figure)
    return found


def read(path):
    try:
        library = liberty.parse(Path(path).read_text())
        if library.attribute("time_unit") != "1ns":
            raise liberty.LibertyError(f"time_unit is {library.attributes['time_unit']}, and the floors are in ns")
        found = figures(library)
        found[()] = Figure("text", ", ".join(library.args), False)
        return found
    except (OSError, UnicodeDecodeError, liberty.LibertyError) as error:
        raise DiffError(f"{path}: {error}") from None


def allowance(kind, old, largest):
    """How far from OLD a value of KIND may lie, where LARGEST is the largest magnitude of OLD's table."""
    share, floor = TOLERANCES[kind]
    if floor is None:
        floor = share * largest
    return max(share * abs(old), floor)


def compare(old, new):
    """Every figure of OLD and NEW (from read), by path. Returns the entry with the largest difference as a share
    of its allowance and the list of entries past their allowance. A figure in one file only, a change of
    indices, text or shape and a file without tables fail."""
    if set(old) != set(new):
        missing = sorted("/".join(k) or "library" for k in set(old) ^ set(new))
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise DiffError(f"figures in one file only: {', '.join(missing[:3])}{more}")
    if not any(figure.table for figure in old.values()):
        raise DiffError("the files hold no table")

    worst, past = None, []
    for key in sorted(old):
        before, after = old[key], new[key]
        where = "/".join(key) or "library"
        if before.kind != after.kind:
            raise DiffError(f"{where}: {before.kind} in one file, {after.kind} in the other")
        if before.kind in EXACT:
            if before.kind == "indices" and before.rows != after.rows:
                raise DiffError(f"{where}: the indices differ")
            if before.rows != after.rows:
                raise DiffError(f"{where}: the text differs ({before.rows!r} against {after.rows!r})")
            continue
        if [len(r) for r in before.rows] != [len(r) for r in after.rows]:
            raise DiffError(f"{where}: the figures differ in shape")

        largest = max(abs(v) for row in before.rows for v in row)
        for i, (old_row, new_row) in enumerate(zip(before.rows, after.rows)):
            for j, (a, b) in enumerate(zip(old_row, new_row)):
                allowed = allowance(before.kind, a, largest)
                difference = abs(a - b)
                share = difference / allowed if allowed > 0 else (0.0 if a == b else math.inf)
                position = f"[{i}][{j}]" if before.table else (f"[{j}]" if len(old_row) > 1 else "")
                entry = Entry(before.kind, where, position, a, b, allowed, share)
                if worst is None or share > worst.share:
                    worst = entry
                if difference > allowed:
                    past.append(entry)
    return worst, past


def moved(past):
    """One line for each figure of PAST (from compare), by kind and path, naming its worst entry."""
    lines = []
    for kind in TOLERANCES:
        paths = sorted({entry.path for entry in past if entry.kind == kind})
        for path in paths:
            entries = [entry for entry in past if entry.kind == kind and entry.path == path]
            worst = max(entries, key=lambda entry: entry.share)
            lines.append(f"moved: {kind} {path} ({len(entries)} values, worst {worst.old} against {worst.new})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m uguisu.views.libdiff", description=__doc__.splitlines()[0])
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--moved", action="store_true",
                        help="list the figures that moved past their tolerance, by kind and path")
    arguments = parser.parse_args(argv)
    try:
        old, new = read(arguments.old), read(arguments.new)
        worst, past = compare(old, new)
    except DiffError as error:
        print(f"libdiff: {error}", file=sys.stderr)
        return 1

    counts = {kind: sum(1 for figure in old.values() if figure.kind == kind) for kind in TOLERANCES}
    print(f"figures: {', '.join(f'{count} {kind}' for kind, count in counts.items())}; largest difference: "
          + (f"{worst.share:.3f} of its allowance, at {worst.kind} {worst.path}{worst.position} "
             f"{worst.old} against {worst.new}" if worst.share > 0 else "none"))
    if arguments.moved:
        for line in moved(past):
            print(line)
    else:
        for entry in past:
            print(f"past: {entry.kind} {entry.path}{entry.position}: {entry.old} against {entry.new}, "
                  f"allowed {entry.allowed:.3g}")
    print(f"EQUAL within {RULE}" if not past else f"DIFFERENT: {len(past)} values past their tolerance")
    return 0 if not past else 1


if __name__ == "__main__":
    sys.exit(main())
