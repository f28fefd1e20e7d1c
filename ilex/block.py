"""Routed block"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ilex import spice

GENERATOR = "ilex.block"
ROOT = Path(__file__).resolve().parent.parent
DESIGN = "ilex_block"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CONFIG = "block/config.mk"
WORK = "build/block"
FLOW_FOLDERS = ("results", "logs", "reports", "objects")
LIBERTY = "build/lib/ilex_{corner}.lib"
LEF = "build/lef/{cell}.lef"
GDS = "build/gds/{cell}.gds"
KIT_LIBERTY = "lib/sg13g2_stdcell_{corner}.lib"
# the platform's corner names (TYP_LIB_FILES, SLOW_LIB_FILES, FAST_LIB_FILES) by model section
FLOW_CORNERS = {"tt": "typ", "ss": "slow", "ff": "fast"}
TAIL = 25

KEYWORDS = {"input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\(", re.MULTILINE)
MARK = "ilex_check"
CHECKS = (("setup", "max"), ("hold", "min"))
WORST = re.compile(r"^worst slack (max|min) (\S+)$")


class BlockError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BlockError("FLOW_HOME is not set: it must name the OpenROAD flow scripts' flow folder")
    home = Path(home)
    if not (home / "Makefile").is_file() or not (home / "platforms" / PLATFORM).is_dir():
        raise BlockError(f"FLOW_HOME {home} holds no flow Makefile and no {PLATFORM} platform")
    return home


def flow_dirs(root):
    """Result, log and report folders of the block's flow run."""
    return {folder: Path(root) / WORK / folder / PLATFORM / DESIGN / VARIANT for folder in FLOW_FOLDERS}


def corners(limits):
    """(corner name, the platform's corner) of every corner of the locked limits."""
    found = []
    for corner in spice.corners(limits):
        if corner.process not in FLOW_CORNERS:
            raise BlockError(f"corner {corner.name}: model section {corner.process} has no corner in the {PLATFORM} platform")
        found.append((corner.name, FLOW_CORNERS[corner.process]))
    names = [flow for _, flow in found]
    if len(set(names)) != len(names):
        raise BlockError(f"two corners of {limits} fall on one platform corner: {' '.join(names)}")
    return found


def views(root, cells, limits):
    """The own views that the flow reads, checked: LEF and GDS of each cell, Liberty of each corner."""
    if not cells:
        raise BlockError("no cells given")
    root = Path(root)
    lefs = [LEF.format(cell=cell) for cell in cells]
    gds = [GDS.format(cell=cell) for cell in cells]
    libraries = {flow: LIBERTY.format(corner=name) for name, flow in corners(limits)}

    missing = [path for path in [*lefs, *gds, *libraries.values()] if not (root / path).is_file()]
    if missing:
        raise BlockError(f"missing {', '.join(missing)}: make library builds the own views before the block")

    for path in libraries.values():
        text = (root / path).read_text(errors="replace")
        absent = [cell for cell in cells if not re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)", text, re.MULTILINE)]
        if absent:
            raise BlockError(f"{path} has no cell {', '.join(absent)} (see build/lib/failed.txt)")
    return lefs, gds, libraries


def flow_variables(root, cells, limits, cores):
    lefs, gds, libraries = views(root, cells, limits)
    root = Path(root).resolve()
    variables = {
        "DESIGN_CONFIG": str(root / CONFIG),
        "WORK_HOME": str(root / WORK),
        "FLOW_VARIANT": VARIANT,
        "NUM_CORES": str(cores),
        "ILEX_ROOT": str(root),
        "ADDITIONAL_LEFS": " ".join(str(root / path) for path in lefs),
        "ADDITIONAL_GDS": " ".join(str(root / path) for path in gds),
        "CORNERS": " ".join(libraries),
    }
    for flow, path in libraries.items():
        variables[f"ADDITIONAL_{flow.upper()}_LIBS"] = str(root / path)
    return variables


def newest_log(root):
    logs = sorted(flow_dirs(root)["logs"].glob("*.log"), key=lambda path: path.stat().st_mtime)
    return logs[-1] if logs else None


def tail(path, count=TAIL):
    lines = path.read_text(errors="replace").splitlines()
    return "\n".join(lines[-count:])


