# Real-number model of the slice

`spotloc_model.sv` follows the signal of the slice from the photodiodes to dec, clip and level, driven by the same control lines as the transistors. `spotloc_macro.sv` joins it to the controller (`rtl/spotloc_ctrl.sv`, unchanged), and is the view in which an integrator simulates the macro. Both compile with Icarus Verilog 13 (`iverilog -g2012`). The model is event-driven. Every node is brought up to date on each edge of a control line, on a change of spot or light, on each comparator clock, and at least every 100 ns while en is high. While level is low, the step is cut short at the moment when the larger y reaches the level trip at its present slope, so level rises at its own time and not at the next step.

## Equations

A spot at x lights pixel i with the profile g_i = exp(-(i - x)²/2). While rst is low, each photodiode falls as

    pd_i(t) = vdd - (PdSlew · light · g_i + DarkSlew) · t,   never below ground

and rst high holds it at vdd. The follower and select switch give the column

    col_i = ColReset - FollowerGain · (vdd - pd_i),   never below ground, and 0 with sel low

The CDS stage takes its reset sample col_ref when az opens, and its signal sample follows the column until smp falls. With az high the output is vref, and afterwards

    out_i = min(vref + CdsGain · (col_ref - col_held) + CdsOffset, CdsCeiling)

Even pixels feed one winner-take-all and odd pixels the other. The cells of a group share its tail as in weak inversion, with the slope

    s = TieBand / ln 2

M_F carries the sum of the mirrored cell currents, so y follows the soft maximum m of the group's inputs rather than the largest one:

    m = s · ln Σ_k exp(out_k / s)
    y = min(vref + WtaGain · (m - vref) + WtaOffset, YCeiling)

A lone winner gives m = max. Two equal inputs lift m by s · ln 2, which is TieBand, and eight equal inputs (dark, autozero) lift it by 3 · TieBand. At the nominal light the lift is a few millivolts at most (6 mV for the odd group at 2.2, tt), and near 7.5 both groups see the same lift, so the flip does not move. At a quarter of the light the winner is only about 2s above the inputs at vref. Each group is then lifted by most of s, and the two lifts differ by half or more of what the largest inputs do, which cuts y_O - y_E to about a third.

A line is hot when its cell carries more than a third of the group's cell current, which is the detector's threshold of 1.33 of the 4 units that reach the cells. A cell's share is exp(out_k / s) over the group's sum, so a runner-up within TieBand of the winner keeps its line hot, and eight equal inputs leave every line low.

On each rising edge of cmp_clk the comparator sets dec to 1 when y_O - y_E exceeds CmpOffset, and to 0 otherwise. The SR latch holds dec between clocks. The flag cell watches y, so clip is high while either group's m is above that group's ClipTrip. With en low, every output is low and dec is cleared.

The level cell watches y as well:

    level = max(y_E, y_O) > vref + LevelTrip

In auto mode the drivers open the CDS sample switch as soon as level and arm are both high. The model takes level at the switch StopDelayNs late, which stands for the lag of the CDS outputs and y behind the columns, the level cell and the gates of the drivers, so the switch that holds the signal sample is

    smp_eff(t) = smp(t) and not (arm(t) and level(t - StopDelayNs))

and the signal sample follows the column until smp_eff falls. In the fixed mode arm stays low and smp alone ends the exposure. During the exposure each output rises at CdsGain · FollowerGain · (PdSlew · light · g_i + DarkSlew), and y at the soft maximum's weighted sum of those slopes times WtaGain, which is the slope the step uses to find the trip.

## Parameters

The defaults are the architecture's design values at tt. The model bench replaces every one with figures from block runs at its own corner.

| parameter | default | unit | set from |
|---|---|---|---|
| Vdd | 1.8 | V | the corner |
| PdSlew | 0.040 | V/us per unit light | readout run, pd fall of the peak channel less the dark one over the 9.8 us after az |
| DarkSlew | 0.00012 | V/us | readout run, pd fall of the dark channel |
| ColReset | 0.90 | V | readout run, column of the dark channel at the end of reset |
| FollowerGain | 0.80 | | readout run, column fall over pd fall, peak less dark |
| Vref | 0.90 | V | readout run, the bias block's vref |
| CdsGain | 1.0 | | readout run, output rise over column fall, peak less dark |
| CdsOffset | 0 | V | readout run, dark output less vref and its own small signal |
| CdsCeiling | 1.60 | V | readout run, the higher output of the channels at three and ten times the light |
| WtaGainEven, WtaGainOdd | 1.0 | | core run, y over m with the winner stepped 40 mV either side of the flip's level |
| WtaOffsetEven, WtaOffsetOdd | 0 | V | core run, y at the flip's level, referred to m at vref |
| YCeilingEven, YCeilingOdd | 1.49 | V | clip run, y with the winner at the supply |
| TieBand | 0.025 | V | core run, runner-up ramped up to its winner until its line rises, the wider group; sets s |
| CmpOffset | 0 | V | comparator run, trip of y_O - y_E |
| ClipTripEven, ClipTripOdd | 1.44 | V | clip run, winner input at which clip rises |
| LevelTrip | 0.12 · Vdd | V | level run at the nominal light, the model's larger y from the columns when level rises, less vref |
| StopDelayNs | 50 | ns | level run at 30 times the light, from the model's y crossing the trip to both sampling gates off |
| StepNs | 100 | ns | longest update step while en is high |

