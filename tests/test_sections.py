import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import sections  # noqa: E402


def network(name):
    """Resistor lengths and bank parameters of a section's netlist, by instance."""
    text = (ROOT / "spice" / f"{name}.spice").read_text()
    found = re.search(rf"^\.subckt {name}_network\b(.*?)^\.ends", text, re.M | re.S)
    assert found, f"no {name}_network in spice/{name}.spice"
    values = {}
    for line in found[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        values[words[0]] = dict(word.split("=", 1) for word in words if "=" in word)
    return values


@pytest.mark.parametrize("design", sections.design(), ids=lambda design: design["name"])
def test_netlist_follows_design(design):
    values = network(design["name"])
    for instance, length in (("xr1", "l1"), ("xr2", "l2"), ("xr3", "l3")):
        for side in "pn":
            assert float(values[instance + side]["l"]) == pytest.approx(design[length], abs=5e-4), instance + side
    for side in "pn":
        c1 = values["xc1" + side]
        assert (int(c1["nl"]), int(c1["nfix"])) == (design["c1_half_nl"], design["c1_half_nfix"])
        assert (float(c1["wu"]), float(c1["lu"])) == (sections.C1_UNIT_UM, sections.C1_UNIT_UM)
        c2 = values["xc2" + side]
        assert (int(c2["nl"]), int(c2["nfix"])) == (design["c2_nl"], design["c2_nfix"])
        assert (float(c2["wu"]), float(c2["lu"])) == (sections.C2_UNIT_UM, sections.C2_UNIT_UM)


def test_half_banks_opposite():
    for design in sections.design():
        values = network(design["name"])
        text = (ROOT / "spice" / f"{design['name']}.spice").read_text()
        lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("xc1")}
        assert lines["xc1p"][1:3] == ["ap", "an"] and lines["xc1n"][1:3] == ["an", "ap"]
        assert values["xc1p"] == values["xc1n"]


def test_parse_fails_on_missing_network(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "biquad9.spice").write_text(".subckt biquad9 a b\n.ends\n")
    with pytest.raises(AssertionError):
        network("biquad9")


def test_bench_excess_follows_banks():
    """The per-unit MIM excess that benches/wires.inc puts on biquad1 and biquad2
    must count the units of each bank as the netlists hold them."""
    text = (ROOT / "benches" / "wires.inc").read_text()
    counts = {}
    for name, _, units in re.findall(r"^(cx\S+) (\S+ \S+) \{(\d+)\*c[12]_unit_excess\}", text, re.M):
        counts[name] = int(units)
    for design in sections.design()[:2]:
        index = design["name"][-1]
        for bank, nfix, nl in (("1p", design["c1_half_nfix"], design["c1_half_nl"]),
                               ("1n", design["c1_half_nfix"], design["c1_half_nl"]),
                               ("2p", design["c2_nfix"], design["c2_nl"]),
                               ("2n", design["c2_nfix"], design["c2_nl"])):
            assert counts[f"cx{index}{bank}f"] == nfix
            for bit in range(5):
                assert counts[f"cx{index}{bank}{bit}"] == nl * 2 ** bit
