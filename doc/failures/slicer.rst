Slicer and trim DAC
===================

Offset bench read the operating-point latch state
-------------------------------------------------

The first offset bench bisected on the second decision after the operating
point. With zero mismatch it reported a threshold of +1.1 mV, where the
circuit is symmetric. The SR latch starts from whatever state the operating
point finds, and its input load on ``setb`` and ``resetb`` depends on that
state, so the first decision is biased and the second inherits the bias
through the same loading. The bench now reads the third decision, which
follows two decisions on the same input, and the symmetric case gives
-0.03 mV. The same artefact had inflated the first trim step to 3.77 mV per
code; with the fix the step read 3.23 mV and the string was rescaled.
The hysteresis itself came from the NAND latch gates hung directly on
``setb`` and ``resetb``. Inverters were placed between those nodes and the
latch, which became a NOR latch, and the second and third decisions then
agree within 0.1 mV.

Switched-segment divider lost its step at the slow corner
---------------------------------------------------------

A cheaper trim DAC was tried to cut simulation time: two dividers whose
binary-weighted segments were switched in series or shorted by PMOS
switches, so that every position always held one on-resistance. The
on-resistance depends on the node voltage, which moves with the code, so
the cancellation failed. At tt the mid-code step was 9 mV instead of 6 mV
and code 32 sat at -1.4 mV, and at ss the differential span fell from 199 mV
to 146 mV. The DAC went back to a tapped string with a tree of switches,
whose outputs draw no DC current, so the switch resistance does not enter
the tap voltage.

Trim step fell at ss with a fixed input common mode
---------------------------------------------------

The offset bench first held the input common mode at 0.55 V at every
corner. The trim string centres the trim pair at 0.785 vddd, which is
0.52 V at ss, so the trim pair ran with less overdrive than the main pair
and the step near code 32 fell to about 2.8 mV, below the 2.9 mV that the
range needs. The CML stage's output common mode sits about 0.15 V below its
supply and follows it, so the benches now default to ``vdd-0.15`` and the
step reads 3.42 to 3.64 mV over the corners.

Tapped string dominated the simulation time
-------------------------------------------

The 64-tap string with two trees of switches took 264 devices for each DAC,
1056 for the four slicers. Every one of them is evaluated at every time
step, so a 0.52 ns transient of four slicers took 55 s with the DACs and
2 s without them, and the lane would have spent about half its time in
four static blocks. The DAC became a pair of R-2R ladders (36 devices),
one driven by the bits and one by their complements, after an independent
review of the change. The review showed that the leg drivers' on-resistance
bends the transfer at code 32 by about 9.4 Ron/R of a step. The legs
therefore use nfin=2 inverters against a 500 kOhm R (Ron/R near 1/100), and
the step at code 32 is within 0.1 LSB of the others at ss. With the ladder
the offset bench reads a step of 3.42 to 3.57 mV and a range of at least
106 mV at tt, ss and ff, and each transient takes about 2 s.

Later the six complement inverters were removed. The first inverter of each bit
(2 fins) now drives its trp leg directly and the gate of a second inverter of the
same size, which drives the trn leg, so the DAC has 24 devices. The leg levels and
on-resistances are those of before. At tt, ss and ff the trim DAC bench's steps
and ends moved by 2 uV or less and its common mode by 7 uV or less, and the
offset bench reads the same step (3.52 to 3.61 mV) and range (at least
109.8 mV) as with the 36-device DAC.

Trim range fell short at ss at the gain stage's own common mode
---------------------------------------------------------------

The first version of the sign-off slicer bench held the slicer inputs at
vdd - 0.185 V, which is the gain stage's output common mode at ``tt``. An
operating point of the front end at the calibration codes with ``cal``
asserted puts it at 0.505 V at ``ss`` and 0.501 V at ``ss_rc``, 24 and 21 mV
higher, and at 0.529 V at ``ff``, 22 mV lower. The trim pair sits at the
DAC's centre of 0.74 vddd (0.492 V at ``ss``) and shares the tail with the
main pair, so a higher input common mode takes tail current from the trim
pair and shrinks the input-referred trim. At ``ss`` the trim range falls by
about 0.5 mV for every millivolt that the common mode rises, and the fixed
common mode had hidden that. With the inputs at 0.480 V the ``ss`` range was
99.5 mV, and at the front end's 0.505 V it was 86.5 mV (seed 3 D0, from
code 32 towards code 63). ``ss_rc`` read 88.5 mV, both below the 90 mV of
the specification's row, while ``tt`` read 99.0 mV and ``ff`` 112.0 mV.

The bench now takes the common mode from the front end's operating point at
its own corner. The trim DAC's output dividers scale each ladder to 0.34 of
its span instead of 0.31 (271 kOhm and 1719 kOhm), with the same centre.
The ladder's R went from 500 kOhm to 455 kOhm, so the outputs' source
resistance and settling stay as before. The DAC's span at ``tt`` went from
+216 and -209 mV to +238 and -230 mV. After the change the smallest trim
shift is 95.0 mV at ``ss`` wire 1, 96.0 mV at ``ss`` wire 2, 97.5 mV at
``ss_rc``, 109.0 mV at ``tt`` and 123.5 mV at ``ff``, and the worst trimmed
offset is 2.02 mV (``tt``). The mean step from code 32 to the trimmed code
now reaches 4.42 mV at ``ff`` wire 1, against 4.00 mV before, and 4.77 mV
at ``ff`` wire 2, further above the plan's 4 mV step. The step
spread follows the gap between the gain stage's common mode and the DAC's
centre, which a fixed divider of vddd cannot track. Every figure is from
``bench/slicer.py`` on the schematic in the working tree.

Trim step above the plan's 4 mV
-------------------------------

The largest mean step from code 32 to the trimmed code reaches 4.77 mV at
``ff``, wire 2 (4.31 mV at ``tt``), above the plan's 4 mV, while the smallest
range is 95.0 mV at ``ss``, wire 1. A 4 mV step with 90 mV of range over 31
codes allows the largest step to exceed the smallest mean step of the range
by a ratio of 1.38; the committed design gives 1.55.

Two reference runs of ``bench/slicer.py`` at wire 2 on the committed schematic
(working tree of 0eb0b1f) set the input common mode with ``--common`` instead
of taking the gain stage's. With the inputs at the DAC's centre at both
corners, the range at ``ss`` is 102.5 mV and the steps at ``ff`` are 3.67 to
4.28 mV, a ratio of 1.29. With the inputs 30 mV below the centre the ratio
is 1.35. The step therefore needs the trim pair's gate common mode within a
few millivolts of the main pair's at every corner. What remains at zero gap
is the supply's 10.5% on the DAC's span and the spread over the seeds, which
comes from the 12 mV sigma between the two pairs' mean thresholds acting
through the same gap.

Three attempts are recorded in the notes "Trim step: DAC centred on the
slicer inputs", "Trim step: common-mode DAC with a lift to vddd" and "Trim
step: trim pair at the main pair's size". The best ratio found is 1.41, with
about 88 mV of range at a 4 mV step. A centring servo would need an input
pair whose own offset, at the mismatch draw's 12 mV sigma, is as large as the
gap that it removes. A gain stage whose output common mode follows the supply
would close the gap with the committed DAC, but moves rows of the gain stage
that are signed off. The row ``slicer_trim_step`` holds the plan's bar, is
printed at every run and stands in ``signoff/pending`` as out of reach.
