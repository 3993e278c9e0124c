#!/usr/bin/env python3
"""Whole-converter bench: Chexel on transistors with the control logic through d_cosim."""
import argparse
import array
import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD_NS = 390.625
EXP_CYCLES = 10
FULL_SCALE_V = 0.6
PARENTS = ["integrator", "adder", "quantizer", "modulator"]
SUMMING_NODES = ("xdut.xintegrator.sump", "xdut.xintegrator.sumn")
START_CYCLES = 5
# the run powers up from zero: a 1 us supply ramp, then reset cycles while the bias settles
RAMP_NS = 1000
RESET_CYCLES = 6
# the code is read 100 and 300 ns after done rises, one clk edge after the last cycle
TAIL_CYCLES = 0.85
CODE_BITS = 22
HALF_BITS = CODE_BITS // 2
A1 = 8 / 17
DAC_STEP_V = 0.15
THRESHOLDS_V = [-0.2625, -0.1875, -0.1125, -0.0375, 0.0375, 0.1125, 0.1875, 0.2625]
THRESHOLD_LIMIT_V = 0.018
# v1 is read late in phi1, where the integrator holds it
V1_READ_NS = 150
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
WAVES = ["clk", "xdut.phi1", "xdut.strobe", "xdut.qp", "xdut.qn", "xdut.v1p", "xdut.v1n",
         "xdut.xadder.sump", "xdut.xadder.sumn"] + [f"therm{k}" for k in range(8)]


def weight_sum(cycles):
    linear = cycles - EXP_CYCLES
    return linear * (2 ** (EXP_CYCLES + 1) - 1) + sum(2 ** (cycles - i + 1) - 1 for i in range(linear + 1, cycles + 1))


def ideal_code(u, cycles):
    return 4 * weight_sum(cycles) * u / FULL_SCALE_V


def error_ppm(code, u, cycles):
    """Distance from the ideal code in ppm of full scale (4M codes for 0.6 V)."""
    return abs(code - ideal_code(u, cycles)) / (4 * weight_sum(cycles)) * 1e6


def decode(bits):
    """Two's complement code from its bits, most significant first, each 0 or 1."""
    if len(bits) != CODE_BITS or any(b not in (0, 1) for b in bits):
        raise ValueError(f"expected {CODE_BITS} bits of 0 or 1, got {bits!r}")
    value = 0
    for b in bits:
        value = 2 * value + b
    return value - (1 << CODE_BITS) if bits[0] else value


def read_measures(text, names):
    """Values of ngspice meas lines `name = value`; a missing or failed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            raise ValueError(f"measure {name} missing from the ngspice output")
        found[name] = float(match.group(1))
    return found


def bus(prefix, count):
    return " ".join(f"{prefix}{k}" for k in range(count))


def bus_msb_first(prefix, count):
    """A bus in d_cosim order: most significant bit first."""
    return " ".join(f"{prefix}{k}" for k in range(count - 1, -1, -1))


def stop_cycles(args):
    """Clock periods from power-up to the end of the transient."""
    return RESET_CYCLES + (args.stop_cycles or args.cycles + TAIL_CYCLES)


def deck(args, env):
    vdd = float(env["SIGNOFF_VDD"])
    vcm = float(env["SIGNOFF_VCM"])
    u = args.input * FULL_SCALE_V
    reset_cycles = RESET_CYCLES
    t_release = (reset_cycles - 0.5) * PERIOD_NS
    t_stop = stop_cycles(args) * PERIOD_NS
    railed = f".ic v(xdut.v1p)={vdd} v(xdut.v1n)=0" if args.railed else ""
    therm_msb = bus_msb_first("therm", 8)
    half_nodes = bus_msb_first("half", HALF_BITS)
    half_logic = bus_msb_first("dh", HALF_BITS)
    sel_msb = bus_msb_first("sel", 8)
    parents = "\n".join(f".include {ROOT}/cells/{p}.spice" for p in PARENTS)
    waves = " ".join(f"v({name})" for name in WAVES)
    pace_corners = " ".join(f"{t / 2:g}n {t % 2}" for t in range(1, 22))
    if args.stop_cycles:
        sump, sumn = SUMMING_NODES
        ends = [(reset_cycles + c - 0.04) * PERIOD_NS for c in range(1, START_CYCLES + 1)]
        measures = f"let sum_cm = (v({sump}) + v({sumn})) / 2 - v(xdut.vcmi)\n"
        measures += "\n".join(f"meas tran sum_cm{c} find sum_cm at={t:.1f}n" for c, t in enumerate(ends, 1))
        saved = f"v({sump}) v({sumn}) v(xdut.vcmi)"
        done = f"let tdone = {t_stop * 1e-9:.4e}"
    else:
        # done rises with clk: the upper half reads in phi1, the lower half in phi2
        measures = "\n".join(f"meas tran bit{k + HALF_BITS} find v(half{k}) at=$&tupper" for k in range(HALF_BITS))
        measures += "\n" + "\n".join(f"meas tran bit{k} find v(half{k}) at=$&tlower" for k in range(HALF_BITS))
        measures += f"""
