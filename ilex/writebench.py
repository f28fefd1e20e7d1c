"""Write bench of the flip-flop"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ilex import cdl, kit

GENERATOR = "ilex.writebench"
ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "write.sp"
REFERENCE = ROOT / "benches" / "paper_transfer_reference.cdl"
WORKERS = 4

CORNERS = {
    "typ_1p20V_25C": ("mos_tt", 1.20, 25),
    "slow_1p08V_125C": ("mos_ss", 1.08, 125),
}
SLEWS = {"18p6ps": 18.6e-12, "2p5074ns": 2.5074e-9}

# Flat time of each clock phase, long enough for the slow corner to settle
PHASE = 3e-9
HIGH, LOW = 0.9, 0.1
HOLD_NODES = ("h", "hr", "hb", "hbr")
CHECKS = ("w1", "k1", "w0", "k0")
DELAYS = ("d_w1", "d_w0")
PEAK = "hpeak_w1"
NAMES = [f"{node}_{check}" for check in CHECKS for node in ("q",) + HOLD_NODES] + list(DELAYS) + [PEAK]
# Q and h follow the stored value, hb and hbr are its complement
EXPECTED = {"w1": 1, "k1": 1, "w0": 0, "k0": 0}
WAVES = ("clk", "d", "q", "xdut.h", "xdut.hr", "xdut.hb", "xdut.hbr", "xdut.x", "xdut.xr")


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    cell: str
    corner: str
    slew: str
    reference: bool
    folder: Path
    values: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def name(self):
        return self.folder.name


def timing(slew):
    """Stimulus and sampling times for one clock slew, in seconds."""
    ramp = slew / 0.6
    period = 2 * (PHASE + ramp)
    rise1 = PHASE
    rise2 = rise1 + period
    edge = 50e-12
    return {
        "RAMP": ramp,
        "PHASE": PHASE,
        "PERIOD": period,
        "T_RISE1": rise1,
        # D rises in the low phase before the first edge, falls and rises again in the high phases
        "T_D1": PHASE / 2, "T_D1E": PHASE / 2 + edge,
        "T_D0": rise1 + ramp + PHASE / 2, "T_D0E": rise1 + ramp + PHASE / 2 + edge,
        "T_D2": rise2 + ramp + PHASE / 2, "T_D2E": rise2 + ramp + PHASE / 2 + edge,
        # sample just before D moves, and at the end of the following low phase
        "T_W1": rise1 + ramp + 0.45 * PHASE,
        "T_K1": rise2 - 0.05 * PHASE,
        "T_W0": rise2 + ramp + 0.45 * PHASE,
        "T_K0": rise2 + period - 0.05 * PHASE,
        "T_STOP": rise2 + period,
    }


def spice_netlist(subckt, source):
    """The CDL subcircuit with each MOS device as an instance of the kit's model subcircuit."""
    if subckt.others:
        raise BenchError(f"{source}: {subckt.name} holds elements other than MOS devices")
    lines = [f"* {GENERATOR} from {shown(source)}", f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={device.w:.4f}u l={device.l:.4f}u ng={device.ng} m={device.m}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def deck_text(template, values, source):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
    if left:
        raise BenchError(f"{source}: no value for {', '.join(left)}")
    return text


def common_values(subckt, corner):
    section, vdd, temperature = CORNERS[corner]
    return {
        "CELL": subckt.name,
        "CORNER": corner,
        "MODELS": str(kit.corner_lib()),
        "SECTION": section,
        "STDCELL": str(kit.stdcell("spice")),
        "NETLIST": "dut.sp",
        "TEMP": str(temperature),
        "VDD": f"{vdd:.2f}",
        "HALF": f"{vdd / 2:.3f}",
    }


def prepare(folder, subckt, source, deck):
    """A fresh run folder with the deck, the DUT and the kit's .spiceinit limited to one thread."""
    prepare_text(folder, spice_netlist(subckt, source), deck)


def prepare_text(folder, dut, deck):
    """As prepare, with the DUT given as SPICE text."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = kit.spiceinit().read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "dut.sp").write_text(dut)
    (folder / "bench.sp").write_text(deck)


def write_case(case, subckt, source, template, waves):
    values = {key: f"{value:.6g}" for key, value in timing(SLEWS[case.slew]).items()}
    values.update(common_values(subckt, case.corner))
    values["SLEW"] = case.slew
    values["SAVE"] = f"wrdata waves.txt {' '.join(f'v({node})' for node in WAVES)}" if waves else ""
    prepare(case.folder, subckt, source, deck_text(template, values, TEMPLATE))


def environment():
    env = dict(os.environ)
    env["PDK"] = kit.KIT
    env["PDK_ROOT"] = str(kit.kit_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_ngspice(folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-b", "bench.sp"], cwd=folder, env=environment(),
                            capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    return result


def parse(stdout, stderr, source, names=NAMES, may_fail=DELAYS):
    """name = value lines of one run. A measure may be missing only if it is a delay that ngspice reports as failed."""
    failed = set(re.findall(r"^\s*meas\s+tran\s+(\w+)\s.*failed!\s*$", stdout, re.MULTILINE | re.IGNORECASE))
    for name in failed:
        if name not in may_fail:
            raise BenchError(f"{source}: measure {name} failed")

    # every error must be the echo of a failed delay
    expected = []
    for name in failed:
        expected.append(re.compile(rf"Error: measure\s+{name}\s"))
        expected.append(re.compile(rf"Error: &{name}: no such variable"))
    for line in (stdout + "\n" + stderr).splitlines():
        if re.search(r"error|aborted|timestep too small", line, re.IGNORECASE):
            if not any(pattern.search(line) for pattern in expected):
                raise BenchError(f"{source}: ngspice reported: {line.strip()}")

    values = {}
    for name in names:
        lines = re.findall(rf"^{name} = (.*)$", stdout, re.MULTILINE)
        if len(lines) != 1:
            raise BenchError(f"{source}: expected one line '{name} = value', found {len(lines)}")
        text = lines[0].strip()
        if text == "" and name in failed:
            values[name] = None
            continue
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"{source}: cannot read the value of {name}: {text!r}") from None
    return values


def judge(values, vdd):
    """Problems with one case's measures, empty when the cell wrote and held both values."""
    problems = []
    for check in CHECKS:
        stored = EXPECTED[check]
        for node in ("q", "h", "hr", "hb", "hbr"):
            level = stored if node in ("q", "h", "hr") else 1 - stored
            value = values[f"{node}_{check}"]
            if level == 1 and value < HIGH * vdd:
                problems.append(f"{node}_{check} = {value:.3f} V, below {HIGH * vdd:.3f} V")
            if level == 0 and value > LOW * vdd:
                problems.append(f"{node}_{check} = {value:.3f} V, above {LOW * vdd:.3f} V")
    for name in DELAYS:
        delay = values[name]
        if delay is None:
            problems.append(f"{name}: Q has no edge")
        elif not 0 < delay < PHASE:
            problems.append(f"{name} = {delay * 1e12:.1f} ps, outside 0 to {PHASE * 1e12:.0f} ps")
    return problems


def shown(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def describe(case):
    def level(node, check):
        return f"{case.values[f'{node}_{check}']:.3f}"

    def delay(name):
        value = case.values[name]
        return "none" if value is None else f"{value * 1e12:.1f} ps"

    parts = []
    for check in CHECKS:
        nodes = "/".join(level(node, check) for node in HOLD_NODES)
        text = f"{check} Q={level('q', check)} V h/hr/hb/hbr={nodes}"
        if f"d_{check}" in DELAYS:
            text += f" d={delay(f'd_{check}')}"
        if check == "w1":
            text += f" peak h={case.values[PEAK]:.3f} V"
        parts.append(text)
    verdict = "pass" if not case.problems else "fail (" + "; ".join(case.problems) + ")"
    tag = "reference, does not gate: " if case.reference else ""
    return f"{tag}{case.cell} {case.corner} slew={case.slew} | " + " | ".join(parts) + f" | {verdict}"


def simulate(case, subckt, source, template, waves):
    write_case(case, subckt, source, template, waves)
    result = run_ngspice(case.folder)
    output = case.folder / "ngspice.out"
    if result.returncode != 0:
        raise BenchError(f"{output}: ngspice exited with {result.returncode}")
    case.values = parse(result.stdout, result.stderr, output)
    case.problems = judge(case.values, CORNERS[case.corner][1])
    return case


def run(netlist, out, corners=None, slews=None, reference=REFERENCE, waves=False, workers=WORKERS):
    netlist = Path(netlist)
    subckt = cdl.read(netlist)
    subckts = [(subckt, netlist, False)]
    if reference is not None:
        reference = Path(reference)
        subckts.append((cdl.read(reference), reference, True))
    if not TEMPLATE.is_file():
        raise BenchError(f"bench template {TEMPLATE} does not exist")
    template = TEMPLATE.read_text()

    out = Path(out)
    folder = out.parent
    cases = []
    for circuit, source, is_reference in subckts:
        for corner in corners or CORNERS:
            for slew in slews or SLEWS:
                if corner not in CORNERS or slew not in SLEWS:
                    raise BenchError(f"unknown corner {corner} or slew {slew}")
                name = f"{'paper_' if is_reference else ''}{corner}_{slew}"
                cases.append((Case(circuit.name, corner, slew, is_reference, folder / name), circuit, source))

    print(f"writebench: {len(cases)} cases in up to {workers} processes under {folder}", flush=True)
    errors = []
    with ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS))) as pool:
        futures = [pool.submit(simulate, case, circuit, source, template, waves) for case, circuit, source in cases]
        for future, (case, _, _) in zip(futures, cases):
            try:
                future.result()
            except (BenchError, cdl.CdlError, kit.KitError) as error:
                errors.append(str(error))
                print(f"writebench: {case.name}: error: {error}", flush=True)
                continue
            note = " (reference, does not gate)" if case.reference else ""
            print(f"writebench: {case.name}: {'pass' if not case.problems else 'fail'}{note}", flush=True)

    gating = [case for case, _, _ in cases if not case.reference]
    passed = not errors and all(not case.problems for case in gating)
    lines = [f"# {GENERATOR} from {shown(netlist)}" + (f", reference {shown(reference)}" if reference else "")]
    for case, _, _ in cases:
        if case.values:
            lines.append(describe(case))
        else:
            lines.append(f"{'reference, does not gate: ' if case.reference else ''}{case.cell} {case.corner} "
                         f"slew={case.slew} | error")
    lines.extend(f"error: {error}" for error in errors)
    lines.append("PASS" if passed else "FAIL")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return passed, errors, lines


