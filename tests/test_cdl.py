"""CDL reader"""
from pathlib import Path

import pytest

from ilex import cdl, kit

CASES = Path(__file__).parent / "cases" / "cdl"


def test_inverter_reads_with_continuation():
    cell = cdl.read(CASES / "inv.cdl")
    assert cell.name == "ilex_try_inv_1"
    assert cell.ports == ["Y", "A", "VDD", "VSS"]
    pmos = [d for d in cell.devices if d.kind == "pmos"][0]
    assert (pmos.w, pmos.l, pmos.ng) == (pytest.approx(1.12), pytest.approx(0.13), 1)
    nmos = [d for d in cell.devices if d.kind == "nmos"][0]
    assert nmos.w == pytest.approx(0.74)


def test_lengths():
    assert cdl.length_um("740.00n", "x") == pytest.approx(0.74)
    assert cdl.length_um("1.12u", "x") == pytest.approx(1.12)
    assert cdl.length_um("1.12e-6", "x") == pytest.approx(1.12)
    with pytest.raises(cdl.CdlError, match="here"):
        cdl.length_um("wide", "here")


@pytest.mark.parametrize("text", ["1e999", "-0.5u", "0n"])
def test_length_that_is_no_size_is_named(text):
    with pytest.raises(cdl.CdlError, match="is not a positive size"):
        cdl.length_um(text, "here")


def test_huge_finger_count_is_named(tmp_path):
    path = tmp_path / "huge.cdl"
    path.write_text(".SUBCKT huge Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1e999\n.ENDS\n")
    with pytest.raises(cdl.CdlError, match="huge.cdl"):
        cdl.read(path)


def test_garbled_cdl_is_named():
    with pytest.raises(cdl.CdlError, match="garbled.cdl:3"):
        cdl.read(CASES / "garbled.cdl")


def test_missing_file_is_named(tmp_path):
    with pytest.raises(cdl.CdlError, match="none.cdl"):
        cdl.read(tmp_path / "none.cdl")


def test_unknown_model_and_open_subckt(tmp_path):
    path = tmp_path / "odd.cdl"
    path.write_text(".SUBCKT a Y A VDD VSS\nMN0 Y A VSS VSS nfet w=1u l=1u\n.ENDS\n")
    with pytest.raises(cdl.CdlError, match="nfet"):
        cdl.read(path)
    path.write_text(".SUBCKT a Y A VDD VSS\n")
    with pytest.raises(cdl.CdlError, match="no .ENDS"):
        cdl.read(path)


def test_kit_netlist_reads_whole():
    print("reading every subcircuit of the kit's CDL")
    cells = cdl.parse(kit.stdcell("cdl").read_text(), "kit")
    assert len(cells) == 84
    a22oi = cells["sg13g2_a22oi_1"]
    assert len(a22oi.devices) == 8
    assert cells["sg13g2_antennanp"].others


def test_binary_file_is_named(tmp_path):
    path = tmp_path / "binary.cdl"
    path.write_bytes(b"\x00\xff\xfe garbage")
    with pytest.raises(cdl.CdlError, match="binary.cdl"):
        cdl.read(path)


def test_pininfo_is_read():
    cell = cdl.read(CASES / "inv.cdl")
    assert cell.pininfo == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}


def test_bad_pininfo_is_named(tmp_path):
    path = tmp_path / "pins.cdl"
    path.write_text(".SUBCKT a Y A VDD VSS\n*.PININFO A:X Y:O\n.ENDS\n")
    with pytest.raises(cdl.CdlError, match="pins.cdl:2.*A:X"):
        cdl.read(path)
    path.write_text(".SUBCKT a Y A VDD VSS\n*.PININFO B:I\n.ENDS\n")
    with pytest.raises(cdl.CdlError, match="B, which is no port"):
        cdl.read(path)
