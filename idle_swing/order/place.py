"""Transistor order solver."""
from __future__ import annotations

from dataclasses import dataclass

from ortools.sat.python import cp_model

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
    return {"sites": 2 * used + 2, "columns": used, "breaks": breaks, "tracks": tracks}


def legal(problem: Problem, columns: dict[str, int], flips: dict[str, int]) -> str | None:
    """Why a placement is illegal, or None."""
    for band in BANDS:
        taken = {}
        for f in problem.band(band):
            c = columns[f.name]
            if c in taken:
                return f"{f.name} and {taken[c]} share column {c}"
            taken[c] = f.name
    for f in problem.band("n"):
        for p in problem.band("p"):
            if columns[f.name] == columns[p.name] and f.gate != p.gate:
                return f"{f.name} and {p.name} share column {columns[f.name]} with gates {f.gate} and {p.gate}"
    for band in BANDS:
        for a in problem.band(band):
            for b in problem.band(band):
                if columns[b.name] == columns[a.name] + 1 and not facing(a, flips[a.name], b, flips[b.name]):
                    return f"{a.name} and {b.name} touch with different nets"
    return None


def solve(problem: Problem, settings: Settings = Settings(), max_columns: int | None = None) -> dict:
    """Columns and flips of every finger, with the objective, its bound and the solver's status."""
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

    # Share a column only between N and P fingers of one gate net: one poly line
    for f in problem.band("n"):
        for p in problem.band("p"):
            if f.gate != p.gate:
                model.Add(column[f.name] != column[p.name])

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
    first = model.NewIntVar(0, limit - 1, "first")
    model.AddMinEquality(first, list(column.values()))
    model.Add(first == 0)

    # Count the nets crossing each slot boundary; the largest count is the number of tracks
    tracks = model.NewIntVar(0, len(problem.signals), "tracks")
    crossings = {}
    for net in problem.signals:
        ends = []
        for f in fingers:
            left, right = 2 * column[f.name], 2 * column[f.name] + 2
            if f.gate == net:
                ends.append(2 * column[f.name] + 1)
            if f.source == net:
                ends.append(left + 2 * flip[f.name])
            if f.drain == net:
                ends.append(right - 2 * flip[f.name])
        if not ends:
            raise OrderError(f"{problem.cell}: the port {net} meets no device")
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

    # Minimise width, then breaks, then tracks, as one weighted sum
    track_weight = 1
    break_weight = (len(problem.signals) + 1) * track_weight
    width_weight = (len(fingers) + 1) * break_weight
    model.Minimize(width_weight * (last + 1) + break_weight * breaks + track_weight * tracks)

    solver = cp_model.CpSolver()
    settings.apply(solver)
    status = solver.Solve(model)
    result = statistics(solver, status)
    result["settings"] = {"seed": settings.seed, "max_conflicts": settings.max_conflicts,
                          "max_deterministic_time": settings.max_deterministic_time}
    if result["status"] not in DRAWN:
        return result

    # Read the placement back and count its figures directly
    columns = {f.name: solver.Value(column[f.name]) for f in fingers}
    flips = {f.name: solver.Value(flip[f.name]) for f in fingers}
    problem_score = score(problem, columns, flips)
    weights = {"columns": width_weight, "breaks": break_weight, "tracks": track_weight}
    objective = round(solver.ObjectiveValue())
    counted = sum(weights[k] * problem_score[k] for k in weights)
    if counted != objective or legal(problem, columns, flips):
        raise OrderError(f"{problem.cell}: the solver's placement does not count as its objective "
                         f"({counted} against {objective}; {legal(problem, columns, flips)})")
    result.update({"objective": objective, "bound": round(solver.BestObjectiveBound()), "weights": weights,
                   "figures": problem_score,
                   "fingers": [{"name": f.name, "device": f.device, "band": f.band, "column": columns[f.name],
                                "flip": flips[f.name]} for f in fingers]})
    return result
