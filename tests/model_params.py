import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench as model  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = ROOT / "tests/cases/model_cells.spice"
PHOTODIODE = ROOT / "tests/cases/model_photodiode.spice"
FOLDER = ROOT / "build/tests/model_params"
VDD = 1.8

# what the stand-in cells give, (value, tolerance)
KNOWN = {
    "pd_slew": (0.04, 0.0002), "dark_slew": (5e-4, 1e-5), "col_reset": (1.0, 0.001), "follower_gain": (0.75, 0.002),
    "vref": (0.88, 0.0005), "cds_gain": (1.1, 0.003), "cds_offset": (-0.006, 0.0005), "cds_ceiling": (1.55, 0.001),
    "wta_gain_even": (0.95, 0.002), "wta_offset_even": (0.006, 0.0005), "wta_gain_odd": (1.02, 0.002),
    "wta_offset_odd": (-0.004, 0.0005), "y_ceiling_even": (1.47, 0.001), "y_ceiling_odd": (1.45, 0.001),
    "tie_band": (0.03, 0.0005), "cmp_offset": (-0.003, 0.0006), "clip_trip_even": (1.40, 0.002),
    "clip_trip_odd": (1.42, 0.002), "level_trip": (0.20125, 0.0003), "stop_delay": (55.0, 1.0),
}
# Level rises 40.5 ns after the larger y crosses vlevel, 0.2 V above vref, and
# the later gate turns off 15.5 ns after level. At the nominal light y rises
# about 30 mV/us, so the trip is taken 41.5 ns late, 1.25 mV above 0.2 V, which
# at thirty times the light is 1.4 ns of the ramp. With the stand-in CDS's 1 ns
# lag the stop delay is about 55 ns.
SWAPPED = {"ceiling_even": 1.45, "ceiling_odd": 1.47, "tie_even": 0.03, "tie_odd": 0.02, "trip_even": 1.42,
           "trip_odd": 1.40, "cmp_offset": 0.004}


class Failed(Exception):
    pass


def stand_in(name, settings=None, models=False, drop=None):
    """A run folder with a header and stand-in cells, the cells' .param values changed as given."""
    folder = FOLDER / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header = f".temp 27\n.param vdd={VDD}\n"
    if models:
        header = f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n" + header
    (folder / "header.spice").write_text(header)
    cells = CELLS.read_text()
    for key, value in (settings or {}).items():
        cells, count = re.subn(rf"(?m)^(\.param .*\b{key}=)\S+", rf"\g<1>{value}", cells)
        if count != 1:
            raise Failed(f"stand-in has no parameter {key}")
    if drop:
        cells = re.sub(rf"(?ms)^\.subckt {drop} .*?^\.ends {drop}\n", "", cells)
    (folder / "cells.spice").write_text(cells)
    return folder


def extraction(folder):
    model.run_blocks(folder, folder / "header.spice", folder / "cells.spice", VDD, PHOTODIODE)
    return model.parameters_from_logs(folder, VDD)


def compare(found, expected):
    wrong = [f"{name} = {found.get(name)!r} (expected {value:g} +- {tolerance:g})"
             for name, (value, tolerance) in expected.items()
             if name not in found or abs(found[name] - value) > tolerance]
    if wrong:
        raise Failed("; ".join(wrong))


def must_fail(action):
    try:
        action()
    except model.ModelError as failure:
        return f"failed, as it must: {failure}"
    raise Failed("extraction went through")


def damaged_copy(name, source, change):
    """A copy of a finished run's block logs with one of them changed."""
    folder = FOLDER / name
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(FOLDER / source, folder)
    change(model.block_folder(folder))
    return folder


def edit(path, pattern, replacement):
    text, count = re.subn(pattern, replacement, path.read_text())
    if count == 0:
        raise Failed(f"nothing to change in {path.name}")
    path.write_text(text)


# CASES

def known_answers():
    parameters, checks = extraction(stand_in("known_answers", models=True))
    compare(parameters, KNOWN)
    figures = model.bench_figures(parameters, checks, 0, 0, 7.5, 1.0)
    compare(figures, {"clip_trip_v": (1.40, 0.002), "y_ceiling_v": (1.45, 0.001), "tie_band_mv": (30, 0.5),
                      "cds_offset_mv": (-6, 0.5), "cmp_offset_mv": (-3, 0.6), "swing_mv": (400, 2),
                      "cds_fit_mv": (0, 0.1), "cds_fall_mv": (0, 0.1), "level_trip_mv": (201.25, 0.3),
                      "stop_delay_ns": (55, 1)})
    return f"every parameter within tolerance, comparator {parameters['cmp_offset'] * 1000:.2f} mV"


