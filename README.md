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

Every figure below comes from the whole sign-off run in CI of this revision (`bash .ci/run` on a clean clone with an empty HOME, which runs `make test`: the measure tests, the model tests, then `signoff run -j 8 signoff/core.toml` and `signoff run -j 8 signoff/spotloc.toml`). The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, passives high) and ff_hot (1.98 V, 85 C, passives low). In the last column, "core" means the core's extracted netlist, alone or inside the slice, with every other block from its schematic and estimated wire loads; no other block is drawn yet.

| Row | Limit | Worst | Where | Margin | From |
|---|---|---|---|---|---|
| n_I against the ideal bin, 8 positions, typical | 0 bins | 0 | all 8 | 0 | core in the slice |
| n_I against the ideal bin, 8 positions, every corner | 0 bins | 0 | all 24 | 0 | core in the slice |
| power-down release to valid n_I | 20 us | 13.7 us | every run | 6.3 us | core in the slice |
| active power, typical | 0.9 mW | 0.238 mW | tt | 0.66 mW | core in the slice |
| core decides 15 mV, both signs, 20 samples, bias cell | 2 of 2 | 2 of 2 | every corner | 0 | core with the bias schematic |
| fixed pattern after CDS, 5 samples | 5 mV rms | 0.66 mV | ff_hot | 4.34 mV | core in the slice |
| bias settling from power-down release, to 2 % | 2 us | 1.03 us | ss_cold | 0.97 us | schematic |
| I_REF 2 us after release, from zero current | 2 uA | 5.05 uA | ss_cold | 3.05 uA | schematic |
| CDS loop phase margin, bias cell, core as load | 60 deg | 68.2 deg | ff_hot | 8.2 deg | schematic and core |
| WTA output loop phase margin, driven through the CDS | 45 deg | 60.7 deg | tt | 15.7 deg | schematic and core |
| dark sleep current, 15 to 20 us after a dark fix | 5 uA | 0.058 uA | ff_hot | 4.94 uA | core in the slice |
| 5 us exposure at doubled light (stretch) | 0 bins | 0 | all 24 | 0 | core in the slice |
| fix time with 5 us exposure (stretch) | 10 us | 8.7 us | every run | 1.3 us | core in the slice |
| sleep current after a dark fix (stretch) | 1 uA | 0.058 uA | ff_hot | 0.94 uA | core in the slice |
| core offset sigma, 20 samples (stretch) | 3 mV | 2.23 mV | ff_hot | 0.77 mV | core with the bias schematic |
| spot on a pixel centre (3.0, 8.0): n_I within one bin | 1 bin | 1 | every corner | 0 | core in the slice |
| spot on a pixel centre: no error | 0 | 0 | every corner | 0 | core in the slice |
| n_I at 7.3, 5 mismatch samples of the whole slice | 0 bins | 0 | all 15 | 0 | core in the slice |
| hot lines with every input at vref, 20 samples | 0 | 0 | all 60 | 0 | core with the bias schematic |
| headroom of the winner's input device at the flag, 20 samples | 10 mV | 52.1 mV | ss_cold | 42.1 mV | core, clip and bias schematic |
| y_e - y_o lost of a 50 mV lead when the flag rises, 20 samples | 10 mV | 5.5 mV | ff_hot | 4.5 mV | core, clip and bias schematic |
| fixes more than one bin off with error low, 3 and 10 times the light | 0 | 0 | all 12, 4.2 and 7.8 | 0 | core in the slice |
| fixed mode at 1.2, 1.4 and 1.6 times: off the bin without error and bright | 0 | 0 | all 12, ss_cold and ff_hot | 0 | core in the slice |
| auto mode, n_I against the ideal bin at 0.1 and 30 times the light | 0 bins | 0 | all 12, 4.2 and 7.8 | 0 | core in the slice |
| auto mode, n_I against the ideal bin at the nominal light | 0 bins | 0 | tt, 4.2 and 7.8 | 0 | core in the slice |
| auto mode, release to valid at the nominal light | 20 us | 11.6 us | tt | 8.4 us | core in the slice |
| auto mode, silent misses in the dark and at 100 and 150 times, 8.1 | 0 | 0 | all 9 | 0 | core in the slice |
| level trip, winner's input above vref, lower group, 20 samples | 0.19 to 0.30 V | 0.2162 / 0.2692 V | ss_cold / ff_hot | 26 / 31 mV | core, level, drivers and bias schematic |
| level trip, higher group, 20 samples | 0.30 V | 0.2750 V | ff_hot | 25 mV | core, level, drivers and bias schematic |
| stop delay, column crossing to both sampling gates off, 20 samples | 100 ns | 57.6 ns | ff_hot | 42.4 ns | core, pixel, cds, level, drivers and bias schematic |
| dark sleep current after a fix at the nominal light | 5 uA | 0.047 uA | ff_hot | 4.95 uA | core in the slice |
| the same (stretch) | 1 uA | 0.047 uA | ff_hot | 0.95 uA | core in the slice |
| model: positions off the ideal bin, 1.0 to 14.0 in 0.1 steps | 0 | 0 | every corner | 0 | model, parameters from block runs with the core |
| model in auto mode at 0.1, 0.3, 1, 3, 10 and 30 times | 0 | 0 | every corner | 0 | model, parameters from block runs with the core |
| model's delta flip against the transistors', typical | 0.05 pixel | 0.0027 pixel | tt | 0.047 pixel | model, and core in the slice |
| controller bench around the model | 0 checks | 0 | 672 fixes | 0 | model and controller RTL |
| controller outputs unknown after reset | 0 | 0 | | 0 | controller RTL |
| violations after the stock flow | 0 | 0 | | 0 | controller, routed |
| setup slack, slow and fast corners, 5 % derate | 0 ns | 42.9 ns | slow | 42.9 ns | controller, routed |
| hold slack, slow and fast corners, 5 % derate | 0 ns | 0.142 ns | fast | 0.142 ns | controller, routed |

