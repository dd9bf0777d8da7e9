Design failures
===============

Each note gives a failure met while the slice was designed, its cause and the fix that is now in the design. Unless a note names a bench of the project, its figures come from the block decks that were run while the cell was designed, at the corner named, and those decks are not kept in the project.

Pixel and CDS
-------------

CDS loop margin against the real winner-take-all input
   The stab bench loaded the CDS with a copy of the winner-take-all input device whose source sat on an ideal source, and gave 85 to 87 degrees. With the CDS driving the real core, whose input device's source is the winner-take-all's tail inside its own output loop, and with vbn and vref from the bias cell, the lit amplify phase fell to 61.7 degrees at tt and 60.1 degrees at ff_hot, against 60. A 60 fF MIM capacitor (C_COMP, 5.5 x 5.5 um) on each CDS output slows the loop below the winner-take-all's 17 to 20 MHz, and the margin is now 68 to 72 degrees.

Standard-Vt autozero switches
   Minimum standard-Vt transmission gates at vref = 0.81 V are nearly off at ss_cold (about 1.75 MOhm). With the 250 fF on the inverting input this put a slow pole inside the autozero loop, so the phase margin fell to 33 degrees and the reset feedthrough had not settled when az opened (3.9 mV of offset left). The autozero switches are now lvt transmission gates of 1.5/0.15 and 1.5/0.35, about 10 kOhm, and the margin is at least 83 degrees at every corner.

Short select switch
   With M_SEL at 3.36/0.15 its 5 to 10 mV drop moved with the column level and cost gain (0.66 at ss_cold), and its threshold spread the pixel gain from 0.847 to 0.866, which gave 2.3 mV rms at the CDS outputs at tt. M_SEL is now 8/0.35, its drop is 4 to 6 mV, the gain is 0.81 to 0.84 at every corner and the spread is under 1 mV.

Small OTA input pair
   A 4/1 lvt pair left 0.229 V across the OTA tail at ss_cold. The pair is now 8/1, in weak inversion, and the tail keeps 0.255 V.

Bench photocurrent
   The first bench photodiode gave 3.6 nA of peak photocurrent from the junction capacitance alone. The pixel adds about 3.6 fF to pd, so the swing at tt was 0.418 V. The peak is now 3.44 nA, which gives 0.400 V at tt with the pixel in place.

Winner-take-all and comparator
------------------------------

Single wide tail device
   A W=8 L=2 tail sinks 1.22 units per micron at tt and 1.43 at ss_cold against the W=1 reference, because of the narrow-width effect, so the detector threshold drifted with the corner. The tail is now eight W=1 L=2 devices, the same geometry as the threshold sink.

Standard-Vt pfet loads
   pfet_01v8 diode loads need about 1.33 V of Vsg at 4 uA, which pushed the input devices into triode. The loads and copies are pfet_01v8_lvt.

hvt pfet model bins
   pfet_01v8_hvt at W=0.42 L=0.5 stops with a fatal model parameter error at ss, and W=0.55 L=0.5 fails its operating point at ff. The first detector inverter uses W=0.42 L=1.

Runner-up share
   With M_A at 16/1 in moderate inversion, and drain-induced barrier lowering, a same-parity runner-up took about 18 % of the winner's current at tt, so a threshold of one unit current left only 1.6x margin. M_A is now 32/1 and the detector copy is 3/4 of the load, which sets the threshold at 1.33 units.

First comparator
   With 5/2 inputs, a fast tail edge and no hold capacitor, the drain on the winning side fell faster and its Cgd kicked that input down, so a 15 mV decision came out wrong at tt. The inputs are now 2.5/4, the tail 0.42/2, and each winner-take-all output carries a 0.2 pF MIM capacitor.

Time step of the decision
   A 2 ns maximum step gave wrong decisions at ff_hot that a finer step corrected. The decide bench uses 0.5 ns, and 0.5, 0.2 and 0.1 ns agree. The fix bench allows a 10 ns largest step, where the comparator sees 44 mV or more.

Comparator offset from the SR latch
   The SR latch loaded the two StrongARM outputs differently with its state, which gave a mean offset of 2.9 mV and a sigma of 2.6 mV with minimum latch devices. Inverters now isolate the StrongARM outputs, the latch devices are 1/0.5, and the sigma is 2.1 mV with no mean.

