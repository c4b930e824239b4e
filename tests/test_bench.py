import math

import numpy as np
import pytest

from angis import bench


def branch_lines(point, feedback=40e-6, load=10e-6):
    return "".join(f"current {point} {branch} {feedback if branch.startswith('feedback') else load:.6g}\n"
                   for branch in bench.BRANCHES)


def transfer_log(gains, ends=("0.55", "0.65"), causes=True):
    """The gain bench's lines for every code, end, phase and channel; gains[(code, end, channel)] = (H_A, H_B)."""
    lines = []
    for code in range(5):
        for end in ends:
            for phase in (0, 1):
                lines.append(branch_lines(f"{code} {end} {phase}").rstrip())
                if code == 4:
                    lines.append(f"headroom {end} {phase} fold_room 0.45 follower_vds 0.15")
                for channel in "xy":
                    pair = gains.get((code, end, channel), (2 * bench.NOMINAL_GAIN[code],) * 2)
                    lines.append(f"transfer {code} {end} {phase} {channel} {pair[phase]:.9g}")
                if causes:
                    lines.append(f"cause {code} {end} {phase} tracking 0.99 sense 1 share 1.002 after_x 0.995 after_y 0.996")
    return "\n".join(lines) + "\n"


def figures(capsys):
    printed = capsys.readouterr().out
    return {name: float(value) for name, value in
            (line.split(" = ") for line in printed.splitlines() if " = " in line)}


def test_gain_at_nominal_is_zero(capsys):
    bench.gain_figures(transfer_log({}))
    assert figures(capsys)["gain_err_db"] == pytest.approx(0, abs=1e-9)


def test_gain_error_is_read_from_both_phases(capsys):
    # (|H_A| + |H_B|) / 4 = (180 + 200) / 4 = 95, 0.4455 dB below 100
    bench.gain_figures(transfer_log({(4, "0.65", "y"): (180, 200)}))
    found = figures(capsys)
    assert found["gain_err_db"] == pytest.approx(-20 * math.log10(0.95), rel=1e-6)
    assert found["gain_40db_y_0v65"] == pytest.approx(95)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_gain_picks_the_worst_in_either_order(capsys, order):
    errors = {(2, "0.55", "x"): (19.0, 19.0), (3, "0.65", "y"): (2 * 31.0, 2 * 31.0)}
    keys = list(errors)
    bench.gain_figures(transfer_log({keys[index]: errors[keys[index]] for index in order}))
    worst = max(abs(20 * math.log10(9.5 / 10)), abs(20 * math.log10(31.0 / 10 ** 1.5)))
    assert figures(capsys)["gain_err_db"] == pytest.approx(worst, rel=1e-6)


def test_gain_prints_each_cause_and_the_headroom(capsys):
    bench.gain_figures(transfer_log({}))
    printed = capsys.readouterr().out
    assert "causes at code 4, 0.65 V: tracking -1.00 %, sense +0.00 %, share +0.20 %, after_x -0.50 %" in printed
    assert "fold_room_min_v = 0.45" in printed


def test_gain_without_its_causes_fails():
    with pytest.raises(bench.BenchError, match="cause"):
        bench.gain_figures(transfer_log({}, causes=False))


def test_gain_with_a_missing_transfer_fails():
    log = "\n".join(transfer_log({}).splitlines()[:-1])
    with pytest.raises(bench.BenchError):
        bench.gain_figures(log)


def test_gain_with_a_garbled_transfer_fails():
    log = transfer_log({}).replace("transfer 4 0.65 1 y 200", "transfer 4 0.65 1 y nan")
    with pytest.raises(Exception):
        bench.gain_figures(log)


@pytest.mark.parametrize("values", [(30.0, 25.8, 40.0, 41.0, 33.0, 34.0, 35.0, 36.0),
                                    (36.0, 35.0, 34.0, 33.0, 41.0, 40.0, 25.8, 30.0)])
