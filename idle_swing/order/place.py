"""Transistor order solver."""
from __future__ import annotations

from dataclasses import dataclass
from itertools import combinations

from ortools.sat.python import cp_model

from idle_swing.order.grid import vdd_tie_column
from idle_swing.order.problem import BANDS, RAILS, OrderError, Problem, placed, side_nets

STATUS = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE", cp_model.INFEASIBLE: "INFEASIBLE",
          cp_model.UNKNOWN: "UNKNOWN", cp_model.MODEL_INVALID: "MODEL_INVALID"}
DRAWN = ("OPTIMAL", "FEASIBLE")


@dataclass(frozen=True)
class Settings:
    """CP-SAT settings; limits count conflicts and deterministic time, never wall seconds."""
    seed: int = 1
    max_conflicts: int = 20_000
    max_deterministic_time: float = 10.0

    def apply(self, solver: cp_model.CpSolver) -> None:
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = self.seed
        solver.parameters.max_number_of_conflicts = self.max_conflicts
        solver.parameters.max_deterministic_time = self.max_deterministic_time
        solver.parameters.log_search_progress = False


def statistics(solver: cp_model.CpSolver, status: int) -> dict:
    """Status and the counts that repeat from run to run; wall time is left out."""
    return {"status": STATUS[status], "conflicts": solver.NumConflicts(), "branches": solver.NumBranches(),
            "deterministic_time": round(solver.deterministic_time, 6)}


def slot_of(finger, net: str, column: int, flip: int) -> list[int]:
    """Slots where `net` meets the finger: 2c is its left contact column, 2c + 1 its gate, 2c + 2 its right."""
    left, right = side_nets(finger, flip)
    slots = []
    if left == net:
        slots.append(2 * column)
    if finger.gate == net:
        slots.append(2 * column + 1)
    if right == net:
        slots.append(2 * column + 2)
    return slots


def facing(left_finger, left_flip: int, right_finger, right_flip: int) -> bool:
    """True when the right terminal of one finger equals the left terminal of its right neighbour."""
    return side_nets(left_finger, left_flip)[1] == side_nets(right_finger, right_flip)[0]


def score(problem: Problem, columns: dict[str, int], flips: dict[str, int], weights: dict | None = None) -> dict:
    """Sites, weighted wire length, diffusion breaks and horizontal tracks of one placement, counted directly."""
    used = max(columns.values()) + 1
    breaks = 0
    for band in BANDS:
        fingers = sorted(problem.band(band), key=lambda f: columns[f.name])
        for a, b in zip(fingers, fingers[1:]):
            joined = columns[b.name] == columns[a.name] + 1 and facing(a, flips[a.name], b, flips[b.name])
            breaks += 0 if joined else 1
    spans = {}
    for net in problem.signals:
        slots = [s for f in problem.fingers for s in slot_of(f, net, columns[f.name], flips[f.name])]
        if slots:
            spans[net] = (min(slots), max(slots))
    tracks = max([sum(1 for lo, hi in spans.values() if lo <= i < hi) for i in range(2 * used + 1)] or [0])
    length = sum(net_weight(weights, net) * (hi - lo) for net, (lo, hi) in spans.items())
    # Count each pair of an NMOS contact over an island contact, as the solver does: a shared contact counts twice
    for a in problem.band("s"):
        for side_a, upper in enumerate(side_nets(a, flips[a.name])):
            for b in problem.band("i"):
                for side_b, lower in enumerate(side_nets(b, flips[b.name])):
                    if columns[a.name] + side_a == columns[b.name] + side_b and trapped(lower, upper):
                        length += 2 * net_weight(weights, lower)
    figures = {"sites": 2 * used + 2, "columns": used, "wirelength": length, "breaks": breaks, "tracks": tracks}
    island = [columns[f.name] for f in problem.band("i")]
    if island:
        figures["island"] = [min(island), max(island)]
    return figures


