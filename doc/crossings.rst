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

The last whole run, ``make crossings`` on 8 cores, was made before the clip cell's sleep pull-downs and the slice's supply straps, with the core extracted from its layout and the other blocks from their schematics. The block benches (decide, fpn, wake, stab, sleep, clip, level) ran the nominal circuit and five mismatch samples at each crossing (``--samples 5``). The fix bench ran at 7.3 and 7.8 pixels, on either side of the delta flip at 7.5, with every light and mode of its rows: the nominal light, 1.2, 1.4, 1.6, 3 and 10 times it in the fixed mode, and in auto mode the dark, 0.1, 1, 30, 100 and 150 times. Every row held at every crossing, and no block needed a change. Since then the sleep bench makes a fix before it reads the sleep current, and its rows were rerun at the four crossings with the nominal circuit (``signoff sim -j 4 --out build/crossings/sleep crossings/crossings.toml sleep --corner ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high --samples 0``). The table gives the larger of the dark fix and the fix at the nominal light, which is the dark fix at every crossing. The stop delay is longest at ff_passives_high, where the MIM capacitors are high and the bias unit is small.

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
     - 0.920
     - 0.706
     - 0.735
     - 0.895
     - 0.706
   * - fpn, mV rms (5)
     - 0.60
     - 0.72
     - 0.48
     - 0.71
     - 0.72
   * - wake settling, us (2)
     - 1.03
     - 0.69
     - 0.61
     - 1.16
     - 1.16
   * - I_REF 2 us after release, uA (2)
     - 5.25
     - 8.81
     - 7.23
     - 6.35
     - 5.25
   * - CDS phase margin, deg (60)
     - 72.1
     - 68.9
     - 68.4
     - 74.1
     - 68.4
   * - winner-take-all phase margin, deg (45)
     - 60.3
     - 63.7
     - 66.4
     - 60.3
     - 60.3
   * - sleep current after a fix, uA (5)
     - 0.016
     - 0.056
     - 0.019
     - 0.058
     - 0.058
   * - flag headroom, mV (10)
     - 54.5
     - 75.1
     - 59.6
     - 58.9
     - 54.5
   * - flag tracking loss, mV (10)
     - 3.0
     - 1.7
     - 1.7
     - 7.0
     - 7.0
   * - level trip above vref, V (0.19 to 0.30)
     - 0.264 to 0.271
     - 0.213 to 0.220
     - 0.217 to 0.223
     - 0.262 to 0.268
     - 0.213 to 0.271
   * - stop delay, ns (100)
     - 52.2
     - 56.4
     - 41.1
     - 70.6
     - 70.6
   * - fix, bins off at 7.3 and 7.8 (0)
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
   * - active power, mW (0.9)
     - 0.227
     - 0.262
     - 0.240
     - 0.241
     - 0.262
   * - silent misses at 3 and 10 times (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - off the bin unflagged at 1.2, 1.4, 1.6 times (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - auto mode, bins off at 0.1, 1 and 30 times (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - auto mode, nominal fix time, us (20)
     - 13.2
     - 10.2
     - 12.0
     - 11.1
     - 13.2
   * - auto mode, silent misses in the dark, 100 and 150 times (0)
     - 0
     - 0
     - 0
     - 0
     - 0