def test_bandwidth_is_the_lowest_corner(capsys, values):
    points = [(end, phase, channel) for end in ("0.55", "0.65") for phase in (0, 1) for channel in "xy"]
    log = "".join(f"corner_frequency {end} {phase} {channel} {value}\n"
                  for (end, phase, channel), value in zip(points, values))
    bench.bandwidth_figures(log)
    found = figures(capsys)
    assert found["bw_mhz"] == pytest.approx(25.8)
    low_end = "0v55" if values.index(25.8) < 4 else "0v65"
    assert found[f"bw_{low_end}_mhz"] == pytest.approx(25.8)
    assert found[f"bw_{'0v65' if low_end == '0v55' else '0v55'}_mhz"] == pytest.approx(33.0)


def test_bandwidth_with_a_missing_corner_fails():
    log = "".join(f"corner_frequency 0.55 {phase} {channel} 30\n" for phase in (0, 1) for channel in "xy")
    with pytest.raises(bench.BenchError):
        bench.bandwidth_figures(log + "corner_frequency 0.65 0 x 30\n")


def test_bandwidth_at_one_end_only_fails():
    log = "".join(f"corner_frequency 0.55 {phase} {channel} 30\n" for phase in (0, 1) for channel in "xy")
    with pytest.raises(bench.BenchError, match="1 of the 2 ends"):
        bench.bandwidth_figures(log + log)


def write_loop(path, unity, poles):
    """The voltage and current injection ratios (files path + "v" and path + "i") of a loop whose gain
    is 100 / ((1 + s/p1)(1 + s/p2)), broken where the two sides' impedance ratio Z_y / Z_x is ratio."""
    frequency = np.logspace(3, 10, 141)
    gain = 100 / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0) * unity
    ratio = 0.5 * (1 + 1j * frequency / 3e7)
    voltage = gain + (gain + 1) * ratio
    current = gain + (gain + 1) / ratio
    for kind, values in (("v", voltage), ("i", current)):
        np.savetxt(f"{path}{kind}", np.column_stack([frequency, values.real, values.imag]))


def write_filter(folder):
    filter_frequency = np.logspace(2, 8, 121)
    loop = 1e4 / (1 + 1j * filter_frequency / 2)
    closed = loop / (1 + loop)
    np.savetxt(folder / "lpf", np.column_stack(
        [column for _ in range(4) for column in (filter_frequency, closed.real, closed.imag)]))


def loops_log():
    return "Circuit: * run at tt\n" + branch_lines("4 0.6") + "".join(
        branch_lines(f"{code} 0.{end}") for end in bench.LOOP_ENDS for code in range(5))


def test_loop_margin_is_the_worst_code(tmp_path, capsys):
    (tmp_path / "run.log").write_text(loops_log())
    for end in bench.LOOP_ENDS:
        for mode in (-1, 1):
            for code in range(5):
                second = 2e8 if (end, mode, code) != ("65", 1, 3) else 2e7
                write_loop(tmp_path / f"fvf{end}{mode}{code}", 1, (1e5, second))
    write_filter(tmp_path)
    bench.loop_figures(tmp_path)
    found = figures(capsys)

    # closed form for the worst loop: |L| = 1 by bisection, then 180 minus both pole angles
    low, high = 1e5, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = 100 / math.hypot(1, middle / 1e5) / math.hypot(1, middle / 2e7)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e5) + math.atan(low / 2e7))
    assert found["fvf_pm_deg"] == pytest.approx(expected, abs=0.5)
    assert found["lpf_pm_deg"] == pytest.approx(90, abs=1)


def write_loops(folder, flat=None, gains=None):
    """Every code in both modes and at both ends, with a filter loop; the (end, mode, code) in flat
    never reaches |T| = 1, and gains[(end, mode, code)] scales a loop."""
    (folder / "run.log").write_text(loops_log())
    for end in bench.LOOP_ENDS:
        for mode in (-1, 1):
            for code in range(5):
                key = (end, mode, code)
                scale = 1e-3 if key == flat else (gains or {}).get(key, 1)
                write_loop(folder / f"fvf{end}{mode}{code}", scale, (1e5, 2e8))
    write_filter(folder)


