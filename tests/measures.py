import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LIMIT_S = 120

# name, bench, stand-in, parameters, expected figures {name: (value, tolerance), or None for one that must not be printed},
# or None for a run that must fail
CASES = [
    ("fix_right_bin", "fix", "slice_bin4", {"spot": 2.2},
     {"n_code": (4, 0), "ideal_bin": (4, 0), "bin_error": (0, 0), "silent_miss": (0, 0), "bright_flag": (0, 0), "bright_miss": (0, 0), "expo": (98, 0), "t_fix_us": (13.7, 0.01), "p_active_mw": (0.18, 0.002),
      "hot_even": (1, 0), "hot_odd": (1, 0), "y_diff_mv": (50, 0.01), "cds_peak": (1.25, 0.001), "col_reset": (1.0, 0.001)}),
    ("fix_wrong_bin", "fix", "slice_bin4", {"spot": 3.7}, {"n_code": (4, 0), "ideal_bin": (7, 0), "bin_error": (3, 0),
      "silent_miss": (1, 0), "bright_miss": (1, 0)}),
    ("fix_one_bin_off", "fix", "slice_bin4", {"spot": 2.6}, {"n_code": (4, 0), "ideal_bin": (5, 0), "bin_error": (1, 0),
      "silent_miss": (0, 0), "bright_miss": (1, 0)}),
    ("fix_delta", "fix", "slice_bin6", {"spot": 3.2}, {"n_code": (6, 0), "ideal_bin": (6, 0), "bin_error": (0, 0), "cds_peak": (1.30, 0.001)}),
    ("fast_exposure", "fast", "slice_bin6", {"spot": 3.2}, {"n_code": (6, 0), "bin_error": (0, 0), "expo": (48, 0), "t_fix_us": (8.7, 0.01)}),
    ("fix_clipped", "fix", "slice_bright", {"spot": 2.2}, {"n_code": (31, 0), "error_flag": (1, 0), "bright_flag": (1, 0),
      "bin_error": (27, 0), "silent_miss": (0, 0), "bright_miss": (0, 0)}),
    ("fix_no_line", "fix", "slice_dark", {"spot": 3.2}, {"n_code": (31, 0), "error_flag": (1, 0), "bin_error": (25, 0),
      "silent_miss": (0, 0), "bright_miss": (1, 0), "hot_even": (0, 0)}),
    ("fix_no_controller", "fix", "slice_bin4", {"spot": 2.2, "image": "build/rtl/missing.vvp"}, None),
    ("fpn_known_spread", "fpn", "slice_fpn", {}, {"az_offset_mv": (3, 0.01), "signal_mv": (300, 0.01), "fpn_mv": (2, 0.01),
      "sel_vds_mv": (5, 0.01), "reset_leak_pa_01": (100, 0.1), "reset_leak_pa_04": (400, 0.1)}),
    ("fpn_missing_output", "fpn", "slice_fpn", {"drop": "vout7 "}, None),
    ("fpn_no_exposure", "fpn", "slice_fpn_dark", {}, {"signal_mv": (0, 0.01), "fpn_mv": None}),
    ("decide_low_side", "decide", "core_decide", {}, {"correct": (2, 0), "diff_mv": (15, 0.01), "hot_lines": (2, 0),
      "detector_margin_v": (0.60, 0.001), "tail_even": (0.50, 0.001), "tail_odd": (0.55, 0.001)}),
    ("decide_weak_line", "decide", "core_decide_weak", {}, {"correct": (2, 0), "detector_margin_v": (0.30, 0.001)}),
    ("decide_swapped_sign", "decide", "core_decide", {"step": -0.015}, {"correct": (0, 0), "diff_mv": (-15, 0.01)}),
    ("decide_no_decision", "decide", "core_decide", {"drop": "bdec "}, None),
    ("offset_positive", "offset", "core_offset", {}, {"offset_mv": (2.5, 0.01), "comparator_mv": (3.495, 0.01),
      "wta_mv": (1.0, 0.01)}),
    ("offset_negative", "offset", "core_offset_negative", {}, {"offset_mv": (-5.5, 0.01), "comparator_mv": (-4.505, 0.01),
      "wta_mv": (1.0, 0.01)}),
    ("offset_out_of_range", "offset", "core_offset_negative", {"span": 0.008}, None),
    ("offset_missing_decision", "offset", "core_offset", {"drop": "bdec "}, None),
    ("dark_one_line", "dark", "core_dark", {}, {"hot_even": (0, 0), "hot_odd": (1, 0), "hot_lines": (1, 0)}),
    ("dark_missing_line", "dark", "core_dark", {"drop": "ro5 "}, None),
    ("clip_even_first", "clip", "core_clip", {}, {"trip_even_v": (1.402, 0.0025), "trip_odd_v": (1.451, 0.0025),
      "vds_even_mv": (48, 2.5), "vds_odd_mv": (99, 2.5), "clip_vds_mv": (48, 2.5), "trip_above_vref_v": (0.502, 0.0025),
      "lead_quiet_mv": (50, 1), "loss_even_mv": (51, 2.5), "loss_odd_mv": (-50.5, 2.5), "tracking_loss_mv": (51, 2.5)}),
    ("clip_odd_first", "clip", "core_clip_swapped", {}, {"trip_even_v": (1.451, 0.0025), "trip_odd_v": (1.402, 0.0025),
      "vds_even_mv": (99, 2.5), "vds_odd_mv": (48, 2.5), "clip_vds_mv": (48, 2.5), "trip_above_vref_v": (0.502, 0.0025),
      "loss_even_mv": (-50.5, 2.5), "loss_odd_mv": (51, 2.5), "tracking_loss_mv": (51, 2.5)}),
    ("clip_never_trips", "clip", "core_clip", {"drop": "bflag "}, None),
    ("wake_vbn_last", "wake", "bias_vbn_last", {}, {"settle_us": (1.5, 0.01)}),
    ("wake_vref_last", "wake", "bias_vref_last", {}, {"settle_us": (1.2, 0.01)}),
    ("wake_late_start", "wake", "bias_late_start", {}, {"settle_us": (2.5, 0.01), "iref_ua": (0, 0.001)}),
    ("wake_dead_reference", "wake", "bias_vbn_last", {"drop": "vng "}, {"iref_ua": (0, 0.001)}),
    ("wake_vlevel_last", "wake", "bias_vlevel_last", {}, {"settle_us": (1.8, 0.01)}),
    ("wake_missing_drivers", "wake", "bias_vbn_last", {"drop": ".subckt drivers"}, None),
    ("sleep_known_loads", "sleep", "slice_sleep", {},
     {"i_sleep_ua": (6.55, 0.001), "pixels_ua": (1.6, 0.001), "cds_ua": (0.8, 0.001), "core_ua": (0.5, 0.001), "clip_ua": (0.25, 0.001),
      "level_ua": (0.4, 0.001), "bias_ua": (1.0, 0.001), "drivers_ua": (2.0, 0.001)}),
    ("sleep_light_off", "sleep", "slice_sleep", {"gain": 1}, {"i_sleep_ua": (6.55, 0.001), "pixels_ua": (1.6, 0.001)}),
    ("sleep_light_before_valid", "sleep", "slice_sleep", {"light_off": "10u"}, None),
    ("sleep_no_controller", "sleep", "slice_sleep", {"image": "build/rtl/missing.vvp"}, None),
    ("sleep_missing_strap", "sleep", "slice_sleep", {"drop": "rstrap_clip "}, None),
    ("level_even_first", "level", "level_known", {},
     {"trip_even": (0.2515, 0.001), "trip_odd": (0.262, 0.001), "trip_above_vref_v": (0.2515, 0.001),
      "trip_high_v": (0.262, 0.001), "threshold_v": (0.25, 0.001),
      "delay_even_ns": (28.5, 0.5), "delay_odd_ns": (38, 0.5), "delay_ns": (38, 0.5), "level_ns": (38, 0.5), "cell_ns": (50, 0.5),
      "rate_v_per_us": (1.0, 0.005), "held_peak_v": (0.300, 0.001), "kick_mv": (0, 0.01), "input_vds_mv": (400, 0.1),
      "input_y_over_vlevel_mv": (240, 0.5), "level_asleep_v": (0, 0.001)}),
    ("level_odd_first", "level", "level_known_swapped", {},
     {"trip_even": (0.262, 0.001), "trip_odd": (0.2515, 0.001), "trip_above_vref_v": (0.2515, 0.001),
      "trip_high_v": (0.262, 0.001), "delay_even_ns": (38, 0.5), "delay_odd_ns": (28.5, 0.5), "delay_ns": (38, 0.5), "held_peak_v": (0.300, 0.001)}),
    ("level_missing_comparator", "level", "level_known", {"drop": "bcmp_e "}, None),
    ("level_no_cds_output", "level", "level_known", {"drop": "bout "}, None),
]