Winner-take-all offset
   At 2.3 mV of offset per winner-take-all, 8 of 20 decide samples failed at tt. Doubling M_A to 32 um2 and lengthening the mirrors to L=4 brought it to 1.5 mV.

SR latch in the sleep bench
   The first sleep run read 11.8 uA at tt, all of it in the comparator. The operating point had left the NAND latch at its balance point (q and q_b at 0.78 V), where it draws crossover current, and a transient started there stays there. A real latch leaves that point at once. The sleep bench now starts the latch holding dec = 0, and reads 0.04 uA at ff_hot.

Fix bench stalls at the start
   Once the photocurrent was trimmed to 3.44 nA, 8 to 12 of the 24 fix runs stopped with "timestep too small" on a pd node 3 to 4 ns into the run, and gear integration did not help. The bridges from the controller give 0 V at the operating point, so the reset line was low there, and the photocurrent alone set each dark pd, which the operating point put as low as -0.32 V. When the controller's reset state reached the slice the pfet pulled those nodes back to vdd through a forward-biased junction. The fix bench now starts every pd at vdd, as after sleep, and the comparator's SR latch holding dec = 0, and the stall is gone.

Controller lines lost in the bridge
   In some fix runs the reset and autozero lines never rose, the CDS stages were never reset, and the code was wrong, though the same deck gave the right code when run from another folder. ngspice's d_cosim keeps its record of each output's last state in event memory that it never initialises, and drops a change that matches that record, so a line whose record happened to read 1 missed its first rising edge. The record's contents followed the heap layout, which moved with the deck's path. The controller's bench wrapper now drives every output low for the first nanosecond, the level at which d_cosim starts its outputs, so the record is in step before the controller drives anything, and 24 of 24 fix runs give the ideal code.

Bias and drivers
----------------

Standard-Vt core mirror
   pfet_01v8 mirrors of W=12 L=2 needed about 1.2 V of Vsg, which left the K-branch nfet in triode at 1.62 V, and the beta multiplier stayed in its zero state at tt and ss_cold. The core mirror is pfet_01v8_lvt with about 0.8 V of Vsg at ss_cold.

Unit ratio
   A W=1 nfet mirrored from a W=6 or W=3 diode gave 0.88 of the ideal ratio, because of the narrow-width effect, so vbn and vbp were 10 to 20 % off. Splitting the diode with nf selected a wrong model bin. The vbn diode is now three W=1 L=2 devices and the vbp diode is fed by one W=1 L=2 unit gated by vbn.

Trapezoidal drift
   With trapezoidal integration and a 5 ns maximum step, long-channel currents at constant bias drifted by 0.5 to 4 % over microseconds, which looked like a slow creep of I_REF and a 100 nA start-up current after start-up. The wake bench integrates with gear.

Slow bias lines
   While the start-up leg sensed the core node, its kick ended after about 40 ns, and the 1.6 pF vbn line then slewed on 3 uA for about 0.3 us. The leg now senses vbn, so the kick lasts until the line is charged. vbn settles in 0.24 us at ss_cold.

Unused vbp line
   The first cut made a pfet bias line vbp that no block used, and its leg drew a unit current. The leg, its power-down switch and the port are gone.

I_REF mismatch
   With K=4 and L=2 pfets in weak inversion, I_REF had a sigma of 8 % at ss_cold and fell to 3.9 uA in 30 samples. The core is now K=8 with L=4 pfets in strong inversion, and the sigma is 4 %, with a lowest sample of 4.6 uA.

Core offset and strong light
----------------------------

