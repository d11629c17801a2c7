"""K_r study of the first two stages."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from idle_swing import ROOT, spice
from idle_swing.char import corners as corner_table
from idle_swing.char.corners import Corner
from idle_swing.sizing import curve, equations, fit, sweep

SETTINGS = Path(__file__).with_name("kr.toml")
CELLS = ROOT / "cells"
KEYS = {"window", "threshold_current_ua", "margin", "sweep_top", "device_step", "curve_step", "vint", "vext", "width",
        "built"}
WIDTHS = {"nmos", "pmos", "island"}
CONVERTERS, RIVALS = "converters", "rivals"
GRID_UM = 0.01


class SettingsError(ValueError):
    """A settings file that is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Built:
    """A second stage as built: its group, the cells that build it alike, and M3 and M4 widths, um."""
    group: str
    cells: tuple[str, ...]
    wn_um: float
    wp_um: float


@dataclass(frozen=True)
class Settings:
    window: tuple[float, float]
    threshold_current_ua: float
    margin: float
    sweep_top: float
    device_step: float
    curve_step: float
    vint: tuple[float, ...]
    vext: tuple[float, ...]
    width: dict[str, float]
    built: tuple[Built, ...]    # the converters first, then the rivals


def second_stage(path: Path, cell: str) -> tuple[float, float]:
    """Widths of M3 and M4 in a cell's schematic, all fingers together, um.

    A missing schematic or device, a device of the wrong polarity and a length other than the fitted
    one each fail.
    """
    try:
        sub = spice.read(path, cell)
        nmos, pmos = sub.device("XM3"), sub.device("XM4")
    except spice.SchematicError as error:
        raise SettingsError(str(error)) from None
    if nmos.kind != "n" or pmos.kind != "p":
        raise SettingsError(f"{path}: {cell} needs M3 an NMOS and M4 a PMOS, not {nmos.model} and {pmos.model}")
    for device in (nmos, pmos):
        if device.l != sweep.LENGTH_UM:
            raise SettingsError(f"{path}: {cell} {device.name} has L = {device.l:g} um; the fits hold at "
                                f"{sweep.LENGTH_UM:g} um only")
    return nmos.total_w, pmos.total_w


def built_stages(groups: dict, cells: Path, where: Path) -> tuple[Built, ...]:
    """Second stages as built, read from the schematics; cells of a group with equal widths share one.

    The converters must share one, as the table gives them as one.
    """
    if set(groups) != {CONVERTERS, RIVALS}:
        raise SettingsError(f"{where}: [built] needs exactly {CONVERTERS} and {RIVALS}")
    for group in (CONVERTERS, RIVALS):
        names = groups[group]
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise SettingsError(f"{where}: [built] {group} must list cell names")
    named = groups[CONVERTERS] + groups[RIVALS]
    if len(set(named)) != len(named):
        raise SettingsError(f"{where}: [built] names a cell twice")

    # Group each kind's cells by their widths, in the order listed
    out = []
    for group in (CONVERTERS, RIVALS):
        alike: dict[tuple[float, float], list[str]] = {}
        for name in groups[group]:
            alike.setdefault(second_stage(cells / f"{name}.spice", name), []).append(name)
        out += [Built(group, tuple(names), wn, wp) for (wn, wp), names in alike.items()]
    if sum(stage.group == CONVERTERS for stage in out) != 1:
        found = ", ".join(f"{' and '.join(stage.cells)} {stage.wn_um:g} / {stage.wp_um:g}"
                          for stage in out if stage.group == CONVERTERS)
        raise SettingsError(f"the converters' second stages differ ({found} um); the table gives them as one")
    return tuple(out)


