#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_benches.py : types out the whole-macro benches
# ---------------------------------------------------------------------------
"""Writes the rw, march, power, leak, tm and access decks and the expected read data.

python3 benches/gen_benches.py
"""

import dataclasses
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))
import gen_fiedux  # noqa: E402

HERE = Path(__file__).resolve().parent
BITS = gen_fiedux.BITS
WORDS = gen_fiedux.WORDS
FIRST_EDGE_NS = 2.0        # first rising clock edge; the low phase before it precharges
EDGE_NS = 0.1              # every source edge, 0 to 100%
SCRAMBLE_NS = 0.15         # inputs change this long after each rising edge
SETUP_NS = 0.6             # and take the next cycle's value this long before its edge
LATE_SAMPLE = 0.875        # DOUT is read this far into every cycle, after the falling edge
DOUT_LOAD = "20f"
ACCESS_TAIL_NS = 3.6        # access ends this long after its last measured edge, past the 3.5 ns limit
BLOCKS = ["bitcell", "predec", "rowdec", "ctrl", "colrd", "wdrv", "outlat", "array"]


@dataclasses.dataclass
class Op:
    """One port's work in one cycle: 'R' read, 'W' write, '-' idle. check=False leaves a read uncompared."""

    kind: str = "-"
    row: int = 0
    data: int = 0
    check: bool = True


def read(row, data=None, check=True):
    return Op("R", row, 0 if data is None else data, check and data is not None)


def write(row, data):
    return Op("W", row, data)


IDLE = Op()


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
def at(cycle, offset_ns):
    return "{%d*tck_ns*1n+%.4gn}" % (cycle, FIRST_EDGE_NS + offset_ns)


def level(bit):
    return "{vdd}" if bit else "0"


def pin_levels(op, port, scrambled=False):
    """{pin: bit} of one port for one operation."""
    enable, write_enable, row, data = op.kind != "-", op.kind == "W", op.row, op.data
    if scrambled:
        enable, write_enable, row, data = not enable, not write_enable, WORDS - 1 - row, ~data
    bits = {f"en{port}": enable, f"we{port}": write_enable}
    bits |= {f"addr{port}{index}": row >> index & 1 for index in range(4)}
    bits |= {f"din{port}{index}": data >> index & 1 for index in range(BITS)}
    return bits


def later(time):
    return time[:-1] + f"+{EDGE_NS}n}}"


def pwl(points):
    """A PWL text from (time, bit) steps, each step taking EDGE_NS."""
    words = ["0", level(points[0][1])]
    for (time, bit), (_, before) in zip(points[1:], points):
        if bit != before:
            words += [time, level(before), later(time), level(bit)]
    return "pwl(" + " ".join(words) + ")"


def port_steps(port, ops, scramble):
    """{pin: [(time, bit)]} for one port's EN, WE, ADDR and DIN."""
    steps = {}
    for cycle, op in enumerate(ops):
        for pin, bit in pin_levels(op, port).items():
            steps.setdefault(pin, []).append((at(cycle, -SETUP_NS) if cycle else "0", bit))
        if scramble:
            for pin, bit in pin_levels(op, port, True).items():
                steps[pin].append((at(cycle, SCRAMBLE_NS), bit))
    return steps


def clock_source(name, cycles, running=True):
    if not running:
        return f"v{name} s_{name} 0 0"
    width = "{tck_ns*0.5n-%gn}" % EDGE_NS
    return (f"v{name} s_{name} 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - EDGE_NS / 2:.4g}n {EDGE_NS}n {EDGE_NS}n "
            f"{width} {{tck_ns*1n}})")


def sources(ops_a, ops_b, scramble, extra=(), clocks=("a", "b")):
    """Bench drivers: a PWL or pulse source and a kit buffer for every input pin."""
    out = ["* drivers, kit buffers on their own supply"]
    names = []
    for port in "ab":
        out.append(clock_source(f"clk{port}", len(ops_a), port in clocks))
        names.append(f"clk{port}")
    for port, ops in (("a", ops_a), ("b", ops_b)):
        for pin, points in port_steps(port, ops, scramble).items():
            out.append(f"v{pin} s_{pin} 0 {pwl(points)}")
            names.append(pin)
    for pin, text in extra:
        out.append(f"v{pin} s_{pin} 0 {text}")
        names.append(pin)
    out += [f"xb{pin} {pin} s_{pin} vdrv 0 sg13g2_buf_1" for pin in names]
    return out


def after_fall(cycle):
    """SCRAMBLE_NS after the falling clock edge before the rising edge of cycle."""
    return "{%d*tck_ns*1n-0.5*tck_ns*1n+%.4gn}" % (cycle, FIRST_EDGE_NS + SCRAMBLE_NS)


def trim_drivers(codes_a=(0,), codes_b=(0,), search=False):
    """Ten shared buffers, one for each code bit of each port, drive all 16 columns.

    codes_a and codes_b give the signed code of each cycle, applied while the clock is low: SETUP_NS
    before its edge, or with search, as the test-mode search applies its trial codes, just after the
    falling edge before it."""
    out = ["* trim code, one buffer a bit for all columns"]
    for port, codes in (("a", codes_a), ("b", codes_b)):
        for bit in range(gen_fiedux.TRIM_BITS):
            steps = [((after_fall(cycle) if search else at(cycle, -SETUP_NS)) if cycle else "0", (code & 31) >> bit & 1)
                     for cycle, code in enumerate(codes)]
            out.append(f"vtrim{port}{bit} s_trim{port}{bit} 0 {pwl(steps)}")
            out.append(f"xbtrim{port}{bit} trim{port}{bit} s_trim{port}{bit} vdrv 0 sg13g2_buf_1")
    return out


def constant(pin, bit):
    return [f"v{pin} s_{pin} 0 {level(bit)}", f"xb{pin} {pin} s_{pin} vdrv 0 sg13g2_buf_1"]


def word_drivers(name, words):
    """A bus of buffered PWL sources, one word a cycle."""
    out = []
    for bit in range(BITS):
        steps = [(at(cycle, -SETUP_NS) if cycle else "0", word >> bit & 1) for cycle, word in enumerate(words)]
        out += [f"v{name}{bit} s_{name}{bit} 0 {pwl(steps)}", f"xb{name}{bit} {name}{bit} s_{name}{bit} vdrv 0 sg13g2_buf_1"]
    return out


def macro_instance(top="fiedux", shared_trim=True, supplies=gen_fiedux.SUPPLIES):
    pins = []
    for pin in gen_fiedux.ports(supplies):
        if shared_trim and pin.startswith("tr") and "_" in pin and pin[2] in "ab":
            port, bit = pin[2], pin.split("_")[1]
            pins.append(f"trim{port}{bit}")
        else:
            pins.append(pin)
    lines = ["xm"]
    for start in range(0, len(pins), 12):
        lines.append("+ " + " ".join(pins[start:start + 12]))
    lines.append(f"+ {top}")
    return lines


# ---------------------------------------------------------------------------
# Expected read data
# ---------------------------------------------------------------------------
def samples(ops, port):
    """(measure name, cycle, bit, expected) for every cycle in which DOUT holds known data."""
    held, found = None, []
    for cycle, op in enumerate(ops):
        if op.kind == "R":
            held = op.data if op.check else None
        if held is not None:
            found += [(f"d{port}{bit}_{cycle}", cycle, bit, held >> bit & 1) for bit in range(BITS)]
    return found


