"""Cell export"""
import json
import os
import subprocess
from pathlib import Path

import pytest

from ilex import cdl

ROOT = Path(__file__).resolve().parent.parent
HDL_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"

DEVICE_DUMP = """
import importlib.util, json, sys
spec = importlib.util.spec_from_file_location("cell", sys.argv[1])
source = importlib.util.module_from_spec(spec)
spec.loader.exec_module(source)
module = getattr(source, sys.argv[2])
rows = []
for instance in module.instances.values():
    conns = instance.of.module.name, *(instance.conns[t].name for t in "dgsb")
    params = instance.of.params
    rows.append([*conns, float(params.w), float(params.l), int(params.m), int(params.ng)])
print(json.dumps(rows))
"""

INVERTER = '''"""Test inverter"""
import hdl21
from ihp_hdl21.primitives import {nmos}, LV_PMOS, IhpMosParams

description = {description}

cell = hdl21.Module(name="{name}")
cell.add(hdl21.Output(name="Y"))
cell.add(hdl21.Input(name="A"))
cell.add(hdl21.Port(name="VDD"))
cell.add(hdl21.Port(name="VSS"))
cell.add(hdl21.Signal(name="mid"))
cell.add({nmos}(IhpMosParams(w=0.74, l={length}))(d=cell.Y, g=cell.A, s=cell.VSS, b=cell.VSS), name="n")
cell.add(LV_PMOS(IhpMosParams(w=1.12, l=0.13))(d=cell.Y, g=cell.A, s=cell.VDD, b=cell.VDD), name="p")
'''
GOOD = {"kind": "combinational", "function": {"Y": "!A"}, "labels": ["mid"]}


def export(cell, folder, cells=ROOT / "cells"):
    print(f"exporting {cell} from {cells}")
    return subprocess.run(
        [str(HDL_PYTHON), "-m", "ilex.export", cell, "--cdl", str(folder / f"{cell}.cdl"),
         "--json", str(folder / f"{cell}.json"), "--cells", str(cells)],
        cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)


def write_inverter(folder, name="ilex_testinv_1", nmos="LV_NMOS", description=GOOD, length=0.13):
    path = folder / f"{name}.py"
    path.write_text(INVERTER.format(name=name, nmos=nmos, description=repr(description), length=length))
    return path


def test_flipflop_reads_back_and_matches_the_module(tmp_path):
    result = export("ilex_dfsei_1", tmp_path)
    assert result.returncode == 0, result.stderr

    text = (tmp_path / "ilex_dfsei_1.cdl").read_text().splitlines()
    assert text[0].startswith("* ilex.export from ") and text[0].endswith("cells/ilex_dfsei_1.py")
    assert text[1] == ".SUBCKT ilex_dfsei_1 Q CLK D VDD VSS"
    assert text[2] == "*.PININFO CLK:I D:I Q:O VDD:B VSS:B"
    assert text[-1] == ".ENDS"
    subckt = cdl.read(tmp_path / "ilex_dfsei_1.cdl", "ilex_dfsei_1")
    print(f"read back {len(subckt.devices)} devices")

    # walk the module in its own venv, apart from the exporter
    dump = subprocess.run([str(HDL_PYTHON), "-c", DEVICE_DUMP, str(ROOT / "cells" / "ilex_dfsei_1.py"), "ilex_dfsei_1"],
                          cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert dump.returncode == 0, dump.stderr
    module = sorted((m, d, g, s, b, round(w, 4), round(l, 4), mult, ng)
                    for m, d, g, s, b, w, l, mult, ng in json.loads(dump.stdout))
    read = sorted((x.model, x.drain, x.gate, x.source, x.bulk, round(x.w, 4), round(x.l, 4), x.m, x.ng)
                  for x in subckt.devices)
    assert read == module

    record = json.loads((tmp_path / "ilex_dfsei_1.json").read_text())
    assert record["generator"] == "ilex.export"
    assert record["ports"] == ["Q", "CLK", "D", "VDD", "VSS"]
    assert record["inputs"] == ["CLK", "D"] and record["outputs"] == ["Q"]
    assert record["drive"] == 1 and record["kind"] == "flipflop"
    assert record["function"] == {"Q": "IQ"}
    assert record["ff"] == {"clocked_on": "CLK", "next_state": "D"}
    assert record["transistors"] == len(subckt.devices)
    assert {"h", "hr", "hb", "hbr", "x", "xr", "xb", "xbr", "clkb_a", "clkb_b"} <= set(record["labels"])
    assert set(record["labels"]) <= subckt.nets()
    assert isinstance(record["metal2"], str) and record["metal2"].strip()


def test_flipflop_sizes_fit_the_row(tmp_path):
    # widest fingers that leave a gate contact track between the rows, only the keepers are long
    assert export("ilex_dfsei_1", tmp_path).returncode == 0
    for device in cdl.read(tmp_path / "ilex_dfsei_1.cdl").devices:
        finger = device.w / device.ng
        print(device.name, device.kind, device.w, device.ng, device.l)
        assert 0.15 <= finger <= (1.20 if device.kind == "pmos" else 0.84) + 1e-9
        assert device.l == pytest.approx(0.26 if device.w == pytest.approx(0.15) else 0.13)


def test_combinational_cell_in_kit_port_order(tmp_path):
    write_inverter(tmp_path)
    result = export("ilex_testinv_1", tmp_path, cells=tmp_path)
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "ilex_testinv_1.json").read_text())
    assert record["ports"] == ["Y", "A", "VDD", "VSS"]
    assert record["kind"] == "combinational" and "ff" not in record
    lines = (tmp_path / "ilex_testinv_1.cdl").read_text().splitlines()
    assert lines[3] == "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1"
    assert lines[4] == "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1"


