import re
import subprocess
import sys

import pytest

import overstress
from conftest import ROOT, simulate

CASES = ROOT / "tests" / "cases"
DECK = CASES / "overstress_deck.sp"
SCRIPT = ROOT / "scripts" / "overstress.py"


def test_lists_every_transistor_by_its_ngspice_name():
    found = overstress.hierarchy([CASES / "overstress_cells.sp"], DECK, "xdut")
    assert found == [(f"xdut.{inverter}.{device}", f"n.xdut.{inverter}.{device}.nsg13_hv_{kind}")
                     for inverter in ("xfirst", "xsecond") for device, kind in (("xmn", "nmos"), ("xmp", "pmos"))]


def test_missing_subcircuit_stops_the_script(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, CASES / "overstress_missing.sp", "--deck", DECK,
                           "--out", tmp_path / "probes.sp"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "xdut.xfirst uses subcircuit inv, which is in neither the netlists nor the kit" in done.stderr
    assert not (tmp_path / "probes.sp").exists()


def run(tmp_path, devices):
    probes = tmp_path / "probes.sp"
    probes.write_text(overstress.probes(devices))
    deck = tmp_path / "case.sp"
    deck.write_text(f"overstress case\n.include {CASES / 'overstress_cells.sp'}\n.include {DECK}\n.include {probes}\n.end\n")
    return simulate(deck, tmp_path / "run", models=True)


def test_rail_to_rail_buffer_reads_the_supply(tmp_path):
    text = run(tmp_path, overstress.hierarchy([CASES / "overstress_cells.sp"], DECK, "xdut"))
    for figure in ("vgs", "vgd", "vds"):
        assert float(re.search(rf"(?m)^{figure}_max_v = (\S+)", text)[1]) == pytest.approx(3.3, abs=0.02)
        assert re.search(rf"(?m)^{figure}_max_at xdut\.x(first|second)\.xm[np]$", text)


def test_unrecorded_transistor_fails_the_run(tmp_path):
    devices = overstress.hierarchy([CASES / "overstress_cells.sp"], DECK, "xdut")
    with pytest.raises(RuntimeError):
        run(tmp_path, devices + [("xdut.xthird.xmn", "n.xdut.xthird.xmn.nsg13_hv_nmos")])
    assert "no vgs or vds recorded for xdut.xthird.xmn" in (tmp_path / "run" / "run.log").read_text()


@pytest.mark.parametrize("vg, vd, device, order", [(3.0, 2.5, "xmg", 1), (2.0, 3.1, "xmd", 1), (3.0, 2.5, "xmg", -1),
                                                   (2.0, 3.1, "xmd", -1)])
def test_gate_figure_is_the_larger_of_vgs_and_vgd(tmp_path, vg, vd, device, order):
    deck = CASES / "overstress_gate.sp"
    devices = overstress.hierarchy([deck], deck, "xdut")[::order]
    probes = tmp_path / "probes.sp"
    probes.write_text(overstress.probes(devices))
    case = tmp_path / "case.sp"
    case.write_text(f"overstress gate case\n.param vg={vg} vd={vd}\n.include {deck}\n.include {probes}\n.end\n")
    text = simulate(case, tmp_path / "run", models=True)
    assert float(re.search(r"(?m)^gate_max_v = (\S+)", text)[1]) == pytest.approx(max(vg, vd), abs=0.02)
    assert re.search(rf"(?m)^gate_max_at xdut\.{device}$", text)



@pytest.mark.parametrize("vbn, vwp, forward, device", [(0.3, 2.5, 0.3, "xmn"), (-0.4, 1.8, 0.2, "xmp")])
@pytest.mark.parametrize("order", [1, -1])
def test_junction_figure_is_the_most_forward_voltage(tmp_path, vbn, vwp, forward, device, order):
    deck = CASES / "overstress_junction.sp"
    probes = tmp_path / "probes.sp"
    probes.write_text(overstress.probes(overstress.hierarchy([deck], deck, "xdut")[::order], junctions=True))
    case = tmp_path / "case.sp"
    case.write_text(f"overstress junction case\n.param vbn={vbn} vwp={vwp}\n.include {deck}\n.include {probes}\n.end\n")
    text = simulate(case, tmp_path / "run", models=True)
    assert float(re.search(r"(?m)^junction_max_v = (\S+)", text)[1]) == pytest.approx(forward, abs=0.01)
    assert re.search(rf"(?m)^junction_max_at xdut\.{device}$", text)
