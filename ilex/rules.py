"""Kit DRC rule values"""
import argparse
import json
import math
import sys
from pathlib import Path

from ilex import kit

# Metal2 and Via1 rules carry the kit's Mn and Vn names, because the table gives one set for Metal2 to
# Metal5 and Via1 to Via4. The table has no nSD rule (nSDB is the nSD block layer, which is not drawn).
NEEDED = [
    "grid",
    # Activ
    "Act_a", "Act_b", "Act_c", "Act_d", "Act_e",
    # GatPoly
    "Gat_a", "Gat_a1", "Gat_a2", "Gat_a3", "Gat_a4", "Gat_b", "Gat_b1", "Gat_c", "Gat_d", "Gat_e",
    "Gat_g", "Gat_g_min",
    # Cont
    "Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_b1_nr", "Cnt_c", "Cnt_c_digibnd", "Cnt_c_sram", "Cnt_d", "Cnt_e",
    "Cnt_f", "Cnt_g1", "Cnt_g2",
    # Metal1
    "M1_a", "M1_b", "M1_c", "M1_c1", "M1_d", "M1_e", "M1_e_w", "M1_e_cr", "M1_f", "M1_f_w", "M1_f_cr",
    "M1_g", "M1_g_min", "M1_i", "M1_j", "M1_k",
    # Via1
    "V1_a", "V1_b", "V1_b1", "V1_b1_nr", "V1_c", "V1_c1",
    # Metal2
    "Mn_a", "Mn_b", "Mn_c", "Mn_d", "Mn_e", "Mn_e_w", "Mn_e_cr", "Mn_f", "Mn_f_w", "Mn_f_cr", "Mn_g",
    "Mn_g_min", "Mn_i", "Mn_j", "Mn_k",
    # NWell
    "NW_a", "NW_a1", "NW_b", "NW_b1", "NW_c", "NW_c1", "NW_d", "NW_d1", "NW_e", "NW_e1", "NW_f", "NW_f1",
    "NW_f1_digibnd", "NW_NBL",
    # pSD
    "pSD_a", "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_e", "pSD_f", "pSD_g", "pSD_h", "pSD_h1",
    "pSD_i", "pSD_i1", "pSD_j", "pSD_j1", "pSD_k", "pSD_l", "pSD_m", "pSD_n",
]


class RuleError(RuntimeError):
    pass


def read_table(table=None, kit_name=kit.KIT):
    """All rules of the kit's DRC rule table, by name."""
    path = Path(table) if table else kit.drc_rule_table(kit=kit_name)
    if not path.is_file():
        raise RuleError(f"DRC rule table {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise RuleError(f"DRC rule table {path} is not valid JSON: {error}") from error
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise RuleError(f"DRC rule table {path} has no drc_rules object")
    return path, rules


def load(names, table=None):
    """Values of the rules NAMES from the kit's DRC rule table (or TABLE), as a dict."""
    path, rules = read_table(table)
    missing = [name for name in names if name not in rules]
    if missing:
        raise RuleError(f"DRC rule table {path} lacks the rule{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    values = {}
    for name in names:
        value = rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"DRC rule table {path}: rule {name} has no numeric value ({value!r})")
        values[name] = value
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.rules", description="Read the kit's DRC rule values.")
    parser.add_argument("--out", required=True, help="rules JSON to write")
    parser.add_argument("--table", help="DRC rule table instead of the kit's own")
    parser.add_argument("--kit", default=kit.KIT, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    try:
        path, _ = read_table(args.table, args.kit)
        values = load(NEEDED, path)
    except (RuleError, kit.KitError) as error:
        print(f"ilex.rules: error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    document = {"generator": f"ilex.rules from {path}", "source": str(path), "rules": values}
    out.write_text(json.dumps(document, indent=1) + "\n")
    print(f"ilex.rules: {len(values)} rules from {path}, wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
