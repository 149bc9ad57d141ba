# ==============================================================================
# test_spice.py: res_xhigh_po body restoration
# ==============================================================================
from pathlib import Path

import pytest

from benches import measure, spice

CASES = Path(__file__).parent / "cases"


def header(tmp_path, text=None):
    path = tmp_path / "header.spice"
    path.write_text(text or (CASES / "header_ff_hot.spice").read_text().replace("CASES", str(CASES)))
    return path


def test_factor_at_125c_res_low():
    # tc1 = -1.47e-3 - 5e-7 * 1700 = -2.32e-3, dT = 100 C
    assert spice.body_factor(125, 1700) == pytest.approx(1 - 0.232 + 0.027, abs=1e-9)


def test_factor_cold_rises_and_is_one_at_tnom():
    assert spice.body_factor(25, 2000) == 1.0
    assert spice.body_factor(-40, 2300) == pytest.approx(1 + 2.62e-3 * 65 + 2.7e-6 * 65 ** 2, abs=1e-9)


def test_sheet_and_temperature_from_header(tmp_path):
    text = header(tmp_path).read_text()
    assert spice.sheet_resistance(text) == pytest.approx(1700.0)
    assert spice.header_temperature(text) == 125.0
    assert ".temp 27" in spice.with_temperature(text, 27)


def test_unit_length_scaled():
    text, count = spice.scale_netlist("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41\n", 0.795)
    assert count == 1
    assert "l=1.133086" in text
    assert "w=1.41" in text


def test_fixed_width_variant_and_continuation_scaled():
    text, count = spice.scale_netlist("xr2 a b VSS sky130_fd_pr__res_xhigh_po_1p41\n+ l=2.0\n", 2.0)
    assert count == 1
    assert "l=3.940800" in text


def test_netlist_without_resistor_unchanged():
    plain = "xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\nxr1 a b VSS sky130_fd_pr__res_high_po w=0.35 l=2\n"
    text, count = spice.scale_netlist(plain, 0.5)
    assert count == 0
    assert text == plain


def test_resistor_without_length_fails():
    with pytest.raises(spice.BenchError):
        spice.scale_netlist("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=1.41 l={len}\n", 1.1)


def test_body_noise_adds_one_source_each():
    text, count = spice.with_body_noise("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1.41\n", 2000)
    assert count == 1
    assert "exr1 xr1_body b xr1_noise 0 1" in text
    body = 2000 * (1.41 - 0.0592) / (1.41 - 0.056)
    assert f"rxr1n xr1_noise 0 {body:.2f}" in text


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(spice.BenchError):
        spice.sheet_resistance(".param corner_factor=1\n.temp 27\n")


def test_garbled_parameter_card_fails(tmp_path):
    card = tmp_path / "parameters_res_nom.spice"
    card.write_text(".param sw_sky130_fd_pr__res_xhigh_po_rs = garbled\n")
    with pytest.raises(spice.BenchError):
        spice.sheet_resistance(f".param corner_factor=1\n.include {card}\n")


def test_run_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.BenchError):
        spice.Run()


def test_run_rejects_netlist_without_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(spice.BenchError):
        spice.Run(folder=tmp_path, header=header(tmp_path), netlist=netlist)


def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(".control\n.endc\n")
    with pytest.raises(spice.BenchError):
        spice.deck_body(deck)


EA = """.subckt nouref_ea VDD VSS INP INN OUT PB NB
xmpn folda INN tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5
xmpp foldb INP tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5
.ends nouref_ea
"""


def test_ea_offset_moves_only_the_inp_device():
    text = spice.with_ea_offset(EA, 8)
    assert "xmpp foldb inp_skewed tail" in text
    assert "xmpn folda INN tail" in text
    assert "vskew inp_skewed INP dc 0.008" in text


def test_ea_offset_sign_follows_the_argument():
    assert "vskew inp_skewed INP dc -0.008" in spice.with_ea_offset(EA, -8)


def test_ea_offset_needs_the_pair():
    with pytest.raises(spice.BenchError):
        spice.with_ea_offset(EA.replace("xmpp", "xmq"), 8)


