# ==============================================================================
# test_solver.py: operating-point starting points for trim and drift
# ==============================================================================
import pytest

from pathlib import Path

from benches import solver, spice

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
    nodes = solver.node_voltages(LOG)
    assert nodes["xdut.xcore.va"] == pytest.approx(0.742245)
    assert "vsup#branch" not in nodes
    assert not any("#" in name for name in nodes)
    assert not any(name.startswith("figure") for name in nodes)


def test_starting_point_leaves_out_what_moves_with_the_code():
    text = solver.starting_point(solver.node_voltages(LOG))
    assert ".nodeset v(xdut.xcore.va)=0.742245" in text
    assert ".nodeset v(xdut.xcore.net_58_13_69_125)=0.61" in text
    assert ".nodeset v(vdd)=1.7999" in text
    for moving in ("v(p4)", "v(t4)", "xdut.xtrim."):
        assert moving not in text
    assert text.startswith(".option reltol=1e-5")


def test_log_without_nodes_fails():
    with pytest.raises(spice.BenchError):
        solver.node_voltages("figure vref_mv = 600\nNote: no print\n")


class FakeRun:
    """A run whose nominal copy is itself, for a solver that never simulates."""

    def nominal(self):
        return self


class FakeSolver(solver.Solver):
    def __init__(self, deck=solver.DECK, whole=None):
        self.run, self.deck, self.whole = FakeRun(), deck, whole
        self.solved, self.starts, self.core_nodes = {}, {}, None
        self.solves = []

    def solve(self, run, body, guess, name, code, temp):
        self.solves.append(name)
        return {}, {"xdut.xcore.va": 0.74, "vdd": 1.8}


def test_a_block_deck_starts_from_the_whole_reference_s_first_solve():
    whole = FakeSolver()
    core = FakeSolver(solver.spice.ROOT / "benches" / "model_core.sp", whole)
    assert core.first_guess(16, 0, 27.0, "model_core") == {"xcore.va": 0.74}
    assert whole.first_guess(16, 0, 27.0, "vref") == {"xdut.xcore.va": 0.74, "vdd": 1.8}
    assert whole.solves == ["model_core_whole_c16_t27_zero"]
    whole.first_guess(16, -16, 27.0, "vref")
    assert whole.solves == ["model_core_whole_c16_t27_zero", "vref_c16_sm16_t27_zero"]


def test_nearest_takes_the_closest_solved_temperature_in_both_orders():
    probe = FakeSolver()
    assert probe.nearest(27) is None
    probe.solved = {(27.0, 0): "at 27", (-40.0, 0): "at -40"}
    assert probe.nearest(-25) == "at -40"
    assert probe.nearest(20) == "at 27"
    probe.solved = {(-40.0, 0): "at -40", (27.0, 0): "at 27"}
    assert probe.nearest(-25) == "at -40"
    assert probe.nearest(20) == "at 27"


def test_nearest_weighs_slope_code_and_temperature_in_both_orders():
    probe = FakeSolver()
    probe.solved = {(27.0, -16): "27 C, -16", (110.0, 0): "110 C, 0"}
    assert probe.nearest(110.0, -16) == "110 C, 0"
    assert probe.nearest(35.0, -16) == "27 C, -16"
    probe.solved = {(110.0, 0): "110 C, 0", (27.0, -16): "27 C, -16"}
    assert probe.nearest(110.0, -16) == "110 C, 0"
    assert probe.nearest(35.0, -16) == "27 C, -16"


def test_starting_point_leaves_out_the_slope_pins_and_drivers():
    nodes = {"q4": 1.8, "s4": 1.79, "xdut.xcore.s4_buf": 1.8, "xdut.xcore.s0_bar": 0.0,
             "xdut.xcore.xd4.n1": 0.0, "xcore.xd0.n1": 1.8, "xdut.xcore.xr1.m8": 0.05, "xdut.xcore.s1": 1.5}
    text = solver.starting_point(nodes)
    for moving in ("v(q4)", "v(s4)", "s4_buf", "s0_bar", ".xd4.", ".xd0."):
        assert moving not in text
    assert ".nodeset v(xdut.xcore.xr1.m8)=0.05" in text
    assert ".nodeset v(xdut.xcore.s1)=1.5" in text


DECK = ".param code   = 16\n.param slope  = 0\nxdut vdd 0 vref nouref\n"


@pytest.mark.parametrize("code, slope", [(9, -16), (23, 15), (16, 0)])
def test_codes_are_written_into_the_deck(code, slope):
    text = solver.with_codes(DECK, code, slope)
    assert f".param code  = {code}\n" in text
    assert f".param slope = {slope}\n" in text


def test_a_deck_without_a_slope_parameter_or_a_slope_out_of_range_fails():
    with pytest.raises(spice.BenchError):
        solver.with_codes(DECK.replace(".param slope  = 0\n", ""), 16, 3)
    for slope in (-17, 16):
        with pytest.raises(spice.BenchError):
            solver.with_codes(DECK, 16, slope)


def test_point_names_keep_the_block_file_names_at_slope_code_0():
    assert solver.point_name("model_core", 16, 110.0) == "model_core_c16_t110"
    assert solver.point_name("vref", 9, -40.0, -16) == "vref_c09_sm16_t-40"
    assert solver.point_name("vref", 9, 27.0, 15) == "vref_c09_s15_t27"


