"""ngspice backend for the benches.

A Session keeps one `ngspice -p` process for its whole life and talks to it over
a pipe. The shared library was not used, because after a fatal deck error it keeps
the previous circuit loaded and quietly simulates that one again.
"""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from angis.measure import period_average

OUTPUT_NODES = ("vxp", "vxn", "vyp", "vyn")

# any such line in a command's output means the command failed
FAILURE = re.compile(
    r"^\s*(error|fatal)|aborted|interrupted|cannot recover|is not available", re.IGNORECASE
)
PROMPT = re.compile(r"^ngspice \d+ ->")

# ngspice's note when Newton iteration, gmin stepping and source stepping all failed and it fell
# back to a transient; such a point is never taken
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice failed or gave no usable result."""


class Session:
    """One ngspice process holding the deck made of the sign-off header, netlist and a fixture."""

    def __init__(self, fixture, header=None, netlist=None, run_dir=None, executable="ngspice"):
        self.run_dir = Path(run_dir or tempfile.mkdtemp(prefix="angis-ngspice-"))
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self._count = 0

        # deck
        includes = [
            _deck_file(header, "SIGNOFF_HEADER"),
            _deck_file(netlist, "SIGNOFF_NETLIST"),
            _deck_file(fixture, None),
        ]
        self.deck = self.run_dir / "deck.cir"
        self.deck.write_text(
            "* angis fixture\n" + "".join(f'.include "{path}"\n' for path in includes) + ".end\n"
        )

        # start-up file
        environment = dict(os.environ)
        if not environment.get("SPICE_USERINIT_DIR"):
            write_spiceinit(self.run_dir)
            environment["SPICE_USERINIT_DIR"] = str(self.run_dir)

        # ngspice appends every command to ~/.ngspice_history, so a search would fill the
        # user's file. Point HOME at the run folder to keep that history with the run.
        environment["HOME"] = str(self.run_dir)

        self.process = subprocess.Popen(
            [executable, "-p"],
            cwd=self.run_dir,
            env=environment,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
        try:
            self.command("set filetype=binary")
            self.command(f"source {self.deck.name}")
        except SimulationError:
            self.close()
            raise

    def command(self, line):
        """Run one ngspice command and return its output lines."""
        self._count += 1
        marker = f"angis-done-{self._count}"
        self._send(f"{line}\necho {marker}\n")

        output = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                code = self.process.wait()
                raise SimulationError(
                    f"ngspice quit with code {code} during '{line}':\n" + "\n".join(output[-20:])
                )
            text = text.rstrip("\n")
            if text.strip() == marker:
                break
            output.append(text)

            # Numparam asks whether to run a deck with bad expressions and would read our next
            # commands as answers. Say no, so that ngspice stops and the error surfaces.
            if "y/n" in text:
                try:
                    self.process.stdin.write("n\n")
                    self.process.stdin.flush()
                except BrokenPipeError:
                    pass

        failures = [text for text in output if FAILURE.search(text) and not PROMPT.match(text)]
        if failures:
            raise SimulationError(f"ngspice failed on '{line}':\n" + "\n".join(failures))
        fallbacks = [text for text in output if TRANSIENT_OP.search(text)]
        if fallbacks:
            raise SimulationError(f"'{line}' found its operating point only by a transient:\n" + "\n".join(fallbacks))
        return output

    def set(self, **values):
        """New values for .param entries of the deck (alterparam, then reset)."""
        for name, value in values.items():
            if not math.isfinite(value):
                raise SimulationError(f"{name} = {value!r} is not a finite number")
            self.command(f"alterparam {name}={value}")
        self.command("reset")

    def op(self, nodes):
        """Operating point, returned as {node: voltage}; a name written i(vsource) reads its current."""
        _, voltages = self._analyse("op", nodes)
        return {node: float(vector[0]) for node, vector in voltages.items()}

    def tran(self, step, stop, nodes, max_step=None):
        """Transient from zero, returned as time and {node: voltages}."""
        analysis = f"tran {step} {stop}" + (f" 0 {max_step}" if max_step else "")
        return self._analyse(analysis, nodes)

    def close(self):
        if self.process.poll() is None:
            # ngspice quits at the end of its input
            self.process.stdin.close()
            self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def _send(self, text):
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise SimulationError(f"ngspice is not running (exit code {self.process.poll()})") from None

    def _analyse(self, analysis, nodes):
        # Drop the old plots first, so that a failed analysis cannot hand back stale vectors.
        result = self.run_dir / "result.raw"
        result.unlink(missing_ok=True)
        self.command("destroy all")
        self.command(analysis)

        names = {node: node.lower() if node.lower().startswith("i(") else f"v({node.lower()})" for node in nodes}
        self.command(f"write {result.name} " + " ".join(names.values()))
        vectors = read_raw(result)

        missing = [name for name in names.values() if name not in vectors]
        if missing:
            raise SimulationError(f"'{analysis}' gave no {', '.join(missing)}")
        voltages = {node: vectors[name] for node, name in names.items()}
        for node, vector in voltages.items():
            if not np.all(np.isfinite(vector)):
                raise SimulationError(f"'{analysis}' gave non-finite values on {node}")
        return vectors.get("time"), voltages


class SimulatedChannel:
    """Trim readings of a Session's fixture for trim.search().

    read() averages operating points with the clocks held in each phase. settle() runs a
    transient at phase 0, so the fixture's clock sources must run in a transient and start
    in the state that phase holds, and averages whole f0 periods after settle_time.
    """

    def __init__(self, session, f0, settle_time, periods=4, step=None):
        self.session = session
        self.f0 = f0
        self.settle_time = settle_time
        self.periods = periods
        self.step = step or 1 / (200 * f0)

    def read(self, code_x, code_y):
        total = np.zeros(2)
        for phase in (0, 1):
            self.session.set(trim_x=code_x, trim_y=code_y, phase=phase)
            volts = self.session.op(OUTPUT_NODES)
            total += (volts["vxp"] - volts["vxn"], volts["vyp"] - volts["vyn"])
        return tuple(float(value) for value in total / 2)

    def settle(self, code_x, code_y):
        self.session.set(trim_x=code_x, trim_y=code_y, phase=0)
        stop = self.settle_time + self.periods / self.f0
        time, volts = self.session.tran(self.step, stop, OUTPUT_NODES, max_step=self.step)
        return (
            period_average(time, volts["vxp"] - volts["vxn"], self.f0, self.settle_time),
            period_average(time, volts["vyp"] - volts["vyn"], self.f0, self.settle_time),
        )


def read_raw(path):
    """Vectors of a binary ngspice raw file holding one real plot, by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path.name}")
    head, marker, body = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise SimulationError(f"{path} is not a binary raw file")

    fields, names = {}, []
    for line in head.decode("latin-1").splitlines():
        if line.startswith("\t"):
            names.append(line.split()[1].lower())
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()

    count = int(fields.get("No. Variables", -1))
    points = int(fields.get("No. Points", -1))
    if "complex" in fields.get("Flags", "") or count != len(names) or points < 1:
        raise SimulationError(f"{path} does not hold one real plot")
    if len(body) < 8 * count * points:
        raise SimulationError(f"{path} is cut short")

    table = np.frombuffer(body, dtype=np.float64, count=count * points).reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _deck_file(path, variable):
    if path is None and variable:
        path = os.environ.get(variable)
        if not path:
            raise SimulationError(f"{variable} is not set and no file was given in its place")
    path = Path(path).resolve()
    if not path.is_file():
        raise SimulationError(f"deck file {path} does not exist")
    return path


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        osdi = Path(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