def test_loop_prints_t0_and_crossover_of_both_modes(tmp_path, capsys):
    write_loops(tmp_path, gains={("55", -1, 2): 0.5, ("65", -1, 4): 0.8, ("55", 1, 4): 0.9})
    bench.loop_figures(tmp_path)
    printed = capsys.readouterr().out
    found = {name: float(value) for name, value in
             (line.split(" = ") for line in printed.splitlines() if " = " in line)}
    # T0 is the gain at 1 kHz, the first point, where 100 / (1 + j 0.01) is 99.995 in magnitude
    assert found["fvf_t0"] == pytest.approx(50, rel=1e-3)
    assert found["fvf_t0_40db"] == pytest.approx(80, rel=1e-3)
    assert found["fvf_cm_t0_40db"] == pytest.approx(90, rel=1e-3)
    assert found["fvf_crossover_mhz"] < found["fvf_cm_crossover_mhz"]
    assert "follower dm code 4 at 0.65 V: T0 80" in printed


def test_loop_that_never_crosses_fails_and_is_named(tmp_path, capsys):
    write_loops(tmp_path, flat=("55", 1, 3))
    with pytest.raises(bench.BenchError, match="cm code 3 at 0.55 V"):
        bench.loop_figures(tmp_path)
    printed = capsys.readouterr().out
    assert "follower cm code 3 at 0.55 V: T0" in printed and "no crossover" in printed
    assert "fvf_pm_deg" not in printed
    assert "lpf_pm_deg" in printed


def test_loop_with_a_missing_code_fails(tmp_path):
    (tmp_path / "run.log").write_text(loops_log())
    write_loop(tmp_path / "fvf55-10", 1, (1e5, 2e8))
    with pytest.raises(bench.BenchError):
        bench.loop_figures(tmp_path)


def test_loop_with_one_injection_missing_fails(tmp_path):
    write_loops(tmp_path)
    (tmp_path / "fvf65-13i").unlink()
    with pytest.raises(bench.BenchError, match="fvf65-13i is missing"):
        bench.loop_figures(tmp_path)


def test_function_recovers_the_impedance(capsys):
    # 1 mV in phase at 40 dB gives Vx = 127.32 mV; the cell of 56.28 ohm at -2.22 degrees
    vx = 2 / math.pi * 2 * 100 * 1e-3 * 1e3
    log = (f"vx_mv = {vx}\nvy_mv = 0\nzmag = 56.28\nzarg = -2.22\nipk = {1e-3 / 56.28}\n"
           "supply_current = -3.6e-04\nsupply_voltage = 1.2\n")
    bench.function_figures(log)
    found = figures(capsys)
    assert found["z_ohm"] == pytest.approx(56.28, rel=1e-6)
    assert found["z_phase_deg"] == pytest.approx(-2.22, abs=1e-6)
    assert found["power_uw"] == pytest.approx(432)


def test_function_sign_of_the_phase(capsys):
    # Vy above zero means vin lags the I clock, so the cell's phase reads lower than its own
    log = "vx_mv = 100\nvy_mv = 10\nzmag = 56.28\nzarg = 0\nipk = 1e-5\nsupply_current = -3e-4\nsupply_voltage = 1.2\n"
    bench.function_figures(log)
    assert figures(capsys)["z_phase_deg"] == pytest.approx(-math.degrees(math.atan2(10, 100)))


def test_function_with_a_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.function_figures("vx_mv = 100\nzmag = 56\nzarg = 0\nipk = 1e-5\n")


# operating points of the deck benches

GMIN_NOTES = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_run_log_with_a_transient_op_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: * run at tt\nNote: Transient op started\n" + transfer_log({}))
    with pytest.raises(bench.BenchError, match="transient"):
        bench.run_log(tmp_path)


@pytest.mark.parametrize("note", ["", GMIN_NOTES, "Note: Starting source stepping\n"])
def test_run_log_by_newton_or_stepping_is_read(tmp_path, note):
    (tmp_path / "run.log").write_text("Circuit: * run at tt\n" + note + transfer_log({}))
    assert bench.run_log(tmp_path).startswith("Circuit")


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.run_log(tmp_path)


def test_run_log_without_branch_currents_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: * run at tt\ntransfer 4 0.55 0 x 200\n")
    with pytest.raises(bench.BenchError, match="no branch currents"):
        bench.run_log(tmp_path)


@pytest.mark.parametrize("branch, value", [("feedback_n", 20e-6), ("feedback_p", 61e-6), ("load_yp", 0.5e-6),
                                           ("load_xn", 33e-6), ("load_xp", float("nan"))])
