#!/usr/bin/env python3
"""Spread of the comparator thresholds over every mismatch sample of the quantizer bench.

Reads the run folders that a sign-off run leaves (build/signoff/chexel by default) and prints the
worst threshold, the rms offset of all of them, and the mean and rms of each comparator. A sample
whose search failed is listed with the bench's reason, left out of the figures, and fails the run.
"""
import math
import pathlib
import re
import sys

COMPARATORS = 8


def offsets(log):
    found = dict(re.findall(r"^threshold_offset_mv_(\d) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE))
    if sorted(found) != [str(k) for k in range(COMPARATORS)]:
        return None
    return [float(found[str(k)]) for k in range(COMPARATORS)]


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/chexel")
    runs = sorted(out.glob("spec/quantizer/*sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not runs:
        sys.exit(f"no quantizer samples under {out}")

    samples = {}
    failures = []
    for log in runs:
        text = log.read_text(errors="replace")
        values = offsets(text)
        if values is None or "search failed" in text:
            reasons = [line.strip() for line in text.splitlines() if "search failed" in line or "stopped" in line]
            failures.append(f"{log.parent.name}: " + ("; ".join(reasons) or "no threshold offsets"))
        else:
            samples[log.parent.name] = values
    if not samples:
        sys.exit("no quantizer sample gave its eight thresholds:\n" + "\n".join(failures))

    every = [value for values in samples.values() for value in values]
    worst_sample, worst_comparator = max(
        ((name, k) for name, values in samples.items() for k in range(COMPARATORS)),
        key=lambda item: abs(samples[item[0]][item[1]]))
    worst = samples[worst_sample][worst_comparator]
    print(f"quantizer thresholds over {len(samples)} of {len(runs)} samples ({len(every)} thresholds)")
    print(f"worst: {worst:+.2f} mV, comparator {worst_comparator} of {worst_sample}")
    print(f"rms offset: {math.sqrt(sum(v * v for v in every) / len(every)):.2f} mV")
    print("| comparator | mean (mV) | rms (mV) | largest (mV) |")
    print("|---|---|---|---|")
    for k in range(COMPARATORS):
        column = [values[k] for values in samples.values()]
        mean = sum(column) / len(column)
        rms = math.sqrt(sum(v * v for v in column) / len(column))
        largest = max(column, key=abs)
        print(f"| {k} | {mean:+.2f} | {rms:.2f} | {largest:+.2f} |")
    if failures:
        print(f"{len(failures)} samples failed and are left out above:")
        print("\n".join(failures))
        sys.exit(1)


if __name__ == "__main__":
    main()
