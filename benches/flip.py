"""Delta flip near 7.5 pixels: whole-slice fixes bisected on transistors, and the model's flip."""
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench as model  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The bracket starts 0.2 pixel either side of the bin edge, inside the bins
# rows' 7.3 and n_C stays 7 across it. Five halvings leave 0.0125 pixel.
LOW, HIGH = 7.3, 7.7
STEP = 0.0125
BELOW, ABOVE = 14, 15


class FixFailed(RuntimeError):
    pass


def fix_deck(spot, folder):
    body = "".join((ROOT / "benches/lib" / name).read_text() for name in ("fix_circuit.spice", "fix_body.spice"))
    body = body.replace("$ROOT/build/rtl/spotloc_cosim.vvp", "./controller.vvp")
    lines = [
        f"Flip search fix at spot {spot:.5f}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".param spot={spot:.5f} gain=1 fast=0 auto=0 light_off=1",
        f".include {ROOT}/spice/slice.spice",
        f".include {ROOT}/benches/lib/photodiode.spice",
        ".control",
        "set num_threads=1",
        ".endc",
        body,
    ]
    deck = folder / f"fix_{spot:.5f}.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_figures(text, names):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FixFailed(f"{name} printed {len(found)} times")
        figures[name] = float(found[0])
    return figures


def run_fix(spot, folder):
    deck = fix_deck(spot, folder)
    log = deck.with_suffix(".log")
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", text, re.MULTILINE):
        raise FixFailed(f"fix at {spot:.5f} failed, see {log}")
    figures = read_figures(text, ["n_code", "error_flag", "y_diff_mv"])
    if figures["error_flag"] != 0 or figures["n_code"] not in (BELOW, ABOVE):
        raise FixFailed(f"fix at {spot:.5f} gave n_I {figures['n_code']:g} with error {figures['error_flag']:g}")
    return figures["n_code"] == ABOVE, figures["y_diff_mv"]


def transistor_flip(folder, log):
    # ngspice lowercases the model line, so the image goes beside the decks under a lowercase name
    shutil.copy(ROOT / "build/rtl/spotloc_cosim.vvp", folder / "controller.vvp")
    log.write("# spot_px n_i_above y_diff_mv\n")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        (low_above, low_diff), (high_above, high_diff) = pool.map(lambda spot: run_fix(spot, folder), (LOW, HIGH))
    log.write(f"{LOW:.5f} {int(low_above)} {low_diff:.2f}\n{HIGH:.5f} {int(high_above)} {high_diff:.2f}\n")
    if low_above or not high_above:
        raise FixFailed(f"no flip between {LOW} and {HIGH}")

    low, high = LOW, HIGH
    while high - low > STEP * 1.001:
        middle = (low + high) / 2
        above, difference = run_fix(middle, folder)
        log.write(f"{middle:.5f} {int(above)} {difference:.2f}\n")
        if above:
            high = middle
        else:
            low = middle
    return low, high


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    with (folder / "bracket.txt").open("w") as log, concurrent.futures.ThreadPoolExecutor(1) as pool:
        parameters = pool.submit(model.extract, folder)
        low, high = transistor_flip(folder, log)
        model_flip = model.model_flip(parameters.result(), folder)

    transistor = (low + high) / 2
    print(f"transistor_px = {transistor:.5f}")
    print(f"bracket_px = {high - low:.5f}")
    print(f"model_px = {model_flip:.5f}")
    print(f"error_px = {abs(model_flip - transistor):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (FixFailed, model.ModelError) as failure:
        print(f"flip: {failure}", file=sys.stderr)
        sys.exit(1)