def net_weight(weights: dict | None, net: str) -> int:
    """A net's weight in the wire length, at least 1; every net weighs 1 in a cell with no weights.

    A net that adds under 1 ps a fF, such as an input pin that the bench drives from a source, still
    counts its wiring at 1.
    """
    if weights is None:
        return 1
    if net not in weights:
        raise OrderError(f"the net weights lack {net}")
    return max(weights[net], 1)


def trapped(island_net: str, upper_net: str) -> bool:
    """True when an island contact's signal must run along the track under the NMOS over it."""
    return island_net != RAILS["i"] and upper_net not in RAILS.values() and upper_net != island_net


def stack_fault(island_net: str, upper_net: str) -> bool:
    """True when an NMOS contact over an island contact leaves one of them no way out on Metal1.

    A rail contact over the island reaches its rail only down the gate column beside it, across the one
    Metal1 track between the island's pads and the NMOS pads; a signal contact of the island needs that
    track or that gate column too, so a rail may stand only over a VINT contact, which lands on the VINT
    strap. A signal over a signal leaves the upper one its way up and the lower one the track.
    """
    return island_net != RAILS["i"] and upper_net in RAILS.values()


def legal(problem: Problem, columns: dict[str, int], flips: dict[str, int], spacing=None) -> str | None:
    """Why a placement is illegal, or None."""
    for band in BANDS:
        taken = {}
        for f in problem.band(band):
            c = columns[f.name]
            if c in taken:
                return f"{f.name} and {taken[c]} share column {c}"
            taken[c] = f.name
    for a, b in combinations(problem.fingers, 2):
        if a.band != b.band and columns[a.name] == columns[b.name] and not may_share(a, b):
            return f"{a.name} and {b.name} share column {columns[a.name]} with gates {a.gate} and {b.gate}"
    for band in BANDS:
        for a in problem.band(band):
            for b in problem.band(band):
                if columns[b.name] == columns[a.name] + 1 and not facing(a, flips[a.name], b, flips[b.name]):
                    return f"{a.name} and {b.name} touch with different nets"
    for a in problem.band("n"):
        for b in problem.band("s"):
            if abs(columns[a.name] - columns[b.name]) == 1:
                return f"{a.name} in the NMOS band beside {b.name} over the island"
    island = [columns[f.name] for f in problem.band("i")]
    if not island and problem.band("s"):
        return "NMOS over an island that the cell lacks"
    if island:
        if max(island) - min(island) != len(island) - 1:
            return f"the island's fingers leave a gap between columns {min(island)} and {max(island)}"
        if spacing is None:
            return "an island with no spacing to hold it to"
        tie = vdd_tie_column(min(island), len(island))
        for f in problem.band("p"):
            if columns[f.name] in (tie - 1, tie):
                return f"{f.name} in column {columns[f.name]}, beside the VDD well's tie"
        zone = (min(island) - spacing.left_gap + 1, max(island) + spacing.right_gap - 1)
        for f in problem.band("s"):
            if not zone[0] <= columns[f.name] <= zone[1]:
                return f"{f.name} over column {columns[f.name]}, outside the island's columns {zone[0]} to {zone[1]}"
        below = {}
        for f in problem.band("i"):
            for side, net in enumerate(side_nets(f, flips[f.name])):
                below[columns[f.name] + side] = net
        for f in problem.band("s"):
            for side, net in enumerate(side_nets(f, flips[f.name])):
                under = below.get(columns[f.name] + side)
                if under is not None and stack_fault(under, net):
                    return f"{f.name} puts {net} over the island's {under} contact"
        return spacing.holds(min(island), max(island), max(columns.values()) + 1,
                             [columns[f.name] for f in problem.band("n")])
    return None


def may_share(a, b) -> bool:
    """True when fingers of two bands may share a column: one poly line, never two NMOS or an NMOS under the island."""
    return {a.band, b.band} not in ({"n", "i"}, {"n", "s"}) and a.gate == b.gate


