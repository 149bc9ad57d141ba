# ==============================================================================
# test_solver.py: operating-point starting points for trim and drift
# ==============================================================================
import pytest

from pathlib import Path

from benches import runner, trim

CASES = Path(__file__).parent / "cases"

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
figure vref_mv = 600.137
m.xdut.xbuf.xmout.msky130_fd_pr__nfet_01v8#body = 7.8e-12
vsup#branch = -3.3e-05
p4 = 1.8000000000e+00
t4 = 1.7990000000e+00
vdd = 1.7999000000e+00
xdut.xtrim.t4_bar = 0.0000000000e+00
xdut.xcore.va = 7.4224500000e-01
xdut.xcore.net_58_13_69_125 = 6.1000000000e-01
"""


def test_nodes_skip_device_internals_branches_and_figures():
    nodes = trim.node_voltages(LOG)
    assert nodes["xdut.xcore.va"] == pytest.approx(0.742245)
    assert "vsup#branch" not in nodes
    assert not any("#" in name for name in nodes)
    assert not any(name.startswith("figure") for name in nodes)


def test_starting_point_leaves_out_what_moves_with_the_code():
    text = trim.starting_point(trim.node_voltages(LOG))
    assert ".nodeset v(xdut.xcore.va)=0.742245" in text
    assert ".nodeset v(xdut.xcore.net_58_13_69_125)=0.61" in text
    assert ".nodeset v(vdd)=1.7999" in text
    for moving in ("v(p4)", "v(t4)", "xdut.xtrim."):
        assert moving not in text
    assert text.startswith(".option reltol=1e-5")


def test_log_without_nodes_fails():
    with pytest.raises(runner.BenchError):
        trim.node_voltages("figure vref_mv = 600\nNote: no print\n")


class FakeSolver(trim.Solver):
    def __init__(self):
        self.run, self.solved, self.core_nodes = None, {}, None


def test_nearest_takes_the_closest_solved_temperature_in_both_orders():
    solver = FakeSolver()
    assert solver.nearest(27) is None
    solver.solved = {27.0: "at 27", -40.0: "at -40"}
    assert solver.nearest(-25) == "at -40"
    assert solver.nearest(20) == "at 27"
    solver.solved = {-40.0: "at -40", 27.0: "at 27"}
    assert solver.nearest(-25) == "at -40"
    assert solver.nearest(20) == "at 27"


# ------------------------------------------------------------------------------
# First guess for an extracted core
# ------------------------------------------------------------------------------

SCHEMATIC = """.subckt nouref_core VDD VSS EAOUT GATE IOUT PB RESUME
xq1 VSS VSS VA sky130_fd_pr__pnp_05v5_W0p68L0p68
xea VDD VSS VB VA EAOUT PB NB RESUME nouref_ea
.ends nouref_core
"""


def test_schematic_core_is_told_apart_from_an_extracted_one():
    assert trim.extracted_core_nodes(SCHEMATIC) is None
    nodes = trim.extracted_core_nodes((CASES / "extracted_core_sample.spice").read_text())
    assert {"va", "vb", "tail", "folda", "net_2_01_3_49", "vss"} <= nodes
    assert not any(name.startswith("sky130") or "=" in name for name in nodes)


def test_netlist_without_a_core_fails():
    with pytest.raises(runner.BenchError):
        trim.extracted_core_nodes(".subckt nouref_buf a b\n.ends\n")


def test_schematic_names_map_to_extracted_ones_where_they_exist():
    schematic = {"xdut.xcore.va": 0.74, "xdut.xcore.xea.folda": 0.18, "xdut.xcore.xr1.xs1.n1": 0.1,
                 "xdut.top": 0.645}
    mapped = trim.mapped_to_extracted(schematic, {"va", "xea_folda"})
    assert mapped == {"xdut.xcore.va": 0.74, "xdut.xcore.xea_folda": 0.18, "xdut.top": 0.645}


def test_the_core_is_swapped_for_the_schematic_whole():
    netlist = "* cells\n" + (CASES / "extracted_core_sample.spice").read_text() + ".subckt nouref_buf a b\n.ends\n"
    swapped = trim.CORE.sub(lambda match: SCHEMATIC, netlist, count=1)
    assert "X3 folda" not in swapped
    assert "xea VDD VSS VB VA" in swapped
    assert ".subckt nouref_buf a b" in swapped
