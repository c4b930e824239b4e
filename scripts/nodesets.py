#!/usr/bin/env python3
"""Write benches/lib/nodesets.sp, the node sets of angis_chan that every channel bench starts from.

Each node is set to a + b * vdd. a comes from the operating point at ss, -40 C and 1.08 V, the
corner with the least current, and b from the typical points at 1.08 V and 1.32 V. Newton
iteration converged from these node sets at all four corners, at every gain code and clock phase,
where node sets taken at typical failed at ss_cold. The three points themselves are found with
ngspice's own homotopy, because nothing is known about the circuit before them.

Run it again (make nodesets) after a circuit change that renames nodes or moves them by more
than about 0.1 V, and commit the result.
"""
import functools
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from angis.ngspice import read_raw, write_spiceinit  # noqa: E402

LEAVES = ("angis_bias", "angis_tc", "angis_tia", "angis_lpf", "angis_dac")
PORTS = ("iref", "vxp", "vxn", "vyp", "vyn", "sfp", "sfn")
OUTPUT = ROOT / "benches/lib/nodesets.sp"
CORE_OUTPUT = ROOT / "benches/lib/core_nodesets.sp"

FUNCTION = ROOT / "benches/function.sp"

# the function bench pre-charges the filter inputs from these node sets
FILTER_INPUTS = ("xdut.xchan.xp", "xdut.xchan.xn", "xdut.xchan.yp", "xdut.xchan.yn")

# nodes that follow the trim or gain code: the trim switches' inverters, and in angis_tc each
# network's select lines and heads and the plates of the switched capacitors. A fixed node set
# on them was wrong at every other code, and Newton iteration from it failed.
FOLLOWS_CODE = (".bitb", ".idle", ".gatep", ".gaten", ".hp", ".hn", "xtc.za", "xtc.zb", "xtc.zc", "xtc.zd")

CONFIG = ROOT / "signoff/angis.toml"
CHANNEL = ROOT / "circuits/angis_core.spice"


def drawn_instances():
    """Instance prefixes of the drawn leaves in angis_chan.

    A drawn leaf is simulated from its extracted netlist, which has none of the schematic's inner
    nodes, and ngspice stops on a node set that names a missing node.
    """
    config = tomllib.loads(CONFIG.read_text())
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    text = re.sub(r"\n\+", " ", CHANNEL.read_text())
    chan = re.search(r"(?ms)^\.subckt angis_chan\b.*?^\.ends", text)
    if not chan:
        fail(f"{CHANNEL.name} has no angis_chan")
    return tuple(f"xdut.{fields[0].lower()}." for line in chan[0].splitlines()
                 if (fields := line.split()) and fields[0].lower().startswith("x") and fields[-1] in drawn)


# process, passives, temperature, supply
BASE = ("ss", "wcs", -40, 1.08)
LOW = ("tt", "typ", 27, 1.08)
HIGH = ("tt", "typ", 27, 1.32)


def drawn_in_core(drawn):
    return tuple("xdut.xchan." + prefix[5:] for prefix in drawn)


def fail(message):
    sys.exit(f"nodesets: {message}")


def header(point):
    process, passives, temperature, supply = point
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines = [
        f"* angis node set point: {process}, {temperature} C, {supply} V",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        ".option rshunt=1e12",
        f".temp {temperature}",
        f'.include "{cells}"',
        *(f'.include "{ROOT / "circuits" / leaf}.spice"' for leaf in LEAVES),
        f".param vdd={supply}",
    ]
    return lines