let v1d = v(xdut.v1p) - v(xdut.v1n)
let qd = v(xdut.qp) - v(xdut.qn)
meas tran v1_max max v1d from=$&tstart to=$&tdone
meas tran v1_min min v1d from=$&tstart to=$&tdone
meas tran q_max max qd from=$&tstart to=$&tdone
meas tran q_min min qd from=$&tstart to=$&tdone"""
        saved = f"v(done) {' '.join(f'v(half{k})' for k in range(HALF_BITS))}"
        done = f"meas tran tdone when v(done)={vdd / 2} rise=1"
    return f"""* Chexel whole converter, {args.cycles} cycles, {args.input:+.0%} of full scale
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
{parents}

* supply and bench references: 10 ohm and 1 nF on every reference pin
Vdd vdd 0 pwl(0 0 {RAMP_NS}n {vdd})
Vrefp refp_src 0 {env['SIGNOFF_VREFP']}
Rrefp refp_src vrefp {args.ref_ohm}
Crefp vrefp 0 1n
Vrefn refn_src 0 {env['SIGNOFF_VREFN']}
Rrefn refn_src vrefn {args.ref_ohm}
Crefn vrefn 0 1n
Vcm cm_src 0 {vcm}
Rcm cm_src vcm {args.ref_ohm}
Ccm vcm 0 1n
Vltop ltop_src 0 {env['SIGNOFF_VREFP']}
Rltop ltop_src ladder_top {args.ref_ohm}
Cltop ladder_top 0 1n
Vlbot lbot_src 0 {env['SIGNOFF_VREFN']}
Rlbot lbot_src ladder_bottom {args.ref_ohm}
Clbot ladder_bottom 0 1n

* input from a 100 ohm source, clock from 50 ohm with 0.5 ns edges
Vinp inp_src 0 {vcm + u / 2}
Rinp inp_src vinp 100
Vinn inn_src 0 {vcm - u / 2}
Rinn inn_src vinn 100
Vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {PERIOD_NS / 2 - 0.5}n {PERIOD_NS}n)
Rclk clk_src clk 50
Vrst rst_n 0 pwl(0 0 {t_release}n 0 {t_release + 0.5}n {vdd})
Vmode mode 0 {0 if args.cycles == 256 else vdd}

Xdut vdd 0 clk vinp vinn vrefp vrefn vcm ladder_top ladder_bottom reset nc_enable ping
+ {bus('sel', 8)} {bus('therm', 8)} modulator

* control logic through d_cosim: the code leaves in halves, upper while clk is high
Alogic_in [rst_n mode clk {therm_msb}] [d_rst_n d_mode d_clk dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] to_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p)
Alogic [d_rst_n d_mode d_clk dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0]
+ [d_reset d_nc d_ping ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 d_done {half_logic}]
+ control
.model control d_cosim simulation="{ROOT}/build/cosim/chexel_cosim.so" delay=0.5n
Alogic_out [d_reset d_nc d_ping ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0]
+ [reset nc_enable ping {sel_msb}] from_logic
Acode_out [d_done {half_logic}] [done {half_nodes}] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)