The rows from "spot on a pixel centre" to the sleep current after a fix at the nominal light, and the model's auto-mode row, are the project's own. The whole slice (`signoff/spotloc.toml`) ends in SIGNOFF PASS, with its four planted faults caught: the CDS feedback switch on the wrong phase (fpn fails), the CDS feedback capacitor at half its area (model_exact fails), the autozero held one clock too long and arm raised on the edge on which az opens (the logic bench fails both). The core's own configuration (`signoff/core.toml`) ends in SIGNOFF OPEN: zero DRC errors in both decks, an LVS match and its planted layout fault caught, but its decide row now biases the core from the slice's bias cell, which has no layout yet, so signoff holds that row open. It is listed in `signoff/pending` and is met in all 60 samples on the bias cell's schematic. It closes when the bias is drawn.

### Decision margin

The offset bench ramps the two winners apart at 5 mV/us with the comparator clocked at 10 MHz, so each decision resolves 0.5 mV, and reads the trip of the whole core with the comparator's own kickback on y_e and y_o. Over the 20 samples of the decide row, with the slice's bias cell:

| Corner | Sigma | Worst offset | 15 mV in sigmas |
|---|---|---|---|
| tt | 1.90 mV | +4.5 mV | 7.9 |
| ss_cold | 1.96 mV | +3.5 mV | 7.7 |
| ff_hot | 2.23 mV | +6.0 mV | 6.7 |

The decide and stab benches now run the slice's bias cell too (0.77 uA a unit at ss_cold, 1.36 uA at ff_hot, where they used an ideal 1 uA). decide still decides every one of its 60 samples, and the smallest y_O - y_E at the decision went from 11.7 to 10.5 mV (a 15 mV step at the inputs). In stab the CDS now drives the real core. Its lit amplify phase fell from 85.4 to 60.1 degrees at ff_hot, because the winner-take-all's input device sits inside its own output loop, and a 60 fF capacitor on each CDS output brought it back to 68.2 degrees (see the failure notes and the design review). The level cell adds no load that differs between the groups, and its kick on y_e - y_o when it trips is at most 0.078 mV.

### Strong light

The clipped-winner flag now rises with at least 52 mV left on the winner's input device (20 samples, every corner), and at that point y_e - y_o has lost at most 5.5 mV of a 50 mV lead between the groups, so delta is decided by the light up to the flag. With the block runs of the model the flag rises for a spot on a pixel centre at 1.31 times the nominal light at ss_cold, 1.54 times at tt and 1.55 times at ff_hot. In the fixed mode 1.2 times gives the ideal bin at ss_cold and ff_hot, 1.4 times ends in error with bright at ss_cold and 1.6 times at ff_hot, and 3 and 10 times end in error with bright at every corner. These light figures hold at the three sign-off corners. At the skewed sf process corner (slow nfet, fast pfet) the flag rises below the nominal light, so fixed-mode fixes at the nominal light end in error with bright. The skewed corners are not sign-off corners, and no row runs them.

### Automatic exposure

