"""Clock-to-Q of ilex_dfsei_1 against sg13g2_dfrbp_1"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from ilex import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "speed.sp"
KIT_CELLS = ("sg13g2_dfrbp_1", "sg13g2_inv_1")
DELAYS = ("ilex_rise_ps", "ilex_fall_ps", "kit_rise_ps", "kit_fall_ps")
FIGURES = DELAYS + ("settle_rise_ps", "settle_fall_ps")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SpeedError(RuntimeError):
    pass


# ratio

def read_delays(text):
    """The four clock-to-Q delays (ps) that the deck echoed, each exactly once and positive."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in DELAYS:
            continue
        name, value = match.groups()
        if name in found:
            raise SpeedError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise SpeedError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise SpeedError(f"{name} = {value} is not a positive delay")
        found[name] = number
    missing = [name for name in DELAYS if name not in found]
    if missing:
        raise SpeedError(f"no {', '.join(missing)} in the bench output")
    return found


def ratios(delays):
    rise = delays["ilex_rise_ps"] / delays["kit_rise_ps"]
    fall = delays["ilex_fall_ps"] / delays["kit_fall_ps"]
    return {"rise_ratio": rise, "fall_ratio": fall, "clock_to_q_ratio": max(rise, fall)}


def ratio_main(argv):
    """Print the ratios of one run's output (default: run.log in SIGNOFF_DIR); 1 when a delay is unusable."""
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise SpeedError(f"no bench output at {log}")
        figures = ratios(read_delays(log.read_text(errors="replace")))
    except SpeedError as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


# runs outside signoff, for studies and tests

def kit_netlists(folder):
    """The kit cells as signoff extracts them, so that they match what the speed bench simulates."""
    folder = Path(folder)
    paths = [folder / "kit" / f"{name}.spice" for name in KIT_CELLS]
    if all(path.is_file() for path in paths):
        return paths
    result = subprocess.run(["signoff", "extract", "signoff/ilex.toml", *KIT_CELLS, "--to", str(folder / "kit"),
                             "--out", str(folder / "kit_log")], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not all(path.is_file() for path in paths):
        raise SpeedError(f"signoff extract of the kit cells failed: {(result.stderr or result.stdout).strip()}")
    return paths


def run(folder, corner, dut, kit_paths):
    """Figures of one run at CORNER with DUT (SPICE text of ilex_dfsei_1) in FOLDER."""
    deck = spice.bench_deck(DECK, corner, ["dut.sp", *kit_paths])
    values = spice.simulate(folder, deck, FIGURES, {"dut.sp": dut})
    values.update(ratios(read_delays((Path(folder) / "ngspice.out").read_text())))
    return values