def swapped_groups():
    parameters, checks = extraction(stand_in("swapped_groups", SWAPPED))
    compare(parameters, {"tie_band": (0.03, 0.0005), "clip_trip_even": (1.42, 0.002),
                         "clip_trip_odd": (1.40, 0.002), "y_ceiling_even": (1.45, 0.001),
                         "y_ceiling_odd": (1.47, 0.001), "cmp_offset": (0.004, 0.0006)})
    figures = model.bench_figures(parameters, checks, 0, 0, 7.5, 1.0)
    compare(figures, {"clip_trip_v": (1.40, 0.002), "y_ceiling_v": (1.45, 0.001), "tie_band_mv": (30, 0.5)})
    return "the odd group's trip and ceiling and the even group's tie band picked"


def bright_ceiling():
    # The stand-in falls above a linear level of 2.0 V, between the three and
    # ten times channels, and with a 2.0 V ceiling only the ten times channel
    # reaches it.
    results = []
    for name, settings, ceiling, falls in (("bright_ceiling_falling", {"cds_droop": 0.5}, 1.55, (0.05, 0.5)),
                                           ("bright_ceiling_rising", {"cds_ceiling": 2.0}, 2.0, (0, 0.0001))):
        folder = stand_in(name, settings)
        blocks = model.block_folder(folder)
        deck = model.readout_deck(folder / "header.spice", folder / "cells.spice", PHOTODIODE)
        figures = model.run_decks(blocks, {"readout": deck})["readout"]
        parameters, checks = model.readout_parameters(figures, VDD)
        fall = checks["fall"]
        if abs(parameters["cds_ceiling"] - ceiling) > 0.001:
            raise Failed(f"{name}: ceiling {parameters['cds_ceiling']:.4f} V, expected {ceiling} V")
        if not falls[0] <= fall <= falls[1]:
            raise Failed(f"{name}: fall from the ceiling to ten times the light {fall * 1000:.1f} mV")
        results.append(f"{parameters['cds_ceiling']:.3f} V with a {fall * 1000:.0f} mV fall")
    return "ceiling " + ", then ".join(results)