def expect_text(ops_a, ops_b, generator_note):
    lines = [f"# {generator_note}", "# sample expected"]
    for port, ops in (("a", ops_a), ("b", ops_b)):
        lines += [f"{name} {value}" for name, _, _, value in samples(ops, port)]
    return "\n".join(lines) + "\n"


def measures(ops_a, ops_b):
    out = ["* DOUT late in every cycle"]
    for port, ops in (("a", ops_a), ("b", ops_b)):
        for name, cycle, bit, _ in samples(ops, port):
            out.append(f".meas tran {name} find v(dout{port}{bit}) at={at(cycle, 0)[:-1]}+{LATE_SAMPLE}*tck_ns*1n}}")
    return out


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def cell_states(pattern=lambda row, column: (row + column) & 1):
    """Every cell starts in a known state, so that no cell sits at its metastable point."""
    out = ["* cell start states"]
    for row in range(WORDS):
        for column in range(BITS):
            high = pattern(row, column)
            out.append(f".ic v(xm.xarray.xcell_row{row}_col{column}.q)={'{vdd}' if high else 0} "
                       f"v(xm.xarray.xcell_row{row}_col{column}.qb)={0 if high else '{vdd}'}")
    return out


def latch_states(columns=range(BITS)):
    """Start states of the latches that hold while the clocks are low: the register slaves and the
    output latches. The transient starts from these and the cell states (uic), because ngspice's
    operating point of the whole macro needed about two minutes of gmin stepping."""
    nodes = [f"xm.xctrl{port}.xreg_{name}.slave" for port in "ab" for name in ("a0", "a1", "a2", "a3", "en", "we")]
    nodes += [f"xm.xwdr{port}{column}.xreg.slave" for port in "ab" for column in columns]
    states = [f"v({node})=0" for node in nodes]
    states += [f"v(q{port}{column})=0 v(xm.xol{port}{column}.qb)={{vdd}}" for port in "ab" for column in columns]
    return ["* latch start states"] + [".ic " + " ".join(states[start:start + 8]) for start in range(0, len(states), 8)]


def deck(title, body, stop, tck_ns=4.0, saves=(), top_file="fiedux", step="100p", control=(),
         supplies=("vdd", "vddarray")):
    includes = [f".include ../spice/{name}.spice" for name in BLOCKS] + [f".include ../spice/{top_file}.spice"]
    head = [
        title,
        "* ---------------------------------------------------------------------------",
        f"* {title[2:].split(':')[0]}.sp : generated by benches/gen_benches.py",
        "* ---------------------------------------------------------------------------",
        "",
        f".param tck_ns={tck_ns}",
        *includes,
        "",
        "* supplies, each measured on its own",
        *(f"v{net} {net} 0 {{vdd}}" for net in supplies),
        "vvdrv vdrv 0 {vdd}",
        "vvss vss 0 0",
        "",
    ]
    probed = [probe for line in body if line.startswith(".meas") for probe in re.findall(r"[vi]\([^()]*\)", line)]
    tail = [
        "",
        ".save " + " ".join(dict.fromkeys([*saves, *probed])),
        *TOLERANCE,
        f".tran {step} {stop} uic",
        *control,
        ".end",
    ]
    return "\n".join(head + body + tail) + "\n"


# The whole-macro decks judge bits sampled late in the cycle and currents averaged over whole
# cycles. At reltol 1e-3 the power bench at tt took 236 s in place of 511 s and printed 1.781 mW in
# place of 1.775 mW. access times edges, and at ss on the drawn column 1e-3 printed 2.616 ns and a
# 130.4 mV split in 348 s, where the configuration's 1e-4 printed 2.609 ns and 129.3 mV in 499 s.
TOLERANCE = ["* tolerance of the generated decks, see gen_benches.py", ".option reltol=1e-3"]


def dout_loads():
    return ["* DOUT loads"] + [f"cl{port}{bit} dout{port}{bit} 0 {DOUT_LOAD}" for port in "ab" for bit in range(BITS)]


def stop_time(cycles):
    return "{%d*tck_ns*1n+%gn}" % (cycles, FIRST_EDGE_NS + 0.2)


def dout_saves():
    return [f"v(dout{port}{bit})" for port in "ab" for bit in range(BITS)]


def late(cycle):
    return at(cycle, 0)[:-1] + f"+{LATE_SAMPLE}*tck_ns*1n}}"


def function_deck(name, ops_a, ops_b, title, minutes_note=""):
    body = sources(ops_a, ops_b, True) + [""] + trim_drivers() + constant("tm", 0) + constant("tsel", 0)
    body += word_drivers("tword", [0])
    body += [""] + macro_instance() + [""] + dout_loads() + [""] + cell_states() + latch_states() + [""] + measures(ops_a, ops_b)
    (HERE / f"{name}.sp").write_text(deck(title, body, stop_time(len(ops_a)), saves=dout_saves()))
    (HERE / f"{name}.expect").write_text(expect_text(ops_a, ops_b, "generated by benches/gen_benches.py"))


# The trim logic's clock gates and the load on each gated clock: the main tree's root, and the four
# short branches to the pin registers, from the routed flow at its slow corner (pin and wire).
CLOCK_GATE_LOADS = {"clock_gate": "9.86f", "pin_clock_gate_0": "26.06f", "pin_clock_gate_1": "22.98f",
                    "pin_clock_gate_2": "25.58f", "pin_clock_gate_3": "17.26f"}

# Block groups of the power bench, each on a supply of its own in the bench's copy of the top level
POWER_GROUPS = {"amplifiers": "vdd_amplifiers", "bitlines": "vdd_bitlines", "ctrl": "vdd_ctrl",
                "write": "vdd_write", "output": "vdd_output", "decoders": "vdd_decoders"}
CLOCK_GATE_SUPPLY = "vdd_gates"


def clock_gate(supply="vdd"):
    """The trim logic's clock gates on CLKB, held off by TM and fed from the macro's VDD."""
    out = ["* trim logic clock gates"]
    for name, load in CLOCK_GATE_LOADS.items():
        out += [f"x{name} g_{name} clkb tm {supply} vss sg13g2_lgcp_1", f"c{name} g_{name} vss {load}"]
    return out


