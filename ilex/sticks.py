"""Stick diagrams of cells"""
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import networkx as nx

from ilex import cdl
from ilex.place import NMOS, PMOS, ROWS, Grid, InputError, read_frame, read_rules
from ilex.router import RouteError, Router

SUPPLIES = {"VSS": NMOS, "VDD": PMOS}

# search limits, by count
BEAM = 120
WIDENINGS = 12
# tracks kept free of crossing nets for stubs and gate contacts
SPARE_TRACKS = 3

# clashes this close (in lanes) count as one place to widen, and a round widens at most this many places
CLUSTER_LANES = 3
CLUSTER_SPAN = 12
WIDEN_PER_ROUND = 3


class SticksError(RuntimeError):
    pass


@dataclass
class Finger:
    name: str
    row: str
    gate: str
    source: str
    drain: str
    width: int
    length: int


@dataclass
class Unit:
    """Devices that sit in adjacent columns: one PMOS and one NMOS chain of fingers, either may be absent."""
    name: str
    chains: dict   # row -> list of Finger, in chain order

    @property
    def columns(self):
        return max(len(chain) for chain in self.chains.values())

    def ends(self, row, flip):
        """Left and right diffusion nets of ROW's chain, or None when the row is empty."""
        chain = self.chains.get(row)
        if not chain:
            return None
        left, right = chain[0].source, chain[-1].drain
        return (right, left) if flip else (left, right)


# devices

def fingers(subckt, grid):
    """Every finger of every device, each as (finger, [finger]), so that the order may part a device's fingers."""
    if subckt.others:
        raise SticksError(f"{subckt.name}: only MOS devices can be drawn, found {subckt.others[0][0]}")
    out = []
    for device in subckt.devices:
        row = PMOS if device.kind == "pmos" else NMOS
        length = gate_length(subckt, device, grid)
        if device.bulk != ("VDD" if row == PMOS else "VSS"):
            raise SticksError(f"{subckt.name}: device {device.name} has bulk {device.bulk}")
        total = round(device.w * 1000)
        count = device.ng
        width = total / count
        if width > grid.max_width(row):
            raise SticksError(f"{subckt.name}: device {device.name} has fingers of {width / 1000:g} um, wider than "
                              f"the {grid.max_width(row) / 1000:g} um of the {row} row")
        step = grid.step
        if abs(width / step - round(width / step)) > 1e-6:
            raise SticksError(f"{subckt.name}: device {device.name} of w={device.w} um does not split into "
                              f"{count} fingers on the {step} nm grid")
        for copy in range(device.m):
            for index in range(count):
                source, drain = (device.source, device.drain) if index % 2 == 0 else (device.drain, device.source)
                suffix = "" if count == 1 and device.m == 1 else f".{copy}.{index}"
                finger = Finger(device.name + suffix, row, device.gate, source, drain, int(round(width)), length)
                out.append((finger, [finger]))
    return out


def gate_length(subckt, device, grid):
    """DEVICE's gate length in nm, between the kit's least and the longest that the layout step draws."""
    least, longest, step = grid.rules["Gat_a"], grid.longest_gate, grid.step
    length = device.l * 1000
    if abs(length - round(length)) > 1e-6 or round(length) % step:
        problem = f"off the {step} nm grid"
    elif round(length) < least:
        problem = f"shorter than the kit's least gate length {least / 1000:g} um"
    elif round(length) > longest:
        problem = f"longer than the {longest / 1000:g} um that the dogbone and neck shapes were worked out for"
    else:
        return int(round(length))
    raise SticksError(f"{subckt.name}: device {device.name} has l={device.l:g} um, {problem} (lengths from "
                      f"{least / 1000:g} um to {longest / 1000:g} um in steps of {step} nm are drawn)")


