#!/usr/bin/env python3
"""One mismatch draw of the quantizer at slow_cold: comparator 4 of seed 36 after a 0 and after a 1.

The kit's mismatch sections take the place of the corner's own, at ngspice seed 36, whatever the
sign-off run's sample. The case is defined at slow_cold only.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "review_threshold_draw.sp"
SEED = 36
MISMATCH = re.compile(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(?:_mismatch)?\s*$", re.MULTILINE)
FIGURE = re.compile(r"^(offset_after_[01]_mv|bracket_after_[01]_mv|threshold_error_mv) = \S+$", re.MULTILINE)


def header(run_dir):
    text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, sections = MISMATCH.subn(r"\1\2_mismatch", text)
    if sections != 5:
        sys.exit(f"expected five kit sections to draw mismatch from, found {sections}")
    text, seeds = re.subn(r"\bseed=\d+", f"seed={SEED}", text)
    if seeds != 1:
        sys.exit("the header sets no single ngspice seed")
    path = run_dir / "header_seed36.spice"
    path.write_text(text)
    return path


def main():
    env = os.environ
    if env.get("SIGNOFF_CORNER") != "slow_cold":
        sys.exit(f"the case is defined at slow_cold, not {env.get('SIGNOFF_CORNER')}")
    run_dir = pathlib.Path(env.get("SIGNOFF_DIR", "."))
    if "subckt comparator" not in pathlib.Path(env["SIGNOFF_NETLIST"]).read_text().lower():
        sys.exit("the netlist holds no comparator")

    title, body = DECK.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", env.get("PDK_ROOT", "/opt/pdk"))
    params = " ".join(f"{name}={env['SIGNOFF_' + name.upper()]}" for name in ("vdd", "vrefp", "vrefn", "vcm"))
    deck = f"{title}\n.include {header(run_dir)}\n.include {env['SIGNOFF_NETLIST']}\n.param {params}\n{body}"
    (run_dir / "threshold_draw.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "threshold_draw.sp"], cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / "threshold_draw.log").write_text(output)

    figures = [match.group(0) for match in FIGURE.finditer(output)]
    print("\n".join(figures))
    print("\n".join(line for line in output.splitlines() if "search failed" in line or "timestep too small" in line))
    if not any(line.startswith("threshold_error_mv") for line in figures):
        sys.exit("the search gave no threshold error")


if __name__ == "__main__":
    main()
