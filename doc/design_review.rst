Design review
=============

The plan of the slice was reviewed before any design work by readers who had no part in it, and a second reading of the plan and the specification added two cases later. The first cut was then read as a designer reads it (netlists, benches, exported sheets) and run at held-out positions, at crossings and under strong light, and the clipped-winner flag that this added was reviewed by a fresh reader before it was built. Each finding below gives the failing case, its severity, what was changed, and the bench or run that now covers it with its result.

Unless a row says otherwise, results come from the whole sign-off run in CI of this revision (``make test``, which runs ``signoff run -j 8 signoff/core.toml`` and ``signoff run -j 8 signoff/spotloc.toml``), with the core extracted from its layout and the other blocks from their schematics. The diagnostic figures that are not rows (hot-line counts, detector margins, levels) are printed by the same benches, at the corners named, and read from their logs in ``build/signoff/spotloc/spec``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - A single autozero switch leaves the OTA offset (about 5.7 mV sigma) at every CDS output, so the outputs spread by more than 5 mV.
     - high
     - Offset-free autozero in the cds cell: Cf holds the offset against vref during az and returns to out afterwards.
     - fpn bench, 5 samples at every corner. The outputs sit 2.7 to 9.1 mV rms from vref at the end of az (az_offset_mv), and the spread after exposure is 0.32 to 0.66 mV rms (fpn_mv), against 5 mV. The planted fault cds_feedback_phase puts one half of the feedback switch on the autozero phase, and fpn then fails.
   * - DR2
     - A standard nfet_01v8 select switch saturates at reset, costs about 50 mV of swing and adds about 9 mV rms of fixed pattern.
     - high
     - M_SEL is nfet_01v8_lvt of 8/0.35, 14 times the follower's W/L.
     - fpn bench prints the select switch's Vds at the end of reset (sel_vds_mv): 3.6 to 7.3 mV at every corner, far below its Vdsat of about 0.1 V, so it is in triode. fpn is met at every corner and at the four crossings.
   * - DR3
     - Reset pfet leakage at ff_hot, spread by its threshold, adds about 10 mV rms at the output with a 50 fF pd.
     - high
     - M_RST is 0.42/0.5, and pd carries about 86 fF (a 100 um2 junction), so the peak photocurrent is 3.44 nA.
     - fpn bench holds two pixels out of reset with pd at vdd - 0.1 V and vdd - 0.4 V and reads what they take: at most 0.74 pA at ff_hot, against 1 % of the peak photocurrent (34 pA). At tt and ss_cold the reading (0.1 and 0.4 pA) is the 1 pS gmin that the simulator puts across the junction, so the leakage itself is smaller. fpn at ff_hot: 0.57 to 0.66 mV.
   * - DR4
     - The winner's A node falls only to the source node, about 0.78 V at ff_hot, inside a plain inverter's trip range.
     - high
     - Each wta8 cell compares a 3/4 copy of its current with a sink of one unit current (1.33 units), so the detector node swings from rail to rail.
     - decide bench (core alone, 20 samples at every corner) prints the detector margin, the distance of the worst detector node from half the supply: at least 0.73 V at ss_cold, 0.81 V at tt and 0.89 V at ff_hot, and 0.72 V at the crossing ff 85 C 1.62 V. The slice benches can no longer reach the detector nodes inside the extracted core (see the failure notes), so the margin moved to the core's own bench.
   * - DR5
     - A same-parity runner-up (spot 2.2 or 11.2) takes about 13 % of the tail, and an equal-share load lets both lines go hot, so n_I comes out one low.
     - high
     - Detector threshold of 1.33 unit currents, set between a runner-up's share and half of a winner's current. The controller raises error with n_i = 31 on no hot line, and on any pattern other than one line or two neighbouring lines.
     - fix bench at 2.2 and 11.2 prints one hot line in each group at tt, ss_cold and ff_hot, and bins is met at every corner with the extracted core. The logic bench (``tb/spotloc_tb.sv``, logic_bench row) forces every neighbouring pair of lines in each group (the lower one is taken) and eight other patterns per group, non-neighbouring pairs, three lines, all lines and none (error, n_i = 31), and runs spots on every pixel centre from 2 to 13 through the model, whose tie band raises both lines: 0 failures.
   * - DR6
     - The levels were typical-corner figures. At ss_cold the weaker winner sits near 1.0 V and the tail keeps about 0.25 V.
     - medium
     - vref is vdd/2 from the bias divider, the OTA pair and the WTA inputs are lvt, and each level is printed per corner.
     - fix bench at ss_cold: column reset level 0.83 to 0.85 V. decide bench at ss_cold: tail nodes 0.50 to 0.52 V with both winners near 1.05 V. fix bench at ff_hot: highest CDS output 1.38 V, 0.6 V below the supply.
   * - DR7
     - A 5 uA I_REF at tt falls to about 3.2 uA at ss_cold, with under 2x margin on the start-up row.
     - medium
     - Beta multiplier with K = 8 and lvt mirrors, 6.6 uA at tt.
     - wake bench from the zero-current state: iref_ua 5.05 uA at ss_cold (9.06 at ff_hot) against 2 uA, every line within 2 % in 1.03 us at ss_cold against 2 us (vref is now the last, with vlevel's capacitor on the divider; 0.90 us before it). At the crossings the lowest I_REF was 5.25 uA and the slowest settling 1.16 us.
   * - DR8
     - The flip sensitivity used the photodiode swing, so a flip search stopping at 0.05 pixel spends the whole limit on its own step.
     - medium
     - The model carries every offset from its block runs by sign (CDS residual, each group's follower, the core's trip), and the flip search ends at 0.0125 pixel.
     - flip bench at tt (model_flip row): seven whole-slice fixes bracket the transistor flip to 0.0125 pixel, and the model's flip from the same corner's block runs lies 0.0027 pixel from the bracket's centre (7.4965 against 7.4875 to 7.5000), against 0.05. The model's own test flip_shift (``tests/model_params.py``) forces a +14 mV comparator offset at the design values and moves the model's flip by -0.0500 pixel, as the 0.27 V per pixel slope gives.
   * - DR9
     - The CI time left out the fault phase, which reruns a row at every corner.
     - medium
     - tstep and tmax are set in the fix deck; planted faults are to be aimed at short rows.
     - One fix run with the extracted core took 36 s on average over the 57 fix runs of the CI run, eight at once on 8 cores. CI took 19 minutes on 8 cores and 138 core-minutes, the fault phase included (110 s for the three faults of the slice, aimed at fpn, model_exact and logic_bench, and 5 s for the core's layout fault). The flip search, seven fixes in series at tt only, took 4.0 minutes and runs beside the other benches.
   * - DR10
     - The 1 uA sleep figure had no leakage count.
     - low
     - Power-down switches in every block, pfet_01v8_hvt in the logic that stays powered.
     - sleep bench at ff_hot, read 15 to 20 us after a dark fix, each block in its supply strap: 0.058 uA in all, of which the core 0.042, the 16 cds 0.0055, the clip flag 0.0035, the level cell 0.0030, the bias 0.0023, the 16 pixels 0.0016 and the drivers 0.0007 uA. After a fix at the nominal light: 0.047 uA.
   * - DR11
     - Dark and tie results were not defined.
     - low
     - valid rises at the end of every fix, with error and n_i = 31 on no hot line or more than one (two neighbouring lines excepted). A light-level check is left to automatic exposure control.
     - dark bench (core alone, every input at vref, 20 samples at every corner): no line hot in any of the 60 runs, so a dark fix ends in error. One dark fix at ff_hot of the first cut, run outside CI (``signoff sim signoff/spotloc.toml fix --corner ff_hot --at gain=0 --at spot=7.5``): no line hot, error set, n_i = 31. The logic bench runs dark fixes through the model in both exposure modes (valid rises, error set, n_i = 31) and a good fix after each, which clears error: 0 failures.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R2-1
     - A spot on a pixel centre (3.0) lights two same-parity pixels equally. With the detector at twice the runner-up's share, both lines go hot and the controller returns error for about 15 % of all positions, though either line gives a good answer.
     - medium
     - The encoder takes the lower of two neighbouring hot lines and keeps error for other patterns. The detector threshold (1.33 units) stays below half of a winner's current at every corner, so both lines of a tie are hot.
     - Two rows of the project's own, bins_on_pixel and valid_on_pixel, run the fix bench at 3.0 (two even lines) and 8.0 (two odd lines) at every corner: no error, and n_I within one bin of the ideal (5 for 3.0 and 15 for 8.0, one below the edge value).
   * - R2-2
     - The bins rows can pass on the schematic core though the requirement is for the extracted core, and the planted layout fault would have no check to catch it.
     - high
     - The core is to be drawn in Magic with a configuration of kind analog (DRC, LVS, an extracted decide run), and the fix bench is to run the extracted core.
     - The core is drawn (``layout/core.tcl``), and ``signoff/core.toml`` ends in SIGNOFF PASS: DRC zero in both decks, LVS match, decide on the extracted core at every corner. ``signoff/spotloc.toml`` lists the core with its layout, so bins, bins_typical, fix_time, decide and every slice bench run the extracted core. The planted fault output_line_group puts every copy device on the even output line in the layout script, and LVS fails.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - FC1
     - Every sheet was written by a schematic writer, devices on a grid joined only by labels, so an exported sheet showed no circuit.
     - medium
     - The writer is gone and the seven leaf sheets are drawn with wires, supplies at top and bottom and a reason beside each device. The clip cell was drawn new.
     - Each redrawn sheet's netlist was compared with the first cut's, device for device: identical for pixel, cds, drivers, wta8 and strongarm, and for bias less its vbp leg. Each block's bench ran once at tt after its redraw with the first cut's figures. The sheets were exported to SVG and looked at.
   * - FC2
     - vbp was made by the bias and used by nothing, at a unit current.
     - low
     - The leg, its power-down switch and the port are removed.
     - wake at every corner no longer reads a vbp line. Sleep at ff_hot is unchanged within the run-to-run spread (0.0373 against 0.0374 uA, bias block 0.00233 uA).
   * - FC3
     - The decision margin had no figure, and the core sat near 3.4 mV sigma.
     - medium
     - An offset bench of its own finds each sample's trip. M_A and M_F went from 32 to 64 um2 and the comparator pair from 10 to 40 um2, common centroid in the layout.
     - core_offset (stretch), 20 samples at every corner, extracted core with the slice's bias cell (MR3): 1.90 mV at tt, 1.96 mV at ss_cold and 2.23 mV at ff_hot, so the stretch row is met. With the ideal 1 uA unit of the earlier bench it read 2.77, 2.21 and 3.39 mV, and three attempts at ff_hot are recorded in the failure notes. The worst offset is 6.0 mV, 9 mV inside the decide row's 15 mV, and decide holds in all 60 samples, now with the bias cell as well.
   * - FC4
     - Above about three times the nominal light Delta followed the comparator's offset, and at six times every fix run stopped with "timestep too small".
     - high
     - The bench photodiode clamps at ground, a clipped-winner flag (clip cell) was added, and the controller sets error and bright when it is set. The SR latch is cleared in power-down.
     - bright_silent at every corner, 4.2 and 7.8, three and ten times the light: every fix ends in error with bright set, none is silently off. clip_headroom, with the bias cell (MR3): the flag rises with at least 52.1 mV left on the winner's input device over 20 samples at every corner (31.6 mV before the change of SR3). dark_lines: no hot line in 60 runs.

Review of the clipped-winner flag
---------------------------------

The flag is an architecture change (a new block, a new slice output and a new controller output), so a fresh reader worked it through by hand before it was built. The five findings and their fixes are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - CR1
     - A W=1 replica of the W=4 diode load falls in another model bin, about 30 mV off, so a lone clipped winner never tripped the flag, and a spot just above a pixel centre at about three times the light gave a code two bins off with error low.
     - high
     - The replica is the same device as M_B on four unit sinks.
     - clip bench with the bias cell: the trip sits where the winner's input device has 31.6 to 57.6 mV left, over 20 samples at every corner.
   * - CR2
     - The designed allowance (about 20 mV) was smaller than twice the flag's own offset.
     - medium
     - The follower runs at half M_F's current density and the comparator pair was sized 2:1, so the flag tripped with about 50 mV left (W=16 and W=8 at L=2). Since SR3 the pair is 4:1 (W=32 and W=8) and trips with about 70 mV left.
     - clip_headroom row, at least 52.1 mV over 20 samples at every corner (bias cell). bins holds at every corner, so the flag never rises at the nominal light.
   * - CR3
     - The five-transistor comparator's low level reaches 0.67 V at ff_hot, where a minimum inverter conducts.
     - medium
     - A pfet stage on a unit sink restores rail levels before the NAND.
     - Operating points of the clip cell at the three corners with the winner just below the trip: the comparator's low level 0.18 to 0.40 V and the restored line 1.50 to 1.92 V. Sleep at ff_hot: the clip cell draws 0.017 uA.
   * - CR4
     - Ties between two pixels of a group start below the CDS ceiling, and the planned rows could not show the window.
     - low
     - The flag trips before the winner-take-all clips, which is below the level at which ties start.
     - The bright rows cover three and ten times the light at 4.2 and 7.8. The finer sweep just above a pixel centre that the reader proposed ran outside CI (``signoff sim -j 4 --samples 0 signoff/spotloc.toml fix --corner tt,ss_cold,ff_hot --at spot=5.01,5.2 --at gain=2.5,4``): all twelve fixes ended in error with bright set, none silently off.
   * - CR5
     - Folded into error alone, a dark fix and a bright fix read the same, and exposure control could not tell them apart.
     - low
     - The controller registers clip as its own output, bright, and still sets error with n_i = 31.
     - fix bench reads bright. The measure test fix_clipped and every strong-light fix read bright = 1, and every nominal fix bright = 0. The logic bench forces clip with the model's one-hot lines in both modes (error, n_i = 31, bright set, all cleared by the next fix) and sweeps the light from dark to ten times at 4.2 and 7.8 (ideal bin, one bin off, or error): 0 failures.

Review of the model and the controller's bench
----------------------------------------------

A fresh reader worked the real-number model and the logic bench against the transistors, looking for a case that the model gets right and the transistors get wrong, with four transistor fixes and Icarus runs of the model. Each of the four findings was fixed. The change to the controller's error rule that MR1 called for was reviewed by a second fresh reader before it was built, who worked every spot position from -1.5 to 16.5 and light from dark to ten times through it (22,743 model fixes at three corners) and found one more case (RR1).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - MR1
     - ff_hot, spot 7.7, ten times the light, on transistors: both groups hold a pair (win_e3 and 4, win_o3 and 4). With clip low the controller would return 12 against an ideal 15 with error low. A pair away from the other group's line and lines of pixels that are not neighbours also gave valid codes.
     - medium
     - Error also on pairs in both groups, on an even pair {k, k+1} without odd line k, on an odd pair {k, k+1} without even line k+1, and on single lines with n_E not n_O or n_O + 1.
     - logic bench: every one-hot pair of lines with both decisions, every pair against every single line of the other group, all 49 double pairs, and a light sweep with clip held low at six positions from one to ten times the light: 0 failures. The controller without the new rule and the delta of RR1 fails 424 of its checks. The pixel-centre rows (3.0 and 8.0, every corner) still end without error.
   * - RR1
     - With clip low, a pair around the other group's pixel p forms at the CDS ceiling up to 0.3 pixel from p, the centre ties with the pair, and dec follows the comparator's offset: ff_hot 5.25 at five times the light gave 8 against 10, tt 9.1 gave 16 against 18, with error low.
     - medium
     - When a pair is accepted, delta is set to 1 whatever dec says, so the result is 2p - 1, the ideal bin or one below for a spot within half a pixel of p. With clip working no result changes: every accepted pair already had the matching dec.
     - logic bench: every accepted pair expects 2p - 1 for both decisions, and the clip-low sweep includes 3.35, 5.25 and 9.1: 0 failures. A spot from 14.5 to 14.85 at ten times the light with clip low still gives 27 against 29, at the end of the array, so there the flag is the only guard.
   * - MR2
     - The model took y as the largest input. On transistors M_F carries the sum of the mirrored currents, so y is a soft maximum. At tt, 7.3 and 0.25 times the light y_O - y_E is +4.18 mV on transistors and was +13.84 mV in the model, and at ss_cold, 2.2 and 0.3 times, -7.30 mV against -20.62 mV.
     - medium
     - y = s ln sum exp(out_k / s), with s = TieBand / ln 2, before the follower's gain, offset and ceiling. The follower's gain and offset are now referred to that soft maximum of the measured inputs, so the lift is not counted twice.
     - The transistor figures come from single fixes outside CI (``signoff sim signoff/spotloc.toml fix --corner tt --at spot=7.3 --at gain=0.25``, and ss_cold at 2.2 and 0.3). With the parameters of the model bench at tt and ss_cold, run in Icarus outside CI, the model gives +4.02 mV and -7.54 mV in the two cases, and y_E at ff_hot, 7.7, nominal light within 0.23 mV of the transistors. The model test soft_maximum checks the lift of two equal inputs (exactly TieBand) and of eight (3 TieBand), and fails a doubled slope, a swapped sign and a lift added after the gain. The model is checked down to 0.25 times the light, on nominal runs only.
   * - MR3
     - The clip, dark and offset benches set vbn from an ideal 1 uA source at every corner, while the bias cell's unit is 0.15 I_REF (0.76 uA at ss_cold, more at ff_hot). The clip trip at ff_hot sat about 40 mV high, so the README's light at which the flag rises (1.9 times at ff_hot) was wrong.
     - medium
     - These benches run the slice's own bias cell. The decide bench stays on a 1 uA source (the bias cell's unit at tt), because the core's own configuration of kind analog holds only the drawn core, and a cell without layout fails its spec there.
     - clip bench at ff_hot with the bias cell, nominal: trip 1.646 V, 44 mV left on the winner's input device; the model's clip block run gives 1.6457 V. clip_headroom over 20 samples at every corner: at least 36.6 mV at tt, 34.2 mV at ss_cold and 31.6 mV at ff_hot, before the flag was moved (SR3). The light at which the flag rises is now the model's figure at each corner.
   * - MR4
     - Above about three times the light the CDS output falls as light rises (ff_hot, 7.7: 1.769 V at three times, 1.707 V at 9.6 times). The model read its ceiling at ten times, 63 mV low, and bright_silent skipped ff_hot, where the ceiling is only 60 mV above the flag's trip.
     - low
     - The readout block run has a channel at three times the light, the ceiling is the highest bright output, and the fall is listed among the model's limits. bright_silent runs at every corner.
     - model bench at ff_hot: ceiling 1.7672 V from the three-times channel, against 1.769 V on transistors, and a fall of 61.7 mV to ten times. The model test bright_ceiling checks the choice. bright_silent at ff_hot, 4.2 and 7.8, three and ten times the light: all four fixes ended in error with bright set.

Review of the signed-off slice
------------------------------

The slice with the core drawn, the model, the controller and its flow was read as at a design review and run at held-out positions, spot sizes, light levels and back-to-back fixes on the extracted core. SR2, SR4, SR5 and SR6 are findings on the core's layout, which is redrawn together with the columns and the bias, so they stay open here with the part that will carry the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - SR1
     - decide fed vbn from an ideal 1 uA, and stab used an ideal 1 uA, an ideal vref, an ideal source on the winner-take-all input device's source and a winner with no source impedance, so the decide row and both stability rows were judged 23 to 36 % away from the bias cell's current.
     - high
     - Both benches run the slice's bias cell. In stab the CDS output drives the real core, whose even winner it is, so the winner-take-all loop is driven through the CDS and the CDS sees the real input device with its tail. That cut the CDS margin to 60.1 degrees at ff_hot, and a 60 fF MIM capacitor (C_COMP) on each CDS output restored it.
     - decide: 2 of 2 in all 60 samples before and after, with the smallest y_O - y_E at the decision 11.7 mV before and 10.5 mV after (``signoff sim signoff/core.toml decide --corner tt,ss_cold,ff_hot --samples 20``, before on the ideal source). stab, worst phase, tt / ss_cold / ff_hot: CDS 85.4 / 86.6 / 85.6 degrees before, 61.7 / 64.3 / 60.1 on the bias cell with the real core, 70.2 / 72.2 / 68.2 with C_COMP; winner-take-all loop 60.5 / 67.6 / 59.8 before and 60.7 / 62.1 / 61.1 after (``signoff sim signoff/spotloc.toml stab``). In the core's own configuration decide now runs the bias cell's schematic, which has no layout yet, so that row stands open in the pending list until the bias is drawn.
   * - SR2
     - The two hold capacitors lie over input devices o3 and e4 and both followers (capm.10), and ino3 and ino4 carry 13.53 fF against 11.27 fF.
     - high
     - Open: the core's layout is redrawn with the columns and the bias, with a KLayout check of our own for capm over devices.
     - none yet
   * - SR3
     - The flag rose with about 45 mV left on the winner's input device, where y had already lost part of the difference between the groups.
     - medium
     - The clip bench ramps both winners together, one 50 mV behind the other, and the new clip_tracking row holds the loss of that lead at the flag to 10 mV. The flag comparator's pair went from 2:1 to 4:1, so it trips with about 70 mV left. Fixed-mode fixes at 1.2, 1.4 and 1.6 times the light form the bright_edge row.
     - clip_tracking, 20 samples at every corner: at most 3.1 / 2.5 / 5.5 mV at tt / ss_cold / ff_hot (5.9 / 4.1 / 12.1 mV with the nominal devices before the change). clip_headroom at least 52.1 mV. bright_edge at ss_cold and ff_hot, 4.2 and 7.8: the ideal bin at 1.2 times, error with bright from 1.4 times at ss_cold and at 1.6 times at ff_hot, none off with error low.
   * - SR4
     - The comparator's drain buses run in a fixed order (extracted offset +0.54 mV against -0.05 mV).
     - medium
     - Open: the buses cross at the centre when the core is redrawn.
     - none yet
   * - SR5
     - en_b runs beside vbn for the full length, and the odd tail couples 10.15 fF to vbn against 1.56 fF for the even.
     - medium
     - Open: a vss track between them and equal neighbours for both tails when the core is redrawn.
     - none yet
   * - SR6
     - The supplies enter the core through one small metal1 pin each.
     - medium
     - Open: metal4 straps with pins on both sides when the core is redrawn.
     - none yet
   * - SR7
     - Lesser bench items: the fix step, vbn's load in wake, the autozero switch order, the flow's DRC and antenna counts, and the model's clip run.
     - low
     - The two decisive fixes of the flip bracket were rerun with a 0.5 ns step. wake loads vbn with every unit gate of the slice (112 with the level cell, 106 before it). The CDS sheet now says that f joins out one gate delay before the x and vref pfets open, the order that the drivers give. The flow reads both counts from 6_final.odb. The clip block run takes the readout run's vref.
     - At tt, 7.4875 gives n_I 14 and 7.5 gives 15 with both a 10 ns and a 0.5 ns largest step, and y_O - y_E at the decision agrees within 0.001 mV (3.429 and 3.428 mV at 7.4875; ``signoff sim`` of the fix deck with each step, outside CI). fpn after the note, every corner: as in the results table. The flow reads DRC 0 and antenna 0 from the final database, and 5 on a database with one cell moved over another. The model's clip trip moved by under 2 mV.
   * - SR8
     - After a fix the flag's follower sources kept 0.4 V in sleep, drawing 7.3 uA at ff_hot.
     - high
     - M_PDE and M_PDO ground te and to.
     - Sleep rows, ff_hot: 0.058 uA after a dark fix, 0.047 after a lit one.

Review of the plan for automatic exposure
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - AE1
     - With V_T at 0.62 of the clip threshold, a nominal-light fix in auto mode would take about 14.8 us.
     - medium
     - V_T from a tap of the vref divider, 0.132 vdd.
     - auto_fix_time at tt, 4.2 and 7.8: 11.6 us, against 20. At the nominal light make light gave 11.6 to 11.8 us at tt, 12.0 to 12.2 us at ss_cold and 10.8 to 11.0 us at ff_hot over its four positions.
   * - AE2
     - The new rows would exceed the CI budget.
     - medium
     - 0.1 times the light at two positions only, the fix run stopped 80 ns after valid, the light between the ends from the model, and the full sweep outside CI (make light).
     - CI time and core-minutes in the README.
   * - AE3
     - Above about 90 times the light a dimmer pixel trips level, and n_I came out two bins off with error low.
     - medium
     - bright and error when level is already high at arming or is first sampled high one clock after it.
     - auto_silent, every corner, 8.1 pixels: in the dark error with no hot line, at 100 and 150 times error with bright, never silently off. The logic bench forces level at and after arming.
   * - AE4
     - In auto mode the fix rate falls under 50k fixes/s at low light.
     - low
     - The longest exposure is the controller's parameter MaxExposeClocks, and the datasheet gives the fix time against the light.
     - datasheet plot of expo and fix time against light (model, with the make light fixes).
   * - AE5
     - Drawn leaves would lose the estimated wires between blocks.
     - low
     - Open: the estimates move into the slice netlist as each leaf is drawn.
     - none yet

Review of the level cell and the stop path
------------------------------------------

The design of the level cell, the threshold, the stop path and the controller's auto mode was reviewed by a fresh reader before it was built, with one-column stop loops and probes of whole-slice fixes at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - LR1
     - An nfet pair with pfet_01v8 W=1 L=2 mirror loads had 18 mV across the input device at ss_cold with vlevel at 0.99 V, and level never rose.
     - high
     - pfet_01v8_lvt W=6 L=3 mirrors in weak inversion, a standard-Vt 4/2 pair and a second stage whose pfet has the mirror's W/L.
     - level bench, 20 samples at ss_cold: the input device keeps 357 to 366 mV, and every sample trips.
   * - LR2
     - With V_T at 0.12 vdd and y 13.6 mV above its input, the winner's input at the trip gave a same-parity gap of 43.9 mV at ss_cold, under the 46 mV wanted.
     - medium
     - V_T at 0.132 vdd. The level_trip row holds the input-referred trip between 0.19 V (a gap of 46 mV) and 0.30 V (the held peak at 30 times under the flag).
     - level_trip, 20 samples: 0.238 to 0.247 V at tt, 0.216 to 0.226 V at ss_cold, 0.260 to 0.269 V at ff_hot. auto_bins at 0.1 times, 4.2 and 7.8: the ideal bin at every corner.
   * - LR3
     - At ss_cold and 120 times the light y crosses the trip 3 to 4 ns after arming, so "high at arming" alone misses it, while at ff_hot and 30 times it crosses 108 ns after arming and must stay valid.
     - medium
     - ShortClocks = 1: level first sampled high on the arming edge or the next one is too short. The level cell and drivers take under 70 ns.
     - level cell plus drivers, worst over 20 samples: 38.9 / 42.7 / 36.9 ns at tt / ss_cold / ff_hot. auto_bins at 30 times (ideal bin, expo 3 to 4) and auto_silent at 100 and 150 times (error with bright, expo 2) at every corner.
   * - LR4
     - The 100 ns figure left out the CDS lag and the sampling pfet, which stays on until smp_b rises.
     - low
     - level_delay runs from the column-referred crossing, through a real pixel and CDS stage at 30 times the light, to both sampling gates off.
     - level_delay, 20 samples: at most 56.2 / 53.2 / 57.6 ns at tt / ss_cold / ff_hot, against 100.
   * - LR5
     - expo counted the clocks in EXPOSE, three times the real exposure at 30 times the light.
     - low
     - expo counts from az opening to smp falling, or to the edge that first sampled level high (98 in the fixed mode).
     - logic bench checks expo in every fix. Whole-slice fixes at tt, 7.3 pixels: 249, 76, 26 and 4 clocks at 0.3, 1, 3 and 30 times against the model's 252, 76, 26 and 3.
   * - LR6
     - The design gave no CI cost.
     - low
     - As AE2.
     - CI time and core-minutes in the README.
