"""Net-by-net router."""
from __future__ import annotations

import heapq
import itertools
from collections import defaultdict

from idle_swing.order.grid import Grid
from idle_swing.order.problem import OrderError
from idle_swing.order.wiring import COST, graph

# Raise the price of a shared node each round; the history term remembers where nets fought before
PRESENT_START = 10.0
PRESENT_GROWTH = 1.6
HISTORY_STEP = 20.0
# Try this many places for each pin, nearest first
PIN_CHOICES = 4
# Price a step beside a net that switches the other way this many times over: the coupling counts about twice
OPPOSITE = 2.0


class NoPath(OrderError):
    """A net that finds no path with the pins where they are; other pin places may leave one."""


def pin_sets(g, centre: dict, per_port: int):
    """Places for every pin, each on its own track, the sets nearest their nets' terminals first."""
    ranked = {p: sorted(g.options[p], key=lambda o: (abs(o["slot"] - centre[p]), o["track"], o["rows"]))[:per_port]
              for p in sorted(g.ports)}
    ports = sorted(g.ports)
    for ranks in sorted(itertools.product(*(range(len(ranked[p])) for p in ports)), key=lambda r: (sum(r), r)):
        chosen, tracks, taken = {}, set(), set()
        for p, rank in zip(ports, ranks):
            option = ranked[p][rank]
            span = {("m1", option["slot"], k) for k in option["span"]}
            blocks = {("m1", s, k) for s in option["blocks"] for k in option["span"]}
            if option["track"] in tracks or (span | blocks) & taken:
                break
            chosen[p] = {**option, "nodes": span, "blocked": blocks}
            tracks.add(option["track"])
            taken |= span | blocks
        else:
            yield chosen


def route(problem, placement: dict, grid: Grid, weights=None, rounds: int = 60, margin: int = 2) -> dict:
    """Every signal net routed one at a time on the wiring graph, shared nodes negotiated away round by round.

    Nets are routed in a fixed order and ties broken by node, so one input always gives one result. The
    result is FEASIBLE: no bound is proven. weights (net_weights.NetWeights) prices each net's Metal1 and
    Metal2 steps by its weight, at least 1, and a step beside a net that switches the other way at
    OPPOSITE times; without it every step keeps its plain cost.
    """
    g = graph(problem, placement, grid, jumpers=True, margin=margin)
    g.scale = {net: max(weights.weights.get(net, 1), 1) if weights else 1 for net in g.nets}
    g.rises = {net: up for net, up in weights.rises.items() if weights.switches.get(net, True)} if weights else {}

    # Index each net's edges by node
    adjacency = {}
    entries = {}
    for net in g.nets:
        adjacent = defaultdict(list)
        entry = defaultdict(list)
        for index, edge in enumerate(g.edges):
            if not g.edge_allowed(edge, net):
                continue
            kind, a, b = edge[:3]
            if a[0] in ("strap", "rail", "poly"):
                entry[a].append((b, COST[kind], index))
            else:
                adjacent[a].append((b, COST[kind], index))
                adjacent[b].append((a, COST[kind], index))
        adjacency[net], entries[net] = adjacent, entry

    # Try the pins' places, nearest first, until one set routes
    centre = {net: (g.window[net][0] + g.window[net][1]) / 2 for net in g.nets}
    tried, cut = 0, 0
    for pins in pin_sets(g, centre, PIN_CHOICES):
        tried += 1
        try:
            routed = negotiate(g, grid, pins, adjacency, entries, rounds)
        except NoPath:
            cut += 1
            continue
        if routed is not None:
            break
    else:
        raise OrderError(f"{problem.cell}: the net-by-net router left contested nodes after {rounds} rounds "
                         f"with each of {tried} sets of pin places ({cut} of them left a net with no path)")
    result, attempt = routed

    # Write the wires in the wiring solver's form
    nets = {}
    total = 0
    for net in g.nets:
        found = result[net]["wires"]
        for group in g.groups:
            if g.gates[group[0]] == net and len(group) > 1:
                found["bars"] += [[a, b] for a, b in zip(group, group[1:])]
        if net in pins:
            option = pins[net]
            found["pin"] = {"track": option["track"], "slot": option["slot"], "rows": option["rows"]}
        total += result[net]["cost"]
        nets[net] = {key: sorted(value) if isinstance(value, list) else value for key, value in sorted(found.items())
                     if value}
    return {"status": "FEASIBLE", "router": "net by net", "rounds": attempt, "objective": total, "bound": None,
            "conflicts": None, "branches": None, "deterministic_time": None, "nets": nets}


