Trim step: DAC centred on the slicer inputs
===========================================

The trim DAC centres its outputs at 0.74 vddd, while the gain stage's output
common mode sits at 0.759 vdd at ``ss`` and 0.720 vdd at ``ff``. The trim
pair therefore runs 13 mV below the main pair at ``ss`` and 15 mV above it at
``ff``, and the step grows with that gap by 0.5 to 0.8% per millivolt. This
attempt took the DAC's centre from the slicer inputs themselves.

Change
------

Each ladder's output divider to vddd and vss was replaced by two equal
resistors from the ladder's output node to the slicer's two inputs. The data
cancels at that node and the gain stage's common mode remains. The resistors
are 910k span/(1 - span), so the ladder keeps the fraction ``span`` of its
swing and the outputs keep a source resistance near 155 kOhm. Eight of them
on each data line load the gain stage by less than 0.4%. The change was a
scratch edit of the trim DAC and of the slicer bench's instance line in the
working tree of 0eb0b1f, and was not committed.

Runs
----

``bench/slicer.py`` on the schematic, seeds 1 to 3, four slicers each. The
span rows at 0.50 and 0.55 ran with the flip search's reach widened from 3.9
to 7.9 mV, because the bent transfer put the first guess outside the
committed reach.

=====  ==============  ==============  ===================  ====================
span   ss range        ss_rc range     ff, wire 2 steps     tt, wire 2 steps
=====  ==============  ==============  ===================  ====================
0.34   74.0 (wire 2)                   2.57 to 3.10 mV
0.45   87.5 (wire 2)                   3.02 to 3.67 mV
0.50   90.5 (wire 1)   86.5 (wire 1)   3.06 to 3.94 mV      2.83 to 3.70 mV
0.55   96.0 (wire 1)   no result       3.23 to 4.09 mV      3.05 to 3.81 mV
=====  ==============  ==============  ===================  ====================

Ranges are in millivolts. At 0.55 the ``ss_rc`` search for seed 3 D0 at code
16 ended at the edge of its 7.9 mV reach.

Result
------

The centre now follows the common mode within 4 mV from ``ss`` to ``ff``, but
the ladder's own centre of half of vddd pulls it 58 mV (span 0.34) to 95 mV
(span 0.55) below the main pair. The starved trim pair compresses towards
the ends of the code, most at ``ss_rc`` (0 C), so a span that keeps the
largest step under 4 mV at ``ff`` leaves 86.5 mV of range at ``ss_rc``,
under the specification's 90 mV. The committed DAC was kept.
