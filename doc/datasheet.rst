Spot locator slice
==================

The slice finds the centre of a light spot on a row of 16 photodiode pixels and reports it to half a pixel, in 13.7 us from power-down release, at 1.62 to 1.98 V and -20 to 85 C, in SKY130. Each pixel is a 3T APS with its own switched-capacitor CDS stage. The CDS outputs of the even pixels drive one 8-input winner-take-all and those of the odd pixels a second one, and a StrongARM comparator decides which group's winner is brighter. A SystemVerilog controller sequences the fix and forms the result from the two winners' lines and the decision. A beta-multiplier bias serves every block, and every block is off in sleep.

Design
------

Signal path
~~~~~~~~~~~

Pixel i sits at position i. A spot at x gives pixel i the photocurrent

.. math::

   I_i = I_{pk} \cdot L \cdot e^{-(i - x)^2 / 2} + I_{dark}

with the peak current :math:`I_{pk}` = 3.44 nA of the bench photodiode at the nominal light (:math:`L` = 1) and a spot sigma of one pixel. The photodiode is reset to vdd and integrates on its own capacitance (about 86 fF, a 100 um2 n+ junction and the pixel), so over the exposure :math:`t_{exp}` it falls by

.. math::

   \Delta V_{pd,i} = I_i \, t_{exp} / C_{pd}

which is 0.40 V at tt for the peak pixel in 10 us. The source follower and the select switch (both nfet_01v8_lvt) copy that fall to the column with a gain :math:`A_{sf}` of about 0.87. The CDS stage takes its reset sample when az opens, 0.2 us after the pixel reset is released, and its signal sample when smp falls at the end of the exposure. Its offset-free autozero holds the OTA's offset on Cf, so

.. math::

   V_{out,i} = V_{ref} + \frac{C_s}{C_f} \left( V_{col,i}^{reset} - V_{col,i} \right)

with :math:`C_s = C_f` (two 6.7 x 6.7 um MIM capacitors, a measured gain of 0.96) and vref from a res_high_po divider at about vdd/2. Each winner-take-all (after Opris, current-conserving) follows the largest of its eight inputs. Its output device carries the sum of the cells' currents, which share the tail as in weak inversion, so the output is a soft maximum,

.. math::

   y_E = s \ln \sum_k e^{V_{out,2k}/s}, \qquad y_O = s \ln \sum_k e^{V_{out,2k+1}/s}, \qquad s = \frac{V_{tie}}{\ln 2}

which is the largest input once it leads the others by a few tie bands :math:`V_{tie}`, and lifts y by up to :math:`V_{tie}` for two equal inputs. Each cell raises the line of its input. A line is hot when its cell carries more than a third of the current that reaches the cells, so a clear winner raises one line, two inputs within the tie band (23 to 34 mV) raise both, and eight equal inputs raise none. The comparator sets dec = 1 when :math:`y_O > y_E`.

Result
~~~~~~

For a spot between two pixels, the even and odd winners are the two pixels beside it, and the controller forms

.. math::

   n_C = n_E + n_O, \qquad \Delta = n_C[0] \oplus dec, \qquad n_I = 2\,n_C + \Delta

where :math:`n_E` and :math:`n_O` are the indices (0 to 7) of the hot lines. :math:`n_C` is the lower of the two pixels, and Δ says on which side of their midpoint the spot lies. n_I runs from 0 to 29, and the ideal result is :math:`\lfloor 2x \rfloor`, with bin edges at every multiple of 0.5 pixel.

A spot on a pixel centre p lights the two pixels beside it equally, so one group shows two neighbouring lines around the other group's line p. The lower line is taken and Δ is set to 1, which gives :math:`2p - 1`, the ideal bin or one below it. Only the patterns that one spot can give are accepted: single lines of neighbouring pixels (:math:`n_E = n_O` or :math:`n_O + 1`), or one such pair around the other group's line. Anything else sets error, and n_i then reads 31: a group with no hot line (dark), pairs in both groups, a pair away from the other group's line, lines of pixels that are not neighbours, or three lines and more.

