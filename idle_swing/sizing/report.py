"""K_r table and plot."""
from __future__ import annotations

from pathlib import Path

from idle_swing.sizing.kr import CONVERTERS, RIVALS, Fitted, Row, Study

GENERATOR = "`make kr` (`python -m idle_swing.cli kr`)"
STAGES = {
    "first": ("First stage", "M1 and M2 take A at V_int and run from V_int. The PMOS sits in the VINT island."),
    "second": ("Second stage", "M3 and M4 take the first stage's output, which swings to V_int, and run from "
                               "V_ext. The PMOS sits in the VDD well. Here M4 takes the same input as M3, as in "
                               "the paper's Figure 2; in the converters its gate is the cross-coupled node, which "
                               "makes the real fight harder than this table's."),
}


def _kind(fitted: Fitted) -> str:
    device = fitted.device
    if device.polarity == "n":
        return "NMOS"
    if device.name.startswith("island"):
        return "PMOS, VINT island"
    if device.vsb > 0:
        return "PMOS, VDD well, source at V_int"
    return "PMOS, VDD well"


def _v(value: float | None) -> str:
    return "refused" if value is None else f"{value:.3f}"


def parameters(study: Study) -> list[str]:
    """The fitted square law of every device bias."""
    lines = ["| corner | device | W (µm) | \\|V_DS\\| (V) | V_SB (V) | window of \\|V_GS\\| (V) | V_t (V) | "
             "K (µA/V²) | largest error in window (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, fitted in study.fitted.items():
        for item in fitted.values():
            device, law = item.device, item.law
            lines.append(f"| {corner} | {_kind(item)} | {device.width_um:.2f} | {device.vds:.2f} | "
                         f"{device.vsb:.2f} | {item.window[0]:.2f} to {item.window[1]:.2f} | "
                         f"{law.threshold:.3f} | {law.k * 1e6:.2f} | {law.worst_error * 100:.1f} |")
    return lines


def _names(names: list[str]) -> str:
    quoted = [f"`{name}`" for name in names]
    return quoted[0] if len(quoted) == 1 else ", ".join(quoted[:-1]) + " and " + quoted[-1]


def stage_table(rows: list[Row], circuit: bool = False) -> list[str]:
    """Prediction beside simulation for one stage, with a leading circuit column if asked."""
    lines = ["| corner | V_int (V) | V (V) | V_tn (V) | \\|V_tp\\| (V) | V_t used (V) | least K_r | "
             "W_n / W_p (µm) | K_r | V_IL eq. | V_IL sim. | V_IH eq. | V_IH sim. | V_OH eq. | V_OH sim. | "
             "V_OL eq. | V_OL sim. |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    if circuit:
        lines = ["| circuit " + lines[0], "|---" + lines[1]]
    refusals = []
    for row in rows:
        if row.as_built:
            least = "as built"
        elif row.least_ratio is None:
            least = "refused"
        else:
            least = "any" if row.least_ratio == 0 else f"{row.least_ratio:.2f}"
        predicted = row.predicted
        simulated = row.simulated
        cells = [row.corner, f"{row.vint:.2f}", f"{row.supply:.2f}", f"{row.nmos.law.threshold:.3f}",
                 f"{row.pmos.law.threshold:.3f}", f"{row.threshold:.3f}", least,
                 f"{row.wn_um:.2f} / {row.wp_um:.2f}", f"{row.ratio:.2f}"]
        for name in ("v_il", "v_ih", "v_oh", "v_ol"):
            cells += [_v(getattr(predicted, name) if predicted else None), _v(getattr(simulated, name))]
        if circuit:
            cells.insert(0, _names(row.as_built.cells))
        lines.append("| " + " | ".join(cells) + " |")
        if row.refusal:
            where = f"{_names(row.as_built.cells)}, " if circuit else ""
            refusals.append(f"- {where}{row.corner}, V_int {row.vint:.2f} V, V {row.supply:.2f} V: {row.refusal}.")
    if refusals:
        lines += ["", "The equations refused these rows, so the stage keeps its widths in use:", ""] + refusals
    return lines


def rivals(study: Study) -> list[str]:
    """The rivals' second stages as built, one row set for the cells that build it alike."""
    stages = [stage for stage in study.settings.built if stage.group == RIVALS]
    built = " ".join(f"{_names(stage.cells)} build{'s' if len(stage.cells) == 1 else ''} M3 and M4 at "
                     f"{stage.wn_um:g} and {stage.wp_um:g} µm." for stage in stages)
    lines = ["", "## Rivals' second stage as built", "",
             f"The rivals are the paper's ISIs. {built} The tool reads these widths from each cell's schematic. "
             "M3 takes n1, which swings from 0 V to V_int only, the case of equations (1) to (4). In the cells "
             "M4's gate is g, which M5 passes from n1 up to V_int less a threshold and M6 then lifts to V_ext. "
             "Here M4 takes the same input as M3, as in the converters' rows, and each device runs as one "
             "finger of its whole width. The circuit column names the cells of each row. The rows give the "
             "prediction at the ratio those widths give, beside the simulated curve, at the lowest V_int of "
             "the study. Their curves come from one more ngspice process at each corner. The comparison is no "
             "pass mark.", ""]
    return lines + stage_table([row for row in study.rows if row.as_built and row.as_built.group == RIVALS],
                               circuit=True)


def missed_bound(study: Study) -> list[str]:
    """Say how many sized rows miss, in simulation, the V_IH bound that sized them."""
    sized = [row for row in study.rows if row.least_ratio and not row.as_built]
    over = [row.simulated.v_ih - (row.vint - study.settings.margin) for row in sized]
    missed = [excess for excess in over if excess > 0]
    if not sized:
        return ["No row was sized by the equations."]
    if not missed:
        return [f"In all {len(sized)} sized rows the simulated V_IH meets the bound that sized them."]
    return [f"In {len(missed)} of the {len(sized)} sized rows the simulated V_IH lies above V_int less the "
            f"margin, the bound that sized them, by up to {max(missed) * 1000:.0f} mV. The converters' "
            "stages therefore take their widths from the simulated curves, with the equations as the "
            "starting point."]


def markdown(study: Study, plot_name: str) -> str:
    """The whole table document."""
    settings = study.settings
    low, high = settings.window
    lines = [
        f"Generated by {GENERATOR} from `idle_swing/sizing/kr.toml`. `make update-views` copies it here.",
        "",
        "# K_r sizing table",
        "",
        "This table sizes the converters' first two stages with equations (1) to (4) of the BiCMOS converter "
        "paper and sets each prediction beside an ngspice transfer curve of the sized stage. The comparison "
        "is no pass mark. It shows how far the paper's square law and its single threshold carry for "
        "`sg13_hv_nmos` and `sg13_hv_pmos` at L = 0.45 µm.",
        "",
        "## How the figures are made",
        "",
        f"Each device bias is one DC sweep of \\|V_GS\\| from 0 to {settings.sweep_top:g} V in steps of "
        f"{settings.device_step * 1000:g} mV, with the source at 0 V. The fit is a least-squares line through "
        f"sqrt(I_D) where \\|V_GS\\| lies {low:g} to {high:g} V above the constant-current threshold, the "
        f"\\|V_GS\\| at which \\|I_D\\| reaches {settings.threshold_current_ua:g} µA × W / L. The window thus "
        "follows the body bias. The last column gives the fit's largest relative error inside the window.",
        "",
        "The equations take one threshold, the mean of the fitted V_tn and \\|V_tp\\|, as the paper assumes "
        f"V_tn = \\|V_tp\\|. The least K_r keeps V_IH at least {settings.margin:g} V below V_int. The PMOS keeps "
        "its width in use and the NMOS width follows from the fitted K values, on a 10 nm grid. The K_r "
        "column is the ratio that those widths give, and the predictions use it.",
        "",
        f"Each sized stage is one DC sweep of its input in steps of {settings.curve_step * 1000:g} mV. V_IL and "
        "V_IH are the points where the slope is -1, and V_OH and V_OL are the output there, as the paper's "
        f"Figure 2 defines them. The runs are one ngspice process for the devices and one for the stages at "
        "each corner, with the kit's models.",
        "",
        "## Fitted square law",
        "",
    ]
    lines += parameters(study)
    for stage, (title, text) in STAGES.items():
        lines += ["", f"## {title}", "", text, ""]
        lines += stage_table([row for row in study.rows if row.stage == stage and not row.as_built])
    lines += ["", *missed_bound(study)]
    converters = next(stage for stage in settings.built if stage.group == CONVERTERS)
    lines += ["", "## Second stage as built", "",
              f"The converters build M3 and M4 at {converters.wn_um:g} and {converters.wp_um:g} µm. "
              "The rows give the prediction at the ratio those widths give, beside the simulated curve, at the "
              "lowest V_int of the study.", ""]
    lines += stage_table([row for row in study.rows if row.as_built and row.as_built.group == CONVERTERS])
    lines += rivals(study)
    lines += ["", "## Transfer curves", "",
              f"![Second stage transfer curves with the predicted points]({plot_name})", "",
              "The plot shows the simulated second-stage curves at both corners. The circles mark the "
              "predicted (V_IL, V_OH) and the squares the predicted (V_IH, V_OL).", ""]
    return "\n".join(lines)


def plot(study: Study, path: Path) -> None:
    """Second-stage curves with the predicted points, one panel a corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corners = list(study.fitted)
    figure, axes = pyplot.subplots(1, len(corners), figsize=(4.2 * len(corners), 3.4), sharey=True, dpi=90)
    for axis, corner in zip(list(getattr(axes, "flat", [axes])), corners):
        for row in (r for r in study.rows if r.corner == corner and r.stage == "second" and not r.as_built):
            vin, vout = study.curves[corner][row.name]
            keep = vin <= row.supply
            line, = axis.plot(vin[keep], vout[keep], linewidth=1,
                              label=f"V_int {row.vint:.2f}, V {row.supply:.1f}")
            if row.predicted:
                axis.plot(row.predicted.v_il, row.predicted.v_oh, "o", color=line.get_color(), markersize=4)
                axis.plot(row.predicted.v_ih, row.predicted.v_ol, "s", color=line.get_color(), markersize=4)
        axis.set_title(f"{corner}, make kr", fontsize=8)
        axis.set_xlabel("input (V)", fontsize=8)
        axis.set_xlim(0, 1.6)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes_list = list(getattr(axes, "flat", [axes]))
    axes_list[0].set_ylabel("output (V)", fontsize=8)
    axes_list[0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure)