def deck(point, raw):
    lines = header(point) + [
        ".param f0=1e6",
        f'.include "{ROOT / "benches/lib/channel.sp"}"',
        ".param vcm=0.6",
        "vsp sp 0 {vcm}",
        "rlp sp vinp 100",
        "rln sp vinn 100",
        ".control",
        "set filetype=binary",
        "op",
        f"write {raw} all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def function_deck(point, raw, channel):
    """The function bench at its operating point, without its own node sets and measures.

    The filter inputs are held at the channel's own operating point plus the bench's pre-charge.
    """
    lines = header(point)
    lines += [f".param nodeset_{name[-2:]}={channel['xdut.' + name[-2:]]:.6f}" for name in FILTER_INPUTS]
    for line in FUNCTION.read_text().splitlines()[1:]:
        if line.startswith(".include lib/core_nodesets.sp") or line.startswith((".tran", ".meas")):
            continue
        if line.startswith(".include "):
            line = f'.include "{(FUNCTION.parent / line.split()[1]).resolve()}"'
        lines.append(line)
    # .ic holds only in a transient's initial point, so the point is the first of a short transient
    lines += [f".param vdd={point[3]}", ".control", "set filetype=binary", "tran 1n 1n", f"write {raw} all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(point, folder, make_deck=None, tag="point"):
    raw = folder / f"{tag}_{point[0]}_{point[2]}_{point[3]}.raw"
    path = raw.with_suffix(".sp")
    path.write_text((make_deck or deck)(point, raw.name))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0 or not raw.is_file():
        fail(f"no operating point at {point}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    vectors = read_raw(raw)
    return {name[2:-1]: float(value[0]) for name, value in vectors.items()
            if name.startswith("v(") and "#" not in name}


def line_through(base, low, high, name):
    slope = (high[name] - low[name]) / (HIGH[3] - LOW[3])
    return f"{{{base[name] - slope * BASE[3]:.4f}{slope:+.4f}*vdd}}"


def write_nodesets(path, base, low, high, nodes, params=()):
    lines = ["* generated by scripts/nodesets.py (make nodesets); do not edit",
             f"* a from ss, {BASE[2]} C, {BASE[3]} V; b from tt at {LOW[3]} V and {HIGH[3]} V"]
    lines += [f".nodeset v({name})={line_through(base, low, high, name)}" for name in nodes]
    lines += list(params)
    path.write_text("\n".join(lines) + "\n")
    print(f"nodesets: {len(nodes)} nodes written to {path.relative_to(ROOT)}")


def main():
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    drawn = drawn_instances()

    # The points are found without node sets, because the old ones may name nodes that are gone.
    OUTPUT.write_text("")
    CORE_OUTPUT.write_text("")
    with tempfile.TemporaryDirectory(prefix="angis-nodesets-") as scratch:
        folder = Path(scratch)
        write_spiceinit(folder)
        base, low, high = (operating_point(point, folder) for point in (BASE, LOW, HIGH))
        core = [operating_point(point, folder, functools.partial(function_deck, channel=channel), "function")
                for point, channel in ((BASE, base), (LOW, low), (HIGH, high))]

    nodes = sorted(name for name in base if (name.startswith("xdut.") or name in PORTS)
                   and not name.endswith(FOLLOWS_CODE) and not (drawn and name.startswith(drawn)))
    missing = [name for name in nodes if name not in low or name not in high]
    if missing or len(nodes) < 100:
        fail(f"{len(nodes)} nodes found, {len(missing)} of them missing at typical")

    write_nodesets(OUTPUT, base, low, high, nodes)

    # the function bench's own points, angis_ctrl in reset and the filter inputs held
    drawn_core = drawn_in_core(drawn)
    core_nodes = sorted(name for name in core[0] if not (drawn_core and name.startswith(drawn_core))
                        and not name.endswith(FOLLOWS_CODE) and all(name in point for point in core))
    missing = [name for name in FILTER_INPUTS if name not in core_nodes]
    if missing:
        fail(f"the function bench has no nodes {missing}")
    # the filter inputs' own levels at the channel's points, which the bench's pre-charge starts from
    levels = [f".param nodeset_{name[-2:]}={line_through(base, low, high, 'xdut.' + name[-2:])}"
              for name in FILTER_INPUTS]
    write_nodesets(CORE_OUTPUT, *core, core_nodes, levels)


if __name__ == "__main__":
    main()