# ------------------------------------------------------------------------------
# First guess for an extracted core
# ------------------------------------------------------------------------------

SCHEMATIC = """.subckt nouref_core VDD VSS EAOUT GATE IOUT PB RESUME
xq1 VSS VSS VA sky130_fd_pr__pnp_05v5_W0p68L0p68
xea VDD VSS VB VA EAOUT PB NB RESUME nouref_ea
.ends nouref_core
"""


def test_schematic_core_is_told_apart_from_an_extracted_one():
    assert solver.extracted_core_nodes(SCHEMATIC) is None
    nodes = solver.extracted_core_nodes((CASES / "extracted_core_sample.spice").read_text())
    assert {"va", "vb", "tail", "folda", "net_2_01_3_49", "vss"} <= nodes
    assert not any(name.startswith("sky130") or "=" in name for name in nodes)


def test_netlist_without_a_core_fails():
    with pytest.raises(spice.BenchError):
        solver.extracted_core_nodes(".subckt nouref_buf a b\n.ends\n")


def test_schematic_names_map_to_extracted_ones_where_they_exist():
    schematic = {"xdut.xcore.va": 0.74, "xdut.xcore.xea.folda": 0.18, "xdut.xcore.xr1.xs1.n1": 0.1,
                 "xdut.top": 0.645}
    mapped = solver.mapped_to_extracted(schematic, {"va", "xea_folda"})
    assert mapped == {"xdut.xcore.va": 0.74, "xdut.xcore.xea_folda": 0.18, "xdut.top": 0.645}


def test_the_core_is_swapped_for_the_schematic_whole():
    netlist = "* cells\n" + (CASES / "extracted_core_sample.spice").read_text() + ".subckt nouref_buf a b\n.ends\n"
    swapped = solver.CORE.sub(lambda match: SCHEMATIC, netlist, count=1)
    assert "X3 folda" not in swapped
    assert "xea VDD VSS VB VA" in swapped
    assert ".subckt nouref_buf a b" in swapped


def test_starting_point_leaves_out_the_body_ends_of_kit_resistors():
    nodes = {"xdut.xcore.x12.t1": 0.61, "xdut.xbuf.xrpb1.t2": 1.2, "xdut.xcore.va": 0.74, "xdut.xcore.t1x": 0.3}
    text = solver.starting_point(nodes)
    assert ".t1)" not in text and ".t2)" not in text
    assert ".nodeset v(xdut.xcore.va)=0.74" in text
    assert ".nodeset v(xdut.xcore.t1x)=0.3" in text


# ------------------------------------------------------------------------------
# Slope codes swept in one run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slope, bits", [(-16, "10000"), (15, "01111"), (-1, "11111"), (0, "00000"), (5, "00101")])
def test_more_code_sets_the_pins_in_twos_complement(slope, bits):
    text = solver.more_code(slope, 1.8)
    for bit, level in zip(range(4, -1, -1), bits):
        assert f"alter vq{bit} dc = {'1.8' if level == '1' else '0'}\n" in text
    assert text.count("\nop\n") == 1
    tag = solver.slope_tag(slope)
    assert f'echo "figure vref_mv_{tag} = $&vref_mv_{tag}"' in text


class SweepSolver(FakeSolver):
    """Answers a sweep with the figures given, and keeps the deck body it was asked to solve."""

    def __init__(self, figures):
        super().__init__()
        self.figures = figures

    def solve(self, run, body, guess, name, code, temp):
        self.body = body
        return self.figures, {"xdut.xcore.va": 0.74}


def test_sweep_reads_every_code_and_keeps_the_first_as_a_start():
    probe = SweepSolver({"vref_mv": 600.0, "vref_mv_s15": 574.0, "kick_mv_s15": 0.0, "core_mv_s15": 740.0,
                         "vref_mv_sm16": 633.0, "kick_mv_sm16": 0.0, "core_mv_sm16": 745.0})
    result = probe.sweep(16, 27.0, [0, 15, -16])
    assert result == {0: 0.600, 15: 0.574, -16: 0.633}
    assert (27.0, 0) in probe.solved
    assert probe.body.index("vref_mv_s15") < probe.body.index("vref_mv_sm16") < probe.body.index(".endc")


@pytest.mark.parametrize("figures", [
    {"vref_mv": 600.0, "vref_mv_s15": 574.0, "kick_mv_s15": 0.0},
    {"vref_mv": 600.0, "vref_mv_s15": 574.0, "kick_mv_s15": 900.0, "core_mv_s15": 740.0},
    {"vref_mv": 600.0, "vref_mv_s15": 574.0, "kick_mv_s15": 0.0, "core_mv_s15": 20.0},
    {"vref_mv": 600.0, "vref_mv_s15": 5.0, "kick_mv_s15": 0.0, "core_mv_s15": 740.0},
])
def test_sweep_fails_on_a_missing_or_false_code(figures):
    with pytest.raises(spice.BenchError):
        SweepSolver(figures).sweep(16, 27.0, [0, 15])


def test_sweep_refuses_a_code_outside_the_range():
    with pytest.raises(spice.BenchError):
        SweepSolver({}).sweep(16, 27.0, [0, 16])
