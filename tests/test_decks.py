# ----------------------------------------------------------------------------
# test_decks.py          tests of deck composition at the corner
# ----------------------------------------------------------------------------
import pytest

from tenon import decks

LIBRARY = """* made-up library
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
m1 Y A VGND VNB nfet
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
m1 X A VGND VNB nfet
.ends
"""


def files(tmp_path, deck_text):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n.param cycles=64\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    library = tmp_path / "library.spice"
    library.write_text(LIBRARY)
    return deck, header, netlist, library


def test_header_parameters_replace_the_deck_own(tmp_path):
    deck, header, netlist, library = files(
        tmp_path, "title line\n.param cycles = 30\n.param edge = 100p\n.include $ROOT/x.spice\n")
    (tmp_path / "x.spice").write_text("* nothing\n")
    text = decks.compose(deck, header, netlist, tmp_path, library)
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert ".param cycles=64" in lines and ".param cycles = 30" not in lines
    assert ".param edge = 100p" in lines
    assert f".include {tmp_path}/x.spice" in lines


def test_kit_cells_of_included_files_are_copied(tmp_path):
    deck, header, netlist, library = files(tmp_path, "title\n.include $ROOT/top.spice\n")
    (tmp_path / "top.spice").write_text("x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\n")
    text = decks.compose(deck, header, netlist, tmp_path, library)
    kit = (tmp_path / "kit_cells.spice").read_text()
    assert ".subckt sky130_fd_sc_hd__inv_1" in kit and "buf_1" not in kit
    assert f".include {tmp_path}/kit_cells.spice" in text


def test_missing_kit_cell_or_library_fails(tmp_path):
    deck, header, netlist, library = files(tmp_path, "title\nx1 a y sky130_fd_sc_hd__nand9_1\n")
    with pytest.raises(ValueError):
        decks.compose(deck, header, netlist, tmp_path, library)
    with pytest.raises(ValueError):
        decks.compose(deck, header, netlist, tmp_path)
