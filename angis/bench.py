"""Figures of the Angis benches, printed as `name = value` for sign-off.

Deck benches call the post commands, which read what ngspice wrote in $SIGNOFF_DIR. The trim,
recovery and mismatch benches are commands that simulate the channel through one ngspice
process, on $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from angis import measure, trim
from angis.ngspice import HOMOTOPY, OUTPUT_NODES, Session, SimulatedChannel, SimulationError

ROOT = Path(__file__).resolve().parent.parent
F0 = 1e6
AMPLITUDE = 1e-3
CODES = range(5)
NOMINAL_GAIN = {code: 10 ** (code / 2) for code in CODES}
SETTLE = 60e-6
PERIODS = 4


class BenchError(RuntimeError):
    """A bench result that can't be read."""


def emit(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return Path(folder)


def run_log(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    log = path.read_text(errors="replace")
    fallbacks = [line for line in log.splitlines() if HOMOTOPY.search(line)]
    if fallbacks:
        raise BenchError("an operating point did not converge from the node sets: " + "; ".join(fallbacks[:3]))
    return log


# deck post-processing

def gain_figures(log):
    """gain_err_db over every setting, channel and common-mode end, from the 'transfer' lines."""
    held = {}
    for code, end, phase, channel, value in re.findall(
            r"(?m)^transfer (\d) (\S+) ([01]) ([xy]) (\S+)\s*$", log):
        held.setdefault((int(code), end, channel), {})[phase] = float(value)
    ends = sorted({end for _, end, _ in held})
    wanted = [(code, end, channel) for code in CODES for end in ends for channel in "xy"]
    if len(ends) != 2 or any(len(held.get(key, {})) != 2 for key in wanted):
        raise BenchError(f"the log holds {len(held)} of the 20 held-phase transfer pairs")

    results = [measure.GainResult(code, channel, end, measure.measured_gain(held[key]["0"], held[key]["1"]),
                                  NOMINAL_GAIN[code]) for key in wanted for code, end, channel in [key]]
    worst_db, worst = measure.gain_error_db(results)
    emit("gain_err_db", worst_db)
    print(f"worst setting: code {worst.setting}, channel {worst.channel}, common mode {worst.common_mode_end} V")
    for row in results:
        if row.setting == 4:
            emit(f"gain_40db_{row.channel}_{row.common_mode_end.replace('.', 'v')}", row.measured)


def bandwidth_figures(log):
    found = [float(value) for value in re.findall(r"(?m)^corner_frequency [01] [xy] (\S+)\s*$", log)]
    if len(found) != 4:
        raise BenchError(f"the log holds {len(found)} of the 4 corner frequencies")
    emit("bw_mhz", min(found))


def loop_figures(folder):
    """fvf_pm_deg, the worst margin over every gain code in differential and common mode."""
    run_log(folder)
    margins = []
    for mode, name in ((-1, "dm"), (1, "cm")):
        for code in range(8):
            path = folder / f"fvf{mode}{code}"
            if not path.is_file():
                raise BenchError(f"{path.name} is missing")
            table = np.loadtxt(path, ndmin=2)
            frequency, returned = table[:, 0], table[:, 1] + 1j * table[:, 2]
            # the returned current is inverted by the loop, so the loop gain is its negative
            crossover, margin = measure.phase_margin(frequency, -returned)
            print(f"follower {name} code {code}: crossover {crossover / 1e6:.4g} MHz, margin {margin:.4g} deg, "
                  f"loop gain {measure.loop_gain_at(frequency, -returned, 100e3):.4g} at 100 kHz")
            margins.append(margin)
            if name == "dm" and code == 4:
                emit("fvf_gain_100k", measure.loop_gain_at(frequency, -returned, 100e3))
                emit("fvf_crossover_mhz", crossover / 1e6)
    emit("fvf_pm_deg", min(margins))

    path = folder / "lpf"
    if not path.is_file():
        raise BenchError("lpf is missing")
    table = np.loadtxt(path, ndmin=2)
    filter_margins = []
    for index, name in enumerate(("xp", "xn", "yp", "yn")):
        frequency = table[:, 3 * index]
        closed = table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
        crossover, margin = measure.phase_margin(frequency, closed / (1 - closed))
        print(f"filter follower {name}: crossover {crossover / 1e3:.4g} kHz, margin {margin:.4g} deg")
        filter_margins.append(margin)
    emit("lpf_pm_deg", min(filter_margins))


def function_figures(log):
    """Recovered impedance of the Randles cell from the function bench's vx_mv and vy_mv."""
    values = {}
    for name in ("vx_mv", "vy_mv", "zmag", "zarg", "ipk"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise BenchError(f"the log has no {name}")
        values[name] = float(found[-1])
    vx, vy = values["vx_mv"] / 1e3, values["vy_mv"] / 1e3
    amplitude = measure.recovered_amplitude(vx, vy, NOMINAL_GAIN[4])
    delay = measure.recovered_phase(vx, vy)
    emit("z_ohm", amplitude / values["ipk"])
    emit("z_true_ohm", values["zmag"])
    emit("z_phase_deg", values["zarg"] - delay)
    emit("z_true_phase_deg", values["zarg"])


# command benches

def fixture(folder, theta=0.0, amplitude=0.0):
    """The channel with its sensor, at 40 dB, written for one Session."""
    cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lib = ROOT / "benches/lib"
    text = f"""* angis channel fixture
.include "{cells}"
.include "{lib / 'channel.sp'}"
.include "{lib / 'sensor.sp'}"
.param f0={F0} vcm=0.6 amp={amplitude} theta={theta} t_rise={0.75 / F0}
"""
    path = folder / "fixture.sp"
    path.write_text(text)
    return path


class Channel(SimulatedChannel):
    """Trim readings of the channel fixture.

    read() averages operating points with both clocks held high and then low. settle() runs a
    transient from the operating point with both clocks high and averages whole periods after
    settle_time. Clamping only the filter outputs to the averaged operating point was tried and
    left the filter's first stage saturated, so the transient starts from a consistent state
    and settles for six filter time constants instead.
    """

    def read(self, code_x, code_y):
        point = averaged_point(self.session, code_x, code_y)
        return point["vxp"] - point["vxn"], point["vyp"] - point["vyn"]

    def settle(self, code_x, code_y):
        self.session.set(trim_x=code_x, trim_y=code_y, phase_i=1, phase_q=1)
        stop = self.settle_time + self.periods / self.f0
        time, volts = self.session.tran(self.step, stop, OUTPUT_NODES, max_step=self.step)
        return (measure.period_average(time, volts["vxp"] - volts["vxn"], self.f0, self.settle_time),
                measure.period_average(time, volts["vyp"] - volts["vyn"], self.f0, self.settle_time))



class HeldChannel(Channel):
    """Operating points only: the neighbour choice is made on the averaged operating point too."""

    def settle(self, code_x, code_y):
        return self.read(code_x, code_y)


def averaged_point(session, code_x, code_y):
    """Output node voltages averaged over operating points with both clocks high and then low."""
    total = dict.fromkeys(OUTPUT_NODES, 0.0)
    for phase in (1, 0):
        session.set(trim_x=code_x, trim_y=code_y, phase_i=phase, phase_q=phase)
        for node, value in session.op(OUTPUT_NODES).items():
            total[node] += value / 2
    return total


def open_session(name, **fixture_values):
    folder = run_folder()
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    return Session(fixture(run, **fixture_values), run_dir=run)


def run_trim():
    with open_session("trim") as session:
        session.set(amp=0)
        result = trim.search(Channel(session, F0, SETTLE, PERIODS))
    print(f"trim codes: x {result.code_x}, y {result.code_y}")
    emit("offset_x_mv", abs(result.residual_x) * 1e3)
    emit("offset_y_mv", abs(result.residual_y) * 1e3)


def run_recovery():
    theta = float(os.environ.get("SIGNOFF_THETA", "nan"))
    if not math.isfinite(theta):
        raise BenchError("SIGNOFF_THETA is not set")
    with open_session("recovery", theta=theta, amplitude=0.0) as session:
        codes = trim.search(HeldChannel(session, F0, SETTLE, PERIODS))
        session.set(amp=AMPLITUDE)
        vx, vy = Channel(session, F0, SETTLE, PERIODS).settle(codes.code_x, codes.code_y)
    print(f"trim codes: x {codes.code_x}, y {codes.code_y}")
    emit("vx_mv", vx * 1e3)
    emit("vy_mv", vy * 1e3)
    emit("amp_err_pct", measure.amplitude_error_pct(vx, vy, NOMINAL_GAIN[4], AMPLITUDE))
    emit("phase_err_deg", measure.phase_error_deg(vx, vy, theta))


def held_gains(session):
    """Gain of every setting and channel from .ac at 100 kHz with the rectifiers held, (|H_A| + |H_B|) / 4."""
    results = []
    session.set(vac=1)
    for code in CODES:
        transfers = {}
        for phase in (0, 1):
            session.set(code=code, phase_i=phase, phase_q=phase)
            for channel, (plus, minus) in (("x", ("xp", "xn")), ("y", ("yp", "yn"))):
                transfers.setdefault(channel, []).append(
                    ac_magnitude(session, 100e3, f"v(xdut.{plus})-v(xdut.{minus})"))
        for channel, (h_a, h_b) in transfers.items():
            results.append(measure.GainResult(code, channel, "0.6", measure.measured_gain(h_a, h_b), NOMINAL_GAIN[code]))
    session.set(vac=0, code=4)
    return results


def ac_magnitude(session, frequency, expression):
    session.command("destroy all")
    session.command(f"ac lin 1 {frequency} {frequency}")
    session.command(f"let magnitude = mag({expression})")
    lines = session.command("print magnitude")
    found = [float(match[1]) for line in lines if (match := re.match(r"\s*magnitude\s*=\s*(\S+)", line))]
    if len(found) != 1 or not math.isfinite(found[0]):
        raise BenchError(f"no magnitude of {expression} at {frequency:g} Hz in {lines!r}")
    return found[0]


def specification_limits():
    """The rows that a mismatch sample must meet, from the locked limits."""
    import tomllib
    rows = tomllib.loads((ROOT / "signoff/angis.limits.toml").read_text())["spec"]
    limits = {row["name"]: row["max"] for row in rows if row["name"] in ("gain_err", "offset_x", "offset_y")}
    if len(limits) != 3:
        raise BenchError("the locked limits lack gain_err, offset_x or offset_y")
    return limits


def run_mismatch():
    limits = specification_limits()
    with open_session("mismatch") as session:
        session.set(amp=0)
        codes = trim.search(HeldChannel(session, F0, SETTLE, PERIODS))
        session.set(trim_x=codes.code_x, trim_y=codes.code_y, phase_i=0, phase_q=0)
        follower = session.op(("xdut.xtc.ssp", "xdut.xtc.ssn"))
        worst_db, worst = measure.gain_error_db(held_gains(session))
    offset_x, offset_y = abs(codes.residual_x) * 1e3, abs(codes.residual_y) * 1e3
    passed = worst_db <= limits["gain_err"] and offset_x <= limits["offset_x"] and offset_y <= limits["offset_y"]
    print(f"trim codes: x {codes.code_x}, y {codes.code_y}; worst gain: code {worst.setting}, channel {worst.channel}")
    emit("pass", float(passed))
    emit("gain_err_db", worst_db)
    emit("offset_x_mv", offset_x)
    emit("offset_y_mv", offset_y)
    emit("input_offset_mv", abs(follower["xdut.xtc.ssp"] - follower["xdut.xtc.ssn"]) * 1e3)


COMMANDS = {
    "post-gain": lambda: gain_figures(run_log(run_folder())),
    "post-bw": lambda: bandwidth_figures(run_log(run_folder())),
    "post-loops": lambda: loop_figures(run_folder()),
    "post-noise": lambda: run_log(run_folder()),
    "post-function": lambda: function_figures(run_log(run_folder())),
    "trim": run_trim,
    "recovery": run_recovery,
    "mismatch": run_mismatch,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m angis.bench")
    parser.add_argument("command", choices=sorted(COMMANDS))
    command = parser.parse_args(argv).command
    try:
        COMMANDS[command]()
    except (BenchError, SimulationError, measure.MeasurementError, trim.TrimReadError) as error:
        print(f"error: {command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