Core offset at the budget
   The offset bench (one winner ramped against the other, comparator clocked at 10 MHz) gave a sigma of 3.3 mV at tt over 20 samples, 2.4 mV from the winner-take-alls and 2.1 mV from the comparator, against the 3 mV that leaves 5 sigma to the 15 mV row. M_A and M_F went from 32 to 64 um2 (W=64 L=1 in four fingers) and the comparator's input pair from 10 to 40 um2 (W=10 L=4 in two fingers, common centroid). On the schematic that gave 2.3 to 2.4 mV at the three corners while the inputs were drawn as single fingers with estimated wire loads, and 2.8 mV as finally drawn in fingers without them. The extracted core gave 2.2 to 3.4 mV with the bench's ideal 1 uA bias, and ff_hot stayed above 3 mV after three attempts (the pair at 20 and at 40 um2, and the mirrors at L=8, which gave 2.54 mV on the schematic at ff_hot against 2.16 mV without). Doubling the pair alone, to 20 um2, gave 3.1 mV, because the winner-take-alls dominated.

Ideal bias in the core benches
   The clip, dark and offset benches set vbn from an ideal 1 uA source at every corner, while the slice's bias cell gives 0.77 uA at ss_cold and 1.36 uA at ff_hot. The flag's trip at ff_hot read about 40 mV high, so the light at which the flag rises was given as 1.9 times the nominal where the slice trips at 1.67 times. These benches now run the bias cell. With it the offset sigma of the extracted core is 1.87 to 2.07 mV at the three corners (core_offset row of the CI run), and the stretch row is met. The bias cell's devices also change the order of the mismatch draws, so part of the change from 3.39 mV at ff_hot is the spread of a 20-sample sigma.

Glitch read as a decision
   The first offset bench took the first rising edge of dec as the trip. dec spikes for about a nanosecond at some clock edges while the latch nodes ring, and the same sample read -19.5 mV under signoff and -11.5 mV when its deck was run again outside it. The bench now reads dec through a 10 ns filter that loads nothing, and a held decision still passes it within 20 ns.

Photodiode under strong light
   At six and ten times the nominal light every fix run stopped with "timestep too small" on the brightest pd once it crossed 0.1 V below ground. A lone kit junction (diode_pw2nd_05v5) fed by a current source stops at the same -0.1 V, so the kit's capacitance model in forward bias is the cause, not the pixel. The bench photodiode now rolls its light current off within 0.1 V of ground, as a junction's forward current would take it over, and pd settles at ground. Above 0.4 V the roll-off changes the current by under 1e-5.

Codes two bins off under strong light
   At three times the nominal light the winner-take-all outputs clipped (y_E 1.487 and y_O 1.486 V at spot 4.2, tt), and at six and ten times two pixels of a group sat at the CDS ceiling, so the odd group picked pixel 3 for pixel 5 and the slice returned 6 for 8 with error low. The clipped-winner flag (the clip cell) now compares a replica of each winner-take-all's common source node with a replica of the winner's A node, and the controller sets error and the new output bright when either group is clipped.

Replica in another model bin
   The first flag design used a W=1 replica of the W=4 diode load. The kit's models put the two widths in different bins, with thresholds 35 mV apart, so the replica sat about 30 mV above the winner's A node and a lone clipped winner never tripped the flag (found by reading the model cards, before the cell was built). The replica is now the same device as M_B on four unit sinks.

Flag after y stopped passing the difference
   The flag rose with about 45 mV left on the winner's input device. With one winner ramped and the other group's winner 50 mV below it, y_e - y_o had lost 5.9 mV of the 48 mV at tt and 12.1 mV at ff_hot by then, so near the flag delta was decided by a quarter less signal than the light gave. The flag comparator's pair is now 4:1 (M_CT W=32 against M_CR W=8), which trips with about 70 mV left, and the loss is at most 4.4 mV over 20 samples at every corner. With the nominal devices the flag now rises 0.364 V above vref at ss_cold (0.394 V before), so the light at which the fixed mode ends in bright moves down by about 8 %.

Flag comparator's low level
   A five-transistor comparator's output only falls to its own tail node, up to 0.67 V at ff_hot, where a minimum nfet inverter conducts. A pfet stage on a unit sink now restores rail levels before the NAND of the two groups.

