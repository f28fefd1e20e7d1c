"""Kit paths"""
import os
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"


class KitError(RuntimeError):
    pass


def kit_root(pdk_root=None, kit=KIT):
    # refuse any other kit before touching the disk
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported, only {KIT}")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist")
    return root


def kit_file(relative, pdk_root=None, kit=KIT):
    path = kit_root(pdk_root, kit) / relative
    if not path.is_file():
        raise KitError(f"kit file {path} does not exist")
    return path


def stdcell(kind, name=None, pdk_root=None, kit=KIT):
    """One file of the kit's sg13g2_stdcell library (gds, lef, lib, verilog, cdl, spice, doc)."""
    names = {
        "gds": "gds/sg13g2_stdcell.gds",
        "lef": "lef/sg13g2_stdcell.lef",
        "techlef": "lef/sg13g2_tech.lef",
        "verilog": "verilog/sg13g2_stdcell.v",
        "udp": "verilog/sg13g2_udp.v",
        "cdl": "cdl/sg13g2_stdcell.cdl",
        "spice": "spice/sg13g2_stdcell.spice",
        "celllist": "doc/sg13g2_stdcell.celllist",
        "lib_typ": "lib/sg13g2_stdcell_typ_1p20V_25C.lib",
        "lib_slow": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    }
    relative = name or names[kind]
    return kit_file(f"libs.ref/{LIBRARY}/{relative}", pdk_root, kit)


def drc_rule_table(pdk_root=None, kit=KIT):
    return kit_file("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json", pdk_root, kit)


def spiceinit(pdk_root=None, kit=KIT):
    return kit_file("libs.tech/ngspice/.spiceinit", pdk_root, kit)


def ngspice_model(name, pdk_root=None, kit=KIT):
    """One file of the kit's ngspice models, such as cornerMOSlv.lib."""
    return kit_file(f"libs.tech/ngspice/models/{name}", pdk_root, kit)
