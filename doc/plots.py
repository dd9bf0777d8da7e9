"""Draws the datasheet's curves from the last sign-off run (make signoff) into doc/*.png."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/spotloc/spec"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARKERS = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}
NOTE = "doc/plots.py, from build/signoff/spotloc"


class MissingRun(RuntimeError):
    pass


def need(path):
    if not path.is_file():
        raise MissingRun(f"{path} is missing; run make signoff first")
    return path


def figure_in(text, name, path):
    found = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MissingRun(f"{name} printed {len(found)} times in {path}")
    return float(found[0])


def small(fig, name):
    fig.text(0.99, 0.01, NOTE, ha="right", va="bottom", fontsize=6, color="gray")
    fig.savefig(ROOT / "doc" / name, dpi=110)
    plt.close(fig)


# MODEL AGAINST THE TRANSISTORS

def model_sweep(corner):
    path = need(RUN / "model" / corner / "model_sim" / "sweep.log")
    rows = re.findall(r"(?m)^fix (\d+) (\d+) ([01]) ([01])$", path.read_text())
    if len(rows) != 131:
        raise MissingRun(f"{path} holds {len(rows)} of 131 fixes")
    return [int(tenth) / 10 for tenth, *_ in rows], [31 if error == "1" else int(code) for _, code, error, _ in rows]


def transistor_fixes(corner):
    points = []
    for log in sorted((RUN / "fix").glob(f"{corner}*/**/run.log")):
        deck = need(log.with_name("run.sp")).read_text()
        spot = re.search(rf"^\.param .*\bspot=({NUMBER})", deck, re.MULTILINE)
        gain = re.search(rf"^\.param .*\bgain=({NUMBER})", deck, re.MULTILINE)
        if not spot or not gain:
            raise MissingRun(f"no spot or gain in {log.with_name('run.sp')}")
        if float(gain.group(1)) != 1:
            continue
        text = log.read_text()
        code = figure_in(text, "n_code", log)
        points.append((float(spot.group(1)), code))
    if not points:
        raise MissingRun(f"no fix runs at {corner} under {RUN / 'fix'}")
    return points


def flip_fixes():
    path = need(RUN / "flip" / "tt" / "bracket.txt")
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    return [(float(spot), 15 if above == "1" else 14, float(diff)) for spot, above, diff in rows]


def plot_model():
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), gridspec_kw={"width_ratios": [3, 2]})
    whole, near = axes
    for corner in CORNERS:
        spots, codes = model_sweep(corner)
        shown = [code if code != 31 else None for code in codes]
        whole.step(spots, shown, where="post", color=COLOURS[corner], linewidth=1, label=f"model {corner}")
        points = transistor_fixes(corner)
        whole.plot([spot for spot, _ in points], [code for _, code in points], MARKERS[corner], color=COLOURS[corner],
                   markersize=5, markerfacecolor="none", label=f"transistors {corner}")
    ideal = [x / 100 for x in range(100, 1401)]
    whole.plot(ideal, [int(2 * x + 1e-9) for x in ideal], color="black", linewidth=0.5, linestyle=":", label="floor(2x)")
    whole.set_xlabel("spot position (pixel)")
    whole.set_ylabel("n_I")
    whole.set_title("n_I, model steps and transistor fixes", fontsize=9)
    whole.legend(fontsize=7, loc="upper left")
    whole.grid(alpha=0.3)

    spots, codes = model_sweep("tt")
    near.step(spots, codes, where="post", color=COLOURS["tt"], linewidth=1, label="model tt (0.1 steps)")
    flips = flip_fixes()
    near.plot([s for s, _, _ in flips], [c for _, c, _ in flips], "o", color="black", markersize=4,
              markerfacecolor="none", label="flip search fixes, tt")
    near.set_xlim(7.2, 7.8)
    near.set_ylim(13.5, 15.5)
    near.set_xlabel("spot position (pixel)")
    near.set_title("near the delta flip at 7.5", fontsize=9)
    near.legend(fontsize=7, loc="upper left")
    near.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    small(fig, "model_bins.png")


# FLIP BRACKET

def plot_flip():
    flips = sorted(flip_fixes())
    text = need(RUN / "flip" / "tt" / "command.log").read_text()
    log = RUN / "flip" / "tt" / "command.log"
    transistor = figure_in(text, "transistor_px", log)
    model = figure_in(text, "model_px", log)
    bracket = figure_in(text, "bracket_px", log)

    fig, axis = plt.subplots(figsize=(5.0, 3.2))
    for spot, code, diff in flips:
        axis.plot(spot, diff, "o", color="tab:red" if code == 15 else "tab:blue", markersize=5)
    axis.plot([s for s, _, _ in flips], [d for _, _, d in flips], color="gray", linewidth=0.5)
    axis.axvspan(transistor - bracket / 2, transistor + bracket / 2, color="tab:orange", alpha=0.3,
                 label=f"transistor flip, {transistor - bracket / 2:.4f} to {transistor + bracket / 2:.4f}")
    axis.axvline(model, color="black", linestyle="--", linewidth=1, label=f"model flip, {model:.4f}")
    axis.axhline(0, color="gray", linewidth=0.5)
    axis.set_xlabel("spot position (pixel)")
    axis.set_ylabel("y_O - y_E at the decision (mV)")
    axis.set_title("Delta flip search at tt (blue n_I 14, red n_I 15)", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    small(fig, "flip_bracket.png")


# WAKE-UP OF THE BIAS LINES

def wake_lines(corner):
    path = need(RUN / "wake" / corner / "wake_lines.txt")
    rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 6 for row in rows):
        raise MissingRun(f"{path} is not three time and value pairs a line")
    return [row[0] * 1e6 for row in rows], [row[1] * 1e6 for row in rows], [row[3] * 1e6 for row in rows], \
        [row[5] for row in rows]


def plot_wake():
    fig, axes = plt.subplots(1, 3, figsize=(9.0, 2.8))
    tops = [0.0, 0.0, 0.0]
    for corner in CORNERS:
        time, reference, unit, vref = wake_lines(corner)
        for index, (axis, values) in enumerate(zip(axes, (reference, unit, vref))):
            axis.plot(time, values, color=COLOURS[corner], linewidth=1, label=corner)
            tops[index] = max(tops[index], values[-1])
    # The start-up kick reaches several times the final current, so the scale
    # is set from the settled values.
    for axis, title, top in zip(axes, ("I_REF (uA)", "vbn unit current (uA)", "vref (V)"), tops):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (us), en rises at 1 us")
        axis.set_xlim(0.5, 4)
        axis.set_ylim(0, 1.6 * top)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    small(fig, "wake.png")


# EXPOSURE AGAINST LIGHT
# The model's expo at 7.3 pixels from the sign-off run, and the transistor
# fixes of make light in auto mode at 7.8 pixels. A fix takes 3.7 us besides
# EXPOSE, which lasts expo + 5 clocks when level ends it and expo + 2 at the
# longest exposure.

LIGHT_RUNS = ROOT / "build/light/runs/spec/fix"


def model_expo(corner):
    path = need(RUN / "model" / corner / "model_sim" / "expo.log")
    rows = re.findall(rf"(?m)^expo ({NUMBER}) ({NUMBER}) (\d+) (\d+) ([01]) ([01])$", path.read_text())
    if len(rows) < 10:
        raise MissingRun(f"{path} holds {len(rows)} exposures")
    return [(float(light), int(expo), error == "1") for _, light, expo, _, error, _ in rows]


def light_fixes(corner, spot=7.8):
    points = []
    for deck in sorted(LIGHT_RUNS.glob(f"{corner}_*/run.sp")):
        text = deck.read_text()
        settings = dict(re.findall(rf"(?m)^\.param (\w+)=({NUMBER})$", text.split(".include cells.spice")[0]))
        if float(settings.get("auto", 0)) != 1 or float(settings.get("spot", -1)) != spot:
            continue
        log = deck.with_name("run.log")
        if not log.is_file():
            continue
        log_text = log.read_text()
        if not re.search(r"(?m)^t_fix_us = ", log_text):
            continue
        points.append((float(settings["gain"]), figure_in(log_text, "expo", log), figure_in(log_text, "t_fix_us", log),
                       figure_in(log_text, "error_flag", log)))
    if not points:
        raise MissingRun(f"no auto-mode fixes at {corner} under {LIGHT_RUNS}; run make light first")
    return points


def fix_time(expo, longest=398):
    return 3.7 + 0.1 * (expo + (2 if expo >= longest else 5))


def plot_expo():
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.2))
    reading, timing = axes
    for corner in CORNERS:
        rows = model_expo(corner)
        lights = [light for light, _, _ in rows]
        reading.plot(lights, [expo for _, expo, _ in rows], color=COLOURS[corner], linewidth=1, label=f"model {corner}")
        timing.plot(lights, [fix_time(expo) for _, expo, _ in rows], color=COLOURS[corner], linewidth=1,
                    label=f"model {corner}")
        points = light_fixes(corner)
        reading.plot([p[0] for p in points if not p[3]], [p[1] for p in points if not p[3]], MARKERS[corner],
                     color=COLOURS[corner], markersize=5, markerfacecolor="none", label=f"transistors {corner}")
        timing.plot([p[0] for p in points], [p[2] for p in points], MARKERS[corner], color=COLOURS[corner],
                    markersize=5, markerfacecolor="none")
    for axis in axes:
        axis.set_xscale("log")
        axis.set_xlabel("light (times the nominal spot)")
        axis.grid(alpha=0.3, which="both")
    reading.set_yscale("log")
    reading.set_ylabel("expo (clocks)")
    reading.set_title("expo in auto mode (model 7.3, transistors 7.8)", fontsize=9)
    reading.legend(fontsize=6)
    timing.axhline(20, color="black", linestyle="--", linewidth=0.8, label="20 us, 50k fixes/s")
    timing.set_ylabel("power-down release to valid (us)")
    timing.set_title("fix time in auto mode", fontsize=9)
    timing.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    small(fig, "expo_light.png")


def main():
    plot_model()
    plot_flip()
    plot_wake()
    plot_expo()


if __name__ == "__main__":
    try:
        main()
    except MissingRun as missing:
        print(f"plots: {missing}", file=sys.stderr)
        sys.exit(1)
