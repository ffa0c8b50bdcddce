Trim step: trim pair at the main pair's size
============================================

Within one corner the step spreads by about 8% either way over the seeds,
because the mean threshold of the main pair and that of the trim pair differ
by 12 mV sigma in the mismatch draw, which acts on the step as the common-mode
gap does. This attempt doubled the trim pair to 8 fins, so that a smaller
span gives the same step with a smaller differential swing on the trim pair.

Change
------

The StrongARM's trim pair went from 4 to 8 fins, and the trim DAC was the
common-mode DAC with a lift to vddd at a smaller span. Scratch edit in the
working tree of 0eb0b1f, not committed.

Runs
----

``bench/slicer.py`` on the schematic, seeds 1 to 3.

===========  =================  ================  ===================  =====
span, lift   ss, wire 1 range   ss_rc range       ff, wire 2 steps     ratio
===========  =================  ================  ===================  =====
0.20, 0.15   110.0 mV           111.0 mV          4.12 to 5.41 mV      1.52
0.24, 0.15   126.5 mV           125.5 mV          4.76 to 6.05 mV      1.49
===========  =================  ================  ===================  =====

Result
------

The larger pair takes more of the tail current, the spread over the seeds at
``ff`` grew to 4.12 to 5.41 mV, and the ratio is worse than with the 4-fin
pair. The committed slicer was kept.