* Loosened from the project's 1e-4: it halves the CPU time of the whole-converter run. XSPICE would
* force trtol to 1 without xtrtol (below). With the default charge tolerance the runs still stop a
* few ns after the rising clk edge, where phi2d falls and the phi1 bootstrap cells turn on, so
* chgtol is 1e-15 until that edge is cured; it costs about 45% more iterations.
.options reltol=1e-3 chgtol=1e-15 klu
* Vpace drives nothing: its corners put a time point every 0.5 ns from 2 to 12 ns after every clk
* edge, where clock_phases' first delay crosses its sharpening stage and the solver's step had grown
* to 0.75 ns before the runs stopped. Its pattern restarts 1.5 ns after each edge: restarting on
* the edge itself, where Vclk also has a corner, stopped conv128 at fast_cold right on an edge.
Vpace pace 0 pwl(0 0 {pace_corners} {PERIOD_NS / 2}n 0) r=0 td=1.5n
.save {saved} {waves} i(Vdd)
{railed}
.tran 0.5n {t_stop:.1f}n 0 {args.max_step}n uic

.control
set num_threads=1
set xtrtol=7
run
rusage all
set filetype=binary
write waves.raw {waves}
{done}
let tupper = tdone + 100n
let tlower = tdone + 300n
meas tran tstart when v(clk)={vdd / 2} rise={reset_cycles + 1}
meas tran idd avg i(Vdd) from=$&tstart to=$&tdone
{measures}
echo "end of run"
.endc
.end
"""


class SimulationError(Exception):
    pass


def read_raw(path):
    """Vectors of a binary ngspice raw file with real data, by lower-case name."""
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    variables, points, names = None, None, []
    for k, line in enumerate(header):
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[k + 1:k + 1 + variables]]
    if not variables or not points or len(names) != variables:
        raise ValueError(f"{path}: unreadable header")
    values = array.array("d")
    values.frombytes(data[marker + 8:marker + 8 + 8 * variables * points])
    if len(values) != variables * points:
        raise ValueError(f"{path}: {len(values)} values where {variables * points} were expected")
    return {name: values[k::variables] for k, name in enumerate(names)}


def value_at(time, wave, t):
    """Linear interpolation of wave at t; time rises monotonically."""
    low, high = 0, len(time) - 1
    if not time[low] <= t <= time[high]:
        raise ValueError(f"{t:.4e} s lies outside the run")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (t - time[low]) / span if span else 0.0
    return wave[low] + share * (wave[high] - wave[low])


def rising_edges(time, wave, level):
    edges = []
    for k in range(1, len(time)):
        if wave[k - 1] < level <= wave[k]:
            share = (level - wave[k - 1]) / (wave[k] - wave[k - 1])
            edges.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return edges


def quantize(q):
    return sum(1 for threshold in THRESHOLDS_V if q > threshold)


def decision_error(q, d):
    """True when no set of thresholds within the limit of nominal gives d for q."""
    return d < quantize(q - THRESHOLD_LIMIT_V) or d > quantize(q + THRESHOLD_LIMIT_V)


def cycle_figures(waves, u, vdd, first_cycle_start, cycles):
    """Per-cycle checks of a run: decisions against q at the strobe, the integrator against its
    ideal recursion v1[n+1] = v1[n] + a1 (u - (d[n] - 4) Vref/4), and the adder common modes."""
    time = waves["time"]
    period = PERIOD_NS * 1e-9
    strobes = rising_edges(time, waves["v(xdut.strobe)"], vdd / 2)
    phi1_starts = rising_edges(time, waves["v(xdut.phi1)"], vdd / 2)
    decisions, q_strobe, q_cm, sum_cm, v1 = [], [], [], [], []
    for n in range(cycles):
        start = first_cycle_start + n * period
        end = start + period
        strobe = [t for t in strobes if start < t < end]
        phi1 = [t for t in phi1_starts if start < t < end]
        if len(strobe) != 1 or len(phi1) != 1:
            raise ValueError(f"cycle {n + 1}: {len(strobe)} strobes and {len(phi1)} phi1 edges")
        at = lambda name, t: value_at(time, waves[f"v({name})"], t)
        decisions.append(sum(1 for k in range(8) if at(f"therm{k}", end - 2e-9) > vdd / 2))
        q_strobe.append(at("xdut.qp", strobe[0]) - at("xdut.qn", strobe[0]))
        q_cm.append((at("xdut.qp", strobe[0]) + at("xdut.qn", strobe[0])) / 2)
        sum_cm.append((at("xdut.xadder.sump", phi1[0]) + at("xdut.xadder.sumn", phi1[0])) / 2)
        read = start + V1_READ_NS * 1e-9
        v1.append(at("xdut.v1p", read) - at("xdut.v1n", read))
    # the step out of reset carries the reset release, so it is reported on its own
    steps = [v1[n + 1] - v1[n] - A1 * (u - (decisions[n] - 4) * DAC_STEP_V) for n in range(cycles - 1)]
    if len(steps) < 2:
        raise ValueError(f"{cycles} cycles leave no step after the first")
    worst_step = max(steps[1:], key=abs)
    return {
        "integrator_error_mv_first": steps[0] * 1e3,
        "decision_errors": sum(decision_error(q, d) for q, d in zip(q_strobe, decisions)),
        "integrator_error_mv_worst": worst_step * 1e3,
        "integrator_error_mv_mean": sum(steps[1:]) / len(steps[1:]) * 1e3,
        "q_cm_strobe_v_mean": sum(q_cm) / len(q_cm),
        "q_cm_strobe_v_min": min(q_cm),
        "adder_sum_cm_phi1_v_min": min(sum_cm),
        "adder_sum_cm_phi1_v_mean": sum(sum_cm) / len(sum_cm),
    }


def subcircuits(paths):
    """Instances of each subcircuit (their subcircuit or model names) in SPICE files."""
    cells, current = {}, None
    for path in paths:
        lines = []
        for line in pathlib.Path(path).read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = cells.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                positional = [w for w in words[1:] if "=" not in w]
                current.append(positional[-1].lower())
    return cells


def mos_count(cells, name):
    """MOS devices in one instance of a subcircuit, through every level below it."""
    total = 0
    for child in cells.get(name, []):
        if child in MOS_MODELS:
            total += 1
        elif child in cells:
            total += mos_count(cells, child)
    return total


def solver_figures(output, seconds_simulated):
    match = re.search(r"^Transient iterations\s*=\s*(\d+)", output, re.MULTILINE)
    if not match:
        raise ValueError("rusage printed no transient iterations")
    cells = subcircuits([os.environ["SIGNOFF_NETLIST"]] + [ROOT / "cells" / f"{p}.spice" for p in PARENTS])
    devices = mos_count(cells, "modulator")
    if devices == 0:
        raise ValueError("no MOS device found below the modulator")
    iterations = int(match.group(1)) / (seconds_simulated / (PERIOD_NS * 1e-9))
    return {"psp_devices": devices, "iterations_per_cycle": iterations,
            "evaluations_per_cycle": iterations * devices}


def simulate(args, tag="conv"):
    """Writes and runs one deck; returns its measures and the CPU seconds of ngspice."""
    env = os.environ
    run_dir = pathlib.Path(env.get("SIGNOFF_DIR", "."))
    deck_path = run_dir / f"{tag}.sp"
    deck_path.write_text(deck(args, env))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=run_dir, capture_output=True, text=True)
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    (run_dir / f"{tag}.log").write_text(result.stdout + result.stderr)
    failed = re.search(r"simulation\(s\) aborted|Timestep too small", result.stdout + result.stderr)
    if result.returncode != 0 or failed or "end of run" not in result.stdout:
        raise SimulationError(f"ngspice failed (exit {result.returncode}); see {run_dir / (tag + '.log')}")
    return result.stdout, cpu_s


def run_figures(args, output, cycles):
    """Solver cost and the per-cycle checks over the first `cycles` cycles of the conversion."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    values = solver_figures(output, stop_cycles(args) * PERIOD_NS * 1e-9)
    waves = read_raw(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "waves.raw")
    values.update(cycle_figures(waves, args.input * FULL_SCALE_V, vdd, RESET_CYCLES * PERIOD_NS * 1e-9, cycles))
    return values


