"""Generates the read and write timing diagrams of col16"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vestile.cells import column  # noqa: E402
from vestile.measure import MeasureError  # noqa: E402
from vestile.measure.access import crossing, read_schedule, read_waves  # noqa: E402
from vestile.views.datasheet import DatasheetError, access_corner  # noqa: E402

SUPPLY = 1.2
NOMINAL_COLOUR = "tab:blue"
WEAK_COLOUR = "tab:red"
MARK_COLOUR = "0.4"


def aligned(waves, schedule, read):
    """Time in ns from RWL at half its level, and the waveforms of one read over its window."""
    time = waves["time"]
    start = crossing(time, waves["v(rwl15)"], read.level / 2, True, read.start, read.start + schedule.window)
    if start is None:
        raise MeasureError(f"RWL does not rise to half of {read.level:.4g} V after {read.start:.4g} s")
    begin, end = start - 0.5e-9, start + schedule.window
    points = [index for index, when in enumerate(time) if begin <= when <= end]
    traces = {name: [waves[name][index] for index in points] for name in waves if name != "time"}
    return [(time[index] - start) * 1e9 for index in points], traces


def read_diagram(run: Path, output: Path) -> None:
    corner = column.T_SAE_CORNER
    folder = run / "spec" / "access" / corner
    figures, failed = access_corner(run, corner)
    schedule = read_schedule(folder / "access_reads.txt")
    waves = read_waves(folder / "access_wave.txt")
    nominal = next((read for read in schedule.reads if read.kind == "nominal" and read.value == 0), None)
    weak = next((read for read in schedule.reads if read.kind == "weak"), None)
    if nominal is None or weak is None:
        raise MeasureError(f"{folder / 'access_reads.txt'} lacks the nominal or the weak read of 0")
    sense, supply = schedule.sense * 1e9, schedule.supply

    # pick the two reads of 0 and their access times on the odd column
    shown = []
    for read, name, colour, text in ((nominal, "nominal0_odd", NOMINAL_COLOUR, "nominal cell"),
                                     (weak, "weak0_odd", WEAK_COLOUR, f"weak cell, RWL at {weak.level:.3f} V")):
        access = figures[f"{name}_ns"]
        label = f"{text}, access {access:.2f} ns" + (" (failed)" if name in failed else "")
        print(f"{corner}: read of 0 at {read.start * 1e9:.2f} ns ({text}), odd column access {access:.3f} ns"
              + (", failed" if name in failed else ""))
        shown.append((*aligned(waves, schedule, read), colour, label, access))
    stop = max(access for *_, access in shown) + 1.0

    # one panel a signal, the two reads overlaid
    figure, panels = plt.subplots(4, 1, sharex=True, figsize=(7, 7.5), dpi=100,
                                  gridspec_kw={"height_ratios": [1, 1, 2, 1]})
    for time, traces, colour, label, access in shown:
        panels[0].plot(time, traces["v(rwl15)"], color=colour, label=label)
        panels[1].plot(time, traces["v(sae)"], color=colour)
        panels[2].plot(time, traces["v(xcol.rbl1)"], color=colour)
        panels[3].plot(time, traces["v(q1)"], color=colour)
        panels[3].axvline(access, color=colour, linestyle=":", linewidth=1)
    for (*_, colour, label, access), side in zip(shown, ("right", "left")):
        panels[3].annotate(f"{access:.2f} ns", (access, supply / 2), xytext=(-4 if side == "right" else 4, 0),
                           textcoords="offset points", ha=side, color=colour, fontsize=8)

    # references of the read of 0
    low, moved = nominal.vref, f"VREF - {column.OFFSET_LIMIT_V * 1000:g} mV"
    panels[2].axhline(low, color="black", linestyle="--", linewidth=1, label=f"{moved}, {low:.4f} V")
    panels[2].axhline(low - schedule.overdrive, color="black", linestyle=":", linewidth=1,
                      label=f"{moved} - V_od, {low - schedule.overdrive:.4f} V")

    # zoom on the references, so that V_od shows, and let the nominal read leave the panel
    panels[2].set_ylim(low - schedule.overdrive - 0.3, supply + 0.05)
    for panel in panels:
        panel.axvline(0, color=MARK_COLOUR, linewidth=0.8)
        panel.axvline(sense, color=MARK_COLOUR, linestyle="--", linewidth=1)
    panels[1].annotate(f"t_sae {sense:.2f} ns", (sense, supply / 2), xytext=(4, 0), textcoords="offset points",
                       fontsize=8)

    # label and save
    for panel, name in zip(panels, ["RWL15 (V)", "SAE (V)", "RBL1 (V)", "Q1 (V)"]):
        panel.set_ylabel(name)
        panel.grid(True, alpha=0.3)
    panels[0].legend(fontsize=8, loc="lower right")
    panels[2].legend(fontsize=8, loc="lower left")
    panels[-1].set_xlim(-0.5, stop)
    panels[-1].set_xlabel("time from RWL at half its level (ns)")
    panels[0].set_title(f"col16 read of 0 on the odd column at {corner}, extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def write_diagram(output: Path) -> None:
    setup, pulse = column.WRITE_SETUP_S * 1e9, column.WRITE_PULSE_S * 1e9
    hold, recovery = column.WRITE_HOLD_S * 1e9, column.WRITE_RECOVERY_S * 1e9
    rise = setup
    fall = rise + pulse
    release = fall + hold
    precharge = release + recovery
    begin, end = -0.6, precharge + 0.6
    print(f"setup {setup:g} ns, t_wp {pulse:g} ns, hold {hold:g} ns, write recovery {recovery:g} ns")

    # ideal edges at the design values
    figure, panels = plt.subplots(4, 1, sharex=True, figsize=(7, 5), dpi=100)
    panels[0].plot([begin, 0, 0, release, release, end], [0, 0, SUPPLY, SUPPLY, 0, 0], color="black")
    for level in (0, SUPPLY):
        panels[1].plot([0, 0, release, release], [SUPPLY - level, level, level, SUPPLY - level], color="black")
    for start, stop in ((begin, 0), (release, end)):
        panels[1].fill_between([start, stop], 0, SUPPLY, facecolor="none", edgecolor=MARK_COLOUR, hatch="///",
                               linewidth=0)
    panels[1].text(release / 2, SUPPLY / 2, "D valid", ha="center", va="center", fontsize=8)
    panels[2].plot([begin, rise, rise, fall, fall, end], [0, 0, SUPPLY, SUPPLY, 0, 0], color="black")
    panels[3].plot([begin, precharge, precharge, end], [0, 0, SUPPLY, SUPPLY], color="black")
    panels[3].text((begin + release) / 2, SUPPLY / 2, "precharge on", ha="center", va="center", fontsize=8)

    # mark the times between the edges
    for when in (0, rise, fall, release, precharge):
        for panel in panels:
            panel.axvline(when, color=MARK_COLOUR, linestyle=":", linewidth=0.8)
    for panel, start, stop, text in ((panels[1], 0, rise, f"setup {setup:g} ns"),
                                     (panels[2], rise, fall, f"t_wp {pulse:g} ns"),
                                     (panels[0], fall, release, f"hold {hold:g} ns"),
                                     (panels[3], release, precharge, f"write recovery {recovery:g} ns")):
        panel.annotate("", (stop, SUPPLY * 1.35), xytext=(start, SUPPLY * 1.35),
                       arrowprops={"arrowstyle": "<->", "shrinkA": 0, "shrinkB": 0})
        short = stop - start < 0.5
        panel.text(release + 0.05 if short else (start + stop) / 2, SUPPLY * 1.35, text,
                   ha="left" if short else "center", va="center" if short else "bottom", fontsize=8)

    # label and save
    for panel, name in zip(panels, ["WE (V)", "D (V)", "WWL (V)", "PCHB (V)"]):
        panel.set_ylabel(name)
        panel.set_ylim(-0.15, SUPPLY * 1.9)
        panel.set_yticks([0, SUPPLY])
    panels[-1].set_xlim(begin, end)
    panels[-1].set_xlabel("time from WE rising (ns)")
    panels[0].set_title("col16 write, ideal edges at the design values", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main() -> int:
    parser = argparse.ArgumentParser(description="Draw the read timing of a signoff run and the write timing "
                                                 "of the design values.")
    parser.add_argument("--run", default="build/signoff/col16", help="signoff run folder")
    parser.add_argument("-o", "--output", default="doc/col16", help="folder for read_timing.png and write_timing.png")
    args = parser.parse_args()

    output = Path(args.output)
    try:
        read_diagram(Path(args.run), output / "read_timing.png")
    except (MeasureError, DatasheetError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    write_diagram(output / "write_timing.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
