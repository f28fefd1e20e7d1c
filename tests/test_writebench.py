"""Write bench"""
import os
import subprocess
from pathlib import Path

import pytest

from ilex import cdl, spice, writebench
from ilex.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "writebench"
VDD = 1.2


def good_values():
    values = {}
    for check, stored in writebench.EXPECTED.items():
        for node in ("q", "h", "hr"):
            values[f"{node}_{check}"] = VDD * stored
        for node in ("hb", "hbr"):
            values[f"{node}_{check}"] = VDD * (1 - stored)
    values.update({"d_w1": 300e-12, "d_w0": 250e-12, "hpeak_w1": VDD})
    return values


def output(values):
    return "\n".join(f"{name} = {value:.6g}" for name, value in values.items()) + "\n"


def parse(stdout, stderr):
    return spice.parse(stdout, stderr, "run.out", writebench.NAMES, writebench.DELAYS)


def one_case(netlist, folder):
    print(f"running {netlist.name} at typ_1p20V_25C, 18p6ps")
    return writebench.run(netlist, folder / "report.txt", ["typ_1p20V_25C"], ["18p6ps"], reference=None)


@pytest.fixture(scope="module")
def exported(tmp_path_factory):
    folder = tmp_path_factory.mktemp("export")
    print("exporting ilex_dfsei_1")
    result = subprocess.run(
        [str(ROOT / ".venv-hdl21" / "bin" / "python"), "-m", "ilex.export", "ilex_dfsei_1",
         "--cdl", str(folder / "ilex_dfsei_1.cdl"), "--json", str(folder / "ilex_dfsei_1.json")],
        cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / "ilex_dfsei_1.cdl"


def test_cell_writes_at_typical_corner_and_fast_slew(exported, tmp_path):
    passed, errors, lines = one_case(exported, tmp_path)
    print("\n".join(lines))
    assert passed and not errors
    text = (tmp_path / "report.txt").read_text().splitlines()
    assert text[0].startswith("# ilex.writebench from ")
    assert text[1].endswith("| pass") and text[-1] == "PASS"
    assert (tmp_path / "typ_1p20V_25C_18p6ps" / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


@pytest.mark.parametrize("broken", ["ilex_dfsei_1_no_t2.cdl", "ilex_dfsei_1_q_inverted.cdl"])
def test_broken_netlist_fails(broken, tmp_path):
    passed, errors, lines = one_case(CASES / broken, tmp_path)
    print("\n".join(lines))
    assert not passed and not errors
    assert lines[-1] == "FAIL" and "| fail (" in lines[1]


def test_command_exits_nonzero_on_fail(tmp_path):
    result = subprocess.run(
        [str(ROOT / ".venv" / "bin" / "python"), "-m", "ilex.writebench", str(CASES / "ilex_dfsei_1_no_t2.cdl"),
         "--out", str(tmp_path / "report.txt"), "--corner", "typ_1p20V_25C", "--slew", "18p6ps", "--reference", "none"],
        cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1
    assert (tmp_path / "report.txt").read_text().splitlines()[-1] == "FAIL"


def test_corner_not_in_the_limits_fails(tmp_path):
    print("asking the write bench for a corner the limits do not have")
    with pytest.raises(SpiceError, match="no corner typ_1p32V_m40C"):
        writebench.run(CASES / "ilex_dfsei_1_no_t2.cdl", tmp_path / "report.txt", ["typ_1p32V_m40C"], ["18p6ps"],
                       reference=None)


def test_missing_netlist_names_it(tmp_path):
    with pytest.raises(cdl.CdlError, match="nothere.cdl"):
        one_case(tmp_path / "nothere.cdl", tmp_path)


def test_parser_reads_every_value():
    values = parse(output(good_values()), "")
    assert values == pytest.approx(good_values())


def test_parser_fails_on_missing_line():
    values = good_values()
    del values["hb_k1"]
    with pytest.raises(SpiceError, match=r"run.out: .*hb_k1"):
        parse(output(values), "")


def test_parser_fails_on_garbled_value():
    text = output(good_values()).replace("q_w0 = 0", "q_w0 = 0.0.1")
    with pytest.raises(SpiceError, match=r"run.out: cannot read the value of q_w0"):
        parse(text, "")


def test_parser_fails_on_empty_value_of_a_level():
    text = output(good_values()).replace("q_w0 = 0", "q_w0 = ")
    with pytest.raises(SpiceError, match=r"run.out: .*q_w0"):
        parse(text, "")


def test_parser_fails_on_ngspice_error():
    stderr = "doAnalyses: TRAN:  Timestep too small; time = 7.179e-09\n"
    with pytest.raises(SpiceError, match="run.out: ngspice reported: doAnalyses"):
        parse(output(good_values()), stderr)


def test_parser_accepts_a_failed_delay_only():
    values = good_values()
    text = output(values).replace("d_w1 = 3e-10", "d_w1 = ")
    stdout = text + " meas tran d_w1 trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1 failed!\n"
    stderr = "Error: measure  d_w1  trig(TARG) : out of interval\nError: &d_w1: no such variable.\n"
    assert parse(stdout, stderr)["d_w1"] is None

    level = output(values).replace("q_k1 = 1.2", "q_k1 = ")
    stdout = level + " meas tran q_k1 find v(q) at=1e-9 failed!\n"
    with pytest.raises(SpiceError, match="run.out: measure q_k1 failed"):
        parse(stdout, "Error: measure  q_k1  find(AT) : out of interval\n")


def test_judge_passes_good_values():
    assert writebench.judge(good_values(), VDD) == []


@pytest.mark.parametrize("name,value,fails", [
    ("q_w1", 0.9 * VDD - 0.001, True), ("q_w1", 0.9 * VDD + 0.001, False),
    ("hbr_w1", 0.1 * VDD + 0.001, True), ("hbr_w1", 0.1 * VDD - 0.001, False),
    ("q_k0", 0.1 * VDD + 0.001, True), ("q_k0", 0.1 * VDD - 0.001, False),
    ("hb_k0", 0.9 * VDD - 0.001, True), ("hb_k0", 0.9 * VDD + 0.001, False),
    ("d_w0", -1e-12, True), ("d_w0", 1e-12, False),
    ("d_w1", writebench.PHASE + 1e-12, True), ("d_w1", writebench.PHASE - 1e-12, False),
    ("d_w1", None, True),
])
def test_judge_limits(name, value, fails):
    values = good_values()
    values[name] = value
    problems = writebench.judge(values, VDD)
    print(name, value, problems)
    assert bool(problems) == fails
    assert all(name in problem for problem in problems)


def test_template_placeholder_left_fails():
    with pytest.raises(SpiceError, match="write.sp: no value for CORNER"):
        spice.fill("* bench @CORNER@\n", {}, "write.sp")


def test_template_prints_every_name():
    names = writebench.echoed(writebench.TEMPLATE.read_text())
    assert sorted(names) == sorted(writebench.NAMES)


def test_deck_without_printed_values_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("* quiet bench\n.end\n")
    with pytest.raises(writebench.BenchError, match="quiet.sp: prints no name = value lines"):
        writebench.run_deck(deck, CASES / "ilex_dfsei_1_no_t2.cdl", tmp_path / "quiet.txt")


def crossing(times, values, level, rising, after):
    # first crossing of LEVEL in the given sense after AFTER, by linear interpolation
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def test_delays_agree_with_the_waveform(exported, tmp_path):
    # a second calculation of the clock-to-Q figures, from the written waveform and not from .meas
    print("writing waveforms at typ_1p20V_25C, 18p6ps")
    passed, errors, lines = writebench.run(exported, tmp_path / "report.txt", ["typ_1p20V_25C"], ["18p6ps"],
                                           reference=None, waves=True)
    assert passed and not errors
    rows = [[float(word) for word in line.split()]
            for line in (tmp_path / "typ_1p20V_25C_18p6ps" / "waves.txt").read_text().splitlines() if line.strip()]
    # wrdata gives a time column before every vector
    times = [row[0] for row in rows]
    clock = [row[2 * writebench.WAVES.index("clk") + 1] for row in rows]
    q = [row[2 * writebench.WAVES.index("q") + 1] for row in rows]
    half = spice.corner("typ_1p20V_25C").vdd / 2
    values = parse((tmp_path / "typ_1p20V_25C_18p6ps" / "ngspice.out").read_text(), "")

    first_edge = crossing(times, clock, half, True, 0)
    second_edge = crossing(times, clock, half, True, first_edge + 1e-10)
    write_one = crossing(times, q, half, True, first_edge) - first_edge
    write_zero = crossing(times, q, half, False, second_edge) - second_edge
    print(f"d_w1 {values['d_w1']:.4g} against {write_one:.4g}, d_w0 {values['d_w0']:.4g} against {write_zero:.4g}")
    assert values["d_w1"] == pytest.approx(write_one, abs=2e-12)
    assert values["d_w0"] == pytest.approx(write_zero, abs=2e-12)