In auto mode (controller input auto) the level cell ends the exposure when the larger winner passes vlevel = vref + 0.132 vdd (0.214 V above vref at ss_cold, 0.238 V at tt, 0.262 V at ff_hot), through a stop path in the drivers that the controller arms one clock after az opens. Input-referred, the trip lies 0.216 to 0.269 V above vref over 20 samples at every corner, and the stop takes at most 58 ns from the column crossing to both sampling gates off. expo reports the clocks that the CDS integrated. A fix at the nominal light takes 11.6 us at tt (expo 74). At 0.1 times the light the exposure reaches its 400-clock limit and the fix takes 43.7 us, and 50k fixes/s hold down to about half the nominal light. Above about 90 times the light the brightest pixels run out of range before az opens, level is first sampled high one clock after arming, and the fix ends in error with bright.

`make light` (outside CI) swept both modes from 0.03 to 300 times the nominal light at 4.2, 5.3, 6.8 and 7.8 pixels and the three corners, 216 fixes with the extracted core. The ideal bin held from 0.1 to 30 times in auto mode at every corner (49.5 dB on that grid) and from 0.3 to 1 times in the fixed mode (10.5 dB), and no fix was more than one bin off with error low (`doc/light.rst`).

### Core layout

![core layout](doc/core_layout.png)

The sixteen input devices of both winner-take-alls form one interdigitated row (even and odd alternating in pixel order, a dummy at each end) with the two followers side by side at its centre, each input's three mirror devices are stacked above it, and the comparator's input pair is placed A B B A between dummies. From the extraction by `signoff extract signoff/core.toml core`, y_e and y_o carry about 55 fF of wiring each inside the winner-take-all array and couple 0.045 and 0.035 fF to cmp_clk, which with about 0.25 pF on each line makes a difference in clock kick of under 0.1 mV. The picture is drawn by `layout/plot.py` from `build/layout/core.gds`.

### Model and controller

The real-number model (`model/spotloc_model.sv`) follows the slice from the photodiodes to dec, clip and level, with the level stop in its sampling switch, and `model/spotloc_macro.sv` joins it to the controller. Its parameters come from six block runs of the transistor cells, with the extracted core, at the same corner, made by the model bench in every sign-off run (`model/README.md`). The level runs give the trip on y (243, 220 and 264 mV above vref at tt, ss_cold and ff_hot) and the stop delay from the model's own crossing (41, 46 and 37 ns). With them the model puts every position from 1.0 to 14.0 pixels that lies more than 0.15 pixel from a bin edge into its ideal bin at all three corners, in the fixed mode and in auto mode at 0.1, 0.3, 1, 3, 10 and 30 times the light. The flip bench bisects whole-slice fixes near 7.5 pixels at tt and brackets the transistor flip to 0.0125 pixel, between 7.4875 and 7.5000; the model's flip from the same corner's block runs is at 7.4965, 0.0027 pixel from the bracket's centre. Rerun with a 0.5 ns largest step, both ends of the bracket give the same n_I and y_O - y_E within 0.001 mV. The model's parameters at each corner are in the datasheet.

The controller's bench (`tb/spotloc_tb.sv`) runs 672 fixes through the model and checks every line clock by clock (754,253 checks): the whole range in both exposure modes, dark, spots on pixel centres, every forced pattern of lines, a clipped winner, start during a fix, reset in every state, back-to-back fixes at 100k fixes/s, and in auto mode every light from 0.1 to 150 times, level forced high at arming, inside and just after the short window and never, auto with fast, auto after fixed and back, reset and start during an auto exposure, and expo in every fix. The reset test (`tb/reset_tb.sv`) leaves no output unknown. The stock OpenROAD flow (`flow/run.sh`, sky130hd) routes the controller with no violation in 373 cells (3376 um2 of cells on a 95.9 um square die), with 42.9 ns of setup slack at the slow corner (ss, 1.60 V, -40 C) and 0.142 ns of hold slack at the fast corner (ff, 1.95 V, -40 C), each timed alone with a 5 % derate. The routing DRC and antenna counts are read from the final database. The kit has no Liberty at 1.98 V, so the fast corner is its fastest view. Its `make lvs` is not run, because it fails as installed, and no LVS of the controller is made.

### Datasheet

`doc/datasheet.rst` gives the design and its equations, the pins, the wake-up timing, automatic exposure with its timing and expo and the fix time against the light, the noise estimate at the decision, the sleep current after a fix by block, the light level at which the flag rises, and the main curves.

### Crossings

