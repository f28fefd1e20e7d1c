"""Shared test inputs"""
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from ilex import frame, rules

ROOT = Path(__file__).resolve().parent.parent
ONE_FINGER_TEST = "test_miss_flipflop_with_one_finger_master_pmos"
STEPS = ("rules", "frame", "export", "sticks")


@pytest.fixture(scope="session")
def kit_files(tmp_path_factory):
    """rules.json and frame.json made by the project's own steps from the kit, once for the session."""
    folder = tmp_path_factory.mktemp("kit")
    print("writing rules.json and frame.json from the kit")
    assert rules.main(["--out", str(folder / "rules.json")]) == 0
    assert frame.main(["--out", str(folder / "frame.json"), "--report", str(folder / "frame.txt")]) == 0
    return folder / "rules.json", folder / "frame.json"


class OneFinger:
    """Sticks of ilex_dfsei_1 with its master C-element PMOS at one finger, run in the background."""

    def __init__(self, folder):
        self.folder = folder
        cells = folder / "cells"
        cells.mkdir()
        text = (ROOT / "cells" / "ilex_dfsei_1.py").read_text()
        if not re.search(r'"master": \{[^}]*"p_fingers": 2', text):
            raise RuntimeError("the master PMOS of cells/ilex_dfsei_1.py is no longer two fingers")

        # drop the key after SIZES, so every other size still comes from the cell file
        change = '\nSIZES["master"] = {key: value for key, value in SIZES["master"].items() if key != "p_fingers"}\n'
        head, tail = text.split("\n\ndef build(", 1)
        (cells / "ilex_dfsei_1.py").write_text(head + "\n" + change + "\n\ndef build(" + tail)

        # each step keeps its output and exit code, and a failed step stops the chain
        commands = {
            "rules": f".venv/bin/python -m ilex.rules --out {folder}/rules.json",
            "frame": f".venv/bin/python -m ilex.frame --out {folder}/frame.json --report {folder}/frame.txt",
            "export": f".venv-hdl21/bin/python -m ilex.export ilex_dfsei_1 --cells {cells} "
                      f"--cdl {folder}/ilex_dfsei_1.cdl --json {folder}/ilex_dfsei_1.json",
            "sticks": f".venv/bin/python -m ilex.sticks {folder}/ilex_dfsei_1.cdl --out {folder}/out.json "
                      f"--rules {folder}/rules.json --frame {folder}/frame.json "
                      f"--cell-json {folder}/ilex_dfsei_1.json",
        }
        script = ["export PYTHONPATH=."]
        for step in STEPS:
            script.append(f"{commands[step]} > {folder}/{step}.out 2> {folder}/{step}.err; "
                          f"code=$?; echo $code > {folder}/{step}.rc; [ $code -eq 0 ] || exit 0")
        self.process = subprocess.Popen(["bash", "-c", "\n".join(script)], cwd=ROOT)

    def wait(self):
        """Exit code and standard error of each step that ran, in order."""
        self.process.wait()
        found = {}
        for step in STEPS:
            if (self.folder / f"{step}.rc").is_file():
                found[step] = (int((self.folder / f"{step}.rc").read_text()),
                               (self.folder / f"{step}.err").read_text())
        return found

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        shutil.rmtree(self.folder, ignore_errors=True)


def pytest_collection_finish(session):
    # Start the one-finger flip-flop's sticks as soon as its test is collected. It runs for minutes on
    # one core, so the other tests go on beside it.
    if any(item.name == ONE_FINGER_TEST for item in session.items):
        print(f"starting the sticks of the one-finger flip-flop for {ONE_FINGER_TEST}")
        session.config.one_finger = OneFinger(Path(tempfile.mkdtemp(prefix="ilex_one_finger_")))


def pytest_sessionfinish(session):
    job = getattr(session.config, "one_finger", None)
    if job is not None:
        job.stop()


@pytest.fixture
def one_finger(request):
    job = getattr(request.config, "one_finger", None)
    assert job is not None, "the one-finger sticks run was not started when the tests were collected"
    return job
