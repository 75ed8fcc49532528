import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_blocks as blocks  # noqa: E402

CASES = ROOT / "tests/cases"
UNIT = (8.12e-6, 8.12e-6)


# SPICE TEXT

@pytest.mark.parametrize("text, value", [("8.12u", 8.12e-6), ("3f", 3e-15), ("1.5E-15", 1.5e-15),
                                         ("10Meg", 1e7), ("2.16947e-14", 2.16947e-14), ("1k", 1e3)])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(blocks.BlockError):
        blocks.spice_number("u8")


def test_capacitors_in_parallel_add_in_either_order():
    units, plain = blocks.capacitors(blocks.subcircuit_lines((CASES / "model_blocks_core.spice").read_text(), "core"))
    values = {UNIT: 100e-15, (5.1e-6, 5.1e-6): 40e-15}
    assert blocks.capacitance(units, plain, values, "tp", "bp") == pytest.approx(202.5e-15)
    assert blocks.capacitance(units, plain, values, "bp", "tp") == pytest.approx(202.5e-15)
    assert blocks.capacitance(units, plain, values, "sp", "cip") == pytest.approx(301.5e-15)
    assert blocks.capacitance(units, plain, values, "sn", "cin") == pytest.approx(300e-15)
    assert blocks.capacitance(units, plain, values, "tn", "bn") == pytest.approx(200e-15)


def test_missing_capacitor_fails():
    units, plain = blocks.capacitors(blocks.subcircuit_lines((CASES / "model_blocks_core.spice").read_text(), "core"))
    with pytest.raises(blocks.BlockError):
        blocks.capacitance(units, plain, {UNIT: 1e-13}, "tp", "sp")
    with pytest.raises(blocks.BlockError):
        blocks.subcircuit_lines((CASES / "model_blocks_core.spice").read_text(), "int1_core")


def test_summing_node_from_feedback_factor():
    # Ci 1.2 pF, Cs 0.4 pF, Cp 0.4 pF: beta = 1.2 / 2.0
    assert blocks.summing_node(0.6, 0.4e-12, 1.2e-12) == pytest.approx(0.4e-12)
    assert blocks.summing_node(0.75, 0.4e-12, 1.2e-12) == pytest.approx(0.0, abs=1e-27)
    with pytest.raises(blocks.BlockError):
        blocks.summing_node(-1, 0.4e-12, 1.2e-12)


# OUTPUT READING

def test_ota1_loop_tables_and_figures():
    output = (CASES / "model_blocks_ota1_loop.log").read_text()
    table = blocks.vectors(output)
    assert len(table["ugf"]) == len(table["beta"]) == 16
    first = blocks.first_ota(output, 0.4e-12, 1.2e-12)
    # phi2 cases: the lower of chop low and high
    assert first["four"]["crossover_hz"] == pytest.approx(2.334885e7)
    assert first["one"]["crossover_hz"] == pytest.approx(6.109282e6)
    assert first["four"]["feedback"] == pytest.approx(0.5857914)
    assert first["one"]["feedback"] == pytest.approx(0.6026386)
    assert first["four"]["gain_db"] == pytest.approx(64.064531133)
    assert first["one"]["gain_db"] == pytest.approx(64.070167623)


def test_ota1_loop_without_feedback_vector_fails():
    output = (CASES / "model_blocks_ota1_loop.log").read_text().replace("Index   beta", "Index   other")
    with pytest.raises(blocks.BlockError):
        blocks.first_ota(output, 0.4e-12, 1.2e-12)


def test_comparator_trip_on_u():
    output = "summer_gain = 0.0625\noffset_mv = -2.5\ndecide_ns = 3.1\n"
    assert blocks.comparator(output)["trip_v"] == pytest.approx(-0.04)
    with pytest.raises(blocks.BlockError):
        blocks.comparator("summer_gain = 0.0625\n")


def test_second_ota_needs_its_figures():
    output = "gain_db = 59.3\nugf_phi2_mhz = 8.0\nbeta_phi2 = 0.5\n"
    second = blocks.second_ota(output, 0.1e-12, 0.3e-12)
    assert second["crossover_hz"] == pytest.approx(8e6)
    assert second["parasitic"] == pytest.approx(0.2e-12)
    with pytest.raises(blocks.BlockError):
        blocks.second_ota("gain_db = 59.3\nugf_phi2_mhz = 8.0\n", 0.1e-12, 0.3e-12)


# DECKS

def test_assembled_deck_takes_the_core_from_the_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /nowhere/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt int1_core a b\n.ends int1_core\n")
    text = blocks.assemble(blocks.BENCHES["ota1_loop"], header, netlist)
    lines = text.splitlines()
    assert lines[0].startswith("*") and lines[1] == f".include {header}" and lines[2] == f".include {netlist}"
    assert "circuits/int1_core.spice" not in text
    assert f".include {ROOT}/circuits/int1.spice" in text
    assert "$ROOT" not in text


def test_period_from_the_conversion_deck():
    assert blocks.design_period() == pytest.approx(666.667e-9)


@pytest.mark.parametrize("body", ["v1 a 0 dc 1\n.control\nop\nprint v(nowhere)\n.endc\n",
                                  "x1 a 0 nothing_here\nv1 a 0 dc 1\n.control\nop\n.endc\n"])
def test_failing_deck_fails(tmp_path, body):
    with pytest.raises(blocks.BlockError):
        blocks.run_deck("broken", f"* broken\n{body}.end\n", tmp_path)


def test_working_deck_passes(tmp_path):
    output = blocks.run_deck("divider", "* divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\n"
                             "let half = v(b)\necho tap = $&half\n.endc\n.end\n", tmp_path)
    assert blocks.figures(output)["tap"] == pytest.approx(0.75)
