"""ngspice runs"""
import functools
import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ilex import cdl, kit

GENERATOR = "ilex.spice"
ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ilex.limits.toml"
DECK = "bench.sp"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "bcs", "wcs")
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap", "hbt")
SEED = 1

STATED = re.compile(r"^\*\s*(X\S*)\s+by port:(.*)$", re.IGNORECASE)
PLACEHOLDER = re.compile(r"^@[A-Z0-9_]+@$")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def section(self):
        """Section of cornerMOSlv and cornerMOShv."""
        return f"mos_{self.process}"


def shown(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


# corners

def corners(path=LIMITS):
    """The [[corner]] entries of the sign-off limits, in file order."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"corner table {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corner table {path}: {error}") from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpiceError(f"{path}: no [[corner]] entries")

    found = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: corner {number}"
        if not isinstance(entry, dict):
            raise SpiceError(f"{where} is not a table")
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise SpiceError(f"{where} has no name")
        where = f"{path}: corner {name}"
        unknown = sorted(set(entry) - set(CORNER_KEYS))
        if unknown:
            raise SpiceError(f"{where}: key {', '.join(unknown)} is not read by {GENERATOR}")
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise SpiceError(f"{where} has no {key}")
        if entry["process"] not in PROCESSES:
            raise SpiceError(f"{where}: unknown process {entry['process']!r}, not one of {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            value = entry[key]
            # refuse booleans, which TOML keeps apart and Python counts as numbers
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SpiceError(f"{where}: {key} = {value!r} is not a number")
        if entry["vdd"] <= 0:
            raise SpiceError(f"{where}: vdd = {entry['vdd']!r} is not a positive voltage")
        for key in ("res", "cap", "hbt"):
            if entry.get(key, "typ") not in SPREADS:
                raise SpiceError(f"{where}: {key} = {entry[key]!r} is not one of {', '.join(SPREADS)}")
        if any(corner.name == name for corner in found):
            raise SpiceError(f"{where} is listed twice")
        found.append(Corner(name, entry["process"], entry["vdd"], entry["temp"],
                            **{key: entry[key] for key in ("res", "cap", "hbt") if key in entry}))
    return found


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SpiceError(f"no corner {name} in {path}")


def header(corner):
    """Model, seed, temperature and supply lines, as signoff puts them under a deck's title."""
    # the kit has diode corners tt, ss and ff only
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {
        "cornerMOSlv.lib": corner.section,
        "cornerMOShv.lib": corner.section,
        "cornerRES.lib": f"res_{corner.res}",
        "cornerCAP.lib": f"cap_{corner.cap}",
        "cornerHBT.lib": f"hbt_{corner.hbt}",
        "cornerDIO.lib": f"dio_{diode}",
    }
    lines = [f".lib {kit.ngspice_model(name)} {section}" for name, section in sections.items()]
    lines += [f".include {kit.ngspice_model('sg13g2_bondpad.lib')}",
              f".option seed={SEED}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines)


def bench_deck(path, corner, includes):
    """A plain [[bench]] deck with the header and the netlists that signoff adds under its title."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"bench {path} does not exist")
    title, body = path.read_text().split("\n", 1)
    lines = [title, header(corner)] + [f'.include "{include}"' for include in includes]
    return "\n".join(lines) + "\n" + body


# decks

def netlist(subckt, source):
    """The CDL subcircuit with each MOS device as an instance of the kit's model subcircuit."""
    if subckt.others:
        raise SpiceError(f"{source}: {subckt.name} holds elements other than MOS devices")
    lines = [f"* {GENERATOR} from {shown(source)}", f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                     f"w={device.w:.4f}u l={device.l:.4f}u ng={device.ng} m={device.m}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


@functools.lru_cache(maxsize=None)
def kit_subckts():
    """Subcircuits of the kit's sg13g2_stdcell SPICE netlist, by name."""
    path = kit.stdcell("spice")
    return cdl.parse(path.read_text(), str(path))


def instance(subckt, nets, name="Xdut"):
    """The instance line of SUBCKT with NETS {port: net} put in its port order."""
    missing = [port for port in subckt.ports if port not in nets]
    unknown = sorted(port for port in nets if port not in subckt.ports)
    if unknown:
        raise SpiceError(f"{name}: {subckt.name} has no port {', '.join(unknown)}")
    if missing:
        raise SpiceError(f"{name}: no net for port {', '.join(missing)} of {subckt.name}")
    return " ".join([name] + [nets[port] for port in subckt.ports] + [subckt.name])


def stated_ports(line, where):
    """Instance name and {port: net} of a comment line such as '* Xdut by port: Q=q CLK=clk'."""
    match = STATED.match(line.strip())
    if not match:
        return None
    name, text = match.groups()
    nets = {}
    for word in text.split():
        port, equals, net = word.partition("=")
        if not equals or not port or not net or "=" in net:
            raise SpiceError(f"{where}: cannot read the port mapping {word!r}")
        if port in nets:
            raise SpiceError(f"{where}: port {port} is mapped twice")
        nets[port] = net
    if not nets:
        raise SpiceError(f"{where}: {name} has no ports stated")
    return name, nets


def place(text, subckt, source, name="Xdut"):
    """TEXT with the line under the stated ports of NAME (a placeholder or an X line) written for SUBCKT."""
    lines = text.split("\n")
    found = []
    for index, line in enumerate(lines):
        stated = stated_ports(line, f"{source}:{index + 1}")
        if stated and stated[0] == name:
            found.append((index, stated[1]))
    if len(found) != 1:
        raise SpiceError(f"{source}: expected one line '* {name} by port: ...', found {len(found)}")
    index, nets = found[0]
    below = lines[index + 1].strip() if index + 1 < len(lines) else ""
    if not (PLACEHOLDER.match(below) or below.split()[:1] == [name]):
        raise SpiceError(f"{source}:{index + 2}: no placeholder or {name} line under its stated ports")
    lines[index + 1] = instance(subckt, nets, name)
    return "\n".join(lines)


def fill(template, values, source):
    """TEMPLATE with each @KEY@ replaced by its value; a placeholder left over is an error."""
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
    if left:
        raise SpiceError(f"{source}: no value for {', '.join(left)}")
    return text


def positional(text, source):
    """Top-level X lines of a deck as (line number, words, stated ports or None), continuations joined."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))

    found = []
    depth = 0
    control = False
    for index, (number, line) in enumerate(joined):
        head = line.split()[0].lower() if line else ""
        above = joined[index - 1] if index else (0, "")
        below = joined[index + 1][1] if index + 1 < len(joined) else ""
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif control or depth:
            continue
        elif head.startswith("x"):
            found.append((number, line.split(), stated_ports(above[1], f"{source}:{above[0]}")))
        elif head.startswith("*"):
            # a stated mapping must sit right above its X line or the runner's placeholder
            stated = stated_ports(line, f"{source}:{number}")
            if stated and not (PLACEHOLDER.match(below) or below.split()[:1] == [stated[0]]):
                raise SpiceError(f"{source}:{number}: no {stated[0]} line under its stated ports")
    return found


def check(text, source, cells):
    """Refuse an X line that has no stated ports or differs from the line rebuilt from its cell's port order."""
    for number, words, stated in positional(text, source):
        where = f"{source}:{number}"
        if stated is None:
            raise SpiceError(f"{where}: {words[0]} has no '* {words[0]} by port: ...' line above it")
        name, nets = stated
        nodes = [word for word in words if "=" not in word]
        cell = nodes[-1]
        if cell not in cells:
            raise SpiceError(f"{where}: no CDL of {cell}")
        expected = instance(cells[cell], nets, name)
        if nodes != expected.split():
            raise SpiceError(f"{where}: {' '.join(nodes)} differs from {expected}, written from the port order of {cell}")


# runs

def workers(cap=None):
    """Parallel runs: the cores this process may use, or CAP if that is fewer."""
    count = len(os.sched_getaffinity(0))
    if cap is not None:
        if cap < 1:
            raise SpiceError(f"{cap} workers is not a pool")
        count = min(count, cap)
    return count


def pool(cap=None):
    return ThreadPoolExecutor(max_workers=workers(cap))


def environment():
    env = dict(os.environ)
    env["PDK"] = kit.KIT
    env["PDK_ROOT"] = str(kit.kit_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env


def prepare(folder, deck, files=None):
    """A fresh run folder with DECK, FILES {name: text} beside it and the kit's .spiceinit on one thread."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = kit.spiceinit().read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / DECK).write_text(deck)
    return folder


def run(folder):
    """One batch run of the deck in FOLDER, its output kept beside it."""
    folder = Path(folder)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-b", DECK], cwd=folder, env=environment(), capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{folder / 'ngspice.out'}: ngspice exited with {result.returncode}")
    return result


def simulate(folder, deck, names, files=None, may_fail=()):
    """Prepare, run and parse one deck; the measures NAMES come back by name."""
    folder = prepare(folder, deck, files)
    result = run(folder)
    return parse(result.stdout, result.stderr, folder / "ngspice.out", names, may_fail)


def parse(stdout, stderr, source, names, may_fail=()):
    """name = value lines of one run. Only a measure in MAY_FAIL may be reported failed, and comes back None."""
    failed = set(re.findall(r"^\s*meas\s+tran\s+(\w+)\s.*failed!\s*$", stdout, re.MULTILINE | re.IGNORECASE))
    for name in sorted(failed):
        if name not in may_fail:
            raise SpiceError(f"{source}: measure {name} failed")

    # every error must be the echo of a failed measure that may fail
    expected = []
    for name in failed:
        expected.append(re.compile(rf"^\s*meas\s+tran\s+{name}\s.*failed!\s*$", re.IGNORECASE))
        expected.append(re.compile(rf"Error: measure\s+{name}\s"))
        expected.append(re.compile(rf"Error: &{name}: no such variable"))
    for line in (stdout + "\n" + stderr).splitlines():
        if re.search(r"error|failed|aborted|timestep too small", line, re.IGNORECASE):
            if not any(pattern.search(line) for pattern in expected):
                raise SpiceError(f"{source}: ngspice reported: {line.strip()}")

    values = {}
    for name in names:
        lines = re.findall(rf"^{name} = (.*)$", stdout, re.MULTILINE)
        if len(lines) != 1:
            raise SpiceError(f"{source}: expected one line '{name} = value', found {len(lines)}")
        text = lines[0].strip()
        if text == "" and name in failed:
            values[name] = None
            continue
        values[name] = number(name, text, source)
    return values


def number(name, text, where):
    """The finite value TEXT of measure NAME."""
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{where}: cannot read the value of {name}: {text!r}") from None
    if not math.isfinite(value):
        raise SpiceError(f"{where}: the value of {name} is not a finite number: {text!r}")
    return value


# interactive sessions

MARK = "@@ilex"
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)")
MEASURE_FAILED = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^Error: measure\s+(\w+)\s")
TROUBLE = re.compile(r"error|failed|aborted|timestep too small|singular|no convergence", re.IGNORECASE)


class Session:
    """One ngspice process in pipe mode with its circuit loaded once, run command by command."""

    def __init__(self, folder, deck, files=None):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise SpiceError("ngspice is not on PATH")
        self.folder = prepare(folder, deck, files)
        self.log = open(self.folder / "session.log", "w")
        self.count = 0
        env = environment()
        # keep the line editor from echoing control codes into the output
        env["TERM"] = "dumb"
        self.process = subprocess.Popen([ngspice, "-p", DECK], cwd=self.folder, env=env, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(['set prompt=""'])

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.process.wait()
        self.log.close()

    def command(self, lines, names=(), may_fail=()):
        """Send LINES and return the values NAMES printed as 'name = value'; None for a measure in MAY_FAIL
        that failed. Any other error or failure stops the session's caller."""
        self.count += 1
        mark = f"{MARK}{self.count}"
        where = f"{shown(self.folder / 'session.log')}, command {self.count}"
        text = "\n".join(list(lines) + [f"echo {mark}"]) + "\n"
        self.log.write(f"### {self.count}\n{text}")
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SpiceError(f"{where}: ngspice has stopped") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("\n".join(output) + "\n")
                raise SpiceError(f"{where}: ngspice stopped before the end of the command")
            if line.strip() == mark:
                break
            output.append(line.rstrip("\n"))
        self.log.write("\n".join(output) + "\n")
        return read_values(output, where, names, may_fail)


def read_values(output, where, names=(), may_fail=()):
    """Values of NAMES in session OUTPUT lines, refusing an error, a doubled or a garbled value."""
    failed = set()
    for line in output:
        match = MEASURE_FAILED.match(line) or MEASURE_ERROR.match(line)
        if match:
            failed.add(match.group(1))
    for name in sorted(failed):
        if name not in may_fail:
            raise SpiceError(f"{where}: measure {name} failed")
    for line in output:
        if TROUBLE.search(line) and not (MEASURE_FAILED.match(line) or MEASURE_ERROR.match(line)):
            raise SpiceError(f"{where}: ngspice reported: {line.strip()}")

    values = {}
    for name in names:
        found = [VALUE.match(line.strip()) for line in output]
        found = [match.group(2) for match in found if match and match.group(1).lower() == name.lower()]
        if name in failed:
            if found:
                raise SpiceError(f"{where}: measure {name} failed and still printed a value")
            values[name] = None
            continue
        if len(found) != 1:
            raise SpiceError(f"{where}: expected one line '{name} = value', found {len(found)}")
        values[name] = number(name, found[0], where)
    return values
