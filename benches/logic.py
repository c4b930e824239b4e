#!/usr/bin/env python3
"""Logic bench of angis_ctrl: the self-checking testbench on the RTL and on the mapped netlist."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "rtl/angis_ctrl_tb.sv"
RTL = ROOT / "rtl/angis_ctrl.sv"
NETLIST = ROOT / "build/angis_ctrl.v"
SUMMARY = re.compile(r"^checks = (\d+) failed = (\d+) unknown = (\d+)$", re.M)
TIMEOUT_S = 300


def stop(reason):
    print(f"logic bench cannot run: {reason}", file=sys.stderr)
    sys.exit(2)


def call(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        stop(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        stop(f"{what} did not finish within {TIMEOUT_S} s")
    if result.returncode != 0:
        stop(f"{what} failed (exit {result.returncode})\n{result.stdout}{result.stderr}")
    return result


def run(label, design, cell_models, work):
    image = work / f"{label}.vvp"
    call(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), str(design), *cell_models],
         f"compiling the {label} testbench")
    output = call(["vvp", "-n", str(image)], f"the {label} simulation").stdout
    found = SUMMARY.findall(output)
    if len(found) != 1:
        stop(f"no summary line in the {label} simulation output\n{output}")
    checks, failed, unknown = map(int, found[0])
    if checks == 0:
        stop(f"the {label} simulation made no checks")
    if failed or unknown:
        sys.stderr.write(f"{label} run:\n" + "\n".join(output.splitlines()[:40]) + "\n")
    return failed + unknown


def check_icarus():
    banner = call(["iverilog", "-V"], "iverilog -V").stdout
    version = re.search(r"Icarus Verilog version (\d+)", banner)
    if not version:
        stop(f"cannot read the Icarus version from: {banner.splitlines()[:1]}")
    # Icarus 12 leaves the delayed nets of the kit flop models undriven, so every flop reads x.
    if int(version.group(1)) < 13:
        stop(f"Icarus {version.group(1)} found, 13 or later is needed for the kit cell models")


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        stop("PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cell_models = [str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")]
    for path in [TESTBENCH, RTL, *map(Path, cell_models)]:
        if not path.is_file():
            stop(f"{path} is missing")
    if not NETLIST.is_file():
        stop(f"{NETLIST} is missing, build it first")
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        stop(f"{NETLIST} is older than {RTL}, rebuild it first")

    check_icarus()

    # The RTL instantiates the clock flops and drivers as kit cells, so both runs need the models.
    scratch = os.environ.get("SIGNOFF_DIR")
    if scratch:
        work = Path(scratch) / "logic"
        work.mkdir(parents=True, exist_ok=True)
    else:
        work = Path(tempfile.mkdtemp(prefix="logic_"))
    failures = run("rtl", RTL, cell_models, work) + run("gate", NETLIST, cell_models, work)
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