def echoed(template):
    """Names that a deck prints with echo "name = $&name"."""
    return re.findall(r'^echo "(\w+) = \$&\1"\s*$', template, re.MULTILINE)


def run_deck(deck, netlist, out, corners=None, workers=WORKERS):
    """Another bench on the same cell at each corner, its printed values recorded and not judged."""
    deck, netlist, out = Path(deck), Path(netlist), Path(out)
    if not deck.is_file():
        raise BenchError(f"bench template {deck} does not exist")
    template = deck.read_text()
    names = echoed(template)
    if not names:
        raise BenchError(f"{deck}: prints no name = value lines")
    subckt = cdl.read(netlist)
    folders = {}
    for corner in corners or CORNERS:
        folders[corner] = out.parent / f"{out.stem}_{corner}"
        prepare(folders[corner], subckt, netlist, deck_text(template, common_values(subckt, corner), deck))

    def one(corner):
        result = run_ngspice(folders[corner])
        output = folders[corner] / "ngspice.out"
        if result.returncode != 0:
            raise BenchError(f"{output}: ngspice exited with {result.returncode}")
        return parse(result.stdout, result.stderr, output, names, may_fail=())

    print(f"writebench: {deck} on {subckt.name} at {len(folders)} corners", flush=True)
    with ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS))) as pool:
        results = dict(zip(folders, pool.map(one, folders)))
    lines = [f"# {GENERATOR} from {shown(netlist)}, bench {shown(deck)}"]
    for corner, values in results.items():
        lines.append(f"{subckt.name} {corner} | " + " ".join(f"{name}={value:.4g}" for name, value in values.items()))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.writebench", description="Write bench of the flip-flop.")
    parser.add_argument("netlist", help="CDL of the flip-flop")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--slew", action="append", choices=sorted(SLEWS))
    parser.add_argument("--reference", default=str(REFERENCE), help="CDL of the paper's transfer stage, or none")
    parser.add_argument("--waves", action="store_true", help="also write waves.txt in each run folder")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--deck", help="run this bench template instead, at each corner, and record its values")
    args = parser.parse_args(argv)
    reference = None if args.reference == "none" else args.reference
    try:
        if args.deck:
            lines = run_deck(args.deck, args.netlist, args.out, args.corner, args.workers)
            print("\n".join(lines[1:]))
            return 0
        passed, errors, lines = run(args.netlist, args.out, args.corner, args.slew, reference, args.waves,
                                    args.workers)
    except (BenchError, cdl.CdlError, kit.KitError) as error:
        print(f"writebench: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines[1:]))
    if errors:
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