def net_spans(model, problem: Problem, column: dict, flip: dict, present: dict, limit: int, bounds: dict) -> dict:
    """Variables (lo, hi) of each signal net's outermost slots over the placed fingers.

    bounds gives a least span for some nets, known before any solve.
    """
    spans = {}
    for net in problem.signals:
        lows, highs = [], []
        for f in problem.fingers:
            left, right = 2 * column[f.name], 2 * column[f.name] + 2
            ends = []
            if f.gate == net:
                ends.append(2 * column[f.name] + 1)
            if f.source == net:
                ends.append(left + 2 * flip[f.name])
            if f.drain == net:
                ends.append(right - 2 * flip[f.name])
            for k, end in enumerate(ends):
                if f.name not in present:
                    lows.append(end)
                    highs.append(end)
                    continue
                # Let an unplaced candidate reach past every slot, so it sets neither end
                low = model.NewIntVar(0, 2 * limit, f"low_{net}_{f.name}_{k}")
                high = model.NewIntVar(0, 2 * limit, f"high_{net}_{f.name}_{k}")
                model.Add(low == end).OnlyEnforceIf(present[f.name])
                model.Add(low == 2 * limit).OnlyEnforceIf(present[f.name].Not())
                model.Add(high == end).OnlyEnforceIf(present[f.name])
                model.Add(high == 0).OnlyEnforceIf(present[f.name].Not())
                lows.append(low)
                highs.append(high)
        lo = model.NewIntVar(0, 2 * limit, f"lo_{net}")
        hi = model.NewIntVar(0, 2 * limit, f"hi_{net}")
        model.AddMinEquality(lo, lows)
        model.AddMaxEquality(hi, highs)
        model.Add(hi - lo >= bounds.get(net, 0))
        spans[net] = (lo, hi)
    return spans


def track_count(model, problem: Problem, spans: dict, limit: int):
    """A variable equal to the most signal nets crossing any slot boundary."""
    tracks = model.NewIntVar(0, len(problem.signals), "tracks")
    crossings = {}
    for net, (lo, hi) in spans.items():
        net_cross = []
        for i in range(2 * limit):
            starts = model.NewBoolVar(f"starts_{net}_{i}")
            model.Add(lo <= i).OnlyEnforceIf(starts)
            model.Add(lo > i).OnlyEnforceIf(starts.Not())
            goes_on = model.NewBoolVar(f"goes_on_{net}_{i}")
            model.Add(hi >= i + 1).OnlyEnforceIf(goes_on)
            model.Add(hi < i + 1).OnlyEnforceIf(goes_on.Not())
            cross = model.NewBoolVar(f"cross_{net}_{i}")
            model.AddBoolOr([starts.Not(), goes_on.Not(), cross])
            model.AddImplication(cross, starts)
            model.AddImplication(cross, goes_on)
            net_cross.append(cross)
        crossings[net] = net_cross
    for i in range(2 * limit):
        model.Add(tracks >= sum(crossing[i] for crossing in crossings.values()))
    return tracks


def island_bounds(problem: Problem) -> dict[str, int]:
    """Least spans in slots that the island's run of fingers gives its nets."""
    island = problem.band("i")
    bounds = {}
    if len(island) < 2:
        return bounds
    for net in problem.signals:
        # Span a gate of every island finger over all their gates, a terminal of every one over all but two slots
        if all(f.gate == net for f in island):
            bounds[net] = 2 * (len(island) - 1)
        elif all(net in (f.source, f.drain) for f in island):
            bounds[net] = 2 * (len(island) - 2)
    return bounds


def group_of(finger) -> str:
    """The band group whose fingers take a column each: both NMOS bands form one."""
    return "n" if finger.band in ("n", "s") else finger.band