Near a Δ edge such as 7.5 the difference :math:`y_O - y_E` moves by 0.88 of the peak CDS swing :math:`V_{pk}` per pixel, about 0.27 V per pixel at tt (:math:`V_{pk}` = 0.31 V). A decision offset :math:`V_{os}` therefore moves the Δ edge by

.. math::

   \delta x = -\frac{V_{os}}{0.88 \, V_{pk}}

so 14 mV moves it by 0.05 pixel at tt. The core's offset has a sigma of 1.9 to 2.1 mV over mismatch (extracted core), and the specification's 15 mV decision is met in every one of 60 samples.

Pins
----

Analog slice (``slice`` in ``spice/slice.spice``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - pd[15:0]
     - analog
     - photodiode cathodes, one per pixel. The photodiode (its junction and light) is outside the slice.
   * - en
     - in
     - 1 wakes every block, 0 is power-down
   * - rst
     - in
     - 1 holds every photodiode at vdd, its fall starts the exposure
   * - sel
     - in
     - pixel select, 1 from wake to the end of the fix
   * - smp
     - in
     - CDS sample, its fall ends the exposure
   * - az
     - in
     - CDS autozero, its fall takes the reset sample
   * - cmp_clk
     - in
     - comparator clock, low resets the StrongARM latch
   * - arm
     - in
     - 1 lets level open the sampling switches at once, in auto mode
   * - win_e[7:0], win_o[7:0]
     - out
     - winner lines of the even and odd groups, rail to rail
   * - dec
     - out
     - 1 when y_O > y_E, held by the SR latch between clocks, 0 in power-down
   * - clip
     - out
     - 1 when a winner's input device is within about 70 mV of leaving saturation
   * - level
     - out
     - 1 while the larger winner is above vlevel, vref + 0.132 vdd

The control inputs go through the slice's own inverter buffers (the drivers cell), so they can come straight from standard cells. Each output line drives about 10 fF in the benches.

Controller (``spotloc_ctrl`` in ``rtl/spotloc_ctrl.sv``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 10 MHz
   * - rst_n
     - in
     - asynchronous reset, low active. Every output is defined while it is low.
   * - start
     - in
     - asynchronous, synchronised by two registers. Seen only in sleep, so a start during a fix is ignored. Held high, it starts fixes back to back.
   * - fast
     - in
     - 1 selects the 5 us exposure, sampled when the fix starts. In auto mode it sets the longest exposure to 50 clocks.
   * - auto
     - in
     - 1 lets the light end the exposure (auto mode), sampled when the fix starts
   * - win_e[7:0], win_o[7:0], dec, clip
     - in
     - from the slice, registered at the end of the fix
   * - level
     - in
     - from the slice, asynchronous, through two registers
   * - en, rst, sel, smp, az, arm, cmp_clk
     - out
     - to the slice, registered
   * - n_i[4:0]
     - out
     - result, held until the next fix ends. 31 with error.
   * - valid
     - out
     - 1 from the end of a fix until the next one starts
   * - busy
     - out
     - 1 from start to the end of the fix
   * - error
     - out
     - with valid: a line pattern that no single spot gives (no hot line in a group, among others), or clip
   * - bright
     - out
     - with valid: the fix ended with a clipped winner, or in auto mode with an exposure too short to trust, so the light was too strong
   * - expo[8:0]
     - out
     - with valid: the clocks that the CDS integrated, from az opening to smp falling or to the edge that first sampled level high. 98 in the fixed mode (48 with fast).

``model/spotloc_macro.sv`` joins the controller to the real-number model of the slice, with the spot position and light as real inputs. It is the view in which a system is simulated.

Timing
------

A fix is started by start and runs through the states below on the 10 MHz clock. Every line to the slice lags the state by one clock.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 66

   * - State
     - Clocks
     - Time
     - What happens
   * - WAKE
     - 20
     - 2.0 us
     - en rises. The bias and vref settle, the columns sit at their reset level, the CDS stages autozero.
   * - RESET
     - 5
     - 0.5 us
     - rst stays high
   * - EXPOSE
     - 100 (50)
     - 10 us (5 us)
     - rst falls and the exposure starts. az falls 2 clocks later, after the reset feedthrough.
   * - HOLD
     - 10
     - 1.0 us
     - smp falls and ends the exposure. The winner-take-alls settle on the held outputs.
   * - DECIDE
     - 2
     - 0.2 us
     - cmp_clk pulse
   * - LATCH
     - 1
     - 0.1 us
     - lines, dec and clip registered, n_i, valid, error and bright out, back to sleep

::

   clk      _|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_
   start    _/‾‾‾\______________________________________________________________
   busy     _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
   en       _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
   bias     _______/‾‾‾ settled within 1.1 us ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
   rst      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________________________/‾
   az       _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________________________
   smp      _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________
   cmp_clk  _____________________________________________________________/‾‾‾\___
   valid    ‾‾‾‾‾\_____________________________________________________________/‾
                   |<- WAKE 2 us ->|<RESET>|<---- EXPOSE 10 us --->|HOLD |D|L|
                   en rises        0.5 us  az falls 0.2 us in       1 us

valid rises 13.7 us after en (8.7 us with fast = 1), 14.05 us after start with the synchroniser, within the specification's 20 us. With fast = 1 and a start every 10 us the slice makes 100k fixes/s. From the end of a fix the slice is asleep again one clock later, so sleep current flows whenever no fix runs.

The bias must be settled before the reset sample, 2.7 us after en. It settles to 2 % in 0.85 us at tt and 1.03 us at ss_cold from the zero-current state (vref is the last line, slowed by the 20 x 20 um capacitor on vlevel), and the start-up leg brings the reference current up without help.

.. image:: wake.png

Automatic exposure
------------------

With auto high at start the light ends the exposure. During EXPOSE the CDS outputs follow their pixels, so the winner-take-all outputs y_E and y_O rise with the two groups' brightest pixels. The level cell compares each of them with vlevel and raises level when the larger one passes it:

.. math::

   V_{level} = V_{ref} + V_T, \qquad V_T = 0.132 \, V_{dd}

vlevel is a tap of the same res_high_po divider that gives vref (L = 100 below vref, 26 between vref and vlevel, 73 above), so V_T follows the supply and vref by a resistor ratio. It is 0.214 V at ss_cold, 0.238 V at tt and 0.262 V at ff_hot. Each group has its own comparator (a standard-Vt 4/2 pair on lvt pfet mirrors), so the trip is the larger winner exactly, and a NAND of the two gives level. Every fix then ends with the brightest winner about V_T above vref, whatever the light, and the decision margin and the same-parity gap no longer scale with it.

The controller raises arm one clock after az opens and drops it one clock after smp falls. While arm is high, level opens the sampling switches through the drivers at once (smp = smp_in and not (level and arm)). The stop takes at most 58 ns from the column crossing the trip to both sampling gates off, of which the level cell and the drivers take under 44 ns. The controller sees level through two registers and leaves EXPOSE, so HOLD starts about 0.2 to 0.3 us after the analog stop. At the longest exposure (MaxExposeClocks, 400 clocks by default, 50 with fast) the fix goes on as in the fixed mode.

::

   clk      _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_
   rst      ‾‾‾\____________________________________ ... ____________
   az       ‾‾‾‾‾‾‾‾‾‾\_____________________________ ... ____________
   arm      ____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
   y max    ___________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾ rises with the light ‾‾‾‾‾‾‾‾‾‾‾‾‾
   level    ___________________________ ... ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   smp_int  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾\_____________________
   smp      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
            |rst falls |az opens |arm      level stop  |EXPOSE ends, 2 clocks later

expo reads the clocks from az opening to the edge that first sampled level high, which lies up to one clock after the stop, so the light is about

.. math::

   L \approx \frac{V_T}{0.8 \, S \, T_{clk} \, \mathrm{expo}}

with S the photodiode's swing per microsecond at the nominal light (0.040 V/us at tt). A fix in auto mode takes 3.7 us plus EXPOSE, which lasts expo + 5 clocks when level ends it. At the nominal light that is 11.6 us at tt (expo 74), and at the longest exposure 43.7 us, so 50k fixes/s hold down to about half the nominal light at ss_cold (expo 78 at the nominal light, make light).

.. image:: expo_light.png

A fix is too short to trust when level is first sampled high on the edge on which arm rises or the one after it (ShortClocks = 1). Above about 90 times the light the brightest pixels lose more than 0.66 V of pd before az opens and never reach vlevel, and a dimmer neighbour trips level instead. Such a fix ends with error and bright set. At 30 times the light level trips two to three clocks after arming, and the fix gives the ideal bin.

Light range
~~~~~~~~~~~

In auto mode CI holds the ideal bin at 0.1 and 30 times the nominal light (4.2 and 7.8 pixels, every corner), and no silent miss in the dark and at 100 and 150 times (8.1 pixels). The model holds the ideal bin at every position from 1.0 to 14.0 more than 0.15 pixel from a bin edge at 0.1, 0.3, 1, 3, 10 and 30 times. The sweep of ``make light`` over 0.03 to 300 times, both modes and four positions is recorded in ``doc/light.rst``.

Results
-------

Every figure below comes from the whole sign-off run in CI of this revision (``make test``, which runs ``signoff run`` on ``signoff/core.toml`` and ``signoff/spotloc.toml``), except the noise, which comes from ``make noise``. The last column says what was simulated: the extracted core with the other blocks from their schematics, the schematics alone, the real-number model with its parameters from block runs of the same corner, or the controller's RTL and routed netlist. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, passives high) and ff_hot (1.98 V, 85 C, passives low).

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 11 11 21

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
   * - n_I against the ideal bin, 8 positions 0.2 or 0.3 pixel from an edge
     - 0 bins
     - 0
     - 0
     - 0
     - extracted core in the slice
   * - n_I at 7.3, 5 mismatch samples of the whole slice
     - 0 bins
     - 0
     - 0
     - 0
     - extracted core in the slice
   * - spot on a pixel centre (3.0, 8.0), n_I within one bin and no error
     - 1 bin
     - 1
     - 1
     - 1
     - extracted core in the slice
   * - power-down release to valid n_I
     - 20 us
     - 13.7 us
     - 13.7 us
     - 13.7 us
     - extracted core in the slice
   * - the same with the 5 us exposure at doubled light (stretch)
     - 10 us
     - 8.7 us
     - 8.7 us
     - 8.7 us
     - extracted core in the slice
   * - active power, release to valid
     - 0.9 mW
     - 0.238 mW
     -
     -
     - extracted core in the slice
   * - 15 mV decided in both signs, 20 samples
     - 2 of 2
     - 2 of 2
     - 2 of 2
     - 2 of 2
     - extracted core, bias schematic
   * - sigma of the core's trip point, 20 samples (stretch)
     - 3 mV
     - 1.90 mV
     - 1.96 mV
     - 2.23 mV
     - extracted core, bias schematic
   * - hot lines with every input at vref, 20 samples
     - 0
     - 0
     - 0
     - 0
     - extracted core, bias schematic
   * - fixed pattern after CDS, worst of 5 samples
     - 5 mV rms
     - 0.55 mV
     - 0.42 mV
     - 0.66 mV
     - extracted core in the slice
   * - bias settling to 2 % from release
     - 2 us
     - 0.85 us
     - 1.03 us
     - 0.68 us
     - schematic
   * - I_REF 2 us after release, from zero current
     - 2 uA
     - 6.63 uA
     - 5.05 uA
     - 9.06 uA
     - schematic
   * - CDS loop phase margin, worst phase, core as load
     - 60 deg
     - 70.2 deg
     - 72.1 deg
     - 68.2 deg
     - schematic and extracted core
   * - winner-take-all output loop phase margin, driven through the CDS
     - 45 deg
     - 60.7 deg
     - 62.1 deg
     - 61.1 deg
     - schematic and extracted core
   * - dark sleep current after a fix
     - 5 uA
     -
     -
     - 0.058 uA
     - extracted core in the slice
   * - winner's headroom when the flag rises, least of 20 samples
     - 10 mV
     - 59.0 mV
     - 52.1 mV
     - 61.0 mV
     - extracted core, clip and bias schematic
   * - y_e - y_o lost of a 50 mV lead when the flag rises, most of 20 samples
     - 10 mV
     - 3.1 mV
     - 2.5 mV
     - 5.5 mV
     - extracted core, clip and bias schematic
   * - fixes over one bin off with error low, 3 and 10 times the light
     - 0
     - 0
     - 0
     - 0
     - extracted core in the slice
   * - fixed mode, 1.2 to 1.6 times: off the bin without error and bright
     - 0
     -
     - 0
     - 0
     - extracted core in the slice
   * - auto mode, n_I against the ideal bin at 0.1 and 30 times
     - 0 bins
     - 0
     - 0
     - 0
     - extracted core in the slice
   * - auto mode, release to valid at the nominal light
     - 20 us
     - 11.6 us
     -
     -
     - extracted core in the slice
   * - auto mode, silent misses in the dark and at 100 and 150 times
     - 0
     - 0
     - 0
     - 0
     - extracted core in the slice
   * - level trip above vref, winner's input, 20 samples
     - 0.19 to 0.30 V
     - 0.238 to 0.247 V
     - 0.216 to 0.226 V
     - 0.260 to 0.269 V
     - extracted core, level and bias schematic
   * - stop delay, column crossing to both sampling gates off, most of 20 samples
     - 100 ns
     - 56.2 ns
     - 53.2 ns
     - 57.6 ns
     - extracted core, pixel, cds, level, drivers schematic
   * - model, positions off the ideal bin, 1.0 to 14.0 in 0.1 steps
     - 0
     - 0
     - 0
     - 0
     - model
   * - model in auto mode, same positions at 0.1 to 30 times
     - 0
     - 0
     - 0
     - 0
     - model
   * - model's Δ flip against the transistors' (7.4875 to 7.5000)
     - 0.05 pixel
     - 0.0027 pixel
     -
     -
     - model and extracted core in the slice
   * - light at which the flag rises, spot on a pixel centre
     -
     - 1.54
     - 1.31
     - 1.55
     - model
   * - temporal noise at the decision (estimate)
     - 15 mV
     - 1.22 mV rms
     - 1.03 mV rms
     - 1.41 mV rms
     - schematic, ``make noise``
   * - controller bench around the model, 672 fixes
     - 0 checks
     - 0
     -
     -
     - model and controller RTL
   * - controller outputs unknown after reset
     - 0
     - 0
     -
     -
     - controller RTL
   * - routing, DRC and antenna violations
     - 0
     - 0
     -
     -
     - controller, stock flow
   * - setup and hold slack, 5 % derate
     - 0 ns
     - 42.9 / 0.142 ns
     -
     -
     - controller, slow and fast Liberty

The model's parameters, from the block runs of the same sign-off run:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - pd swing of the peak pixel in 10 us, nominal light
     - 400 mV
     - 343 mV
     - 484 mV
   * - dark fall of pd
     - 0.025 mV/us
     - 0.017 mV/us
     - 0.91 mV/us
   * - follower gain, pd to column
     - 0.875
     - 0.871
     - 0.878
   * - CDS gain and residual offset
     - 0.959, +2.3 mV
     - 0.957, +6.2 mV
     - 0.956, -4.8 mV
   * - vref
     - 0.890 V
     - 0.799 V
     - 0.979 V
   * - CDS output ceiling
     - 1.727 V
     - 1.527 V
     - 1.767 V
   * - winner-take-all gain and offset (both groups)
     - 0.988, -0.2 mV
     - 0.982, -0.9 mV
     - 0.988, +1.4 mV
   * - tie band
     - 27.7 mV
     - 23.0 mV
     - 33.6 mV
   * - y ceiling
     - 1.466 V
     - 1.240 V
     - 1.656 V
   * - core trip, y_O - y_E
     - +0.98 mV
     - +0.06 mV
     - +0.88 mV
   * - flag trip, winner input
     - 1.398 V
     - 1.173 V
     - 1.599 V
   * - level trip on the larger y, above vref
     - 243 mV
     - 220 mV
     - 264 mV
   * - stop delay from the model's crossing
     - 41 ns
     - 46 ns
     - 37 ns

The CDS residual offset is the same on every pixel, so it moves no result. Every other offset that the block runs show is below 3 mV, and each is carried by sign.


Temporal noise at the decision
------------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise at the decision is an estimate. ``benches/noise.spice`` runs ``.noise`` on one pixel, its CDS stage, the core and the bias cell in each phase that ends in a sample, integrated from 1 Hz to 10 GHz, and adds the terms as uncorrelated. The bias cell's noise is common to both groups and partly cancels at the comparator, so counting it in each path overstates it. ``make noise`` runs the deck on the schematic core at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term, at one winner-take-all input
     - ss_cold
     - tt
     - ff_hot
   * - autozero, frozen when az opens (Cs and Cf with the OTA as follower)
     - 0.32 mV
     - 0.41 mV
     - 0.49 mV
   * - signal sample, frozen when smp falls (pixel follower, column sink, switch)
     - 0.44 mV
     - 0.50 mV
     - 0.57 mV
   * - OTA and winner-take-all, live at the decision
     - 0.35 mV
     - 0.42 mV
     - 0.49 mV
   * - one path
     - 0.65 mV
     - 0.77 mV
     - 0.90 mV
   * - comparator input pair over its integration, from Id/gm and the drain capacitance
     - 0.46 mV
     - 0.54 mV
     - 0.61 mV
   * - at the decision, both paths and the comparator
     - 1.03 mV rms
     - 1.22 mV rms
     - 1.41 mV rms

The comparator term is :math:`\sqrt{4kT\gamma (I_D/g_m) / (C_d V_{tn})}` with γ = 1, :math:`V_{tn}` = 0.5 V, :math:`g_m/I_D` of 10 to 15 from a replica of the input pair with its drains at vdd, and :math:`C_d` of 8.9 to 10.6 fF from the first 100 mV of the drains' fall after the clock edge. The pixel's own reset noise (kT/C on 86 fF, 0.22 mV at pd) is taken in both CDS samples, so it cancels. The shot noise of the peak photocurrent over 10 us is about 460 electrons, 0.86 mV at pd at tt and 0.72 mV at the CDS output (0.87 mV at ff_hot), uncorrelated between the two groups. With both, the noise at the decision is under 1.9 mV rms at every corner, against the 15 mV that the core must resolve, so about 8 sigma. The decision's spread over mismatch (1.9 to 2.1 mV sigma, a fixed offset for each part) is of the same order.

Sleep current
-------------

With en low every block is off. The sleep figure is read after a fix: the sleep bench makes one fix with the controller and averages the supply current 15 to 20 us after valid, with the spot dark by then. The whole slice runs at ff_hot (1.98 V, 85 C), where leakage is highest, and each block's share is read in its supply strap in the same run. The core's share follows the level at which a fix leaves the winner-take-alls' tail nodes, which float in sleep.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Block
     - After a dark fix
     - After a fix at the nominal light
   * - core (both winner-take-alls and the comparator)
     - 41.6 nA
     - 31.1 nA
   * - 16 CDS stages
     - 5.5 nA
     - 5.0 nA
   * - clipped-winner flag
     - 3.5 nA
     - 3.5 nA
   * - level cell
     - 3.0 nA
     - 3.0 nA
   * - bias
     - 2.3 nA
     - 2.3 nA
   * - 16 pixels
     - 1.6 nA
     - 1.8 nA
   * - drivers
     - 0.7 nA
     - 0.7 nA
   * - slice
     - 58.3 nA
     - 47.5 nA

The specification allows 5 uA, and its stretch row 1 uA. Both cases are rows of the sign-off run, the dark fix in the specification's rows and the fix at the nominal light in rows of our own.

Strong light
------------

In the fixed mode the light is not controlled by the slice, and in auto mode the exposure follows it (see Automatic exposure). Up to the light at which the clipped-winner flag rises, Δ is decided by the light. Above it, the fix ends in error with bright set, and n_i reads 31.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - At the flag, spot on a pixel centre
     - tt
     - ss_cold
     - ff_hot
   * - light, times the nominal
     - 1.54
     - 1.31
     - 1.55
   * - winner's CDS output above vref, nominal devices
     - 0.50 V
     - 0.37 V
     - 0.62 V
   * - least headroom of the winner's input device, 20 samples
     - 59.0 mV
     - 52.1 mV
     - 61.0 mV
   * - most of a 50 mV lead lost by y_e - y_o, 20 samples
     - 3.1 mV
     - 2.5 mV
     - 5.5 mV

The light figures come from the model with each corner's block runs, and the headroom from the clip bench on the extracted core with the bias and clip cells. The flag trips below the winner-take-all's own ceiling, and the ceiling is below the level at which two pixels of a group reach the CDS ceiling together.

These light figures hold at the three sign-off corners. At the skewed sf process corner (slow nfet, fast pfet) the flag rises below the nominal light, so fixed-mode fixes at the nominal light end in error with bright. The skewed corners are not sign-off corners, and no row runs them.

Above about twice the nominal light the winner-take-all outputs reach their ceiling (1.47 V at tt), and near three times two pixels of a group tie at the CDS ceiling, so Δ would follow the comparator's offset. The flag rises before that, and the encoder also rejects the line patterns of such ties (pairs in both groups, a pair away from the other group's line), so no such fix is reported as valid. The bright_silent row runs fixes at three and ten times the light at every corner, and none is more than one bin off with error low. Above three times the light the CDS output falls slowly as the light rises (62 mV from three to ten times at ff_hot), which the model does not follow.

Model
-----

``model/spotloc_model.sv`` is a real-number model of the slice that follows the equations above, with the tie band of the detectors, the winner-take-alls' gain, offset and ceiling, the comparator's offset, the flag's trip level, and the level cell's trip and stop delay. Its parameters come from block runs of the transistor cells at the same corner, made by the model bench in every sign-off run, and are listed with their extraction in ``model/README.md``. It sweeps the spot from 1.0 to 14.0 pixels in 0.1 steps with the controller, in the fixed mode and in auto mode at 0.1, 0.3, 1, 3, 10 and 30 times the light, and the flip bench compares its Δ flip near 7.5 pixels with the transistor slice's, bisected to 0.0125 pixel.

.. image:: model_bins.png

.. image:: flip_bracket.png

Layout
------

The two winner-take-alls and the comparator are one drawn core, 180 x 48.6 um, with the sixteen input devices in one interdigitated row between dummies and the comparator's input pair in common centroid. The rest of the slice is simulated from its schematics with estimated wire loads.

.. image:: core_layout.png
