# ---------------------------------------------------------------------------
# test_trim_drivers.py : trim benches' sense-enable share of ctrl
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["benches/trim.sp", "benches/trimdac.sp", "benches/carry.sp"]
COLUMNS = 16


def widths(text, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s+.*\bw=([0-9.]+)u\b", text)
        assert match, f"{name} is missing"
        found[name] = float(match[1])
    return found


def ctrl_share():
    ctrl = widths((ROOT / "spice/ctrl.spice").read_text(), ["Xsaeb_n", "Xsaeb_p", "Xsae_n", "Xsae_p"])
    return [width / COLUMNS for width in ctrl.values()]


@pytest.mark.parametrize("bench", BENCHES)
def test_each_port_gets_one_column_share_of_the_driver(bench):
    text = (ROOT / bench).read_text()
    for port in "ab":
        names = [f"Xs{port}1n", f"Xs{port}1p", f"Xs{port}2n", f"Xs{port}2p"]
        assert list(widths(text, names).values()) == pytest.approx(ctrl_share())


def test_a_doubled_driver_is_seen():
    text = (ROOT / "benches/trim.sp").read_text().replace("Xsa2n    saea     sae_ma   0   0   sg13_lv_nmos w=1.5u",
                                                          "Xsa2n    saea     sae_ma   0   0   sg13_lv_nmos w=3u")
    assert list(widths(text, ["Xsa1n", "Xsa1p", "Xsa2n", "Xsa2p"]).values()) != pytest.approx(ctrl_share())


def test_a_missing_device_fails():
    with pytest.raises(AssertionError):
        widths("Xsa1n sae_ma sae_ia 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1\n", ["Xsa1n", "Xsa1p"])