def soft_maximum():
    # Two equal inputs lift y by s ln 2, which is TieBand itself, and eight by
    # 3 TieBand. The odd group checks that gain and offset act on the soft
    # maximum, and the flag, set between one input and two, that it watches it.
    band, vref, gain, offset, trip = 0.03, 0.9, 0.5, 0.01, 1.215
    cases = {"one": ([1.2] + [0.0] * 7, 1.2), "two": ([1.2, 1.2] + [0.0] * 6, 1.2 + band),
             "far": ([1.2, 0.7] + [0.0] * 6, 1.2), "eight": ([1.0] * 8, 1.0 + 3 * band)}
    folder = FOLDER / "soft_maximum"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    lines = []
    for name, (levels, _) in cases.items():
        for k, level in enumerate(levels):
            lines.append(f"    model.out[{2 * k}] = {level}; model.out[{2 * k + 1}] = {level};")
        lines.append(f'    model.settle_winners();\n    $display("{name} %0.7f %0.7f %0b", model.y_e, model.y_o, '
                     f'model.clip);')
    (folder / "soft_tb.sv").write_text(f"""`timescale 1ns / 1ps
module soft_tb;
  logic [7:0] win_e, win_o;
  logic dec, clip, level;
  spotloc_model #(.Vref({vref}), .TieBand({band}), .WtaGainOdd({gain}), .WtaOffsetOdd({offset}),
    .YCeilingEven(2.0), .YCeilingOdd(2.0), .ClipTripEven({trip}), .ClipTripOdd({trip})) model (
    .spot(7.5), .light(1.0), .en(1'b0), .rst(1'b0), .sel(1'b0), .smp(1'b0), .az(1'b0), .arm(1'b0),
    .cmp_clk(1'b0), .*);
  initial begin
    #1;
{chr(10).join(lines)}
  end
endmodule
""")
    image = folder / "soft_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "soft_tb", "-o", str(image),
                               str(ROOT / "model/spotloc_model.sv"), str(folder / "soft_tb.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise Failed(f"soft maximum bench does not compile: {compiled.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "soft_tb.log").write_text(done.stdout + done.stderr)
    found = {name: (float(even), float(odd), flag == "1")
             for name, even, odd, flag in re.findall(r"(?m)^(\w+) (\S+) (\S+) ([01])$", done.stdout)}
    if done.returncode != 0 or sorted(found) != sorted(cases):
        raise Failed(f"soft maximum bench printed {sorted(found)}, see {folder}")
    for name, (_, soft) in cases.items():
        even, odd, flag = found[name]
        expected = (soft, vref + gain * (soft - vref) + offset, soft > trip)
        if not (math.isclose(even, expected[0], abs_tol=1e-5) and math.isclose(odd, expected[1], abs_tol=1e-5)
                and flag == expected[2]):
            raise Failed(f"{name}: y_e {even:.5f}, y_o {odd:.5f}, clip {flag:d}, expected {expected[0]:.5f}, "
                         f"{expected[1]:.5f}, {expected[2]:d}")
    lift, far = found["two"][0] - found["one"][0], found["far"][0] - found["one"][0]
    return (f"two equal inputs lift y by {lift * 1000:.3f} mV (TieBand {band * 1000:.0f} mV), "
            f"a runner-up 0.5 V down by {far * 1e6:.2f} uV")


def stop_gates_either_order():
    # smp turning off last, then smp_b 20 ns after smp; the stop delay follows the later gate
    results = []
    for name, settings, delay in (("stop_smp_last", {"smp_delay": "15n", "smpb_delay": "5n"}, 55.0),
                                  ("stop_smp_b_late", {"smp_delay": "5n", "smpb_delay": "25n"}, 65.0)):
        parameters, _ = extraction(stand_in(name, settings))
        compare(parameters, {"stop_delay": (delay, 1.0), "level_trip": (0.20125, 0.0003)})
        results.append(f"{parameters['stop_delay']:.2f} ns")
    return "stop delay " + " and ".join(results) + " with the later gate"


def level_on_odd():
    # y_O is lifted 80 mV, so it leads at the trip. Its two winners hold about
    # two thirds of the group's current there and y_O rises at 14 mV/us, which
    # carries the trip 0.6 mV above 0.2 V. The odd flag and the comparator's
    # trip move with it to stay inside their runs' ramps.
    parameters, _ = extraction(stand_in("level_on_odd", {"shift_odd": 0.06, "trip_odd": 1.35, "cmp_offset": 0.085}))
    compare(parameters, {"level_trip": (0.2006, 0.0003), "stop_delay": (55.0, 1.0)})
    return f"trip {parameters['level_trip'] * 1000:.2f} mV and stop {parameters['stop_delay']:.2f} ns from y_O"


def level_at_arming():
    return must_fail(lambda: extraction(stand_in("level_at_arming", {"level_trip": 0.0})))


def level_never_rises():
    return must_fail(lambda: extraction(stand_in("level_never_rises", {"level_trip": 1.0})))


def runner_hot_before_ramp():
    # eight equal inputs lift y by 0.3 V with this tie band, so the level trip
    # is raised above that for the level runs to pass
    return must_fail(lambda: extraction(stand_in("runner_hot_before_ramp", {"tie_even": 0.1, "level_trip": 0.35})))


def trip_outside_ramp():
    return must_fail(lambda: extraction(stand_in("trip_outside_ramp", {"cmp_offset": 0.04})))


def missing_cell():
    return must_fail(lambda: extraction(stand_in("missing_cell", drop="core")))


def missing_log():
    folder = damaged_copy("missing_log", "known_answers", lambda blocks: (blocks / "clip.log").unlink())
    return must_fail(lambda: model.parameters_from_logs(folder, VDD))


def missing_value():
    folder = damaged_copy("missing_value", "known_answers",
                          lambda blocks: edit(blocks / "comparator.log", r"(?m)^\s*diff_edge\s*=.*\n", ""))
    return must_fail(lambda: model.parameters_from_logs(folder, VDD))


def garbled_value():
    folder = damaged_copy("garbled_value", "known_answers",
                          lambda blocks: edit(blocks / "readout.log", r"(?m)^(out3 = )(\S+)$", r"\g<1>1.22.16"))
    return must_fail(lambda: model.parameters_from_logs(folder, VDD))


def missing_level_log():
    folder = damaged_copy("missing_level_log", "known_answers",
                          lambda blocks: (blocks / "level_bright.log").unlink())
    return must_fail(lambda: model.parameters_from_logs(folder, VDD))


def missing_level_value():
    folder = damaged_copy("missing_level_value", "known_answers",
                          lambda blocks: edit(blocks / "level_bright.log", r"(?m)^\s*col8_back3\s*=.*\n", ""))
    return must_fail(lambda: model.parameters_from_logs(folder, VDD))


def garbled_level_value():
    folder = damaged_copy("garbled_level_value", "known_answers",
                          lambda blocks: edit(blocks / "level_nominal.log", r"(?m)^(t_level = )(\S+)$",
                                              r"\g<1>1.06e-05.2"))
    return must_fail(lambda: model.parameters_from_logs(folder, VDD))


def failed_measure():
    folder = damaged_copy("failed_measure", "known_answers",
                          lambda blocks: edit(blocks / "wta.log", r"(?m)^(tie_odd_runner = .*)$",
                                              r"\g<1>\nError: measure  t_tie_odd  when(WHEN) : out of interval"))
    return must_fail(lambda: model.parameters_from_logs(folder, VDD))


def parameter_names():
    for path in ("model/spotloc_model.sv", "model/spotloc_macro.sv"):
        declared = set(re.findall(r"parameter real (\w+)", (ROOT / path).read_text()))
        if declared != set(model.MODEL_NAMES.values()) | {"StepNs"}:
            raise Failed(f"{path} declares {sorted(declared)}")
    folder = FOLDER / "parameter_names"
    folder.mkdir(parents=True, exist_ok=True)
    model.parameter_file({name: 0.5 for name in KNOWN} | {"vdd": VDD}, folder / "spotloc_parameters.svh")
    written = re.findall(r"\.(\w+)\(", (folder / "spotloc_parameters.svh").read_text())
    if sorted(written) != sorted(model.MODEL_NAMES.values()):
        raise Failed(f"parameter file sets {written}")
    return f"{len(written)} parameters, each one in both modules and in the parameter file"


def design_sweep():
    misses = model.sweep_misses({}, FOLDER / "design_sweep")
    if misses:
        raise Failed(f"misses at design values: {misses}")
    return "no miss at the design values"


def miss_counted():
    misses = model.sweep_misses({"cmp_offset": 0.1}, FOLDER / "miss_counted")
    if not misses:
        raise Failed("a 100 mV comparator offset gave no miss")
    return f"a 100 mV comparator offset gives {len(misses)} misses"


def auto_design_sweep():
    misses = model.auto_misses({}, FOLDER / "auto_design_sweep")
    if misses:
        raise Failed(f"misses in auto mode at design values: {misses[:5]}")
    return f"no miss in auto mode at design values, {len(model.AUTO_LIGHTS)} lights"


def auto_miss_counted():
    # level is high before arming, so every fix is too short and ends in error,
    # at each light's 52 positions
    misses = model.auto_misses({"level_trip": -0.1}, FOLDER / "auto_miss_counted")
    counted = 52 * len(model.AUTO_LIGHTS)
    if len(misses) != counted or any(error != 1 for _, _, _, error, _ in misses):
        raise Failed(f"{len(misses)} misses with level high at arming, expected {counted} errors")
    return f"level high at arming gives {len(misses)} misses, every fix"


def expo_falls_with_light():
    rows = model.expo_table({}, FOLDER / "expo_falls_with_light")
    exposures = [expo for _, expo, _, error, _ in rows if not error]
    if not exposures or exposures != sorted(exposures, reverse=True) or exposures[0] != 398:
        raise Failed(f"expo against light at design values: {rows}")
    return f"{len(rows)} lights, expo from {exposures[0]} down to {exposures[-1]} clocks where valid"


def flip_shift():
    # dec is 1 while y_O - y_E exceeds the offset, and y_O - y_E falls as the
    # spot moves up through 7.5, so a positive offset moves the flip down
    design = model.model_flip({}, FOLDER / "flip_design")
    shifted = model.model_flip({"cmp_offset": 0.014}, FOLDER / "flip_shifted")
    shift = shifted - design
    if abs(design - 7.5) > 0.002 or not -0.056 < shift < -0.044:
        raise Failed(f"flip {design:.4f}, then {shifted:.4f} with 14 mV")
    return f"flip {design:.4f} at design values, {shifted:.4f} with +14 mV, shift {shift:+.4f} pixel"


CASES = [known_answers, swapped_groups, bright_ceiling, soft_maximum, stop_gates_either_order, level_on_odd,
         level_at_arming, level_never_rises, runner_hot_before_ramp, trip_outside_ramp, missing_cell, missing_log,
         missing_value, garbled_value, missing_level_log, missing_level_value, garbled_level_value, failed_measure,
         parameter_names, design_sweep, miss_counted, auto_design_sweep, auto_miss_counted, expo_falls_with_light,
         flip_shift]


def main():
    chosen = [case for case in CASES if len(sys.argv) < 2 or case.__name__ in sys.argv[1:]]
    failures = 0
    for case in chosen:
        try:
            text = case()
            print(f"PASS {case.__name__}: {text}")
        except (Failed, model.ModelError) as failure:
            failures += 1
            print(f"FAIL {case.__name__}: {failure}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_params: {len(chosen) - failures} of {len(chosen)} passed, "
          f"{used.ru_utime + used.ru_stime:.0f} s of simulation")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
