"""ngspice runner"""
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from ilex import cdl, kit, spice, writebench
from ilex.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spice"
BENCHES = ROOT / "tests" / "cases" / "benches"
SIGNOFF_RUNS = ROOT / "build" / "signoff" / "ilex.sim.long_high" / "spec" / "long_high"
OWN_CDL = ROOT / "views" / "cdl" / "ilex_dfsei_1.cdl"
REFERENCES = sorted((ROOT / "benches").glob("*.cdl"))
CANDIDATES = ROOT / "benches" / "nor4_form_candidates.sp"


def cells():
    """Every cell a bench may connect by position: own CDLs, the reference CDLs and the kit's cells."""
    found = dict(spice.kit_subckts())
    for path in sorted((ROOT / "views" / "cdl").glob("*.cdl")) + REFERENCES:
        found.update(cdl.parse(path.read_text(), str(path)))
    return found


def ports_in_text(path, name):
    # read the .subckt line with a plain match, apart from the CDL reader
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", Path(path).read_text(), re.IGNORECASE | re.MULTILINE)
    assert match, f"no .subckt {name} in {path}"
    return [word for word in match.group(1).split() if "=" not in word]


# corners

def test_corners_of_the_lock():
    found = spice.corners()
    print("corners:", ", ".join(f"{corner.name} {corner.section} {corner.vdd} V {corner.temp} C" for corner in found))
    assert [corner.name for corner in found] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert [corner.section for corner in found] == ["mos_tt", "mos_ss"]
    assert spice.corner("slow_1p08V_125C") == found[1]


@pytest.mark.parametrize("case, says", [
    ("nothere.toml", "does not exist"),
    ("unreadable.toml", "cannot read the corner table"),
    ("no_corner.toml", "no \\[\\[corner\\]\\] entries"),
    ("no_vdd.toml", "corner slow_1p08V_125C has no vdd"),
    ("garbled_vdd.toml", "vdd = '1.2 V' is not a number"),
    ("unknown_process.toml", "unknown process 'typical'"),
    ("bad_spread.toml", "res = 'high' is not one of typ, bcs, wcs"),
    ("unknown_key.toml", "key params is not read"),
])
def test_corner_table_refused(case, says):
    print(f"reading {case}")
    with pytest.raises(SpiceError, match=says):
        spice.corners(CASES / case)


def test_unknown_corner_name_refused():
    print("asking for a corner the lock does not have")
    with pytest.raises(SpiceError, match="no corner typ_1p32V_m40C"):
        spice.corner("typ_1p32V_m40C")


def test_spreads_reach_the_header():
    typical, slow = spice.corners(CASES / "spreads.toml")
    print(spice.header(slow))
    assert "cornerRES.lib res_typ" in spice.header(typical)
    for line in ("cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs", "cornerHBT.lib hbt_wcs", "cornerDIO.lib dio_ss"):
        assert line in spice.header(slow)


# header against the decks that signoff writes

