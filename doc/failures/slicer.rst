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