def run_flow(root, cells, limits):
    """Run the flow scripts on block/ from a clean work folder; the run's facts go to flow.json."""
    root = Path(root)
    cores = len(os.sched_getaffinity(0))
    variables = flow_variables(root, cells, limits, cores)
    home = flow_home()
    work = root / WORK
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "flow.json").unlink(missing_ok=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"

    print(f"{GENERATOR}: OpenROAD flow scripts on {CONFIG} with {len(cells)} own cells, {cores} cores, log {log}", flush=True)
    command = ["make", "--no-print-directory", "-C", str(home), *(f"{key}={value}" for key, value in variables.items())]
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    start = time.monotonic()
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment).returncode
    seconds = round(time.monotonic() - start)
    if status != 0:
        step = newest_log(root)
        shown = f"{step}:\n{tail(step)}" if step and step != log else f"{log}:\n{tail(log)}"
        raise BlockError(f"the flow failed after {seconds} s (exit {status}); last lines of {shown}")

    final = flow_dirs(root)["results"]
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.sdc", "6_final.spef"):
        if not (final / name).is_file():
            raise BlockError(f"the flow ended without {final / name}; last lines of {log}:\n{tail(log)}")
    facts = {"seconds": seconds, "cores": cores, "commit": commit(root)}
    (work / "flow.json").write_text(json.dumps(facts, indent=1) + "\n")
    print(f"{GENERATOR}: flow done in {seconds} s", flush=True)
    return facts


def commit(root):
    """The checkout's commit, marked when the tree differs from it."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BlockError(f"cannot name the run's commit: {error}") from None
    return f"{head} with uncommitted changes" if changed else head


# netlist
def statements(text, where):
    """The ; ended statements of the one module in TEXT, comments dropped."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise BlockError(f"{where}: {len(modules)} modules, a flat netlist has one")
    body = text[text.index("module"):]
    if not body.rstrip().endswith("endmodule"):
        raise BlockError(f"{where}: the module does not end with endmodule")
    body = body.rstrip()[:-len("endmodule")]
    parts = [" ".join(part.split()) for part in body.split(";")]
    if parts[-1]:
        raise BlockError(f"{where}: text after the last statement: {parts[-1][:80]}")
    return modules[0], parts[1:-1]


def instances(path):
    """Instance count by cell of a flat Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"netlist {path} does not exist")
    module, parts = statements(path.read_text(errors="replace"), path)
    counts = {}
    for part in parts:
        if part.split(" ", 1)[0] in KEYWORDS:
            continue
        match = INSTANCE.match(part)
        if not match:
            raise BlockError(f"{path}: cannot read the statement {part[:80]!r}")
        counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    if not counts:
        raise BlockError(f"{path}: module {module} has no instances")
    return counts


# timing
def sta_script(libraries, results):
    """OpenSTA commands that print the worst setup and hold slack of the routed block at one corner."""
    lines = [f"read_liberty {path}" for path in libraries]
    lines += [
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_sdc {results / '6_final.sdc'}",
        f"read_spef {results / '6_final.spef'}",
    ]
    for check, limit in CHECKS:
        lines += [f"puts \"{MARK} {check}\"", f"report_worst_slack -{limit} -digits 4"]
    return "\n".join(lines) + "\n"


def slacks(output):
    """Worst slack in ns by check (setup, hold) from the script's output."""
    found, check = {}, None
    for line in output.splitlines():
        line = line.strip()
        if line.startswith(MARK + " "):
            check = line.split()[1]
            continue
        match = WORST.match(line)
        if not match:
            continue
        if check is None or dict(CHECKS)[check] != match.group(1):
            raise BlockError(f"OpenSTA printed {line!r} where no {match.group(1)} slack was asked for")
        if check in found:
            raise BlockError(f"OpenSTA printed the {check} slack twice")
        try:
            found[check] = float(match.group(2))
        except ValueError:
            raise BlockError(f"OpenSTA printed no number for the {check} slack: {line!r}") from None
        check = None
    missing = [check for check, _ in CHECKS if check not in found]
    if missing:
        raise BlockError(f"OpenSTA printed no {' or '.join(missing)} slack")
    return found


