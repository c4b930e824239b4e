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
from angis.ngspice import TRANSIENT_OP, OUTPUT_NODES, Session, SimulatedChannel, SimulationError

ROOT = Path(__file__).resolve().parent.parent
F0 = 1e6
AMPLITUDE = 1e-3
CODES = range(5)
NOMINAL_GAIN = {code: 10 ** (code / 2) for code in CODES}
# The filter starts pre-charged, so 25 us, 2.5 time constants at its slowest corner, leaves under
# a tenth of its own error. Readings average three periods, one whole rotation of the mirror units.
SETTLE = 25e-6
PERIODS = 3
PROBE_PERIODS = 5
FILTER_INPUTS = ("xdut.xp", "xdut.xn", "xdut.yp", "xdut.yn")


class BenchError(RuntimeError):
    """A bench result that can't be read."""


def emit(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def told(name, default):
    """A parameter that signoff's --at sets as SIGNOFF_<NAME>, or its default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None or text == "":
        return default
    try:
        return measure.spice_number(text)
    except measure.MeasurementError as error:
        raise BenchError(f"SIGNOFF_{name.upper()}: {error}") from None


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return Path(folder)


def run_log(folder):
    """The deck's log, once every operating point in it is shown to be the intended one."""
    path = folder / "run.log"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    log = path.read_text(errors="replace")
    fallbacks = [line for line in log.splitlines() if TRANSIENT_OP.search(line)]
    if fallbacks:
        raise BenchError("an operating point was found only by a transient: " + "; ".join(fallbacks[:3]))
    check_branches(logged_branches(log))
    return log


# branch currents at every operating point

# the feedback unit of each side and the transimpedance load branch of each output node, in A.
# A load keeps the 2 uA that the light branch needs at the crest, and stays under twice the
# highest nominal load current (15.7 uA at typical), above which it takes most of its copy.
WINDOWS = {"feedback": (25e-6, 60e-6), "load": (2e-6, 32e-6)}
BRANCHES = ("feedback_p", "feedback_n", "load_xp", "load_xn", "load_yp", "load_yn")
CURRENT_LINE = re.compile(r"current (.+) (feedback_[pn]|load_[xy][pn]) (\S+)")
MEASURED_CURRENT = re.compile(r"current_(feedback_[pn]|load_[xy][pn])\s*=\s*(\S+)")


def logged_branches(log):
    """{point: {branch: amperes}} from 'current POINT BRANCH VALUE' lines, or from a transient's
    'current_BRANCH = VALUE' measures at one time."""
    points = {}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith(("current ", "current_")):
            continue
        if match := CURRENT_LINE.fullmatch(line):
            point, branch, text = match.groups()
        elif match := MEASURED_CURRENT.fullmatch(line):
            point, (branch, text) = "the measured time", match.groups()
        else:
            raise BenchError(f"unreadable current line: {line!r}")
        try:
            points.setdefault(point, {})[branch] = float(text)
        except ValueError:
            raise BenchError(f"unreadable current line: {line!r}") from None

    # a transient's load nodes, turned into currents by the meter's own string
    found = {name: float(value) for name, value in re.findall(
        r"(?m)^\s*(load_node_[xy][pn]|load_meter|load_supply)\s*=\s*(\S+)", log)}
    if found:
        names = [f"load_node_{node}" for node in ("xp", "xn", "yp", "yn")] + ["load_meter", "load_supply"]
        missing = [name for name in names if name not in found]
        if missing:
            raise BenchError(f"the log has no {', '.join(missing)}")
        values = {"i(vmeter)": found["load_meter"], "vdd": found["load_supply"],
                  "i(vfbp)": math.nan, "i(vfbn)": math.nan}
        values.update({f"xdut.{node}": found[f"load_node_{node}"] for node in ("xp", "xn", "yp", "yn")})
        loads = {name: value for name, value in branch_currents(values).items() if name.startswith("load")}
        points.setdefault("the measured time", {}).update(loads)
    return points


def check_branches(points):
    """Print each branch's range and fail where a point lacks a branch or one leaves its window."""
    if not points:
        raise BenchError("no branch currents were printed, so no operating point is shown to be the intended one")
    outside = []
    for point, currents in points.items():
        missing = [branch for branch in BRANCHES if branch not in currents]
        if missing:
            raise BenchError(f"the operating point at {point} has no {', '.join(missing)}")
        for branch in BRANCHES:
            low, high = WINDOWS[branch.split("_")[0]]
            value = currents[branch]
            if not (math.isfinite(value) and low <= value <= high):
                outside.append(f"{branch} {value * 1e6:.4g} uA at {point}")
    for branch in BRANCHES:
        values = [currents[branch] for currents in points.values()]
        low, high = WINDOWS[branch.split("_")[0]]
        print(f"branch {branch}: {min(values) * 1e6:.4g} to {max(values) * 1e6:.4g} uA over {len(values)} "
              f"operating points, window {low * 1e6:.3g} to {high * 1e6:.3g} uA")
    if outside:
        raise BenchError(f"{len(outside)} branch currents outside their windows: " + "; ".join(outside[:6]))


# probes that an operating point of channel.sp with meters.sp reads its branch currents from
BRANCH_PROBES = ("i(vfbp)", "i(vfbn)", "i(vmeter)", "vdd", "xdut.xp", "xdut.xn", "xdut.yp", "xdut.yn")


def branch_currents(values):
    """The six branch currents from the probes: a load node's drop over the meter's own string."""
    if values["i(vmeter)"] <= 0:
        raise BenchError(f"the load meter reads {values['i(vmeter)']} A")
    load = 0.3 / values["i(vmeter)"]
    currents = {"feedback_p": values["i(vfbp)"], "feedback_n": values["i(vfbn)"]}
    for node in ("xp", "xn", "yp", "yn"):
        currents[f"load_{node}"] = (values["vdd"] - values[f"xdut.{node}"]) / load
    return currents


# channel.sp's pins, clocks and dc input, which a held operating point can move by alter alone
PIN_PARAMS = frozenset(("code", "exchange", "trim_x", "trim_y", "phase", "phase_i", "phase_q", "vsample"))


class CheckedSession(Session):
    """A Session that reads the branch currents at every operating point and keeps them by point.

    With pins = {"vdd": ..., "f0": ...} it moves channel.sp's pin, clock and input sources with
    alter while the exchange is held, because a reset takes about as long as the operating point.
    The parameters are still altered, so that the next reset rebuilds the same sources.
    """

    def __init__(self, *arguments, pins=None, **keywords):
        super().__init__(*arguments, **keywords)
        self.values = {}
        self.points = {}
        self.pins = pins

    def set(self, **values):
        if self.pins and values and set(values) <= PIN_PARAMS and not self.values.get("rotate"):
            for name, value in values.items():
                if not math.isfinite(value):
                    raise SimulationError(f"{name} = {value!r} is not a finite number")
                self.command(f"alterparam {name}={value}")
            self.values.update(values)
            self.alter_pins()
            return
        super().set(**values)
        self.values.update(values)

    def alter_pins(self):
        vdd, f0 = self.pins["vdd"], self.pins["f0"]
        period = 1 / f0
        state = self.values
        code = state.get("code", 4)
        for setting in range(5):
            self.command(f"alter @v.xg{setting}.vlevel[dc] = {vdd if code == setting else 0}")
        for axis in "xy":
            word = int(state.get(f"trim_{axis}", 0)) % 32
            for bit in range(5):
                self.command(f"alter @v.xt{axis}{bit}.vlevel[dc] = {vdd * ((word >> bit) & 1)}")

        # phase_i and phase_q follow phase until they are set themselves, as in clocks.sp
        phase = state.get("phase", 0)
        levels = {"i": state.get("phase_i", phase), "q": state.get("phase_q", phase)}
        for clock, delay in (("i", 0.25 * period), ("q", 0.5 * period)):
            level = levels[clock]
            self.command(f"alter @v.xck{clock}.vsource[pulse] = [ {vdd * level} {vdd * (1 - level)} {delay} "
                         f"1e-09 1e-09 {period / 2 - 1e-9} {period} ]")

        # the ring held in one state, as bench_ring with rotate = 0
        exchange = state.get("exchange", 0)
        ring_delay = 0.75 * period if levels["i"] == 1 else 0.25 * period
        for unit in range(3):
            role = (unit - exchange) % 3
            level = vdd if role == 0 else 0
            delay = ring_delay + period if role == 2 else ring_delay
            width = 2 * period - 1e-9 if role == 0 else period - 1e-9
            self.command(f"alter @v.xex{unit}.vsource[pulse] = [ {level} {level} {delay} 1e-09 1e-09 {width} "
                         f"{3 * period} ]")
        self.command(f"alter @vsample[dc] = {state.get('vsample', self.pins['vsample'])}")

    def op(self, nodes):
        wanted = tuple(nodes) + tuple(probe for probe in BRANCH_PROBES if probe not in nodes)
        values = super().op(wanted)
        point = " ".join(f"{name}={value:g}" for name, value in sorted(self.values.items())) or "start"
        self.points[point] = branch_currents(values)
        return {node: values[node] for node in nodes}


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

    # each setting's error by cause, averaged over the phases, and the 40 dB headroom
    causes = {}
    for code, end, text in re.findall(r"(?m)^cause (\d) (\S+) [01] (.+?)\s*$", log):
        fields = text.split()
        causes.setdefault((int(code), end), []).append(dict(zip(fields[::2], map(float, fields[1::2]))))
    if len(causes) != 10 or any(len(rows) != 2 or len(rows[0]) != 5 for rows in causes.values()):
        raise BenchError(f"the log holds cause lines for {len(causes)} of the 10 settings and ends")
    for (code, end), rows in sorted(causes.items()):
        parts = ", ".join(f"{name} {100 * (sum(row[name] for row in rows) / 2 - 1):+.2f} %" for name in rows[0])
        print(f"causes at code {code}, {end} V: {parts}")
    headroom = {}
    for end, text in re.findall(r"(?m)^headroom (\S+) [01] (.+?)\s*$", log):
        fields = text.split()
        for name, value in zip(fields[::2], map(float, fields[1::2])):
            headroom.setdefault(name, []).append(value)
    if not headroom:
        raise BenchError("the log holds no headroom lines")
    for name, values in headroom.items():
        emit(f"{name}_min_v", min(values))


def bandwidth_figures(log):
    """bw_mhz, the lowest -3 dB frequency over both channels, both phases and both common-mode ends."""
    found = {}
    for end, phase, channel, value in re.findall(r"(?m)^corner_frequency (\S+) ([01]) ([xy]) (\S+)\s*$", log):
        found[(end, phase, channel)] = float(value)
    ends = sorted({end for end, _, _ in found})
    if len(ends) != 2 or len(found) != 8:
        raise BenchError(f"the log holds {len(found)} of the 8 corner frequencies at {len(ends)} of the 2 ends")
    for end in ends:
        emit(f"bw_{end.replace('.', 'v')}_mhz", min(value for (at, _, _), value in found.items() if at == end))
    emit("bw_mhz", min(found.values()))


LOOP_ENDS = ("55", "65")


def loop_figures(folder):
    """fvf_pm_deg, the worst margin over every gain code, both modes and both common-mode ends.

    Each loop comes from its voltage and current injection ratios (files ending in v and i). It
    prints T0 (its gain at 1 kHz), its gain at 100 kHz, crossover and margin. A loop whose gain
    never falls through 1 is printed as such and fails the bench, since it has no margin to judge.
    """
    run_log(folder)
    margins, uncrossed, found = [], [], {}
    for end in LOOP_ENDS:
        for mode, name in ((-1, "dm"), (1, "cm")):
            for code in CODES:
                tables = []
                for kind in "vi":
                    path = folder / f"fvf{end}{mode}{code}{kind}"
                    if not path.is_file():
                        raise BenchError(f"{path.name} is missing")
                    tables.append(np.loadtxt(path, ndmin=2))
                voltage, current = tables
                if voltage.shape != current.shape or not np.allclose(voltage[:, 0], current[:, 0], rtol=1e-9):
                    raise BenchError(f"fvf{end}{mode}{code}v and i are not on the same frequencies")
                frequency = voltage[:, 0]
                loop = measure.double_injection(voltage[:, 1] + 1j * voltage[:, 2], current[:, 1] + 1j * current[:, 2])
                if frequency[0] > 1e3 * 1.001:
                    raise BenchError(f"fvf{end}{mode}{code} starts at {frequency[0]:g} Hz, above 1 kHz")
                t0, low = abs(loop[0]), measure.loop_gain_at(frequency, loop, 100e3)
                label = f"follower {name} code {code} at 0.{end} V: T0 {t0:.4g}, {low:.4g} at 100 kHz"
                try:
                    crossover, margin = measure.phase_margin(frequency, loop)
                except measure.MeasurementError as error:
                    print(f"{label}, no crossover: {error}")
                    uncrossed.append(f"{name} code {code} at 0.{end} V")
                    continue
                print(f"{label}, crossover {crossover / 1e6:.4g} MHz, margin {margin:.4g} deg")
                margins.append(margin)
                found[(name, code, end)] = (t0, crossover)
    for name, prefix in (("dm", "fvf"), ("cm", "fvf_cm")):
        values = [value for (mode, _, _), value in found.items() if mode == name]
        at_40db = [value for (mode, code, _), value in found.items() if mode == name and code == 4]
        if values:
            emit(f"{prefix}_t0", min(t0 for t0, _ in values))
        if at_40db:
            emit(f"{prefix}_t0_40db", min(t0 for t0, _ in at_40db))
            emit(f"{prefix}_crossover_mhz", min(crossover for _, crossover in at_40db) / 1e6)
    if not uncrossed:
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

    # the filter's margin is still printed for its own row
    if uncrossed:
        raise BenchError("the follower loop never crosses unity gain at " + ", ".join(uncrossed))


def function_figures(log):
    """Recovered impedance of the Randles cell from the function bench's vx_mv and vy_mv."""
    values = {}
    for name in ("vx_mv", "vy_mv", "zmag", "zarg", "ipk"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise BenchError(f"the log has no {name}")
        values[name] = float(found[-1])
    power = re.findall(r"(?m)^supply_current\s*=\s*(\S+)", log), re.findall(r"(?m)^supply_voltage\s*=\s*(\S+)", log)
    if not all(power):
        raise BenchError("the log has no supply_current or supply_voltage")
    emit("power_uw", -float(power[0][-1]) * float(power[1][-1]) * 1e6)
    vx, vy = values["vx_mv"] / 1e3, values["vy_mv"] / 1e3
    amplitude = measure.recovered_amplitude(vx, vy, NOMINAL_GAIN[4])
    delay = measure.recovered_phase(vx, vy)
    emit("z_ohm", amplitude / values["ipk"])
    emit("z_true_ohm", values["zmag"])
    emit("z_phase_deg", values["zarg"] - delay)
    emit("z_true_phase_deg", values["zarg"])


def startup_figures(log):
    """Vx and Vy after a start from a supply ramp, and the branch currents before reset is released."""
    for name in ("vx_mv", "vy_mv"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise BenchError(f"the log has no {name}")
        emit(name, float(found[-1]))
    for branch, value in logged_branches(log)["the measured time"].items():
        emit(f"{branch}_ua", value * 1e6)


# command benches

def fixture(folder, theta=0.0, amplitude=0.0, load_at=None, f0=F0):
    """The channel with its sensor, at 40 dB, written for one Session.

    vsample, a dc input in the vinp lead, and vcm come from --at where it sets them. With
    load_at, a discharged 2 pF sampling capacitor is switched onto every output at that time.
    """
    cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lib = ROOT / "benches/lib"
    text = f"""* angis channel fixture
.include "{cells}"
.include "{lib / 'channel.sp'}"
.include "{lib / 'sensor.sp'}"
.param f0={f0} vcm={told("vcm", 0.6)} amp={amplitude} theta={theta} t_rise={0.75 / f0}
.param vsample={told("vsample", 0.0)}
.include "{lib / 'meters.sp'}"

* filter inputs held here during a transient's initial operating point, released at t = 0
.param pre_xp=0.9 pre_xn=0.9 pre_yp=0.9 pre_yn=0.9
.ic v(xdut.xp)={{pre_xp}} v(xdut.xn)={{pre_xn}} v(xdut.yp)={{pre_yp}} v(xdut.yn)={{pre_yn}}
"""
    if load_at is not None:
        text += f"""
* adc sampling capacitors, discharged, switched in at t_load
.param t_load={load_at}
vload load 0 pwl(0 0 {{t_load}} 0 {{t_load+1n}} {{vdd}})
.model adc_switch sw vt={{vdd/2}} vh=0 ron=200 roff=1e12
"""
        for node in OUTPUT_NODES:
            text += f"s{node} {node} a{node} load 0 adc_switch\nc{node}_adc a{node} 0 2p\nr{node}_adc a{node} 0 1g\n"
    path = folder / "fixture.sp"
    path.write_text(text)
    return path


class Channel(SimulatedChannel):
    """Trim readings of the channel fixture.

    read() averages operating points with both clocks held high and then low. settle() starts a
    transient with the filter inputs pre-charged to their mean through the fixture's .ic, which
    ngspice holds during the initial operating point and releases at t = 0. Clamping the filter
    outputs instead left the filter's first stage saturated. A short probe transient measures the
    mean of the load nodes first, so the filter starts within its own small error of the end
    value, and settle_time then needs only a few time constants.
    """

    def read(self, code_x, code_y):
        point = averaged_point(self.session, code_x, code_y)
        return point["vxp"] - point["vxn"], point["vyp"] - point["vyn"]

    def settle(self, code_x, code_y):
        self.precharge(code_x, code_y)
        stop = self.settle_time + self.periods / self.f0
        time, volts = self.session.tran(self.step, stop, OUTPUT_NODES, max_step=self.step)
        return (measure.period_average(time, volts["vxp"] - volts["vxn"], self.f0, self.settle_time),
                measure.period_average(time, volts["vyp"] - volts["vyn"], self.f0, self.settle_time))

    def precharge(self, code_x, code_y):
        """Set the filter inputs' start to the mean of the load nodes, as a probe transient finds it."""
        mean = averaged_point(self.session, code_x, code_y, FILTER_INPUTS)
        self.hold(mean)
        time, volts = self.session.tran(self.step, PROBE_PERIODS / self.f0, FILTER_INPUTS, max_step=self.step)
        start = (PROBE_PERIODS - self.periods) / self.f0
        for plus, minus in (("xdut.xp", "xdut.xn"), ("xdut.yp", "xdut.yn")):
            middle = (mean[plus] + mean[minus]) / 2
            half = measure.period_average(time, volts[plus] - volts[minus], self.f0, start) / 2
            mean[plus], mean[minus] = middle + half, middle - half
        self.hold(mean)

    def hold(self, levels):
        self.session.set(phase_i=1, phase_q=1, **{f"pre_{node[5:]}": value for node, value in levels.items()})


class HeldChannel(Channel):
    """Operating points only: the neighbour choice is made on the averaged operating point too."""

    def settle(self, code_x, code_y):
        return self.read(code_x, code_y)


class TransientChannel(Channel):
    """Every reading from a transient, as on the tester: the search of the transient trim run."""

    def read(self, code_x, code_y):
        return self.settle(code_x, code_y)


class RecordingChannel(HeldChannel):
    """HeldChannel that keeps its readings, so the offset before trim (codes 0) can be printed."""

    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.readings = {}

    def read(self, code_x, code_y):
        reading = super().read(code_x, code_y)
        self.readings[(code_x, code_y)] = reading
        return reading


def averaged_point(session, code_x, code_y, nodes=OUTPUT_NODES):
    """Node voltages averaged over operating points with both clocks high and then low."""
    total = dict.fromkeys(nodes, 0.0)
    for phase in (1, 0):
        session.set(trim_x=code_x, trim_y=code_y, phase_i=phase, phase_q=phase)
        for node, value in session.op(nodes).items():
            total[node] += value / 2
    return total


NODESETS = ROOT / "benches/lib/nodesets.sp"


def open_session(name, **fixture_values):
    """A CheckedSession on the channel fixture, started from the run's own operating point.

    Newton iteration from the shared node sets fails at every point of a mismatch sample, and each
    point then takes gmin stepping, about six times as long. So the first point is found once,
    with whatever ngspice needs short of a transient, and its node voltages become the node sets
    of the session that the bench uses.
    """
    run = run_folder() / name
    run.mkdir(parents=True, exist_ok=True)
    path = fixture(run, **fixture_values)
    nodes = re.findall(r"(?m)^\.nodeset v\(([^)]+)\)", NODESETS.read_text())
    if not nodes:
        raise BenchError(f"{NODESETS.name} holds no node sets")
    with CheckedSession(path, run_dir=run) as first:
        start = first.op(nodes)
    own = run / "own_nodesets.sp"
    own.write_text("* node sets from this run's first operating point, written by angis.bench\n"
                   + "".join(f".nodeset v({node})={value:.6f}\n" for node, value in start.items()))
    path.write_text(path.read_text() + f'.include "{own}"\n')
    pins = {"vdd": told("vdd", math.nan), "f0": fixture_values.get("f0", F0), "vsample": told("vsample", 0.0)}
    session = CheckedSession(path, run_dir=run, pins=pins if math.isfinite(pins["vdd"]) else None)
    session.points.update({f"first point, {point}": currents for point, currents in first.points.items()})
    return session


def run_trim():
    with open_session("trim") as session:
        session.set(amp=0)
        result = trim.search(Channel(session, F0, SETTLE, PERIODS))
    check_branches(session.points)
    print(f"trim codes: x {result.code_x}, y {result.code_y}")
    emit("offset_x_mv", abs(result.residual_x) * 1e3)
    emit("offset_y_mv", abs(result.residual_y) * 1e3)


def run_recovery():
    theta = float(os.environ.get("SIGNOFF_THETA", "nan"))
    if not math.isfinite(theta):
        raise BenchError("SIGNOFF_THETA is not set")
    amplitude = told("amp", AMPLITUDE)
    with open_session("recovery", theta=theta, amplitude=0.0) as session:
        codes = trim.search(HeldChannel(session, F0, SETTLE, PERIODS))
        session.set(amp=amplitude, rotate=1)
        vx, vy = Channel(session, F0, told("settle", SETTLE), PERIODS).settle(codes.code_x, codes.code_y)
    check_branches(session.points)
    print(f"trim codes: x {codes.code_x}, y {codes.code_y}")
    emit("vx_mv", vx * 1e3)
    emit("vy_mv", vy * 1e3)
    emit("amp_err_pct", measure.amplitude_error_pct(vx, vy, NOMINAL_GAIN[4], amplitude))
    emit("phase_err_deg", measure.phase_error_deg(vx, vy, theta))


def run_trim_transient():
    """The trim search on operating points and again on transients; both must find the same codes."""
    with open_session("trim_transient") as session:
        session.set(amp=0)
        held = trim.search(HeldChannel(session, F0, SETTLE, PERIODS))
        timed = trim.search(TransientChannel(session, F0, SETTLE, PERIODS))
    check_branches(session.points)
    print(f"trim codes on operating points: x {held.code_x}, y {held.code_y}")
    print(f"trim codes on transients: x {timed.code_x}, y {timed.code_y}")
    emit("same_codes", float((held.code_x, held.code_y) == (timed.code_x, timed.code_y)))
    emit("offset_x_mv", abs(timed.residual_x) * 1e3)
    emit("offset_y_mv", abs(timed.residual_y) * 1e3)


RIPPLE_ROTATIONS = 3


def run_ripple():
    """Full scale at 0 degrees with the exchange stepping, at the f0 that --at sets.

    Vx and Vy are the means over whole rotations, and each ripple is the spread of the period means
    over them, the f0/3 step of DR-24.
    """
    f0 = told("f0", F0)
    periods = 3 * RIPPLE_ROTATIONS
    step = 1 / (200 * f0)
    with open_session("ripple", theta=0.0, amplitude=AMPLITUDE, f0=f0) as session:
        session.set(amp=AMPLITUDE, rotate=1)
        # the probe that sets the pre-charge averages one rotation, not the whole record
        Channel(session, f0, SETTLE, PERIODS, step).precharge(0, 0)
        time, volts = session.tran(step, SETTLE + periods / f0, OUTPUT_NODES, max_step=step)
    check_branches(session.points)
    for name, (plus, minus) in (("x", ("vxp", "vxn")), ("y", ("vyp", "vyn"))):
        means = measure.period_means(time, volts[plus] - volts[minus], f0, SETTLE, periods)
        print(f"v{name} period means, mV: " + " ".join(f"{value * 1e3:.3f}" for value in means))
        emit(f"v{name}_mv", sum(means) / periods * 1e3)
        emit(f"ripple_{name}_mv", (max(means) - min(means)) * 1e3)


ACQUISITION_BAND = 0.001 * 4 / math.pi * AMPLITUDE * NOMINAL_GAIN[4]
ACQUISITION_WINDOW = 100e-6


def run_acquisition():
    """Full scale at 0 degrees, then a discharged 2 pF switched onto every output, against the same run without it."""
    load_at = SETTLE + 3 / F0
    step = 1 / (200 * F0)
    runs = {}
    with open_session("acquisition", load_at=load_at) as session:
        session.set(amp=AMPLITUDE, t_load=1.0)
        Channel(session, F0, SETTLE, PERIODS).precharge(0, 0)
        for label, switched in (("loaded", load_at), ("reference", 1.0)):
            session.set(t_load=switched)
            runs[label] = session.tran(step, load_at + ACQUISITION_WINDOW, OUTPUT_NODES, max_step=step)
    check_branches(session.points)
    (time, volts), (reference_time, reference) = runs["loaded"], runs["reference"]
    for channel, (plus, minus) in (("x", ("vxp", "vxn")), ("y", ("vyp", "vyn"))):
        loaded, unloaded = volts[plus] - volts[minus], reference[plus] - reference[minus]
        after = time >= load_at
        dip = np.max(np.abs(loaded[after] - np.interp(time[after], reference_time, unloaded)))
        elapsed, shift = measure.acquisition_time(
            time, loaded, reference_time, unloaded, load_at, ACQUISITION_BAND, F0)
        emit(f"dip_{channel}_mv", dip * 1e3)
        emit(f"acquisition_{channel}_us", elapsed * 1e6)
        emit(f"shift_{channel}_mv", shift * 1e3)


def held_gains(session, states=(0,)):
    """Gain of every setting and channel from .ac at 100 kHz with the rectifiers held, (|H_A| + |H_B|) / 4.

    Each phase's transfer is the mean over the exchange states given.
    """
    results = []
    session.set(vac=1)
    for code in CODES:
        transfers = {}
        for phase in (0, 1):
            sums = {"x": 0.0, "y": 0.0}
            for state in states:
                session.set(code=code, phase_i=phase, phase_q=phase, exchange=state)
                session.op(())
                found = ac_magnitudes(session, 100e3, {"x": "v(xdut.xp)-v(xdut.xn)", "y": "v(xdut.yp)-v(xdut.yn)"})
                for channel in sums:
                    sums[channel] += found[channel] / len(states)
            for channel, value in sums.items():
                transfers.setdefault(channel, []).append(value)
        for channel, (h_a, h_b) in transfers.items():
            results.append(measure.GainResult(code, channel, "0.6", measure.measured_gain(h_a, h_b), NOMINAL_GAIN[code]))
    session.set(vac=0, code=4, exchange=0)
    return results


def ac_magnitudes(session, frequency, expressions):
    """|expression| of each of {name: expression} from one .ac point."""
    session.command("destroy all")
    session.command(f"ac lin 1 {frequency} {frequency}")
    found = {}
    for name, expression in expressions.items():
        session.command(f"let magnitude_{name} = mag({expression})")
        lines = session.command(f"print magnitude_{name}")
        values = [float(match[1]) for line in lines
                  if (match := re.match(rf"\s*magnitude_{name}\s*=\s*(\S+)", line))]
        if len(values) != 1 or not math.isfinite(values[0]):
            raise BenchError(f"no magnitude of {expression} at {frequency:g} Hz in {lines!r}")
        found[name] = values[0]
    return found


def specification_limits():
    """The rows that a mismatch sample must meet, from the locked limits."""
    import tomllib
    rows = tomllib.loads((ROOT / "signoff/angis.limits.toml").read_text())["spec"]
    limits = {row["name"]: row["max"] for row in rows if row["name"] in ("gain_err", "offset_x", "offset_y")}
    if len(limits) != 3:
        raise BenchError("the locked limits lack gain_err, offset_x or offset_y")
    return limits


def split_channel(folder):
    """angis_chan with each block's supply through its own ammeter, and channel.sp around it."""
    core = (ROOT / "circuits/angis_core.spice").read_text()
    chan = re.search(r"(?ms)^\.subckt angis_chan\b.*?^\.ends angis_chan", core)
    if not chan:
        raise BenchError("angis_core.spice has no angis_chan")
    lines, meters = [], []
    for line in re.sub(r"\n\+", " ", chan[0]).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[1] == "vdd":
            instance = fields[0].lower()
            fields[1] = f"vdd_{instance}"
            meters.append(instance)
            lines.append(f"v{instance} vdd vdd_{instance} 0")
            line = " ".join(fields)
        lines.append(line)
    if len(meters) < 5:
        raise BenchError(f"only {len(meters)} blocks of angis_chan take vdd")
    lines[0] = lines[0].replace("angis_chan", "angis_chan_split", 1)
    lines[-1] = ".ends angis_chan_split"
    split = folder / "chan_split.spice"
    split.write_text("\n".join(lines) + "\n")

    lib = ROOT / "benches/lib"
    text = (lib / "channel.sp").read_text()
    text = text.replace(".include ../../circuits/angis_core.spice",
                        f'.include "{ROOT / "circuits/angis_core.spice"}"\n.include "{split}"')
    text = re.sub(r"(?m)^\.include (pins|clocks|nodesets)\.sp$", lambda match: f'.include "{lib / match[1]}.sp"', text)
    text = re.sub(r"(?m)( sfn) angis_chan$", r"\1 angis_chan_split", text)
    if text.count(str(split)) != 1 or "angis_chan_split" not in text or re.search(r"(?m)^\.include (?!\")", text):
        raise BenchError("channel.sp no longer has the includes that the split channel replaces")
    channel = folder / "channel_split.sp"
    channel.write_text(text)
    return channel, meters


def run_branches():
    """Supply current of every block of angis_chan at 40 dB, clocks held, no signal."""
    folder = run_folder() / "branches"
    folder.mkdir(parents=True, exist_ok=True)
    channel, meters = split_channel(folder)
    cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    fixture_path = folder / "fixture.sp"
    fixture_path.write_text(f"""* angis branch currents
.include "{cells}"
.include "{channel}"
.include "{ROOT / 'benches/lib/sensor.sp'}"
.include "{ROOT / 'benches/lib/meters.sp'}"
.param f0={F0} vcm=0.6 amp=0 theta=0 t_rise=0
""")
    names = tuple(f"i(v.xdut.v{instance})" for instance in meters) + ("i(vdd)",)
    with CheckedSession(fixture_path, run_dir=folder) as session:
        total = dict.fromkeys(names, 0.0)
        for phase in (0, 1):
            session.set(phase_i=phase, phase_q=phase)
            for name, value in session.op(names).items():
                total[name] += value / 2
    check_branches(session.points)
    supply = -total.pop("i(vdd)")
    vdd = told("vdd", math.nan)
    for instance, name in zip(meters, total):
        emit(f"i_{instance[1:]}_ua", total[name] * 1e6)
    # the supply source also feeds the 10 uA pin current, which angis_bias sinks to vss
    emit("i_iref_ua", (supply - sum(total.values())) * 1e6)
    emit("i_total_ua", supply * 1e6)
    emit("p_total_uw", supply * vdd * 1e6)


FEEDBACK_CURRENTS = ("i(vfbp)", "i(vfbn)")


def smallest_feedback_current(session, level=1e-3):
    """The least current of either feedback device at +-level of dc input, in both clock phases."""
    least = math.inf
    for vsample in (level, -level):
        for phase in (0, 1):
            session.set(vsample=vsample, phase_i=phase, phase_q=phase)
            least = min(least, *session.op(FEEDBACK_CURRENTS).values())
    session.set(vsample=0)
    return least


EXCHANGE_STATES = (0, 1, 2)


def run_mismatch():
    """One mismatch sample: trim, then every setting's gain over the three exchange states.

    A sample whose branch currents leave their windows fails, and its figures are still printed.
    """
    limits = specification_limits()
    with open_session("mismatch") as session:
        session.set(amp=0)
        channel = RecordingChannel(session, F0, SETTLE, PERIODS)
        codes = trim.search(channel)
        untrimmed = channel.readings.get((0, 0))
        if untrimmed is None:
            raise BenchError("the trim search never read codes 0, so the offset before trim is unknown")
        feedback = smallest_feedback_current(session)
        session.set(trim_x=codes.code_x, trim_y=codes.code_y, phase_i=0, phase_q=0)
        trimmed = session.op(("xdut.xtc.ssp", "xdut.xtc.ssn") + FEEDBACK_CURRENTS)
        worst_db, worst = measure.gain_error_db(held_gains(session, EXCHANGE_STATES))
    offset_x, offset_y = abs(codes.residual_x) * 1e3, abs(codes.residual_y) * 1e3
    misses = [f"{name} {value:.4g} above {limits[row]:g}" for name, value, row in (
        ("gain error", worst_db, "gain_err"), ("offset_x", offset_x, "offset_x"), ("offset_y", offset_y, "offset_y"))
        if value > limits[row]]
    try:
        check_branches(session.points)
    except BenchError as error:
        misses.append(str(error))
    print(f"trim codes: x {codes.code_x}, y {codes.code_y}; worst gain: code {worst.setting}, channel {worst.channel}")
    print("sample " + ("fails: " + "; ".join(misses) if misses else "passes"))
    emit("pass", float(not misses))
    emit("gain_err_db", worst_db)
    emit("offset_x_mv", offset_x)
    emit("offset_y_mv", offset_y)
    emit("untrimmed_x_mv", untrimmed[0] * 1e3)
    emit("untrimmed_y_mv", untrimmed[1] * 1e3)
    emit("code_x", codes.code_x)
    emit("code_y", codes.code_y)
    emit("input_offset_mv", (trimmed["xdut.xtc.ssp"] - trimmed["xdut.xtc.ssn"]) * 1e3)
    emit("feedback_p_ua", trimmed["i(vfbp)"] * 1e6)
    emit("feedback_n_ua", trimmed["i(vfbn)"] * 1e6)
    emit("feedback_min_ua", feedback * 1e6)


COMMANDS = {
    "post-gain": lambda: gain_figures(run_log(run_folder())),
    "post-bw": lambda: bandwidth_figures(run_log(run_folder())),
    "post-loops": lambda: loop_figures(run_folder()),
    "post-noise": lambda: run_log(run_folder()),
    "post-function": lambda: function_figures(run_log(run_folder())),
    "post-startup": lambda: startup_figures(run_log(run_folder())),
    "trim": run_trim,
    "trim-transient": run_trim_transient,
    "recovery": run_recovery,
    "acquisition": run_acquisition,
    "branches": run_branches,
    "ripple": run_ripple,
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