def power_deck():
    """Port A writes a checkerboard while port B reads two rows of opposite data in turn.

    Each block group draws from a supply of its own, in a copy of the top level that only this bench
    holds, and power_mw is their sum."""
    checker = [0xAAAA, 0x5555]
    ops_a = [write(row, checker[row & 1]) for row in range(6)]
    ops_b = [write(8, checker[0]), write(9, checker[1])] + [read(8 + (cycle & 1), checker[cycle & 1]) for cycle in range(4)]
    first, last = 2, 6
    top = gen_fiedux.lines(gen_fiedux.ports(POWER_GROUPS), "fiedux_split", supplies=POWER_GROUPS)
    body = ["* top level with a supply for each block group"] + top + [""]
    body += sources(ops_a, ops_b, False) + [""] + trim_drivers() + constant("tm", 0) + constant("tsel", 0)
    body += word_drivers("tword", [0])
    body += [""] + macro_instance("fiedux_split", supplies=POWER_GROUPS) + [""] + clock_gate(CLOCK_GATE_SUPPLY) + [""]
    body += dout_loads() + [""] + cell_states() + latch_states() + [""]
    window = f"from={at(first, 0)} to={at(last, 0)}"
    supplies = [*POWER_GROUPS.values(), CLOCK_GATE_SUPPLY]
    scale = f"*vdd/({last - first}*tck_ns*1n)*1e3"
    body.append("* energy over whole cycles in steady state, each group and the whole")
    for group, net in [*POWER_GROUPS.items(), ("gates", CLOCK_GATE_SUPPLY)]:
        body.append(f".meas tran charge_{group} integ i(v{net}) {window}")
        body.append(f".meas tran power_{group}_mw param='-charge_{group}{scale}'")
    total = "+".join(f"charge_{group}" for group in [*POWER_GROUPS, "gates"])
    body += [
        f".meas tran energy_cycle_pj param='-({total})*vdd/{last - first}*1e12'",
        f".meas tran power_mw param='-({total}){scale}'",
    ]
    text = deck("* power: port A writes a checkerboard, port B reads", body, stop_time(last),
                saves=[f"i(v{net})" for net in supplies], supplies=supplies)
    (HERE / "power.sp").write_text(text)


def leak_deck():
    """Both clocks low, both ports disabled, precharge on: the array current after settling."""
    idle = [IDLE]
    body = sources(idle, idle, False, clocks=()) + [""] + trim_drivers() + constant("tm", 0) + constant("tsel", 0)
    body += word_drivers("tword", [0])
    body += [""] + macro_instance() + [""] + dout_loads() + [""] + cell_states() + latch_states() + [""]
    body += [
        "* idle current, settled: the last window is the figure, the earlier one shows the drift",
        ".meas tran current_early avg i(vvddarray) from=40n to=50n",
        ".meas tran current_vddarray avg i(vvddarray) from=190n to=200n",
        ".meas tran current_vdd avg i(vvdd) from=190n to=200n",
        f".meas tran leak_early_na param='-current_early/{WORDS * BITS}*1e9'",
        f".meas tran leak_per_bit_na param='-current_vddarray/{WORDS * BITS}*1e9'",
        ".meas tran leak_periphery_na param='-current_vdd*1e9'",
    ]
    (HERE / "leak.sp").write_text(deck("* leak: array leakage with the periphery idle", body, "200n",
                                       saves=["i(vvdd)", "i(vvddarray)"], step="1n"))


# Test mode lets the bitlines float from the rising edge, as in a read, and every amplifier's kickback
# drags both bitlines of its pair. They stood up to 116 mV apart (tm at ff, schematic; 98 mV at tt and
# 87 mV at ss). With the wordlines let on in test mode by a planted fault, the asked writes split every
# pair by 1.17 V (tm at tt), so the bound sits well between the two.
PAIR_BOUND_MV = 250
RECHARGE_MV = 20           # every bitline this close to VDDARRAY at each rising edge


# The test-mode CLKB is slower than a read's, because near its threshold an amplifier at ss needs
# about 3.4 ns after the rising edge to decide. Its low phase is 4.0 ns, because in test mode each
# firing follows the last: with 2.0 ns the bitlines and the first stage kept about 1.2 mV of the last
# decision at the next sense enable at ss (tm_residue), and with 3.0 ns or more 0.02 mV or less.
TEST_PERIOD_NS = 8.0
TEST_HIGH_NS = 4.0
SEARCH_CYCLES = 11         # from the start write to the final codes
READ_ACCESS_NS = 3.5       # DOUTB strobe after the rising edge, the read access limit
START_ROW = 15
UNMAPPED_ROW = 12
LOGIC_DELAY_NS = 0.3       # about the kit's typical clock to Q of sg13g2_dfrbp_1
BRIDGE_DELAY = "10p"
LOGIC_SOURCES = ["$ROOT/benches/tm_logic.sv", "$ROOT/rtl/trim_logic.sv",
                 "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v",
                 "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"]

# Codes that the trim bench found on its nominal column (no mismatch, extracted colrd), as (port A,
# port B) at each corner. Amplifiers 15 and 31 of the macro must land within one code of them.
NOMINAL_CODES = {"tt": (0, 1), "ss": (0, 1), "ff": (0, 1), "fs": (0, 1), "sf": (0, 1)}
CODE_TOLERANCE = 1


def trim_pin(index):
    """The macro pin of bit index of the 160-bit code: amplifier k = column + 16 x port holds 5k to 5k+4."""
    amplifier, bit = divmod(index, gen_fiedux.TRIM_BITS)
    return f"tr{'ab'[amplifier // BITS]}{amplifier % BITS}_{bit}"


def logic_nets():
    """Macro nets into the logic and macro pins out of it, in tm_logic's port order, each port from its
    most significant bit."""
    inputs = ["clkb", "tm", "rstn", "enb", "web"] + [f"addrb{bit}" for bit in reversed(range(4))]
    inputs += [f"dinb{bit}" for bit in reversed(range(BITS))]
    inputs += [f"q{port}{column}" for port in "ba" for column in reversed(range(BITS))]
    outputs = [trim_pin(index) for part in range(5) for index in reversed(range(32 * part, 32 * part + 32))]
    outputs += ["tsel"] + [f"tword{bit}" for bit in reversed(range(BITS))]
    return inputs, outputs


def node_list(nodes):
    return ["+ " + " ".join(nodes[start:start + 12]) for start in range(0, len(nodes), 12)]


def trim_logic():
    """The trim logic in Icarus through d_cosim, each output through a kit buffer onto its macro pin."""
    inputs, outputs = logic_nets()
    logic_in, logic_out = [f"l_{net}" for net in inputs], [f"l_{net}" for net in outputs]
    out = ["* trim logic, co-simulated", "aadc ["] + node_list(inputs) + ["+ ] ["] + node_list(logic_in) + ["+ ] logic_input"]
    out += ["alogic ["] + node_list(logic_in) + ["+ ] ["] + node_list(logic_out) + ["+ ] logic_model"]
    out += ["adac ["] + node_list(logic_out) + ["+ ] ["] + node_list([f"s_{pin}" for pin in outputs]) + ["+ ] logic_output"]
    out += [
        f".model logic_input adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay={BRIDGE_DELAY} "
        f"fall_delay={BRIDGE_DELAY}",
        f".model logic_model d_cosim simulation=\"ivlng\" sim_args=[\"tm_logic.vvp\"] delay={LOGIC_DELAY_NS}n",
        f".model logic_output dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise={EDGE_NS}n "
        f"t_fall={EDGE_NS}n",
        "",
        "* output stage of the logic",
    ]
    out += [f"xb{pin} {pin} s_{pin} vdrv 0 sg13g2_buf_1" for pin in outputs]
    return out


