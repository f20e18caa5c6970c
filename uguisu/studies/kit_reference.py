"""The kit's sg13g2_dfrbp_1 characterised by the project's characteriser, beside the kit's own Liberty."""

import argparse
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

from uguisu import netlist
from uguisu.characterise import config, kit, liberty, run
from uguisu.views import compare

KIT_CELL = "sg13g2_dfrbp_1"
WRAPPER = "kit_dfrbp_1_wrapper"
INSTANCE = "xkit"
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CONFIG = "uguisu/studies/kit_reference.toml"
CORNER = "typ_1p20V_25C"
FOLDER = "build/kit_reference"
REPORT = "reports/kit_reference.md"

# the wrapper's ports, and the net of the wrapper that each port of the kit's cell is tied to
WRAPPER_PORTS = ("CLK", "D", "Q", "Q_N", "VDD", "VSS")
TIES = {"Q": "Q", "Q_N": "Q_N", "CLK": "CLK", "D": "D", "RESET_B": "VDD", "VDD": "VDD", "VSS": "VSS"}

ROWS = (
    ("clock_ff", "CLK pin capacitance", "fF"),
    ("clock_rise_ff", "CLK pin capacitance, rising", "fF"),
    ("clock_fall_ff", "CLK pin capacitance, falling", "fF"),
    ("data_ff", "D pin capacitance", "fF"),
    ("clock_to_q_rise_ns", "CLK to Q, Q rising", "ns"),
    ("clock_to_q_fall_ns", "CLK to Q, Q falling", "ns"),
    ("clock_to_qn_rise_ns", "CLK to Q_N, Q_N rising", "ns"),
    ("clock_to_qn_fall_ns", "CLK to Q_N, Q_N falling", "ns"),
    ("q_rise_transition_ns", "Q rise transition", "ns"),
    ("q_fall_transition_ns", "Q fall transition", "ns"),
    ("qn_rise_transition_ns", "Q_N rise transition", "ns"),
    ("qn_fall_transition_ns", "Q_N fall transition", "ns"),
    ("setup_rise_ns", "setup, D rising", "ns"),
    ("setup_fall_ns", "setup, D falling", "ns"),
    ("hold_rise_ns", "hold, D rising", "ns"),
    ("hold_fall_ns", "hold, D falling", "ns"),
    ("pulse_high_ns", "least CLK-high pulse", "ns"),
    ("pulse_low_ns", "least CLK-low pulse", "ns"),
    ("leakage_pw", "leakage, mean of the states", "pW"),
    ("leakage_reset_high_pw", "leakage, mean of the states with RESET_B high", "pW"),
    ("energy_q_rise_fj", "internal energy of the CLK edge that makes Q rise", "fJ"),
    ("energy_q_fall_fj", "internal energy of the CLK edge that makes Q fall", "fJ"),
)


class StudyError(RuntimeError):
    pass


def kit_netlist(the_kit):
    path = Path(the_kit.root) / KIT_NETLIST
    if not path.is_file():
        raise StudyError(f"the kit has no {KIT_NETLIST}")
    return path


def wrapper_text(kit_spice):
    """A wrapper around KIT_CELL that includes the netlist KIT_SPICE, the kit's own file, and ties RESET_B to VDD."""
    try:
        subcircuits = netlist.read_subcircuits(Path(kit_spice).read_text())
    except (OSError, netlist.NetlistError) as error:
        raise StudyError(f"{kit_spice}: {error}") from None
    if KIT_CELL not in subcircuits:
        raise StudyError(f"{kit_spice} has no subcircuit {KIT_CELL}")
    ports = subcircuits[KIT_CELL][0]
    if sorted(ports) != sorted(TIES):
        raise StudyError(f"{KIT_CELL} in {kit_spice} has ports {' '.join(ports)}, not {' '.join(TIES)}")
    lines = [f"* the kit's {KIT_CELL} with RESET_B tied to VDD",
             f".include {Path(kit_spice).resolve()}",
             "",
             f".subckt {WRAPPER} {' '.join(WRAPPER_PORTS)}",
             f"{INSTANCE} {' '.join(TIES[port] for port in ports)} {KIT_CELL}",
             f".ends {WRAPPER}"]
    return "\n".join(lines) + "\n"


def write_wrapper(kit_spice, folder):
    path = Path(folder) / f"{WRAPPER}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(wrapper_text(kit_spice))
    return path


def _arc(cell, output, clock):
    return compare._timing(compare._pin(cell, output), clock, "rising_edge")


def _clock_power(cell, output, clock):
    """The internal_power group of OUTPUT related to CLOCK, or None where the pin has none."""
    found = [group for group in compare._pin(cell, output).children("internal_power")
             if group.attributes.get("related_pin") == clock]
    if len(found) > 1:
        raise compare.CompareError(f"pin {output} has {len(found)} internal_power groups of {clock}, not one")
    return found[0] if found else None


