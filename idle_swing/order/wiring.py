"""In-cell wiring solver."""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from idle_swing.order.grid import Grid
from idle_swing.order.place import DRAWN, Settings, statistics
from idle_swing.order.problem import RAILS, OrderError

# Cost of each kind of edge; a Metal2 jumper costs more than any Metal1 detour in a row cell
COST = {"m1": 2, "contact": 1, "via": 100, "m2": 100, "strap": 0, "pin": 0, "drop": 2}


def gate_columns(problem, placement) -> dict[int, str]:
    """Gate net of each column that holds a finger."""
    fingers = {f.name: f for f in problem.fingers}
    return {item["column"]: fingers[item["name"]].gate for item in placement["fingers"]}


def pin_options(grid: Grid, net: str, claims: dict, straps) -> list[dict]:
    """Each place where the pin of `net` may stand: a track, the slot its pad joins and two rows."""
    r = grid.rules
    half = r["M1.a"] / 2
    # Space a strip from metal beside it at a diagonal: the strip's edge is this far from the next slot's metal
    side_gap = grid.pitch / 2 - 2 * half
    diagonal = max(r["M1.b"] ** 2 - side_gap ** 2, 0.0) ** 0.5 if side_gap < r["M1.b"] else 0.0
    options = []
    for track in range(grid.tracks):
        for join in grid.track_slots(track):
            others = [s for s in grid.track_slots(track) if s != join]
            for low, high in zip(grid.pin_rows, grid.pin_rows[1:]):
                y0, y1 = grid.pin_span(low, high)
                rows = [k for k in grid.rows if low <= k <= high]
                # Refuse a place where another net's strap or claimed node sits under or beside the pad
                if any(claims.get((join, k), net) != net for k in rows):
                    continue
                if any(claims.get((s, k), net) != net for s in others for k in rows):
                    continue
                if any(st.net != net and st.slot == join and grid.near(st.metal, y0, y1, r["M1.b"]) for st in straps):
                    continue
                if any(st.net != net and st.slot in others and grid.near(st.metal, y0, y1, diagonal) for st in straps):
                    continue
                options.append({"track": track, "slot": join, "rows": [low, high], "blocks": others, "span": rows})
    return options


def gate_groups(gates: dict[int, str]) -> list[list[int]]:
    """Runs of gate columns of one net with no other gate between them, joined by poly bars in the gap."""
    groups: list[list[int]] = []
    for c in sorted(gates):
        if groups and gates[groups[-1][-1]] == gates[c]:
            groups[-1].append(c)
        else:
            groups.append([c])
    return groups


@dataclass
class Graph:
    """The wiring grid of one placed cell: nodes, edges, terminals and what each net may use."""
    straps: list
    gates: dict
    groups: list
    claims: dict
    nets: list
    terminals: dict
    window: dict
    m1: list
    m2: list
    edges: list
    ports: list
    options: dict
    via_allowed: object
    scale: dict = field(default_factory=dict)     # each net's price for a step of wire
    rises: dict = field(default_factory=dict)     # each net's sense: True if it rises with the input

    def may_own(self, v, net: str) -> bool:
        """True when `net` may hold the Metal1 or Metal2 node v."""
        claimed = self.claims.get(v[1:]) if v[0] == "m1" else None
        if claimed is not None:
            return claimed == net
        return self.window[net][0] <= v[1] <= self.window[net][1]

    def edge_allowed(self, edge, net: str) -> bool:
        """True when `net` may use the edge."""
        kind, a, b = edge[:3]
        if any(v[0] in ("m1", "m2") and not self.may_own(v, net) for v in (a, b)):
            return False
        if kind in ("strap", "pin", "contact", "drop") and a not in self.terminals[net]:
            return False
        if kind == "via" and not self.via_allowed(a[1], a[2], net):
            return False
        return True


