import math

import numpy as np
import pytest

from angis import bench


def transfer_log(gains, ends=("0.55", "0.65")):
    """'transfer' lines for every code, end, phase and channel; gains[(code, end, channel)] = (H_A, H_B)."""
    lines = []
    for code in range(5):
        for end in ends:
            for phase in (0, 1):
                for channel in "xy":
                    pair = gains.get((code, end, channel), (2 * bench.NOMINAL_GAIN[code],) * 2)
                    lines.append(f"transfer {code} {end} {phase} {channel} {pair[phase]:.9g}")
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


def test_gain_with_a_missing_transfer_fails():
    log = "\n".join(transfer_log({}).splitlines()[:-1])
    with pytest.raises(bench.BenchError):
        bench.gain_figures(log)


def test_gain_with_a_garbled_transfer_fails():
    log = transfer_log({}).replace("transfer 4 0.65 1 y 200", "transfer 4 0.65 1 y nan")
    with pytest.raises(Exception):
        bench.gain_figures(log)


@pytest.mark.parametrize("values", [(30.0, 25.8, 40.0, 41.0), (41.0, 40.0, 25.8, 30.0)])
def test_bandwidth_is_the_lowest_corner(capsys, values):
    log = "".join(f"corner_frequency {phase} {channel} {value}\n"
                  for (phase, channel), value in zip([(0, "x"), (0, "y"), (1, "x"), (1, "y")], values))
    bench.bandwidth_figures(log)
    assert figures(capsys)["bw_mhz"] == pytest.approx(25.8)


def test_bandwidth_with_a_missing_corner_fails():
    with pytest.raises(bench.BenchError):
        bench.bandwidth_figures("corner_frequency 0 x 30\ncorner_frequency 0 y 30\n")


def write_loop(path, unity, poles):
    """A returned current whose loop gain is 100 / ((1 + s/p1)(1 + s/p2)), inverted by the loop."""
    frequency = np.logspace(3, 10, 141)
    gain = 100 / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0) * unity
    returned = -gain
    np.savetxt(path, np.column_stack([frequency, returned.real, returned.imag]))


def test_loop_margin_is_the_worst_code(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Circuit: * run at tt\n")
    for mode in (-1, 1):
        for code in range(8):
            second = 2e8 if (mode, code) != (1, 3) else 2e7
            write_loop(tmp_path / f"fvf{mode}{code}", 1, (1e5, second))
    filter_frequency = np.logspace(2, 8, 121)
    loop = 1e4 / (1 + 1j * filter_frequency / 2)
    closed = loop / (1 + loop)
    np.savetxt(tmp_path / "lpf", np.column_stack(
        [column for _ in range(4) for column in (filter_frequency, closed.real, closed.imag)]))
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


def test_loop_with_a_missing_code_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: * run at tt\n")
    write_loop(tmp_path / "fvf-10", 1, (1e5, 2e8))
    with pytest.raises(bench.BenchError):
        bench.loop_figures(tmp_path)


def test_function_recovers_the_impedance(capsys):
    # 1 mV in phase at 40 dB gives Vx = 127.32 mV; the cell of 56.28 ohm at -2.22 degrees
    vx = 2 / math.pi * 2 * 100 * 1e-3 * 1e3
    log = f"vx_mv = {vx}\nvy_mv = 0\nzmag = 56.28\nzarg = -2.22\nipk = {1e-3 / 56.28}\n"
    bench.function_figures(log)
    found = figures(capsys)
    assert found["z_ohm"] == pytest.approx(56.28, rel=1e-6)
    assert found["z_phase_deg"] == pytest.approx(-2.22, abs=1e-6)


def test_function_sign_of_the_phase(capsys):
    # Vy above zero means vin lags the I clock, so the cell's phase reads lower than its own
    log = "vx_mv = 100\nvy_mv = 10\nzmag = 56.28\nzarg = 0\nipk = 1e-5\n"
    bench.function_figures(log)
    assert figures(capsys)["z_phase_deg"] == pytest.approx(-math.degrees(math.atan2(10, 100)))


def test_function_with_a_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.function_figures("vx_mv = 100\nzmag = 56\nzarg = 0\nipk = 1e-5\n")


# convergence of the deck benches

GMIN_NOTES = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


@pytest.mark.parametrize("note", [GMIN_NOTES, "Note: Starting source stepping\n", "Note: Transient op started\n"])
def test_run_log_with_a_homotopy_fails(tmp_path, note):
    (tmp_path / "run.log").write_text("Circuit: * run at tt\n" + note + transfer_log({}))
    with pytest.raises(bench.BenchError, match="node sets"):
        bench.run_log(tmp_path)


def test_run_log_by_newton_iteration_is_read(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: * run at tt\n" + transfer_log({}))
    assert bench.run_log(tmp_path).startswith("Circuit")


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.run_log(tmp_path)