CORE_BENCHES = ("decide", "offset", "dark", "clip", "level")


def deck(bench, stand_in, parameters, folder):
    text = (ROOT / "benches" / f"{bench}.spice").read_text()
    title, body = text.split("\n", 1)
    # ngspice lowercases the model line, so the image is copied in under a lowercase name
    image = ROOT / parameters.get("image", "build/rtl/spotloc_cosim.vvp")
    (folder / "controller.vvp").unlink(missing_ok=True)
    if image.exists():
        shutil.copy(image, folder / "controller.vvp")
    body = body.replace("$ROOT/build/rtl/spotloc_cosim.vvp", "./controller.vvp")
    body = body.replace(".include ../spice/slice.spice", f".include {ROOT}/tests/cases/{stand_in}.spice")
    if bench in CORE_BENCHES:
        body = body.replace(".include ../spice/core.spice", f".include {ROOT}/tests/cases/{stand_in}.spice")
    body = body.replace(".include ../spice/core.spice\n", "")
    body = re.sub(r"(?m)^\.include lib/(\S+)", lambda match: (ROOT / "benches/lib" / match[1]).read_text(), body)
    body = body.replace("$ROOT/build/rtl/spotloc_cosim.vvp", "./controller.vvp")
    if bench == "wake":
        body = f".include {ROOT}/tests/cases/{stand_in}.spice\n" + body
    for name, value in parameters.items():
        if name not in ("image", "drop"):
            body = re.sub(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", body)
    path = folder / f"{bench}.sp"
    path.write_text(f"{title}\n{MODELS}\n{body}")
    if "drop" in parameters:
        stand = (ROOT / "tests/cases" / f"{stand_in}.spice").read_text()
        cut = "\n".join(line for line in stand.split("\n") if not line.startswith(parameters["drop"]))
        (folder / "stand_in.spice").write_text(cut)
        path.write_text(path.read_text().replace(f"{ROOT}/tests/cases/{stand_in}.spice", str(folder / "stand_in.spice")))
    return path


def run(case):
    name, bench, stand_in, parameters, expected = case
    folder = ROOT / "build" / "tests" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    path = deck(bench, stand_in, parameters, folder)
    # With the controller image missing, ngspice's Icarus link now and then hangs
    # instead of stopping; a run past the limit counts as failed.
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=LIMIT_S)
        log, status = done.stdout + done.stderr, done.returncode
    except subprocess.TimeoutExpired:
        log, status = f"ngspice stopped after {LIMIT_S} s\n", None
    (folder / "run.log").write_text(log)
    figures = {match[1]: float(match[2]) for match in re.finditer(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", log)}
    failed = status != 0 or re.search(r"(?m)^(Error|ERROR)|failed!|no such vector|is not available", log)
    if expected is None:
        if status is None:
            return True, f"stopped after {LIMIT_S} s without a result, as it must fail"
        if failed:
            return True, "failed, as it must"
        return False, f"ran without an error and printed {sorted(figures)}"
    if failed:
        return False, f"ngspice failed; see {folder}/run.log"
    wrong = [f"{key} = {figures.get(key)} (expected {limits[0]} +- {limits[1]})" for key, limits in expected.items()
             if limits and (key not in figures or abs(figures[key] - limits[0]) > limits[1])]
    wrong += [f"{key} = {figures[key]} (expected no value)" for key, limits in expected.items() if limits is None and key in figures]
    return not wrong, "; ".join(wrong) or "as expected"


def main():
    chosen = [case for case in CASES if len(sys.argv) < 2 or case[0] in sys.argv[1:]]
    failures = 0
    # one ngspice thread a case, each in its own folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        for case, (ok, text) in zip(chosen, pool.map(run, chosen)):
            failures += not ok
            print(f"{'PASS' if ok else 'FAIL'} {case[0]}: {text}")
    print(f"measures: {len(chosen) - failures} of {len(chosen)} passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