def load_settings(path: Path = SETTINGS, cells: Path = CELLS) -> Settings:
    """Read the tool's settings and the widths as built from the schematics in `cells`.

    An unknown or missing key fails, and so does a schematic that cannot give M3 and M4.
    """
    if not path.is_file():
        raise SettingsError(f"{path}: no settings file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SettingsError(f"{path}: {error}") from None
    if set(data) != KEYS:
        raise SettingsError(f"{path}: keys {sorted(set(data) ^ KEYS)} missing or unknown")
    if set(data["width"]) != WIDTHS:
        raise SettingsError(f"{path}: [width] needs exactly {sorted(WIDTHS)}")
    low, high = data["window"]
    return Settings((float(low), float(high)), float(data["threshold_current_ua"]), float(data["margin"]),
                    float(data["sweep_top"]), float(data["device_step"]), float(data["curve_step"]),
                    tuple(map(float, data["vint"])), tuple(map(float, data["vext"])),
                    {key: float(value) for key, value in data["width"].items()},
                    built_stages(data["built"], cells, path))


def _mv(volts: float) -> str:
    return f"{round(volts * 100):03d}"


# Devices ------------------------------------------------------------------------------------------

def devices(settings: Settings) -> list[sweep.Device]:
    """Every device bias the study needs.

    NMOS at each supply as drain voltage; the VDD-well PMOS at each V_ext, and again with its source at
    each V_int under a body at V_ext; the island PMOS at each V_int, its body at its source.
    """
    width = settings.width
    out = [sweep.Device(f"nmos_{_mv(v)}", "n", width["nmos"], v, 0.0)
           for v in sorted(set(settings.vint + settings.vext))]
    out += [sweep.Device(f"pmos_{_mv(v)}", "p", width["pmos"], v, 0.0) for v in settings.vext]
    out += [sweep.Device(f"pmos_{_mv(vi)}_{_mv(ve)}", "p", width["pmos"], vi, round(ve - vi, 6))
            for ve in settings.vext for vi in settings.vint]
    out += [sweep.Device(f"island_{_mv(v)}", "p", width["island"], v, 0.0) for v in settings.vint]
    return out


@dataclass(frozen=True)
class Fitted:
    device: sweep.Device
    law: fit.SquareLaw
    window: tuple[float, float]

    @property
    def k_per_um(self) -> float:
        return self.law.k / self.device.width_um


def fit_devices(settings: Settings, swept: dict[str, tuple[np.ndarray, np.ndarray]],
                biased: list[sweep.Device]) -> dict[str, Fitted]:
    """Square-law fit of each device over its window above the constant-current threshold."""
    out = {}
    for device in biased:
        vgs, current = swept[device.name]
        level = settings.threshold_current_ua * 1e-6 * device.width_um / sweep.LENGTH_UM
        start = fit.constant_current_threshold(vgs, current, level)
        window = (start + settings.window[0], start + settings.window[1])
        out[device.name] = Fitted(device, fit.square_law(vgs, current, window), window)
    return out


# Stages -------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    """One stage at one corner and supply pair: prediction beside simulation."""
    corner: str
    stage: str
    vint: float
    supply: float
    nmos: Fitted
    pmos: Fitted
    least_ratio: float | None
    refusal: str
    wn_um: float
    wp_um: float
    ratio: float
    predicted: equations.Transition | None
    simulated: curve.UnityGain | None = None
    as_built: Built | None = None

    @property
    def threshold(self) -> float:
        return (self.nmos.law.threshold + self.pmos.law.threshold) / 2

    @property
    def name(self) -> str:
        suffix = "_built" if self.as_built else ""
        if self.as_built and self.as_built.group == RIVALS:
            suffix += "_" + "_".join(self.as_built.cells)
        return f"{self.stage}_{_mv(self.vint)}_{_mv(self.supply)}{suffix}"


def size(settings: Settings, corner: str, stage: str, vint: float, supply: float, nmos: Fitted,
         pmos: Fitted) -> Row:
    """Least K_r for V_IH <= V_int - margin, and the widths that give it.

    The PMOS keeps its width in use; the NMOS width goes to the 10 nm grid. Where every K_r meets the
    margin, or the equations refuse the stage, both widths in use stay and a refusal is given.
    """
    threshold = (nmos.law.threshold + pmos.law.threshold) / 2
    wp = pmos.device.width_um
    least, refusal = None, ""
    wn = nmos.device.width_um
    try:
        least = equations.least_ratio(supply, threshold, vint - settings.margin)
    except equations.RangeError as error:
        refusal = str(error)
    if least:
        wn = max(GRID_UM, round(least * pmos.k_per_um * wp / nmos.k_per_um / GRID_UM) * GRID_UM)
    ratio = nmos.k_per_um * wn / (pmos.k_per_um * wp)

    # Predict the four points at the ratio the rounded widths give
    predicted = None
    try:
        predicted = equations.transition(supply, threshold, ratio)
    except equations.RangeError as error:
        refusal = refusal or str(error)
    return Row(corner, stage, vint, supply, nmos, pmos, least, refusal, round(wn, 3), wp, ratio, predicted)


def built(row: Row, stage: Built) -> Row:
    """The same stage at its widths as built, predicted at the ratio those widths give."""
    wn, wp = stage.wn_um, stage.wp_um
    ratio = row.nmos.k_per_um * wn / (row.pmos.k_per_um * wp)
    predicted, refusal = None, ""
    try:
        predicted = equations.transition(row.supply, row.threshold, ratio)
    except equations.RangeError as error:
        refusal = str(error)
    return Row(row.corner, row.stage, row.vint, row.supply, row.nmos, row.pmos, None, refusal, wn, wp, ratio,
               predicted, as_built=stage)


def stage_rows(settings: Settings, corner: str, fitted: dict[str, Fitted]) -> list[Row]:
    """The first stage at V_int, and the second stage from V_int to V_ext, sized and as built.

    The stage as built does not depend on V_int, so it is given once, at the lowest V_int, for the
    converters and then for the rivals.
    """
    rows = [size(settings, corner, "first", vi, vi, fitted[f"nmos_{_mv(vi)}"], fitted[f"island_{_mv(vi)}"])
            for vi in settings.vint]
    second = [size(settings, corner, "second", vi, ve, fitted[f"nmos_{_mv(ve)}"], fitted[f"pmos_{_mv(ve)}"])
              for vi in settings.vint for ve in settings.vext]
    lowest = min(settings.vint)
    return rows + second + [built(row, stage) for stage in settings.built for row in second if row.vint == lowest]


# Study --------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Study:
    settings: Settings
    fitted: dict[str, dict[str, Fitted]]          # by corner, then device
    rows: list[Row]
    curves: dict[str, dict[str, tuple[np.ndarray, np.ndarray]]]   # by corner, then row


def _rival(row: Row) -> bool:
    return row.as_built is not None and row.as_built.group == RIVALS


def run(settings: Settings, folder: Path, corners: list[Corner] | None = None) -> Study:
    """Sweep, fit, size and simulate at each corner, three ngspice runs a corner."""
    corners = corners if corners is not None else list(corner_table.load().values())
    biased = devices(settings)
    fitted, rows, curves = {}, [], {}
    for corner in corners:
        print(f"kr: {corner.name}: sweeping {len(biased)} device biases", flush=True)
        swept = sweep.sweep_devices(corner, biased, settings.sweep_top, settings.device_step,
                                    folder / corner.name / "devices")
        fitted[corner.name] = fit_devices(settings, swept, biased)
        corner_rows = stage_rows(settings, corner.name, fitted[corner.name])

        # Simulate each stage's transfer curve
        # Run the rivals in a deck of their own; stages in one deck shift each other's curves by up to 0.2 mV
        traced = {}
        for run_name, group in (("stages", [row for row in corner_rows if not _rival(row)]),
                                ("rivals", [row for row in corner_rows if _rival(row)])):
            print(f"kr: {corner.name}: simulating {len(group)} stages ({run_name})", flush=True)
            stages = [sweep.Stage(row.name, row.supply, row.wn_um, row.wp_um) for row in group]
            traced.update(sweep.sweep_stages(corner, stages, settings.sweep_top, settings.curve_step,
                                             folder / corner.name / run_name))
        curves[corner.name] = traced
        for row in corner_rows:
            vin, vout = traced[row.name]
            keep = vin <= row.supply
            rows.append(replace(row, simulated=curve.unity_gain(vin[keep], vout[keep])))
    return Study(settings, fitted, rows, curves)
