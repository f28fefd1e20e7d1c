"""Cell layout from sticks"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from ilex.layers import layer
from ilex.geometry import Geometry
from ilex.place import ROWS, Grid, InputError, read_frame, read_json, read_rules

SUPPLIES = ("VDD", "VSS")


class LayoutError(RuntimeError):
    pass


def read_sticks(path):
    sticks = read_json(path, "sticks file")
    for key in ("cell", "ports", "grid", "columns", "plan", "routes"):
        if key not in sticks:
            raise InputError(f"sticks file {path} lacks {key}")
    return sticks


def box(rect):
    return db.Box(*[int(v) for v in rect])


def region(rects):
    out = db.Region()
    for rect in rects:
        out.insert(box(rect))
    out.merge()
    return out


class Drawing:
    def __init__(self, sticks, grid):
        self.sticks = sticks
        self.grid = grid
        self.rules = grid.rules
        self.frame = grid.frame
        if "kinds" not in sticks["plan"]:
            raise LayoutError("sticks have no lane descriptions; plan the sticks again")
        described = grid.describe(grid.positions(sticks["plan"]["kinds"]))
        if described != sticks["grid"]:
            raise LayoutError("sticks were planned on another grid than these rules and frame give "
                              f"(sticks {sticks['grid']}, now {described})")
        plan = dict(sticks["plan"], lanes=sticks["grid"]["lanes"])
        plan["nets"] = {}
        self.geometry = Geometry(grid, plan)
        self.width = described["width"]
        self.height = self.frame["height"]
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(sticks["cell"])
        self.routes = {net: [tuple(key) for key in keys] for net, keys in sticks["routes"].items()}

    def shapes(self, name, rects):
        target = self.cell.shapes(layer(self.layout, name))
        if isinstance(rects, db.Region):
            target.insert(rects)
        else:
            for rect in rects:
                target.insert(box(rect))

    # frame

    def rail(self, net):
        y0, y1 = self.frame["rails"][net]
        rect = (0, y0, self.width, y1)
        self.shapes("Metal1", [rect])
        return rect

    def tie(self, net):
        tie = self.frame["ties"][net]
        self.shapes("Activ", [(0, tie["activ"][0], self.width, tie["activ"][1])])
        contacts = []
        x = tie["cont_offset"]
        while x + tie["cont_size"] <= self.width - self.rules["Cnt_c"]:
            contacts.append((x, tie["cont"][0], x + tie["cont_size"], tie["cont"][1]))
            x += tie["cont_pitch"]
        self.shapes("Cont", contacts)
        if tie["psd"]:
            y0, y1, reach = tie["psd"]
            self.shapes("pSD", [(-reach, y0, self.width + reach, y1)])

    def wells(self):
        nwell, psd = self.frame["nwell"], self.frame["psd"]
        self.shapes("NWell", [(-nwell["x_reach"], nwell["y0"], self.width + nwell["x_reach"], nwell["y1"])])
        self.shapes("pSD", [(-psd["x_reach"], psd["y0"], self.width + psd["x_reach"], psd["y1"])])

    # devices

    def transistor_rows(self):
        rects = [tuple(rect) for rect in self.sticks["plan"]["activ"]]
        # one dogbone per lane that spans all its contacts, so that none leaves a notch between two
        lanes = defaultdict(list)
        for keys in self.routes.values():
            for key in keys:
                if key[0] == "dc":
                    lanes[(key[1], key[3])].append(self.geometry.dogbone(key))
        for (lane, row), bones in lanes.items():
            whole = [pieces[0] for pieces in bones if len(pieces) == 1]
            if whole:
                rects.append(bounds(whole))
            # pads on necks merge only with pads on the same side of the lane's activ
            base = self.geometry.base_span[(lane, row)]
            for side in (lambda pad: pad[3] <= base[0], lambda pad: pad[1] >= base[1]):
                pads = [pieces[0] for pieces in bones if len(pieces) == 2 and side(pieces[0])]
                if pads:
                    rects.append(bounds(pads))
            rects += [pieces[1] for pieces in bones if len(pieces) == 2]
        # Fill notches narrower than Act_b. Two pieces of one diffusion on either side of an empty gate lane,
        # or a contact's activ beside the next finger, can face each other closer than that.
        notch = (self.rules["Act_b"] - self.grid.step) // 2
        self.activ = region(rects).sized(notch).sized(-notch).merged() + region(rects)
        self.activ.merge()
        self.shapes("Activ", self.activ)

    def check_lengths(self, poly):
        """Stop unless the poly over every finger's activ is exactly the finger's gate length wide."""
        channels = poly & self.activ
        for column in self.sticks["columns"]:
            for row in ROWS:
                finger = column.get(row)
                if not finger:
                    continue
                if not isinstance(finger.get("length"), int):
                    raise LayoutError(f"finger {finger.get('device')} has no gate length; plan the sticks again")
                x = self.geometry.xs[column["lane"]]
                y = (finger["span"][0] + finger["span"][1]) // 2
                found = channels.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
                drawn = found.bbox().width() if found.count() == 1 else None
                if drawn != finger["length"]:
                    raise LayoutError(f"the gate of finger {finger['device']} is drawn {drawn} nm long over its "
                                      f"activ, not {finger['length']} nm")

    def gates(self):
        return {net: [tuple(rect) for name, rect in self.sticks["plan"]["gates"] if name == net]
                for net in {name for name, _ in self.sticks["plan"]["gates"]}}

    def contacts(self):
        rects = []
        for keys in self.routes.values():
            for key in keys:
                if key[0] in ("dc", "pc", "pcl", "pch", "pcw", "pce"):
                    rects += [rect for name, rect in self.geometry.footprint(key) if name == "cont"]
        self.shapes("Cont", rects)

    # wiring

    def route(self, net, keys, gates):
        """Metal1, GatPoly, Metal2 and Via1 of one net, with same-net gaps below the spacing filled."""
        metal, poly, upper, vias = [], list(gates.get(net, [])), [], []
        for key in keys:
            if key[0] in ("dc",):
                continue
            for name, rect in self.geometry.footprint(key):
                if name == "M1":
                    metal.append(rect)
                elif name == "poly":
                    poly.append(rect)
                elif name == "M2":
                    upper.append(rect)
                elif name == "via":
                    vias.append(rect)
        self.upper[net] = close(region(upper), self.rules["Mn_b"])
        self.vias += vias
        metal_region = close(region(metal), self.rules["M1_b"])
        # fill poly gaps of one net, but never towards activ
        poly_region = region(poly)
        filled = close(poly_region, self.rules["Gat_b"]) - poly_region
        poly_region = (poly_region + (filled - self.activ.sized(self.rules["Gat_d"]))).merged()
        return metal_region, poly_region

    def pin(self, net, rect):
        self.shapes("Metal1.pin", [rect])
        x, y = (rect[0] + rect[2]) // 2, (rect[1] + rect[3]) // 2
        self.label(net, x, y)

    def label(self, net, x, y):
        self.cell.shapes(layer(self.layout, "Metal1.text")).insert(db.Text(net, db.Trans(db.Point(x, y))))

    def boundary(self):
        self.shapes("prBoundary", [(0, 0, self.width, self.height)])

    def draw(self):
        for net in SUPPLIES:
            rect = self.rail(net)
            self.tie(net)
            self.pin(net, rect)
        self.wells()
        self.transistor_rows()
        self.contacts()

        gates = self.gates()
        metal, poly = {}, {}
        self.upper, self.vias = {}, []
        for net in sorted(set(self.routes) | set(gates)):
            metal[net], poly[net] = self.route(net, self.routes.get(net, []), gates)
        with_rails = dict(metal)
        for net in SUPPLIES:
            y0, y1 = self.frame["rails"][net]
            with_rails[net] = (metal.get(net, db.Region()) + region([(0, y0, self.width, y1)])).merged()
        check_apart(with_rails, "Metal1")
        check_apart(poly, "GatPoly")
        check_apart(self.upper, "Metal2")
        check_area(with_rails, self.rules["M1_d"], "Metal1")
        check_area(self.upper, self.rules["Mn_d"], "Metal2")
        self.check_lengths(sum(poly.values(), db.Region()))
        for net in sorted(metal):
            self.shapes("Metal1", metal[net])
            self.shapes("GatPoly", poly[net])
            self.shapes("Metal2", self.upper[net])
        self.shapes("Via1", self.vias)

        # pins of signal ports, labels of probed inner nets
        for net in self.sticks["ports"]:
            if net in SUPPLIES:
                continue
            pads = sorted(key for key in self.routes.get(net, []) if key[0] == "pin")
            if not pads:
                raise LayoutError(f"port {net} has no pin pad")
            rect = next(rect for name, rect in self.geometry.footprint(pads[0]) if name == "M1")
            self.pin(net, rect)
        for net in self.sticks.get("labels", []):
            nodes = sorted(key for key in self.routes.get(net, []) if key[0] == "m")
            if not nodes:
                raise LayoutError(f"inner net {net} has no Metal1 to carry its label")
            _, i, j = nodes[0]
            self.label(net, self.geometry.xs[i], self.geometry.ys[j])
        self.boundary()
        return self.layout


def bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def close(shapes, space):
    """SHAPES with every gap and notch narrower than SPACE filled."""
    half = space // 2
    return shapes.sized(half).sized(-half).merged() + shapes


def check_area(regions, least, name):
    """Stop at a piece of wiring smaller than LEAST (nm2)."""
    for net, shapes in sorted(regions.items()):
        for polygon in shapes.each():
            if polygon.area() < least:
                raise LayoutError(f"{name} of {net} has a piece of {polygon.area() / 1e6:.4f} um2 at "
                                  f"{polygon.bbox()}, below the least area")


def check_apart(regions, name):
    """Stop when two nets' shapes on one layer touch."""
    nets = sorted(regions)
    for index, net in enumerate(nets):
        for other in nets[index + 1:]:
            if not (regions[net] & regions[other]).is_empty() or regions[net].interacting(regions[other]).count():
                raise LayoutError(f"{name} of {net} and {other} touch")


def write(sticks_path, rules_path, frame_path, out):
    rules = read_rules(rules_path)
    frame = read_frame(frame_path)
    sticks = read_sticks(sticks_path)
    grid = Grid(rules, frame)
    layout = Drawing(sticks, grid).draw()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilex.layout", description="Draw a cell from its sticks.")
    parser.add_argument("sticks", help="sticks JSON of the cell")
    parser.add_argument("--rules", required=True)
    parser.add_argument("--frame", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        layout = write(args.sticks, args.rules, args.frame, args.out)
    except (InputError, LayoutError) as error:
        print(f"ilex.layout: error: {error}", file=sys.stderr)
        return 1
    top = layout.top_cell()
    print(f"ilex.layout: {top.name} {top.bbox().width() / 1000:.2f} um wide, wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
