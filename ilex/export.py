"""Cell export to CDL and JSON"""
import argparse
import importlib.util
import json
import re
import sys
from pathlib import Path

from ilex import cdl

GENERATOR = "ilex.export"
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
POWER = ("VDD", "VSS")
KINDS = ("flipflop", "combinational")
KIT_CELL = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class ExportError(RuntimeError):
    pass


def load(cell, cells_dir):
    """The Hdl21 module CELL and the description dict of cells_dir/CELL.py."""
    path = Path(cells_dir) / f"{cell}.py"
    if not path.is_file():
        raise ExportError(f"cell file {path} does not exist")

    # import by path, so any failure names the file
    spec = importlib.util.spec_from_file_location(f"ilex_cells_{cell}", path)
    source = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(source)
    except SyntaxError as error:
        raise ExportError(f"{path}:{error.lineno}: syntax error: {error.msg}") from None
    except Exception as error:
        raise ExportError(f"{path}: import failed: {type(error).__name__}: {error}") from None

    import hdl21
    modules = [value for value in vars(source).values()
               if isinstance(value, hdl21.Module) and value.name == cell]
    if len(modules) != 1:
        raise ExportError(f"{path}: needs one Hdl21 module named {cell}, found {len(modules)}")
    description = getattr(source, "description", None)
    if not isinstance(description, dict):
        raise ExportError(f"{path}: has no module-level description dict")
    return path, modules[0], description


def number(value, what, path):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise ExportError(f"{path}: {what} is not a number ({value!r})") from None


def devices(module, path):
    """One dict for each device of the module, in declaration order."""
    import hdl21
    names = set(module.ports) | set(module.signals)
    found = []
    for name, instance in module.instances.items():
        target = instance.of
        model = getattr(getattr(target, "module", None), "name", None)
        if not isinstance(target, hdl21.ExternalModuleCall) or model not in DEVICES:
            shown = model or type(target).__name__
            raise ExportError(f"{path}: instance {name} is {shown}, only sg13_lv_nmos and sg13_lv_pmos are allowed")

        nets = {}
        for terminal in ("d", "g", "s", "b"):
            signal = instance.conns.get(terminal)
            if not isinstance(signal, hdl21.Signal) or signal.width != 1 or signal.name not in names:
                raise ExportError(f"{path}: instance {name} terminal {terminal} is not a net of {module.name}")
            nets[terminal] = signal.name

        params = target.params
        device = {
            "name": name,
            "kind": DEVICES[model],
            "model": model,
            **nets,
            "w": number(params.w, f"w of {name}", path),
            "l": number(params.l, f"l of {name}", path),
            "m": number(params.m, f"m of {name}", path),
            "ng": number(params.ng, f"ng of {name}", path),
        }
        for key in ("m", "ng"):
            if device[key] != int(device[key]) or device[key] < 1:
                raise ExportError(f"{path}: {key} of {name} must be a whole number, not {device[key]}")
            device[key] = int(device[key])
        for key in ("w", "l"):
            if device[key] <= 0 or abs(device[key] * 1000 - round(device[key] * 1000)) > 1e-6:
                raise ExportError(f"{path}: {key} of {name} must be a positive whole number of nm, not {device[key]} um")
        found.append(device)
    if not found:
        raise ExportError(f"{path}: module {module.name} has no devices")
    return found


def port_order(module, path):
    """Outputs, inputs, then VDD and VSS, as the kit orders its subcircuit ports."""
    import hdl21
    inputs, outputs = [], []
    for name, port in module.ports.items():
        if name in POWER:
            continue
        if port.direction == hdl21.PortDir.INPUT:
            inputs.append(name)
        elif port.direction == hdl21.PortDir.OUTPUT:
            outputs.append(name)
        else:
            raise ExportError(f"{path}: port {name} is neither an input nor an output")
    missing = [name for name in POWER if name not in module.ports]
    if missing:
        raise ExportError(f"{path}: module {module.name} lacks the supply ports {', '.join(missing)}")
    if not inputs or not outputs:
        raise ExportError(f"{path}: module {module.name} needs at least one input and one output")
    return inputs, outputs