## Block runs

`bench.py` writes six decks, each with the corner's models and cells from signoff, and runs them in `model_blocks/` of the run folder, two at a time. Signals and clocks come through 1 kOhm (control lines, into the drivers cell) or 10 kOhm (core inputs) with 2 ns edges, and the bias and drivers cells serve every run.

| run | cells | stimulus | read |
|---|---|---|---|
| readout | pixel, cds, bias, drivers, core as the load | the fix sequence, six channels at 0, 0.32, 0.88, 1, 3 and 10 times the light | pd and column when az opens and when smp falls, every output at the end of hold, vref |
| clip | core, clip, bias, drivers | each group's winner ramped from vref + 0.2 V to the supply at 0.1 V/us, as in the clip bench | the winner at the flag's rise, y at the top |
| core | core, clip as the load, bias, drivers | every input at the CDS level of a spot at 7.5, the winners stepped, then a runner-up of each group ramped up at 20 mV/us | every input and y at each step, the difference at which a runner-up's line rises |
| comparator | core, clip as the load, bias, drivers | inputs as in the core run, y_O - y_E ramped from -25 to +25 mV at 10 mV/us, clock at 10 MHz | y_O - y_E before the edge that set dec and before the one before it |
| level | pixel, cds, core, clip and level, bias, drivers | the fix sequence in auto mode up to the stop, arm raised 0.1 us after az opens, sixteen channels lit by a spot on pixel 8; one deck at the nominal light and one at 30 times it | every column when az opens, the rise of level, the fall of smp and the rise of smp_b, and every column at the rise of level and, at 30 times the light, every 10 ns over the 200 ns before it |

The core and comparator runs need the flip's level, so they run after the readout, with their inputs set from its parameters. The clip run follows too, and ramps its winners from the readout's vref. In the core run the runner-ups and the inputs near vref already lift y, by about 0.6 mV at tt. WtaGain and WtaOffset are therefore referred to m of the measured inputs, with s from the same run's tie band, and the model's y at the flip's level equals the run's. Referred to the winner alone, the offset would carry the lift and the model would add it a second time.

