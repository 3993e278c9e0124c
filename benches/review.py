#!/usr/bin/env python3
"""Review runs: the benches that cover findings of the design review and are no sign-off row.

Each run is one bench at one corner through `signoff sim`. A figure that misses its target fails
the run unless signoff/pending lists its key review:ID:FIGURE.
"""
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/chexel.toml"

# id, bench, corner, figure, bound ("max" or "min"), value
TARGETS = [
    ("R2", "review_switches", "slow_cold", "rc_ns_worst", "max", 25),
    ("R2", "review_bootstrap", "slow_cold", "vgs_on_mv_L030", "min", 700),
    ("R2", "review_bootstrap", "slow_cold", "vgs_on_mv_L090", "min", 700),
    ("R2", "review_bootstrap", "slow_cold", "vmax_stress_mv", "max", 1080),
    ("R3", "conv_start", "slow_cold", "sum_cm_error_mv_max", "max", 50),
    ("R4", "review_adder_edges", "typical", "q_error_mv_max", "max", 0.3),
    ("R10", "conv_start", "typical", "cpu_s_per_cycle", "max", 5),
    ("R11", "review_sel_step", "typical", "early_gate", "max", 0),
    ("R11", "review_sel_step", "typical", "peak_out_mv", "max", 200),
    ("R13", "conv_start", "typical", "decision_errors", "max", 0),
    ("R13", "review_clock", "fast_cold", "strobe_after_phi1e_ns", "min", 2),
    ("R13", "review_clock", "fast_cold", "nonoverlap_min_ns", "min", 3),
    ("R13", "conv_start", "slow_cold", "decision_errors", "max", 0),
    # 0.01 mV a cycle on v1 is about 35 ppm of full scale
    ("R14", "conv_start", "typical", "integrator_error_mv_abs", "max", 0.01),
    ("R17", "review_bootstrap", "fast_cold", "vmin_bottom_mv", "min", -100),
    ("R17", "review_bootstrap", "slow_cold", "vmin_bottom_mv", "min", -100),
    ("R17", "review_bootstrap", "fast_cold", "vmax_stress_mv", "max", 1320),
    ("R20", "conv_start", "typical", "adder_sum_cm_phi1_v_min", "min", 0.25),
    ("R20", "review_clock", "slow_hot", "strobe_fall_after_phi2_ns", "max", 35),
    ("R20", "review_clock", "fast_cold", "strobe_fall_after_phi2_ns", "min", 5),
    ("R23", "review_quantizer_reset", "typical", "q_dip_strobe_mv", "max", 40),
    ("R23", "review_quantizer_reset", "typical", "q_dip_reset_mv", "max", 40),
    ("R23", "review_quantizer_reset", "typical", "tap_move_reset_mv", "max", 50),
    ("R23", "review_quantizer_reset", "typical", "gate_over_vdd_mv", "max", 0),
    ("R24", "review_bootstrap", "fast_cold", "vmin_bottom_on_mv", "min", -100),
    ("R24", "review_bootstrap", "fast_cold", "vmin_bottom_off_mv", "min", -100),
    ("R24", "review_bootstrap", "slow_cold", "vmin_bottom_on_mv", "min", -100),
    ("R24", "review_bootstrap", "slow_cold", "vmin_bottom_off_mv", "min", -100),
    # a stop leaves decision_errors unmeasured, so this also holds the run through at fast_cold
    ("R24", "conv_start", "fast_cold", "decision_errors", "max", 0),
    ("R25", "conv_start", "typical", "evaluations_per_cycle", "max", 1.3e6),
    ("R26", "conv_start", "fast_cold", "integrator_error_mv_abs", "max", 0.01),
    # comparator 4 of one mismatch draw at slow_cold, after a 0 and after a 1, against the 18 mV
    # of comparator_thresholds
    ("R29", "review_threshold_draw", "slow_cold", "threshold_error_mv", "max", 18),
    ("C1", "review_bootstrap", "slow_cold", "vgs_on_mv_L060", "min", 700),
    ("C4", "review_clock", "typical", "gate_open_after_phi2_ns", "min", 0.5),
    ("C4", "review_clock", "slow_hot", "gate_open_after_phi2_ns", "min", 0.5),
    ("C4", "review_clock", "slow_cold", "gate_open_after_phi2_ns", "min", 0.5),
    ("C4", "review_clock", "fast_cold", "gate_open_after_phi2_ns", "min", 0.5),
    ("C4", "review_clock", "fast_cold", "phi1_after_gate_open_ns", "min", 1),
]


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def figures(output):
    found = {}
    for name, value in re.findall(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def simulate(bench, corner):
    """Runs one bench at one corner in its own folder; returns the exit code and what it printed."""
    out = ROOT / "build" / "review" / f"{bench}.{corner}"
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    printed = result.stdout + result.stderr
    for log in sorted((out / "spec" / bench / corner).glob("*.log")):
        printed += log.read_text(errors="replace")
    return result.returncode, printed


def main():
    listed = pending_keys()
    runs = sorted({(bench, corner) for _, bench, corner, *_ in TARGETS})
    with concurrent.futures.ThreadPoolExecutor(max_workers=6) as pool:
        outputs = dict(zip(runs, pool.map(lambda run: simulate(*run), runs)))

    met = listed_misses = unlisted = 0
    for finding, bench, corner, figure, bound, limit in TARGETS:
        code, output = outputs[(bench, corner)]
        value = figures(output).get(figure)
        key = f"review:{finding}:{figure}"
        if value is None:
            verdict, ok = f"not measured (signoff sim exit {code})", False
        else:
            ok = value <= limit if bound == "max" else value >= limit
            verdict = f"{value:g} against {bound} {limit}"
        if ok:
            met += 1
            state = "met"
        elif key in listed:
            listed_misses += 1
            state = "MISS (listed in signoff/pending)"
        else:
            unlisted += 1
            state = "MISS"
            print(output[-2000:])
        print(f"{key:40s} {bench}@{corner}: {verdict}: {state}")
    print(f"review: {met} met, {listed_misses} listed misses, {unlisted} unlisted misses")
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
