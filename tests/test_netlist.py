# ----------------------------------------------------------------------------
# test_netlist.py  Tests of the CDL reader and folding
# ----------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import pytest

from hazel_ring.engine.netlist import Cell, Device, NetlistError, fold, read_cdl

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlist"
CELLS = ROOT / "cdl"


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, line, words", [
    ("narrow_nfet",     6, "0.415"),
    ("long_channel",    7, "L=0.16"),
    ("unknown_model",   7, "sky130_fd_pr__pfet_01v8"),
    ("missing_vpb",     4, "VPB"),
    ("port_order",      4, "order"),
    ("missing_pininfo", 4, "PININFO"),
    ("supply_case",     6, "vgnd"),
    ("garbled_width",   6, "w=0.6.5"),
])
def test_refused(case, line, words):
    path = CASES / f"{case}.cdl"
    with pytest.raises(NetlistError) as caught:
        read_cdl(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert words in str(caught.value)


def test_minimum_width_accepted():
    cell = read_cdl(CASES / "minimum_nfet.cdl")
    assert [(device.name, device.w, device.l) for device in cell.devices] == [
        ("XMN0", 0.42, 0.15), ("MMP0", 0.97, 0.15)]


def test_inverter():
    cell = read_cdl(CELLS / "ha_inv_1.cdl")
    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert (cell.inputs, cell.outputs) == (("A",), ("Y",))
    assert [(device.kind, device.w) for device in cell.devices] == [("n", 0.65), ("p", 0.97)]


def test_bxfa_adder():
    cell = read_cdl(CELLS / "ha_fa_bxfa_1.cdl")
    assert cell.ports == ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
    assert (cell.inputs, cell.outputs) == (("A", "B", "CIN"), ("COUT", "SUM"))
    assert len(cell.devices) == 8
    assert "CIN" not in {device.gate for device in cell.devices}
    assert cell.nets() == tuple(sorted(cell.ports + ("an", "bn")))


# ----------------------------------------------------------------------------
# Folding
# ----------------------------------------------------------------------------

def single(kind, width_nm):
    device = Device(name="XM0", kind=kind, model="", drain="Y", gate="A", source="VGND",
                    bulk="VNB", w=width_nm / 1000, l=0.15, line=7)
    return Cell(name="single", ports=(), inputs=(), outputs=(), devices=(device,),
                path="single.cdl")


@pytest.mark.parametrize("limit_nm", [650, 700, 750, 800, 900, 1000])
def test_fold_sweep(limit_nm):
    for width_nm in range(420, 4001, 5):
        count = math.ceil(width_nm / limit_nm)
        if width_nm // 5 // count * 5 < 420:
            with pytest.raises(NetlistError, match="^single.cdl:7: "):
                fold(single("n", width_nm), limit_nm / 1000, 1.0)
            continue

        fingers = fold(single("n", width_nm), limit_nm / 1000, 1.0).devices
        widths = [round(finger.w * 1000) for finger in fingers]
        assert len(fingers) == count
        assert all(abs(finger.w * 1000 - nm) < 1e-6 and nm % 5 == 0
                   for finger, nm in zip(fingers, widths))
        assert sum(widths) == width_nm
        assert 420 <= min(widths) and max(widths) <= limit_nm
        assert max(widths) - min(widths) <= 5
        if count > 1:
            assert [finger.name for finger in fingers] == [f"XM0_f{i}" for i in range(count)]


def test_fold_keeps_order_and_terminals():
    cell = read_cdl(CELLS / "ha_inv_1.cdl")
    wide = replace(cell, devices=(replace(cell.devices[0], w=1.3), cell.devices[1]))
    folded = fold(wide, 0.65, 1.0)
    assert [(device.name, device.w) for device in folded.devices] == [
        ("XMN0_f0", 0.65), ("XMN0_f1", 0.65), ("XMP0", 0.97)]
    assert {device.terminals() for device in folded.devices[:2]} == {("Y", "A", "VGND", "VNB")}


def test_fold_too_narrow():
    with pytest.raises(NetlistError, match="^single.cdl:7: .*under"):
        fold(single("n", 550), 0.5, 0.5)
