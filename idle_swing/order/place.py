"""Transistor order solver."""
from __future__ import annotations

from dataclasses import dataclass
from itertools import combinations

from ortools.sat.python import cp_model

from idle_swing.order.grid import vdd_tie_column
from idle_swing.order.problem import BANDS, OrderError, Problem

STATUS = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE", cp_model.INFEASIBLE: "INFEASIBLE",
          cp_model.UNKNOWN: "UNKNOWN", cp_model.MODEL_INVALID: "MODEL_INVALID"}
DRAWN = ("OPTIMAL", "FEASIBLE")


@dataclass(frozen=True)
class Settings:
    """CP-SAT settings; limits count conflicts and deterministic time, never wall seconds."""
    seed: int = 1
    max_conflicts: int = 200_000
    max_deterministic_time: float = 60.0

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
    left, right = (finger.source, finger.drain) if not flip else (finger.drain, finger.source)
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
    right_net = left_finger.drain if not left_flip else left_finger.source
    left_net = right_finger.source if not right_flip else right_finger.drain
    return right_net == left_net


def score(problem: Problem, columns: dict[str, int], flips: dict[str, int]) -> dict:
    """Sites, diffusion breaks and horizontal tracks of one placement, counted directly."""
    used = max(columns.values()) + 1
    breaks = 0
    for band in BANDS:
        fingers = sorted(problem.band(band), key=lambda f: columns[f.name])
        for a, b in zip(fingers, fingers[1:]):
            joined = columns[b.name] == columns[a.name] + 1 and facing(a, flips[a.name], b, flips[b.name])
            breaks += 0 if joined else 1
    spans = []
    for net in problem.signals:
        slots = [s for f in problem.fingers for s in slot_of(f, net, columns[f.name], flips[f.name])]
        if slots:
            spans.append((min(slots), max(slots)))
    tracks = max([sum(1 for lo, hi in spans if lo <= i < hi) for i in range(2 * used + 1)] or [0])
    figures = {"sites": 2 * used + 2, "columns": used, "breaks": breaks, "tracks": tracks}
    island = [columns[f.name] for f in problem.band("i")]
    if island:
        figures["island"] = [min(island), max(island)]
    return figures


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
    island = [columns[f.name] for f in problem.band("i")]
    if island:
        if max(island) - min(island) != len(island) - 1:
            return f"the island's fingers leave a gap between columns {min(island)} and {max(island)}"
        if spacing is None:
            return "an island with no spacing to hold it to"
        tie = vdd_tie_column(min(island), len(island))
        for f in problem.band("p"):
            if columns[f.name] in (tie - 1, tie):
                return f"{f.name} in column {columns[f.name]}, beside the VDD well's tie"
        return spacing.holds(min(island), max(island), max(columns.values()) + 1,
                             [columns[f.name] for f in problem.band("n")])
    return None


def may_share(a, b) -> bool:
    """True when fingers of two bands may share a column: one poly line, never an NMOS over the island."""
    return {a.band, b.band} != {"n", "i"} and a.gate == b.gate


def track_count(model, problem: Problem, column: dict, flip: dict, limit: int):
    """A variable equal to the most signal nets crossing any slot boundary."""
    tracks = model.NewIntVar(0, len(problem.signals), "tracks")
    crossings = {}
    for net in problem.signals:
        ends = []
        for f in problem.fingers:
            left, right = 2 * column[f.name], 2 * column[f.name] + 2
            if f.gate == net:
                ends.append(2 * column[f.name] + 1)
            if f.source == net:
                ends.append(left + 2 * flip[f.name])
            if f.drain == net:
                ends.append(right - 2 * flip[f.name])
        lo = model.NewIntVar(0, 2 * limit, f"lo_{net}")
        hi = model.NewIntVar(0, 2 * limit, f"hi_{net}")
        model.AddMinEquality(lo, ends)
        model.AddMaxEquality(hi, ends)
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


