import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PHOTODIODE = ROOT / "benches/lib/photodiode.spice"
RTL = [ROOT / "rtl/spotloc_ctrl.sv", ROOT / "model/spotloc_model.sv", ROOT / "model/spotloc_macro.sv",
       ROOT / "model/spotloc_sweep.sv"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# FIX SEQUENCE OF THE BLOCK RUNS
# The controller's timing from power-down release: reset ends 2.5 us after en,
# autozero 0.2 us later and the exposure 9.8 us after that.
EN_US = 0.5
RESET_END_US = 3.0
AZ_END_US = 3.2
SMP_END_US = 13.0
HOLD_US = 13.9
SIGNAL_US = SMP_END_US - AZ_END_US
EXPOSURE_US = SMP_END_US - RESET_END_US

# light of each readout channel: dark, the same-parity neighbours and the two
# winners at the flip near 7.5, the spot's peak, and two bright channels for the
# ceiling. The CDS output peaks near three times the light and falls beyond it,
# so the ceiling is the higher of the two bright channels.
LIGHTS = [0.0, math.exp(-1.5 ** 2 / 2), math.exp(-0.5 ** 2 / 2), 1.0, 3.0, 10.0]
DARK, NEIGHBOUR, FLIP, PEAK, BRIGHT, STRONG = range(len(LIGHTS))

FLIP_SPOT = 7.5
STEP_V = 0.04           # winner steps either side of the flip's level
STEPS = ("low", "mid", "high")
TIE_START_V = 0.08      # runner-up start below the winner
TIE_RATE = 2e4          # V/s
CMP_SPAN_V = 0.05       # y_O - y_E ramp, centred on zero
CMP_RATE = 1e4          # V/s, so a 10 MHz clock resolves 1 mV
CLIP_RATE = 1e5

# LEVEL RUN
# A spot on pixel 8 with arm raised one clock after az opens, as the
# controller raises it in auto mode. The columns are sampled every 10 ns over
# the 200 ns before level rises, where the model's y crosses the trip.
LEVEL_SPOT = 8.0
TRIP_LIGHT, STOP_LIGHT = 1.0, 30.0
ARM_US = AZ_END_US + 0.1
LOOKBACK_NS = 10
LOOKBACKS = 20

# AUTO SWEEP
AUTO_LIGHTS = [0.1, 0.3, 1.0, 3.0, 10.0, 30.0]

MODEL_NAMES = {
    "vdd": "Vdd", "pd_slew": "PdSlew", "dark_slew": "DarkSlew", "col_reset": "ColReset",
    "follower_gain": "FollowerGain", "vref": "Vref", "cds_gain": "CdsGain", "cds_offset": "CdsOffset",
    "cds_ceiling": "CdsCeiling", "wta_gain_even": "WtaGainEven", "wta_offset_even": "WtaOffsetEven",
    "wta_gain_odd": "WtaGainOdd", "wta_offset_odd": "WtaOffsetOdd", "y_ceiling_even": "YCeilingEven",
    "y_ceiling_odd": "YCeilingOdd", "tie_band": "TieBand", "cmp_offset": "CmpOffset",
    "clip_trip_even": "ClipTripEven", "clip_trip_odd": "ClipTripOdd", "level_trip": "LevelTrip",
    "stop_delay": "StopDelayNs",
}


class ModelError(RuntimeError):
    pass


class NoFlip(ModelError):
    """The model's fixes at the ends of the flip bracket are not 14 and 15."""


def profile(pixel, spot):
    return math.exp(-(pixel - spot) ** 2 / 2)


def slope(tie_band):
    """Weak-inversion slope of the winner-take-all, as the model takes it from the tie band."""
    return tie_band / math.log(2)


def soft_maximum(levels, width):
    """width ln sum exp(level / width), the level that y follows in the model."""
    top = max(levels)
    return top + width * math.log(sum(math.exp((level - top) / width) for level in levels))


def cds_level(parameters, light):
    """CDS output of a pixel at this light after the exposure, as the model has it below its ceiling."""
    swing = (parameters["pd_slew"] * light + parameters["dark_slew"]) * SIGNAL_US
    return parameters["vref"] + parameters["cds_gain"] * parameters["follower_gain"] * swing + parameters["cds_offset"]


# SPICE DECKS

def supply_and_control(en, rst, sel, smp, az, clock, arm="0", level="0"):
    return f"""
* SUPPLY
vsupply vdd 0 {{vdd}}

* CONTROL LINES
* 2 ns edges through 1 kOhm into the drivers
ven en_s 0 {en}
vrst rst_s 0 {rst}
vsel sel_s 0 {sel}
vsmp smp_s 0 {smp}
vaz az_s 0 {az}
vclk clk_s 0 {clock}
varm arm_s 0 {arm}
ren en_s en 1k
rrst rst_s rst 1k
rsel sel_s sel 1k
rsmp smp_s smp 1k
raz az_s az 1k
rclk clk_s cmp_clk 1k
rarm arm_s arm 1k
xdrivers vdd 0 en rst sel smp az cmp_clk arm {level}
+ en_int en_b rst_b sel_int smp_int smp_b az_int az_b cmp_clk_int drivers
xbias vdd 0 en_int en_b vbn vref vlevel bias
"""


def core_instance(even, odd):
    return (f"xcore vdd 0 vbn en_b cmp_clk_int {' '.join(even)} {' '.join(odd)}\n"
            "+ y_e y_o win_e0 win_e1 win_e2 win_e3 win_e4 win_e5 win_e6 win_e7\n"
            "+ win_o0 win_o1 win_o2 win_o3 win_o4 win_o5 win_o6 win_o7 dec core\n")


def edge(start, low, high, ns=2):
    return f"{start}u {low} {start + ns / 1000:.4f}u {high}"


def readout_deck(header, netlist, photodiode=PHOTODIODE):
    control = supply_and_control(
        en=f"pwl(0 0 {edge(EN_US, 0, '{vdd}')})",
        rst=f"pwl(0 {{vdd}} {edge(RESET_END_US, '{vdd}', 0)})",
        sel=f"pwl(0 0 {edge(EN_US, 0, '{vdd}')})",
        smp=f"pwl(0 0 {edge(EN_US, 0, '{vdd}')} {edge(SMP_END_US, '{vdd}', 0)})",
        az=f"pwl(0 0 {edge(EN_US, 0, '{vdd}')} {edge(AZ_END_US, '{vdd}', 0)})",
        clock="0")
    channels = []
    for index, light in enumerate(LIGHTS):
        channels.append(f"xpd{index} pd{index} 0 photodiode pixel=0 spot=0 gain={light:.6f}\n"
                        f"xpixel{index} vdd 0 pd{index} rst_b sel_int col{index} pixel\n"
                        f"xcds{index} vdd 0 col{index} out{index} vref vbn smp_int smp_b az_int az_b en_b cds\n")
    # dark, neighbour and peak on the even winner-take-all, the flip's level
    # and both bright channels on the odd one; the inputs left over sit at vref.
    # Keep the even winner below its clip level: a second clipped group kicks
    # vref through the inputs tied to it, late in the exposure, and that moved
    # every output by 0.5 mV at tt.
    even = [f"out{DARK}", f"out{NEIGHBOUR}", f"out{PEAK}"] + ["vref"] * 5
    odd = [f"out{FLIP}", f"out{STRONG}", f"out{BRIGHT}"] + ["vref"] * 5
    az_ns, smp_ns = AZ_END_US * 1000 + 1, SMP_END_US * 1000 + 1
    measures = [f"meas tran col_reset find v(col{DARK}) at={RESET_END_US - 0.01}u",
                f"meas tran vref_v find v(vref) at={HOLD_US}u"]
    names = ["col_reset", "vref_v"]
    for index in range(len(LIGHTS)):
        for name, node, at in (("pd_ref", "pd", az_ns), ("pd_sig", "pd", smp_ns), ("col_ref", "col", az_ns),
                               ("col_sig", "col", smp_ns)):
            measures.append(f"meas tran {name}{index} find v({node}{index}) at={at}n")
            names.append(f"{name}{index}")
        measures.append(f"meas tran out{index} find v(out{index}) at={HOLD_US}u")
        names.append(f"out{index}")
    saved = " ".join(f"pd{index} col{index} out{index}" for index in range(len(LIGHTS)))
    return f"""Readout block run: pixels and CDS stages at six light levels
.include {header}
.include {netlist}
.include {photodiode}
{control}
* CHANNELS
* each pixel sits at the centre of its own spot, lit by the light given
{''.join(channels)}
* WINNER-TAKE-ALL INPUTS AS THE LOAD
{core_instance(even, odd)}
.control
save vref {saved}
tran 2n {HOLD_US + 0.1}u 0 10n
{chr(10).join(measures)}
print {' '.join(names)}
.endc
.end
""", names


def level_deck(header, netlist, vdd, light, lookbacks, photodiode=PHOTODIODE):
    """A fix in auto mode up to the stop: every pixel and CDS stage, the core, clip and level on y, arm high."""
    control = supply_and_control(
        en=f"pwl(0 0 {edge(EN_US, 0, '{vdd}')})",
        rst=f"pwl(0 {{vdd}} {edge(RESET_END_US, '{vdd}', 0)})",
        sel=f"pwl(0 0 {edge(EN_US, 0, '{vdd}')})",
        smp=f"pwl(0 0 {edge(EN_US, 0, '{vdd}')} {edge(SMP_END_US, '{vdd}', 0)})",
        az=f"pwl(0 0 {edge(EN_US, 0, '{vdd}')} {edge(AZ_END_US, '{vdd}', 0)})",
        clock="0",
        arm=f"pwl(0 0 {edge(ARM_US, 0, '{vdd}')})",
        level="level")
    channels = []
    for index in range(16):
        channels.append(f"xpd{index} pd{index} 0 photodiode pixel={index} spot={LEVEL_SPOT} gain={light}\n"
                        f"xpixel{index} vdd 0 pd{index} rst_b sel_int col{index} pixel\n"
                        f"xcds{index} vdd 0 col{index} out{index} vref vbn smp_int smp_b az_int az_b en_b cds\n")
    even = [f"out{2 * index}" for index in range(8)]
    odd = [f"out{2 * index + 1}" for index in range(8)]
    columns = [f"col{index}" for index in range(16)]
    az_ns = AZ_END_US * 1000 + 1
    measures = [
        f"meas tran level_before find v(level) at={ARM_US}u",
        f"meas tran t_level when v(level)=$&half rise=1 from={ARM_US}u",
        f"meas tran t_smp when v(smp_int)=$&half fall=1 from={ARM_US}u",
        f"meas tran t_smp_b when v(smp_b)=$&half rise=1 from={ARM_US}u",
        "meas tran vref_level find v(vref) at=$&t_level",
        "meas tran vlevel_level find v(vlevel) at=$&t_level",
    ]
    prints = ["print level_before t_level t_smp t_smp_b vref_level vlevel_level",
              "print " + " ".join(f"col_ref{index}" for index in range(16))]
    for index, column in enumerate(columns):
        measures.append(f"meas tran col_ref{index} find v({column}) at={az_ns}n")
    for back in range(lookbacks + 1):
        measures.append(f"let t_back{back} = t_level - {back * LOOKBACK_NS}e-9")
        measures += [f"meas tran {column}_back{back} find v({column}) at=$&t_back{back}" for column in columns]
        prints.append("print " + " ".join(f"{column}_back{back}" for column in columns))
    names = [name for line in prints for name in line.split()[1:]]
    # 1 ns steps hold the stop delay at 30 times the light to about 0.3 ns;
    # the slow ramp of the nominal light needs no more than 5 ns.
    step = 1 if light > 3 else 5
    return f"""Level block run: level trip and stop path at {light:g} times the light
.include {header}
.include {netlist}
.include {photodiode}
{control}
* CHANNELS
* a spot on pixel {LEVEL_SPOT:g} at {light:g} times the nominal light
{''.join(channels)}
* CORE, FLAG AND LEVEL
{core_instance(even, odd)}xclip vdd 0 vbn en_b y_e y_o clip clip
xlevel vdd 0 vbn en_b y_e y_o vlevel level level

* SAMPLE HELD
* reads arm and both sampling gates and loads nothing; the run stops once
* level has turned both gates off
bheld held 0 v = v(arm) * min(v(smp_b), v(vdd) - v(smp_int)) / (v(vdd) * v(vdd))

.control
save level smp_int smp_b vref vlevel held {' '.join(columns)}
stop when v(held) > 0.95
tran 1n {SMP_END_US + 0.2}u 0 {step}n
let half = {vdd / 2}
{chr(10).join(measures)}
{chr(10).join(prints)}
.endc
.end
""", names


def level_sources(levels):
    """PWL sources through 10 kOhm on every core input; levels maps input name to [(time_us, volts)]."""
    lines = []
    for name, points in levels.items():
        pwl = " ".join(f"{time:.4f}u {volts:.6f}" for time, volts in points)
        lines.append(f"v{name} s{name} 0 pwl({pwl})\nr{name} s{name} {name} 10k")
    return "\n".join(lines)


def flip_inputs(parameters, start_us):
    """Every core input at the CDS level of the spot at the flip, ramped up from vref from start_us."""
    levels = {}
    for index in range(8):
        for group, pixel in (("ine", 2 * index), ("ino", 2 * index + 1)):
            levels[f"{group}{index}"] = [(0, parameters["vref"]), (start_us, parameters["vref"]),
                                         (start_us + 0.05, cds_level(parameters, profile(pixel, FLIP_SPOT)))]
    return levels


def wta_deck(header, netlist, parameters):
    """Both winners stepped about the flip's level, then a runner-up of each group ramped up to its winner."""
    middle = cds_level(parameters, profile(8, FLIP_SPOT))
    levels = flip_inputs(parameters, 1.0)
    steps = [(1.5, middle - STEP_V), (2.3, middle), (3.1, middle + STEP_V), (3.9, middle)]
    for name in ("ine4", "ino3"):
        for time, volts in steps:
            levels[name] += [(time, levels[name][-1][1]), (time + 0.005, volts)]
    tie_start, tie_end = 4.2, 4.2 + TIE_START_V / TIE_RATE * 1e6
    for name in ("ine3", "ino4"):
        levels[name] += [(3.9, levels[name][-1][1]), (3.905, middle - TIE_START_V), (tie_start, middle - TIE_START_V),
                         (tie_end, middle)]
    control = supply_and_control(en=f"pwl(0 0 {edge(0.2, 0, '{vdd}')})", rst="{vdd}", sel="0", smp="0", az="0",
                                 clock="0")
    even = [f"ine{index}" for index in range(8)]
    odd = [f"ino{index}" for index in range(8)]
    names = []
    measures = []
    for step, at in zip(STEPS, (2.25, 3.05, 3.85)):
        for node in even + odd + ["y_e", "y_o"]:
            measures.append(f"meas tran {node}_{step} find v({node}) at={at}u")
            names.append(f"{node}_{step}")
    measures += [
        f"meas tran t_tie_even when v(win_e3)=$&half rise=1 from={tie_start}u to={tie_end}u",
        f"meas tran t_tie_odd when v(win_o4)=$&half rise=1 from={tie_start}u to={tie_end}u",
        "meas tran tie_even_winner find v(ine4) at=$&t_tie_even",
        "meas tran tie_even_runner find v(ine3) at=$&t_tie_even",
        "meas tran tie_odd_winner find v(ino3) at=$&t_tie_odd",
        "meas tran tie_odd_runner find v(ino4) at=$&t_tie_odd",
        f"meas tran lines_before find v(win_e3) at={tie_start}u",
        f"meas tran lines_before_odd find v(win_o4) at={tie_start}u",
    ]
    names += ["tie_even_winner", "tie_even_runner", "tie_odd_winner", "tie_odd_runner", "runner_low"]
    return f"""Winner-take-all block run: follower levels and tie band at the flip's level
.include {header}
.include {netlist}
{control}
* INPUTS
* every input at the CDS level of a spot at {FLIP_SPOT}; the two winners step
* {STEP_V * 1000:.0f} mV either side, then input 3 of the even group and input 4 of the
* odd group ramp up to their winner at {TIE_RATE / 1000:.0f} mV/us
{level_sources(levels)}

* CORE AND ITS LOAD
{core_instance(even, odd)}xclip vdd 0 vbn en_b y_e y_o clip clip

.control
save {' '.join(even + odd)} y_e y_o win_e3 win_o4
tran 2n {tie_end + 0.1:.4f}u 0 5n
let half = {parameters['vdd'] / 2}
{chr(10).join(measures)}
* the runner-ups' lines must be low before their ramps start
let runner_low = (lines_before lt half) * (lines_before_odd lt half)
print {' '.join(names)}
.endc
.end
""", names


def comparator_deck(header, netlist, parameters):
    """y_O - y_E ramped through zero at the flip's level with the comparator clocked at 10 MHz."""
    middle = cds_level(parameters, profile(8, FLIP_SPOT))
    start = 1.5
    end = start + CMP_SPAN_V / CMP_RATE * 1e6
    levels = flip_inputs(parameters, 1.0)
    for name, sign in (("ino3", 1), ("ine4", -1)):
        low = middle - sign * CMP_SPAN_V / 4
        high = middle + sign * CMP_SPAN_V / 4
        levels[name] += [(start, low), (end, high)]
    control = supply_and_control(en=f"pwl(0 0 {edge(0.2, 0, '{vdd}')})", rst="{vdd}", sel="0", smp="0", az="0",
                                 clock="pulse(0 {vdd} 0.95u 2n 2n 48n 100n)")
    even = [f"ine{index}" for index in range(8)]
    odd = [f"ino{index}" for index in range(8)]
    return f"""Comparator block run: trip of y_O against y_E at the flip's level
.include {header}
.include {netlist}
{control}
* INPUTS
* every input at the CDS level of a spot at {FLIP_SPOT}; the two winners move apart
* symmetrically, the odd one up, so that y_O - y_E ramps at {CMP_RATE / 1000:.0f} mV/us
{level_sources(levels)}

* CORE AND ITS LOAD
{core_instance(even, odd)}xclip vdd 0 vbn en_b y_e y_o clip clip

* DECISION READOUT
* dec can spike for a nanosecond at a clock edge, so it is read through a 10 ns
* filter that loads nothing
bread held 0 v=v(dec)
rread held held_f 10k
cread held_f 0 1p

.control
save held_f y_e y_o
* 0.5 ns steps, as in the decide bench
tran 1n {end + 0.2:.4f}u 0 0.5n
let half = {parameters['vdd'] / 2}
meas tran dec_start find v(held_f) at={start - 0.01}u
meas tran dec_end find v(held_f) at={end + 0.15:.4f}u
meas tran t_flip when v(held_f)=$&half rise=1 from={start}u
* the decision that set dec was taken at the last clock edge before t_flip
let t_edge = 0.95e-6 + 100e-9 * floor((t_flip - 0.95e-6) / 100e-9)
let t_before = t_edge - 1e-9
let t_earlier = t_edge - 101e-9
meas tran yo_edge find v(y_o) at=$&t_before
meas tran ye_edge find v(y_e) at=$&t_before
meas tran yo_earlier find v(y_o) at=$&t_earlier
meas tran ye_earlier find v(y_e) at=$&t_earlier
let started_low = dec_start lt half
let ended_high = dec_end gt half
let diff_edge = yo_edge - ye_edge
let diff_earlier = yo_earlier - ye_earlier
print started_low ended_high diff_edge diff_earlier
.endc
.end
""", ["started_low", "ended_high", "diff_edge", "diff_earlier"]


def clip_deck(header, netlist, parameters):
    """Each group's winner ramped in turn from the readout's vref + 0.2 V to the supply, as in the clip bench."""
    vdd, vref = parameters["vdd"], parameters["vref"]
    start = 1.0
    span = vdd - vref - 0.2
    t_even = start + span / CLIP_RATE * 1e6
    t_odd = 2 * start + span / CLIP_RATE * 1e6
    t_end = t_odd + span / CLIP_RATE * 1e6
    levels = {}
    rest = [(0, vref + 0.15)]
    for index in range(8):
        levels[f"ine{index}"] = rest
        levels[f"ino{index}"] = rest
    levels["ine4"] = [(0, vref + 0.2), (start, vref + 0.2), (t_even, vdd), (t_even + 0.01, vref + 0.3)]
    levels["ino3"] = [(0, vref + 0.3), (t_even + 0.5, vref + 0.3), (t_even + 0.51, vref + 0.2), (t_odd, vref + 0.2),
                      (t_end, vdd)]
    control = supply_and_control(en=f"pwl(0 0 {edge(0.2, 0, '{vdd}')})", rst="{vdd}", sel="0", smp="0", az="0",
                                 clock="0")
    even = [f"ine{index}" for index in range(8)]
    odd = [f"ino{index}" for index in range(8)]
    quiet_even = start + 0.05 / CLIP_RATE * 1e6
    quiet_odd = t_odd + 0.05 / CLIP_RATE * 1e6
    return f"""Clipped-winner block run: flag trip and winner-take-all ceiling
.include {header}
.include {netlist}
{control}
* INPUTS
* each group's winner (input 4 even, input 3 odd) ramps in turn from vref + 0.2 V
* to the supply at {CLIP_RATE / 1e6:.1f} V/us while the other group's sits 0.3 V above vref;
* the runners-up are at vref + 0.15 V
{level_sources(levels)}

* CORE AND FLAG
{core_instance(even, odd)}xclip vdd 0 vbn en_b y_e y_o clip clip

.control
save clip ine4 ino3 y_e y_o
tran 2n {t_end:.4f}u 0 20n
let half = {vdd / 2}
meas tran t_trip_even when v(clip)=$&half rise=1 from={start}u to={t_even:.4f}u
meas tran t_trip_odd when v(clip)=$&half rise=1 from={t_odd:.4f}u to={t_end:.4f}u
meas tran trip_even find v(ine4) at=$&t_trip_even
meas tran trip_odd find v(ino3) at=$&t_trip_odd
meas tran top_even find v(y_e) at={t_even - 0.005:.4f}u
meas tran top_odd find v(y_o) at={t_end - 0.005:.4f}u
* the flag must be low while each winner passes vref + 0.25 V
meas tran quiet_even find v(clip) at={quiet_even:.4f}u
meas tran quiet_odd find v(clip) at={quiet_odd:.4f}u
let quiet = (quiet_even lt half) * (quiet_odd lt half)
print trip_even trip_odd top_even top_odd quiet
.endc
.end
""", ["trip_even", "trip_odd", "top_even", "top_odd", "quiet"]


# RUNS

def run_decks(folder, decks):
    """Run (name, text) decks, two at a time, and return each one's figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    def run(item):
        name, (text, names) = item
        (folder / f"{name}.spice").write_text(text)
        with (folder / f"{name}.log").open("w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise ModelError(f"{name} run failed (exit {done.returncode}), see {folder / name}.log")
        return name, read_figures(folder / f"{name}.log", names)

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        return dict(pool.map(run, decks.items()))


def read_figures(path, names):
    """Figures printed by a block run; any error in the log, or a value missing or printed unlike a number, fails."""
    if not path.is_file():
        raise ModelError(f"no result file {path}")
    text = path.read_text(errors="replace")
    trouble = re.search(r"(?mi)^.*(\berror\b|failed|aborted|timestep too small|no such vector).*$", text)
    if trouble:
        raise ModelError(f"{path.name}: {trouble[0].strip()}")
    figures = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{name}\s*=\s*(.*?)\s*$", text)
        if not lines:
            raise ModelError(f"{path.name}: {name} was not printed")
        if not re.fullmatch(NUMBER, lines[-1]):
            raise ModelError(f"{path.name}: {name} = {lines[-1]} is not a number")
        value = float(lines[-1])
        if not math.isfinite(value):
            raise ModelError(f"{path.name}: {name} = {lines[-1]} is not a number")
        figures[name] = value
    return figures


def readout_parameters(figures, vdd):
    swing = [figures[f"pd_ref{index}"] - figures[f"pd_sig{index}"] for index in range(len(LIGHTS))]
    drop = [figures[f"col_ref{index}"] - figures[f"col_sig{index}"] for index in range(len(LIGHTS))]
    out = [figures[f"out{index}"] for index in range(len(LIGHTS))]
    lit = swing[PEAK] - swing[DARK]
    if lit <= 0 or drop[PEAK] == drop[DARK]:
        raise ModelError(f"readout: no signal at the peak (pd swing {lit:.4g} V)")
    parameters = {
        "vdd": vdd,
        "pd_slew": lit / SIGNAL_US / (LIGHTS[PEAK] - LIGHTS[DARK]),
        "dark_slew": swing[DARK] / SIGNAL_US,
        "col_reset": figures["col_reset"],
        "follower_gain": (drop[PEAK] - drop[DARK]) / lit,
        "vref": figures["vref_v"],
        "cds_gain": (out[PEAK] - out[DARK]) / (drop[PEAK] - drop[DARK]),
        "cds_ceiling": max(out[BRIGHT], out[STRONG]),
    }
    parameters["cds_offset"] = out[DARK] - parameters["vref"] - parameters["cds_gain"] * drop[DARK]
    if parameters["cds_ceiling"] <= out[PEAK]:
        raise ModelError(f"readout: bright light gave {out[BRIGHT]:.4f} and {out[STRONG]:.4f} V, "
                         f"not above the peak's {out[PEAK]:.4f} V")
    # the two channels between dark and peak show how far a straight line misses
    fit = [abs(cds_level(parameters, LIGHTS[index]) - out[index]) for index in (NEIGHBOUR, FLIP)]
    return parameters, {"fit": max(fit), "fall": parameters["cds_ceiling"] - out[STRONG]}


def wta_parameters(figures, vref):
    if figures["runner_low"] != 1:
        raise ModelError("wta: a runner-up's line was hot before its ramp")
    bands = [figures["tie_even_winner"] - figures["tie_even_runner"],
             figures["tie_odd_winner"] - figures["tie_odd_runner"]]
    parameters = {"tie_band": max(bands)}
    if parameters["tie_band"] <= 0:
        raise ModelError(f"wta: tie band {parameters['tie_band'] * 1000:.2f} mV")

    # The runner-ups already lift y in this run. Gain and offset are referred
    # to the soft maximum of the inputs, so that the model does not add the
    # lift a second time.
    width = slope(parameters["tie_band"])
    for group, prefix, y in (("even", "ine", "y_e"), ("odd", "ino", "y_o")):
        soft = {step: soft_maximum([figures[f"{prefix}{index}_{step}"] for index in range(8)], width)
                for step in STEPS}
        rise = soft["high"] - soft["low"]
        if rise <= 0:
            raise ModelError(f"wta: the {group} winner did not step up")
        gain = (figures[f"{y}_high"] - figures[f"{y}_low"]) / rise
        parameters[f"wta_gain_{group}"] = gain
        parameters[f"wta_offset_{group}"] = figures[f"{y}_mid"] - vref - gain * (soft["mid"] - vref)
    return parameters


def comparator_parameters(figures):
    if figures["started_low"] != 1 or figures["ended_high"] != 1:
        raise ModelError("comparator: the trip lies outside the ramp")
    # the trip lies between the last edge that decided low and the first that decided high
    return {"cmp_offset": (figures["diff_edge"] + figures["diff_earlier"]) / 2}


def clip_parameters(figures):
    if figures["quiet"] != 1:
        raise ModelError("clip: the flag was already up 0.25 V above vref")
    return {"clip_trip_even": figures["trip_even"], "clip_trip_odd": figures["trip_odd"],
            "y_ceiling_even": figures["top_even"], "y_ceiling_odd": figures["top_odd"]}


def model_y(parameters, references, columns):
    """The larger y of the model with its CDS outputs taken from these reset samples and column levels."""
    vref = parameters["vref"]
    outputs = [min(vref + parameters["cds_gain"] * (reference - column) + parameters["cds_offset"],
                   parameters["cds_ceiling"]) for reference, column in zip(references, columns)]
    width = slope(parameters["tie_band"])
    levels = []
    for parity, group in enumerate(("even", "odd")):
        soft = soft_maximum(outputs[parity::2], width)
        y = vref + parameters[f"wta_gain_{group}"] * (soft - vref) + parameters[f"wta_offset_{group}"]
        levels.append(min(y, parameters[f"y_ceiling_{group}"]))
    return max(levels)


def level_parameters(nominal, bright, parameters):
    """LevelTrip from the nominal light, StopDelayNs from thirty times it, both through the model's own CDS and y."""
    half = parameters["vdd"] / 2
    for light, figures in ((TRIP_LIGHT, nominal), (STOP_LIGHT, bright)):
        if figures["level_before"] >= half:
            raise ModelError(f"level at {light:g} times the light: level was already high at arming")
        if max(figures["t_smp"], figures["t_smp_b"]) >= SMP_END_US * 1e-6:
            raise ModelError(f"level at {light:g} times the light: level did not end the exposure")

    def sampled_y(figures, back):
        references = [figures[f"col_ref{index}"] for index in range(16)]
        return model_y(parameters, references, [figures[f"col{index}_back{back}"] for index in range(16)])

    # The trip is the model's y from the columns at the moment level rose, so
    # that at the nominal light the model's level rises at the same signal.
    trip = sampled_y(nominal, 0)

    # At thirty times the light the CDS outputs, y and the level cell lag the
    # columns by tens of nanoseconds. The model has no such lag, so the stop
    # delay is taken from its own crossing of the trip, and carries the lag.
    samples = [(bright["t_level"] - back * LOOKBACK_NS * 1e-9, sampled_y(bright, back))
               for back in range(LOOKBACKS, -1, -1)]
    crossing = None
    for (early, below), (late, above) in zip(samples, samples[1:]):
        if below < trip <= above:
            crossing = early + (trip - below) / (above - below) * (late - early)
            break
    if crossing is None:
        raise ModelError(f"level at {STOP_LIGHT:g} times the light: the model's y does not cross the trip in the "
                         f"{LOOKBACKS * LOOKBACK_NS} ns before level rose")

    stop = max(bright["t_smp"], bright["t_smp_b"])
    found = {"level_trip": trip - parameters["vref"], "stop_delay": (stop - crossing) * 1e9}
    checks = {
        "cell_trip": nominal["vlevel_level"] - nominal["vref_level"],
        "level_delay": (bright["t_level"] - crossing) * 1e9,
        "gate_delay": (stop - bright["t_level"]) * 1e9,
        "nominal_gate_delay": (max(nominal["t_smp"], nominal["t_smp_b"]) - nominal["t_level"]) * 1e9,
    }
    return found, checks


def block_folder(folder):
    return Path(folder).resolve() / "model_blocks"


def run_blocks(folder, header, netlist, vdd, photodiode=PHOTODIODE):
    """Run the block decks in folder/model_blocks: readout and level first, then the runs at the readout's levels."""
    blocks = block_folder(folder)
    first = run_decks(blocks, {"readout": readout_deck(header, netlist, photodiode),
                               "level_nominal": level_deck(header, netlist, vdd, TRIP_LIGHT, 0, photodiode),
                               "level_bright": level_deck(header, netlist, vdd, STOP_LIGHT, LOOKBACKS, photodiode)})
    readout = readout_parameters(first["readout"], vdd)[0]
    run_decks(blocks, {"wta": wta_deck(header, netlist, readout),
                       "comparator": comparator_deck(header, netlist, readout),
                       "clip": clip_deck(header, netlist, readout)})


def parameters_from_logs(folder, vdd):
    """Every model parameter from the logs in folder/model_blocks, and the checks of the readout and level runs."""
    blocks = block_folder(folder)
    readout, checks = readout_parameters(read_figures(blocks / "readout.log", readout_deck("", "")[1]), vdd)
    parameters = dict(readout)
    parameters.update(wta_parameters(read_figures(blocks / "wta.log", wta_deck("", "", readout)[1]),
                                     readout["vref"]))
    parameters.update(comparator_parameters(read_figures(blocks / "comparator.log",
                                                         comparator_deck("", "", readout)[1])))
    parameters.update(clip_parameters(read_figures(blocks / "clip.log", clip_deck("", "", readout)[1])))
    nominal, bright = (read_figures(blocks / f"level_{name}.log", level_deck("", "", vdd, light, lookbacks)[1])
                       for name, light, lookbacks in (("nominal", TRIP_LIGHT, 0), ("bright", STOP_LIGHT, LOOKBACKS)))
    level, level_checks = level_parameters(nominal, bright, parameters)
    parameters.update(level)
    checks.update(level_checks)
    return parameters, checks


def corner_parameters(folder):
    """Block runs at the corner that signoff sets; the parameters and the checks of the readout and level runs."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        raise ModelError(f"signoff environment incomplete: {missing}") from None
    run_blocks(folder, header, netlist, vdd)
    return parameters_from_logs(folder, vdd)


def extract(folder):
    return corner_parameters(folder)[0]


# MODEL IN ICARUS

def parameter_file(parameters, path):
    settings = [f".{MODEL_NAMES[name]}({value:.9g})" for name, value in parameters.items() if name in MODEL_NAMES]
    path.write_text("`define SPOTLOC_PARAMETERS " + ", ".join(settings) + "\n")


def run_model(parameters, folder, plusargs):
    """Compile the macro with these parameters and run the sweep bench; returns its output."""
    work = Path(folder).resolve() / "model_sim"
    work.mkdir(parents=True, exist_ok=True)
    parameter_file(parameters, work / "spotloc_parameters.svh")
    image = work / "sweep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "spotloc_sweep", "-I", str(work), "-o", str(image)]
                              + [str(path) for path in RTL], capture_output=True, text=True)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise ModelError(f"model compile failed, see {work / 'compile.log'}")
    done = subprocess.run(["vvp", "-n", str(image)] + [f"+{arg}" for arg in plusargs], capture_output=True,
                          text=True, cwd=work)
    (work / f"{'_'.join(plusargs)}.log").write_text(done.stdout + done.stderr)
    if done.returncode == 0 and re.search(r"(?m)^FAIL n_I ", done.stdout) and "FAIL no" not in done.stdout:
        raise NoFlip(f"no delta flip between the model's fixes at the bracket's ends, see {work}")
    if done.returncode != 0 or "FAIL" in done.stdout:
        raise ModelError(f"model run {' '.join(plusargs)} failed, see {work}")
    return done.stdout


def model_value(text, name):
    found = re.findall(rf"(?m)^{name} = ({NUMBER})$", text)
    if len(found) != 1:
        raise ModelError(f"model printed {name} {len(found)} times")
    return float(found[0])


def model_flip(parameters, folder):
    """Spot position near 7.5 pixels where the model's n_I steps from 14 to 15, to 0.001 pixel."""
    return model_value(run_model(parameters, folder, ["flip"]), "flip_px")


def clip_light(parameters, folder):
    """Light, in units of the nominal spot, at which the clipped-winner flag rises for a spot on a pixel."""
    return model_value(run_model(parameters, folder, ["clip"]), "clip_light")


def sweep_misses(parameters, folder):
    """Positions 1.0 to 14.0 in 0.1 steps, more than 0.15 pixel from a bin edge, with a wrong n_I or error set."""
    text = run_model(parameters, folder, ["sweep"])
    results = re.findall(r"(?m)^fix (\d+) (\d+) ([01]) ([01])$", text)
    tenths = [int(tenth) for tenth, _, _, _ in results]
    if tenths != list(range(10, 141)):
        raise ModelError(f"model sweep returned {len(results)} of 131 fixes")
    misses = []
    for tenth, code, error, _ in results:
        tenth = int(tenth)
        if tenth % 5 in (2, 3) and (int(code) != 2 * tenth // 10 or error == "1"):
            misses.append((tenth / 10, int(code), int(error)))
    return misses


def auto_misses(parameters, folder):
    """The sweep's counted positions in auto mode at each of AUTO_LIGHTS, with a wrong n_I or error set."""
    text = run_model(parameters, folder, ["auto"])
    results = re.findall(rf"(?m)^auto ({NUMBER}) (\d+) (\d+) ([01]) ([01]) (\d+)$", text)
    expected = [(light, tenth) for light in AUTO_LIGHTS for tenth in range(10, 141) if tenth % 5 in (2, 3)]
    if [(float(light), int(tenth)) for light, tenth, *_ in results] != expected:
        raise ModelError(f"model auto sweep returned {len(results)} of {len(expected)} fixes")
    misses = []
    for light, tenth, code, error, _, expo in results:
        if int(code) != 2 * int(tenth) // 10 or error == "1":
            misses.append((float(light), int(tenth) / 10, int(code), int(error), int(expo)))
    return misses


def expo_lights():
    """0.03 to 300 times the light in steps of 1, 1.5, 2, 3, 5 and 7 a decade, as the sweep bench takes them."""
    return [step * 10.0 ** decade for decade in range(-2, 3) for step in (1.0, 1.5, 2.0, 3.0, 5.0, 7.0)
            if 0.0299 < step * 10.0 ** decade < 300.1]


def expo_table(parameters, folder):
    """expo, n_I, error and bright in auto mode against the light, at 7.3 pixels."""
    text = run_model(parameters, folder, ["expo"])
    rows = re.findall(rf"(?m)^expo ({NUMBER}) ({NUMBER}) (\d+) (\d+) ([01]) ([01])$", text)
    lights = expo_lights()
    if len(rows) != len(lights) or any(abs(float(row[1]) / light - 1) > 0.01 for row, light in zip(rows, lights)):
        raise ModelError(f"model exposure sweep returned {len(rows)} of {len(lights)} lights")
    return [(float(light), int(expo), int(code), int(error), int(bright))
            for _, light, expo, code, error, bright in rows]


# BENCH

def bench_figures(parameters, checks, misses, auto, flip, light):
    """What the bench prints; where the groups differ, the worse of the two."""
    return {
        "misses": misses,
        "auto_misses": auto,
        "flip_px": flip,
        "clip_light": light,
        "swing_mv": parameters["pd_slew"] * EXPOSURE_US * 1000,
        "dark_mv_per_us": parameters["dark_slew"] * 1000,
        "follower_gain": parameters["follower_gain"],
        "col_reset_v": parameters["col_reset"],
        "vref_v": parameters["vref"],
        "cds_gain": parameters["cds_gain"],
        "cds_offset_mv": parameters["cds_offset"] * 1000,
        "cds_ceiling_v": parameters["cds_ceiling"],
        "cds_fit_mv": checks["fit"] * 1000,
        "cds_fall_mv": checks["fall"] * 1000,
        "wta_gain_even": parameters["wta_gain_even"],
        "wta_gain_odd": parameters["wta_gain_odd"],
        "wta_offset_even_mv": parameters["wta_offset_even"] * 1000,
        "wta_offset_odd_mv": parameters["wta_offset_odd"] * 1000,
        "y_ceiling_v": min(parameters["y_ceiling_even"], parameters["y_ceiling_odd"]),
        "tie_band_mv": parameters["tie_band"] * 1000,
        "cmp_offset_mv": parameters["cmp_offset"] * 1000,
        "clip_trip_v": min(parameters["clip_trip_even"], parameters["clip_trip_odd"]),
        "level_trip_mv": parameters["level_trip"] * 1000,
        "stop_delay_ns": parameters["stop_delay"],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise ModelError("SIGNOFF_DIR is not a folder")
    with (folder / "model.log").open("w") as log:
        parameters, checks = corner_parameters(folder)
        for name, value in parameters.items():
            log.write(f"{name} {value:.6g}\n")
        log.write(f"straight-line miss of the CDS output between dark and peak {checks['fit'] * 1000:.2f} mV\n")
        log.write(f"fall of the CDS output from its ceiling to ten times the light {checks['fall'] * 1000:.2f} mV\n")
        log.write(f"level cell reference above vref {checks['cell_trip'] * 1000:.2f} mV\n")
        log.write(f"at {STOP_LIGHT:g} times the light, the model's crossing to level {checks['level_delay']:.2f} ns "
                  f"and level to both gates off {checks['gate_delay']:.2f} ns\n")
        log.write(f"at {TRIP_LIGHT:g} times the light, level to both gates off {checks['nominal_gate_delay']:.2f} ns\n")
        misses = sweep_misses(parameters, folder)
        for position, code, error in misses:
            log.write(f"miss at {position:.1f}: n_I {code}, error {error}\n")
        auto = auto_misses(parameters, folder)
        for light, position, code, error, expo in auto:
            log.write(f"miss in auto mode at {light:g} times the light and {position:.1f}: n_I {code}, "
                      f"error {error}, expo {expo}\n")
        log.write("light expo n_I error bright, auto mode at 7.3\n")
        for row in expo_table(parameters, folder):
            log.write("{:g} {} {} {} {}\n".format(*row))
        # A circuit that moves the model far enough leaves no flip in the
        # bracket. That is a result of the model, so the misses still count.
        try:
            flip = model_flip(parameters, folder)
        except NoFlip as missing:
            log.write(f"{missing}\n")
            flip = None
        light = clip_light(parameters, folder)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        log.write(f"CPU of the simulations {used.ru_utime + used.ru_stime:.1f} s\n")

    figures = bench_figures(parameters, checks, len(misses), len(auto), flip, light)
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
