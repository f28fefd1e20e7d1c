"""Kit paths"""
import pytest

from ilex import kit


def test_kit_files_found():
    print("reading the kit's stdcell files")
    for kind in ("gds", "lef", "verilog", "cdl", "celllist", "lib_typ", "lib_slow"):
        assert kit.stdcell(kind).is_file()
    assert kit.drc_rule_table().is_file()
    assert kit.spiceinit().is_file()


def test_wrong_kit_is_named():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root(kit="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.stdcell("gds", kit="nokit")


def test_missing_kit_folder_is_named(tmp_path):
    with pytest.raises(kit.KitError, match=str(tmp_path)):
        kit.kit_root(pdk_root=tmp_path)


def test_missing_kit_file_is_named(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(kit.KitError, match="sg13g2_stdcell.gds"):
        kit.stdcell("gds", pdk_root=tmp_path)
