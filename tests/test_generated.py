# ---------------------------------------------------------------------------
# test_generated.py : committed netlists equal their generators' output
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATED = ["spice/array.spice", "spice/fiedux.spice", "spice/critpath.spice", "benches/rw.sp", "benches/rw.expect",
             "benches/march.sp", "benches/march.expect", "benches/power.sp", "benches/leak.sp", "benches/tm.sp",
             "benches/tm.expect", "benches/tm_column.sp", "benches/tm_residue.sp", "benches/access.sp", "benches/column_load.spice"]
GENERATORS = ["spice/gen_array.py", "spice/gen_fiedux.py", "benches/gen_benches.py"]


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    copy = tmp_path_factory.mktemp("tree")
    for folder in ("spice", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    for script in GENERATORS:
        subprocess.run([sys.executable, script], cwd=copy, check=True)
    return copy


@pytest.mark.parametrize("name", GENERATED)
def test_committed_file_is_current(regenerated, name):
    assert (ROOT / name).read_text() == (regenerated / name).read_text(), f"{name} is stale: run make netlists"


def test_a_changed_netlist_is_seen(regenerated, tmp_path):
    stale = tmp_path / "fiedux.spice"
    stale.write_text((ROOT / "spice/fiedux.spice").read_text().replace("colrd", "colrdx", 1))
    assert stale.read_text() != (regenerated / "spice/fiedux.spice").read_text()


# ---------------------------------------------------------------------------
# Access pattern
# ---------------------------------------------------------------------------
def test_access_pattern_covers_every_case():
    sys.path.insert(0, str(ROOT / "benches"))
    import gen_benches

    bits, words = gen_benches.BITS, gen_benches.WORDS
    column, critical = bits - 1, words - 1
    ops_a, ops_b, measured = gen_benches.access_pattern()
    assert len(ops_a) == len(ops_b)
    stored = {row: sum(gen_benches.access_start(row, col) << col for col in range(bits)) for row in range(words)}
    held, written = {"a": None, "b": None}, {"a": None, "b": None}
    wanted = {(port, cycle): bit for port, cycle, bit in measured}
    assert len(wanted) == len(measured)
    cases = set()

    for cycle, pair in enumerate(zip(ops_a, ops_b)):
        ops = dict(zip("ab", pair))

        # no port reads or writes a row that the other port writes
        for port, partner in (("a", "b"), ("b", "a")):
            if ops[partner].kind == "W" and ops[port].kind != "-":
                assert ops[port].row != ops[partner].row, f"cycle {cycle} meets the other port's write"
            if ops[port].kind == "W":
                assert ops[port].data in (0x5555, 0xAAAA), f"cycle {cycle} writes no checkerboard"

        # measured reads
        for port, partner in (("a", "b"), ("b", "a")):
            op, other = ops[port], ops[partner]
            if (port, cycle) not in wanted:
                continue
            bit = stored[critical] >> column & 1
            assert cycle > 0, "the first cycle settles from the start states"
            assert op.kind == "R" and op.row == critical, f"{port}{cycle} is no read of the critical row"
            assert wanted[port, cycle] == bit, f"{port}{cycle} expects the other polarity"
            assert stored[critical] >> (column - 1) & 1 != bit, f"{port}{cycle}: column 14 holds the same data"
            assert held[port] == 1 - bit, f"{port}{cycle} leaves DOUT where it was"
            if other.kind == "W":
                assert other.row != critical and other.data >> column & 1 != bit
                assert written[port] == 1 - bit, f"{port}{cycle} follows no write of its high bitline"
                cases.add((port, "write", bit))
            else:
                assert other.kind == "R" and other.row == critical, f"{port}{cycle} has the other port idle"
                assert (partner, cycle) in wanted, f"{port}{cycle} reads together with an unmeasured read"
                cases.add(("both", "read", bit))

        for port, op in ops.items():
            if op.kind == "R":
                held[port] = stored[op.row] >> column & 1
            written[port] = op.data >> column & 1 if op.kind == "W" else None
        for op in ops.values():
            if op.kind == "W":
                stored[op.row] = op.data

    assert {case for case in cases if case[0] != "both"} == {(port, "write", bit) for port in "ab" for bit in (0, 1)}
    assert any(case[0] == "both" for case in cases)


def test_access_deck_prints_its_figures():
    deck = (ROOT / "benches/access.sp").read_text()
    sys.path.insert(0, str(ROOT / "benches"))
    import gen_benches

    for port, cycle, _ in gen_benches.access_pattern()[2]:
        for figure in ("tacc", "tsae", "split", "high"):
            assert f".meas tran {figure}_{port}{cycle} " in deck
    for figure in ("t_access_ns", "t_sae_ns", "bl_split_mv", "cell_high_min_v", "cell_trip_v", "cell_margin_mv"):
        assert f".meas tran {figure} " in deck


# ---------------------------------------------------------------------------
# Co-simulated trim logic
# ---------------------------------------------------------------------------
def test_logic_nets_fill_the_wrapper_ports():
    import re

    sys.path.insert(0, str(ROOT / "benches"))
    import gen_benches

    text = (ROOT / "benches/tm_logic.sv").read_text()
    widths = {"input": 0, "output": 0}
    for direction, high, low in re.findall(r"(input|output)\s+logic\s+\[(\d+):(\d+)\]", text):
        assert int(high) - int(low) < 32, "ivlng carries no port wider than 32 bits"
        widths[direction] += int(high) - int(low) + 1
    inputs, outputs = gen_benches.logic_nets()
    assert (len(inputs), len(outputs)) == (widths["input"], widths["output"]) == (57, 177)
    assert inputs[:3] == ["clkb", "tm", "rstn"] and inputs[25] == "qb15" and inputs[-1] == "qa0"
    assert outputs[0] == "tra6_1" and outputs[31] == "tra0_0" and outputs[32] == "tra12_3"
    assert outputs[-17:-15] == ["tsel", "tword15"] and outputs[-1] == "tword0"


def test_trim_pins_follow_the_register_map():
    sys.path.insert(0, str(ROOT / "benches"))
    import gen_benches

    assert gen_benches.trim_pin(0) == "tra0_0"
    assert gen_benches.trim_pin(79) == "tra15_4"
    assert gen_benches.trim_pin(80) == "trb0_0"
    assert gen_benches.trim_pin(159) == "trb15_4"


# ---------------------------------------------------------------------------
# Test-mode residue deck
# ---------------------------------------------------------------------------
def pwl_level(text, time_ns):
    """Level of a PWL source at a time after its last step before that time, as 0 or 1."""
    words = text[text.index("pwl(") + 4:text.rindex(")")].split()
    level = None
    for when, value in zip(words[::2], words[1::2]):
        if float(when.rstrip("n")) <= time_ns:
            level = 0 if value == "0" else 1
    return level


def test_residue_deck_applies_each_trial_code_before_its_firings():
    sys.path.insert(0, str(ROOT / "benches"))
    import gen_benches

    deck = (ROOT / "benches/tm_residue.sp").read_text().splitlines()
    rises, codes = gen_benches.residue_edges()
    assert codes[:3] == [0, 0, 0] and codes[3:5] == [8, 8] and codes[-4:] == [-8, -8, 0, 0]
    for port in "ab":
        sources = {bit: next(line for line in deck if line.startswith(f"vtr{port}{bit} ")) for bit in range(5)}
        for rise, code in zip(rises, codes):
            bits = [pwl_level(sources[bit], rise - 0.5) for bit in range(5)]
            found = sum(bit << index for index, bit in enumerate(bits[:4])) - 16 * bits[4]
            assert found == code, f"port {port} fires at {rise} ns on code {found}, not {code}"
