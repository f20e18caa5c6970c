"""ngspice decks and sessions."""

import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

# a pulse that holds its second level far beyond any window
HOLD_S = 1.0

FAILURES = re.compile(r"^\s*(error\b|.*\berror:|.*simulation interrupted|.*timestep too small|"
                       r".*no simulations run|.*unable to find definition|.*could not find a valid modelname|"
                       r".*unknown model type|.*singular matrix|.*gmin stepping failed|.*source stepping failed)",
                       re.I)


class SimulationError(RuntimeError):
    pass


# CPU seconds of every ngspice process, by run folder, for the cost record of a characterisation
_spent = {}
_spent_lock = threading.Lock()
# a process that has been told to quit is killed when it has not ended after this long
QUIT_WAIT_S = 60


def spent():
    """CPU seconds of the ngspice processes that have ended, by resolved run folder."""
    with _spent_lock:
        return dict(_spent)


def reap(process, folder, wait_s=None):
    """Wait for PROCESS, record its CPU time under FOLDER and return its exit status.

    The process is reaped here with os.wait4, which also gives its resource use. Past WAIT_S it is killed.
    """
    deadline = None if wait_s is None else time.monotonic() + wait_s
    while True:
        pid, status, usage = os.wait4(process.pid, 0 if deadline is None else os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            deadline = None
        else:
            time.sleep(0.05)
    process.returncode = os.waitstatus_to_exitcode(status)
    with _spent_lock:
        key = Path(folder).resolve()
        _spent[key] = _spent.get(key, 0.0) + usage.ru_utime + usage.ru_stime
    return process.returncode


# a fixed largest step is shortened by this share at a time, at most CLEAR_TRIES times, until no stretch
# between breakpoints lies within CLEAR_SHARE of a step of a whole or half number of steps; the sliver that
# ngspice refuses is about 1e-22 s, some 1e-10 of a 2 ps step, and times are written with nine digits
CLEAR_SHRINK = 0.05
CLEAR_TRIES = 8
CLEAR_SHARE = 1e-3


def clear_step(breakpoints, largest):
    """The largest step, from LARGEST down, at which no stretch between successive BREAKPOINTS (the times of
    every source's corners and the run's end) lies within CLEAR_SHARE of a step of a whole or half number of
    steps.

    Where nothing moves, ngspice takes steps of exactly the largest one on a grid from the last breakpoint, and a
    breakpoint on that grid is reached about 1e-22 s short; the step left is then "too small" (the end of a
    2.105 ns CLK ramp 1052.5 steps of 2 ps from its start, in a pulse-pair cycle at 2 ps steps).
    """
    times = sorted(set(float(t) for t in breakpoints))
    stretches = [b - a for a, b in zip(times, times[1:]) if b - a > 0]
    if not stretches:
        raise SimulationError("a run with no stretch between breakpoints has no step to choose")
    step = largest
    for _ in range(CLEAR_TRIES):
        if all(abs(2 * s / step - round(2 * s / step)) >= 2 * CLEAR_SHARE for s in stretches):
            return step
        step *= 1 - CLEAR_SHRINK
    raise SimulationError(f"no step from {largest:.4g} s down to {step / (1 - CLEAR_SHRINK):.4g} s keeps every "
                          f"stretch between breakpoints off the steps' grid")


def node(port, tag):
    return f"{port.lower()}_{tag}"


def source(port, tag):
    return f"v{port.lower()}_{tag}"


def pulse(first, second, delay, ramp, width=HOLD_S, period=2 * HOLD_S):
    return f"[ {first:.6g} {second:.6g} {delay:.6g} {ramp:.6g} {ramp:.6g} {width:.6g} {period:.6g} ]"


@dataclass
class Instance:
    """One copy of the cell with its own supply, input sources and output termination."""
    tag: str
    levels: dict
    vdd: float
    load: float = None
    clamp: float = None
    start: float = None
    driven: bool = False

    def lines(self, cell):
        ports = " ".join("0" if p == "VSS" else node(p, self.tag) for p in cell.ports)
        lines = [f"x{self.tag} {ports} {cell.name}",
                 f"{source('VDD', self.tag)} {node('VDD', self.tag)} 0 dc {self.vdd:.6g}"]
        for pin in cell.inputs:
            first, second = self.levels[pin]
            if first == second:
                lines.append(f"{source(pin, self.tag)} {node(pin, self.tag)} 0 dc {first * self.vdd:.6g}")
            else:
                shape = pulse(first * self.vdd, second * self.vdd, 1e-10, 1e-10)[1:-1].strip()
                lines.append(f"{source(pin, self.tag)} {node(pin, self.tag)} 0 pulse({shape})")
        out = node(cell.output, self.tag)
        if self.load is not None:
            lines.append(f"cload_{self.tag} {out} 0 {self.load:.6g}")
        if self.clamp is not None:
            lines.append(f"vclamp_{self.tag} {out} 0 dc {self.clamp:.6g}")
        if self.driven:
            shape = pulse(0.0, self.vdd, 1e-10, 1e-10)[1:-1].strip()
            lines.append(f"{source(cell.output, self.tag)} {out} 0 pulse({shape})")
        if self.start is not None:
            lines.append(f".ic v({out})={self.start:.6g}")
        return lines


@dataclass
class Point:
    """One analysis of a session: its alterations, its analysis line and the vectors it writes."""
    name: str
    alters: list
    analysis: str
    vectors: list
    data: dict = field(default_factory=dict)

    @property
    def file(self):
        return f"{self.name}.txt"


def deck(title, kit, corner, netlist, cell, instances, points):
    lines = [
        f"* {title}",
        f".lib {kit.models} {kit.sections[corner.process]}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        "",
    ]
    for instance in instances:
        lines += instance.lines(cell)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for point in points:
        lines += [f"alter {a}" for a in point.alters]
        lines += [point.analysis, f"wrdata {point.file} {' '.join(point.vectors)}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def execute(folder, text, kit):
    """Write TEXT as the deck of a fresh FOLDER and run ngspice there; returns its log and exit status."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")
    environment = {**os.environ, "PDK": kit.name, "PDK_ROOT": str(kit.root.parent), "OMP_NUM_THREADS": "1"}
    process = subprocess.Popen([executable, "-b", "deck.sp"], cwd=folder, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = process.stdout.read()
    process.stdout.close()
    returncode = reap(process, folder)
    (folder / "ngspice.log").write_text(log)
    return log, returncode


def run(folder, text, kit, points):
    """Run one ngspice session in FOLDER; fails on any simulator error or missing output."""
    folder = Path(folder)
    log, returncode = execute(folder, text, kit)
    failures = [line.strip() for line in log.splitlines() if FAILURES.match(line)]
    if returncode != 0 or failures:
        detail = failures[0] if failures else f"exit status {returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {detail}")
    missing = [p.file for p in points if not (folder / p.file).is_file()]
    if missing:
        raise SimulationError(f"ngspice wrote no {missing[0]} in {folder}")
    return folder
