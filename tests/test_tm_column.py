# ---------------------------------------------------------------------------
# test_tm_column.py : tester of the column search bench in Icarus
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SOURCES = [CASES / "tm_column_tb.sv", ROOT / "benches/tm_column.sv", ROOT / "rtl/trim_logic.sv",
           CELLS / "sg13g2_udp.v", CELLS / "sg13g2_stdcell.v"]
READ = re.compile(r"read charge_a=(\S+) decided_a=(\d) charge_b=(\S+) decided_b=(\d)")


def simulate(tmp_path, **parameters):
    """Charges and decisions of each port's reads, and the codes that the search left."""
    image = tmp_path / "tb.vvp"
    defines = [f"-Ptm_column_tb.{name}={value}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-s", "tm_column_tb", "-o", str(image), *defines, *map(str, SOURCES)],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    reads = [(float(a), int(da), float(b), int(db)) for a, da, b, db in READ.findall(out)]
    codes = re.search(r"code_a=(-?\d+) code_b=(-?\d+)", out)
    assert codes, out
    return reads, int(codes[1]), int(codes[2])


def test_search_and_bisection_on_known_comparators(tmp_path):
    reads, code_a, code_b = simulate(tmp_path)
    assert (code_a, code_b) == (4, -10)
    assert [read[0] for read in reads] == [0, 64, 32, 48, 40, 36, 38, 37]
    assert [read[2] for read in reads] == [0, -64, -32, -16, -24, -20, -22, -21]


def test_each_port_takes_its_own_decision_in_both_signs(tmp_path):
    reads, code_a, code_b = simulate(tmp_path, CODE_A=-9, CODE_B=5, THRESHOLD_A=-20.5, THRESHOLD_B=37.5)
    assert (code_a, code_b) == (-10, 4)
    assert [read[0] for read in reads] == [0, -64, -32, -16, -24, -20, -22, -21]
    assert [read[2] for read in reads] == [0, 64, 32, 48, 40, 36, 38, 37]


def test_last_bracket_holds_the_threshold(tmp_path):
    reads, _, _ = simulate(tmp_path, THRESHOLD_A=-0.5, THRESHOLD_B=126.5)
    zeros = [charge for charge, decided, _, _ in reads if not decided]
    ones = [charge for charge, decided, _, _ in reads if decided]
    assert max(zeros) == -1 and min(ones) == 0
    top = [charge for _, _, charge, _ in reads]
    assert max(top) == 127