def solve(problem: Problem, settings: Settings = Settings(), max_columns: int | None = None, spacing=None,
          weights: dict | None = None) -> dict:
    """Columns, flips and bands of the placed fingers, with each stage's value, its bound and the solver's status.

    spacing (grid.IslandSpacing) holds the VINT island's fingers, which need it, and the NMOS round them.
    weights gives each signal net's weight in the wire length; without it every net weighs 1.
    """
    fingers = problem.fingers
    if not fingers:
        raise OrderError(f"{problem.cell}: no devices to order")
    for net in problem.signals:
        if not any(net in (f.gate, f.source, f.drain) for f in fingers):
            raise OrderError(f"{problem.cell}: the port {net} meets no device")
    if weights is not None:
        for net in problem.signals:
            net_weight(weights, net)
    island = problem.band("i")
    if any(f.upper for f in fingers) and not island:
        raise OrderError(f"{problem.cell}: NMOS offered the band over an island that the cell lacks")
    model = cp_model.CpModel()
    candidates = [f for f in fingers if f.optional]
    groups = {key: [f for f in fingers if group_of(f) == key] for key in ("n", "p", "i")}

    # Bound the columns by the fingers each group places at most, each alone between breaks, and by the widest cell
    most = 0
    for f in fingers:
        if not f.optional:
            most += 1
    for device in {f.device for f in candidates}:
        most += max(sum(1 for f in candidates if f.device == device and f.variant == v)
                    for v in {f.variant for f in candidates if f.device == device})
    limit = 2 * most
    if max_columns is not None:
        limit = min(limit, max_columns)

    # Give each finger a column and a flip; park a candidate left out in a column of its own past the cell
    park = {f.name: limit + 1 + 2 * k for k, f in enumerate(candidates)}
    column = {f.name: model.NewIntVar(0, park.get(f.name, limit - 1), f"col_{f.name}") for f in fingers}
    flip = {f.name: model.NewBoolVar(f"flip_{f.name}") for f in fingers}
    present = {f.name: model.NewBoolVar(f"placed_{f.name}") for f in candidates}
    for f in candidates:
        model.Add(column[f.name] == park[f.name]).OnlyEnforceIf(present[f.name].Not())
        model.Add(column[f.name] <= limit - 1).OnlyEnforceIf(present[f.name])
        model.Add(flip[f.name] == 0).OnlyEnforceIf(present[f.name].Not())

    def placed_literal(f):
        return present[f.name] if f.optional else model.NewConstant(1)

    # Put each NMOS finger in one band: over the island if it may and the solver picks it
    inside = {}
    for f in groups["n"]:
        if f.upper:
            inside[f.name] = model.NewBoolVar(f"over_island_{f.name}")
            if f.optional:
                model.AddImplication(inside[f.name], present[f.name])
    in_band = {}
    for f in fingers:
        if f.name in inside:
            lower = model.NewBoolVar(f"lower_{f.name}")
            model.Add(lower + inside[f.name] == placed_literal(f))
            in_band[f.name] = {"n": lower, "s": inside[f.name]}
        else:
            in_band[f.name] = {f.band: placed_literal(f)}

    # Place one finger count of each device, its fingers in order of column
    for device in sorted({f.device for f in candidates}):
        own = [f for f in candidates if f.device == device]
        chosen = {v: model.NewBoolVar(f"count_{device}_{v}") for v in sorted({f.variant for f in own})}
        model.AddExactlyOne(chosen.values())
        for v, literal_v in chosen.items():
            ways = sorted((f for f in own if f.variant == v), key=lambda f: f.index)
            for f in ways:
                model.Add(present[f.name] == literal_v)
            for a, b in zip(ways, ways[1:]):
                model.Add(column[a.name] < column[b.name]).OnlyEnforceIf(literal_v)

    # Order the fingers of one device, which are alike
    for a, b in zip(fingers, fingers[1:]):
        if a.device == b.device and not a.optional and not b.optional:
            model.Add(column[a.name] < column[b.name])

    # Keep one finger a column in each group: no two NMOS share a column, in either band
    for members in groups.values():
        if len(members) > 1:
            model.AddAllDifferent([column[f.name] for f in members])

    # Share a column only between fingers of one gate net: one poly line
    for a, b in combinations(fingers, 2):
        if group_of(a) != group_of(b) and a.gate != b.gate:
            model.Add(column[a.name] != column[b.name])

    # Let neighbours in a group touch only in one band where facing terminals match: shared diffusion
    shared, shared_in = [], {key: [] for key in groups}
    for key, members in groups.items():
        for a in members:
            for b in members:
                if a is b:
                    continue
                next_to = model.NewBoolVar(f"adj_{a.name}_{b.name}")
                model.Add(column[b.name] == column[a.name] + 1).OnlyEnforceIf(next_to)
                model.Add(column[b.name] != column[a.name] + 1).OnlyEnforceIf(next_to.Not())
                for fa in (0, 1):
                    for fb in (0, 1):
                        if not facing(a, fa, b, fb):
                            model.AddBoolOr([next_to.Not(),
                                             flip[a.name].Not() if fa else flip[a.name],
                                             flip[b.name].Not() if fb else flip[b.name]])
                # Keep an NMOS over the island out of the columns beside the NMOS band: their Activ would meet
                if a.name in inside or b.name in inside:
                    for band in ("n", "s"):
                        if band in in_band[a.name]:
                            if band in in_band[b.name]:
                                model.AddImplication(next_to, in_band[b.name][band]).OnlyEnforceIf(in_band[a.name][band])
                            else:
                                model.AddBoolOr([next_to.Not(), in_band[a.name][band].Not()])
                shared.append(next_to)
                shared_in[key].append(next_to)

    # Count the fingers each band places, and its breaks
    counts = {band: [] for band in BANDS}
    for f in fingers:
        for band, lit in in_band[f.name].items():
            counts[band].append(lit)
    breaks = -sum(shared)
    for band, lits in counts.items():
        if not lits:
            continue
        used = model.NewBoolVar(f"used_{band}")
        model.AddMaxEquality(used, lits)
        breaks += sum(lits) - used

    # Count columns from the first finger, over the placed fingers only
    last = model.NewIntVar(0, limit - 1, "last")
    reach = []
    for f in fingers:
        if f.optional:
            end = model.NewIntVar(0, limit - 1, f"end_{f.name}")
            model.Add(end == column[f.name]).OnlyEnforceIf(present[f.name])
            model.Add(end == 0).OnlyEnforceIf(present[f.name].Not())
            reach.append(end)
        else:
            reach.append(column[f.name])
    model.AddMaxEquality(last, reach)

    # Give each group a column for every finger and an empty one for every break
    # Redundant, but without it CP-SAT cannot prove a netlist too wide for the widest cell
    for key, members in groups.items():
        if members:
            model.Add(last >= 2 * sum(placed_literal(f) for f in members) - 2 - sum(shared_in[key]))

    # Keep the island's fingers in one run of columns, its tie and the NMOS clear of it
    track_runs = []        # (net, literal) of each island contact whose signal runs along the track
    if island:
        if spacing is None:
            raise OrderError(f"{problem.cell}: island devices need the island's spacing")
        island_first = model.NewIntVar(0, limit - 1, "island_first")
        island_last = model.NewIntVar(0, limit - 1, "island_last")
        model.AddMinEquality(island_first, [column[f.name] for f in island])
        model.AddMaxEquality(island_last, [column[f.name] for f in island])
        model.Add(island_last - island_first == len(island) - 1)
        model.Add(island_first >= spacing.first)
        model.Add(last - island_last >= spacing.end_gap)
        for f in groups["n"]:
            lower = in_band[f.name]["n"]
            left = model.NewBoolVar(f"left_of_island_{f.name}")
            model.Add(column[f.name] <= island_first - spacing.left_gap).OnlyEnforceIf([left, lower])
            model.Add(column[f.name] >= island_last + spacing.right_gap).OnlyEnforceIf([left.Not(), lower])
            # Keep an NMOS over the island within the columns the NMOS band leaves to it
            if f.name in inside:
                model.Add(column[f.name] >= island_first - spacing.left_gap + 1).OnlyEnforceIf(inside[f.name])
                model.Add(column[f.name] <= island_last + spacing.right_gap - 1).OnlyEnforceIf(inside[f.name])

        # Keep PMOS off both columns beside the VDD well's tie
        tie = vdd_tie_column(0, len(island))
        for f in problem.band("p"):
            for shift in (tie - 1, tie):
                model.Add(column[f.name] != island_first + shift)

        # Keep out of the island's columns an NMOS that would fault over them in every flip
        barred = [a for a in groups["n"] if a.name in inside and all(
            any(stack_fault(side_nets(b, fb)[side], side_nets(a, fa)[side]) for side in (0, 1))
            for b in island for fa in (0, 1) for fb in (0, 1))]
        for a in barred:
            for b in island:
                model.Add(column[a.name] != column[b.name])
        # Redundant: the gap columns beside the island hold every other NMOS over it
        if barred:
            model.Add(sum(inside[a.name] for a in barred) <= spacing.left_gap + spacing.right_gap - 2)

        # Give every island contact that a signal takes no rail above it, and count those under another signal
        for a in groups["n"]:
            if a.name not in inside:
                continue
            for b in island:
                for side_a in (0, 1):
                    for side_b in (0, 1):
                        pairs = [(fa, fb, side_nets(b, fb)[side_b], side_nets(a, fa)[side_a]) for fa in (0, 1) for fb in (0, 1)]
                        faults = [(fa, fb) for fa, fb, low, high in pairs if stack_fault(low, high)]
                        runs = [(fa, fb, low) for fa, fb, low, high in pairs if trapped(low, high)]
                        if not faults and not runs:
                            continue
                        over = model.NewBoolVar(f"over_{a.name}_{side_a}_{b.name}_{side_b}")
                        model.Add(column[a.name] + side_a == column[b.name] + side_b).OnlyEnforceIf(over)
                        model.Add(column[a.name] + side_a != column[b.name] + side_b).OnlyEnforceIf(over.Not())
                        for fa, fb in faults:
                            model.AddBoolOr([over.Not(), inside[a.name].Not(),
                                             flip[a.name].Not() if fa else flip[a.name],
                                             flip[b.name].Not() if fb else flip[b.name]])
                        for fa, fb, low in runs:
                            run = model.NewBoolVar(f"run_{a.name}_{side_a}_{b.name}_{side_b}_{fa}{fb}")
                            model.AddBoolAnd([over, inside[a.name], flip[a.name] if fa else flip[a.name].Not(),
                                              flip[b.name] if fb else flip[b.name].Not()]).OnlyEnforceIf(run)
                            model.AddBoolOr([over.Not(), inside[a.name].Not(),
                                             flip[a.name].Not() if fa else flip[a.name],
                                             flip[b.name].Not() if fb else flip[b.name], run])
                            track_runs.append((low, run))

        # Give the island, each NMOS outside it and each PMOS whose gate no other finger takes a column
        # Redundant: only NMOS on the island's gate net may share its columns
        alone = [f for f in problem.band("p") if not any(g.gate == f.gate for g in fingers if group_of(g) != "p")]
        on_island_gate = [inside[f.name] for f in groups["n"] if f.name in inside and f.gate in {b.gate for b in island}]
        model.Add(last + 1 >= len(island) + sum(placed_literal(f) for f in groups["n"]) - sum(on_island_gate) + len(alone))

        # Count the columns the NMOS band leaves to the island, its tie and its gaps
        # Redundant, but without it CP-SAT cannot prove the narrowest converter optimal
        zone_first = model.NewIntVar(0, limit - 1, "zone_first")
        zone_last = model.NewIntVar(-1, limit - 1, "zone_last")
        model.AddMaxEquality(zone_first, [island_first - spacing.left_gap + 1, 0])
        model.AddMinEquality(zone_last, [island_last + spacing.right_gap - 1, last])
        model.Add(last + 1 - (zone_last - zone_first + 1) >= sum(counts["n"]))

    # Start the cell in column 0, or with the island in its first column, which its spacing may leave empty
    first = model.NewIntVar(0, max(park.values(), default=limit - 1), "first")
    model.AddMinEquality(first, list(column.values()))
    if island:
        flush = model.NewBoolVar("first_column_taken")
        model.Add(first == 0).OnlyEnforceIf(flush)
        model.Add(island_first == spacing.first).OnlyEnforceIf(flush.Not())
    else:
        model.Add(first == 0)

    # Minimise width, then weighted wire length, then breaks, then tracks, one stage at a time
    stages = ["columns", "wirelength", "breaks", "tracks"]
    solver = cp_model.CpSolver()
    settings.apply(solver)
    result = {"status": "OPTIMAL", "conflicts": 0, "branches": 0, "deterministic_time": 0.0, "stages": {}}
    result["settings"] = {"seed": settings.seed, "max_conflicts": settings.max_conflicts,
                          "max_deterministic_time": settings.max_deterministic_time}
    result["weights"] = {net: net_weight(weights, net) for net in problem.signals}
    values, bounds = {}, {}
    spans = None
    for name in stages:
        # Build the span variables once the width is held, which keeps the first stage small
        if name == "columns":
            expression = last + 1
        elif name == "breaks":
            expression = breaks
        else:
            if spans is None:
                spans = net_spans(model, problem, column, flip, present, limit, island_bounds(problem))
            if name == "wirelength":
                # Count a run along the track under the NMOS as two slots of its net, to the gate column beside it
                expression = sum(net_weight(weights, net) * (hi - lo) for net, (lo, hi) in spans.items())
                expression += sum(2 * net_weight(weights, net) * run for net, run in track_runs)
            else:
                expression = track_count(model, problem, spans, limit)
        model.Minimize(expression)
        status = solver.Solve(model)
        stage = statistics(solver, status)
        for key in ("conflicts", "branches"):
            result[key] += stage[key]
        result["deterministic_time"] = round(result["deterministic_time"] + stage["deterministic_time"], 6)
        if stage["status"] not in DRAWN:
            result["status"] = stage["status"]
            result["stages"][name] = stage
            return result
        if stage["status"] == "FEASIBLE":
            result["status"] = "FEASIBLE"
        # Hold the placement's own value, which a stage cut short may leave above its objective; no bound below 0
        values[name], bounds[name] = solver.Value(expression), max(round(solver.BestObjectiveBound()), 0)
        result["stages"][name] = {**stage, "value": values[name], "bound": bounds[name]}

        # Hold this stage's value and start the next from this placement
        model.Add(expression == values[name])
        model.ClearHints()
        hinted = list(column.values()) + list(flip.values()) + list(present.values()) + list(inside.values())
        for var in hinted:
            model.AddHint(var, solver.Value(var))

    # Read the placement back and count its figures directly
    items = [{"name": f.name, "device": f.device, "band": "s" if f.name in inside and solver.Value(inside[f.name]) else f.band,
              "width": f.width, "column": solver.Value(column[f.name]), "flip": solver.Value(flip[f.name])}
             for f in fingers if not f.optional or solver.Value(present[f.name])]
    chosen = placed(problem, {"fingers": items})
    columns = {item["name"]: item["column"] for item in items}
    flips = {item["name"]: item["flip"] for item in items}
    problem_score = score(chosen, columns, flips, weights)
    figures = {name: problem_score[name] for name in stages}
    if figures != values or legal(chosen, columns, flips, spacing):
        raise OrderError(f"{problem.cell}: the solver's placement does not count as its stages "
                         f"({figures} against {values}; {legal(chosen, columns, flips, spacing)})")
    result.update({"objective": values, "bound": bounds, "figures": problem_score, "fingers": items})
    return result
