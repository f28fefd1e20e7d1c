"""Shared test inputs"""
import pytest

from ilex import frame, rules


@pytest.fixture(scope="session")
def kit_files(tmp_path_factory):
    """rules.json and frame.json made by the project's own steps from the kit, once for the session."""
    folder = tmp_path_factory.mktemp("kit")
    print("writing rules.json and frame.json from the kit")
    assert rules.main(["--out", str(folder / "rules.json")]) == 0
    assert frame.main(["--out", str(folder / "frame.json"), "--report", str(folder / "frame.txt")]) == 0
    return folder / "rules.json", folder / "frame.json"