def negotiate(g, grid, pins, adjacency, entries, rounds):
    """(routes, rounds) once no node is contested, or None after `rounds` rounds."""
    reserved = {node: p for p, option in pins.items() for node in option["nodes"]}
    blocked = defaultdict(set)
    for p, option in pins.items():
        for node in option["blocked"]:
            blocked[node].add(p)

    # Keep Metal2 M2.b clear of the pins' access pads on both slots beside each pin's track
    beside = {s for option in pins.values() for s in grid.track_slots(option["track"])}
    low = set(grid.jumper_rows) - set(grid.over_pin_rows)

    def usable(node, net) -> bool:
        if node[0] == "m2" and node[1] in beside and node[2] in low:
            return False
        if node in reserved and reserved[node] != net:
            return False
        return not (blocked.get(node) and net not in blocked[node])

    history = defaultdict(float)
    present = PRESENT_START
    order = sorted(g.nets, key=lambda n: (-(g.window[n][1] - g.window[n][0]), n))
    holders = defaultdict(set)              # node -> nets
    vias = defaultdict(set)                 # (slot, row) -> nets with a Via1 there
    result = {}

    def lift(net):
        for node in result[net]["nodes"]:
            holders[node].discard(net)
        for spot in result[net]["vias"]:
            vias[spot].discard(net)

    def lay(net):
        for node in result[net]["nodes"]:
            holders[node].add(net)
        for spot in result[net]["vias"]:
            vias[spot].add(net)

    for attempt in range(1, rounds + 1):
        # Reroute each net with every other net in place
        for net in order:
            if net in result:
                lift(net)
            result[net] = route_net(net, g, adjacency[net], entries[net], pins.get(net), usable, holders, vias,
                                    history, present)
            lay(net)

        # Find nodes held twice, Via1 pads of two nets one row apart, and Metal2 of two nets side by side
        fights = [node for node, held in holders.items() if len(held) > 1]
        for (s, k), held in vias.items():
            above = vias.get((s, k + 1), set())
            if held and above and len(held | above) > 1:
                fights += [("m1", s, k), ("m1", s, k + 1)]
        for node, held in list(holders.items()):
            if node[0] == "m2" and held:
                right = holders.get(("m2", node[1] + 1, node[2]), set())
                if right and right != held:
                    fights += [node, ("m2", node[1] + 1, node[2])]
        if not fights:
            return result, attempt
        for node in fights:
            history[node] += HISTORY_STEP
        present *= PRESENT_GROWTH
    return None


