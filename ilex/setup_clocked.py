"""Setup of the clocked bench against the Liberty"""
import argparse
import os
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

from ilex import liberty, spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ilex.toml"
EDGES = ("rise", "fall")
FIGURES = ("slew_ps",) + tuple(f"{kind}_{edge}{unit}" for edge in EDGES
                               for kind, unit in (("reference", "_ps"), ("setup", "_ps"), ("bracket", "")))
# the Liberty's setup is met when the bench lies within 5 % of it or 2 ps
SHARE = 0.05
FLOOR_PS = 2.0
# the Liberty's first slew index must be the bench's ramp within this share
SLEW_SHARE = 0.01


class SetupError(RuntimeError):
    pass


def read_figures(text, where):
    """The figures that the deck echoed, each once, from a run with no ngspice error and with both brackets held."""
    try:
        found = spice.read_values(text.splitlines(), where, FIGURES)
    except spice.SpiceError as error:
        raise SetupError(str(error)) from None
    for edge in EDGES:
        if found[f"bracket_{edge}"] != 1:
            raise SetupError(f"D {edge}: an offset of 0 did not fail or the bracket's upper end did not pass")
        if found[f"reference_{edge}_ps"] <= 0 or found[f"setup_{edge}_ps"] <= 0:
            raise SetupError(f"D {edge}: the reference or the setup is not positive")
    return found


def liberty_path(config, corner):
    """The first Liberty file of CORNER in the sign-off configuration."""
    config = Path(config)
    if not config.is_file():
        raise SetupError(f"configuration {config} does not exist")
    try:
        entries = tomllib.loads(config.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"configuration {config} cannot be read: {error}") from None
    found = [entry for entry in entries if entry.get("name") == corner]
    if len(found) != 1 or not found[0].get("lib"):
        raise SetupError(f"configuration {config} has no Liberty for corner {corner}")
    return ROOT / found[0]["lib"][0]


def liberty_setup(path, cell, slew_ps):
    """Setup (ps) of CELL's one setup_rising arc at its first slews, for D rise and D fall."""
    where = str(path)
    try:
        library = liberty.parse(path, where)
        templates = liberty.templates(library, where)
        cells = [group for group in library.get_groups("cell") if group.args and liberty.text_of(group.args[0]) == cell]
        if len(cells) != 1:
            raise SetupError(f"{where} holds {len(cells)} cells named {cell}, not one")
        arcs = [(pin, timing) for pin in cells[0].get_groups("pin") for timing in pin.get_groups("timing")
                if liberty.text(timing, "timing_type", where, required=False) == "setup_rising"]
        if len(arcs) != 1:
            raise SetupError(f"{where}: {cell} has {len(arcs)} setup_rising arcs, not one")
        pin, timing = arcs[0]
        arc = f"{where}: {cell} pin {liberty.text_of(pin.args[0])} setup_rising"
        values = {}
        for edge in EDGES:
            table = liberty.one_table(timing, f"{edge}_constraint", templates, arc)
            for index in table.indices:
                if abs(float(index[0]) * 1e3 - slew_ps) > SLEW_SHARE * slew_ps:
                    raise SetupError(f"{arc}: the first slew index {index[0]} ns is not the bench's {slew_ps:g} ps")
            values[edge] = float(table.values[0][0] * Decimal(1000))
    except liberty.LibertyError as error:
        raise SetupError(str(error)) from None
    return values


def compare(bench, setups):
    """Difference of the bench from the Liberty for each D edge, and the count outside 5 % or 2 ps."""
    figures = {}
    outside = 0
    for edge in EDGES:
        measured, tabled = bench[f"setup_{edge}_ps"], setups[edge]
        difference = measured - tabled
        figures[f"liberty_{edge}_ps"] = tabled
        figures[f"difference_{edge}_ps"] = difference
        figures[f"difference_{edge}_pct"] = 100 * difference / tabled
        if abs(difference) > max(SHARE * abs(tabled), FLOOR_PS):
            outside += 1
    figures["outside"] = outside
    figures["edges"] = len(EDGES)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="setup_clocked")
    parser.add_argument("cell")
    parser.add_argument("--log", help="bench output (default: run.log in SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--liberty", help="Liberty file, in place of the corner's in the configuration")
    arguments = parser.parse_args(argv)
    log = Path(arguments.log) if arguments.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise SetupError(f"no bench output at {log}")
        bench = read_figures(log.read_text(errors="replace"), str(log))
        if arguments.liberty:
            path = Path(arguments.liberty)
        elif arguments.corner:
            path = liberty_path(arguments.config, arguments.corner)
        else:
            raise SetupError("no corner: set SIGNOFF_CORNER or give --corner")
        figures = compare(bench, liberty_setup(path, arguments.cell, bench["slew_ps"]))
    except SetupError as error:
        print(f"setup_clocked: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
