# ==============================================================================
# test_area.py: device-area estimate
# ==============================================================================
import json

import pytest

from model import area

NETLIST = """
.subckt leaf a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58
xr1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=1.41 ; one unit
.ends leaf
.subckt top a b
xl1 a n leaf
xl2 n b leaf m=2
xc1 a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=20
xq1 0 0 a sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends top
"""


def test_device_areas():
    assert area.device_area("sky130_fd_pr__nfet_01v8", {"w": 2, "l": 1}) == pytest.approx(2 * 1.58)
    assert area.device_area("sky130_fd_pr__res_xhigh_po", {"w": 1.41, "l": 1.41}) == pytest.approx(1.41 * 3.49)
    assert area.device_area("sky130_fd_pr__cap_mim_m3_1", {"w": 10, "l": 20}) == pytest.approx(200)


def test_instances_expand_with_their_multiplicity():
    leaf = 2 * 1.58 + 1.41 * 3.49
    devices, plates = area.block_area(area.subcircuits(NETLIST), "top")
    assert devices == pytest.approx(3 * leaf + area.PNP_CELL)
    assert plates == pytest.approx(200)


def test_unknown_device_and_subcircuit_fail():
    with pytest.raises(area.AreaError):
        area.device_area("sky130_fd_pr__esd_thing", {"w": 1, "l": 1})
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.block_area(area.subcircuits(NETLIST), "missing")


def test_report_without_area_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"nouref_core.wiring_fF": 2682}}))
    with pytest.raises(area.AreaError):
        area.drawn_area(report)
    with pytest.raises(area.AreaError):
        area.drawn_area(tmp_path / "absent.json")


def test_blocks_of_ip_are_estimated():
    areas, scale = area.estimate(47550.0)
    assert areas["nouref_core"][1] == pytest.approx(47550.0)
    assert scale > 1
    assert all(device > 0 and layout > device for device, layout in areas.values())
