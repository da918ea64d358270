import pathlib

import numpy as np
import pytest

from quivra import stress

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
NMOS = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def flat(*nodes):
    return np.array(nodes, dtype=float)


def test_known_pair_and_ratio():
    waves = {"d": flat(0.5, 1.0), "g": flat(0.9, 0.9), "s": flat(0.0, -0.8), "b": flat(0.0, 0.0)}
    ratio, device, pair, index = stress.worst(waves, [("x1", NMOS, ["d", "g", "s", "b"])], 1.8)
    assert ratio == pytest.approx(1.0)
    assert (device, pair, index) == ("x1", "d-s", 1)


def test_ratio_scales_with_vdd():
    waves = {"a": flat(0.0, 1.2), "b": flat(0.0, 0.0)}
    devices = [("c1", MIM, ["a", "b"])]
    assert stress.worst(waves, devices, 0.6)[0] == pytest.approx(2 * stress.worst(waves, devices, 1.2)[0])


def test_body_pairs_count():
    waves = {"d": flat(1.0), "g": flat(2.0), "s": flat(1.0), "b": flat(0.0)}
    ratio, _, pair, _ = stress.worst(waves, [("x1", NMOS, ["d", "g", "s", "b"])], 1.8)
    assert pair == "g-b"
    assert ratio == pytest.approx(2.0 / 1.8)


def test_ground_and_negative_voltages():
    waves = {"n": flat(-1.9)}
    ratio, _, pair, _ = stress.worst(waves, [("x1", NMOS, ["n", "0", "0", "0"])], 1.8)
    assert ratio == pytest.approx(1.9 / 1.8)
    assert pair == "d-g"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    waves = {"p": flat(0.0, 1.7), "q": flat(0.0, 0.0), "r": flat(1.75, 0.0)}
    devices = [("cone", MIM, ["p", "q"]), ("ctwo", MIM, ["r", "q"])][::order]
    ratio, device, _, index = stress.worst(waves, devices, 1.8)
    assert device == "ctwo" and index == 0
    assert ratio == pytest.approx(1.75 / 1.8)


def test_bad_inputs_fail():
    devices = [("x1", NMOS, ["d", "g", "s", "b"])]
    waves = {"d": flat(1.0), "g": flat(1.0), "s": flat(0.0)}
    with pytest.raises(stress.StressError):
        stress.worst(waves, devices, 1.8)
    waves["b"] = flat(0.0, 0.0)
    with pytest.raises(stress.StressError):
        stress.worst(waves, devices, 1.8)
    waves["b"] = flat(np.nan)
    with pytest.raises(stress.StressError):
        stress.worst(waves, devices, 1.8)
    with pytest.raises(stress.StressError):
        stress.worst({"d": flat(1.0)}, [], 1.8)
    with pytest.raises(stress.StressError):
        stress.worst({"a": flat(1.0)}, [("c1", MIM, ["a", "0"])], 0.0)


def test_cell_is_flattened_with_its_ports():
    cells = stress.subcircuits((CASES / "stress_cell.spice").read_text())
    found = stress.instances((CASES / "stress_deck.sp").read_text(), "boost")
    assert list(found) == ["xdut"]
    devices = stress.flatten(cells, "boost", "xdut", found["xdut"])
    named = {device: nodes for device, _, nodes in devices}
    assert named == {
        "xdut.xswitch": ["a", "xdut.gate", "b", "xdut.bot"],
        "xdut.xcharge": ["xdut.top", "xdut.gate", "vdd", "xdut.top"],
        "xdut.xboost": ["xdut.top", "xdut.bot"],
        "xdut.xground": ["xdut.bot", "clk", "0", "0"],
    }


def test_garbled_netlists_fail():
    with pytest.raises(stress.StressError):
        stress.subcircuits(".subckt a x y\nx1 x y sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends a\n")
    with pytest.raises(stress.StressError):
        stress.subcircuits(".subckt a x y\nc1 x y 1f\n")
    cells = stress.subcircuits((CASES / "stress_cell.spice").read_text())
    with pytest.raises(stress.StressError):
        stress.flatten(cells, "boost", "xdut", ["a", "b"])
    with pytest.raises(stress.StressError):
        stress.flatten(cells, "missing", "xdut", [])


def test_sampler_cell_covers_its_boosted_nodes():
    cells = stress.subcircuits((ROOT / "cells" / "quivra_sampler.spice").read_text())
    ports, devices = cells["quivra_sampler"]
    assert len(ports) == 13
    touched = {node for _, _, nodes in devices for node in nodes}
    for node in ("gp", "gn", "ctopp", "ctopn", "cbotp", "cbotn", "casp", "casn"):
        assert node in touched


@pytest.mark.parametrize("record", [None, "sampler_garbled.txt"])
def test_post_fails_without_a_good_record(tmp_path, monkeypatch, record):
    from quivra import sampler_post

    if record is not None:
        (tmp_path / "sampler.txt").write_text((CASES / record).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert sampler_post.main() == 1


def write_run(folder, include):
    (folder / "cells.spice").write_text(
        ".subckt quivra_sampler a b\nxc a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n")
    (folder / "run.sp").write_text(
        f"title\n.include {include}\n.include cells.spice\n"
        "xsampler p q quivra_sampler\nxdac q 0 quivra_refswitch\n.end\n")


def test_post_reads_a_cell_from_its_include(tmp_path):
    from quivra import sampler_post

    (tmp_path / "quivra_refswitch.spice").write_text(
        ".subckt quivra_refswitch x y\nxs x y x y sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    write_run(tmp_path, f'"{tmp_path / "quivra_refswitch.spice"}"')
    found = {device: nodes for device, _, nodes in sampler_post.devices(str(tmp_path))}
    assert found == {"xsampler.xc": ["p", "q"], "xdac.xs": ["q", "0", "q", "0"]}


def test_post_fails_without_the_included_cell(tmp_path):
    from quivra import sampler_post

    write_run(tmp_path, "other.spice")
    with pytest.raises(ValueError):
        sampler_post.devices(str(tmp_path))
