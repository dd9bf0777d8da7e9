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

with :math:`C_s = C_f` (two 6.7 x 6.7 um MIM capacitors) and vref from a res_high_po divider at about vdd/2. Each winner-take-all (after Opris, current-conserving) follows the largest of its eight inputs,

.. math::

   y_E = \max_k V_{out,2k}, \qquad y_O = \max_k V_{out,2k+1}

and raises the line of the winning input. A line is hot when its cell carries more than a third of the current that reaches the cells, so a clear winner raises one line, two inputs within the tie band (23 to 34 mV) raise both, and eight equal inputs raise none. The comparator sets dec = 1 when :math:`y_O > y_E`.

Result
~~~~~~

For a spot between two pixels, the even and odd winners are the two pixels beside it, and the controller forms

.. math::

   n_C = n_E + n_O, \qquad \Delta = n_C[0] \oplus dec, \qquad n_I = 2\,n_C + \Delta

where :math:`n_E` and :math:`n_O` are the indices (0 to 7) of the hot lines. :math:`n_C` is the lower of the two pixels, and Δ says on which side of their midpoint the spot lies. n_I runs from 0 to 29, and the ideal result is :math:`\lfloor 2x \rfloor`, with bin edges at every multiple of 0.5 pixel.

A spot on a pixel centre p lights the two pixels beside it equally, so one group shows two neighbouring lines around the other group's line p. The lower line is taken and Δ is set to 1, which gives :math:`2p - 1`, the ideal bin or one below it. Only the patterns that one spot can give are accepted: single lines of neighbouring pixels (:math:`n_E = n_O` or :math:`n_O + 1`), or one such pair around the other group's line. Anything else sets error, and n_i then reads 31: a group with no hot line (dark), pairs in both groups, a pair away from the other group's line, lines of pixels that are not neighbours, or three lines and more.

Near a Δ edge such as 7.5 the difference :math:`y_O - y_E` moves by 0.88 of the peak CDS swing per pixel, about 0.27 V per pixel at tt. A decision offset :math:`V_{os}` therefore moves the Δ edge by

.. math::

   \delta x = -\frac{V_{os}}{0.88 \cdot A_{sf} \cdot \Delta V_{pd,pk}}

so 14 mV moves it by 0.05 pixel at tt. The core's offset has a sigma of 2.2 to 3.4 mV over mismatch (extracted core), and the specification's 15 mV decision is met in every one of 60 samples.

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
   * - win_e[7:0], win_o[7:0]
     - out
     - winner lines of the even and odd groups, rail to rail
   * - dec
     - out
     - 1 when y_O > y_E, held by the SR latch between clocks, 0 in power-down
   * - clip
     - out
     - 1 when a winner's input device is within about 50 mV of leaving saturation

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
     - 1 selects the 5 us exposure, sampled when the fix starts
   * - win_e[7:0], win_o[7:0], dec, clip
     - in
     - from the slice, registered at the end of the fix
   * - en, rst, sel, smp, az, cmp_clk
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
     - with valid: the fix ended with a clipped winner, so the light was too strong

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
   bias     _______/‾‾‾ settled within 0.9 us ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
   rst      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________________________/‾
   az       _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________________________
   smp      _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________
   cmp_clk  _____________________________________________________________/‾‾‾\___
   valid    ‾‾‾‾‾\_____________________________________________________________/‾
                   |<- WAKE 2 us ->|<RESET>|<---- EXPOSE 10 us --->|HOLD |D|L|
                   en rises        0.5 us  az falls 0.2 us in       1 us

valid rises 13.7 us after en (8.7 us with fast = 1), 14.05 us after start with the synchroniser, within the specification's 20 us. With fast = 1 and a start every 10 us the slice makes 100k fixes/s. From the end of a fix the slice is asleep again one clock later, so sleep current flows whenever no fix runs.

The bias must be settled before the reset sample, 2.7 us after en. It settles to 2 % in 0.74 us at tt and 0.90 us at ss_cold from the zero-current state, and the start-up leg brings the reference current up without help (``doc/wake.png``).

Results
-------

⟪RESULTS⟫

Temporal noise at the decision
------------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise at the decision is an estimate. ``benches/noise.spice`` runs ``.noise`` on one pixel, its CDS stage and the core in each phase that ends in a sample, integrated from 1 Hz to 10 GHz, and adds the terms as uncorrelated. ``make noise`` runs it on the schematic core at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term, at one winner-take-all input
     - ss_cold
     - tt
     - ff_hot
   * - autozero, frozen when az opens (kT/C of Cs and Cf with the OTA as follower)
     - 0.31 mV
     - 0.41 mV
     - 0.50 mV
   * - signal sample, frozen when smp falls (pixel follower, column sink, switch)
     - 0.45 mV
     - 0.50 mV
     - 0.57 mV
   * - OTA and winner-take-all, live at the decision
     - 0.33 mV
     - 0.41 mV
     - 0.48 mV
   * - one path
     - 0.64 mV
     - 0.77 mV
     - 0.90 mV
   * - comparator input pair, over its integration (estimate from Id/gm and the drain capacitance)
     - 0.46 mV
     - 0.54 mV
     - 0.61 mV
   * - at the decision, both paths and the comparator
     - 1.01 mV rms
     - 1.21 mV rms
     - 1.41 mV rms

The pixel's own reset noise (kT/C on 86 fF, 0.22 mV at pd) is taken in both CDS samples, so it cancels. The shot noise of the peak photocurrent over 10 us is about 460 electrons, 0.9 mV at pd and 0.8 mV at the CDS output, and it too is uncorrelated between the two groups. Against the 15 mV that the core must resolve, the sum of both is under 1.8 mV rms at every corner, more than 8 sigma. The decision's spread over mismatch (2.2 to 3.4 mV sigma, a fixed offset for each part) is larger than its noise.

Sleep current
-------------

With en low every block is off. The sleep bench holds the slice in power-down in the dark and reads each block's supply current from a transient, with one of each block on its own supply, at ff_hot (1.98 V, 85 C), where leakage is highest.

⟪SLEEP⟫

Strong light
------------

The light is not controlled by the slice, and a later step adds automatic exposure control. Up to the light at which the clipped-winner flag rises, Δ is decided by the light. Above it, the fix ends in error with bright set, and n_i reads 31.

⟪BRIGHT⟫

Above about three times the nominal light both winner-take-alls clip (y near 1.47 V at tt), so Δ would follow the comparator's offset. The flag rises well before, so no such fix is reported as valid. The bright_silent row runs fixes at three and ten times the light at tt and ss_cold, and none is more than one bin off with error low.

Model
-----

``model/spotloc_model.sv`` is a real-number model of the slice that follows the equations above, with the tie band of the detectors, the winner-take-alls' gain, offset and ceiling, the comparator's offset and the flag's trip level. Its parameters come from block runs of the transistor cells at the same corner, made by the model bench in every sign-off run, and are listed with their extraction in ``model/README.md``. It sweeps the spot from 1.0 to 14.0 pixels in 0.1 steps with the controller, and the flip bench compares its Δ flip near 7.5 pixels with the transistor slice's, bisected to 0.0125 pixel.

.. image:: model_bins.png

.. image:: flip_bracket.png

Layout
------

The two winner-take-alls and the comparator are one drawn core, 180 x 48.6 um, with the sixteen input devices in one interdigitated row between dummies and the comparator's input pair in common centroid. The rest of the slice is simulated from its schematics with estimated wire loads.

.. image:: core_layout.png
