#!/usr/bin/env python3
"""Quantizer bench: benches/quantizer.sp on the cells of a sign-off run.

The deck runs at reltol 1e-3 with chgtol 1e-15. Where that run stops with timestep too small,
it is run once more at the project's reltol of 1e-4, which takes about a fifth longer.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "quantizer.sp"
FAST = ".options reltol=1e-3 chgtol=1e-15 klu"
FIGURE = re.compile(r"^(threshold_mv_\d|threshold_offset_mv_\d|threshold_error_mv|offset_rms_mv) = \S+$", re.MULTILINE)
STOP = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)


def deck(fast):
    env = os.environ
    title, body = DECK.read_text().split("\n", 1)
    if FAST not in body:
        sys.exit(f"{DECK} has no line '{FAST}'")
    if not fast:
        body = body.replace(FAST, "* second run at the project's reltol")
    body = body.replace("$ROOT", str(ROOT))
    params = " ".join(f"{name}={env['SIGNOFF_' + name.upper()]}" for name in ("vdd", "vrefp", "vrefn", "vcm"))
    return f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n.param {params}\n{body}"


def simulate(run_dir, fast):
    name = "fast" if fast else "fine"
    path = run_dir / f"quantizer_{name}.sp"
    path.write_text(deck(fast))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, capture_output=True, text=True)
    (run_dir / f"quantizer_{name}.log").write_text(result.stdout + result.stderr)
    return result.stdout + result.stderr


def main():
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if "subckt comparator" not in pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower():
        sys.exit("the netlist holds no comparator")

    output = simulate(run_dir, fast=True)
    stop = STOP.search(output)
    if stop:
        print(f"run at reltol 1e-3 stopped at {stop[1]} s, so it runs again at the project's reltol")
        output = simulate(run_dir, fast=False)
        stop = STOP.search(output)
        if stop:
            sys.exit(f"the second run stopped too, at {stop[1]} s")

    figures = FIGURE.findall(output)
    if "threshold_error_mv" not in figures:
        print("\n".join(line for line in output.splitlines() if "search failed" in line or "Error" in line))
        sys.exit("the search gave no threshold error")
    print("\n".join(match.group(0) for match in FIGURE.finditer(output)))


if __name__ == "__main__":
    main()