def pair(chains):
    """Units of a PMOS and an NMOS chain: transmission gates, then shared gates, then shared diffusion."""
    pmos = [item for item in chains if item[1][0].row == PMOS]
    nmos = [item for item in chains if item[1][0].row == NMOS]
    units = []
    taken = set()

    def diffusion(device):
        return {device.source, device.drain}

    def match(test):
        for upper, upper_chain in pmos:
            for lower, lower_chain in nmos:
                if upper.name in taken or lower.name in taken:
                    continue
                if test(upper, lower, upper_chain, lower_chain):
                    taken.update((upper.name, lower.name))
                    units.append(Unit(f"{upper.name}/{lower.name}", {PMOS: upper_chain, NMOS: lower_chain}))

    # transmission gates
    match(lambda upper, lower, upper_chain, lower_chain: upper.gate != lower.gate
          and diffusion(upper) == diffusion(lower) and len(upper_chain) == len(lower_chain))
    # shared gate with a shared signal net first
    match(lambda upper, lower, upper_chain, lower_chain: upper.gate == lower.gate
          and diffusion(upper) & diffusion(lower) - set(SUPPLIES))
    match(lambda upper, lower, upper_chain, lower_chain: upper.gate == lower.gate)
    # left-overs that share a signal net become split columns
    match(lambda upper, lower, upper_chain, lower_chain: diffusion(upper) & diffusion(lower) - set(SUPPLIES)
          and len(upper_chain) == len(lower_chain))

    for device, chain in pmos + nmos:
        if device.name not in taken:
            taken.add(device.name)
            units.append(Unit(device.name, {chain[0].row: chain}))
    return units


# ordering

