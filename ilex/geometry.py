"""Shapes of the routing elements on the cell grid"""
import math


def rect_distance(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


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


class Geometry:
    """Lane and track positions of a planned cell, and the shapes of its routing elements."""

    def __init__(self, grid, plan):
        self.grid = grid
        self.rules = grid.rules
        self.plan = plan
        self.lanes = plan["lanes"]
        self.ntracks = len(grid.tracks)
        self.width = plan["width"]
        self.xs = list(plan["xs"])
        self.ys = grid.tracks
        rails = grid.frame["rails"]
        self.rail_rects = {"VSS": (0, rails["VSS"][0], self.width, rails["VSS"][1]),
                           "VDD": (0, rails["VDD"][0], self.width, rails["VDD"][1])}
        self.gate_rects = [(net, tuple(rect)) for net, rect in plan["gates"]]
        self.activ = [tuple(rect) for rect in plan["activ"]]
        self.base_span = {(lane, row): tuple(span) for lane, row, span in plan["diff_lanes"]}
        self.diff_net = {(lane, row): net for lane, row, net in plan["diff_nets"]}
        self.rooms = {(lane, row): room for lane, rooms in enumerate(plan["rooms"]) for row, room in rooms.items()}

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
        if kind in ("pcl", "pch", "pcw", "pce"):
            # A gate contact moved off its node, with Metal1 back to the node and an end cap beyond the
            # contact. Down or up it clears a contact on the next track. West or east its pad is flush with
            # one edge of the gate, so two such pads face each other on gates at the least spacing.
            _, i, j = key
            x, y = self.xs[i], self.ys[j]
            up, side = self.grid.pad_shift, self.grid.pad_side
            dx, dy = {"pcl": (0, -up), "pch": (0, up), "pcw": (-side, 0), "pce": (side, 0)}[kind]
            p, c, m, e = self.grid.pad // 2, self.grid.contact_half, half_m1, self.grid.extension
            cx, cy = x + dx, y + dy
            metal = (cx - c - e if dx < 0 else x - m, cy - c - e if dy < 0 else y - m,
                     cx + c + e if dx > 0 else x + m, cy + c + e if dy > 0 else y + m)
            return [("poly", (cx - p, cy - p, cx + p, cy + p)), ("cont", (cx - c, cy - c, cx + c, cy + c)),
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