def route_net(net, g, adjacent, entry, pin, usable, holders, vias, history, present) -> dict:
    """One net's tree from its first terminal to every other, each step the cheapest path to the tree."""
    terms = list(g.terminals[net])
    targets = {}
    for term in terms:
        if term[0] == "pin":
            targets[term] = [(node, 0, None) for node in sorted(pin["nodes"])] if pin else []
        else:
            targets[term] = sorted(entry.get(term, []), key=lambda item: item[0])
        if not targets[term]:
            raise OrderError(f"net {net}: the terminal {term} has no way out")

    def price(node, step, index) -> float:
        others = len(holders.get(node, set()) - {net})
        # Count the other nets beside a Metal2 node, and with a Via1 a row away from this one
        if node[0] == "m2":
            for side in (("m2", node[1] - 1, node[2]), ("m2", node[1] + 1, node[2])):
                others += len(holders.get(side, set()) - {net})
        if g.edges[index][0] == "via":
            s, k = g.edges[index][1][1:]
            for row in (k - 1, k + 1):
                others += len(vias.get((s, row), set()) - {net})
        if g.edges[index][0] in ("m1", "m2"):
            step *= g.scale[net]
            if opposite(node):
                step *= OPPOSITE
        return step + present * others + history[node]

    def opposite(node) -> bool:
        """True when a node beside this one on its layer holds a net that switches the other way."""
        sense = g.rises.get(net)
        if sense is None:
            return False
        layer, s, k = node
        for side in ((layer, s - 1, k), (layer, s + 1, k), (layer, s, k - 1), (layer, s, k + 1)):
            held = set(holders.get(side, set()))
            if layer == "m1" and side[1:] in g.claims:
                held.add(g.claims[side[1:]])
            if any(g.rises.get(other, sense) != sense for other in held - {net}):
                return True
        return False

    wires = defaultdict(list)
    edges_used, via_nodes = set(), set()
    cost = 0

    # Start from the first terminal: a strap or rail holds all its nodes at once, a gate run one contact
    first = terms[0]
    tree = set()
    drops = {}
    if first[0] in ("strap", "rail"):
        # Hold a strap's nodes, which it covers anyway; a drop to the rail is a wire, taken only where used
        tree = {node for node, _, index in targets[first] if g.edges[index][0] != "drop"}
        drops = {node: (step, index, first) for node, step, index in targets[first] if g.edges[index][0] == "drop"}
        wires["strap_rows"] += [[node[1], node[2]] for node, _, index in targets[first][:1] if g.edges[index][0] != "drop"]
    left = [term for term in terms[1:]]
    start = {} if tree else {node: (step, index, first) for node, step, index in targets[first]
                             if node not in drops}

    while left:
        # Search from the tree, or from the first terminal's contacts while the tree is empty
        best, came = {}, {}
        heap = []
        for node in sorted(tree):
            best[node] = 0.0
            heapq.heappush(heap, (0.0, node))
        for node, (step, index, term) in sorted({**drops, **start}.items()):
            if usable(node, net) and node not in tree:
                best[node] = float(step)
                came[node] = ("entry", index, term)
                heapq.heappush(heap, (float(step), node))
        goal = {}
        for term in left:
            for node, step, index in targets[term]:
                goal.setdefault(node, []).append((step, index, term))
        found = None
        while heap:
            d, node = heapq.heappop(heap)
            if d > best.get(node, float("inf")):
                continue
            if node in goal:
                step, index, term = min(goal[node], key=lambda item: (item[0], item[2]))
                found = (d + step, node, index, term)
                break
            for other, step, index in adjacent.get(node, []):
                if not usable(other, net):
                    continue
                nd = d + price(other, step, index)
                if nd < best.get(other, float("inf")) - 1e-9:
                    best[other] = nd
                    came[other] = ("edge", index, node)
                    heapq.heappush(heap, (nd, other))
        if found is None:
            raise NoPath(f"net {net}: no path to {', '.join(str(t) for t in left)}")

        # Walk the path back into the tree
        d, node, index, term = found
        cost += COST[g.edges[index][0]] if index is not None else 0
        record_entry(g, wires, term, node, index)
        path = [node]
        while node in came and came[node][0] == "edge":
            _, index, previous = came[node]
            kind, a, b = g.edges[index][:3]
            if (kind, a, b) not in edges_used:
                edges_used.add((kind, a, b))
                cost += COST[kind]
                if kind in ("m1", "m2"):
                    wires[kind].append([a[1], a[2], b[1], b[2]])
                elif kind == "via":
                    wires["vias"].append([a[1], a[2]])
                    via_nodes.add((a[1], a[2]))
            node = previous
            path.append(node)
        if node in came and came[node][0] == "entry":
            _, index, source = came[node]
            cost += COST[g.edges[index][0]]
            record_entry(g, wires, source, node, index)
            if node not in drops:
                start = {}
        tree |= set(path)
        if term[0] in ("strap", "rail"):
            tree |= {n for n, _, _ in targets[term]}
        elif term[0] == "pin":
            tree |= set(pin["nodes"])
        left.remove(term)

    nodes = {n for n in tree if n[0] in ("m1", "m2")}
    return {"wires": wires, "nodes": nodes, "vias": via_nodes, "cost": cost}


def record_entry(g, wires, term, node, index) -> None:
    """Note how a path meets a terminal: a gate contact, or the row where it meets a strap."""
    if index is None:
        return
    kind = g.edges[index][0]
    if kind == "contact":
        wires["contacts"].append(g.edges[index][3])
    elif kind == "strap":
        wires["strap_rows"].append([node[1], node[2]])
    elif kind == "drop":
        wires["drops"].append(node[1])
