from pathlib import Path

import pytest

from ogee import cdl, cli, netlist
from ogee.cells import lookup
from ogee.errors import OgeeError

CASES = Path(__file__).resolve().parent / "cases"
CELL = "og_tspc_dff_2"

# name: drain gate source bulk, model, W in um, fingers
DEVICES = {
    "MP1": ("n1 D VDD VDD", "sg13_lv_pmos", 0.64, 1),
    "MP2": ("X CLK n1 VDD", "sg13_lv_pmos", 0.64, 1),
    "MN1": ("X D VSS VSS", "sg13_lv_nmos", 0.50, 1),
    "MP3": ("Y CLK VDD VDD", "sg13_lv_pmos", 0.60, 1),
    "MN2": ("Y X n2 VSS", "sg13_lv_nmos", 0.76, 1),
    "MN3": ("n2 CLK VSS VSS", "sg13_lv_nmos", 0.76, 1),
    "MP4": ("QN Y VDD VDD", "sg13_lv_pmos", 0.84, 1),
    "MN4": ("QN Y n3 VSS", "sg13_lv_nmos", 0.30, 1),
    "MN5": ("n3 CLK VSS VSS", "sg13_lv_nmos", 0.30, 1),
    "MP5": ("Q QN VDD VDD", "sg13_lv_pmos", 2.24, 2),
    "MN6": ("Q QN VSS VSS", "sg13_lv_nmos", 1.48, 2),
}


def test_schematic_netlists_to_the_cell(tmp_path):
    path = netlist.netlist(CELL, out_dir=tmp_path)
    assert path == tmp_path / f"{CELL}.cdl"
    subckt = cdl.read(path, CELL)
    assert subckt.ports == ("D", "CLK", "Q", "VDD", "VSS")
    assert subckt.directions == {"D": "INPUT", "CLK": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}

    found = {device.name: device for device in subckt.devices}
    assert sorted(found) == sorted(DEVICES)
    for name, (nets, model, width, fingers) in DEVICES.items():
        device = found[name]
        assert (" ".join(device.nets), device.model) == (nets, model), name
        assert device.params["w"] == pytest.approx(width * 1e-6), name
        assert device.params["l"] == pytest.approx(0.13e-6), name
        assert device.params["ng"] == fingers, name

    text = path.read_text()
    assert "MP5 Q QN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1" in text
    assert "MN4 QN Y n3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1" in text


def test_ports_follow_the_cell_table(tmp_path):
    # Without a symbol next to it, xschem orders the ports as the pins appear
    # in the schematic, so we move the pins to the end in reverse order.
    lines = lookup(CELL).schematic.read_text().splitlines()
    pins = [line for line in lines if line.startswith(("C {ipin", "C {opin", "C {iopin"))]
    assert len(pins) == 5
    reversed_pins = tmp_path / "reversed.sch"
    reversed_pins.write_text("\n".join([line for line in lines if line not in pins] + pins[::-1]) + "\n")

    path = netlist.netlist(CELL, schematic=reversed_pins, out_dir=tmp_path)
    text = path.read_text()
    assert f".SUBCKT {CELL} D CLK Q VDD VSS\n" in text
    assert "*.PININFO D:I CLK:I Q:O VDD:B VSS:B\n" in text


def test_unknown_cell_fails(capsys):
    assert cli.main(["netlist", "nokit_cell"]) != 0
    assert "nokit_cell" in capsys.readouterr().err


def test_missing_schematic_fails(tmp_path):
    absent = tmp_path / "absent.sch"
    with pytest.raises(OgeeError) as error:
        netlist.netlist(CELL, schematic=absent, out_dir=tmp_path)
    assert str(absent) in str(error.value)


@pytest.mark.parametrize("schematic, message", [
    ("netlist_garbled.sch", r"xschem exited with status \d+ on .*netlist_garbled\.sch, see .*xschem\.log"),
    ("netlist_wrong_ports.sch", "ports are A Y VDD VSS, expected D CLK Q VDD VSS"),
])
def test_bad_schematic_fails_and_leaves_netlist(tmp_path, sentinel, schematic, message):
    target = sentinel(tmp_path / f"{CELL}.cdl")
    with pytest.raises(OgeeError, match=message):
        netlist.netlist(CELL, schematic=CASES / schematic, out_dir=tmp_path)
    assert target.read_bytes() == b"earlier output\n"


def test_missing_symbol_fails(tmp_path):
    text = lookup(CELL).schematic.read_text().replace("sg13_lv_nmos.sym", "nokit_nmos.sym", 1)
    broken = tmp_path / "broken.sch"
    broken.write_text(text)
    with pytest.raises(OgeeError, match="could not find a symbol"):
        netlist.netlist(CELL, schematic=broken, out_dir=tmp_path)
    assert not (tmp_path / f"{CELL}.cdl").exists()


def test_xschem_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OgeeError, match="xschem is not on PATH"):
        netlist.netlist(CELL, out_dir=tmp_path)


def test_empty_home_works(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    path = netlist.netlist(CELL, out_dir=tmp_path / "out")
    assert (home / ".xschem").is_dir()
    assert len(cdl.read(path, CELL).devices) == 11
