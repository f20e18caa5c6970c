"""One ngspice process that keeps a netlist loaded while Python chooses each next analysis."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from uguisu.characterise import measure, simulate

SETTINGS = ("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10")
STOP_MET = re.compile(r"condition met: stop\s+when", re.I)
INTERRUPTED = re.compile(r"^\s*tran simulation interrupted\s*$", re.I)


def checked(reply, stops, folder):
    """Fail on any simulator error in REPLY. With STOPS each "tran simulation interrupted" must follow a line
    that says a stop condition was met, and each such line must be followed by one."""
    met = 0
    for line in reply:
        if stops and STOP_MET.search(line):
            met += 1
        elif stops and met and INTERRUPTED.match(line):
            met -= 1
        elif simulate.FAILURES.match(line):
            raise simulate.SimulationError(f"ngspice failed in {folder}: {line.strip()}")
    # a condition met at a run's last time point interrupts the next analysis instead
    if met:
        raise simulate.SimulationError(f"ngspice in {folder} met a stop condition that interrupted no run")


class Session:
    """ngspice in pipe mode in its own run folder.

    Each request ends with an echo of a numbered marker, and the reply is read up to that marker, so a
    bisection can decide its next point from the last waveform without parsing the netlist again.
    """

    def __init__(self, folder, text, kit):
        self.folder = Path(folder)
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        shutil.copy(kit.spiceinit, self.folder / ".spiceinit")
        (self.folder / "deck.sp").write_text(text)
        executable = shutil.which("ngspice")
        if executable is None:
            raise simulate.SimulationError("ngspice is not on PATH")
        environment = {**os.environ, "PDK": kit.name, "PDK_ROOT": str(kit.root.parent), "OMP_NUM_THREADS": "1"}
        self.log = open(self.folder / "ngspice.log", "w")
        self.process = subprocess.Popen([executable, "-p", "deck.sp"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.requests = 0
        self.analyses = 0
        self.command(list(SETTINGS))

    def command(self, lines, stops=False):
        """Send LINES and return what ngspice printed; any simulator error fails.

        With STOPS a transient may end through a `stop when` of its own: ngspice then prints "tran simulation
        interrupted", which passes only after a line that says the stop condition was met.
        """
        self.requests += 1
        marker = f"uguisu_done_{self.requests}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise simulate.SimulationError(f"ngspice in {self.folder} has stopped") from None
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise simulate.SimulationError(f"ngspice in {self.folder} stopped before answering: "
                                               f"{''.join(reply[-3:]).strip()}")
            self.log.write(line)
            if line.strip() == marker:
                break
            reply.append(line)
        checked(reply, stops, self.folder)
        return reply

    def transient(self, alters, step, stop, vectors, largest=None, stops=()):
        """Waveforms of one transient after the alterations, by vector name.

        STEP is the print step and LARGEST the largest time step (STEP where not given). STOPS are conditions
        of `stop when` (such as "time > 1e-09 when v(q) < 0.6"), any one of which ends the run early; they
        are deleted again after it.
        """
        self.analyses += 1
        name = f"tran{self.analyses}.txt"
        largest = step if largest is None else largest
        if not largest >= step > 0:
            raise simulate.SimulationError(f"a largest step of {largest:.4g} s against a print step of {step:.4g} s")
        self.command([*(f"alter {a}" for a in alters), *(f"stop when {condition}" for condition in stops),
                      f"tran {step:.4g} {stop:.9g} 0 {largest:.4g}", f"wrdata {name} {' '.join(vectors)}",
                      "destroy all", *(["delete all"] if stops else [])], stops=bool(stops))
        waves = measure.read_waveforms(self.folder / name, vectors)
        (self.folder / name).unlink()
        return waves

    def final_values(self, alters, step, stop, largest=None):
        """Every vector of one transient at its last time point, by name."""
        self.analyses += 1
        name = f"tran{self.analyses}.txt"
        largest = step if largest is None else largest
        self.command([*(f"alter {a}" for a in alters), f"tran {step:.4g} {stop:.9g} 0 {largest:.4g}",
                      f"wrdata {name} all", "destroy all"])
        path = self.folder / name
        if not path.is_file():
            raise simulate.SimulationError(f"ngspice wrote no {name} in {self.folder}")
        lines = path.read_text().splitlines()
        if len(lines) < 3:
            raise simulate.SimulationError(f"{name} holds too few rows")
        names, last = lines[0].split(), lines[-1].split()
        if len(names) != len(last) or names[0].lower() != "time":
            raise simulate.SimulationError(f"{name}: {len(names)} names for {len(last)} columns")
        try:
            values = {n.lower(): float(v) for n, v in zip(names, last)}
        except ValueError:
            raise simulate.SimulationError(f"{name}: the last row is not numeric") from None
        path.unlink()
        return values

    def operating_point(self, vectors):
        """The vectors of one operating point, by name."""
        self.analyses += 1
        name = f"op{self.analyses}.txt"
        self.command(["op", f"wrdata {name} {' '.join(vectors)}"])
        waves = measure.read_waveforms(self.folder / name, vectors, scale=None)
        return {vector: float(waves[vector][0]) for vector in vectors}

    def close(self):
        # the process is reaped only by simulate.reap, which records its CPU time
        if self.process.returncode is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            simulate.reap(self.process, self.folder, simulate.QUIT_WAIT_S)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