def graph(problem, placement: dict, grid: Grid, jumpers: bool = True, margin: int = 2) -> Graph:
    """The wiring graph; each net keeps within `margin` slots of its terminals' outermost slots."""
    r = grid.rules
    straps = grid.straps(problem, placement)
    gates = gate_columns(problem, placement)
    half = r["M1.a"] / 2

    # Claim the grid nodes that each strap covers or comes within M1.b of
    claims: dict[tuple[int, int], str] = {}
    reach: dict[tuple[int, str], list[int]] = defaultdict(list)
    for st in straps:
        for k in grid.rows:
            if grid.near(st.metal, grid.y(k) - half, grid.y(k) + half, r["M1.b"]):
                if claims.setdefault((st.slot, k), st.net) != st.net:
                    raise OrderError(f"{problem.cell}: slot {st.slot} row {k} lies by straps of {claims[(st.slot, k)]} and {st.net}")
                reach[(st.slot, st.band)].append(k)

    # Join neighbouring gates of one net with poly bars: a bar in the gap costs nothing that a wire would not
    groups = gate_groups(gates)
    group_of = {c: group[0] for group in groups for c in group}

    # List the terminals of each signal net, and of each rail that a gate or a strap over the island takes
    rail_gates = sorted({net for net in gates.values() if net in RAILS.values()} |
                        {st.net for st in straps if st.floating})
    nets = list(problem.signals) + rail_gates
    terminals: dict[str, list] = defaultdict(list)
    for net in rail_gates:
        terminals[net].append(("rail", net))
    for st in straps:
        if st.wired:
            terminals[st.net].append(("strap", st.slot, st.band))
    for group in groups:
        terminals[gates[group[0]]].append(("poly", group[0]))
    ports = [p for p in problem.ports]
    for p in ports:
        terminals[p].append(("pin", p))
    for net in nets:
        kinds = {term[0] for term in terminals[net]}
        if kinds <= {"poly"}:
            raise OrderError(f"{problem.cell}: net {net} meets only gates: nothing drives it")

    # Keep each net within `margin` slots of its terminals; a rail reaches from any strap of its own
    window = {}
    for net in nets:
        slots = [st.slot for st in straps if st.net == net and st.wired]
        slots += [2 * c + 1 for c in gates if gates[c] == net]
        if net in rail_gates:
            slots += [st.slot for st in straps if st.net == net]
        window[net] = (min(slots) - margin, max(slots) + margin)

    # Build the graph: Metal1 and Metal2 nodes, gate poly, one node a strap and a pin
    m1 = [("m1", s, k) for s in range(grid.slots) for k in grid.rows]
    m2 = [("m2", s, k) for s in range(grid.slots) for k in grid.jumper_rows] if jumpers else []
    edges = []          # (kind, a, b[, pin literal or contact column])
    for s in range(grid.slots):
        for i, k in enumerate(grid.rows):
            if s + 1 < grid.slots:
                edges.append(("m1", ("m1", s, k), ("m1", s + 1, k)))
            if i + 1 < len(grid.rows) and grid.rows[i + 1] == k + 1:
                edges.append(("m1", ("m1", s, k), ("m1", s, k + 1)))
        for k in grid.jumper_rows if jumpers else []:
            if s + 1 < grid.slots:
                edges.append(("m2", ("m2", s, k), ("m2", s + 1, k)))
            edges.append(("via", ("m1", s, k), ("m2", s, k)))
    for c in sorted(gates):
        edges.append(("contact", ("poly", group_of[c]), ("m1", 2 * c + 1, grid.gate_row), c))
    for st in straps:
        if st.wired:
            for k in reach[(st.slot, st.band)]:
                edges.append(("strap", ("strap", st.slot, st.band), ("m1", st.slot, k)))
        elif st.net in rail_gates:
            for k in reach[(st.slot, st.band)]:
                edges.append(("strap", ("rail", st.net), ("m1", st.slot, k)))

    # Drop VSS from the lowest row to its rail wherever no other net's strap lies in the way
    if RAILS["n"] in rail_gates:
        low = grid.rows[0]
        top = grid.y(low) + half + r["M1.b"]
        for s in range(grid.slots):
            if any(st.slot == s and st.net != RAILS["n"] and st.metal[0] < top - 1e-9 for st in straps):
                continue
            if claims.get((s, low), RAILS["n"]) != RAILS["n"]:
                continue
            edges.append(("drop", ("rail", RAILS["n"]), ("m1", s, low)))

    # Keep a via's pad M1.b clear of other nets' straps
    via_pad = grid.via_m1[1] / 2

    def via_allowed(s, k, net):
        return not any(st.slot == s and st.net != net and
                       grid.near(st.metal, grid.y(k) - via_pad, grid.y(k) + via_pad, r["M1.b"]) for st in straps)

    # List each pin's places within its net's window
    options = {p: [o for o in pin_options(grid, p, claims, straps) if window[p][0] <= o["slot"] <= window[p][1]]
               for p in ports}
    for p in ports:
        if not options[p]:
            raise OrderError(f"{problem.cell}: the pin of {p} has no place in the cell")
    return Graph(straps, gates, groups, claims, nets, terminals, window, m1, m2, edges, ports, options, via_allowed)


