# ---------------------------------------------------------------------------
# model.py : characterises the blocks and checks the model against them
# ---------------------------------------------------------------------------
"""python3 -m fiedux.model [--out DIR]

Runs the model bench at the corner that signoff gives: the die deck (one die's 32 amplifiers, ctrl
and output latches), the step deck (one column at two trim codes) and the critical path on the
model's stimulus, all through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. It turns the first two into the
model's parameter file, runs the model in Icarus on the critical path's stimulus, and prints
access_model_ns, access_tran_ns and access_error_pct.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
AMPLIFIERS = 32
COLUMNS = 16
PORTS = "ab"
SEARCH_CYCLES = 4
STEP_CYCLES = 6
STEP_CODES = (-6, 6)
TCK_NS = 4.0
HIGH_NS = 2.0             # high phase of the characterisation clock
SMALLEST_MV = 1.0         # inputs below this are left out of the resolution fit
TIMEOUT = {"model_die_op": 600, "model_die": 900, "model_step": 300, "model_tran": 900, "icarus": 120}
NODESET = re.compile(r"^(bl|out|q[ab]|dout|sae|pre|ra|pl|ph|wl|clkd|wle|wen|trim[ab]|clk$|en$|we$|tm$|a\d$|int)")

# The critical path's measured reads, as in benches/gen_model.py: (port, cycle)
READS = [("a", 0), ("b", 0)]

VALUE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*(\S+)", re.I)
FAILED = re.compile(r"^\s*\.?meas\w*\s+tran\s+(\w+)\b.*\bfailed!", re.I)


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------
def measures(text):
    """({name: value}, {names that failed}) from the .meas lines of an ngspice log."""
    values, failed = {}, set()
    for line in text.splitlines():
        match = FAILED.match(line)
        if match:
            failed.add(match[1].lower())
            continue
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    for name in failed:
        values.pop(name, None)
    return values, failed


def need(values, name):
    if name not in values:
        raise ModelError(f"the log gives no value for {name}")
    return values[name]


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------
def threshold(splits, decisions, vdd, undecided=()):
    """The split (V) at which an amplifier turns over, from the bisection's cycles: between the
    largest split that gave a 0 and the smallest that gave a 1. A cycle in which the amplifier did
    not decide within the high phase left its latch as it was, so it counts only as a split close to
    the threshold, and the mean of such splits inside the bracket is taken where there are any."""
    ones = [split for split, decision in zip(splits, decisions) if decision > vdd / 2]
    zeros = [split for split, decision in zip(splits, decisions) if decision <= vdd / 2]
    low = max(zeros) if zeros else None
    high = min(ones) if ones else None
    if low is not None and high is not None and low > high:
        raise ModelError(f"the decisions are not monotonic in the split ({low * 1e3:.2f} mV gave 0, "
                         f"{high * 1e3:.2f} mV gave 1)")
    near = [split for split in undecided if (low is None or split > low) and (high is None or split < high)]
    if near:
        return sum(near) / len(near)
    if low is None or high is None:
        raise ModelError("a threshold lies outside the bisection's window")
    return 0.5 * (low + high)


def thresholds(values, amplifiers, cycles, vdd, window=None):
    """{amplifier: threshold in V} over the given cycles. With window (ns from sense enable to the
    falling edge), a cycle whose resolution took longer, or that gave none, counts as undecided."""
    found = {}
    for index in amplifiers:
        splits, decisions, undecided = [], [], []
        for cycle in cycles:
            split = need(values, f"split{index}_{cycle}")
            resolve = values.get(f"resolve{index}_{cycle}")
            if window is not None and (resolve is None or resolve * 1e9 > window):
                undecided.append(split)
            else:
                splits.append(split)
                decisions.append(need(values, f"decision{index}_{cycle}"))
        try:
            found[index] = threshold(splits, decisions, vdd, undecided)
        except ModelError as error:
            raise ModelError(f"amplifier {index}: {error}") from None
    return found


def fit_resolution(large, small):
    """(t100, tau) in ns of t = t100 + tau ln(100 mV / |v|) from (|v| mV, t ns) points: tau is the
    least-squares slope of the small-signal points near the threshold, and t100 puts the line
    through the mean of the large-signal points of the read, whose split the model decides on."""
    small = [(volts, time) for volts, time in small if volts >= SMALLEST_MV]
    if len(small) < 2 or not large:
        raise ModelError("too few resolution points to fit")
    xs = [math.log(100.0 / volts) for volts, _ in small]
    ys = [time for _, time in small]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise ModelError("the resolution points all have the same input")
    tau = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    if tau < 0:
        raise ModelError(f"the resolution time falls as the input falls (tau {tau:.4f} ns)")
    read_x = sum(math.log(100.0 / volts) for volts, _ in large) / len(large)
    read_t = sum(time for _, time in large) / len(large)
    return read_t - tau * read_x, tau


def window(values, port):
    """ns from sense enable rising to sense enable falling, in which an amplifier must decide."""
    return HIGH_NS + need(values, f"saefall_{port}") * 1e9 - need(values, f"sae_{port}") * 1e9


def characterise(die, step, vdd, corner):
    """The model's parameters from the die and step decks' measures."""
    final, search = 0, range(1, 1 + SEARCH_CYCLES)
    params = {"corner": corner, "tck_ns": TCK_NS}
    offsets = {}
    for number, port in enumerate(PORTS):
        offsets |= thresholds(die, range(number * COLUMNS, (number + 1) * COLUMNS), search, vdd, window(die, port))

    for number, port in enumerate(PORTS):
        members = range(number * COLUMNS, (number + 1) * COLUMNS)
        params[f"t_clk_sae_{port}_ns"] = need(die, f"sae_{port}") * 1e9
        params[f"t_sae_fall_{port}_ns"] = need(die, f"saefall_{port}") * 1e9

        # Resolution from the read and every search cycle decided within the high phase. The
        # latch and driver time is taken wherever the latch turned over, in either direction.
        large, small, latches, splits = [], [], [], []
        for index in members:
            before = 0.0
            for cycle in [final, *search]:
                name = f"resolve{index}_{cycle}"
                volts = abs(need(die, f"split{index}_{cycle}") - offsets[index]) * 1e3
                decision = need(die, f"decision{index}_{cycle}") > vdd / 2
                if cycle == final:
                    if not decision:
                        raise ModelError(f"amplifier {index} read a 0 from a row of ones")
                    large.append((volts, need(die, name) * 1e9))
                    latches.append(need(die, f"latch{index}_{cycle}") * 1e9)
                else:
                    if name in die and die[name] * 1e9 < window(die, port):
                        small.append((volts, die[name] * 1e9))
                    latch = die.get(f"latch{index}_{cycle}")
                    if decision != before and latch is not None and latch * 1e9 < HIGH_NS:
                        latches.append(latch * 1e9)
                before = decision
            splits.append(abs(need(die, f"split{index}_{final}")) * 1e3)
        t100, tau = fit_resolution(large, small)
        params[f"resolve_t100_{port}_ns"] = t100
        params[f"resolve_tau_{port}_ns"] = tau
        params[f"t_out_{port}_ns"] = sum(latches) / len(latches)
        params[f"split_{port}_mv"] = sum(splits) / len(splits)

        # threshold against code on the step deck's column
        low_code, high_code = STEP_CODES
        amplifier = number * COLUMNS    # the step deck holds column 0 alone
        low = thresholds(step, [amplifier], range(STEP_CYCLES), vdd, window(step, port))[amplifier]
        high = thresholds(step, [amplifier], range(STEP_CYCLES, 2 * STEP_CYCLES), vdd, window(step, port))[amplifier]
        params[f"trim_step_{port}_mv"] = (high - low) / (high_code - low_code) * 1e3
        if params[f"trim_step_{port}_mv"] <= 0:
            raise ModelError(f"port {port}'s threshold does not rise with the trim code")

    for index in range(AMPLIFIERS):
        port, column = PORTS[index // COLUMNS], index % COLUMNS
        params[f"offset_{port}{column}_mv"] = offsets[index] * 1e3
    return params


def nodesets(text):
    """.nodeset lines from the die's operating point (wrdata with names, one time point). Only nodes
    inside blocks and the named nets are set, because KLU takes no nodeset on a source's own node."""
    lines = text.splitlines()
    if len(lines) < 2:
        raise ModelError("the die's operating point holds no values")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values) or len(names) % 2:
        raise ModelError("the die's operating point is garbled")
    pairs = [(names[i + 1], float(values[i + 1])) for i in range(0, len(names), 2)]
    kept = [(name, value) for name, value in pairs
            if "#" not in name and ("." in name or NODESET.match(name))]
    if not any(name.startswith("xcol") for name, _ in kept):
        raise ModelError("the die's operating point has no column nodes")
    return [".nodeset " + " ".join(f"v({name})={value:.9g}" for name, value in kept[i:i + 6])
            for i in range(0, len(kept), 6)]


