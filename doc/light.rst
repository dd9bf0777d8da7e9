Light range
===========

In the fixed mode the exposure is 10 us whatever the light, so the peak signal at the winner-take-alls scales with the light: below about a third of the nominal light the same-parity gap falls into the tie band and a group has two hot lines, and above about 1.3 to 1.6 times the flag rises. In auto mode the level cell ends the exposure when the larger winner reaches vref + 0.132 vdd, so every fix ends with about the same peak, and the range is set by the longest exposure (400 clocks) at the low end and by the too-short window after arming at the high end.

We swept both modes over light from 0.03 to 300 times the nominal spot in steps of about three, at four positions that cover both parities of n_C and both values of delta (4.2, 5.3, 6.8 and 7.8 pixels), at tt, ss_cold and ff_hot, with the core extracted and the other blocks from their schematics. The run is ``make light``, which calls

::

   signoff sim -j 8 --out build/light/runs signoff/spotloc.toml fix --corner tt,ss_cold,ff_hot \
     --samples 0 --at auto=0,1 --at gain=0.03,0.1,0.3,1,3,10,30,100,300 --at spot=4.2,5.3,6.8,7.8

and then ``doc/light_table.py``, which writes the tables below from the 216 run folders (``doc/light_table.rst`` is its output, copied from ``build/light/table.rst``). The run of this revision took about 15 minutes on 8 cores.

Results
-------

Every one of the 216 fixes gave a result, and none was more than one bin off with error low. "ideal" is the ideal bin floor(2x), "error" is error with no line pattern that a spot gives (the dark and the low light), and "error, bright" is error with bright set (a clipped winner, or in auto mode an exposure too short to trust). The last column is expo at 7.8 pixels in auto mode, in clocks.

- Fixed mode: the ideal bin from 0.3 to 1 times the nominal light at every corner, 10.5 dB on this grid. 0.1 times ends in error and 3 times in error with bright. The bright_edge rows place the flag between 1.2 and 1.4 times at ss_cold and between 1.4 and 1.6 times at ff_hot.
- Auto mode: the ideal bin from 0.1 to 30 times at every corner, 49.5 dB. At 0.03 times the exposure reaches its 400-clock limit and the fix ends in error. At 100 and 300 times level is already high one clock after arming, expo reads 2, and the fix ends in error with bright.

.. include:: light_table.rst
