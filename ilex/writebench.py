"""Write bench of the flip-flop"""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ilex import cdl, kit, spice

GENERATOR = "ilex.writebench"
ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "write.sp"
REFERENCE = ROOT / "benches" / "paper_transfer_reference.cdl"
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


class BenchError(spice.SpiceError):
    pass


@dataclass
class Case:
    cell: str
    corner: spice.Corner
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


def common_values(subckt, corner):
    return {
        "CELL": subckt.name,
        "CORNER": corner.name,
        "HEADER": spice.header(corner),
        "STDCELL": str(kit.stdcell("spice")),
        "NETLIST": "dut.sp",
        "VDD": f"{corner.vdd:.2f}",
        "HALF": f"{corner.vdd / 2:.3f}",
    }


def deck(template, subckt, values, source):
    """The bench with the DUT placed by port name and every placeholder filled."""
    return spice.fill(spice.place(template, subckt, source), values, source)


def write_case(case, subckt, source, template, waves):
    values = {key: f"{value:.6g}" for key, value in timing(SLEWS[case.slew]).items()}
    values.update(common_values(subckt, case.corner))
    values["SLEW"] = case.slew
    values["SAVE"] = f"wrdata waves.txt {' '.join(f'v({node})' for node in WAVES)}" if waves else ""
    return spice.prepare(case.folder, deck(template, subckt, values, TEMPLATE),
                         {"dut.sp": spice.netlist(subckt, source)})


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
    return f"{tag}{case.cell} {case.corner.name} slew={case.slew} | " + " | ".join(parts) + f" | {verdict}"


def simulate(case, subckt, source, template, waves):
    folder = write_case(case, subckt, source, template, waves)
    result = spice.run(folder)
    case.values = spice.parse(result.stdout, result.stderr, folder / "ngspice.out", NAMES, DELAYS)
    case.problems = judge(case.values, case.corner.vdd)
    return case


def chosen(names):
    """Corners of the limits by name, all of them when NAMES is empty."""
    return [spice.corner(name) for name in names] if names else spice.corners()


def run(netlist, out, corners=None, slews=None, reference=REFERENCE, waves=False, workers=None):
    netlist = Path(netlist)
    subckt = cdl.read(netlist)
    subckts = [(subckt, netlist, False)]
    if reference is not None:
        reference = Path(reference)
        subckts.append((cdl.read(reference), reference, True))
    if not TEMPLATE.is_file():
        raise BenchError(f"bench template {TEMPLATE} does not exist")
    template = TEMPLATE.read_text()
    unknown = [slew for slew in slews or () if slew not in SLEWS]
    if unknown:
        raise BenchError(f"unknown slew {', '.join(unknown)}, not one of {', '.join(SLEWS)}")

    out = Path(out)
    folder = out.parent
    table = chosen(corners)
    cases = []
    for circuit, source, is_reference in subckts:
        for corner in table:
            for slew in slews or SLEWS:
                name = f"{'paper_' if is_reference else ''}{corner.name}_{slew}"
                cases.append((Case(circuit.name, corner, slew, is_reference, folder / name), circuit, source))

    count = spice.workers(workers)
    print(f"writebench: {len(cases)} cases in up to {count} processes under {folder}", flush=True)
    errors = []
    with spice.pool(count) as pool:
        futures = [pool.submit(simulate, case, circuit, source, template, waves) for case, circuit, source in cases]
        for future, (case, _, _) in zip(futures, cases):
            try:
                future.result()
            except (spice.SpiceError, cdl.CdlError, kit.KitError) as error:
                errors.append(str(error))
                print(f"writebench: {case.name}: error: {error}", flush=True)
                continue
            note = " (reference, does not gate)" if case.reference else ""
            print(f"writebench: {case.name}: {'pass' if not case.problems else 'fail'}{note}", flush=True)

    gating = [case for case, _, _ in cases if not case.reference]
    passed = not errors and all(not case.problems for case in gating)
    lines = [f"# {GENERATOR} from {spice.shown(netlist)}" + (f", reference {spice.shown(reference)}" if reference else "")]
    for case, _, _ in cases:
        if case.values:
            lines.append(describe(case))
        else:
            lines.append(f"{'reference, does not gate: ' if case.reference else ''}{case.cell} {case.corner.name} "
                         f"slew={case.slew} | error")
    lines.extend(f"error: {error}" for error in errors)
    lines.append("PASS" if passed else "FAIL")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return passed, errors, lines


def echoed(template):
    """Names that a deck prints with echo "name = $&name"."""
    return re.findall(r'^echo "(\w+) = \$&\1"\s*$', template, re.MULTILINE)


def run_deck(bench, netlist, out, corners=None, workers=None):
    """Another bench on the same cell at each corner, its printed values recorded and not judged."""
    bench, netlist, out = Path(bench), Path(netlist), Path(out)
    if not bench.is_file():
        raise BenchError(f"bench template {bench} does not exist")
    template = bench.read_text()
    names = echoed(template)
    if not names:
        raise BenchError(f"{bench}: prints no name = value lines")
    subckt = cdl.read(netlist)
    dut = spice.netlist(subckt, netlist)
    decks = {corner.name: deck(template, subckt, common_values(subckt, corner), bench) for corner in chosen(corners)}

    def one(corner):
        folder = out.parent / f"{out.stem}_{corner}"
        return spice.simulate(folder, decks[corner], names, {"dut.sp": dut})

    print(f"writebench: {bench} on {subckt.name} at {len(decks)} corners", flush=True)
    with spice.pool(workers) as pool:
        results = dict(zip(decks, pool.map(one, decks)))
    lines = [f"# {GENERATOR} from {spice.shown(netlist)}, bench {spice.shown(bench)}"]
    for corner, values in results.items():
        lines.append(f"{subckt.name} {corner} | " + " ".join(f"{name}={value:.4g}" for name, value in values.items()))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.writebench", description="Write bench of the flip-flop.")
    parser.add_argument("netlist", help="CDL of the flip-flop")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", action="append", help="a corner of signoff/ilex.limits.toml (default: all)")
    parser.add_argument("--slew", action="append", choices=sorted(SLEWS))
    parser.add_argument("--reference", default=str(REFERENCE), help="CDL of the paper's transfer stage, or none")
    parser.add_argument("--waves", action="store_true", help="also write waves.txt in each run folder")
    parser.add_argument("--workers", type=int, help="at most this many runs at once (default: one per usable core)")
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
    except (spice.SpiceError, cdl.CdlError, kit.KitError) as error:
        print(f"writebench: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines[1:]))
    if errors:
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
