import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import floorplan  # noqa: E402


@pytest.fixture(scope="module")
def rules():
    return floorplan.wire_rules()


def test_lone_metal2_wire_by_hand(rules):
    # 100 um at 0.3 um: 17.5 aF/um2 of area and 37.76 aF/um of fringe on each edge
    ground, coupling = floorplan.wire(rules, "met2", 100, 0.3)
    assert ground == pytest.approx(100 * (17.5 * 0.3 + 2 * 37.76) * 1e-3)
    assert coupling == []


def test_parallel_metal2_coupling_by_hand(rules):
    # sidewall 50 aF over a spacing of 0.3 um plus the rule's 0.3 um offset
    _, coupling = floorplan.wire(rules, "met2", 100, 0.3, gaps=(0.3, None))
    assert coupling[0] == pytest.approx(100 * 50 / 0.6 * 1e-3)


def test_unknown_layer_fails(rules):
    with pytest.raises(ValueError):
        floorplan.wire(rules, "met5", 10, 1.6)


def test_technology_file_without_a_layer_fails(tmp_path):
    tech = tmp_path / "partial.tech"
    tech.write_text(" defaultareacap     allm1 metal1 25.78\n defaultperimeter   allm1 metal1 40.57\n")
    with pytest.raises(ValueError):
        floorplan.wire_rules(str(tech))
