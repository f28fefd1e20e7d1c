"""Verilog models of the cells"""
import argparse
import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ilex import names

GENERATOR = "ilex.verilog"
SUPPLIES = ("VDD", "VSS")
KINDS = ("combinational", "flipflop")
STATE = "IQ"
STATE_INVERTED = "IQN"
CLOCK_WIRE = "int_fwire_clk"


class VerilogError(RuntimeError):
    pass


def read_cell(path):
    """The cell of a netlist-step JSON and its ports without supplies, refusing what has no model."""
    path = Path(path)
    try:
        cell = names.read_cell(path)
    except names.NameCheckError as error:
        raise VerilogError(str(error)) from None

    def fail(message):
        raise VerilogError(f"cell description {path}: {message}")

    if cell.name != path.stem:
        fail(f"names the cell {cell.name}, the file is named for {path.stem}")
    if cell.kind not in KINDS:
        fail(f"kind {cell.kind!r} has no model yet, only {', '.join(KINDS)}")

    # supplies stay out of the model
    ports = json.loads(path.read_text())["ports"]
    others = [port for port in ports if port not in cell.inputs + cell.outputs]
    if sorted(others) != sorted(SUPPLIES):
        fail(f"ports besides the inputs and outputs are {others}, not {list(SUPPLIES)}")
    if cell.kind == "flipflop":
        taken = {STATE, STATE_INVERTED, CLOCK_WIRE} & set(cell.inputs + cell.outputs)
        if taken:
            fail(f"pin {', '.join(sorted(taken))} clashes with a name the model uses")
    return cell, [port for port in ports if port not in SUPPLIES]


def model_text(cell, ports, source):
    """Verilog text of CELL in the form of the kit's sg13g2_stdcell models."""
    lines = [
        f"// {GENERATOR} from {Path(source).as_posix()}",
        "`timescale 1ns/10ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(ports)});",
        "",
        f"\toutput {', '.join(cell.outputs)};",
    ]
    if cell.inputs:
        lines.append(f"\tinput {', '.join(cell.inputs)};")
    body = []
    if cell.kind == "flipflop":
        _, expressions = cell.storage
        used = set().union(*(expr.variables() for expr in cell.functions.values()))
        lines.append(f"\treg {STATE};")
        if STATE_INVERTED in used:
            body.append(f"\twire {STATE_INVERTED};")
            body.append(f"\tassign {STATE_INVERTED} = ~{STATE};")
        clock = expressions["clocked_on"]
        if clock.op == "var":
            edge = clock.args[0]
        else:
            edge = CLOCK_WIRE
            body.append(f"\twire {CLOCK_WIRE};")
            body.append(f"\tassign {CLOCK_WIRE} = {clock.verilog()};")
        body.append(f"\talways @(posedge {edge})")
        body.append(f"\t\t{STATE} <= {expressions['next_state'].verilog()};")
    for output in cell.outputs:
        body.append(f"\tassign {output} = {cell.functions[output].verilog()};")

    lines += ["", "\t// Function"] + body + ["", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def compile_check(text, name, source):
    """Stop unless Icarus Verilog compiles TEXT with module NAME on top and says nothing."""
    if shutil.which("iverilog") is None:
        raise VerilogError(f"{source}: iverilog is not on PATH, so the model cannot be checked")
    with tempfile.TemporaryDirectory(prefix="ilex_verilog_") as folder:
        model = Path(folder) / f"{name}.v"
        model.write_text(text)
        result = subprocess.run(
            ["iverilog", "-g2005", "-Wall", "-s", name, "-o", str(Path(folder) / "model.vvp"), str(model)],
            capture_output=True, text=True,
        )
    said = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or said:
        tail = "\n".join(said.splitlines()[-5:])
        raise VerilogError(f"{source}: iverilog refuses the model of {name} (exit code {result.returncode}):\n{tail}")


def write(json_path, out_dir):
    cell, ports = read_cell(json_path)
    text = model_text(cell, ports, json_path)
    compile_check(text, cell.name, json_path)
    out = Path(out_dir) / f"{cell.name}.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return cell, out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.verilog",
                                     description="Write Verilog models from the cells' declared functions.")
    parser.add_argument("cells", nargs="+", type=Path, help="JSON files of the netlist step")
    parser.add_argument("--out-dir", required=True, type=Path)
    args = parser.parse_args(argv)

    failed = 0
    for json_path in args.cells:
        # drop a stale model so that a failed run leaves nothing behind
        (args.out_dir / f"{json_path.stem}.v").unlink(missing_ok=True)
        try:
            cell, out = write(json_path, args.out_dir)
        except VerilogError as error:
            print(f"verilog: error: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"verilog: {cell.name}: {cell.kind} model written to {out}, iverilog compiles it")
    if failed:
        print(f"verilog: {failed} of {len(args.cells)} models not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