def test_branch_outside_its_window_fails_and_is_named(branch, value, capsys):
    points = bench.logged_branches(branch_lines("4 0.55 0") + branch_lines("4 0.65 1"))
    points["4 0.65 1"][branch] = value
    with pytest.raises(bench.BenchError, match=f"{branch} .* at 4 0.65 1"):
        bench.check_branches(points)
    assert f"branch {branch}:" in capsys.readouterr().out


def test_branches_inside_their_windows_pass(capsys):
    points = bench.logged_branches(branch_lines("0 0.55 0", 25e-6, 2e-6) + branch_lines("4 0.65 1", 60e-6, 32e-6))
    bench.check_branches(points)
    printed = capsys.readouterr().out
    assert "branch feedback_p: 25 to 60 uA over 2 operating points" in printed


def test_point_missing_a_branch_fails():
    lines = [line for line in branch_lines("4 0.55 0").splitlines() if "load_yn" not in line]
    points = bench.logged_branches("\n".join(lines))
    with pytest.raises(bench.BenchError, match="has no load_yn"):
        bench.check_branches(points)


def test_garbled_current_line_fails():
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.logged_branches(branch_lines("4 0.55 0").replace("1e-05", "1e-05uA", 1))


def test_measured_currents_of_a_transient_are_read():
    log = "".join(f"current_{branch}           =  {3e-5 if branch.startswith('feedback') else 1e-5:e}\n"
                  for branch in bench.BRANCHES) + "Current ngspice program size =   10.551 MB.\n"
    points = bench.logged_branches(log)
    assert points == {"the measured time": {branch: pytest.approx(3e-5 if branch.startswith("feedback") else 1e-5)
                                for branch in bench.BRANCHES}}


def test_load_nodes_of_a_transient_become_currents():
    log = "".join(f"current_{branch} = 3e-05\n" for branch in ("feedback_p", "feedback_n")) + (
        "load_node_xp = 1.0\nload_node_xn = 1.05\nload_node_yp = 0.9\nload_node_yn = 0.95\n"
        "load_meter = 1.5e-05\nload_supply = 1.2\n")
    point = bench.logged_branches(log)["the measured time"]
    assert point["load_xp"] == pytest.approx(10e-6)
    assert point["load_yn"] == pytest.approx(12.5e-6)
    assert point["feedback_n"] == pytest.approx(30e-6)


def test_load_nodes_without_the_meter_fail():
    with pytest.raises(bench.BenchError, match="load_meter"):
        bench.logged_branches("load_node_xp = 1.0\nload_node_xn = 1.0\nload_node_yp = 1\nload_node_yn = 1\n"
                              "load_supply = 1.2\n")


def test_branch_currents_from_the_meter():
    # the meter's ten units pass 15 uA at 0.3 V, so a load node 0.2 V below vdd carries 10 uA
    values = {"i(vfbp)": 40e-6, "i(vfbn)": 39e-6, "i(vmeter)": 15e-6, "vdd": 1.2,
              "xdut.xp": 1.0, "xdut.xn": 1.05, "xdut.yp": 0.9, "xdut.yn": 1.2}
    currents = bench.branch_currents(values)
    assert currents["feedback_n"] == pytest.approx(39e-6)
    assert currents["load_xp"] == pytest.approx(10e-6)
    assert currents["load_xn"] == pytest.approx(7.5e-6)
    assert currents["load_yp"] == pytest.approx(15e-6)
    assert currents["load_yn"] == pytest.approx(0)


# parameters from --at

def test_told_reads_a_spice_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VSAMPLE", "1m")
    assert bench.told("vsample", 0.0) == pytest.approx(1e-3)


def test_told_default_when_unset(monkeypatch):
    monkeypatch.delenv("SIGNOFF_AMP", raising=False)
    assert bench.told("amp", 2e-3) == 2e-3


def test_told_garbled_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VCM", "0.6volts")
    with pytest.raises(bench.BenchError):
        bench.told("vcm", 0.6)


# feedback current and offset before trim, on a stand-in session