def conversion(args, tag="conv"):
    vdd = float(os.environ["SIGNOFF_VDD"])
    output, cpu_s = simulate(args, tag)
    names = ["tdone", "idd", "v1_max", "v1_min", "q_max", "q_min"] + [f"bit{k}" for k in range(CODE_BITS)]
    values = read_measures(output, names)
    bits = [1 if values[f"bit{k}"] > vdd / 2 else 0 for k in range(CODE_BITS - 1, -1, -1)]
    values["code"] = decode(bits)
    values["power_uw"] = abs(values["idd"]) * vdd * 1e6
    values["cpu_s"] = cpu_s
    values.update(run_figures(args, output, args.cycles))
    return values


def start_run(args):
    """A short run from reset: summing-node common mode of the first cycles and CPU time a cycle."""
    output, cpu_s = simulate(args, "start")
    values = read_measures(output, [f"sum_cm{c}" for c in range(1, START_CYCLES + 1)])
    for c in range(1, START_CYCLES + 1):
        print(f"sum_cm_error_mv_c{c} = {values[f'sum_cm{c}'] * 1e3:.2f}")
    worst = max(abs(values[f"sum_cm{c}"]) for c in range(1, START_CYCLES + 1))
    print(f"sum_cm_error_mv_max = {worst * 1e3:.2f}")
    print(f"cpu_s_per_cycle = {cpu_s / (args.stop_cycles + RESET_CYCLES):.2f}")
    figures = run_figures(args, output, args.stop_cycles - 1)
    print_cycle_figures(figures)
    return 0


