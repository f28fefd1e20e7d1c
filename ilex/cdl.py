"""CDL netlists"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class CdlError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    m: int = 1
    ng: int = 1


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    others: list = field(default_factory=list)
    pininfo: dict = field(default_factory=dict)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found


def length_um(text, where):
    """A length such as 740.00n, 1.12u or 1.12e-6, in um."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise CdlError(f"{where}: cannot read the length {text!r}")
    value, unit = match.groups()
    number = float(value) * (1e6 if unit == "" and "e" in value else SCALE[unit])
    if not math.isfinite(number) or number <= 0:
        raise CdlError(f"{where}: the length {text!r} is not a positive size")
    return number


def parse(text, source="<text>"):
    # join continuation lines
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and (not line.startswith("*") or line.upper().startswith("*.PININFO")):
            lines.append((number, line))

    subckts = {}
    current = None
    for number, line in lines:
        where = f"{source}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise CdlError(f"{where}: .SUBCKT inside {current.name}")
            if len(words) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
        elif head == "*.pininfo":
            if current is None:
                raise CdlError(f"{where}: *.PININFO outside a .SUBCKT")
            current.pininfo.update(pin_directions(words[1:], current, where))
        elif head == ".ends":
            if current is None:
                raise CdlError(f"{where}: .ENDS without .SUBCKT")
            subckts[current.name] = current
            current = None
        elif head[0] == "m":
            if current is None:
                raise CdlError(f"{where}: device outside a .SUBCKT")
            current.devices.append(device(words, where))
        elif head[0] in "dxrcq":
            # keep diodes, instances and passives whole, for callers that refuse them
            if current is None:
                raise CdlError(f"{where}: element outside a .SUBCKT")
            current.others.append(words)
        elif head in (".global", ".param", ".end"):
            continue
        else:
            raise CdlError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise CdlError(f"{source}: .SUBCKT {current.name} has no .ENDS")
    if not subckts:
        raise CdlError(f"{source}: no .SUBCKT found")
    return subckts


def pin_directions(words, subckt, where):
    """Port letters (I, O or B) of a *.PININFO line."""
    found = {}
    for word in words:
        match = re.fullmatch(r"([^:\s]+):([IOB])", word, re.IGNORECASE)
        if not match:
            raise CdlError(f"{where}: cannot read the pin information {word!r}")
        name, letter = match.groups()
        if name not in subckt.ports:
            raise CdlError(f"{where}: pin information for {name}, which is no port of {subckt.name}")
        found[name] = letter.upper()
    return found


def device(words, where):
    nodes = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(nodes) != 5:
        raise CdlError(f"{where}: MOS device {words[0]} needs four nets and a model")
    model = nodes[4]
    if model not in MODELS:
        raise CdlError(f"{where}: unknown device model {model!r}")
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(f"{where}: device {words[0]} has no {key}=")
    try:
        multiplier = int(float(params.get("m", "1")))
        fingers = int(float(params.get("ng", "1")))
    except (ValueError, OverflowError) as error:
        raise CdlError(f"{where}: {error}") from None
    return Device(words[0], MODELS[model], model, *nodes[:4],
                  w=length_um(params["w"], where), l=length_um(params["l"], where), m=multiplier, ng=fingers)


def read(path, cell=None):
    """The subcircuit CELL (or the only one) of a CDL file."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"CDL file {path} does not exist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CdlError(f"CDL file {path} is not text") from None
    subckts = parse(text, str(path))
    if cell is None:
        if len(subckts) != 1:
            raise CdlError(f"{path}: holds {len(subckts)} subcircuits, name one")
        return next(iter(subckts.values()))
    if cell not in subckts:
        raise CdlError(f"{path}: no subcircuit {cell}")
    return subckts[cell]