class FakeSession:
    """Answers op() from a table keyed by (vsample, phase)."""

    def __init__(self, currents):
        self.currents = currents
        self.values = {"vsample": 0.0, "phase_i": 0, "trim_x": 0, "trim_y": 0}

    def set(self, **values):
        self.values.update(values)

    def op(self, nodes):
        if nodes == bench.FEEDBACK_CURRENTS:
            plus, minus = self.currents[(self.values["vsample"], self.values["phase_i"])]
            return {"i(vfbp)": plus, "i(vfbn)": minus}
        offset = 1e-3 * self.values["trim_x"]
        return {"vxp": 0.6 + offset, "vxn": 0.6, "vyp": 0.6 - offset, "vyn": 0.6}


@pytest.mark.parametrize("low", [(1e-3, 0), (-1e-3, 1)])
def test_smallest_feedback_current_searches_every_case(low):
    currents = {(vsample, phase): (40e-6, 39e-6) for vsample in (1e-3, -1e-3) for phase in (0, 1)}
    currents[low] = (40e-6, 12e-6)
    session = FakeSession(currents)
    assert bench.smallest_feedback_current(session) == pytest.approx(12e-6)
    assert session.values["vsample"] == 0


def test_recording_channel_keeps_the_untrimmed_reading():
    channel = bench.RecordingChannel(FakeSession({}), 1e6, 60e-6, 3)
    channel.read(0, 0)
    channel.read(5, 0)
    assert channel.readings[(0, 0)] == pytest.approx((0.0, 0.0))
    assert channel.readings[(5, 0)] == pytest.approx((5e-3, -5e-3))


def test_mismatch_limits_come_from_the_locked_rows():
    assert bench.specification_limits() == {"gain_err": 0.15, "offset_x": 1, "offset_y": 1}


def test_every_command_is_defined():
    for name, command in bench.COMMANDS.items():
        assert callable(command), name
    for name in ("held_gains", "ac_magnitudes", "specification_limits", "smallest_feedback_current"):
        assert callable(getattr(bench, name)), name


class RecordingSession(bench.CheckedSession):
    """CheckedSession with no ngspice behind it: commands are recorded."""

    def __init__(self, pins):
        self.values, self.points, self.pins, self.commands = {}, {}, pins, []

    def command(self, line):
        self.commands.append(line)
        return []


def pulse_levels(commands, source):
    line = [command for command in commands if command.startswith(f"alter @v.{source}.vsource[pulse]")][-1]
    return [float(value) for value in line.split("[ ")[1].split()[:2]]


def dc_level(commands, source):
    return float([command for command in commands if command.startswith(f"alter @{source}[dc]")][-1].split("= ")[1])


def test_held_ring_unit_follows_exchange_state():
    for state in range(3):
        session = RecordingSession({"vdd": 1.2, "f0": 1e6, "vsample": 0.0})
        session.set(exchange=state)
        high = [unit for unit in range(3) if pulse_levels(session.commands, f"xex{unit}") == [1.2, 1.2]]
        assert high == [state]


def test_held_trim_bits_are_twos_complement():
    session = RecordingSession({"vdd": 1.0, "f0": 1e6, "vsample": 0.0})
    session.set(trim_x=-3, trim_y=5)
    bits_x = [dc_level(session.commands, f"v.xtx{bit}.vlevel") for bit in range(5)]
    bits_y = [dc_level(session.commands, f"v.xty{bit}.vlevel") for bit in range(5)]
    assert bits_x == [1, 0, 1, 1, 1]
    assert bits_y == [1, 0, 1, 0, 0]
    assert "alterparam trim_x=-3" in session.commands


def test_held_clock_phase_i_overrides_phase():
    session = RecordingSession({"vdd": 1.2, "f0": 1e6, "vsample": 0.0})
    session.set(phase_i=1)
    session.set(phase=0)
    assert pulse_levels(session.commands, "xcki") == [1.2, 0.0]
    assert pulse_levels(session.commands, "xckq") == [0.0, 1.2]


def test_rotating_ring_takes_the_reset_path():
    session = RecordingSession({"vdd": 1.2, "f0": 1e6, "vsample": 0.0})
    session.values["rotate"] = 1
    session.set(code=3)
    assert session.commands[-1] == "reset"
    assert not any(command.startswith("alter @") for command in session.commands)