def write_params(params, path, note):
    lines = [f"# {note}"]
    width = max(len(name) for name in params)
    for name, value in params.items():
        text = value if isinstance(value, str) else f"{value:.6g}"
        lines.append(f"{name:<{width}}  {text}")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------
MODEL_LINE = re.compile(r"^ACCESS (a|b) (\d+) ([-+0-9.eE]+)$")


def model_times(text):
    """{(port, cycle): access ns} from the model testbench's ACCESS lines."""
    times = {}
    for line in text.splitlines():
        match = MODEL_LINE.match(line.strip())
        if match:
            times[(match[1], int(match[2]))] = float(match[3])
    missing = [read for read in READS if read not in times]
    if missing:
        raise ModelError(f"the model gives no access time for {missing}")
    return times


def transistor_times(values):
    return {(port, cycle): need(values, f"tacc_{port}{cycle}") * 1e9 for port, cycle in READS}


def agreement(model, transistors):
    """(worst model access, worst transistor access, largest error in % of the transistors')."""
    errors = [abs(model[read] - transistors[read]) / transistors[read] * 100 for read in READS]
    return max(model.values()), max(transistors.values()), max(errors)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def spiceinit(folder):
    lines = [f"osdi '{PDK}/libs.tech/ngspice/osdi/{name}'" for name in OSDI] + ["set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(deck, folder, header, netlist):
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist),
                       ("@STDCELLS@", STDCELLS / "spice/sg13g2_stdcell.spice"), ("@ROOT@", ROOT)):
        text = text.replace(key, str(value))
    path = folder / f"{deck}.sp"
    path.write_text(text)
    return path