def edge_energies(cell, clock="CLK", output="Q", complement="Q_N"):
    """Internal energy in fJ of the CLOCK edge that makes OUTPUT rise and of the one that makes it fall, at the
    README's point, as the sum of the tables of OUTPUT and COMPLEMENT, which moves the other way; None where
    neither pin has one."""
    groups = [_clock_power(cell, output, clock), _clock_power(cell, complement, clock)]
    if groups == [None, None]:
        return None
    if None in groups:
        raise compare.CompareError(f"only one of {output} and {complement} has the internal energy of {clock}")
    own, other = groups
    return {edge: 1000 * (compare._at_point(compare._table(own, f"{edge}_power"))
                          + compare._at_point(compare._table(other, f"{opposite}_power")))
            for edge, opposite in (("rise", "fall"), ("fall", "rise"))}


def mean_leakage(cell, pin, level):
    """Mean leakage in pW of the states of CELL with PIN at LEVEL; None where no state names PIN."""
    values, unnamed = [], 0
    for group in cell.children("leakage_power"):
        try:
            literals = {word.strip() for word in re.split(r"[&*]", group.attribute("when").strip('"'))}
            value = float(group.attribute("value"))
        except (liberty.LibertyError, ValueError) as error:
            raise compare.CompareError(f"cell {cell.args[0]}: a leakage_power group: {error}") from None
        if pin in literals and f"!{pin}" in literals:
            raise compare.CompareError(f"cell {cell.args[0]}: a leakage state has {pin} both high and low")
        if pin in literals or f"!{pin}" in literals:
            if (pin in literals) == bool(level):
                values.append(value)
        else:
            unnamed += 1
    if not values and not unnamed:
        raise compare.CompareError(f"cell {cell.args[0]} has no leakage state with {pin} at {level}")
    if values and unnamed:
        raise compare.CompareError(f"cell {cell.args[0]}: {unnamed} leakage states leave {pin} out")
    return sum(values) / len(values) if values else None


def figures(path, name):
    """The compared figures of flip-flop NAME in the Liberty file PATH, in ns, fF, fJ and pW, by key of ROWS;
    a figure that the file lacks is None."""
    found = compare.figures(path, name)
    cell = compare._cell(path, name)
    clock, data = compare._pin(cell, "CLK"), compare._pin(cell, "D")
    found["clock_rise_ff"] = compare._number(clock, "rise_capacitance") * 1000
    found["clock_fall_ff"] = compare._number(clock, "fall_capacitance") * 1000
    found["data_ff"] = compare._number(data, "capacitance") * 1000
    for output, key in (("Q", "q"), ("Q_N", "qn")):
        arc = _arc(cell, output, "CLK")
        if output == "Q_N":
            found["clock_to_qn_rise_ns"] = compare._at_point(compare._table(arc, "cell_rise"))
            found["clock_to_qn_fall_ns"] = compare._at_point(compare._table(arc, "cell_fall"))
        for edge in ("rise", "fall"):
            found[f"{key}_{edge}_transition_ns"] = compare._at_point(compare._table(arc, f"{edge}_transition"))
    found["leakage_reset_high_pw"] = mean_leakage(cell, "RESET_B", 1)
    energies = edge_energies(cell)
    found["energy_q_rise_fj"] = energies["rise"] if energies else None
    found["energy_q_fall_fj"] = energies["fall"] if energies else None
    return found


def ratio(ours, theirs):
    if ours is None or theirs is None or theirs == 0:
        return "none"
    return f"{ours / theirs:.2f}"


def cell_text(value):
    return "not in the file" if value is None else f"{value:.4g}"


def measured(figures_of_wrapper):
    """The wrapper's figures as the table gives them: it ties RESET_B high, so every state of its leakage has
    RESET_B high."""
    found = dict(figures_of_wrapper)
    if found.get("leakage_reset_high_pw") is None:
        found["leakage_reset_high_pw"] = found["leakage_pw"]
    return found


def table(theirs, ours):
    """Markdown rows of the kit's figures THEIRS beside the measured OURS, with their ratio."""
    ours = measured(ours)
    lines = ["| figure | kit's Liberty | project's characteriser | ratio |", "|---|---|---|---|"]
    for key, label, unit in ROWS:
        lines.append(f"| {label} ({unit}) | {cell_text(theirs[key])} | {cell_text(ours[key])} | "
                     f"{ratio(ours[key], theirs[key])} |")
    return lines


