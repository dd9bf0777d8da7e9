# Spot locator slice

A hard macro in SKY130 that finds the centre of a light spot on a row of 16 photodiode pixels to half a pixel, at 50k fixes/s, from 1.62 to 1.98 V and -20 to 85 C. Each pixel is a 3T APS read by its own switched-capacitor CDS stage. The even pixels feed one 8-input winner-take-all and the odd pixels a second one, and a StrongARM comparator decides which group's winner is brighter. A SystemVerilog controller sequences the fix, encodes the two winners' lines and forms the result

    n_C = n_E + n_O,   delta = n_C[0] xor dec,   n_I = 2 n_C + delta

where dec is 1 when the odd winner is brighter. n_I runs from 0 to 29, and the ideal result is floor(2x) for a spot at x. A beta-multiplier bias serves every block, and every block is off in sleep.

A clipped-winner flag watches both winner-take-alls. It rises while a winner's input device still has about 70 mV before it leaves saturation, before y has lost more than a few millivolts of the difference between the groups. The controller then sets error (n_i reads 31) and its output bright. In the dark no line is hot and error is set too.

In auto mode the light ends the exposure. A level cell compares the larger winner with vlevel = vref + 0.132 vdd, a tap of the vref divider, and once the controller has armed it, level opens the CDS sampling switches through the drivers at once. Every fix then ends with the brightest winner near the same level, so the ideal bin holds from 0.1 to 30 times the nominal light. The controller reports the exposure (expo, in clocks) with n_i, and sets bright and error when the exposure was too short to trust.

```
  pd[15:0]     16 x pixel ──col──> 16 x cds ──out[even]──> wta8 (even) ──y_e──┐   win_e[7:0]
  (photodiodes)   (3T APS)         (offset-free SC CDS)     ──out[odd]───> wta8 (odd)  ──y_o──┤   win_o[7:0]
                                                                           strongarm ──> dec  (drawn core)
                                                              y_e, y_o ──> clip ──> clip
                                                              y_e, y_o ──> level ──> level (stops smp when armed)
       bias (beta multiplier, start-up, vbn, vref, vlevel) ──> every block
       drivers <── en rst sel smp az arm cmp_clk <── spotloc_ctrl (SystemVerilog) ──> n_i[4:0] expo[8:0] valid busy error bright
```

The two winner-take-alls and the comparator are drawn in Magic as one core cell (180 x 48.6 um), and every bench simulates its netlist extracted from that layout. The other blocks are simulated from their xschem schematics with estimated wire loads.

## Results

Every figure below comes from the whole sign-off run in CI of this revision (`bash .ci/run` on a clean clone, which runs `make test`: the measure tests, then `signoff run -j 8 signoff/core.toml` and `signoff run -j 8 signoff/spotloc.toml`). The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, passives high) and ff_hot (1.98 V, 85 C, passives low). In the last column, "core" means the core's extracted netlist, alone or inside the slice with the other blocks from their schematics.

| Row | Limit | Worst | Where | Margin | From |
|---|---|---|---|---|---|
| n_I against the ideal bin, 8 positions, typical | 0 bins | 0 | all 8 | 0 | core in the slice |
| n_I against the ideal bin, 8 positions, every corner | 0 bins | 0 | all 24 | 0 | core in the slice |
| power-down release to valid n_I | 20 us | 13.7 us | every run | 6.3 us | core in the slice |
| active power, typical | 0.9 mW | 0.228 mW | tt, 6.8 | 0.67 mW | core in the slice |
| core decides 15 mV, both signs, 20 samples | 2 of 2 | 2 of 2 | every corner | 0 | core alone |
| fixed pattern after CDS, 5 samples | 5 mV rms | 0.84 mV | ff_hot | 4.16 mV | core in the slice |
| bias settling from power-down release, to 2 % | 2 us | 0.90 us | ss_cold | 1.10 us | schematic |
| I_REF 2 us after release, from zero current | 2 uA | 5.05 uA | ss_cold | 3.05 uA | schematic |
| CDS loop phase margin | 60 deg | 85.4 deg | tt | 25.4 deg | schematic, core as load |
| WTA output loop phase margin | 45 deg | 59.8 deg | ff_hot | 14.8 deg | core |
| dark sleep current | 5 uA | 0.057 uA | ff_hot | 4.94 uA | core in the slice |
| 5 us exposure at doubled light (stretch) | 0 bins | 0 | all 24 | 0 | core in the slice |
| fix time with 5 us exposure (stretch) | 10 us | 8.7 us | every run | 1.3 us | core in the slice |
| sleep current (stretch) | 1 uA | 0.057 uA | ff_hot | 0.94 uA | core in the slice |
| core offset sigma, 20 samples (stretch) | 3 mV | 2.07 mV | ff_hot | 0.93 mV | core alone, bias cell |
| spot on a pixel centre (3.0, 8.0): n_I within one bin | 1 bin | 1 | every corner | 0 | core in the slice |
| spot on a pixel centre: no error | 0 | 0 | every corner | 0 | core in the slice |
| n_I at 7.3, 5 mismatch samples of the whole slice | 0 bins | 0 | all 15 | 0 | core in the slice |
| hot lines with every input at vref, 20 samples | 0 | 0 | all 60 | 0 | core alone |
| headroom of the winner's input device at the flag, 20 samples | 10 mV | 31.6 mV | ff_hot | 21.6 mV | core, clip and bias schematic |
| fixes more than one bin off with error low, 3 and 10 times the light | 0 | 0 | all 12, 4.2 and 7.8 | 0 | core in the slice |
| model: positions off the ideal bin, 1.0 to 14.0 in 0.1 steps | 0 | 0 | every corner | 0 | model, parameters from block runs with the core |
| model's delta flip against the transistors', typical | 0.05 pixel | 0.0027 pixel | tt | 0.047 pixel | model, and core in the slice |
| controller bench around the model | 0 checks | 0 | 573 fixes | 0 | model and controller RTL |
| controller outputs unknown after reset | 0 | 0 | | 0 | controller RTL |
| violations after the stock flow | 0 | 0 | | 0 | controller, routed |
| setup slack, slow and fast corners, 5 % derate | 0 ns | 43.5 ns | slow | 43.5 ns | controller, routed |
| hold slack, slow and fast corners, 5 % derate | 0 ns | 0.164 ns | fast | 0.164 ns | controller, routed |

