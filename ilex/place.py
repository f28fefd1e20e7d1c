"""Cell grid: Metal1 tracks, row limits and lane positions from the kit's rules"""
import json
from pathlib import Path

# rules that the grid and the router read, beyond those of the frame
RULES = [
    "grid", "Act_a", "Act_b", "Act_c", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d",
    "Cnt_e", "Cnt_f", "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e", "V1_a", "V1_c1", "NW_c", "NW_d", "pSD_c", "pSD_d",
    "pSD_i", "pSD_j", "Mn_a", "Mn_b", "Mn_d", "V1_b",
]

NMOS, PMOS = "nmos", "pmos"
ROWS = (NMOS, PMOS)

# two tracks per row, two in the channel and one spare
FEWEST_TRACKS = 7


class InputError(RuntimeError):
    pass


# rules that give an area in um2 rather than a length in um
AREAS = ("M1_d", "Mn_d")


def nm(value):
    return int(round(value * 1000))


def read_json(path, what):
    """The JSON document at PATH; errors call the file WHAT."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{what} {path} does not exist")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise InputError(f"{what} {path} is not valid JSON: {error}") from None


def read_rules(path):
    """Rule values from rules.json: lengths in nm, areas in nm2."""
    document = read_json(path, "rules file")
    table = document.get("rules") if isinstance(document, dict) else None
    if not isinstance(table, dict):
        raise InputError(f"rules file {path} has no rules object")
    missing = [name for name in RULES if name not in table]
    if missing:
        raise InputError(f"rules file {path} lacks the rule {', '.join(missing)}")
    values = {}
    for name in RULES:
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(f"rules file {path}: rule {name} has no numeric value ({value!r})")
        values[name] = int(round(value * 1e6)) if name in AREAS else nm(value)
    return values


def read_frame(path):
    frame = read_json(path, "frame file")
    try:
        return {
            "height": nm(frame["height"]),
            "site": nm(frame["site"]),
            "rails": {net: [nm(v) for v in frame["rails"][net]] for net in ("VDD", "VSS")},
            "ties": {net: {
                "activ": [nm(v) for v in frame["ties"][net]["activ"]],
                "cont": [nm(v) for v in frame["ties"][net]["cont"]],
                "cont_size": nm(frame["ties"][net]["cont_size"]),
                "cont_pitch": nm(frame["ties"][net]["cont_pitch"]),
                "cont_offset": nm(frame["ties"][net]["cont_offset"]),
                "psd": [nm(v) for v in frame["ties"][net]["psd"]] if frame["ties"][net]["psd"] else None,
            } for net in ("VDD", "VSS")},
            "nwell": {key: nm(frame["nwell"][key]) for key in ("y0", "y1", "x_reach")},
            "psd": {key: nm(frame["psd"][key]) for key in ("y0", "y1", "x_reach")},
        }
    except (KeyError, TypeError, IndexError) as error:
        raise InputError(f"frame file {path} lacks {error}") from None


def snap_up(value, step):
    return -(-value // step) * step


class Grid:
    """Lanes (x) and Metal1 tracks (y) of a cell, with the row limits, in nm."""

    def __init__(self, rules, frame):
        self.rules = rules
        self.frame = frame
        r = rules
        self.step = r["grid"]

        self.pitch = self.pitch_value(r)
        self.pad = r["Cnt_a"] + 2 * r["Cnt_d"]
        # two gate contacts one track apart clear each other when each moves this far away from the other
        self.pad_shift = snap_up(-(-max(0, self.pad + r["Gat_b"] - self.pitch) // 2), r["grid"])
        # a gate contact moved sideways by this much is flush with the gate's edge
        self.pad_side = snap_up((self.pad - r["Gat_a"]) // 2, r["grid"])
        self.pin_width = r["V1_a"] + 2 * r["V1_c1"]
        self.pin_height = max(self.pin_width, snap_up(-(-r["M1_d"] // self.pin_width), 2 * self.step))
        self.extension = r["M1_c1"]
        self.contact_half = r["Cnt_a"] // 2
        self.activ_half = r["Cnt_a"] // 2 + r["Cnt_c"]
        self.bar_half = snap_up(r["Act_a"], 2 * self.step) // 2

        # Longest gate drawn. The limits come from a grid of lanes one pitch apart, which the dogbone and neck
        # shapes beside an endcap were worked out for, so sticks refuse longer gates.
        halves = [
            # contacts on the diffusion lanes beside it
            self.pitch - r["Cnt_f"] - self.contact_half,
            # the next gate
            (2 * self.pitch - r["Gat_b"]) // 2,
            # an activ bar or dogbone neck beside its endcap
            self.pitch - r["Gat_d"] - self.bar_half,
            # the next gate's source or drain, stretched to Act_c, beside its endcap
            (2 * self.pitch - r["Act_c"] - r["Gat_d"]) // 2,
        ]
        self.longest_gate = 2 * (min(halves) // self.step * self.step)
        self.margin = max(r["Act_b"] // 2 + self.activ_half, r["Gat_b"] // 2 + self.pad // 2,
                          r["M1_b"] // 2 + self.pin_width // 2, r["M1_b"] // 2 + r["M1_a"] // 2 + self.extension)
        self.margin = snap_up(self.margin, self.step)

        # tracks keep the wide-rail spacing to both rails
        rails = frame["rails"]
        low = rails["VSS"][1] + r["M1_e"] + r["M1_a"] // 2
        high = rails["VDD"][0] - r["M1_e"] - r["M1_a"] // 2
        self.tracks = []
        y = low
        while y <= high:
            self.tracks.append(y)
            y += self.pitch
        if len(self.tracks) < FEWEST_TRACKS:
            raise InputError(f"frame leaves room for {len(self.tracks)} Metal1 tracks only")

        # row limits for gates and for source and drain
        ties = frame["ties"]
        nwell, psd = frame["nwell"], frame["psd"]
        tie_psd_top = ties["VSS"]["psd"][1]
        self.gate_limits = {
            NMOS: (tie_psd_top + r["pSD_j"], min(nwell["y0"] - r["NW_d"], psd["y0"] - r["pSD_j"])),
            PMOS: (max(nwell["y0"] + r["NW_c"], psd["y0"] + r["pSD_i"]), psd["y1"] - r["pSD_i"]),
        }
        self.sd_limits = {
            NMOS: (max(ties["VSS"]["activ"][1] + r["Act_b"], tie_psd_top + r["pSD_d"]),
                   min(nwell["y0"] - r["NW_d"], psd["y0"] - r["pSD_d"])),
            PMOS: (max(nwell["y0"] + r["NW_c"], psd["y0"] + r["pSD_c"]),
                   min(psd["y1"] - r["pSD_c"], ties["VDD"]["activ"][0] - r["Act_b"])),
        }

        # keep gates far enough from the channel for a gate contact on its nearest track
        clearance = r["Cnt_a"] // 2 + r["Cnt_e"]
        low_gate, high_gate = self.gate_limits[NMOS]
        tops = [t - clearance for t in self.tracks if t - clearance <= high_gate]
        self.nmos_top = max(tops) if tops else high_gate
        low_gate, high_gate = self.gate_limits[PMOS]
        bottoms = [t + clearance for t in self.tracks if t + clearance >= low_gate]
        self.pmos_bottom = min(bottoms) if bottoms else low_gate

    @staticmethod
    def pitch_value(r):
        """Metal1 tracks and source and drain contacts one pitch apart."""
        return max(r["M1_a"] + r["M1_b"], r["Cnt_a"] + r["Cnt_b"])

    def gate_edges(self, x, length):
        """Left and right edge of a gate of LENGTH nm on the lane at X; an odd number of grid steps leans right."""
        left = x - length // 2 // self.step * self.step
        return left, left + length

    def halves(self, length):
        """Left and right half of a gate of LENGTH nm about its lane."""
        left = length // 2 // self.step * self.step
        return left, length - left

    def max_width(self, row):
        low, high = self.gate_limits[row]
        return high - low

    def gate_span(self, row, width, split=False):
        """Activ y range of a gate of WIDTH nm in ROW; a split column keeps its gates away from the channel."""
        low, high = self.gate_limits[row]
        if width > high - low:
            raise InputError(f"{row} width {width} nm does not fit the row ({high - low} nm)")
        if split:
            return (low, low + width) if row == NMOS else (high - width, high)
        if row == NMOS:
            top = self.nmos_top
            if top - width < low:
                return low, low + width
            return top - width, top
        bottom = self.pmos_bottom
        if bottom + width > high:
            return high - width, high
        return bottom, bottom + width

    def contact_fits(self, span):
        """True when a source or drain contact on some track lies wholly inside the activ SPAN."""
        return any(span[0] + self.activ_half <= y <= span[1] - self.activ_half for y in self.tracks)

    # lane positions

    def apart(self, before, after, adjacent):
        """Least distance from lane BEFORE to lane AFTER, each described as by positions()."""
        r = self.rules
        need = 0
        if before["kind"] == "free" or after["kind"] == "free":
            if adjacent:
                need = self.pitch // 2
        elif before["kind"] == "gate" and after["kind"] == "gate":
            # poly to poly
            need = before["right"] + r["Gat_b"] + after["left"]
        elif before["kind"] == "gate" or after["kind"] == "gate":
            if adjacent:
                gate, diffusion = (before, after) if before["kind"] == "gate" else (after, before)
                half = gate["right"] if gate is before else gate["left"]
                if gate.get("open") and any(value["room"] != "none" for value in diffusion["rows"].values()):
                    # an open gate lane keeps a Metal1 pitch to the contacts beside it, so Metal1 can run on it
                    need = self.pitch
                for row in gate["rows"]:
                    room = diffusion["rows"].get(row, {}).get("room")
                    if room == "contact":
                        # source or drain contact beside the gate
                        need = max(need, half + r["Cnt_f"] + self.contact_half)
                    elif room == "dogbone":
                        # a contact's activ that leaves the finger keeps clear of the gate's endcap
                        need = max(need, half + r["Gat_d"] + self.activ_half)
                        if gate.get("split"):
                            # and of the split column's gate contacts in the channel
                            need = max(need, self.contact_half + r["Cnt_e"] + self.activ_half)
        else:
            for row, left in before["rows"].items():
                right = after["rows"].get(row)
                if not right or left["room"] == "none" or right["room"] == "none":
                    continue
                if left["group"] == right["group"]:
                    # two contacts on one diffusion
                    need = max(need, self.pitch)
                else:
                    # two diffusions of a break
                    need = max(need, 2 * self.activ_half + r["Act_b"])
        return snap_up(need, self.step)

    def positions(self, lanes):
        """x of every lane, the first at 0, each as far left as the rules allow.

        LANES describes each lane: a gate {"kind": "gate", "rows": {row}, "left", "right", "open", "split"}
        with the gate's halves, a diffusion {"kind": "diffusion", "rows": {row: {"group", "room"}}} where room
        is none, contact or dogbone, or {"kind": "free"} for a lane that holds neither.
        """
        xs = []
        for index, lane in enumerate(lanes):
            x = 0
            gates_between = {row: False for row in ROWS}
            any_gate_between = False
            for before in range(index - 1, -1, -1):
                other = lanes[before]
                adjacent = before == index - 1
                if other["kind"] == "gate" and lane["kind"] == "gate":
                    if not any_gate_between:
                        x = max(x, xs[before] + self.apart(other, lane, adjacent))
                elif other["kind"] == "diffusion" and lane["kind"] == "diffusion":
                    # diffusions of a row with no finger of that row between them
                    open_rows = {row: value for row, value in other["rows"].items() if not gates_between[row]}
                    if open_rows:
                        x = max(x, xs[before] + self.apart(dict(other, rows=open_rows), lane, adjacent))
                elif adjacent:
                    x = max(x, xs[before] + self.apart(other, lane, adjacent))
                if other["kind"] == "gate":
                    any_gate_between = True
                    for row in other["rows"]:
                        gates_between[row] = True
                    if all(gates_between.values()):
                        break
            xs.append(x)

        # a diffusion with no contact and a free lane sit halfway between their neighbours
        for index in range(1, len(lanes) - 1):
            lane = lanes[index]
            loose = lane["kind"] == "free" or (
                lane["kind"] == "diffusion" and all(value["room"] == "none" for value in lane["rows"].values()))
            if loose:
                xs[index] = max(xs[index], (xs[index - 1] + xs[index + 1]) // 2 // self.step * self.step)
        return xs

    def width(self, xs):
        span = xs[-1] - xs[0] + 2 * self.margin
        return snap_up(span, self.frame["site"])

    def offset(self, xs):
        slack = self.width(xs) - (xs[-1] - xs[0] + 2 * self.margin)
        return self.margin + (slack // 2) // self.step * self.step - xs[0]

    def describe(self, xs):
        offset = self.offset(xs)
        return {"pitch": self.pitch, "tracks": self.tracks, "lanes": len(xs), "xs": [x + offset for x in xs],
                "width": self.width(xs), "unit": "nm"}
