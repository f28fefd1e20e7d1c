"""Cell grid and maze router"""
import bisect
import heapq
import json
import math
from collections import defaultdict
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

# router effort, by count
ITERATIONS = 40
PRESENT_GROWTH = 1.5
PRESENT_LIMIT = 1000.0
HISTORY_STEP = 0.4
EVERY_NET = 5
STALL_ROUNDS = 12
SELF_CLASH = 50.0

# base costs of the routing elements, and the least that any element costs
LEAST_COST = 0.05
COST = {"mh": 1.0, "mv": 1.0, "ph": 2.5, "pv": 2.5, "pc": 3.0, "pcl": 3.2, "pch": 3.2, "dc": 0.5, "pin": 1.0,
        "xv": 0.1, "xh": 0.1,
        "nh": 1.3, "nv": 1.3, "v": 2.0}


class InputError(RuntimeError):
    pass


class RouteError(RuntimeError):
    pass


# rules that give an area in um2 rather than a length in um
AREAS = ("M1_d", "Mn_d")


def nm(value):
    return int(round(value * 1000))


def read_rules(path):
    """Rule values from rules.json: lengths in nm, areas in nm2."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"rules file {path} does not exist")
    try:
        document = json.loads(path.read_text())
    except ValueError as error:
        raise InputError(f"rules file {path} is not valid JSON: {error}") from None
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
    path = Path(path)
    if not path.is_file():
        raise InputError(f"frame file {path} does not exist")
    try:
        frame = json.loads(path.read_text())
    except ValueError as error:
        raise InputError(f"frame file {path} is not valid JSON: {error}") from None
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


def rect_distance(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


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
        self.pin_width = r["V1_a"] + 2 * r["V1_c1"]
        self.pin_height = max(self.pin_width, snap_up(-(-r["M1_d"] // self.pin_width), 2 * self.step))
        self.extension = r["M1_c1"]
        self.contact_half = r["Cnt_a"] // 2
        self.activ_half = r["Cnt_a"] // 2 + r["Cnt_c"]
        self.bar_half = snap_up(r["Act_a"], 2 * self.step) // 2

        # longest gate that fits the lanes, with each limit on the larger half of the gate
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
        """Lanes alternate between diffusion and gate, one Metal1 pitch apart."""
        return max(r["M1_a"] + r["M1_b"], r["Gat_a"] + r["Gat_b"], r["Gat_a"] // 2 + r["Cnt_f"] + r["Cnt_a"] // 2)

    def gate_edges(self, x, length):
        """Left and right edge of a gate of LENGTH nm on the lane at X; an odd number of grid steps leans right."""
        left = x - length // 2 // self.step * self.step
        return left, left + length

    def activ_edges(self, x, length):
        """Activ of a finger at X: to both diffusion lanes, and further where the lane is nearer the gate than Act_c."""
        left, right = self.gate_edges(x, length)
        return min(x - self.pitch, left - self.rules["Act_c"]), max(x + self.pitch, right + self.rules["Act_c"])

    def max_width(self, row):
        low, high = self.gate_limits[row]
        return high - low

    def gate_span(self, row, width, split=False):
        """Activ y range of a gate of WIDTH nm in ROW; a split column keeps its gates away from the channel."""
        low, high = self.gate_limits[row]
        if width > high - low:
            raise RouteError(f"{row} width {width} nm does not fit the row ({high - low} nm)")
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

    def lane_x(self, lane, offset):
        return offset + lane * self.pitch

    def width(self, lanes):
        span = (lanes - 1) * self.pitch + 2 * self.margin
        return snap_up(span, self.frame["site"])

    def offset(self, lanes):
        slack = self.width(lanes) - ((lanes - 1) * self.pitch + 2 * self.margin)
        return self.margin + (slack // 2) // self.step * self.step

    def describe(self, lanes):
        return {"pitch": self.pitch, "tracks": self.tracks, "lanes": lanes, "offset": self.offset(lanes),
                "width": self.width(lanes), "unit": "nm"}


class Geometry:
    """Lane and track positions of a planned cell, and the shapes of its routing elements."""

    def __init__(self, grid, plan):
        self.grid = grid
        self.rules = grid.rules
        self.plan = plan
        self.lanes = plan["lanes"]
        self.ntracks = len(grid.tracks)
        self.offset = grid.offset(self.lanes)
        self.width = grid.width(self.lanes)
        self.xs = [grid.lane_x(i, self.offset) for i in range(self.lanes)]
        self.ys = grid.tracks
        rails = grid.frame["rails"]
        self.rail_rects = {"VSS": (0, rails["VSS"][0], self.width, rails["VSS"][1]),
                           "VDD": (0, rails["VDD"][0], self.width, rails["VDD"][1])}
        self.gate_rects = [(net, tuple(rect)) for net, rect in plan["gates"]]
        self.activ = [tuple(rect) for rect in plan["activ"]]
        self.base_span = {(lane, row): tuple(span) for lane, row, span in plan["diff_lanes"]}
        self.diff_net = {(lane, row): net for lane, row, net in plan["diff_nets"]}

        # gate poly off activ, the endcaps
        self.field_poly = []
        for net, gate in self.gate_rects:
            pieces = [gate]
            for activ in self.activ:
                pieces = [piece for part in pieces for piece in subtract(part, activ)]
            self.field_poly += pieces
        self.dogbones = {}

    # dogbones of source and drain contacts

    def dogbone(self, key):
        """Activ of a source or drain contact: one piece that reaches the lane's activ, or a pad on a neck."""
        if key in self.dogbones:
            return self.dogbones[key]
        _, i, j, row = key
        x, y = self.xs[i], self.ys[j]
        a, n = self.grid.activ_half, self.grid.bar_half
        base = self.base_span[(i, row)]
        # the dogbone reaches the lane's activ only where the contact lies outside it
        whole = (x - a, min(y - a, base[1]), x + a, max(y + a, base[0]))
        pieces = [whole]
        # Beside a gate longer than 2 x (pitch - activ_half - Gat_d) the full width comes within Gat_d of its
        # endcap. A pad clear of the endcap then hangs on a neck of the activ bar's width.
        if not self.clear_of_endcaps([self.lane_reach(whole, base)]):
            if y + a < base[0]:
                left, right = self.neck_edges(x, base[0], base[0] + 1)
                pieces = [(x - a, y - a, x + a, y + a), (left, y + a, right, base[0])]
            elif y - a > base[1]:
                left, right = self.neck_edges(x, base[1] - 1, base[1])
                pieces = [(x - a, y - a, x + a, y + a), (left, base[1], right, y - a)]
        self.dogbones[key] = pieces
        return pieces

    def neck_edges(self, x, low, high):
        """Left and right side of the neck on the lane at X, which meets the activ that spans LOW to HIGH.

        The neck keeps within the ends of that activ, because one that overhangs the end of a finger makes a
        jog narrower than Act_a.
        """
        n = self.grid.bar_half
        spans = sorted((rect[0], rect[2]) for rect in self.activ if rect[1] <= low and high <= rect[3])
        start, end = x, x
        grown = True
        while grown:
            grown = False
            for left, right in spans:
                if left <= end and right >= start and (left < start or right > end):
                    start, end, grown = min(start, left), max(end, right), True
        left = min(max(x - n, start), end - 2 * n)
        return left, left + 2 * n

    @staticmethod
    def lane_reach(rect, base):
        """RECT stretched over the lane's span, which the layout fills between the contacts of one lane."""
        return rect[0], min(rect[1], base[0]), rect[2], max(rect[3], base[1])

    def clear_of_endcaps(self, rects):
        """True when the parts of RECTS off the planned activ keep Gat_d from every endcap."""
        added = list(rects)
        for activ in self.activ:
            added = [piece for part in added for piece in subtract(part, activ)]
        return all(rect_distance(piece, poly) >= self.rules["Gat_d"] for piece in added for poly in self.field_poly)

    def dogbone_clear(self, key):
        """True when KEY's dogbone keeps Gat_d from the endcaps, and a pad Act_b from the activ it does not touch."""
        pieces = self.dogbone(key)
        if len(pieces) == 1:
            return self.clear_of_endcaps([self.lane_reach(pieces[0], self.base_span[(key[1], key[3])])])
        pad = pieces[0]
        if any(not overlaps(pad, activ) and rect_distance(pad, activ) < self.rules["Act_b"] for activ in self.activ):
            return False
        return self.clear_of_endcaps(pieces)

    # footprints in nm, by layer

    def footprint(self, key):
        kind = key[0]
        r = self.rules
        half_m1, half_poly = r["M1_a"] // 2, r["Gat_a"] // 2
        if kind in ("m", "p"):
            _, i, j = key
            h = half_m1 if kind == "m" else half_poly
            x, y = self.xs[i], self.ys[j]
            return [("M1" if kind == "m" else "poly", (x - h, y - h, x + h, y + h))]
        if kind in ("mh", "ph"):
            _, i, j = key
            h = half_m1 if kind == "mh" else half_poly
            y = self.ys[j]
            return [("M1" if kind == "mh" else "poly", (self.xs[i], y - h, self.xs[i + 1], y + h))]
        if kind in ("mv", "pv"):
            _, i, j = key
            h = half_m1 if kind == "mv" else half_poly
            x = self.xs[i]
            if j == -1:
                y0, y1 = self.rail_rects["VSS"][3], self.ys[0]
            elif j == self.ntracks - 1:
                y0, y1 = self.ys[j], self.rail_rects["VDD"][1]
            else:
                y0, y1 = self.ys[j], self.ys[j + 1]
            return [("M1" if kind == "mv" else "poly", (x - h, y0, x + h, y1))]
        if kind == "pc":
            _, i, j = key
            x, y = self.xs[i], self.ys[j]
            p, c = self.grid.pad // 2, self.grid.contact_half
            return [("poly", (x - p, y - p, x + p, y + p)), ("cont", (x - c, y - c, x + c, y + c))]
        if kind in ("pcl", "pch"):
            # a gate contact moved off its track, with Metal1 from the track over the contact and its endcap
            _, i, j = key
            x, y = self.xs[i], self.ys[j]
            shift = -self.grid.pad_shift if kind == "pcl" else self.grid.pad_shift
            p, c, m, e = self.grid.pad // 2, self.grid.contact_half, half_m1, self.grid.extension
            cy = y + shift
            metal = (x - m, cy - c - e, x + m, y + m) if kind == "pcl" else (x - m, y - m, x + m, cy + c + e)
            return [("poly", (x - p, cy - p, x + p, cy + p)), ("cont", (x - c, cy - c, x + c, cy + c)),
                    ("M1", metal)]
        if kind == "dc":
            _, i, j, row = key
            x, y = self.xs[i], self.ys[j]
            c = self.grid.contact_half
            return [("cont", (x - c, y - c, x + c, y + c))] + [("activ", rect) for rect in self.dogbone(key)]
        if kind == "pin":
            # the pad, and room above it for the Metal2 landing of a router's via
            _, i, j = key
            x, y = self.xs[i], self.ys[j]
            w, h = self.grid.pin_width // 2, self.grid.pin_height // 2
            return [("M1", (x - w, y - h, x + w, y + h)), ("access", (x - w, y - w, x + w, y + w))]
        if kind in ("n", "nh", "nv"):
            _, i, j = key
            h = r["Mn_a"] // 2
            x, y = self.xs[i], self.ys[j]
            if kind == "n":
                return [("M2", (x - h, y - h, x + h, y + h))]
            if kind == "nh":
                return [("M2", (x, y - h, self.xs[i + 1], y + h))]
            return [("M2", (x - h, y, x + h, self.ys[j + 1]))]
        if kind == "v":
            _, i, j = key
            x, y = self.xs[i], self.ys[j]
            # the Metal1 landing is as large as a pin pad, which also meets the least Metal1 area alone
            c, p, h = r["V1_a"] // 2, self.grid.pin_width // 2, self.grid.pin_height // 2
            return [("via", (x - c, y - c, x + c, y + c)), ("M1", (x - p, y - h, x + p, y + h)),
                    ("M2", (x - p, y - p, x + p, y + p))]
        if kind in ("xv", "xh"):
            # Metal1 over a contact with its endcaps, upright or lying
            _, i, j = key
            x, y = self.xs[i], self.ys[j]
            h, e = half_m1, self.grid.extension
            if kind == "xv":
                return [("M1", (x - h, y - h - e, x + h, y + h + e))]
            return [("M1", (x - h - e, y - h, x + h + e, y + h))]
        raise ValueError(key)