def test_abandoned_gmin_step_is_tolerated_only_when_stepping_completes():
    log = "Note: Starting dynamic gmin stepping\nError: 6.8e+279, 2 out of range for ^\nNote: True gmin stepping completed\n"
    assert spice.first_error(log) is None
    assert spice.first_error(log.replace("True gmin stepping completed", "True gmin stepping failed")) is not None


def test_other_errors_void_the_run():
    assert spice.first_error("figure x = 1\nError: no such vector v(x)\n") is not None
    assert spice.first_error(" meas tran vref_end avg v(vref) failed!\n") is not None
    assert spice.first_error("Warning: singular matrix: check node a\n") is not None


def test_vref_window():
    measure.check_vref({"vref_mv": 600.0}, "here")
    for stuck in ({"vref_mv": 3.0}, {"vref_mv": 1650.0}, {"idd_ua": 1.0}):
        with pytest.raises(measure.MeasureError):
            measure.check_vref(stuck, "here")


# ------------------------------------------------------------------------------
# Extracted core
# ------------------------------------------------------------------------------

def extracted():
    return (CASES / "extracted_core_sample.spice").read_text()


def test_extracted_units_scaled():
    text, count = spice.scale_netlist(extracted(), 0.795)
    assert count == 3
    assert text.count("l=1.133086") == 3
    assert "w=20 l=0.5" in text


def test_extracted_body_noise_takes_the_width_from_the_name():
    text, count = spice.with_body_noise(extracted(), 2000)
    assert count == 3
    body = 2000 * (1.41 - 0.0592) / (1.41 - 0.056)
    assert f"rX0n X0_noise 0 {body:.2f}" in text
    assert "X0 VA X0_body VSS" in text


def test_extracted_core_has_no_named_pair_to_skew():
    with pytest.raises(spice.BenchError):
        spice.with_ea_offset(extracted(), 8)


def test_skew_moves_every_finger():
    fingers = EA.replace("xmpp foldb INP tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5",
                         "xmpp1 foldb INP tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5\n"
                         "xmpp2 foldb INP tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5")
    text = spice.with_ea_offset(fingers, 8)
    assert text.count("inp_skewed tail") == 2
    assert "xmpn folda INN tail" in text


# ------------------------------------------------------------------------------
# Starting points
# ------------------------------------------------------------------------------

SEED = {"vdd": 1.8, "xdut.gate": 1.04, "xdut.xcore.va": 0.742, "xdut.xstart.kick": 0.0}


def test_nodesets_keep_xdut_names_in_a_deck_that_holds_nouref():
    body = "xdut vdd 0 vref t4 t3 t2 t1 t0 nouref\n.nodeset v(xdut.gate)=0.85\n.control\nop\n.endc\n"
    text = spice.with_nodesets(body, SEED)
    assert ".nodeset v(xdut.gate)=1.04" in text
    assert ".nodeset v(xdut.gate)=0.85" not in text
    assert text.index(".nodeset v(vdd)=1.8") < text.index(".control")


def test_nodesets_drop_the_prefix_where_the_deck_wires_the_blocks():
    body = "xcore vdd 0 eaout gate top pb resume nouref_core\n.nodeset v(gate)=0.85\n.control\nop\n.endc\n"
    text = spice.with_nodesets(body, SEED)
    assert ".nodeset v(gate)=1.04" in text
    assert ".nodeset v(xcore.va)=0.742" in text
    assert "v(vdd)" not in text
    assert "v(gate)=0.85" not in text


def test_nodesets_that_fit_nothing_fail():
    body = "xcore vdd 0 eaout gate top pb resume nouref_core\n.control\nop\n.endc\n"
    with pytest.raises(spice.BenchError):
        spice.with_nodesets(body, {"vdd": 1.8})


def test_narrow_body_noise_takes_the_current_crowding():
    # w = 0.35 um: weff = 0.35 - 0.056 - 0.0672 * 0.34 = 0.2712 um
    text, _ = spice.with_body_noise("xr1 a b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50\n", 2000)
    body = 2000 * (50 - 0.0592) / 0.271152
    assert f"rxr1n xr1_noise 0 {body:.2f}" in text


