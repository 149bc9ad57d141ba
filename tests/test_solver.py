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

    def shared_start(self, seed, body, name, code, temp):
        return self.solve(seed, body, None, name, code, temp)[1]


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
def test_more_code_sets_the_slope_pins_in_twos_complement(slope, bits):
    text = solver.more_code(16, slope, 1.8)
    for bit, level in zip(range(4, -1, -1), bits):
        assert f"alter vq{bit} dc = {'1.8' if level == '1' else '0'}\n" in text
    assert text.count("\nop\n") == 1
    tag = solver.pair_tag(16, slope)
    assert f'echo "figure vref_mv_{tag} = $&vref_mv_{tag}"' in text


@pytest.mark.parametrize("code, bits", [(16, "10000"), (15, "01111"), (31, "11111"), (0, "00000"), (9, "01001")])
def test_more_code_sets_the_trim_pins_in_binary(code, bits):
    text = solver.more_code(code, 0, 1.8)
    for bit, level in zip(range(4, -1, -1), bits):
        assert f"alter vp{bit} dc = {'1.8' if level == '1' else '0'}\n" in text
        assert f"alter vq{bit} dc = 0\n" in text


class SweepSolver(FakeSolver):
    """Answers a sweep with the figures given, and keeps the deck body it was asked to solve."""

    def __init__(self, figures):
        super().__init__()
        self.figures = figures

    def solve(self, run, body, guess, name, code, temp):
        self.body = body
        return self.figures, {"xdut.xcore.va": 0.74}


def test_sweep_reads_every_code_and_keeps_the_first_as_a_start():
    probe = SweepSolver({"vref_mv": 600.0, "vref_mv_c16_s15": 574.0, "kick_mv_c16_s15": 0.0,
                         "core_mv_c16_s15": 740.0, "vref_mv_c16_sm16": 633.0, "kick_mv_c16_sm16": 0.0,
                         "core_mv_c16_sm16": 745.0})
    result = probe.sweep(16, 27.0, [0, 15, -16])
    assert result == {0: 0.600, 15: 0.574, -16: 0.633}
    assert (27.0, 0) in probe.solved
    assert probe.body.index("vref_mv_c16_s15") < probe.body.index("vref_mv_c16_sm16") < probe.body.index(".endc")


def test_batch_reads_level_codes_in_the_order_given():
    probe = SweepSolver({"vref_mv": 603.0, "vref_mv_c10_s0": 600.2, "kick_mv_c10_s0": 0.0, "core_mv_c10_s0": 740.0,
                         "vref_mv_c08_s0": 597.1, "kick_mv_c08_s0": 0.0, "core_mv_c08_s0": 740.0})
    result = probe.batch([(9, 0), (10, 0), (8, 0)], 27.0)
    assert list(result) == [(9, 0), (10, 0), (8, 0)]
    assert [result[pair] for pair in result] == pytest.approx([0.603, 0.6002, 0.5971])
    assert ".param code  = 9" in probe.body


@pytest.mark.parametrize("pairs", [[], [(9, 0), (9, 0)], [(9, 0), (32, 0)], [(9, 0), (-1, 0)]])
def test_batch_refuses_empty_repeated_or_outside_codes(pairs):
    with pytest.raises(spice.BenchError):
        SweepSolver({}).batch(pairs, 27.0)


@pytest.mark.parametrize("figures", [
    {"vref_mv": 600.0, "vref_mv_c16_s15": 574.0, "kick_mv_c16_s15": 0.0},
    {"vref_mv": 600.0, "vref_mv_c16_s15": 574.0, "kick_mv_c16_s15": 900.0, "core_mv_c16_s15": 740.0},
    {"vref_mv": 600.0, "vref_mv_c16_s15": 574.0, "kick_mv_c16_s15": 0.0, "core_mv_c16_s15": 20.0},
    {"vref_mv": 600.0, "vref_mv_c16_s15": 5.0, "kick_mv_c16_s15": 0.0, "core_mv_c16_s15": 740.0},
])
def test_sweep_fails_on_a_missing_or_false_code(figures):
    with pytest.raises(spice.BenchError):
        SweepSolver(figures).sweep(16, 27.0, [0, 15])