`make crossings` runs the block benches, the level bench among them, and fixes at 7.3 and 7.8 with every light and mode of the fix rows at ss -20 C 1.98 V, ff 85 C 1.62 V, and ss and ff with the passives at the opposite corner. Every row held there; the figures are in `doc/crossings.rst`.

### Time

The whole CI run of this revision took 30 minutes on this machine's 8 cores and 213 core-minutes (user and system time of the whole run, the fault phase of 197 s included), so a 2-core machine needs about 107 minutes. This is over the project's budget of 200 core-minutes. The revision before the sleep bench made a fix took 28 minutes and 194 core-minutes in a run made the same hour on the same machine. The sleep bench now costs two fixes with 20 us of sleep after each, about 105 s of one core each, and the supply straps cost a little on every slice bench (one fix deck alone, with and without them: 43.6 against 39.5 s, and 30.3 against 29.7 s when timed again), so a whole run's figure also moves by several percent from run to run. The 0.1 times and dark fixes in auto mode are 44 us transients that take about 110 s of one core each, and the nine of them in CI cost about 17 core-minutes. The model bench takes about 100 s of one core a corner with its two level runs and the auto-mode sweep. The fix deck must be sped up before the drawn leaves and the macro are added, since their extracted netlists make every slice bench slower.

## Getting started

On a machine with the tools below, from a fresh clone:

```
make fix SPOT=5.3    # netlists, controller image, core layout and one fix at tt
make test            # the measure tests and the whole sign-off; CI runs this through .ci/run
```

`make layout` draws the core into `build/layout/core.gds`. `make signoff` runs both sign-off configurations, `make crossings` the crossing corners, and `make light` (outside CI, about 15 minutes on 8 cores) the sweep of both exposure modes over light. Outside CI, `make noise` runs the noise estimate and `make plots` draws the datasheet's curves from the last `make signoff` (it installs matplotlib into a virtual environment under `build/`). `bash tb/run.sh` and `bash flow/run.sh` run the controller's bench and its flow alone.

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

`signoff run signoff/spotloc.toml` ends in `SIGNOFF PASS`. `signoff run signoff/core.toml` ends in `SIGNOFF OPEN`, with one open item in `signoff/pending`: its decide row now biases the core from the slice's bias cell, which is simulated from its schematic until the bias is drawn, and signoff holds a row of a drawn cell open while a cell it runs has no layout. The row is met in all 60 samples. No release is cut while that item stands. Every row of the specification is built and met in the slice's configuration, the stretch rows included.

Not drawn yet: the pixel, CDS, bias, clip, level and drivers cells, which are simulated from their schematics with estimated wire loads, and the macro that joins them. The core's layout findings of the last review (the hold capacitors over the input row, the comparator's drain buses, vbn's neighbours and the supply straps) wait for that redraw, as the design review lists.

What is not checked: no LVS of the controller's routed layout is made (the stock flow's `make lvs` fails as installed), the fast corner of the flow is the kit's fastest Liberty (1.95 V, -40 C) because it has none at 1.98 V, the noise is an estimate from `.noise` on the schematic core, and the model is compared with the transistors at the nominal light, at 0.25 to 0.3 times it and in auto mode at tt from 0.3 to 30 times, on nominal runs only.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (pixel, cds, wta8, strongarm, clip, level, bias, drivers), drawn, with their symbols |
| `spice/` | the levels above the leaves: `core.spice` (two wta8 and the strongarm) and `slice.spice` |
| `layout/` | `core.tcl` (top cell, `make layout`), `wta.tcl` and `strongarm.tcl` (its two parts), `plot.py` (the layout picture) |
| `rtl/` | the controller, `spotloc_ctrl.sv` |
| `benches/` | ngspice decks: fix, fast, decide, offset, dark, clip, level, fpn, wake, stab, sleep, noise; `flip.py`, the flip search; `benches/lib` holds the photodiode model, the slice with its controller (`fix_circuit.spice`), the fix's run and measures (`fix_body.spice`) and the d_cosim wrapper |
| `model/` | the real-number model, its macro view with the controller, the sweep bench and the model bench with its block runs |
| `tb/` | the controller's self-checking bench, the reset test and their script |
| `flow/` | the stock OpenROAD flow of the controller: script, configuration and constraints |
| `tests/` | tests of the benches' own measures and of the model's parameter extraction on stand-in cells with known answers (`tests/cases`), and the planted faults (`tests/faults`) |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `crossings/` | the crossing corners, outside CI |
| `noise/` | the noise estimate's configuration, outside CI |
| `doc/` | datasheet, design review, failure notes, crossings, the light record with `light_table.py`, which writes its table, and the plots with `plots.py`, which draws them |
