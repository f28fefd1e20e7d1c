"""Maze router over GatPoly and Metal1"""
import heapq
import math
from collections import defaultdict

import numpy

from ilex.geometry import Geometry, contains, overlaps, rect_distance, subtract
from ilex.place import NMOS, PMOS, ROWS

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
COST = {"mh": 1.0, "mv": 1.0, "ph": 2.5, "pv": 2.5, "pc": 3.0, "pcl": 3.2, "pch": 3.2, "pcw": 3.2, "pce": 3.2, "dc": 0.5, "pin": 1.0,
        "xv": 0.1, "xh": 0.1,
        "nh": 1.3, "nv": 1.3, "v": 2.0}


NOBODY = frozenset()

# gate contacts: centred on the lane, moved down, up, west or east
CONTACTS = {"pc", "pcl", "pch", "pcw", "pce"}


class RouteError(RuntimeError):
    """A failed route; NET names the net that could not reach its terminals, where there is one."""

    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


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
                keys += [("m", i, j), ("p", i, j), ("pin", i, j)] + [(kind, i, j) for kind in sorted(CONTACTS)]
                keys += [("xv", i, j), ("xh", i, j)]
                if i + 1 < self.lanes:
                    keys += [("mh", i, j), ("ph", i, j)]
                if j + 1 < self.ntracks:
                    keys += [("mv", i, j), ("pv", i, j)]
                for row in ROWS:
                    if self.rooms.get((i, row), "none") != "none":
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
        self.other_conflicts = defaultdict(set)
        self.any_conflicts = defaultdict(set)
        self.added_cache = {}
        shapes = defaultdict(list)
        for key in self.keys:
            for layer, rect in self.shapes[key]:
                shapes[layer].append((key, rect))
                if layer == "activ":
                    # only activ that a contact adds beyond the fingers comes near poly
                    shapes["added"] += [(key, piece) for piece in self.added_activ(rect)]
                if layer == "cont" and key[0] in CONTACTS:
                    shapes["gate cont"].append((key, rect))

        # layer, other layer, least space, which table
        pairs = [(layer, layer, space, self.other_conflicts) for layer, space in
                 (("M1", r["M1_b"]), ("poly", r["Gat_b"]), ("M2", r["Mn_b"]), ("via", r["V1_b"]))]
        pairs += [("M2", "access", r["Mn_b"], self.other_conflicts), ("poly", "added", r["Gat_d"], self.any_conflicts),
                  ("gate cont", "activ", r["Cnt_e"], self.any_conflicts), ("cont", "cont", r["Cnt_b"], self.any_conflicts)]
        for layer, other_layer, space, table in pairs:
            for key, other_key in close_pairs(shapes.get(layer, []), shapes.get(other_layer, []), space):
                table[key].add(other_key)
                table[other_key].add(key)

    def added_activ(self, rect):
        """Pieces of RECT outside the fingers' activ."""
        if rect not in self.added_cache:
            pieces = [rect]
            for activ in self.activ:
                pieces = [piece for part in pieces for piece in subtract(part, activ)]
            self.added_cache[rect] = pieces
        return self.added_cache[rect]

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
        for contact in ("pcl", "pch", "pcw", "pce"):
            yield (other, i, j), [(contact, i, j), (other, i, j)]

    def element_cost(self, key, net):
        """Cost of KEY for NET, or None where NET may not use it; kept until the next change of occupancy."""
        cost = self.cost_cache.get(key)
        if cost is None:
            owners = self.allowed.get(key, NOBODY)
            if owners is not None and net not in owners:
                cost = -1.0
            else:
                by_net = self.pressure.get(key)
                users = (self.pressure_total.get(key, 0) - (by_net.get(net, 0) if by_net else 0)
                         + self.any_pressure.get(key, 0))
                cost = (COST.get(key[0], 0.0) + LEAST_COST + self.history.get(key, 0.0)) * (1.0 + self.present * users)
            self.cost_cache[key] = cost
        return None if cost < 0 else cost

    def occupy(self, key, net, sign):
        """Add (SIGN 1) or remove (SIGN -1) NET's use of KEY, with the pressure it puts on its neighbours.

        NET's own costs change only where KEY presses on every net, so only those leave the cost cache;
        route_net empties it for each net.
        """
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
            self.cost_cache.pop(other, None)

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

        A* with the lane and track distance to the nearest target as the estimate: every step across a
        lane or a track costs at least one, so the estimate never overshoots.
        """
        goal = defaultdict(list)
        for index, state, entry in targets:
            cost = self.entry_cost(entry, net)
            if cost is not None:
                goal[state].append((cost, index, entry))
        # the estimate of every lane and track (rails included), from the nearest target
        points = numpy.array(sorted({(state[1], state[2]) for state in goal}) or [(0, 0)])
        lanes = numpy.arange(self.lanes)[:, None, None]
        tracks = numpy.arange(-1, self.ntracks + 1)[None, :, None]
        table = (numpy.abs(lanes - points[:, 0]) + numpy.abs(tracks - points[:, 1])).min(axis=2)
        table = (table if goal else table * 0).astype(float).tolist()

        def estimate(state):
            return table[state[1]][state[2] + 1]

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
        self.cost_cache = {}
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
                self.unreached = [first]
                return None
        while pending:
            targets = [(index, state, entry) for index in pending
                       for state, entry in self.accesses(terminals[index], net)]
            found = self.search(net, sources, targets)
            if found is None:
                for key in used:
                    self.occupy(key, net, -1)
                self.unreached = [terminals[index] for index in pending]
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
        self.cost_cache = {}
        # a contact beside one of the same path costs like a clash with another net
        self.self_clash = SELF_CLASH
        self.occupancy = defaultdict(set)
        self.pressure = defaultdict(dict)
        self.pressure_total = defaultdict(int)
        self.any_pressure = defaultdict(int)
        self.routes = {}
        self.unreached = []
        to_route = list(order)
        self.last_conflicts = set()
        fewest, since = None, 0
        for iteration in range(ITERATIONS):
            for net in to_route:
                for key in self.routes.get(net, ()):
                    self.occupy(key, net, -1)
                used = self.route_net(net)
                if used is None:
                    self.iterations = iteration + 1
                    names = ", ".join(terminal["name"] for terminal in self.unreached)
                    raise RouteError(f"net {net} cannot reach all its terminals ({names} left out)", net)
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
            self.cost_cache = {}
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


def close_pairs(first, second, space):
    """Pairs of keys from FIRST and SECOND [(key, rect)] whose rects overlap or come nearer than SPACE."""
    if not first or not second:
        return []
    keys = [key for key, _ in second]
    rects = numpy.array([rect for _, rect in second], dtype=float)
    order = numpy.argsort(rects[:, 0], kind="stable")
    rects = rects[order]
    widest = float(numpy.max(rects[:, 2] - rects[:, 0]))
    found = []
    for key, rect in first:
        low = numpy.searchsorted(rects[:, 0], rect[0] - space - widest, side="left")
        high = numpy.searchsorted(rects[:, 0], rect[2] + space, side="right")
        near = rects[low:high]
        dx = numpy.maximum(0.0, numpy.maximum(near[:, 0] - rect[2], rect[0] - near[:, 2]))
        dy = numpy.maximum(0.0, numpy.maximum(near[:, 1] - rect[3], rect[1] - near[:, 3]))
        inside = ((near[:, 0] < rect[2]) & (rect[0] < near[:, 2]) & (near[:, 1] < rect[3]) & (rect[1] < near[:, 3]))
        hits = numpy.nonzero(inside | (numpy.hypot(dx, dy) < space))[0]
        for index in hits:
            other = keys[order[low + index]]
            if other != key:
                found.append((key, other))
    return found