def test_deck_restores_the_top_level_resistors(tmp_path):
    header_path = header(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nouref_core a b\nxr1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=1.41\n.ends\n")
    run = spice.Run(tmp_path, header_path, netlist)
    deck = run.deck("vsup a 0 1\n", "probe", body_noise=True)
    cells = (tmp_path / "probe.cells.spice").read_text()
    top = sum(1 for line in spice.TOP_LEVEL.read_text().split("\n") if "res_xhigh_po" in line and line.startswith("x"))
    assert top > 0 and run.count == 1 + top
    assert "xrtap1_noise" in cells
    assert str(spice.TOP_LEVEL) not in deck.read_text()


def sample_run(tmp_path, switch_lines):
    text = (CASES / "header_ff_hot.spice").read_text().replace("CASES", str(CASES))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nouref_core a b\n.ends\n")
    return spice.Run(folder=tmp_path, header=header(tmp_path, switch_lines + text), netlist=netlist)


def test_nominal_copy_switches_mismatch_off_and_leaves_the_sample(tmp_path):
    run = sample_run(tmp_path, ".param MC_MM_SWITCH=1\n")
    nominal = run.nominal()
    assert ".param MC_MM_SWITCH=0" in nominal.header and "MC_MM_SWITCH=1" not in nominal.header
    assert ".param MC_MM_SWITCH=1" in run.header
    assert nominal.temp == run.temp and nominal.folder == run.folder


@pytest.mark.parametrize("lines", ["", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n"])
def test_nominal_copy_needs_one_mismatch_switch(tmp_path, lines):
    with pytest.raises(spice.BenchError):
        sample_run(tmp_path, lines).nominal()


# ------------------------------------------------------------------------------
# Operating points: tolerance, body ends and capacitors
# ------------------------------------------------------------------------------

def test_nodesets_leave_out_kit_body_ends():
    body = "xdut vdd 0 vref t4 t3 t2 t1 t0 nouref\n.control\nop\n.endc\n"
    text = spice.with_nodesets(body, SEED | {"xdut.xbuf.xrpb1.t1": 1.2, "xdut.xcore.x7.t2": 0.6})
    assert ".nodeset v(xdut.gate)=1.04" in text
    assert ".t1)" not in text and ".t2)" not in text


def test_without_capacitors_drops_only_capacitor_lines():
    text = ("Cw0 EAOUT GATE 1.88e-16\nc1 a b\n+ 2e-15\nxc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
            "xr1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=1.41\n.subckt cell a b\n.ends\n")
    kept = spice.without_capacitors(text)
    assert not [line for line in kept.split("\n") if line[:1] in ("c", "C")]
    assert "xc1 a b sky130_fd_pr__cap_mim_m3_1" in kept and "xr1 a b 0" in kept and ".subckt cell a b" in kept


@pytest.mark.parametrize("analysis", ["ac dec 20 1 10meg", ".tran 1n 10u", "  noise v(vref) vsup dec 10 1 1meg",
                                      "dc vsup 0 1.8 0.1", "tran 1n 10u"])
def test_an_operating_point_deck_keeps_its_capacitors_when_it_runs_more(tmp_path, analysis):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nouref_core a b\nxr1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=1.41\n"
                       "Cw0 a b 1e-15\n.ends\n")
    run = spice.Run(tmp_path, header(tmp_path), netlist)
    with pytest.raises(spice.BenchError):
        run.deck(f"vsup a 0 1\n.control\nop\n{analysis}\n.endc\n", "probe", operating_point=True)


def test_an_operating_point_deck_loses_the_wire_capacitance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nouref_core a b\nxr1 a b 0 sky130_fd_pr__res_xhigh_po w=1.41 l=1.41\n"
                       "Cw0 a b 1e-15\n.ends\n")
    run = spice.Run(tmp_path, header(tmp_path), netlist)
    run.deck("vsup a 0 dc 1\n.control\nop\n.endc\n", "probe", operating_point=True)
    assert "Cw0" not in (tmp_path / "probe.cells.spice").read_text()
    run.deck("vsup a 0 dc 1\n.control\nop\n.endc\n", "probe2")
    assert "Cw0" in (tmp_path / "probe2.cells.spice").read_text()