def test_sweep_refuses_a_code_outside_the_range():
    with pytest.raises(spice.BenchError):
        SweepSolver({}).sweep(16, 27.0, [0, 16])


# ------------------------------------------------------------------------------
# The trim bench's readings
# ------------------------------------------------------------------------------

class LadderSolver:
    """VREF rising 3 mV a code from 573.2 mV at code 0; counts the ngspice runs asked for."""

    def __init__(self):
        self.runs = []

    @staticmethod
    def volts(code):
        return 0.5732 + 0.003 * code

    def vref(self, code):
        self.runs.append([code])
        return self.volts(code)

    def batch(self, pairs, temp, name):
        assert temp == 27.0 and all(slope == 0 for _, slope in pairs)
        self.runs.append([code for code, _ in pairs])
        return {pair: self.volts(pair[0]) for pair in pairs}


def test_trim_bench_reads_neighbours_in_one_run_and_visits_what_the_search_asks():
    from benches import trim as bench
    from model import trim
    probe = LadderSolver()
    result = bench.trimmed(probe)
    assert result.code == 9 and result.volts == pytest.approx(0.6002)
    assert probe.runs[0] == [16]
    assert len(probe.runs) == 2 and probe.runs[1][0] == trim.predicted_code(probe.volts(16))
    assert [code for code, _ in result.visited] == [16, 9, 8]


# ------------------------------------------------------------------------------
# Starts shared by the samples of a corner
# ------------------------------------------------------------------------------

class SeedRun:
    def __init__(self, folder, seed, netlist="netlist A"):
        self.folder = folder
        self.header = f"* ss sample {seed}\n.param MC_MM_SWITCH=0\n.option seed={seed} \n.temp -40\n"
        self.netlist = netlist


class CountingSolver(solver.Solver):
    def __init__(self, run):
        self.run, self.solves = run, []

    def solve(self, run, body, guess, name, code, temp):
        self.solves.append(name)
        return {}, {"xdut.xcore.va": 0.74 + 0.01 * len(self.solves)}


def test_a_start_is_solved_once_for_every_sample_of_a_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(solver, "STARTS", tmp_path / "starts")
    first, second = CountingSolver(SeedRun(tmp_path, 1)), CountingSolver(SeedRun(tmp_path, 7))
    nodes = first.shared_start(first.run, "body", "vref_seed", 16, 27.0)
    assert second.shared_start(second.run, "body", "vref_seed", 16, 27.0) == nodes
    assert first.solves == ["vref_seed"] and second.solves == []
    assert (tmp_path / "vref_seed.start").read_text().startswith(str(tmp_path / "starts"))


@pytest.mark.parametrize("change", ["netlist", "body", "temp"])
def test_a_start_of_another_netlist_deck_or_temperature_is_solved_again(tmp_path, monkeypatch, change):
    monkeypatch.setattr(solver, "STARTS", tmp_path / "starts")
    first = CountingSolver(SeedRun(tmp_path, 1))
    first.shared_start(first.run, "body", "vref_seed", 16, 27.0)
    other = CountingSolver(SeedRun(tmp_path, 1, "netlist B" if change == "netlist" else "netlist A"))
    other.shared_start(other.run, "body 2" if change == "body" else "body", "vref_seed", 16,
                       -40.0 if change == "temp" else 27.0)
    assert other.solves == ["vref_seed"]


def test_a_garbled_start_file_is_solved_again(tmp_path, monkeypatch):
    monkeypatch.setattr(solver, "STARTS", tmp_path / "starts")
    first = CountingSolver(SeedRun(tmp_path, 1))
    first.shared_start(first.run, "body", "vref_seed", 16, 27.0)
    for shared in (tmp_path / "starts").glob("*.json"):
        shared.write_text("[1, 2")
    again = CountingSolver(SeedRun(tmp_path, 1))
    assert again.shared_start(again.run, "body", "vref_seed", 16, 27.0) == {"xdut.xcore.va": 0.75}
    assert again.solves == ["vref_seed"]