The level runs need no other run's results, so they run beside the readout. Both are read through the model itself: the columns give the model's CDS outputs (the readout's CDS line), and those give its larger y (the core run's gains and offsets, and the soft maximum with the core run's tie band).

- LevelTrip is the model's y at the moment level rises at the nominal light, less vref, so that there the model's level rises at the same integrated signal as the transistors'. Whatever the level cell adds at that light, offset or delay, is part of the trip.
- At 30 times the light the CDS outputs lag their columns, and y and the level cell add their own delays. The model's CDS outputs follow the columns at once, so StopDelayNs runs from the moment that the model's y from the columns crosses the trip to the later of smp falling and smp_b rising through vdd/2. It therefore carries that lag, and the model holds its signal sample when the transistors do.

A run that fails, or a value that is missing or not a number, stops the bench. So does a measure that fails, because ngspice then reports an error in the log.

## Bench

The signoff bench runs `bench.py` at each corner. After the block runs it writes the parameters to `model_sim/spotloc_parameters.svh` in the run folder, as a macro that a bench of the macro model can use too:

```
`include "spotloc_parameters.svh"
spotloc_macro #(`SPOTLOC_PARAMETERS) macro (.*);
```

It then compiles `spotloc_sweep.sv` with them. In the fixed mode it runs the position sweep, the flip search and the flag's light, all at normal exposure. In auto mode it runs the sweep's counted positions at six lights, and a table of expo against the light at 7.3 pixels, from 0.03 to 300 times the light in steps of 1, 1.5, 2, 3, 5 and 7 a decade. The table goes to `model.log` and `model_sim/expo.log` for the datasheet's plot.

| figure | meaning |
|---|---|
| misses | positions from 1.0 to 14.0 in 0.1 steps, more than 0.15 pixel from a bin edge, where n_I is not floor(2x) or error is set |
| auto_misses | the same positions in auto mode at 0.1, 0.3, 1, 3, 10 and 30 times the light, counted as misses in the same way |
| flip_px | spot position near 7.5 at which n_I steps from 14 to 15, bisected to 0.001 pixel |
| clip_light | light, in units of the nominal spot, at which bright rises for a spot on pixel 7 or 8, the lower of the two |
| swing_mv, dark_mv_per_us, follower_gain, col_reset_v, vref_v, cds_gain, cds_offset_mv, cds_ceiling_v | readout parameters, the swing over a 10 us exposure at the nominal light |
| cds_fit_mv | largest miss of the straight CDS line at 0.32 and 0.88 of the light |
| cds_fall_mv | CdsCeiling less the output at ten times the light |
| wta_gain_even, wta_gain_odd, wta_offset_even_mv, wta_offset_odd_mv, tie_band_mv | core run |
| y_ceiling_v, clip_trip_v | clip run, the lower group |
| cmp_offset_mv | comparator run |
| level_trip_mv, stop_delay_ns | level run, LevelTrip and StopDelayNs |

For records outside the bench, `vvp model_sim/sweep.vvp +margin +spot=X +light=L` runs one fix with the same parameters and prints y_E, y_O and y_O - y_E (margin_mv) as the comparator sees them, and `+expo +spot=X` prints the exposure table at another position.

Other benches import `bench.py`: `extract(folder)` runs the block decks at the corner that signoff sets and returns the parameters, and `model_flip(parameters, folder)` returns flip_px. Both raise `ModelError`.

`tests/model_params.py` runs the same decks on stand-in cells with known gains, offsets and trips (`tests/cases/model_*.spice`), damages their logs, and checks the model's flip against a forced comparator offset. The stand-in winner-take-all follows m, so its known offsets hold only if the extraction removes the lift. The stand-in CDS output can fall above a level between the two bright channels, and the soft maximum is checked on its own in Icarus with chosen inputs. The stand-in level cell rises a set time after the larger y passes a set voltage above vref, and the stand-in drivers turn smp and smp_b off after delays of their own, so LevelTrip and StopDelayNs have known answers with either gate last and with either group leading. A level that is high at arming or never rises must fail, and the auto sweep is checked at the design values and with every fix too short.

## Limits

- The soft maximum is the weak-inversion law, with one slope for both groups taken from the tie band at the flip's level. We checked it against whole-slice fixes down to a quarter of the light. At 7.3 and 0.25 times the light (tt) the model gives y_O - y_E = +4.0 mV against +4.2 mV on transistors, and at 2.2 and 0.3 times (ss_cold) -7.5 mV against -7.3 mV, with y itself within 2.5 mV. Below that the model is not checked.
- The CDS transfer is a straight line through the dark and peak channels. It misses the 0.32 and 0.88 channels by 1.0 to 1.6 mV, and the knee into the ceiling is not modelled.
- At ff_hot the CDS output falls as the light rises above about three times. It reads 1.767 V at three times and 62 mV less at ten times (cds_fall_mv), while at tt and ss_cold the ten times channel reads highest. The model holds every output above CdsCeiling at that ceiling, so the bright pixels of a group tie, where on transistors the less bright pixels at the edge of the spot lead. The ceiling lies above the flag's trip at all three corners, so in the model, as on transistors, such a fix ends in error with bright set.
- The comparator has an offset and nothing else: no noise, no kickback and no metastable decisions.
- The level cell is a threshold on y with no offset, hysteresis or kickback, and the stop path is a fixed delay. The step finds the trip from y's slope at the last update, and y curves upwards while the outputs leave the autozero level, where the soft maximum still carries the lift of eight equal inputs. Level can therefore rise late by up to 1.4 mV of y, under 2 ns at 30 times the light, over positions 1.0 to 14.0 and 0.3 to 30 times the light.
- The trip is fitted at the nominal light and the stop delay at 30 times it, both with a spot on pixel 8. Level runs at 3 and 10 times the light, outside the bench, put the model's hold within 18 ns of the transistors' at every corner (1.7 mV of y or less). At the nominal light the transistors' gates turn off with level, so the model holds its sample 36 to 47 ns late, about 1.4 mV of y on a trip of 220 to 264 mV.
- Because StopDelayNs carries the lag of the CDS and the level cell, the model's level reaches the controller that much earlier than the transistors' under bright light, up to 45 ns at 30 times the light. The exposure reading can therefore be one clock lower: at 7.3 pixels (tt) the model gives 252, 76, 26 and 3 clocks at 0.3, 1, 3 and 30 times the light, and whole-slice fixes 249, 76, 26 and 4, all in the ideal bin.
- Nothing draws mismatch, and the bias is taken as settled from the moment en rises.
