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
             "benches/tm.expect", "benches/access.sp"]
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