def check_description(description, inputs, outputs, inner, path):
    kind = description.get("kind")
    if kind not in KINDS:
        raise ExportError(f"{path}: description kind must be one of {', '.join(KINDS)}, not {kind!r}")
    function = description.get("function")
    if not isinstance(function, dict) or sorted(function) != sorted(outputs):
        raise ExportError(f"{path}: description function must give exactly the outputs {', '.join(outputs)}")
    for pin, text in function.items():
        if not isinstance(text, str) or not text.strip():
            raise ExportError(f"{path}: description function of {pin} is empty")
    ff = description.get("ff")
    if kind == "flipflop":
        if not isinstance(ff, dict) or set(ff) != {"clocked_on", "next_state"}:
            raise ExportError(f"{path}: a flipflop description needs ff with clocked_on and next_state")
        for key, pin in ff.items():
            if pin not in inputs:
                raise ExportError(f"{path}: ff {key} names {pin!r}, which is not an input")
    elif ff is not None:
        raise ExportError(f"{path}: a combinational description has no ff")
    labels = description.get("labels", [])
    unknown = [label for label in labels if label not in inner]
    if unknown:
        raise ExportError(f"{path}: labels {', '.join(unknown)} are not inner nets")
    first = description.get("route_first", [])
    unknown = [net for net in first if net not in inner | set(inputs) | set(outputs)]
    if unknown:
        raise ExportError(f"{path}: route_first names {', '.join(unknown)}, which are not nets of the cell")
    metal2 = description.get("metal2")
    if metal2 is not None and (not isinstance(metal2, str) or not metal2.strip()):
        raise ExportError(f"{path}: description metal2 must give the reason for Metal2 straps as text, "
                          f"not {metal2!r}")
    kit_cell = description.get("kit_cell")
    if kit_cell is not None and (not isinstance(kit_cell, str) or not KIT_CELL.match(kit_cell)):
        raise ExportError(f"{path}: description kit_cell must name one kit cell, not {kit_cell!r}")
    return labels, first, metal2, kit_cell


def length(value):
    if value < 1:
        return f"{value * 1000:.2f}n"
    return f"{value:.2f}u" if abs(value * 100 - round(value * 100)) < 1e-6 else f"{value:.3f}u"


def cdl_text(name, source, ports, inputs, outputs, found):
    pininfo = [f"{pin}:I" for pin in inputs] + [f"{pin}:O" for pin in outputs] + [f"{pin}:B" for pin in POWER]
    lines = [f"* {GENERATOR} from {source}", f".SUBCKT {name} {' '.join(ports)}", f"*.PININFO {' '.join(pininfo)}"]
    counts = {"nmos": 0, "pmos": 0}
    for device in found:
        label = "MN" if device["kind"] == "nmos" else "MP"
        lines.append(f"{label}{counts[device['kind']]} {device['d']} {device['g']} {device['s']} {device['b']} "
                     f"{device['model']} m={device['m']} w={length(device['w'])} l={length(device['l'])} "
                     f"ng={device['ng']}")
        counts[device["kind"]] += 1
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def same_devices(found, subckt):
    """Differences between the module's devices and the CDL read back, empty when they match."""
    problems = []
    if len(found) != len(subckt.devices):
        problems.append(f"{len(found)} devices in the module, {len(subckt.devices)} in the CDL")
    for device, read in zip(found, subckt.devices):
        ours = (device["model"], device["d"], device["g"], device["s"], device["b"], device["m"], device["ng"])
        theirs = (read.model, read.drain, read.gate, read.source, read.bulk, read.m, read.ng)
        if ours != theirs or abs(device["w"] - read.w) > 1e-9 or abs(device["l"] - read.l) > 1e-9:
            problems.append(f"{device['name']} differs from {read.name}")
    return problems


def export(cell, cdl_path, json_path, cells_dir="cells"):
    path, module, description = load(cell, cells_dir)
    found = devices(module, path)
    inputs, outputs = port_order(module, path)
    ports = outputs + inputs + list(POWER)
    labels, first, metal2, kit_cell = check_description(description, inputs, outputs, set(module.signals), path)
    drive = re.search(r"_(\d+)$", cell)
    if not drive:
        raise ExportError(f"{path}: cell name {cell} has no drive suffix")

    # write and read back the CDL
    text = cdl_text(cell, path.as_posix(), ports, inputs, outputs, found)
    cdl_path = Path(cdl_path)
    cdl_path.parent.mkdir(parents=True, exist_ok=True)
    cdl_path.write_text(text)
    subckt = cdl.read(cdl_path, cell)
    problems = same_devices(found, subckt)
    if subckt.ports != ports:
        problems.append(f"ports {subckt.ports} read back, {ports} written")
    if problems:
        raise ExportError(f"{cdl_path}: does not match {path}: " + "; ".join(problems))

    record = {
        "name": cell,
        "generator": GENERATOR,
        "ports": ports,
        "inputs": inputs,
        "outputs": outputs,
        "drive": int(drive.group(1)),
        "kind": description["kind"],
        "function": description["function"],
        "transistors": len(found),
        "labels": labels,
        "route_first": first,
    }
    if description["kind"] == "flipflop":
        record["ff"] = description["ff"]
    if metal2 is not None:
        record["metal2"] = metal2
    if kit_cell is not None:
        record["kit_cell"] = kit_cell
    json_path = Path(json_path)
    json_path.parent.mkdir(parents=True, exist_ok=True)
    json_path.write_text(json.dumps(record, indent=2) + "\n")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.export", description="Write a cell's CDL and JSON.")
    parser.add_argument("cell")
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--json", required=True)
    parser.add_argument("--cells", default="cells", help="folder of the cell files")
    args = parser.parse_args(argv)
    try:
        record = export(args.cell, args.cdl, args.json, args.cells)
    except (ExportError, cdl.CdlError) as error:
        print(f"export: {error}", file=sys.stderr)
        return 1
    print(f"export: {args.cell}: {record['transistors']} transistors, ports {' '.join(record['ports'])}, "
          f"wrote {args.cdl} and {args.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