Flag's followers floating in sleep
   Read after a fix, the sleep current at ff_hot was 7.28 uA after a dark fix and 20.1 uA after a fix at the nominal light, against 5 uA, nearly all of it in the clip cell (sleep bench with a fix, ``signoff sim signoff/spotloc.toml sleep --corner ff_hot --at gain=0,1`` before the change). In power-down vbn falls to zero and the winner-take-alls pull y_e and y_o down, so the flag's followers cut off and te and to keep the level that the fix left on them (0.43 V after the lit fix). M_CTE and M_CTO then stay on, and current runs from vdd through the mirror pfets into cmp_e and cmp_o, which M_OFFE and M_OFFO hold at vss. The earlier sleep bench started the slice in power-down from its operating point, where te and to sit near ground, and never made a fix. Two minimum nfets, M_PDE and M_PDO, now hold te and to at vss while en_b is high, and the sleep bench makes a fix before it reads the current: 0.058 and 0.047 uA, with the clip cell at 0.0035 uA.

Level cell
----------

Second stage copied from the flag
   The first level cell took the clip cell's hvt second stage. A five-transistor comparator's output only falls to its tail node, up to 0.8 V at ff_hot, so that stage switched 44 mV before the pair balanced and the trip sat low. The second stage is now an lvt pfet with the mirror's W/L (1/0.5) on a one-unit sink, which switches where the pair balances.

Bench inputs on the bias cell's vref
   With the level bench's fourteen idle inputs tied straight to the bias cell's vref, the winner-take-all tails pulled vref and vlevel up by about 40 mV through the losing inputs' gates, because the divider's tap sees about 46 kOhm. The idle inputs now come from a bench source at vdd/2 through 10 kOhm each, as the CDS outputs do, and vlevel carries a 20 x 20 um MIM capacitor against the comparators' kick.

Extracted core
--------------

Inner nets of the extracted core out of reach
   signoff renames xcore.xcmp.q to xcore.xcmp_q when the core is extracted, but only for a core instanced at the top of the deck. Inside the slice (xslice.xcore.xcmp.q) the name is left as it is, so the slice benches' initial condition on the SR latch and their probes of the detector and tail nodes stopped every run (".ic syntax error" on the latch nodes). The latch now gets a defined state from the circuit instead: M_SLEEP clears q while en_b is high, so the latch never starts at its balance point, in the benches or on silicon, and dec reads 0 after wake. The detector margins and tail levels are printed by the decide bench, which instances the core at the top of its deck.

Controller
----------

Start seen after the fix
   The start synchroniser ran in every state. A start raised in the last clocks of a fix (during DECIDE) was still in it when the controller returned to sleep, so a second fix began at once and valid stayed high for a single clock. The logic bench found it with start pulses at clocks 133 to 138 of a fix. The synchroniser is now held clear while a fix runs, so only a start seen in sleep begins a fix, and one start pulse gives exactly one fix as before.

Controller image behind a path with capitals
   From a clone under a mktemp folder (capitals in its name) 9 of the 39 measure tests failed, every one of them a fix or sleep run with the controller: the co-simulator came up with no ports. ngspice lowercases the d_cosim model line, sim_args included, so the image's absolute path no longer named a file. The measure tests and the flip search now copy the image into their run folder as controller.vvp and name it by that relative path, as signoff does for its own runs.

Measure test hung on a missing controller image
   The measure tests that run a fix with the controller image missing must fail, and they did in most runs, but about one run in eight of the same deck hung in ngspice's Icarus link until the test runner's 600 s limit, which stopped the whole suite. The limit is now 120 s a run, and a run that reaches it counts as failed: a case that must fail passes, any other fails.

Model and noise benches
-----------------------

Flip search stopped by the model's own bracket
   With the planted CDS gain fault the model's fixes at 7.3 and 7.7 end in error (bright), and the model bench stopped on its flip search before it printed the position misses, so the model_exact row had no figure. A flip search that finds no flip in the model's own fixes is now a result of the model: the bench logs it, leaves out flip_px and still prints misses (52 with the fault at tt). Any other failed fix still stops the bench.

Comparator noise from a DC operating point
   The first noise estimate read the comparator pair's Id/gm from an operating point with the clock high, which is the latch's end state with both drains near ground (gm/Id of 1.8), and its drain capacitance from the devices' intrinsic capacitances, which leave out the junctions (0.31 fF). It gave 3 mV rms. The pair's bias at the start of evaluation is now read from a replica with its drains at vdd (gm/Id 10 to 15), and its drain capacitance from the first 100 mV of the drains' fall in a short transient.