def corner_slacks(root, limits, run_dir):
    """Worst setup and hold slack of every corner, each timed by its own OpenSTA run."""
    root = Path(root)
    results = flow_dirs(root)["results"]
    platform = flow_home() / "platforms" / PLATFORM
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    found = {}
    for name, _ in corners(limits):
        libraries = [platform / KIT_LIBERTY.format(corner=name), root / LIBERTY.format(corner=name)]
        for path in libraries:
            if not path.is_file():
                raise BlockError(f"Liberty {path} does not exist")
        script = run_dir / f"sta_{name}.tcl"
        script.write_text(sta_script(libraries, results))
        run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
        (run_dir / f"sta_{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "Error" in run.stdout + run.stderr:
            raise BlockError(f"OpenSTA failed at {name} (exit {run.returncode}), see {run_dir / f'sta_{name}.log'}")
        found[name] = slacks(run.stdout)
    return found


# report
def flow_facts(root):
    path = Path(root) / WORK / "flow.json"
    if not path.is_file():
        raise BlockError(f"{path} does not exist: the flow has not run")
    try:
        facts = json.loads(path.read_text())
        return {key: facts[key] for key in ("seconds", "cores", "commit")}
    except (ValueError, KeyError, TypeError) as error:
        raise BlockError(f"{path} cannot be read: {error}") from None


def metrics(root):
    """Core area in um2, utilisation as a fraction and worst setup and hold slack in ns, from the flow's final report."""
    path = flow_dirs(root)["logs"] / "6_report.json"
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    try:
        table = json.loads(path.read_text())
    except ValueError as error:
        raise BlockError(f"{path} cannot be read: {error}") from None
    found = {}
    for key, name in (("finish__design__core__area", "core_area"), ("finish__design__instance__utilization", "utilisation"),
                      ("finish__timing__setup__ws", "setup"), ("finish__timing__hold__ws", "hold")):
        value = table.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise BlockError(f"{path}: no number for {key}")
        found[name] = float(value)
    return found


def clock_period(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    periods = re.findall(r"^create_clock\b.*-period\s+(\S+)", path.read_text(), re.MULTILINE)
    if len(periods) != 1:
        raise BlockError(f"{path}: {len(periods)} clocks, the block has one")
    try:
        return float(periods[0])
    except ValueError:
        raise BlockError(f"{path}: the clock period {periods[0]!r} is no number") from None


def by_count(counts):
    return sorted(counts.items(), key=lambda item: (-item[1], item[0]))


def report(cells, counts, facts, figures, period, timing):
    """The block report in Markdown."""
    own = {cell: counts.get(cell, 0) for cell in cells}
    total = sum(counts.values())
    lines = [
        f"<!-- Generated by {GENERATOR} from the flow run in {WORK} of commit {facts['commit']} on {facts['cores']} cores -->",
        "# Routed block",
        "",
        f"The block in block/ ({DESIGN}, a command decoder that checks a CRC over its frames) is placed and routed by",
        f"`make block` with OpenROAD flow scripts on the {PLATFORM} platform, with the kit's cells and the own cells",
        f"side by side. This page comes from the run of commit {facts['commit']} on {facts['cores']} cores, whose flow",
        f"took {facts['seconds']} s.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Instances, filler left out | {total} |",
        f"| Own instances | {sum(own.values())} |",
        f"| Core area | {figures['core_area']:.0f} um2 |",
        f"| Utilisation | {100 * figures['utilisation']:.1f} % |",
        f"| Clock period | {period:g} ns |",
        "",
        "## Timing",
        "",
        "OpenSTA times the routed netlist at each corner with the parasitics that OpenRCX extracted at the end of",
        "the flow. The one extraction is used at both corners.",
        "",
        "| Corner | Worst setup slack (ns) | Worst hold slack (ns) |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {slack['setup']:.3f} | {slack['hold']:.3f} |" for name, slack in timing.items()]
    lines += [
        "",
        f"The flow's own final report gives {figures['setup']:.3f} ns setup and {figures['hold']:.3f} ns hold slack over both corners.",
        "",
        "## Own cells",
        "",
        "| Cell | Instances |",
        "|---|---|",
    ]
    lines += [f"| {cell} | {count} |" for cell, count in by_count(own)]
    lines += ["", "## Instances by cell", "", "| Cell | Instances |", "|---|---|"]
    lines += [f"| {cell} | {count} |" for cell, count in by_count(counts)]
    return "\n".join(lines) + "\n"


def write_report(root, cells, limits, out):
    root = Path(root)
    results = flow_dirs(root)["results"]
    facts = flow_facts(root)
    counts = instances(results / "6_final.v")
    figures = metrics(root)
    period = clock_period(results / "6_final.sdc")
    timing = corner_slacks(root, limits, root / WORK / "sta")
    text = report(cells, counts, figures=figures, facts=facts, period=period, timing=timing)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{GENERATOR}: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("step", choices=("views", "flow", "report"))
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", help="the report (step report)")
    arguments = parser.parse_args(argv)
    limits = spice.LIMITS
    try:
        if arguments.step == "views":
            lefs, gds, libraries = views(ROOT, arguments.cells, limits)
            print(f"{GENERATOR}: {len(lefs)} LEF, {len(gds)} GDS and {len(libraries)} Liberty files of the own cells are there")
        elif arguments.step == "flow":
            run_flow(ROOT, arguments.cells, limits)
        else:
            if not arguments.out:
                parser.error("step report needs --out")
            write_report(ROOT, arguments.cells, limits, arguments.out)
    except (BlockError, spice.SpiceError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