def solve(problem, placement: dict, grid: Grid, settings: Settings = Settings(), jumpers: bool = True,
          linearization: int = 2, margin: int = 2) -> dict:
    """Metal1, poly bars, gate contacts, Metal2 jumpers and pins of every signal net, as one CP-SAT model."""
    wiring = graph(problem, placement, grid, jumpers, margin)
    nets, terminals, edges, options, ports = wiring.nets, wiring.terminals, wiring.edges, wiring.options, wiring.ports
    gates, groups, claims = wiring.gates, wiring.groups, wiring.claims
    m1, m2 = wiring.m1, wiring.m2

    model = cp_model.CpModel()
    owner = {(v, n): model.NewBoolVar(f"own_{v}_{n}") for v in m1 + m2 for n in nets if wiring.may_own(v, n)}
    for v in m1 + m2:
        holders = [owner[(v, n)] for n in nets if (v, n) in owner]
        if holders:
            model.AddAtMostOne(holders)
        claimed = claims.get(v[1:]) if v[0] == "m1" else None
        if claimed in nets:
            model.Add(owner[(v, claimed)] == 1)

    # Give each pin a place, one pin a track
    chosen = {}
    by_track = defaultdict(list)
    for p in ports:
        chosen[p] = [model.NewBoolVar(f"pin_{p}_{i}") for i in range(len(options[p]))]
        model.AddExactlyOne(chosen[p])
        for option, lit in zip(options[p], chosen[p]):
            by_track[option["track"]].append(lit)
            # Keep Metal2 M2.b clear of the pin's access pads on both slots beside its track
            for s in grid.track_slots(option["track"]):
                for k in sorted(set(grid.jumper_rows) - set(grid.over_pin_rows)) if jumpers else []:
                    for n in nets:
                        if (("m2", s, k), n) in owner:
                            model.Add(owner[(("m2", s, k), n)] == 0).OnlyEnforceIf(lit)
            for k in option["span"]:
                model.Add(owner[(("m1", option["slot"], k), p)] == 1).OnlyEnforceIf(lit)
                for s in option["blocks"]:
                    for n in nets:
                        if n != p and (("m1", s, k), n) in owner:
                            model.Add(owner[(("m1", s, k), n)] == 0).OnlyEnforceIf(lit)
            edges.append(("pin", ("pin", p), ("m1", option["slot"], option["rows"][0]), lit))
    for lits in by_track.values():
        model.AddAtMostOne(lits)

    # Route each net as one unit of flow from its first terminal to each other terminal
    use = {}
    cost = []
    for net in nets:
        terms = terminals[net]
        if len(terms) < 2:
            continue
        sinks = terms[1:]
        balance = {sink: defaultdict(list) for sink in sinks}
        for index, edge in enumerate(edges):
            kind, a, b = edge[:3]
            ends = [v for v in (a, b) if v[0] in ("m1", "m2")]
            if not wiring.edge_allowed(edge, net):
                continue
            used = model.NewBoolVar(f"use_{net}_{index}")
            use[(net, index)] = used
            for v in ends:
                model.AddImplication(used, owner[(v, net)])
            if kind == "pin":
                model.AddImplication(used, edge[3])
            for n, sink in enumerate(sinks):
                forward = model.NewBoolVar(f"f_{net}_{index}_{n}")
                backward = model.NewBoolVar(f"b_{net}_{index}_{n}")
                model.Add(forward + backward <= used)
                balance[sink][a].append(backward - forward)
                balance[sink][b].append(forward - backward)
            cost.append(COST[kind] * used)
        for sink in sinks:
            for v, flows in balance[sink].items():
                demand = -1 if v == terms[0] else 1 if v == sink else 0
                model.Add(sum(flows) == demand)
            for v in (terms[0], sink):
                if v not in balance[sink]:
                    raise OrderError(f"{problem.cell}: the terminal {v} of {net} has no way out")

    # Keep Via1 pads of different nets apart vertically and Metal2 of different nets apart sideways
    vias = defaultdict(dict)
    for (net, index), used in use.items():
        if edges[index][0] == "via":
            vias[edges[index][1][1:]][net] = used
    for (s, k), held in vias.items():
        for n, lit in held.items():
            for n2, lit2 in vias.get((s, k + 1), {}).items():
                if n2 != n:
                    model.AddBoolOr([lit.Not(), lit2.Not()])
    for s in range(grid.slots - 1):
        for k in grid.jumper_rows if jumpers else []:
            for n in nets:
                for n2 in nets:
                    if n != n2 and (("m2", s, k), n) in owner and (("m2", s + 1, k), n2) in owner:
                        model.AddBoolOr([owner[(("m2", s, k), n)].Not(), owner[(("m2", s + 1, k), n2)].Not()])

    model.Minimize(sum(cost))
    solver = cp_model.CpSolver()
    settings.apply(solver)
    solver.parameters.linearization_level = linearization
    status = solver.Solve(model)
    result = statistics(solver, status)
    if result["status"] not in DRAWN:
        return result

    # Read the wires back, net by net, with the poly bars of each gate run
    wires = {}
    for net in nets:
        found = defaultdict(list)
        for group in groups:
            if gates[group[0]] == net and len(group) > 1:
                found["bars"] += [[a, b] for a, b in zip(group, group[1:])]
        for (n, index), used in use.items():
            if n != net or not solver.Value(used):
                continue
            kind, a, b = edges[index][:3]
            if kind in ("m1", "m2"):
                found[kind].append([a[1], a[2], b[1], b[2]])
            elif kind == "via":
                found["vias"].append([a[1], a[2]])
            elif kind == "contact":
                found["contacts"].append(edges[index][3])
            elif kind == "strap":
                found["strap_rows"].append([b[1], b[2]])
            elif kind == "drop":
                found["drops"].append(b[1])
        if net in chosen:
            option = next(o for o, lit in zip(options[net], chosen[net]) if solver.Value(lit))
            found["pin"] = {"track": option["track"], "slot": option["slot"], "rows": option["rows"]}
        wires[net] = {key: sorted(value) if isinstance(value, list) else value for key, value in sorted(found.items())}
    result.update({"objective": round(solver.ObjectiveValue()), "bound": round(solver.BestObjectiveBound()),
                   "nets": wires})
    return result