def test_header_equals_the_signoff_deck():
    start = time.time()
    print("running signoff sim signoff/ilex.toml long_high --schematic")
    result = subprocess.run(["signoff", "sim", "signoff/ilex.toml", "long_high", "--schematic"], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0

    for corner in spice.corners():
        deck = SIGNOFF_RUNS / corner.name / "run.sp"
        assert deck.is_file() and deck.stat().st_mtime >= start - 1, f"signoff wrote no fresh {deck}"

        # the lines between the title and the cells that signoff includes
        lines = deck.read_text().splitlines()
        end = lines.index(".include cells.spice")
        theirs = [line.rstrip() for line in lines[1:end]]
        ours = spice.header(corner).splitlines()
        print(f"{corner.name}: {len(ours)} header lines against {len(theirs)} in {deck}")
        for number, (their, our) in enumerate(zip(theirs, ours), 2):
            assert our == their, f"{deck} line {number}: signoff wrote {their!r}, the runner {our!r}"
        assert len(ours) == len(theirs), f"{deck}: signoff wrote {len(theirs)} header lines, the runner {len(ours)}"


# parser

NAMES = ("level", "delay")
GOOD = "level = 1.2\ndelay = 2.5e-10\n"


def test_parser_reads_values():
    print(repr(GOOD))
    assert spice.parse(GOOD, "", "run.out", NAMES) == {"level": 1.2, "delay": 2.5e-10}


@pytest.mark.parametrize("stdout, says", [
    ("level = 1.2\n", "expected one line 'delay = value', found 0"),
    (GOOD + "delay = 2.6e-10\n", "expected one line 'delay = value', found 2"),
    ("level = 1.2.1\ndelay = 2.5e-10\n", "cannot read the value of level"),
    ("level = nan\ndelay = 2.5e-10\n", "the value of level is not a finite number"),
    ("level = \ndelay = 2.5e-10\n", "cannot read the value of level"),
])
def test_parser_refuses_a_bad_value(stdout, says):
    print(repr(stdout))
    with pytest.raises(SpiceError, match=f"run.out: {says}"):
        spice.parse(stdout, "", "run.out", NAMES)


FAILED_DELAY = (" meas tran delay trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1 failed!\n",
                "Error: measure  delay  trig(TARG) : out of interval\nError: &delay: no such variable.\n")


def test_parser_gives_none_for_an_expected_failure():
    stdout = "level = 1.2\ndelay = \n" + FAILED_DELAY[0]
    print("delay reported failed and allowed to")
    values = spice.parse(stdout, FAILED_DELAY[1], "run.out", NAMES, may_fail=("delay",))
    assert values == {"level": 1.2, "delay": None}


def test_parser_refuses_an_unexpected_failure():
    stdout = "level = 1.2\ndelay = \n" + FAILED_DELAY[0]
    print("delay reported failed and not allowed to")
    with pytest.raises(SpiceError, match="run.out: measure delay failed"):
        spice.parse(stdout, FAILED_DELAY[1], "run.out", NAMES)
    # a measure that may fail does not excuse another one
    stdout = "level = \ndelay = 2.5e-10\n meas tran level find v(q) at=1n failed!\n"
    with pytest.raises(SpiceError, match="run.out: measure level failed"):
        spice.parse(stdout, "", "run.out", NAMES, may_fail=("delay",))


@pytest.mark.parametrize("stderr", [
    "doAnalyses: TRAN:  Timestep too small; time = 7.179e-09\n",
    "Error: unknown subckt: xdut q clk d vdd vss ilex_dfsei_1\n",
    "run simulation(s) aborted\n",
    "Warning: op failed, starting gmin stepping\n",
])
def test_parser_refuses_an_ngspice_error(stderr):
    print(stderr.strip())
    with pytest.raises(SpiceError, match="run.out: ngspice reported"):
        spice.parse(GOOD, stderr, "run.out", NAMES)


# worker pool

def workers_under(cores, cap="None"):
    result = subprocess.run(["taskset", "-c", cores, str(ROOT / ".venv" / "bin" / "python"), "-c",
                             f"from ilex import spice; print(spice.workers({cap}))"],
                            cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return int(result.stdout)


def test_pool_follows_the_affinity_mask():
    print("workers on core 0:", workers_under("0"))
    assert workers_under("0") == 1
    if len(os.sched_getaffinity(0)) >= 2:
        cores = ",".join(str(core) for core in sorted(os.sched_getaffinity(0))[:2])
        print(f"workers on cores {cores}:", workers_under(cores), "capped at 1:", workers_under(cores, "1"))
        assert workers_under(cores) == 2
        assert workers_under(cores, "1") == 1
        assert workers_under(cores, "5") == 2


def test_pool_refuses_no_workers():
    print("asking for a pool of no workers")
    with pytest.raises(SpiceError, match="0 workers"):
        spice.workers(0)


# run folder and ngspice

DIVIDER = """* divider
V1 in 0 1.2
R1 in out 1k
R2 out 0 1k
.control
op
let half = v(out)
echo "half = $&half"
.endc
.end
"""


def test_run_folder_and_batch_run(tmp_path):
    print("running a divider")
    values = spice.simulate(tmp_path / "divider", DIVIDER, ("half",), {"note.txt": "beside the deck\n"})
    assert values == {"half": pytest.approx(0.6)}
    folder = tmp_path / "divider"
    assert (folder / ".spiceinit").read_text() == kit.spiceinit().read_text() + "\nset num_threads=1\n"
    assert (folder / "note.txt").read_text() == "beside the deck\n"
    assert "half = 0.6" in (folder / "ngspice.out").read_text()
    assert (folder / "ngspice.err").is_file()
    env = spice.environment()
    assert (env["PDK"], env["PDK_ROOT"], env["OMP_NUM_THREADS"]) == (kit.KIT, str(kit.kit_root().parent), "1")


def test_nonzero_exit_fails(tmp_path):
    print("running a deck that includes a missing file")
    with pytest.raises(SpiceError, match="ngspice exited with 1"):
        spice.simulate(tmp_path / "broken", "* broken\n.include nothere.sp\n" + DIVIDER.split("\n", 1)[1], ("half",))
    assert "nothere.sp" in (tmp_path / "broken" / "ngspice.out").read_text() + \
        (tmp_path / "broken" / "ngspice.err").read_text()


# DUT line

def test_dut_line_of_the_own_flip_flop():
    subckt = cdl.read(OWN_CDL)
    nets = {"VSS": "vss", "VDD": "vdd", "D": "d", "CLK": "clk", "Q": "q"}
    order = ports_in_text(OWN_CDL, "ilex_dfsei_1")
    assert list(nets) != order
    line = spice.instance(subckt, nets)
    print(line)
    assert line == " ".join(["Xdut"] + [nets[port] for port in order] + ["ilex_dfsei_1"])


def test_dut_line_of_the_kit_flip_flop():
    subckt = spice.kit_subckts()["sg13g2_dfrbp_1"]
    nets = {"VSS": "vss", "VDD": "vdd", "RESET_B": "vdd", "D": "d_kit", "CLK": "clk", "Q_N": "qnk", "Q": "qk"}
    order = ports_in_text(kit.stdcell("spice"), "sg13g2_dfrbp_1")
    assert list(nets) != order
    line = spice.instance(subckt, nets, "Xkit")
    print(line)
    assert line == " ".join(["Xkit"] + [nets[port] for port in order] + ["sg13g2_dfrbp_1"])


def test_dut_line_refuses_a_missing_port():
    nets = {"Q": "q", "CLK": "clk", "VDD": "vdd", "VSS": "vss"}
    print(f"placing ilex_dfsei_1 with {nets}")
    with pytest.raises(SpiceError, match="no net for port D of ilex_dfsei_1"):
        spice.instance(cdl.read(OWN_CDL), nets)


def test_dut_line_refuses_an_unknown_port():
    nets = {"Q": "q", "CLK": "clk", "D": "d", "RESET_B": "vdd", "VDD": "vdd", "VSS": "vss"}
    print(f"placing ilex_dfsei_1 with {nets}")
    with pytest.raises(SpiceError, match="ilex_dfsei_1 has no port RESET_B"):
        spice.instance(cdl.read(OWN_CDL), nets)


def test_place_needs_stated_ports():
    print("placing a DUT in a deck that states no ports")
    with pytest.raises(SpiceError, match="expected one line '\\* Xdut by port: ...', found 0"):
        spice.place("* bench\n@DUT@\n.end\n", cdl.read(OWN_CDL), "bench.sp")


# positional connections of the benches

@pytest.mark.parametrize("bench", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_bench_connects_by_port_order(bench):
    text = bench.read_text()
    found = spice.positional(text, bench)
    print(f"{bench.name}: {', '.join(words[0] for _, words, _ in found) or 'no X lines'}")
    spice.check(text, bench, cells())


@pytest.mark.parametrize("template, dut", [
    ("write.sp", OWN_CDL), *[("write.sp", path) for path in REFERENCES],
    ("strike_h_clk_high.sp", OWN_CDL), *[("strike_h_clk_high.sp", path) for path in REFERENCES],
], ids=lambda item: item.name if isinstance(item, Path) else item)
def test_placed_dut_connects_by_port_order(template, dut):
    path = ROOT / "benches" / template
    subckt = cdl.read(dut)
    text = spice.place(path.read_text(), subckt, path)
    print([line for line in text.splitlines() if line.startswith("Xdut")])
    spice.check(text, path, {**cells(), subckt.name: subckt})


@pytest.mark.parametrize("form", ["nor4_single", "nor4_buffered", "nor4_buffered_nand2_2", "sg13g2_nor4_2"])
def test_placed_nor4_form_connects_by_port_order(form):
    path = ROOT / "benches" / "nor4_form.sp"
    every = {**cells(), **cdl.parse(CANDIDATES.read_text(), str(CANDIDATES))}
    text = spice.place(path.read_text(), every[form], path)
    print([line for line in text.splitlines() if line.startswith("Xdut")])
    spice.check(text, path, every)


def test_rendered_write_deck_connects_by_port_order(tmp_path):
    corner = spice.corners()[0]
    for dut in [OWN_CDL] + REFERENCES:
        subckt = cdl.read(dut)
        case = writebench.Case(subckt.name, corner, "18p6ps", False, tmp_path / subckt.name)
        folder = writebench.write_case(case, subckt, dut, writebench.TEMPLATE.read_text(), False)
        print(f"checking the written deck of {subckt.name}")
        spice.check((folder / spice.DECK).read_text(), folder / spice.DECK, {**cells(), subckt.name: subckt})


def test_good_case_passes():
    print("checking good.sp")
    spice.check((BENCHES / "good.sp").read_text(), "good.sp", cells())


@pytest.mark.parametrize("case, says", [
    ("swapped.sp", "swapped.sp:7: Xkit qk qnk d clk vdd vdd vss sg13g2_dfrbp_1 differs from Xkit qk qnk clk d"),
    ("continued.sp", "Xkit qk qnk d clk vdd vdd vss sg13g2_dfrbp_1 differs from Xkit qk qnk clk d"),
    ("unmapped.sp", "unmapped.sp:4: Xdrive has no '\\* Xdrive by port: ...' line above it"),
    ("unknown_port.sp", "sg13g2_dfrbp_1 has no port RN"),
    ("missing_port.sp", "no net for port RESET_B of sg13g2_dfrbp_1"),
    ("other_instance.sp", "other_instance.sp:4: no Xdrive line under its stated ports"),
    ("stale.sp", "stale.sp:4: no Xdrive line under its stated ports"),
    ("unknown_cell.sp", "no CDL of nokit_inv_1"),
    ("garbled_mapping.sp", "cannot read the port mapping 'A='"),
])
def test_bad_connection_fails(case, says):
    print(f"checking {case}")
    with pytest.raises(SpiceError, match=says):
        spice.check((BENCHES / case).read_text(), BENCHES / case, cells())
