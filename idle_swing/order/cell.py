"""Order and wiring of one cell."""
from __future__ import annotations

from idle_swing.order import maze, place, wiring
from idle_swing.order.grid import Grid, island_spacing
from idle_swing.order.problem import OrderError, from_subckt, placed

# Bar a FEASIBLE result from nothing: it is drawn, and signoff/pending lists it
FAILED = ("INFEASIBLE", "UNKNOWN", "MODEL_INVALID")

# Wire wider cells net by net: the one-model wiring of ifsi_x1 (22 gate columns) ends UNKNOWN at the
# deterministic-time limit after some 400 s of CPU
JOINT_COLUMNS = 12


def max_columns(t) -> int:
    """Gate columns of the widest cell that fits between two taps at the tap pitch (LU.a, LU.b)."""
    tap_sites = 3
    return (t.tap_pitch_sites - tap_sites - 2) // 2


def solve(sub, t, rules, settings: place.Settings = place.Settings(), weights=None) -> dict:
    """Order, then wire: Metal1 and poly first, Metal2 jumpers only if those cannot connect every net.

    A cell wider than JOINT_COLUMNS gate columns is wired net by net, with jumpers from the start.
    weights (net_weights.NetWeights) prices each net's length in both; without it every net weighs 1.
    """
    candidates = from_subckt(sub, t)
    order = place.solve(candidates, settings, max_columns(t), island_spacing(t, rules),
                        weights.weights if weights else None)
    if order["status"] in FAILED:
        raise OrderError(f"{sub.name}: the order solver ended {order['status']} "
                         f"after {order['conflicts']} conflicts")
    problem = placed(candidates, order)
    grid = Grid(t, rules, order["figures"]["columns"])
    if grid.columns > JOINT_COLUMNS:
        wires = maze.route(problem, order, grid, weights)
        wires["tried"] = [{"jumpers": True, "status": wires["status"], "router": wires["router"]}]
        return {"cell": sub.name, "status": "FEASIBLE", "sites": grid.sites, "order": order, "wiring": wires}
    wires = wiring.solve(problem, order, grid, settings, jumpers=False)
    tried = [{"jumpers": False, "status": wires["status"]}]
    if wires["status"] == "INFEASIBLE":
        wires = wiring.solve(problem, order, grid, settings, jumpers=True)
        tried.append({"jumpers": True, "status": wires["status"]})
    if wires["status"] in FAILED:
        raise OrderError(f"{sub.name}: the wiring solver ended {wires['status']} "
                         f"({', '.join(('with' if x['jumpers'] else 'without') + ' Metal2 jumpers: ' + x['status'] for x in tried)})")
    wires["tried"] = tried
    status = "OPTIMAL" if order["status"] == wires["status"] == "OPTIMAL" else "FEASIBLE"
    return {"cell": sub.name, "status": status, "sites": grid.sites, "order": order, "wiring": wires}