def print_cycle_figures(values):
    print(f"psp_devices = {values['psp_devices']}")
    print(f"iterations_per_cycle = {values['iterations_per_cycle']:.0f}")
    print(f"evaluations_per_cycle = {values['evaluations_per_cycle']:.4g}")
    print(f"decision_errors = {values['decision_errors']}")
    print(f"integrator_error_mv_first = {values['integrator_error_mv_first']:.3f}")
    print(f"integrator_error_mv_worst = {values['integrator_error_mv_worst']:.3f}")
    print(f"integrator_error_mv_abs = {abs(values['integrator_error_mv_worst']):.3f}")
    print(f"integrator_error_mv_mean = {values['integrator_error_mv_mean']:.3f}")
    print(f"q_cm_strobe_v_mean = {values['q_cm_strobe_v_mean']:.4f}")
    print(f"q_cm_strobe_v_min = {values['q_cm_strobe_v_min']:.4f}")
    print(f"adder_sum_cm_phi1_v_min = {values['adder_sum_cm_phi1_v_min']:.4f}")
    print(f"adder_sum_cm_phi1_v_mean = {values['adder_sum_cm_phi1_v_mean']:.4f}")


def compare_ref(args):
    """The same conversion through two reference impedances, in parallel."""
    other = argparse.Namespace(**vars(args))
    other.ref_ohm = args.compare_ref_ohm
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(conversion, args, "conv_ref_a")
        second = pool.submit(conversion, other, "conv_ref_b")
        a, b = first.result(), second.result()
    move = abs(a["code"] - b["code"]) / (4 * weight_sum(args.cycles)) * 1e6
    print(f"code_ref_a = {a['code']}")
    print(f"code_ref_b = {b['code']}")
    print(f"ref_move_ppm = {move:.2f}")
    return 0


def report(args, values):
    u = args.input * FULL_SCALE_V
    print(f"code = {values['code']}")
    print(f"ideal_code = {ideal_code(u, args.cycles):.1f}")
    print(f"error_ppm = {error_ppm(values['code'], u, args.cycles):.2f}")
    print(f"power_uw = {values['power_uw']:.1f}")
    print(f"peak_v1_mv = {max(values['v1_max'], -values['v1_min']) * 1e3:.1f}")
    print(f"peak_q_mv = {max(values['q_max'], -values['q_min']) * 1e3:.1f}")
    print(f"cpu_s_per_cycle = {values['cpu_s'] / (args.cycles + RESET_CYCLES + TAIL_CYCLES):.2f}")
    print_cycle_figures(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, choices=(256, 128), required=True)
    parser.add_argument("--input", type=float, default=0.4, help="DC input as a share of full scale")
    parser.add_argument("--ref-ohm", type=float, default=10.0)
    parser.add_argument("--max-step", type=float, default=5.0, help="largest time step in ns")
    parser.add_argument("--compare-ref-ohm", type=float, help="run again with this reference impedance")
    parser.add_argument("--stop-cycles", type=int, help="stop after this many cycles, with no code")
    parser.add_argument("--railed", action="store_true", help="start the integrator outputs at the rails")
    args = parser.parse_args()
    try:
        if args.stop_cycles:
            return start_run(args)
        if args.compare_ref_ohm:
            return compare_ref(args)
        report(args, conversion(args))
    except (SimulationError, ValueError) as problem:
        print(f"conv: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