def test_mode_sources(ops_a, ops_b):
    """Bench drivers in test mode: CLKA low, TM high, CLKB high for TEST_HIGH_NS of every period."""
    high = TEST_HIGH_NS - EDGE_NS
    out = ["* drivers, kit buffers on their own supply", "vclka s_clka 0 0",
           f"vclkb s_clkb 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - EDGE_NS / 2:.4g}n {EDGE_NS}n {EDGE_NS}n {high:.4g}n "
           "{tck_ns*1n})"]
    names = ["clka", "clkb"]
    for port, ops in (("a", ops_a), ("b", ops_b)):
        for pin, points in port_steps(port, ops, False).items():
            out.append(f"v{pin} s_{pin} 0 {pwl(points)}")
            names.append(pin)
    # RSTN starts high and pulses low, because Icarus sets the logic's inputs before its registers
    # wait on them and would miss a reset held from the start.
    out += [f"vtm s_tm 0 {level(1)}", "vrstn s_rstn 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 0.9n 0 1n {vdd})"]
    names += ["tm", "rstn"]
    out += [f"xb{pin} {pin} s_{pin} vdrv 0 sg13g2_buf_1" for pin in names]
    return out


def stored(row):
    return sum(((row + column) & 1) << column for column in range(BITS))


def level_flag(name, first, second):
    """1 where two levels lie more than the readout's 20% of vdd apart."""
    return (name, f"param='abs({first}-{second}) > 0.2*vdd ? 1 : 0'", 0)


def gating_checks(span, cycles, checks, levels):
    """Test-mode gating: no wordline rises over span, and every column's bitlines stay together and
    recover at each rising edge of cycles. A flag is 1 where a pair split past PAIR_BOUND_MV, or
    where a bitline sat more than RECHARGE_MV under VDDARRAY at a rising edge."""
    for port in "ab":
        for row in range(WORDS):
            checks.append((f"wlmax{port}{row}", f"max v(xm.wl{port}{row}) {span}", 0))
    for column in range(BITS):
        for port, true_line, bar_line in (("a", f"bla{column}", f"blba{column}"), ("b", f"blb{column}", f"blbb{column}")):
            levels.append(f".meas tran split{port}{column} max par('abs(v(xm.{true_line})-v(xm.{bar_line}))') {span}")
            checks.append((f"apart{port}{column}", f"param='split{port}{column} > {PAIR_BOUND_MV}m ? 1 : 0'", 0))
        bitlines = [f"bla{column}", f"blba{column}", f"blb{column}", f"blbb{column}"]
        for cycle in cycles:
            levels += [f".meas tran {line}_{cycle} find v(xm.{line}) at={at(cycle, -EDGE_NS / 2)}" for line in bitlines]
            lowest = f"min(min({bitlines[0]}_{cycle},{bitlines[1]}_{cycle}),min({bitlines[2]}_{cycle},{bitlines[3]}_{cycle}))"
            checks.append((f"droop{column}_{cycle}", f"param='vdd-{lowest} > {RECHARGE_MV}m ? 1 : 0'", 0))


def tm_deck():
    """Test mode: CLKA stays low, port A's amplifiers fire on CLKB, wordlines and writes stay off."""
    cycles = 6
    kept = 0x5555          # row 5 of the checkerboard, which the asked write would invert
    disabled = [IDLE] * 2 + [read(5)] + [write(5, FULL ^ kept)] * (cycles - 3)
    codes = [15, 15, 15, -16, -16, -16]
    selected = [0, 0, 0, 0, 1, 1]
    word = 0x5A3C
    # The codes change as the search changes them, just after a falling edge of CLKB. At ss on the
    # drawn column a code applied 0.6 ns before the rising edge left port A's 16 decisions of that
    # cycle on the old code; applied after the falling edge, all were right.
    body = sources(disabled, disabled, False, clocks=("b",)) + [""] + trim_drivers(codes, codes, search=True)
    body += constant("tm", 1)
    body += [f"vtsel s_tsel 0 {pwl([(at(cycle, -SETUP_NS) if cycle else '0', bit) for cycle, bit in enumerate(selected)])}",
             "xbtsel tsel s_tsel vdrv 0 sg13g2_buf_1"]
    body += word_drivers("tword", [word])
    body += [""] + macro_instance() + [""] + dout_loads() + [""] + cell_states() + latch_states() + [""]
    checks, levels = [], []

    # decisions and the DOUTB selector
    for cycle in range(1, cycles):
        decision = 1 if codes[cycle] < 0 else 0
        for bit in range(BITS):
            checks.append((f"qa{bit}_{cycle}", f"find v(qa{bit}) at={late(cycle)}", decision))
            checks.append((f"qb{bit}_{cycle}", f"find v(qb{bit}) at={late(cycle)}", decision))
            checks.append((f"da{bit}_{cycle}", f"find v(douta{bit}) at={late(cycle)}", decision))
            shown = word >> bit & 1 if selected[cycle] else decision
            checks.append((f"db{bit}_{cycle}", f"find v(doutb{bit}) at={late(cycle)}", shown))

    # Both ports sense and release precharge on every CLKB cycle. Reset and precharge are checked where
    # the next trim code is applied, because the code may change only while the amplifiers are in reset.
    for cycle in range(1, cycles):
        high_phase = f"from={at(cycle, 0)} to={at(cycle, 0)[:-1]}+tck_ns*0.5n}}"
        for port in "ab":
            checks.append((f"sae{port}_{cycle}", f"max v(xm.sae{port}) {high_phase}", 1))
            checks.append((f"pre{port}_{cycle}", f"find v(xm.pre{port}_n) at={at(cycle, 1.0)}", 1))
            checks.append((f"saeoff{port}_{cycle}", f"find v(xm.sae{port}) at={at(cycle + 1, -SETUP_NS)}", 0))
            checks.append((f"preon{port}_{cycle}", f"find v(xm.pre{port}_n) at={at(cycle + 1, -SETUP_NS)}", 0))

    # wordlines and bitlines
    span = f"from={at(0, 0)} to={at(cycles, 0)}"
    gating_checks(span, range(1, cycles + 1), checks, levels)

    # cells keep their data
    for column in range(BITS):
        checks.append((f"cell5_{column}", f"find v(xm.xarray.xcell_row5_col{column}.q) at={at(cycles, 0)}",
                       kept >> column & 1))

    body += ["* bitline levels"] + levels
    body += ["", "* decisions, selector, gating"] + [f".meas tran {name} {text}" for name, text, _ in checks]
    (HERE / "tm.sp").write_text(deck("* tm: test mode gating and output selector, whole macro", body, stop_time(cycles),
                                     saves=dout_saves()))
    lines = ["# generated by benches/gen_benches.py", "# sample expected"] + [f"{name} {bit}" for name, _, bit in checks]
    (HERE / "tm.expect").write_text("\n".join(lines) + "\n")