def solve(problem: Problem, settings: Settings = Settings(), max_columns: int | None = None, spacing=None) -> dict:
    """Columns and flips of every finger, with the objective, its bound and the solver's status.

    spacing (grid.IslandSpacing) holds the VINT island's fingers, which need it, and the NMOS round them.
    """
    fingers = problem.fingers
    if not fingers:
        raise OrderError(f"{problem.cell}: no devices to order")
    model = cp_model.CpModel()
    counts = {band: len(problem.band(band)) for band in BANDS}
    # Bound the columns by the fingers of both bands, each alone between breaks, and by the widest cell
    limit = sum(2 * n for n in counts.values())
    if max_columns is not None:
        limit = min(limit, max_columns)

    # Give each finger a column and a flip
    column = {f.name: model.NewIntVar(0, limit - 1, f"col_{f.name}") for f in fingers}
    flip = {f.name: model.NewBoolVar(f"flip_{f.name}") for f in fingers}

    # Order the fingers of one device, which are alike
    for a, b in zip(fingers, fingers[1:]):
        if a.device == b.device:
            model.Add(column[a.name] < column[b.name])

    # Keep one finger a band in a column
    for band in BANDS:
        names = [f.name for f in problem.band(band)]
        if len(names) > 1:
            model.AddAllDifferent([column[n] for n in names])

    # Share a column only between fingers of one gate net: one poly line
    for a, b in combinations(fingers, 2):
        if a.band != b.band and not may_share(a, b):
            model.Add(column[a.name] != column[b.name])

    # Let neighbours in a band touch only where facing terminals match: shared diffusion
    shared = {band: [] for band in BANDS}
    for band in BANDS:
        for a in problem.band(band):
            for b in problem.band(band):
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
                shared[band].append(next_to)
    breaks = sum(max(counts[band] - 1, 0) for band in BANDS) - sum(sum(v) for v in shared.values())

    # Count columns from the first finger
    last = model.NewIntVar(0, limit - 1, "last")
    model.AddMaxEquality(last, list(column.values()))

    # Give each band a column for every finger and an empty one for every break
    # Redundant, but without it CP-SAT cannot prove a netlist too wide for the widest cell
    for band in BANDS:
        if counts[band]:
            model.Add(last >= counts[band] - 1 + (counts[band] - 1 - sum(shared[band])))
    # Keep the island's fingers in one run of columns, its tie and the NMOS clear of it
    island = problem.band("i")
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
        for f in problem.band("n"):
            left = model.NewBoolVar(f"left_of_island_{f.name}")
            model.Add(column[f.name] <= island_first - spacing.left_gap).OnlyEnforceIf(left)
            model.Add(column[f.name] >= island_last + spacing.right_gap).OnlyEnforceIf(left.Not())
        # Keep PMOS off both columns beside the VDD well's tie
        tie = vdd_tie_column(0, len(island))
        for f in problem.band("p"):
            for shift in (tie - 1, tie):
                model.Add(column[f.name] != island_first + shift)

        # Count the columns the NMOS leave to the island, its tie and its gaps
        # Redundant, but without it CP-SAT cannot prove the narrowest converter optimal
        zone_first = model.NewIntVar(0, limit - 1, "zone_first")
        zone_last = model.NewIntVar(-1, limit - 1, "zone_last")
        model.AddMaxEquality(zone_first, [island_first - spacing.left_gap + 1, 0])
        model.AddMinEquality(zone_last, [island_last + spacing.right_gap - 1, last])
        model.Add(last + 1 - (zone_last - zone_first + 1) >= counts["n"])

    # Refuse a signal that no finger meets
    for net in problem.signals:
        if not any(net in (f.gate, f.source, f.drain) for f in fingers):
            raise OrderError(f"{problem.cell}: the port {net} meets no device")

    first = model.NewIntVar(0, limit - 1, "first")
    model.AddMinEquality(first, list(column.values()))
    model.Add(first == 0)

    # Minimise width, then breaks, then tracks, one stage at a time, each stage's best value kept
    stages = [("columns", last + 1), ("breaks", breaks), ("tracks", None)]
    solver = cp_model.CpSolver()
    settings.apply(solver)
    result = {"status": "OPTIMAL", "conflicts": 0, "branches": 0, "deterministic_time": 0.0, "stages": {}}
    result["settings"] = {"seed": settings.seed, "max_conflicts": settings.max_conflicts,
                          "max_deterministic_time": settings.max_deterministic_time}
    values, bounds = {}, {}
    for name, expression in stages:
        if name == "tracks":
            expression = track_count(model, problem, column, flip, limit)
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
        # Take no bound below 0, which every count holds anyway
        values[name], bounds[name] = round(solver.ObjectiveValue()), max(round(solver.BestObjectiveBound()), 0)
        result["stages"][name] = {**stage, "value": values[name], "bound": bounds[name]}

        # Hold this stage's value and start the next from this placement
        model.Add(expression == values[name])
        model.ClearHints()
        for var in list(column.values()) + list(flip.values()):
            model.AddHint(var, solver.Value(var))

    # Weigh the stages so that one sum orders placements as the stages do
    track_weight = 1
    break_weight = (len(problem.signals) + 1) * track_weight
    width_weight = (len(fingers) + 1) * break_weight

    # Read the placement back and count its figures directly
    columns = {f.name: solver.Value(column[f.name]) for f in fingers}
    flips = {f.name: solver.Value(flip[f.name]) for f in fingers}
    problem_score = score(problem, columns, flips)
    weights = {"columns": width_weight, "breaks": break_weight, "tracks": track_weight}
    objective = sum(weights[k] * values[k] for k in weights)
    counted = sum(weights[k] * problem_score[k] for k in weights)
    if counted != objective or legal(problem, columns, flips, spacing):
        raise OrderError(f"{problem.cell}: the solver's placement does not count as its objective "
                         f"({counted} against {objective}; {legal(problem, columns, flips, spacing)})")
    result.update({"objective": objective, "bound": sum(weights[k] * bounds[k] for k in weights), "weights": weights,
                   "figures": problem_score,
                   "fingers": [{"name": f.name, "device": f.device, "band": f.band, "column": columns[f.name],
                                "flip": flips[f.name]} for f in fingers]})
    return result