The six rows from "spot on a pixel centre" to "fixes more than one bin off" are the project's own. The core's own configuration (`signoff/core.toml`) ends in SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 212 devices and 40 ports, the extracted decide row at every corner, and its planted layout fault caught. The whole slice (`signoff/spotloc.toml`) ends in SIGNOFF PASS too, with its three planted faults caught: the CDS feedback switch on the wrong phase (fpn fails), the CDS feedback capacitor at half its area (the model's CDS gain reads 1.81 and model_exact fails) and the autozero held one clock too long (the logic bench fails).

### Decision margin

The offset bench ramps the two winners apart at 5 mV/us with the comparator clocked at 10 MHz, so each decision resolves 0.5 mV, and reads the trip of the whole core with the comparator's own kickback on y_e and y_o. Over the 20 samples of the decide row:

| Corner | Sigma | Worst offset | 15 mV in sigmas |
|---|---|---|---|
| tt | 1.87 mV | -4.0 mV | 8.0 |
| ss_cold | 1.88 mV | -4.5 mV | 8.0 |
| ff_hot | 2.07 mV | -4.0 mV | 7.2 |

The winner-take-alls contribute about 1.9 to 2.0 mV of it and the comparator 0.7 to 1.0 mV. The bench now runs the slice's own bias cell, whose unit current is 0.77 uA at ss_cold and 1.36 uA at ff_hot, where it used an ideal 1 uA source before. With that source the extracted core gave 3.39 mV at ff_hot. The bias cell's devices also change the order in which the mismatch is drawn, so part of that difference is the spread of a 20-sample sigma. The stretch row is now met at every corner.

### Strong light

The bench photodiode runs from dark to ten times the nominal light. With the block runs of the model, the flag rises for a spot on a pixel centre at 1.42 times the nominal light at ss_cold, 1.64 times at tt and 1.67 times at ff_hot, and from there the fix ends in error with bright set. Up to that light Delta is decided by the light. At three and ten times the light all twelve fixes of the bright_silent row (three corners, 4.2 and 7.8) ended in error with bright set, as did twelve fixes at 5.01 and 5.2 pixels with 2.5 and 4 times the light at the three corners, run outside CI. Over the 20 samples of the clip row the winner's input device keeps at least 31.6 mV when the flag rises.

### Core layout

![core layout](doc/core_layout.png)

The sixteen input devices of both winner-take-alls form one interdigitated row (even and odd alternating in pixel order, a dummy at each end) with the two followers side by side at its centre, each input's three mirror devices are stacked above it, and the comparator's input pair is placed A B B A between dummies. From the extraction by `signoff extract signoff/core.toml core`, y_e and y_o carry about 55 fF of wiring each inside the winner-take-all array and couple 0.045 and 0.035 fF to cmp_clk, which with about 0.25 pF on each line makes a difference in clock kick of under 0.1 mV. The picture is drawn by `layout/plot.py` from `build/layout/core.gds`.

### Model and controller

The real-number model (`model/spotloc_model.sv`) follows the slice from the photodiodes to dec and clip, and `model/spotloc_macro.sv` joins it to the controller. Its parameters come from four block runs of the transistor cells, with the extracted core, at the same corner, made by the model bench in every sign-off run (`model/README.md`). With them the model puts every position from 1.0 to 14.0 pixels that lies more than 0.15 pixel from a bin edge into its ideal bin at all three corners. The flip bench bisects whole-slice fixes near 7.5 pixels at tt and brackets the transistor flip to 0.0125 pixel, between 7.4875 and 7.5000; the model's flip from the same corner's block runs is at 7.4965, 0.0027 pixel from the bracket's centre. The model's parameters at each corner are in the datasheet.

The controller's bench (`tb/spotloc_tb.sv`) runs 573 fixes through the model and checks every line clock by clock: the whole range in both exposure modes, dark, spots on pixel centres, every forced pattern of lines, a clipped winner, start during a fix, reset in every state and 20 back-to-back fixes at 100k fixes/s. It found one fault in the controller, a start raised in the last clocks of a fix that began a second fix at once, now fixed (see the failure notes). The reset test (`tb/reset_tb.sv`) leaves no output unknown. The stock OpenROAD flow (`flow/run.sh`, sky130hd) routes the controller with no violation in 326 cells (2467 um2 of cells on a 74.6 um square die), with 43.5 ns of setup slack at the slow corner (ss, 1.60 V, -40 C) and 0.164 ns of hold slack at the fast corner (ff, 1.95 V, -40 C), each timed alone with a 5 % derate. The kit has no Liberty at 1.98 V, so the fast corner is its fastest view. Its `make lvs` is not run, because it fails as installed, and no LVS of the controller is made.

### Datasheet

`doc/datasheet.rst` gives the design and its equations, the pins, the wake-up timing, the noise estimate at the decision, the sleep current by block, the light level at which the flag rises, and the main curves.

### Crossings

`make crossings` runs the block benches and two fixes at ss -20 C 1.98 V, ff 85 C 1.62 V, and ss and ff with the passives at the opposite corner. Every row held there; the figures are in `doc/crossings.rst`.

### Time

In the CI run of this revision one fix with the extracted core took 36 s on average (57 fix runs, eight runs at once on 8 cores), the model bench 75 to 79 s a corner, the flip search 4.0 minutes, the flow 2.2 minutes and the logic bench 19 s. The whole CI run took 19 minutes on this machine's 8 cores and 138 core-minutes (user and system time of the whole run), the fault phase (110 s) included, so a 2-core machine needs about 70 minutes. The two release runs took 2 and 20 minutes more.

## Getting started

On a machine with the tools below, from a fresh clone:

```
make fix SPOT=5.3    # netlists, controller image, core layout and one fix at tt
make test            # the measure tests and the whole sign-off; CI runs this through .ci/run
```

`make layout` draws the core into `build/layout/core.gds`. `make signoff` runs both sign-off configurations, and `make crossings` the crossing corners. Outside CI, `make noise` runs the noise estimate and `make plots` draws the datasheet's curves from the last `make signoff` (it installs matplotlib into a virtual environment under `build/`). `bash tb/run.sh` and `bash flow/run.sh` run the controller's bench and its flow alone.

The project needs these tools, found on PATH, and the sky130A kit under `PDK_ROOT` (default `/opt/pdk`):

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench over the corners and mismatch, checks the core's DRC and LVS, and judges each row. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`. |
| ngspice 45 with XSPICE and d_cosim (ivlng) | every bench |
| Icarus Verilog 13 with libvvp | the controller inside ngspice |
| xschem | netlists of the leaf cells |
| Magic, Netgen and KLayout | the core layout, its extraction, DRC and LVS |
| OpenROAD-flow-scripts with Yosys and OpenROAD (`FLOW_HOME`, default `/opt/orfs/flow`) | the controller's flow on sky130hd |
| Python 3 | the model bench, the flip search, the measure and model tests, the plots |

## Status

`signoff run signoff/core.toml` and `signoff run signoff/spotloc.toml` both end in `SIGNOFF PASS`, and so do `signoff run --release` on each (run on a clean clone of this revision after its CI run: every check passed, release true, nothing left out). `signoff/pending` holds no open item: every row and part of the specification is built and met, the stretch rows included.

What is not checked: no LVS of the controller's routed layout is made (the stock flow's `make lvs` fails as installed), the fast corner of the flow is the kit's fastest Liberty (1.95 V, -40 C) because it has none at 1.98 V, the noise is an estimate from `.noise` on the schematic core, and the model is compared with the transistors at the nominal light and at 0.25 to 0.3 times it, on nominal runs only.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (pixel, cds, wta8, strongarm, clip, bias, drivers), drawn, with their symbols |
| `spice/` | the levels above the leaves: `core.spice` (two wta8 and the strongarm) and `slice.spice` |
| `layout/` | `core.tcl` (top cell, `make layout`), `wta.tcl` and `strongarm.tcl` (its two parts), `plot.py` (the layout picture) |
| `rtl/` | the controller, `spotloc_ctrl.sv` |
| `benches/` | ngspice decks: fix, fast, decide, offset, dark, clip, fpn, wake, stab, sleep, noise; `flip.py`, the flip search; `benches/lib` holds the photodiode model, the shared fix body and the d_cosim wrapper |
| `model/` | the real-number model, its macro view with the controller, the sweep bench and the model bench with its block runs |
| `tb/` | the controller's self-checking bench, the reset test and their script |
| `flow/` | the stock OpenROAD flow of the controller: script, configuration and constraints |
| `tests/` | tests of the benches' own measures and of the model's parameter extraction on stand-in cells with known answers (`tests/cases`), and the planted faults (`tests/faults`) |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `crossings/` | the crossing corners, outside CI |
| `noise/` | the noise estimate's configuration, outside CI |
| `doc/` | datasheet, design review, failure notes, crossings, the plots and `plots.py`, which draws them |
