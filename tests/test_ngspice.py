import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from angis import trim
from angis.measure import period_average
from angis.ngspice import Session, SimulatedChannel, SimulationError, read_raw

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "toy_header.spice"
CELLS = CASES / "toy_cells.spice"
SUPPLY = 1.2
F0 = 1e6

pytestmark = pytest.mark.skipif(
    subprocess.run(["which", "ngspice"], capture_output=True).returncode != 0,
    reason="ngspice is not installed",
)


def toy_side(code=0, ratio=1.0, clock=0.0):
    """Output of toy_side from its node equation."""
    conductance = 1 / 10e3 + 1 / (10e3 * ratio) + 1 / 1e6
    return (SUPPLY / 10e3 + clock / 1e6 + code * 300e-9) / conductance


def toy_outputs(code_x, code_y):
    """Vx and Vy of the toy fixture, averaged over both clock phases."""
    reference = toy_side()
    vx = sum(toy_side(code_x, 1.02, clock) for clock in (0, SUPPLY)) / 2 - reference
    vy = sum(toy_side(code_y, 0.97, clock) for clock in (0, SUPPLY)) / 2 - reference
    return vx, vy


@pytest.fixture(autouse=True)
def own_spiceinit(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def toy_session(run_dir, fixture="toy_fixture.spice"):
    return Session(CASES / fixture, HEADER, CELLS, run_dir=run_dir)


# one process

def test_one_process_serves_every_operating_point(tmp_path, monkeypatch):
    started = []
    popen = subprocess.Popen

    def counting_popen(*args, **kwargs):
        started.append(args)
        return popen(*args, **kwargs)

    monkeypatch.setattr(subprocess, "Popen", counting_popen)
    with toy_session(tmp_path) as session:
        pid = session.process.pid
        for code in (-16, 0, 7, 15):
            session.set(trim_x=code)
            volts = session.op(["vxp", "vxn"])
            assert volts["vxp"] == pytest.approx(toy_side(code, 1.02), abs=1e-9)
            assert volts["vxn"] == pytest.approx(toy_side(), abs=1e-9)
        assert session.process.pid == pid
        assert session.process.poll() is None

    assert len(started) == 1
    assert session.process.returncode == 0


def test_alterparam_shows_in_the_result(tmp_path):
    with toy_session(tmp_path) as session:
        base = session.op(["vxp", "vyp"])
        session.set(trim_y=-5)
        moved = session.op(["vxp", "vyp"])
        session.set(phase=1)
        clocked = session.op(["vxp", "vyp"])

    # 300 nA a code into 4.9 kohm
    assert moved["vyp"] - base["vyp"] == pytest.approx(-7.35e-3, rel=1e-3)
    assert moved["vyp"] == pytest.approx(toy_side(-5, 0.97), abs=1e-9)
    assert moved["vxp"] == pytest.approx(base["vxp"], abs=1e-12)
    # earlier values stay in force
    assert clocked["vyp"] == pytest.approx(toy_side(-5, 0.97, SUPPLY), abs=1e-9)


def test_transient_vectors(tmp_path):
    with toy_session(tmp_path) as session:
        time, volts = session.tran(5e-9, 3e-6, ["vxp", "vxn"], max_step=5e-9)

    assert time[0] == 0 and time[-1] == pytest.approx(3e-6)
    assert len(time) == len(volts["vxp"]) > 500
    low, high = toy_side(0, 1.02), toy_side(0, 1.02, SUPPLY)
    assert volts["vxp"][0] == pytest.approx(low, abs=1e-9)
    assert volts["vxp"].max() == pytest.approx(high, abs=1e-9)
    assert period_average(time, volts["vxp"], F0, 1e-6) == pytest.approx((low + high) / 2, abs=1e-8)


# trim through the simulator

def test_search_on_the_toy_fixture(tmp_path):
    with toy_session(tmp_path) as session:
        channel = SimulatedChannel(session, f0=F0, settle_time=1e-6, periods=2)
        read = channel.read(0, 0)
        result = trim.search(channel)

    assert read == pytest.approx(toy_outputs(0, 0), abs=1e-9)
    codes = range(trim.CODE_MIN, trim.CODE_MAX + 1)
    best_x = min(codes, key=lambda code: abs(toy_outputs(code, 0)[0]))
    best_y = min(codes, key=lambda code: abs(toy_outputs(0, code)[1]))
    assert (result.code_x, result.code_y) == (best_x, best_y)
    assert (best_x, best_y) == (-6, 4)
    assert result.residual_x == pytest.approx(toy_outputs(best_x, 0)[0], abs=1e-7)
    assert result.residual_y == pytest.approx(toy_outputs(0, best_y)[1], abs=1e-7)


# failures

def test_broken_deck_raises(tmp_path):
    with pytest.raises(SimulationError, match="no_such_cell"):
        toy_session(tmp_path, "broken_fixture.spice")


def test_garbled_expression_raises_without_hanging(tmp_path):
    with pytest.raises(SimulationError, match="quit"):
        toy_session(tmp_path, "garbled_fixture.spice")


def test_failed_operating_point_raises(tmp_path):
    with toy_session(tmp_path, "shorted_fixture.spice") as session:
        with pytest.raises(SimulationError):
            session.op(["vxp"])


def test_operating_point_by_gmin_stepping_passes(tmp_path):
    with toy_session(tmp_path, "homotopy_fixture.spice") as session:
        assert session.op(["vxp"])["vxp"] == pytest.approx(toy_side(ratio=1.02), rel=1e-6)


def test_operating_point_by_transient_raises(tmp_path):
    with toy_session(tmp_path, "transient_op_fixture.spice") as session:
        with pytest.raises(SimulationError, match="[Tt]ransient op"):
            session.op(["vxp"])


def test_operating_point_by_newton_iteration_passes(tmp_path):
    with toy_session(tmp_path) as session:
        assert session.op(["vxp"])["vxp"] == pytest.approx(toy_side(ratio=1.02), rel=1e-6)


def test_missing_node_raises(tmp_path):
    with toy_session(tmp_path) as session:
        with pytest.raises(SimulationError, match="nowhere"):
            session.op(["vxp", "nowhere"])
        with pytest.raises(SimulationError, match="nowhere"):
            session.tran(10e-9, 1e-6, ["nowhere"])


def test_unknown_parameter_raises(tmp_path):
    with toy_session(tmp_path) as session:
        with pytest.raises(SimulationError, match="trim_z"):
            session.set(trim_z=1)


def test_missing_deck_file_raises(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        Session(CASES / "no_such_fixture.spice", HEADER, CELLS, run_dir=tmp_path)


def test_cut_raw_file_raises(tmp_path):
    with toy_session(tmp_path) as session:
        session.op(["vxp"])
    raw = tmp_path / "result.raw"
    raw.write_bytes(raw.read_bytes()[:-4])
    with pytest.raises(SimulationError, match="cut short"):
        read_raw(raw)


# deck and start-up file

def test_signoff_variables_name_the_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    with Session(CASES / "toy_fixture.spice", run_dir=tmp_path) as session:
        assert session.op(["vxn"])["vxn"] == pytest.approx(toy_side(), abs=1e-9)

    deck = (tmp_path / "deck.cir").read_text().splitlines()
    assert deck[1:3] == [f'.include "{HEADER.resolve()}"', f'.include "{CELLS.resolve()}"']


def test_missing_signoff_variable_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        Session(CASES / "toy_fixture.spice", netlist=CELLS, run_dir=tmp_path)


def test_own_spiceinit(tmp_path):
    with toy_session(tmp_path):
        pass
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[:2] == ["set num_threads=1", "set ng_nomodcheck"]

    osdi = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    if osdi.is_dir():
        assert f"osdi {osdi / 'psp103.osdi'}" in lines
        assert f"osdi {osdi / 'r3_cmc.osdi'}" in lines


def test_given_spiceinit_folder_is_used(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    with toy_session(tmp_path / "run") as session:
        session.op(["vxp"])
    assert not (tmp_path / "run" / ".spiceinit").exists()


def test_kit_resistor_through_the_osdi_models(tmp_path):
    models = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")
    if not (models / "cornerRES.lib").is_file():
        pytest.skip("IHP SG13G2 kit not found under PDK_ROOT")
    header = tmp_path / "header.spice"
    header.write_text(f"* kit header\n.lib {models / 'cornerRES.lib'} res_typ\n.param supply=1.2\n.temp 27\n")

    with Session(CASES / "rppd_fixture.spice", header, CELLS, run_dir=tmp_path / "run") as session:
        levels = []
        for code in (-16, 0, 15):
            session.set(trim_x=code)
            levels.append(session.op(["vxp"])["vxp"])

    assert levels[1] == pytest.approx(SUPPLY / 2, abs=0.01)
    assert 0 < levels[0] < levels[1] < levels[2] < SUPPLY
    assert np.all(np.isfinite(levels))