def test_garbled_cell_file_names_the_file(tmp_path):
    path = write_inverter(tmp_path)
    path.write_text(path.read_text().replace('name="n")', 'name="n"'))
    result = export("ilex_testinv_1", tmp_path, cells=tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert str(path) in result.stderr and "syntax error" in result.stderr
    assert not (tmp_path / "ilex_testinv_1.cdl").exists()


def test_missing_description_names_the_file(tmp_path):
    path = write_inverter(tmp_path)
    path.write_text(path.read_text().replace("description = ", "declared = "))
    result = export("ilex_testinv_1", tmp_path, cells=tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert str(path) in result.stderr and "description" in result.stderr


def test_unknown_device_names_the_file(tmp_path):
    path = write_inverter(tmp_path, nmos="HV_NMOS", length=0.45)
    result = export("ilex_testinv_1", tmp_path, cells=tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert str(path) in result.stderr and "sg13_hv_nmos" in result.stderr


def test_description_that_misses_an_output_fails(tmp_path):
    path = write_inverter(tmp_path, description={"kind": "combinational", "function": {"X": "!A"}})
    result = export("ilex_testinv_1", tmp_path, cells=tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0 and str(path) in result.stderr


def test_missing_cell_file_fails(tmp_path):
    result = export("ilex_nothere_1", tmp_path, cells=tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0 and str(tmp_path / "ilex_nothere_1.py") in result.stderr


@pytest.mark.parametrize("key, says", [("labels", "labels nowhere are not inner nets"),
                                       ("route_first", "route_first names nowhere, which are not nets of the cell")])
def test_description_naming_a_missing_net_stops(tmp_path, key, says):
    path = write_inverter(tmp_path, description=dict(GOOD, **{key: ["nowhere"]}))
    result = export("ilex_testinv_1", tmp_path, cells=tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert str(path) in result.stderr and says in result.stderr


def test_route_first_reaches_the_cell_json(tmp_path):
    write_inverter(tmp_path, description=dict(GOOD, route_first=["Y", "mid"]))
    result = export("ilex_testinv_1", tmp_path, cells=tmp_path)
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "ilex_testinv_1.json").read_text())
    assert record["route_first"] == ["Y", "mid"]


def test_metal2_reason_reaches_the_cell_json(tmp_path):
    reason = "the test inverter keeps a free Metal2 landing above every pad"
    write_inverter(tmp_path, description=dict(GOOD, metal2=reason))
    result = export("ilex_testinv_1", tmp_path, cells=tmp_path)
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "ilex_testinv_1.json").read_text())
    print(f"metal2: {record['metal2']}")
    assert record["metal2"] == reason


def test_cell_without_metal2_has_no_reason(tmp_path):
    write_inverter(tmp_path)
    result = export("ilex_testinv_1", tmp_path, cells=tmp_path)
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "ilex_testinv_1.json").read_text())
    print(f"keys: {sorted(record)}")
    assert "metal2" not in record and "kit_cell" not in record


@pytest.mark.parametrize("reason", ["", "   ", True, 53, ["straps"]])
def test_metal2_that_is_no_reason_stops(tmp_path, reason):
    path = write_inverter(tmp_path, description=dict(GOOD, metal2=reason))
    result = export("ilex_testinv_1", tmp_path, cells=tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert str(path) in result.stderr and "description metal2 must give the reason" in result.stderr
    assert not (tmp_path / "ilex_testinv_1.json").exists()


def test_kit_cell_reaches_the_cell_json(tmp_path):
    write_inverter(tmp_path, description=dict(GOOD, kit_cell="sg13g2_inv_1"))
    result = export("ilex_testinv_1", tmp_path, cells=tmp_path)
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "ilex_testinv_1.json").read_text())
    print(f"kit_cell: {record['kit_cell']}")
    assert record["kit_cell"] == "sg13g2_inv_1"


@pytest.mark.parametrize("kit_cell", ["", "sg13g2_inv_1 sg13g2_inv_2", 1, ["sg13g2_inv_1"]])
def test_kit_cell_that_names_no_cell_stops(tmp_path, kit_cell):
    path = write_inverter(tmp_path, description=dict(GOOD, kit_cell=kit_cell))
    result = export("ilex_testinv_1", tmp_path, cells=tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert str(path) in result.stderr and "description kit_cell must name one kit cell" in result.stderr
    assert not (tmp_path / "ilex_testinv_1.json").exists()