class Router(Geometry):
    """Negotiated-congestion maze router over GatPoly and Metal1 on the cell grid."""

    def __init__(self, grid, plan):
        super().__init__(grid, plan)
        self.metal2 = bool(plan.get("metal2"))
        self.build_elements()
        self.build_conflicts()
        self.split_contacts = self.place_split_contacts()

    def place_split_contacts(self):
        """Gate contacts of split columns, fixed before routing: the NMOS gate's just above its gate and
        moved down, the PMOS gate's just below its gate and moved up, when the pair fits."""
        gates = defaultdict(dict)
        for net, terminals in self.plan["nets"].items():
            for terminal in terminals:
                if terminal["kind"] == "gate" and terminal.get("split"):
                    gates[terminal["nodes"][0][0]][terminal["row"]] = (net, terminal)
        placed = {}
        for lane, rows in sorted(gates.items()):
            if set(rows) != {NMOS, PMOS}:
                continue
            (low_net, low), (high_net, high) = rows[NMOS], rows[PMOS]
            top = max(j for _, j in low["nodes"])
            bottom = min(j for _, j in high["nodes"])
            lows = [j for j in range(top + 1, bottom)
                    if self.may_use(("pcl", lane, j), low_net) and self.may_use(("p", lane, j), low_net)]
            highs = [j for j in range(bottom - 1, top, -1)
                     if self.may_use(("pch", lane, j), high_net) and self.may_use(("p", lane, j), high_net)]
            pairs = [(a, b) for a in lows for b in highs
                     if a < b and ("pch", lane, b) not in self.other_conflicts.get(("pcl", lane, a), ())]
            if pairs:
                # the closest pair keeps both contacts in the channel
                a, b = min(pairs, key=lambda pair: (pair[1] - pair[0], pair))
                placed[low["name"]] = ("pcl", lane, a)
                placed[high["name"]] = ("pch", lane, b)
        return placed

    # elements and the nets that may use them

    def build_elements(self):
        keys = []
        for i in range(self.lanes):
            for j in range(self.ntracks):
                keys += [("m", i, j), ("p", i, j), ("pc", i, j), ("pcl", i, j), ("pch", i, j), ("pin", i, j)]
                keys += [("xv", i, j), ("xh", i, j)]
                if i + 1 < self.lanes:
                    keys += [("mh", i, j), ("ph", i, j)]
                if j + 1 < self.ntracks:
                    keys += [("mv", i, j), ("pv", i, j)]
                for row in ROWS:
                    if (i, row) in self.diff_net:
                        keys.append(("dc", i, j, row))
            keys += [("mv", i, -1), ("mv", i, self.ntracks - 1)]
            if self.metal2:
                for j in range(self.ntracks):
                    keys += [("n", i, j), ("v", i, j)]
                    if i + 1 < self.lanes:
                        keys.append(("nh", i, j))
                    if j + 1 < self.ntracks:
                        keys.append(("nv", i, j))
        self.shapes = {key: self.footprint(key) for key in keys}
        self.allowed = {key: self.static_owners(key) for key in keys}
        self.keys = [key for key in keys if self.allowed[key] != set()]

    def static_owners(self, key):
        """None if every net may use KEY, else the set of nets that may."""
        r = self.rules
        kind = key[0]
        owners = None

        def restrict(nets):
            nonlocal owners
            owners = set(nets) if owners is None else owners & set(nets)

        if kind == "dc":
            _, i, j, row = key
            low, high = self.grid.sd_limits[row]
            pieces = [rect for layer, rect in self.shapes[key] if layer == "activ"]
            if any(rect[1] < low or rect[3] > high for rect in pieces) or not self.dogbone_clear(key):
                return set()
            return {self.diff_net[(i, row)]}

        for layer, rect in self.shapes[key]:
            if layer == "M1":
                for net, rail in self.rail_rects.items():
                    gap = rect_distance(rect, rail)
                    if overlaps(rect, rail) or gap < r["M1_b"]:
                        restrict([net])
                    elif kind in ("mh", "pin", "xv", "xh") and gap < r["M1_e"]:
                        restrict([net])
            elif layer == "M2":
                if rect[0] < r["Mn_b"] // 2 or rect[2] > self.width - r["Mn_b"] // 2:
                    return set()
            elif layer == "poly":
                inside = {net for net, gate in self.gate_rects if contains(gate, rect)}
                if inside:
                    restrict(inside)
                    continue
                # what lies outside the gate strips must keep clear of activ
                outside = [rect]
                for net, gate in self.gate_rects:
                    outside = [piece for part in outside for piece in subtract(part, gate)]
                for piece in outside:
                    for activ in self.activ:
                        if overlaps(piece, activ) or rect_distance(piece, activ) < r["Gat_d"]:
                            return set()
                for net, gate in self.gate_rects:
                    if overlaps(rect, gate) or rect_distance(rect, gate) < r["Gat_b"]:
                        restrict([net])
            elif layer == "cont":
                for activ in self.activ:
                    if overlaps(rect, activ) or rect_distance(rect, activ) < r["Cnt_e"]:
                        return set()
        return owners

    def may_use(self, key, net):
        owners = self.allowed.get(key, set())
        return owners is None or net in owners

    def build_conflicts(self):
        """Element pairs that clash: between nets (spacing) or whatever the nets (poly near activ)."""
        r = self.rules
        spacing = {"M1": r["M1_b"], "poly": r["Gat_b"], "M2": r["Mn_b"], "via": r["V1_b"]}
        buckets = defaultdict(list)
        for key in self.keys:
            for layer, rect in self.shapes[key]:
                buckets[key[1]].append((key, layer, rect))
        self.other_conflicts = defaultdict(set)
        self.any_conflicts = defaultdict(set)
        for lane in range(self.lanes):
            near = [item for other in range(lane - 2, lane + 3) for item in buckets.get(other, [])]
            for key, layer, rect in buckets.get(lane, []):
                for other_key, other_layer, other_rect in near:
                    if other_key == key:
                        continue
                    close = overlaps(rect, other_rect)
                    if layer == other_layer and layer in spacing:
                        if close or rect_distance(rect, other_rect) < spacing[layer]:
                            self.other_conflicts[key].add(other_key)
                    elif {layer, other_layer} == {"M2", "access"}:
                        if close or rect_distance(rect, other_rect) < r["Mn_b"]:
                            self.other_conflicts[key].add(other_key)
                    elif {layer, other_layer} == {"poly", "activ"}:
                        if close or rect_distance(rect, other_rect) < r["Gat_d"]:
                            self.any_conflicts[key].add(other_key)
                    elif {layer, other_layer} == {"cont", "activ"} and {key[0], other_key[0]} & {"pc", "pcl", "pch"}:
                        if close or rect_distance(rect, other_rect) < r["Cnt_e"]:
                            self.any_conflicts[key].add(other_key)

    # search

    def neighbours(self, state, net):
        layer, i, j = state
        if j == -1:
            yield ("m", i, 0), [("mv", i, -1), ("m", i, 0)]
            return
        if j == self.ntracks:
            top = self.ntracks - 1
            yield ("m", i, top), [("mv", i, top), ("m", i, top)]
            return
        if i + 1 < self.lanes:
            yield (layer, i + 1, j), [(layer + "h", i, j), (layer, i + 1, j)]
        if i > 0:
            yield (layer, i - 1, j), [(layer + "h", i - 1, j), (layer, i - 1, j)]
        if j + 1 < self.ntracks:
            yield (layer, i, j + 1), [(layer + "v", i, j), (layer, i, j + 1)]
        if j > 0:
            yield (layer, i, j - 1), [(layer + "v", i, j - 1), (layer, i, j - 1)]
        if layer == "n":
            yield ("m", i, j), [("v", i, j), ("m", i, j)]
            return
        if layer == "m" and self.metal2:
            yield ("n", i, j), [("v", i, j), ("n", i, j)]
        other = "p" if layer == "m" else "m"
        for pad in ("xv", "xh"):
            yield (other, i, j), [("pc", i, j), (pad, i, j), (other, i, j)]
        for contact in ("pcl", "pch"):
            yield (other, i, j), [(contact, i, j), (other, i, j)]

    def element_cost(self, key, net):
        if not self.may_use(key, net):
            return None
        by_net = self.pressure[key]
        users = self.pressure_total[key] - by_net.get(net, 0) + self.any_pressure[key]
        return (COST.get(key[0], 0.0) + LEAST_COST + self.history[key]) * (1.0 + self.present * users)

    def occupy(self, key, net, sign):
        """Add (SIGN 1) or remove (SIGN -1) NET's use of KEY, with the pressure it puts on its neighbours."""
        if sign > 0:
            self.occupancy[key].add(net)
        else:
            self.occupancy[key].discard(net)
        for other in self.other_conflicts.get(key, set()) | {key}:
            by_net = self.pressure[other]
            by_net[net] = by_net.get(net, 0) + sign
            self.pressure_total[other] += sign
        for other in self.any_conflicts.get(key, ()):
            self.any_pressure[other] += sign

    def accesses(self, terminal, net):
        """(state, entry elements) through which TERMINAL joins a route."""
        kind = terminal["kind"]
        out = []
        if kind == "diff":
            for lane in terminal["lanes"]:
                for j in range(self.ntracks):
                    key = ("dc", lane, j, terminal["row"])
                    if self.may_use(key, net):
                        for pad in ("xv", "xh"):
                            out.append((("m", lane, j), [key, (pad, lane, j), ("m", lane, j)]))
        elif kind == "gate":
            out = [(("p", lane, j), []) for lane, j in terminal["nodes"]]
            contact = self.split_contacts.get(terminal["name"])
            if contact:
                out += [(("p", contact[1], contact[2]), []), (("m", contact[1], contact[2]), [])]
        elif kind == "rail":
            j = -1 if terminal["side"] == "VSS" else self.ntracks
            out = [(("m", i, j), []) for i in range(self.lanes)]
        elif kind == "pin":
            for i in range(self.lanes):
                for j in range(self.ntracks):
                    key = ("pin", i, j)
                    if self.may_use(key, net) and self.may_use(("m", i, j), net):
                        out.append((("m", i, j), [key, ("m", i, j)]))
        elif kind == "label":
            for i in range(self.lanes):
                for j in range(self.ntracks):
                    if self.may_use(("m", i, j), net):
                        out.append((("m", i, j), [("m", i, j)]))
        return out

    def entry_cost(self, entry, net):
        total = 0.0
        for key in entry:
            cost = self.element_cost(key, net)
            if cost is None:
                return None
            total += cost
        return total

    def search(self, net, sources, targets):
        """Cheapest path from SOURCES {state: (cost, entry)} to any of TARGETS [(index, state, entry)].

        A* with the lane distance to the nearest target as the estimate: every step across a lane costs
        at least one, so the estimate never overshoots.
        """
        goal = defaultdict(list)
        for index, state, entry in targets:
            cost = self.entry_cost(entry, net)
            if cost is not None:
                goal[state].append((cost, index, entry))
        goal_lanes = sorted({state[1] for state in goal})

        def estimate(state):
            if not goal_lanes:
                return 0.0
            lane = state[1]
            place = bisect.bisect_left(goal_lanes, lane)
            near = [abs(goal_lanes[k] - lane) for k in (place - 1, place) if 0 <= k < len(goal_lanes)]
            return float(min(near))

        heap, best, parent = [], {}, {}
        for state, (cost, entry) in sorted(sources.items()):
            best[state] = cost
            parent[state] = (None, list(entry))
            heapq.heappush(heap, (cost + estimate(state), 0, cost, state))
        while heap:
            _, final, cost, state = heapq.heappop(heap)
            if final:
                # a virtual goal: rebuild the path
                node, index, entry = state
                states, elements = [], list(entry)
                walk = node
                while walk is not None:
                    states.append(walk)
                    previous, keys = parent[walk]
                    elements += keys
                    walk = previous
                return states, elements, index
            if cost > best.get(state, math.inf):
                continue
            for extra, index, entry in goal.get(state, ()):
                if self.clashes_with_path(entry, state, parent):
                    extra += self.self_clash
                heapq.heappush(heap, (cost + extra, 1, cost + extra, (state, index, tuple(entry))))
            for next_state, keys in self.neighbours(state, net):
                step = self.entry_cost(keys, net)
                if step is None:
                    continue
                if self.clashes_with_path(keys, state, parent):
                    step += self.self_clash
                total = cost + step
                if total < best.get(next_state, math.inf):
                    best[next_state] = total
                    parent[next_state] = (state, keys)
                    heapq.heappush(heap, (total + estimate(next_state), 0, total, next_state))
        return None

    def clashes_with_path(self, keys, state, parent):
        """True when a contact or dogbone among KEYS sits too close to one already on the path to STATE."""
        near = set()
        for key in keys:
            near |= self.any_conflicts.get(key, set())
        if not near:
            return False
        walk = state
        while walk is not None:
            previous, elements = parent[walk]
            if near.intersection(elements):
                return True
            walk = previous
        return False

    def route_net(self, net):
        """Elements of NET's tree, occupied as they are found so that later branches see them."""
        terminals = self.plan["nets"][net]
        used = set(self.fixed_elements(net))
        for key in used:
            self.occupy(key, net, 1)
        tree = set()
        pending = list(range(len(terminals)))
        first = terminals[0]
        if first["kind"] in ("gate", "rail"):
            tree = {state for state, _ in self.accesses(first, net)}
            pending.remove(0)
            sources = {state: (0.0, []) for state in tree}
        else:
            sources = {}
            for state, entry in self.accesses(first, net):
                cost = self.entry_cost(entry, net)
                if cost is not None and (state not in sources or cost < sources[state][0]):
                    sources[state] = (cost, entry)
            pending.remove(0)
            if not sources:
                for key in used:
                    self.occupy(key, net, -1)
                return None
        while pending:
            targets = [(index, state, entry) for index in pending
                       for state, entry in self.accesses(terminals[index], net)]
            found = self.search(net, sources, targets)
            if found is None:
                for key in used:
                    self.occupy(key, net, -1)
                return None
            states, elements, index = found
            for key in set(elements) - used:
                self.occupy(key, net, 1)
            used |= set(elements)
            tree |= set(states)
            if terminals[index]["kind"] in ("gate", "rail"):
                tree |= {state for state, _ in self.accesses(terminals[index], net)}
            pending.remove(index)
            sources = {state: (0.0, []) for state in tree}
        return used

    def fixed_elements(self, net):
        elements = []
        for terminal in self.plan["nets"][net]:
            if terminal["kind"] == "gate":
                nodes = sorted(tuple(node) for node in terminal["nodes"])
                contact = self.split_contacts.get(terminal["name"])
                if contact:
                    kind, lane, j = contact
                    elements += [contact, ("p", lane, j), ("m", lane, j)]
                    # join the contact to the nearest node of the gate along its lane
                    nearest = min(nodes, key=lambda node: abs(node[1] - j))
                    low, high = sorted((nearest[1], j))
                    elements += [("p", lane, k) for k in range(low, high + 1)]
                    elements += [("pv", lane, k) for k in range(low, high)]
                elements += [("p", lane, j) for lane, j in nodes]
                elements += [("pv", lane, j) for (lane, j), (lane2, j2) in zip(nodes, nodes[1:])
                             if lane == lane2 and j2 == j + 1]
        return elements

    def conflicts(self):
        bad = set()
        for key, nets in self.occupancy.items():
            if not nets:
                continue
            if len(nets) > 1:
                bad.add(key)
            for conflict in self.other_conflicts.get(key, ()):
                others = self.occupancy.get(conflict)
                if others and len(nets | others) > 1:
                    bad |= {key, conflict}
            for conflict in self.any_conflicts.get(key, ()):
                if self.occupancy.get(conflict):
                    bad |= {key, conflict}
        return bad

    def run(self, order):
        """Route every net of ORDER; True when no element clashes."""
        self.history = defaultdict(float)
        self.present = 0.5
        # a contact beside one of the same path costs like a clash with another net
        self.self_clash = SELF_CLASH
        self.occupancy = defaultdict(set)
        self.pressure = defaultdict(dict)
        self.pressure_total = defaultdict(int)
        self.any_pressure = defaultdict(int)
        self.routes = {}
        to_route = list(order)
        self.last_conflicts = set()
        fewest, since = None, 0
        for iteration in range(ITERATIONS):
            for net in to_route:
                for key in self.routes.get(net, ()):
                    self.occupy(key, net, -1)
                used = self.route_net(net)
                if used is None:
                    raise RouteError(f"net {net} cannot reach all its terminals")
                self.routes[net] = used
            bad = self.conflicts()
            if not bad:
                self.iterations = iteration + 1
                self.prune_split_contacts()
                self.add_contacts()
                return True
            for key in bad:
                self.history[key] += HISTORY_STEP
            self.present = min(self.present * PRESENT_GROWTH, PRESENT_LIMIT)
            culprits = set()
            for key in bad:
                culprits |= self.occupancy.get(key, set())
            # every few rounds let the nets that clash with nothing move too
            everyone = (iteration + 1) % EVERY_NET == 0
            to_route = [net for net in order if everyone or net in culprits]
            self.last_conflicts = bad
            # give up early when the clashes stop shrinking
            if fewest is None or len(bad) < fewest:
                fewest, since = len(bad), 0
            else:
                since += 1
                if since >= STALL_ROUNDS:
                    self.iterations = iteration + 1
                    return False
        self.iterations = ITERATIONS
        return False

    def add_contacts(self):
        """More contacts up and down each contacted source or drain lane, wherever they clash with nothing."""
        for net in sorted(self.routes):
            used = self.routes[net]
            for key in sorted(k for k in used if k[0] == "dc"):
                _, lane, track, row = key
                for step in (1, -1):
                    last = track
                    while 0 <= last + step < self.ntracks:
                        nxt = last + step
                        low, high = sorted((last, nxt))
                        extra = [("dc", lane, nxt, row), ("m", lane, nxt), ("mv", lane, low), ("xv", lane, nxt)]
                        if ("dc", lane, nxt, row) in used or not self.fits(extra, net):
                            break
                        for element in extra:
                            if element not in used:
                                used.add(element)
                                self.occupy(element, net, 1)
                        last = nxt

    def fits(self, elements, net):
        """True when NET may add ELEMENTS without a clash; a contact also keeps to its lane's activ."""
        for key in elements:
            if not self.may_use(key, net):
                return False
            if key[0] == "dc":
                base = self.base_span[(key[1], key[3])]
                activ = self.shapes[key][1][1]
                if activ[1] < base[0] or activ[3] > base[1]:
                    return False
            if self.pressure_total.get(key, 0) - self.pressure[key].get(net, 0) > 0:
                return False
            if any(self.occupancy.get(other) for other in self.any_conflicts.get(key, ())):
                return False
        return True

    def prune_split_contacts(self):
        """Drop the contact of a split gate that its net reached through poly alone."""
        for net, used in self.routes.items():
            for terminal in self.plan["nets"][net]:
                contact = self.split_contacts.get(terminal.get("name"))
                if not contact:
                    continue
                _, i, j = contact
                wires = [("mh", i - 1, j), ("mh", i, j), ("mv", i, j - 1), ("mv", i, j), ("pin", i, j), ("v", i, j)]
                if not any(key in used for key in wires):
                    used.discard(contact)
                    used.discard(("m", i, j))


def contains(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def subtract(rect, cut):
    """Pieces of RECT outside CUT."""
    if not overlaps(rect, cut):
        return [rect]
    pieces = []
    x0, y0, x1, y1 = rect
    if y0 < cut[1]:
        pieces.append((x0, y0, x1, cut[1]))
    if cut[3] < y1:
        pieces.append((x0, cut[3], x1, y1))
    top, bottom = max(y0, cut[1]), min(y1, cut[3])
    if x0 < cut[0]:
        pieces.append((x0, top, cut[0], bottom))
    if cut[2] < x1:
        pieces.append((cut[2], top, x1, bottom))
    return pieces