def trails_bound(units, row):
    """Fewest diffusion trails that cover ROW's devices (each component needs max(1, odd/2))."""
    graph = nx.MultiGraph()
    for unit in units:
        for finger in unit.chains.get(row, []):
            graph.add_edge(finger.source, finger.drain)
    total = 0
    for component in nx.connected_components(graph):
        odd = sum(1 for node in component if graph.degree(node) % 2)
        total += max(1, odd // 2)
    return total


def order(units, weigh_cut=False):
    """Order and flips of UNITS with the fewest gaps, then the narrowest cut, then the fewest breaks.

    A beam search: every step extends the kept partial orders by one unit and keeps the best BEAM of
    them. The cut at a column boundary counts the nets that run across it. With WEIGH_CUT the widest
    cut comes first, because a cut wider than the tracks cannot be routed at any width.
    """
    count = len(units)
    totals = {}
    for unit in units:
        for net in unit_nets(unit):
            totals[net] = totals.get(net, 0) + 1
    variants = []
    for index, unit in enumerate(units):
        for flips in ((False, False), (True, False), (False, True), (True, True)):
            flip = dict(zip(ROWS, flips))
            if any(not unit.chains.get(row) and flip[row] for row in ROWS):
                continue
            nets = [net for net in unit_nets(unit) if totals[net] > 1]
            variants.append((index, flips, {row: unit.ends(row, flip[row]) for row in ROWS}, nets))

    def rank(state):
        gaps, breaks, widest, total = state[0]
        head = (widest, gaps) if weigh_cut else (gaps, widest)
        return head + (breaks, -continuations(state, variants, cache), total, state[1])

    # a state holds its counts, sequence, used units, right-hand nets, rows of its last unit and placed nets
    beam = [((0, 0, 0, 0), (), frozenset(), (None, None), (), {})]
    cache = {}
    steps = 0
    for depth in range(count):
        grown = {}
        for (gaps, breaks, widest, total), sequence, used, right, last_rows, placed in beam:
            for index, flips, ends, nets in variants:
                if index in used:
                    continue
                steps += 1
                gap = 0
                new_breaks = 0
                new_right = list(right)
                for position, row in enumerate(ROWS):
                    if ends[row] is None:
                        continue
                    if right[position] is not None and right[position] != ends[row][0]:
                        new_breaks += 1
                        if row in last_rows:
                            gap = 1
                    new_right[position] = ends[row][1]
                new_placed = dict(placed)
                for net in nets:
                    new_placed[net] = new_placed.get(net, 0) + 1
                cut = sum(1 for net, done in new_placed.items() if done < totals[net])
                state = ((gaps + gap, breaks + new_breaks, max(widest, cut), total + cut),
                         sequence + ((index, flips),), used | {index}, tuple(new_right),
                         tuple(row for row in ROWS if ends[row]), new_placed)
                signature = (state[2], state[3])
                if signature not in grown or rank(state) < rank(grown[signature]):
                    grown[signature] = state
        beam = sorted(grown.values(), key=rank)[:BEAM]
    (gaps, breaks, widest, total), sequence = beam[0][:2]
    return list(sequence), {"gaps": gaps, "breaks": breaks, "widest_cut": widest, "summed_cut": total}, steps


def unit_nets(unit):
    nets = set()
    for chain in unit.chains.values():
        for finger in chain:
            nets |= {finger.gate, finger.source, finger.drain}
    return sorted(nets - set(SUPPLIES))


def continuations(state, variants, cache):
    """Units left that could follow STATE without a gap."""
    used, right = state[2], state[3]
    if right not in cache:
        cache[right] = {index for index, flips, ends, nets in variants
                        if all(ends[row] is None or right[position] is None or right[position] == ends[row][0]
                               for position, row in enumerate(ROWS))}
    return len(cache[right] - used)


# lanes and the router's plan

def columns_of(units, sequence):
    """Columns in order: per row the finger (with its left and right nets) or None, and the gaps."""
    columns = []
    previous = None
    for index, flips in sequence:
        unit = units[index]
        flip = dict(zip(ROWS, flips))
        gap = False
        if previous is not None:
            for row in ROWS:
                ends = unit.ends(row, flip[row])
                before = previous.get(row)
                if ends is not None and before is not None and before["right"] != ends[0]:
                    gap = True
        for position in range(unit.columns):
            column = {"unit": unit.name, "gap_before": gap and position == 0}
            for row in ROWS:
                chain = unit.chains.get(row, [])
                if flip[row]:
                    chain = list(reversed(chain))
                if position < len(chain):
                    finger = chain[position]
                    left, right = (finger.drain, finger.source) if flip[row] else (finger.source, finger.drain)
                    column[row] = {"device": finger.name, "gate": finger.gate, "left": left, "right": right,
                                   "width": finger.width, "length": finger.length}
                else:
                    column[row] = None
            columns.append(column)
            previous = {row: column[row] for row in ROWS}
    return columns


def lanes_of(columns, widened):
    """Gate lane of every column and the lane count; WIDENED maps a column to empty lane pairs before it."""
    lane = 0
    for index, column in enumerate(columns):
        pairs = widened.get(index, 0) + (1 if column["gap_before"] else 0)
        lane += 2 * pairs
        column["lane"] = lane + 1
        lane += 2
    return lane + 1 + 2 * widened.get(len(columns), 0)


def plan_of(grid, subckt, columns, lanes, labels, metal2=None):
    """Gates, activ, diffusion lanes and the terminals of every net, with lane positions from the rules.

    The router may add Metal2 straps when METAL2 gives the reason for them.
    """
    r = grid.rules
    terminals = {}
    # per row: net of every diffusion lane, its activ height, and its diffusion group
    lane_nets, lane_heights, lane_groups, bars = {}, {}, {}, []

    def add(net, terminal):
        terminals.setdefault(net, []).append(terminal)

    for row in ROWS:
        lane_net, lane_spans = {}, {}
        for column in columns:
            finger = column[row]
            if finger is None:
                continue
            split = all(column[side] for side in ROWS) and column[PMOS]["gate"] != column[NMOS]["gate"]
            span = grid.gate_span(row, finger["width"], split)
            finger["span"] = list(span)
            g = column["lane"]
            for lane, net in ((g - 1, finger["left"]), (g + 1, finger["right"])):
                if lane in lane_net and lane_net[lane] != net:
                    raise SticksError(f"lane {lane} of the {row} row holds {lane_net[lane]} and {net}")
                lane_net[lane] = net
                lane_spans.setdefault(lane, []).append(span)
            low, high = span[0] - r["Gat_c"], span[1] + r["Gat_c"]
            nodes = [(g, j) for j, y in enumerate(grid.tracks)
                     if low <= y - r["Gat_a"] // 2 and y + r["Gat_a"] // 2 <= high]
            add(finger["gate"], {"kind": "gate", "name": f"{finger['device']}.g", "nodes": nodes,
                                 "row": row, "split": split})

        # Keep only the height that both gates of a lane share. Gates of no common height meet in a narrow
        # bar instead, which keeps the gate contacts beside the lane clear of it.
        lane_span = {}
        for lane, spans in lane_spans.items():
            shared = (max(low for low, _ in spans), min(high for _, high in spans))
            if shared[1] - shared[0] >= r["Act_a"]:
                lane_span[lane] = shared
            else:
                union = (min(low for low, _ in spans), max(high for _, high in spans))
                lane_span[lane] = union
                bars.append((lane, union))

        # bridge equal nets across empty gate lanes where their gates share some height
        groups = []
        for lane in sorted(lane_net):
            if groups and lane_net[groups[-1][-1]] == lane_net[lane] and not any(
                    column["lane"] in range(groups[-1][-1] + 1, lane) and column[row] is not None
                    for column in columns):
                low = max(lane_span[groups[-1][-1]][0], lane_span[lane][0])
                high = min(lane_span[groups[-1][-1]][1], lane_span[lane][1])
                if high - low >= r["Act_a"]:
                    groups[-1].append(lane)
                    continue
            groups.append([lane])
        for number, group in enumerate(groups):
            net = lane_net[group[0]]
            if len(group) > 1:
                low = max(lane_span[lane][0] for lane in group)
                high = min(lane_span[lane][1] for lane in group)
                for lane in range(group[0] + 2, group[-1], 2):
                    lane_span[lane] = (low, high)
                    lane_net[lane] = net
                group = list(range(group[0], group[-1] + 1, 2))
            for lane in group:
                lane_groups[(lane, row)] = number
            add(net, {"kind": "diff", "name": f"{row}.{group[0]}", "row": row, "lanes": group})
        lane_nets[row] = lane_net
        lane_heights[row] = lane_span

    # which nets to route, with their rails, pins and labels
    nets = {}
    ports = [port for port in subckt.ports]
    for net, items in sorted(terminals.items()):
        items = sorted(items, key=lambda t: (t["kind"] != "gate", t["name"]))
        if net in SUPPLIES:
            items = [{"kind": "rail", "name": net, "side": net}] + [t for t in items if t["kind"] == "diff"]
        elif net in ports:
            items = items + [{"kind": "pin", "name": f"{net}.pin"}]
        elif net in labels:
            if not any(t["kind"] == "diff" for t in items):
                items = items + [{"kind": "label", "name": f"{net}.label"}]
        if len(items) >= 2:
            nets[net] = items
    missing = [port for port in ports if port not in terminals]
    if missing:
        raise SticksError(f"{subckt.name}: port {', '.join(missing)} reaches no device")

    # lane positions from the rules: a diffusion that a route reaches, or that ends a row, has room for a contact
    contacted = {(lane, terminal["row"]) for items in nets.values() for terminal in items
                 if terminal["kind"] == "diff" for lane in terminal["lanes"]}
    by_lane = {column["lane"]: column for column in columns}
    descriptions = []
    for lane in range(lanes):
        column = by_lane.get(lane)
        if column is not None:
            rows = [row for row in ROWS if column[row]]
            left = max(grid.halves(column[row]["length"])[0] for row in rows)
            right = max(grid.halves(column[row]["length"])[1] for row in rows)
            # The two gates of a split column cannot both reach a contact in the channel at the least
            # spacing, so the column stays open: its contacts then sit one pitch from the gate.
            split = len(rows) == 2 and column[PMOS]["gate"] != column[NMOS]["gate"]
            descriptions.append({"kind": "gate", "rows": set(rows), "left": left, "right": right,
                                 "open": bool(column.get("open")) or split, "split": split})
            continue
        rows = {}
        for row in ROWS:
            if lane not in lane_nets[row]:
                continue
            beside = [lane - 1 in by_lane and by_lane[lane - 1][row] is not None,
                      lane + 1 in by_lane and by_lane[lane + 1][row] is not None]
            if (lane, row) in contacted or beside.count(True) == 1:
                room = "contact" if grid.contact_fits(lane_heights[row][lane]) else "dogbone"
            else:
                room = "none"
            rows[row] = {"group": lane_groups[(lane, row)], "room": room}
        descriptions.append({"kind": "diffusion", "rows": rows} if rows else {"kind": "free"})
    relative = grid.positions(descriptions)
    xs = [x + grid.offset(relative) for x in relative]

    # gates, the activ of each finger, bars and bridges
    gates, activ, diff_lanes, diff_nets = [], [], [], []
    for row in ROWS:
        for column in columns:
            finger = column[row]
            if finger is None:
                continue
            g = column["lane"]
            span = finger["span"]
            left, right = grid.gate_edges(xs[g], finger["length"])
            gates.append((finger["gate"], (left, span[0] - r["Gat_c"], right, span[1] + r["Gat_c"])))
            reach = [grid.activ_half if descriptions[lane]["rows"][row]["room"] != "none" else 0
                     for lane in (g - 1, g + 1)]
            activ.append((min(xs[g - 1] - reach[0], left - r["Act_c"]), span[0],
                          max(xs[g + 1] + reach[1], right + r["Act_c"]), span[1]))
        for lane, net in sorted(lane_nets[row].items()):
            low, high = lane_heights[row][lane]
            diff_lanes.append((lane, row, [low, high]))
            diff_nets.append((lane, row, net))
            nxt = lane + 2
            if lane_nets[row].get(nxt) == net and lane_groups.get((nxt, row)) == lane_groups[(lane, row)]:
                shared = (max(low, lane_heights[row][nxt][0]), min(high, lane_heights[row][nxt][1]))
                activ.append((xs[lane], shared[0], xs[nxt], shared[1]))
    for lane, union in bars:
        activ.append((xs[lane] - grid.bar_half, union[0], xs[lane] + grid.bar_half, union[1]))

    kinds = [dict(lane, rows=sorted(lane["rows"])) if lane["kind"] == "gate" else lane for lane in descriptions]
    return {"lanes": lanes, "xs": xs, "relative": relative, "width": grid.width(relative), "kinds": kinds,
            "rooms": [{row: value["room"] for row, value in lane["rows"].items()} if lane["kind"] == "diffusion"
                      else {} for lane in descriptions],
            "gates": gates, "activ": activ, "diff_lanes": diff_lanes,
            "diff_nets": diff_nets, "nets": nets, "metal2": bool(metal2)}


def route_order(nets, first=()):
    """Supplies, then the nets FIRST, then the rest with the most terminals first."""
    supplies = [net for net in ("VSS", "VDD") if net in nets]
    others = sorted((net for net in nets if net not in SUPPLIES), key=lambda n: (n not in first, -len(nets[n]), n))
    return supplies + others


def widen_at(columns, places, tried=None):
    """Column boundaries where widening relieves the trouble at the lanes PLACES, one for each cluster of
    them, with the cluster's first and last lane.

    Each cluster takes a boundary that earlier rounds TRIED no more often than the others nearby, inner
    boundaries before the cell's edges, and then the one nearest its middle.
    """
    tried = tried or {}
    lanes = sorted(set(places))
    clusters = []
    for lane in lanes:
        if clusters and lane - clusters[-1][-1] <= CLUSTER_LANES:
            clusters[-1].append(lane)
        else:
            clusters.append([lane])
    # a long cluster is widened in pieces, so that a cell crowded from end to end widens all along
    pieces = []
    for cluster in clusters:
        while cluster:
            piece = [lane for lane in cluster if lane < cluster[0] + CLUSTER_SPAN]
            pieces.append(piece)
            cluster = cluster[len(piece):]
    clusters = sorted(pieces, key=lambda cluster: (-len(cluster), cluster[0]))

    def lane_of(k):
        return columns[k]["lane"] - 1 if k < len(columns) else columns[-1]["lane"] + 1

    boundaries = []
    for cluster in clusters[:WIDEN_PER_ROUND]:
        middle = cluster[len(cluster) // 2]
        near = [k for k in range(len(columns) + 1) if cluster[0] - 2 <= lane_of(k) <= cluster[-1] + 2]
        if not near:
            near = [min(range(len(columns) + 1), key=lambda k: (abs(lane_of(k) - middle), k))]
        index = min(near, key=lambda k: (tried.get(k, 0), k in (0, len(columns)), abs(lane_of(k) - middle), k))
        if index not in [boundary for boundary, _ in boundaries]:
            boundaries.append((index, (cluster[0], cluster[-1])))
    return boundaries


def terminal_lanes(terminals):
    """Lanes of the gates and diffusions among TERMINALS, each diffusion with the gate lanes beside it."""
    lanes = set()
    for terminal in terminals:
        if terminal["kind"] == "gate":
            lanes |= {lane for lane, _ in terminal["nodes"]}
        elif terminal["kind"] == "diff":
            lanes |= {lane + step for lane in terminal["lanes"] for step in (-1, 0, 1)}
    return lanes


def splits_for_contacts(subckt, plan, router, columns):
    """Column boundaries where a diffusion that no contact fits on is shared by two fingers.

    A long gate leaves no room for a contact beside it outside its own activ, so the diffusion that a narrow
    long finger shares with another finger may have none. An empty lane pair at the boundary moves the two
    gates apart, and the diffusion is bridged across it.
    """
    splits = []
    for net, terminals in sorted(plan["nets"].items()):
        for terminal in terminals:
            if terminal["kind"] != "diff" or router.accesses(terminal, net):
                continue
            row = terminal["row"]
            shared = [index for index in range(1, len(columns))
                      if columns[index - 1][row] and columns[index][row]
                      and columns[index - 1]["lane"] + 1 == columns[index]["lane"] - 1 in terminal["lanes"]]
            if not shared:
                raise SticksError(f"{subckt.name}: no contact fits on the {row} diffusion of {net} at lane "
                                  f"{', '.join(map(str, terminal['lanes']))}, beside its long gates")
            splits += [index for index in shared if index not in splits]
    return sorted(splits)


def lower_bound(units, grid):
    """Least width that the fingers and the fewest breaks allow, as (sites, columns, breaks).

    Every column holds at most one finger of each row, every diffusion between two columns is taken as
    uncontacted (Gat_b between the gates) and every break as wide as the rules make it.
    """
    lengths = {row: sorted((finger.length for unit in units for finger in unit.chains.get(row, [])), reverse=True)
               for row in ROWS}
    columns = max(len(lengths[row]) for row in ROWS)
    breaks = max(max(0, trails_bound(units, row) - 1) for row in ROWS if lengths[row])
    longest = max(ROWS, key=lambda row: (sum(lengths[row]), len(lengths[row])))
    sizes = lengths[longest] + [grid.rules["Gat_a"]] * (columns - len(lengths[longest]))
    row = longest
    contact = {"kind": "diffusion", "rows": {row: {"group": 0, "room": "contact"}}}
    lanes = []
    for index, length in enumerate(sizes):
        left, right = grid.halves(length)
        if index == 0:
            lanes.append(contact)
        elif index <= breaks:
            lanes += [dict(contact, rows={row: {"group": 2 * index - 1, "room": "contact"}}), {"kind": "free"},
                      dict(contact, rows={row: {"group": 2 * index, "room": "contact"}})]
        else:
            lanes.append({"kind": "diffusion", "rows": {row: {"group": 2 * index, "room": "none"}}})
        lanes.append({"kind": "gate", "rows": {row}, "left": left, "right": right})
    lanes.append(dict(contact, rows={row: {"group": 2 * len(sizes), "room": "contact"}}))
    width = grid.width(grid.positions(lanes))
    return width // grid.frame["site"], columns, breaks


def density(subckt, grid, units, width):
    """Width in sites, transistors, sites per transistor and the lower bound, for the report."""
    transistors = sum(device.m for device in subckt.devices)
    sites = width // grid.frame["site"]
    bound, columns, breaks = lower_bound(units, grid)
    return {"sites": sites, "width": width, "transistors": transistors,
            "sites_per_transistor": round(sites / transistors, 2),
            "bound": {"sites": bound, "columns": columns, "breaks": breaks}}


def build(subckt, grid, labels=(), first=(), metal2=None):
    """Sticks of SUBCKT: columns in order, and every net routed on the grid, the nets FIRST before the others.

    METAL2, the reason for Metal2 straps, lets the router use them.
    """
    units = pair(fingers(subckt, grid))
    # take the fewest gaps unless that order crosses more nets than the tracks can carry
    print(f"ilex.sticks: {subckt.name}: ordering {len(units)} units, beam {BEAM}", file=sys.stderr)
    sequence, counts, steps = order(units)
    if counts["widest_cut"] > len(grid.tracks) - SPARE_TRACKS:
        print(f"ilex.sticks: {subckt.name}: {counts['widest_cut']} nets cross one boundary, ordering again for "
              f"the narrowest cut", file=sys.stderr)
        sequence, counts, more = order(units, weigh_cut=True)
        steps += more
    print(f"ilex.sticks: {subckt.name}: ordered in {steps} steps, {counts['gaps']} gaps, widest cut "
          f"{counts['widest_cut']}", file=sys.stderr)
    columns = columns_of(units, sequence)
    # A cell whose order crosses more nets at one boundary than the tracks carry starts with every column
    # open, because it will need a Metal1 track on every gate lane.
    crowded = counts["widest_cut"] > len(grid.tracks) - SPARE_TRACKS
    for column in columns:
        column["open"] = crowded

    # route, widening where the nets clash or a net cannot reach its terminals: first open the columns
    # there, then add empty lane pairs
    widened, tried = {}, {}
    attempts = []
    trouble = ""
    for attempt in range(WIDENINGS + 1):
        lanes = lanes_of(columns, widened)
        plan = plan_of(grid, subckt, columns, lanes, set(labels), metal2)
        router = Router(grid, plan)
        splits = splits_for_contacts(subckt, plan, router, columns)
        if splits:
            attempts.append({"lanes": lanes, "rounds": 0, "clean": False, "split": splits})
            print(f"ilex.sticks: {subckt.name} with {lanes} lanes: no contact fits on a shared diffusion, "
                  f"splitting it before column {', '.join(map(str, splits))}", file=sys.stderr)
            for index in splits:
                widened[index] = widened.get(index, 0) + 1
            continue
        try:
            done = router.run(route_order(plan["nets"], first))
        except RouteError as error:
            attempts.append({"lanes": lanes, "rounds": router.iterations, "clean": False, "unreached": error.net})
            print(f"ilex.sticks: {subckt.name} with {lanes} lanes: {error} in round {router.iterations}",
                  file=sys.stderr)
            trouble = str(error)
            places = terminal_lanes(plan["nets"][error.net])
        else:
            attempts.append({"lanes": lanes, "rounds": router.iterations, "clean": done})
            print(f"ilex.sticks: {subckt.name} with {lanes} lanes: "
                  f"{'routed' if done else 'clashes'} after {router.iterations} rounds", file=sys.stderr)
            if done:
                break
            trouble = f"elements {sorted(router.last_conflicts)[:6]} clash"
            places = {key[1] for key in router.last_conflicts}
        for index, (low, high) in widen_at(columns, places, tried):
            tried[index] = tried.get(index, 0) + 1
            # open the closed columns there, else add a lane pair at the boundary
            closed = [k for k, column in enumerate(columns) if low <= column["lane"] <= high and not column.get("open")]
            for k in closed:
                columns[k]["open"] = True
            if not closed:
                widened[index] = widened.get(index, 0) + 1
    else:
        tried_lanes = ", ".join(str(item["lanes"]) for item in attempts)
        raise RouteError(f"{subckt.name}: routing still fails after {WIDENINGS} widenings "
                         f"(lanes tried {tried_lanes}), last with {trouble}")

    pairs = list(zip(columns, columns[1:]))
    return {
        "cell": subckt.name,
        "density": density(subckt, grid, units, plan["width"]),
        "generator": "ilex.sticks",
        "ports": list(subckt.ports),
        "labels": sorted(set(labels)),
        "grid": grid.describe(plan["relative"]),
        "columns": columns,
        "cut": {"widest": counts["widest_cut"], "summed": counts["summed_cut"]},
        "breaks": {"gaps": counts["gaps"], "total": counts["breaks"],
                   PMOS: sum(1 for left, right in pairs if breaks_between(left, right, PMOS)),
                   NMOS: sum(1 for left, right in pairs if breaks_between(left, right, NMOS))},
        "trail_bounds": {row: trails_bound(units, row) for row in ROWS},
        "order_steps": steps,
        "routing": attempts,
        "plan": {name: plan[name] for name in ("xs", "width", "kinds", "rooms", "gates", "activ", "diff_lanes",
                                                "diff_nets", "metal2")},
        "routes": {net: sorted(list(element) for element in router.routes[net]) for net in sorted(router.routes)},
    }


def breaks_between(left, right, row):
    a, b = left[row], right[row]
    return a is not None and b is not None and a["right"] != b["left"]


def text(sticks, least=None, metal2=None):
    """A review print of the columns and routes; gates longer than LEAST (nm) show their length, and METAL2
    gives the reason for Metal2 straps."""
    figures = sticks["density"]
    lines = [f"{sticks['cell']}: {figures['sites']} sites ({figures['width'] / 1000:.2f} um), "
             f"{figures['transistors']} transistors, {figures['sites_per_transistor']:.2f} sites per transistor, "
             f"gaps {sticks['breaks']['gaps']}, at least {figures['bound']['sites']} sites from "
             f"{figures['bound']['columns']} columns and {figures['bound']['breaks']} breaks",
             f"{len(sticks['columns'])} columns, {sticks['grid']['lanes']} lanes, "
             f"breaks pmos {sticks['breaks']['pmos']} nmos {sticks['breaks']['nmos']}"]
    if sticks["plan"].get("metal2"):
        if not metal2:
            raise SticksError(f"{sticks['cell']}: the plan allows Metal2 straps, but no reason was given for them")
        lines.append(f"Metal2 straps allowed: {metal2}")
    for row in (PMOS, NMOS):
        cells = []
        for column in sticks["columns"]:
            finger = column[row]
            mark = "| " if column["gap_before"] else ""
            if finger is None:
                cells.append(mark + "-")
            else:
                cells.append(f"{mark}{finger['left']} [{finger['gate']}] {finger['right']}")
        lines.append(f"{row}: " + "  ".join(cells))
    for column in sticks["columns"]:
        split = column[PMOS] and column[NMOS] and column[PMOS]["gate"] != column[NMOS]["gate"]
        names = [column[row]["device"] + (f" (l {column[row]['length'] / 1000:g} um)"
                                          if least is not None and column[row]["length"] > least else "")
                 for row in ROWS if column[row]]
        lines.append(f"  lane {column['lane']:3d}: {' '.join(names)}{'  split gate' if split else ''}")
    for net, keys in sticks["routes"].items():
        counts = {}
        for key in keys:
            counts[key[0]] = counts.get(key[0], 0) + 1
        summary = ", ".join(f"{kind} {count}" for kind, count in sorted(counts.items()))
        lines.append(f"  route {net}: {summary}")
    return "\n".join(lines) + "\n"


def cell_file(cdl_path, explicit):
    """Inner nets to label, nets to route first and the reason for Metal2 straps (None if the cell has none),
    from the cell JSON beside build/cdl if there is one."""
    if explicit:
        path = Path(explicit)
        if not path.is_file():
            raise SticksError(f"cell file {path} does not exist")
    else:
        path = Path(cdl_path).parent.parent / "cells" / (Path(cdl_path).stem + ".json")
        if not path.is_file():
            return [], [], None
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise SticksError(f"cell file {path} is not valid JSON: {error}") from None
    metal2 = record.get("metal2")
    if metal2 is not None and (not isinstance(metal2, str) or not metal2.strip()):
        raise SticksError(f"cell file {path}: metal2 must give the reason for Metal2 straps as text, not {metal2!r}")
    return list(record.get("labels", [])), list(record.get("route_first", [])), metal2


def report(paths):
    """One line for each planned cell: sites, transistors, sites per transistor, gaps and the lower bound."""
    lines = ["cell              sites  transistors  sites/transistor  gaps  lower bound (sites)"]
    for path in paths:
        try:
            sticks = json.loads(Path(path).read_text())
            figures, gaps = sticks["density"], sticks["breaks"]["gaps"]
            lines.append(f"{sticks['cell']:<17} {figures['sites']:>5}  {figures['transistors']:>11}  "
                         f"{figures['sites_per_transistor']:>16.2f}  {gaps:>4}  {figures['bound']['sites']:>19}")
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise SticksError(f"sticks file {path} cannot be reported: {error!r}") from None
    return "\n".join(lines) + "\n"


def report_main(argv):
    parser = argparse.ArgumentParser(prog="python -m ilex.sticks report", description="Tabulate planned cells.")
    parser.add_argument("sticks", nargs="+", help="sticks JSON files")
    parser.add_argument("--out", required=True, help="report to write")
    args = parser.parse_args(argv)
    try:
        table = report(args.sticks)
    except SticksError as error:
        print(f"ilex.sticks: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(table)
    print(table, end="")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["report"]:
        return report_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python -m ilex.sticks", description="Plan a cell as sticks.")
    parser.add_argument("cdl", help="CDL netlist of the cell")
    parser.add_argument("--out", required=True, help="sticks JSON to write")
    parser.add_argument("--text", help="review print to write")
    parser.add_argument("--rules", default="build/kit/rules.json")
    parser.add_argument("--frame", default="build/kit/frame.json")
    parser.add_argument("--cell-json", help="cell JSON with the labels, the nets to route first and the reason "
                                             "for Metal2 straps (default: build/cells/CELL.json)")
    args = parser.parse_args(argv)
    try:
        rules = read_rules(args.rules)
        frame = read_frame(args.frame)
        grid = Grid(rules, frame)
        subckt = cdl.read(args.cdl)
        labels, first, metal2 = cell_file(args.cdl, args.cell_json)
        sticks = build(subckt, grid, labels, first, metal2)
        review = text(sticks, grid.rules["Gat_a"], metal2)
    except (cdl.CdlError, InputError, SticksError, RouteError) as error:
        print(f"ilex.sticks: error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(sticks, indent=1) + "\n")
    if args.text:
        Path(args.text).parent.mkdir(parents=True, exist_ok=True)
        Path(args.text).write_text(review)
    print(review, end="")
    print(f"ilex.sticks: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