def ngspice(deck, folder, header, netlist, retry=False):
    path = prepare(deck, folder, header, netlist)
    if retry:
        path.write_text(path.read_text().replace(".include die_nodeset.spice", ".option noopiter"))
    log = folder / f"{deck}.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT[deck])
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck} ran out of its {TIMEOUT[deck]} s") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"ngspice stopped on {deck} with exit {result.returncode}; see {log}")
    return text


def operating_point(folder, header, netlist):
    (folder / "die_op.txt").unlink(missing_ok=True)
    text = ngspice("model_die_op", folder, header, netlist)
    if "could not be simulated" in text or not (folder / "die_op.txt").exists():
        raise ModelError("the die's operating point failed")


def icarus(params, folder):
    cells = STDCELLS / "verilog"
    sources = [ROOT / "benches/model_tb.sv", ROOT / "model/fiedux.sv", ROOT / "rtl/trim_logic.sv",
               cells / "sg13g2_udp.v", cells / "sg13g2_stdcell.v"]
    binary = folder / "model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True, timeout=TIMEOUT["icarus"])
    if compiled.returncode != 0:
        raise ModelError(f"iverilog stopped: {compiled.stderr.strip()[-400:]}")
    run = subprocess.run(["vvp", "-N", str(binary), f"+fiedux_params={params}"], cwd=folder,
                         capture_output=True, text=True, timeout=TIMEOUT["icarus"])
    (folder / "model_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"the model stopped: {(run.stdout + run.stderr).strip()[-400:]}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="run folder, $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.out or os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    try:
        try:
            operating_point(folder, header, netlist)
            (folder / "die_nodeset.spice").write_text("\n".join(nodesets((folder / "die_op.txt").read_text())) + "\n")
            die, _ = measures(ngspice("model_die", folder, header, netlist))
        except ModelError:
            # Gmin and source stepping both failed on the copy at one ss sample. The full deck then
            # looks for its own operating point, which failed as often at typical.
            (folder / "die_nodeset.spice").write_text("* no node sets: the copy's operating point failed\n")
            die, _ = measures(ngspice("model_die", folder, header, netlist, retry=True))
        step, _ = measures(ngspice("model_step", folder, header, netlist))
        params = characterise(die, step, vdd, corner)
        path = folder / "fiedux_params.txt"
        write_params(params, path, f"written by fiedux/model.py from the model bench at {corner}")
        tran, _ = measures(ngspice("model_tran", folder, header, netlist))
        model = model_times(icarus(path, folder))
        worst_model, worst_tran, error = agreement(model, transistor_times(tran))
    except (ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in ("t_clk_sae_a_ns", "t_clk_sae_b_ns", "t_sae_fall_a_ns", "t_sae_fall_b_ns", "t_out_a_ns", "t_out_b_ns", "resolve_t100_a_ns",
                 "resolve_t100_b_ns", "resolve_tau_a_ns", "resolve_tau_b_ns", "split_a_mv", "split_b_mv",
                 "trim_step_a_mv", "trim_step_b_mv"):
        print(f"{name} = {params[name]:.5g}")
    for (port, cycle), time in sorted(model.items()):
        print(f"read_{port}_model_ns = {time:.4f}")
    for (port, cycle), time in sorted(transistor_times(tran).items()):
        print(f"read_{port}_tran_ns = {time:.4f}")
    print(f"access_model_ns = {worst_model:.4f}")
    print(f"access_tran_ns = {worst_tran:.4f}")
    print(f"access_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