def tm_search_deck():
    """Test mode: CLKA stays low, every amplifier fires on CLKB, the co-simulated logic searches every
    code from a start write on port B and shows two code words on DOUTB, wordlines and writes stay off."""
    cycles = SEARCH_CYCLES + 2
    amplifiers = {SEARCH_CYCLES: BITS - 1, SEARCH_CYCLES + 1: 2 * BITS - 1}
    reads = [read(5 * amplifier // BITS) for amplifier in amplifiers.values()]
    ops_a = [IDLE] * 2 + [read(5)] + [write(5, FULL ^ stored(5))] * (cycles - 3)
    # Port B asks for writes outside the register's ten words while the search runs, which the logic
    # ignores and the macro must not perform.
    quiet = SEARCH_CYCLES // 2
    ops_b = [write(START_ROW, FULL ^ stored(START_ROW))] + [IDLE] * (quiet - 1)
    ops_b += [write(UNMAPPED_ROW, FULL ^ stored(UNMAPPED_ROW))] * (SEARCH_CYCLES - quiet) + reads
    stop = at(cycles - 1, READ_ACCESS_NS + 0.1)
    body = test_mode_sources(ops_a, ops_b) + [""] + trim_logic()
    body += [""] + macro_instance(shared_trim=False) + [""] + dout_loads() + [""] + cell_states() + latch_states() + [""]
    checks, levels = [], []

    def strobe(cycle):
        return at(cycle, READ_ACCESS_NS)

    # decisions and DOUT while the search runs
    for cycle in range(1, SEARCH_CYCLES + 1):
        for port in "ab":
            for bit in range(BITS):
                decision, dout = f"q{port}{bit}_{cycle}", f"d{port}{bit}_{cycle}"
                levels.append(f".meas tran {decision} find v(q{port}{bit}) at={late(cycle)}")
                checks.append((f"mid{port}{bit}_{cycle}", f"param='abs({decision}-0.5*vdd) < 0.3*vdd ? 1 : 0'", 0))
                if port == "a" or cycle < SEARCH_CYCLES:
                    levels.append(f".meas tran {dout} find v(dout{port}{bit}) at={late(cycle)}")
                    checks.append(level_flag(f"follow{port}{bit}_{cycle}", dout, decision))
        if cycle < SEARCH_CYCLES:
            checks.append((f"sel_{cycle}", f"find v(s_tsel) at={late(cycle)}", 0))

    # Both ports sense and release precharge on every CLKB cycle, and are back in reset and precharge
    # before the next rising edge.
    for cycle in range(1, cycles):
        for port in "ab":
            checks.append((f"sae{port}_{cycle}", f"max v(xm.sae{port}) from={at(cycle, 0)} to={strobe(cycle)}", 1))
            checks.append((f"pre{port}_{cycle}", f"find v(xm.pre{port}_n) at={at(cycle, 1.0)}", 1))
            if cycle < cycles - 1:
                checks.append((f"saeoff{port}_{cycle}", f"find v(xm.sae{port}) at={at(cycle + 1, -SETUP_NS)}", 0))
                checks.append((f"preon{port}_{cycle}", f"find v(xm.pre{port}_n) at={at(cycle + 1, -SETUP_NS)}", 0))

    # reads of the code words: DOUTB against the logic's word and code outputs at the strobe
    for cycle, amplifier in amplifiers.items():
        port, column, first = "ab"[amplifier // BITS], amplifier % BITS, 5 * amplifier % BITS
        checks.append((f"sel_{cycle}", f"find v(s_tsel) at={strobe(cycle)}", 1))
        for bit in range(BITS):
            levels.append(f".meas tran rb{bit}_{cycle} find v(doutb{bit}) at={strobe(cycle)}")
            levels.append(f".meas tran lw{bit}_{cycle} find v(s_tword{bit}) at={strobe(cycle)}")
            checks.append(level_flag(f"word{bit}_{cycle}", f"rb{bit}_{cycle}", f"lw{bit}_{cycle}"))
        for bit in range(gen_fiedux.TRIM_BITS):
            levels.append(f".meas tran lc{bit}_{amplifier} find v(s_tr{port}{column}_{bit}) at={strobe(cycle)}")
            checks.append(level_flag(f"held{bit}_{amplifier}", f"rb{first + bit}_{cycle}", f"lc{bit}_{amplifier}"))
        weights = [1 << bit for bit in range(gen_fiedux.TRIM_BITS - 1)] + [-(1 << (gen_fiedux.TRIM_BITS - 1))]
        value = "+".join(f"{weight}*(rb{first + bit}_{cycle} > 0.5*vdd ? 1 : 0)" for bit, weight in enumerate(weights))
        levels.append(f".meas tran code{amplifier} param='{value}'")

    # wordlines and bitlines
    span = f"from={at(0, 0)} to={stop}"
    gating_checks(span, range(1, cycles), checks, levels)

    # cells keep their data through the asked writes
    for row in (5, UNMAPPED_ROW, START_ROW):
        for column in range(BITS):
            checks.append((f"cell{row}_{column}", f"find v(xm.xarray.xcell_row{row}_col{column}.q) at={strobe(cycles - 1)}",
                           stored(row) >> column & 1))

    body += ["* levels"] + levels
    body += ["", "* decisions, selector, codes, gating"] + [f".meas tran {name} {text}" for name, text, _ in checks]
    # The logic is compiled into the run folder, where d_cosim loads it when the transient starts. In batch
    # mode ngspice runs the .tran after this block, so the block must not run it too: a second transient
    # finds the Icarus simulation spent and goes on without the logic. The command is quoted, so that
    # ngspice leaves the redirection to the shell.
    compile_logic = f"iverilog -g2012 -s tm_logic -o tm_logic.vvp {' '.join(LOGIC_SOURCES)} > iverilog.log 2>&1"
    # ngspice lowers trtol from 7 to 1 for a deck with XSPICE devices. xtrtol keeps the step control of
    # the other whole-macro decks.
    control = [".control", f"shell '{compile_logic}'", "set xtrtol=7", ".endc"]
    (HERE / "tm_search.sp").write_text(deck("* tm_search: test mode search by the co-simulated trim logic, whole macro", body, stop,
                                     tck_ns=TEST_PERIOD_NS, saves=dout_saves(), control=control))
    lines = ["# generated by benches/gen_benches.py", "# sample expected"] + [f"{name} {bit}" for name, _, bit in checks]
    lines += ["# code low high corner"]
    for corner, codes in NOMINAL_CODES.items():
        for amplifier, code in zip(amplifiers.values(), codes):
            lines.append(f"code{amplifier} {code - CODE_TOLERANCE} {code + CODE_TOLERANCE} {corner}")
    (HERE / "tm_search.expect").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Column test-mode search at the test clock
# ---------------------------------------------------------------------------
COLUMN_SEARCH_EDGES = 15    # CLKB edges of the search part: reset, TM, start, 11 search cycles, TM low
REST_LOW_NS = 8.0           # precharge and reset before each read from rest
THRESHOLD_READS = 8         # one read with no input, then 7 magnitude bits
PLATE_LSB_FF = 0.01         # about 0.45 mV of split a unit on a 48 fF bitline
INJECT_NS = 0.1             # inject pulse after each read's rising edge; the plates step about 0.5 ns later
QUIET_SAMPLE_NS = 3.9       # decision sampled just before the falling edge
# Fifteen other columns on ctrl's sense enable and precharge, as capacitors of the charge that one
# extracted column takes over a full swing: 57.5 and 58.8 fF on sense enable and 5.6 and 5.8 fF on
# precharge, at ss and tt.
OTHER_COLUMNS = 15
SAE_LOAD_FF = 58.0
PRE_LOAD_FF = 5.7
COLUMN_SOURCES = ["$ROOT/benches/tm_column.sv", "$ROOT/rtl/trim_logic.sv",
                  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v",
                  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"]


def column_edges():
    """Rising CLKB edges in ns: the search part at the test clock, then the reads from rest."""
    search = [FIRST_EDGE_NS + TEST_PERIOD_NS * index for index in range(COLUMN_SEARCH_EDGES)]
    first_read = search[-1] + TEST_HIGH_NS + REST_LOW_NS
    reads = [first_read + (TEST_HIGH_NS + REST_LOW_NS) * index for index in range(THRESHOLD_READS)]
    return search, reads


def clock_pwl(rises):
    words = ["0", "0"]
    for rise in rises:
        fall = rise + TEST_HIGH_NS
        words += [f"{rise - EDGE_NS / 2:.4f}n", "0", f"{rise + EDGE_NS / 2:.4f}n", "{vdd}",
                  f"{fall - EDGE_NS / 2:.4f}n", "{vdd}", f"{fall + EDGE_NS / 2:.4f}n", "0"]
    return "pwl(" + " ".join(words) + ")"


def column_header(name, title):
    """Title, includes and supplies of a one-column test-mode deck."""
    return [
        f"* {name}: {title}",
        "* ---------------------------------------------------------------------------",
        f"* {name}.sp : generated by benches/gen_benches.py",
        "* ---------------------------------------------------------------------------",
        "",
        ".include ../spice/ctrl.spice",
        ".include ../spice/colrd.spice",
        ".include ../spice/outlat.spice",
        ".include $ROOT/benches/column_load.spice",
        "",
        "* supplies",
        "vvdd vdd 0 {vdd}",
        "vvddarray vddarray 0 {vdd}",
        "vvdrv vdrv 0 {vdd}",
        "vvss vss 0 0",
        "",
    ]


def column_periphery():
    """Both ports' ctrl with the other fifteen columns' load, and column 15 with its cells, wire, write
    drivers and output latches."""
    lines = [
        "",
        "* ctrl of both ports, each loaded with the other fifteen columns",
        "xctrla clka clkb tm ena wea vss vss vss vss raa0 raa1 raa2 raa3 clkda wlea wena saea prea_n vdd vss ctrl",
        "xctrlb clkb clkb tm enb web addrb0 addrb1 addrb2 addrb3 rab0 rab1 rab2 rab3 clkdb wleb wenb saeb preb_n vdd vss ctrl",
    ]
    for net, load in (("saea", SAE_LOAD_FF), ("saeb", SAE_LOAD_FF), ("prea_n", PRE_LOAD_FF), ("preb_n", PRE_LOAD_FF)):
        lines.append(f"xother_{net} {net} vss cparasitic c={OTHER_COLUMNS * load:g}f")
    return lines + [
        "",
        "* column 15: cells, wire and write drivers, periphery, output latches into 20 fF",
        "xload bla blba blb blbb vss vss vss vss vddarray vss column_load",
        "xcol bla blba blb blbb prea_n preb_n saea saeb tm tra0 tra1 tra2 tra3 tra4",
        "+ trb0 trb1 trb2 trb3 trb4 outpa outna outpb outnb vdd vddarray vss colrd",
        "xola outpa outna vss vss qa15 douta vdd vss outlat",
        "xolb outpb outnb vss vss qb15 doutb vdd vss outlat",
        f"cla douta 0 {DOUT_LOAD}",
        f"clb doutb 0 {DOUT_LOAD}",
    ]


def tm_column_deck():
    """Test mode on one column: the co-simulated logic searches both amplifiers with every trial right
    after the last at the test clock, then TM falls and the tester bisects each held code's threshold
    by reads from rest with a charge put between the floating bitlines."""
    search, reads = column_edges()
    stop = reads[-1] + TEST_HIGH_NS + 0.2
    tester_pins = ["tm", "ena", "wea", "enb", "web"] + [f"addrb{bit}" for bit in reversed(range(4))]
    into_logic = ["clkb", "tm", "rstn", "enb", "web"] + [f"addrb{bit}" for bit in reversed(range(4))]
    codes = [f"tr{port}{bit}" for port in "ba" for bit in reversed(range(gen_fiedux.TRIM_BITS))]
    plates = [f"p{port}{line}{bit}" for port in "ba" for line in ("bar", "true") for bit in reversed(range(7))]
    outputs = tester_pins + codes + plates
    inject = []
    for rise in reads[1:]:
        inject += [f"{rise + INJECT_NS - EDGE_NS / 2:.4f}n", "0", f"{rise + INJECT_NS + EDGE_NS / 2:.4f}n", "{vdd}",
                   f"{rise + TEST_HIGH_NS + 0.5 - EDGE_NS / 2:.4f}n", "{vdd}",
                   f"{rise + TEST_HIGH_NS + 0.5 + EDGE_NS / 2:.4f}n", "0"]
    lines = column_header("tm_column", "test-mode search on one column at the test clock, thresholds read from rest") + [
        "* clocks, the test clock and then one read cycle from rest at a time",
        f"vclka s_clka 0 {clock_pwl(search + reads)}",
        f"vclkb s_clkb 0 {clock_pwl(search + reads)}",
        "xbclka clka s_clka vdrv 0 sg13g2_buf_8",
        "xbclkb clkb s_clkb vdrv 0 sg13g2_buf_8",
        "",
        "* RSTN pulses low before the first edge, because Icarus would miss a reset held from the start",
        "vrstn s_rstn 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 0.9n 0 1n {vdd})",
        "xbrstn rstn s_rstn vdrv 0 sg13g2_buf_2",
        "",
        "* inject pulses of the reads with a charge",
        "vinject s_inject 0 pwl(0 0 " + " ".join(inject) + ")",
    ]
    lines += column_periphery() + [
        "",
        "* bitline charge: binary-weighted plates on both lines of each port",
    ]
    for port, true_line, bar_line in (("a", "bla", "blba"), ("b", "blb", "blbb")):
        for line, net in (("true", true_line), ("bar", bar_line)):
            for bit in range(7):
                plate = f"p{port}{line}{bit}"
                lines.append(f"xr{plate} s_{plate} {plate} vss rppd w=0.5u l=1u")
                lines.append(f"xc{plate} {net} {plate} cparasitic c={PLATE_LSB_FF * (1 << bit):g}f")
    lines += ["", "* trim logic and tester, co-simulated", "aadc ["]
    lines += node_list(into_logic + ["s_inject", "qb15", "qa15"])
    lines += ["+ ] ["] + node_list([f"l_{net}" for net in into_logic + ["inject", "qb15", "qa15"]]) + ["+ ] logic_input"]
    lines += ["alogic ["] + node_list([f"l_{net}" for net in into_logic + ["inject", "qb15", "qa15"]])
    lines += ["+ ] ["] + node_list([f"o_{net}" for net in outputs]) + ["+ ] logic_model"]
    lines += ["adac ["] + node_list([f"o_{net}" for net in outputs]) + ["+ ] ["]
    lines += node_list([f"s_{net}" for net in outputs]) + ["+ ] logic_output"]
    lines += [
        f".model logic_input adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay={BRIDGE_DELAY} "
        f"fall_delay={BRIDGE_DELAY}",
        f".model logic_model d_cosim simulation=\"ivlng\" sim_args=[\"tm_column.vvp\"] delay={LOGIC_DELAY_NS}n",
        f".model logic_output dac_bridge out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise={EDGE_NS}n "
        f"t_fall={EDGE_NS}n",
        "",
        "* the tester's pins and the codes through kit buffers",
    ]
    lines += [f"xb{net} {net} s_{net} vdrv 0 sg13g2_buf_2" for net in tester_pins]
    lines += [f"xb{net} {net} s_{net} vdrv 0 sg13g2_buf_1" for net in codes]
    compile_logic = f"iverilog -g2012 -s tm_column -o tm_column.vvp {' '.join(COLUMN_SOURCES)} > iverilog.log 2>&1"
    saves = ["v(saea)", "v(saeb)", "v(bla)", "v(blba)", "v(blb)", "v(blbb)", "v(qa15)", "v(qb15)"]
    saves += [f"v({net})" for net in codes]
    lines += [
        "",
        "* operating point by gmin stepping, as in the trim benches",
        ".option noopiter",
        "",
        ".control",
        f"shell '{compile_logic}'",
        "set xtrtol=7",
        "save " + " ".join(saves),
        f"tran 20p {stop:.4f}n",
        "let supply = @vvdd[dc]",
        "let edge = 0.1*supply",
        "let splita = v(bla)-v(blba)",
        "let splitb = v(blb)-v(blbb)",
    ]
    for index, rise in enumerate(reads):
        start, sample = f"{rise - 0.5:.4f}n", f"{rise + QUIET_SAMPLE_NS:.4f}n"
        lines += [
            f"meas tran split_a_{index} find splita when v(saea)=$&edge rise=1 td={start}",
            f"meas tran split_b_{index} find splitb when v(saeb)=$&edge rise=1 td={start}",
            f"meas tran q_a_{index} find v(qa15) at={sample}",
            f"meas tran q_b_{index} find v(qb15) at={sample}",
        ]
    for net in codes:
        lines.append(f"meas tran level_{net} find v({net}) at={reads[0] - 0.5:.4f}n")
    lines += [".endc", "", ".end"]
    (HERE / "tm_column.sp").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# What a trial carries over to the next at the test clock
# ---------------------------------------------------------------------------
# Trial codes in the order the deck applies them, two CLKB cycles each as in the search: from 0 up
# by 8 and down to +1, across the threshold by one code each way, and back by 8 the other way, so
# that decisions of both signs and code changes of one and of seven or eight codes precede a firing.
RESIDUE_CODES = [0, 8, 1, 0, -1, -8, 0]


def residue_edges():
    """Rising CLKB edges in ns, one firing from rest and then two for each trial of RESIDUE_CODES, and the
    code of each edge's firing."""
    codes = [RESIDUE_CODES[0]] + [code for code in RESIDUE_CODES for _ in range(2)]
    return [FIRST_EDGE_NS + TEST_PERIOD_NS * index for index in range(len(codes))], codes


def code_pwl(rises, codes, bit):
    """One trim pin's source: each code applied the logic's delay after the falling edge before its
    first firing, as the trim logic applies a trial's code."""
    def pin(code):
        return (code & (1 << gen_fiedux.TRIM_BITS) - 1) >> bit & 1
    words = ["0", level(pin(codes[0]))]
    for index in range(1, len(codes)):
        if pin(codes[index]) == pin(codes[index - 1]):
            continue
        change = rises[index - 1] + TEST_HIGH_NS + LOGIC_DELAY_NS
        words += [f"{change:.4f}n", level(pin(codes[index - 1])), f"{change + EDGE_NS:.4f}n", level(pin(codes[index]))]
    return "pwl(" + " ".join(words) + ")"


def tm_residue_deck():
    """Test mode on one column on nominal devices: both amplifiers fire on every CLKB edge at the test
    clock while the codes step as a search steps them, and the deck prints, at each sense enable, the
    bitline split at the amplifier pins and fn - fp, with no charge put on the bitlines. The first
    firing is from rest, from the operating point."""
    rises, codes = residue_edges()
    stop = rises[-1] + TEST_HIGH_NS + 0.2
    title = (f"what each test-mode firing carries over to the next, one column, test clock {TEST_PERIOD_NS:g} ns,"
             f" {TEST_HIGH_NS:g} ns high")
    lines = column_header("tm_residue", title) + [
        "* the test clock on CLKB from the first edge; CLKA stays low, TM is high throughout",
        "vclka s_clka 0 0",
        f"vclkb s_clkb 0 {clock_pwl(rises)}",
        "xbclka clka s_clka vdrv 0 sg13g2_buf_8",
        "xbclkb clkb s_clkb vdrv 0 sg13g2_buf_8",
        "vtm s_tm 0 {vdd}",
        "xbtm tm s_tm vdrv 0 sg13g2_buf_2",
        "",
        "* ENA, WEA, ENB, WEB and ADDRB low, through the tester's buffers",
    ]
    for net in ["ena", "wea", "enb", "web"] + [f"addrb{bit}" for bit in range(4)]:
        lines += [f"v{net} s_{net} 0 0", f"xb{net} {net} s_{net} vdrv 0 sg13g2_buf_2"]
    lines += column_periphery() + [
        "",
        "* trial codes " + " ".join(f"{code:+d}" for code in RESIDUE_CODES) + " on both ports, through the logic's output buffers",
    ]
    for port in "ab":
        for bit in range(gen_fiedux.TRIM_BITS):
            net = f"tr{port}{bit}"
            lines += [f"v{net} s_{net} 0 {code_pwl(rises, codes, bit)}", f"xb{net} {net} s_{net} vdrv 0 sg13g2_buf_1"]
    # fn and fp are the drawn column's nets; the merged extraction names them xsaa_fn and so on
    first_stage = {port: (f"xcol.xsa{port}_fn", f"xcol.xsa{port}_fp") for port in "ab"}
    saved = ["v(saea)", "v(saeb)", "v(bla)", "v(blba)", "v(blb)", "v(blbb)", "v(qa15)", "v(qb15)"]
    saved += [f"v({node})" for pair in first_stage.values() for node in pair]
    lines += [
        "",
        "* operating point by gmin stepping, as in the trim benches",
        ".option noopiter",
        "",
        ".control",
        "save " + " ".join(saved),
        f"tran 20p {stop:.4f}n",
        "let supply = @vvdd[dc]",
        "let edge = 0.1*supply",
        "let splita = v(bla)-v(blba)",
        "let splitb = v(blb)-v(blbb)",
        f"let firsta = v({first_stage['a'][0]})-v({first_stage['a'][1]})",
        f"let firstb = v({first_stage['b'][0]})-v({first_stage['b'][1]})",
    ]
    for index, rise in enumerate(rises):
        start, sample = f"{rise - 0.5:.4f}n", f"{rise + QUIET_SAMPLE_NS:.4f}n"
        lines += [f"* firing {index} at code {codes[index]:+d}"]
        for port in "ab":
            lines += [
                f"meas tran split_{port}_{index} find split{port} when v(sae{port})=$&edge rise=1 td={start}",
                f"meas tran first_{port}_{index} find first{port} when v(sae{port})=$&edge rise=1 td={start}",
                f"meas tran q_{port}_{index} find v(q{port}15) at={sample}",
            ]
    lines += [".endc", "", ".end"]
    (HERE / "tm_residue.sp").write_text("\n".join(lines) + "\n")


def checker(bit):
    """The checkerboard word whose bit in the critical column is bit, so column 14 holds the other."""
    return 0xAAAA if bit else 0x5555


def access_pattern():
    """Port A and port B each read the critical cell in both polarities while the other port writes the
    opposite data into row 14 of the same column, and both ports read it together once. Every measured
    read follows a read of the other polarity on its port, so DOUT changes, and every one with a write
    on the other port also follows a write of its own port that pulled its high bitline to ground.
    Port B turns the critical cell over in cycles 2 and 5, and every word written is a checkerboard.

    The joint read is of a 1 alone. Reading together in both polarities needs ten cycles, and where an
    eleven-cycle pattern did so at ss, the joint read of a 1 gave the later DOUT (2.000 against 1.944 ns)
    and the smaller split (189.3 against 189.5 mV, schematic)."""
    critical, other = WORDS - 1, WORDS - 2
    ops_a = [read(other), read(critical), write(other, checker(1)), read(critical), write(other, checker(1)),
             write(other, checker(0)), read(critical), write(other, checker(0))]
    ops_b = [read(other), read(critical), write(critical, checker(0)), write(other, checker(1)), read(critical),
             write(critical, checker(1)), write(other, checker(0)), read(critical)]
    measured = [("a", 1, 1), ("b", 1, 1), ("a", 3, 0), ("b", 4, 0), ("a", 6, 1), ("b", 7, 1)]
    return ops_a, ops_b, measured


def access_start(row, column):
    """An inverted checkerboard, so the critical cell starts at 1 and row 14 of its column at 0.
    Column 14 then holds the other polarity beside the critical column in every read."""
    return (row + column + 1) & 1


def access_deck():
    """Critical row 15 and column 15: clock to DOUT, clock to sense enable, the split at sense enable
    and the read cell's high node during the decision."""
    column, critical = BITS - 1, WORDS - 1
    ops_a, ops_b, measured = access_pattern()
    lines = {"a": (f"bla{column}", f"blba{column}"), "b": (f"blb{column}", f"blbb{column}")}
    cell = f"xm.xarray.xcell_row{critical}_col{column}"
    body = sources(ops_a, ops_b, True) + [""] + trim_drivers() + constant("tm", 0) + constant("tsel", 0)
    body += word_drivers("tword", [0])
    body += [""] + macro_instance("critpath") + [""] + dout_loads() + [""]
    body += ["* start states of the cells that are kept"]
    for row in range(WORDS):
        for col in range(BITS):
            if row == critical or col == column:
                high = access_start(row, col)
                body.append(f".ic v(xm.xarray.xcell_row{row}_col{col}.q)={'{vdd}' if high else 0} "
                            f"v(xm.xarray.xcell_row{row}_col{col}.qb)={0 if high else '{vdd}'}")
    body += latch_states()
    body += [
        "",
        "* trip point of the cell's inverter",
        "* One half-cell with its output tied to its input settles where the inverter trips. Both access",
        "* devices are on with their bitlines at precharge, as in the snm bench.",
        "vvtrip vtrip 0 {vdd}",
        "xbwltrip wltrip vtrip vtrip 0 sg13g2_buf_1",
        "xtrip trip trip vtrip vtrip wltrip wltrip vtrip 0 bitcell_half",
    ]
    body += ["", "* clock to DOUT, clock to sense enable, split at sense enable, high cell node"]
    names = []
    for port, cycle, bit in measured:
        edge, start = at(cycle, 0), at(cycle, -0.5)
        falling = at(cycle, 0)[:-1] + "+tck_ns*0.5n}"
        true_line, bar_line = lines[port]
        split = f"v(xm.{true_line})-v(xm.{bar_line})" if bit else f"v(xm.{bar_line})-v(xm.{true_line})"
        high = f"{cell}.q" if bit else f"{cell}.qb"
        name = f"{port}{cycle}"
        body += [
            f".meas tran tacc_{name} trig v(clk{port}) val={{vdd/2}} td={start} rise=1 "
            f"targ v(dout{port}{column}) val={{vdd/2}} td={edge} {'rise' if bit else 'fall'}=1",
            f".meas tran tsae_{name} trig v(clk{port}) val={{vdd/2}} td={start} rise=1 "
            f"targ v(xm.sae{port}) val={{vdd/2}} td={edge} rise=1",
            f".meas tran split_{name} find par('{split}') when v(xm.sae{port})={{vdd/2}} td={edge} rise=1",
            f".meas tran high_{name} min v({high}) from={edge} to={falling}",
        ]
        names.append(name)

    def fold(function, words):
        return words[0] if len(words) == 1 else f"{function}({words[0]},{fold(function, words[1:])})"

    body += [
        f".meas tran t_access_ns param='1e9*{fold('max', [f'tacc_{name}' for name in names])}'",
        f".meas tran t_sae_ns param='1e9*{fold('max', [f'tsae_{name}' for name in names])}'",
        f".meas tran bl_split_mv param='1e3*{fold('min', [f'split_{name}' for name in names])}'",
        "",
        "* high cell node against the trip point",
        f".meas tran cell_high_min_v param='{fold('min', [f'high_{name}' for name in names])}'",
        f".meas tran cell_trip_v find v(trip) at={at(0, 0)}",
        ".meas tran cell_margin_mv param='1e3*(cell_high_min_v-cell_trip_v)'",
    ]
    saves = [f"v(dout{port}{column})" for port in "ab"] + [f"v(xm.sae{port})" for port in "ab"]
    saves += [f"v(xm.{line})" for pair in lines.values() for line in pair]
    last = measured[-1][1]
    stop = at(last, ACCESS_TAIL_NS)
    (HERE / "access.sp").write_text(deck("* access: critical row and column, clock to DOUT", body, stop, saves=saves,
                                         top_file="critpath", step="20p"))


# ---------------------------------------------------------------------------
# Patterns
# ---------------------------------------------------------------------------
FULL = (1 << BITS) - 1
D1, D2 = 0x5A3C, 0x0FF0


def rw_pattern():
    a = [write(3, D1), write(5, FULL ^ D2), read(12, FULL ^ D1), read(10, D2), read(5, FULL ^ D2), write(12, D1),
         read(12, D1), write(3, D2), IDLE, read(3, D2), IDLE, read(0, FULL ^ D1)]
    b = [write(12, FULL ^ D1), write(10, D2), read(3, D1), read(5, FULL ^ D2), read(5, FULL ^ D2), read(12, check=False),
         read(12, D1), read(5, FULL ^ D2), read(3, D2), IDLE, write(0, FULL ^ D1), read(10, D2)]
    return a, b


def march_pattern():
    pattern = [(0x5A5A ^ (row * 0x1111)) & FULL for row in range(WORDS)]
    a, b = [], []
    for step in range(WORDS + 1):
        a.append(write(step, pattern[step]) if step < WORDS else IDLE)
        b.append(read(step - 1, pattern[step - 1]) if step else IDLE)
    for step in range(WORDS + 1):
        b.append(write(step, FULL ^ pattern[step]) if step < WORDS else IDLE)
        a.append(read(step - 1, FULL ^ pattern[step - 1]) if step else IDLE)
    return a, b


def main():
    a, b = rw_pattern()
    function_deck("rw", a, b, "* rw: write then read on both ports, whole macro")
    a, b = march_pattern()
    function_deck("march", a, b, "* march: every row written by one port, read by the other")
    power_deck()
    leak_deck()
    tm_deck()
    tm_search_deck()
    tm_column_deck()
    tm_residue_deck()
    access_deck()


if __name__ == "__main__":
    main()