def report(command, began, ended, timing, workers, costs, wrapper, written, kit_lib, devices, theirs, ours, notes):
    ngspice = sum(costs.values())
    lines = [
        f"# {KIT_CELL} measured by the project's characteriser", "",
        f"The kit's {KIT_CELL} was characterised at {CORNER} by the project's characteriser on the kit's own "
        f"schematic netlist ({KIT_NETLIST}, {devices} transistors and no wiring capacitance). The cell is "
        f"instantiated, with RESET_B tied to VDD, inside the wrapper {WRAPPER} of {wrapper}, which includes the "
        f"kit's file, so no kit cell is copied. The run wrote {written}, and the kit's figures are read from "
        f"{kit_lib.name}. Its command was", "",
        f"    {command}", "",
        f"It started at {began:%Y-%m-%d %H:%M:%S} UTC and ended at {ended:%H:%M:%S} UTC, and took "
        f"{timing.wall_s:.1f} s of wall time and {timing.cpu_s:.1f} CPU-seconds ({ngspice:.1f} s of them in "
        f"ngspice) with {workers} workers on {timing.cores} CPUs. Every point of every table was characterised, "
        f"because a point that fails stops the run.", "",
        "## Figures", "",
        "Delays, transitions and energies are the table entries at 0.0966 ns CLK transition and 23.4 fF, setup "
        "and hold those at 18.6 ps on D and CLK, and each pulse is the least entry of its table. The ratio is the "
        f"project's figure over the kit's. The area of both is the kit's {theirs['area_um2']:g} um2, which the "
        f"characteriser is given.", "",
        *table(theirs, ours), "",
        "## Definitions that differ", "",
        "The kit's Liberty was made by another tool, and the file does not state how its figures were taken. "
        "The project's figures are defined as follows.", "",
        "| figure | project's characteriser | kit's Liberty |", "|---|---|---|",
        "| setup and hold | least D offset at which CLK to Q is pushed out by at most 10 % of its value with D "
        "long settled | not stated |",
        "| CLK pulses | the least CLK-low and CLK-high pulses that write every case when applied together in one "
        "cycle, with CLK to Q pushed out by at most 10 % | not stated |",
        "| pin capacitance | charge that the pin's source gives over its own input ramp at 18.6 ps, beyond its "
        "held current, divided by VDD. The capacitance attribute is the mean of the rising and falling figures. "
        "The charge that the source gives after the ramp is left out, which brings the figure to the kit's "
        "(design review, W2). | not stated |",
        "| leakage | mean of the 8 states of CLK, D and Q, all with RESET_B high | cell_leakage_power is the "
        "mean of 12 states, 4 of them with RESET_B low. The mean of the 8 with RESET_B high is given as a row "
        "of its own. |",
        "| internal energy | energy from VDD over at least 5 ns from the CLK edge, beyond the held state's "
        "leakage and less the charge of the rising output's load, written half on Q and half on Q_N. The row "
        "is the sum of both tables. | The row is the sum of the Q and Q_N tables. The file does not say how the "
        "energy is split between them. |",
        "",
    ]
    if notes:
        lines += ["## Notes of the run", "", *[f"    {note}" for note in notes], ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m uguisu.studies.kit_reference", description=__doc__)
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: one on each CPU that the "
                                                    "process may use)")
    parser.add_argument("--report", default=REPORT)
    arguments = parser.parse_args(argv)
    command = " ".join(["python -m uguisu.studies.kit_reference", *argv])
    root = Path.cwd()
    began = datetime.now(timezone.utc)
    start = run.clock()
    notes, costs = [], {}
    try:
        workers = run.worker_count(arguments.workers)
        lib = config.read(CONFIG, root)
        the_kit = kit.load(lib.kit)
        kit_lib = the_kit.root / kit.KITS[lib.kit]["liberty"]
        theirs = figures(kit_lib, KIT_CELL)
        source = kit_netlist(the_kit)
        devices = netlist.device_count(netlist.read_subcircuits(source.read_text()), KIT_CELL)
        wrapper = write_wrapper(source, root / FOLDER)
        texts = run.characterise(the_kit, lib, root, source="schematic", areas={WRAPPER: theirs["area_um2"]},
                                 corners=[CORNER], workers=workers, work=f"{FOLDER}/characterise", command=command,
                                 notes=notes, costs=costs)
        run.write(texts)
        if len(texts) != 1:
            raise StudyError(f"the run wrote {len(texts)} Liberty files, not one")
        written, = texts
        ours = figures(written, WRAPPER)
    except (*run.FAILURES, StudyError, compare.CompareError, netlist.NetlistError) as error:
        print(f"kit_reference: {error}", file=sys.stderr)
        return 1
    timing = run.measured(*start)
    ended = datetime.now(timezone.utc)
    text = report(command, began, ended, timing, workers, costs, wrapper.relative_to(root),
                  written.relative_to(root), kit_lib, devices, theirs, ours, notes)
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text(text)
    shown = measured(ours)
    for key, label, unit in ROWS:
        print(f"kit_reference: {label}: {cell_text(theirs[key])} {unit} in the kit's Liberty, "
              f"{cell_text(shown[key])} {unit} measured")
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
