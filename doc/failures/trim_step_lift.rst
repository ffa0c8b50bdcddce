Trim step: common-mode DAC with a lift to vddd
==============================================

The DAC centred on the slicer inputs held the centre's gap to the main pair
nearly constant over corners, but far below it. This attempt added a resistor
from each ladder's output node to vddd, which lifts the centre towards the
main pair and brings part of the supply back into it.

Change
------

On top of the two resistors to the slicer inputs, each output node took a
resistor of 455k span/lift to vddd, so that the ladder, the inputs and vddd
weigh in by ``span``, 1 - span - lift and ``lift``. Scratch edit in the
working tree of 0eb0b1f, not committed. The rows at span 0.50 ran with the
flip search's reach widened to 7.9 mV.

Runs
----

``bench/slicer.py`` on the schematic, seeds 1 to 3. The gap is the centre of
a DAC alone, from an operating point at each code, less the gain stage's
common mode (0.505 V at ``ss``, 0.529 V at ``ff``).

===========  ================  =================  ================  ===================  =====
span, lift   gap at ss / ff    ss, wire 1 range   ss_rc range       ff, wire 2 steps     ratio
===========  ================  =================  ================  ===================  =====
0.40, 0.15   -44.9 / -33.7 mV  92.5 mV            91.5 mV           3.50 to 4.37 mV      1.48
0.40, 0.25   -28.9 / -13.0 mV  103.0 mV           102.5 mV          4.01 to 4.85 mV      1.47
0.36, 0.30   -13.9 / +3.7 mV   100.5 mV           102.0 mV          3.95 to 4.63 mV      1.43
0.50, 0.05                     95.5 mV            92.5 mV           3.36 to 4.22 mV      1.41
0.50, 0.10                     101.0 mV           98.5 mV           3.60 to 4.47 mV      1.41
===========  ================  =================  ================  ===================  =====

The ratio is the largest step at ``ff`` over the smallest mean step of the
range at ``ss`` or ``ss_rc`` (range over 31 codes). A 4 mV step with 90 mV of
range needs 1.38 or less; the committed DAC gives 1.55.

Result
------

Every lift that feeds the trim pair at ``ss_rc`` lets the supply move the
centre by 11 to 18 mV from ``ss`` to ``ff`` where it was measured, and the best ratio found, 1.41,
stays above 1.38. Scaled to 4 mV at ``ff`` it leaves about 88 mV of range.
The committed DAC was kept.
