Crossings
=========

The sign-off corners pair the slow process with low supply and cold, and the fast process with high supply and heat. We ran each block's shortest bench once more at the four crossings that the specification's ranges allow, with the core extracted from its layout. None of these corners is in CI. They are kept in ``crossings/crossings.toml`` and run by ``make crossings``, which writes ``build/crossings/blocks.log`` and ``build/crossings/fix.log``.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 8 10 10

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors
     - Capacitors
   * - ss_cold_high
     - ss
     - 1.98 V
     - -20 C
     - high
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
     - low
   * - ss_passives_low
     - ss
     - 1.62 V
     - -20 C
     - low
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - 85 C
     - high
     - high

Results
-------

The run of this revision: ``make crossings`` on 8 cores. The block benches (decide, fpn, wake, stab, sleep, clip) ran the nominal circuit and five mismatch samples at each crossing (``--samples 5``). The fix bench ran the nominal circuit at 7.3 and 7.8 pixels, which lie on either side of the delta flip at 7.5, at the nominal light and at three and ten times it. Every row held at every crossing, and no block needed a change. The clip figures below came from the clip bench's earlier form, a DC sweep of each winner, which was later replaced by a slow ramp because the sweep took 80 s a run on the extracted core; at tt the ramp reads the trip 7 mV higher.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (limit)
     - ss_cold_high
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - Worst
   * - decide, correct of 2 (2)
     - 2
     - 2
     - 2
     - 2
     - 2
   * - detector margin, V
     - 0.919
     - 0.720
     - 0.741
     - 0.898
     - 0.720
   * - fpn, mV rms (5)
     - 0.64
     - 0.78
     - 0.55
     - 0.82
     - 0.82
   * - wake settling, us (2)
     - 0.90
     - 0.60
     - 0.53
     - 1.01
     - 1.01
   * - I_REF 2 us after release, uA (2)
     - 4.82
     - 8.37
     - 6.69
     - 6.00
     - 4.82
   * - CDS phase margin, deg (60)
     - 86.2
     - 84.7
     - 83.5
     - 86.6
     - 83.5
   * - WTA phase margin, deg (45)
     - 60.4
     - 61.0
     - 65.2
     - 59.9
     - 59.9
   * - sleep current, uA (5)
     - 0.0012
     - 0.054
     - 0.0008
     - 0.058
     - 0.058
   * - clip flag headroom, mV (10)
     - 41.5
     - 45.3
     - 44.3
     - 31.3
     - 31.3
   * - n_I at 7.3 and 7.8, bins off (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - fix time, us (20)
     - 13.7
     - 13.7
     - 13.7
     - 13.7
     - 13.7
   * - three and ten times the light
     - error, bright
     - error, bright
     - error, bright
     - error, bright
     - no silent miss

The active power over the eight fixes at nominal light was 0.216 to 0.251 mW, the highest at ff_hot_low.
