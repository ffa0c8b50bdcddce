Front-end failures
==================

Tails in triode at the slow corner
----------------------------------

The first CTLE and gain stage mirrored their tails straight from ``nb_fe``
at the unit density of 12.5 uA per fin. At ``ss`` the unit diode sits at
0.53 V, and the tails, whose drains are near 0.2 V, carried only 70% of
their current, so the 8 GHz gains fell to 1.2 and 1.4. Each block now
copies half a unit through a PMOS mirror into its own diode at a quarter
of the density, and the tails mirror that diode. At ``ss`` the stage currents are
now about 12% under exact 1/R tracking, mostly from the unit
copy error described below.

Bias servo without headroom
---------------------------

An NMOS-input servo amplifier with a PMOS diode load left its input pair
with 60 mV across it at ``ss``, so the reference branch missed its target
by 17%. The servo now has a PMOS input pair that compares a tap of the
set resistor near 0.25 V, and the reference branch drain sits close to the
unit diode voltage so the PMOS copies see the same drain bias. The copies
now track the resistor within 8% at every corner.

Offset loop out of range at the lowest code
-------------------------------------------

With only an output-side auxiliary pair, the loop saturated at CTLE code 0.
Both CTLE stages are flat there with a DC gain near 2.7, so a first-stage
offset of 20 mV reached the gain stage's input as about 100 mV and switched
its main pair fully. A second auxiliary pair, driven by the same
integrator, now pulls current through the second CTLE's loads, with PMOS
bleeds that return its tail current. At code 0 the loop now absorbs a
first-stage offset of about 7 mV at ``ff``, 12 mV at ``tt`` and ``ss_rc``
and at least 16 mV at ``ss`` in the weaker polarity. That is under one
sigma of a pair difference (17 mV), so the row can still fail at code 0
for some seeds.

Integrator gain lost at the slow corner
---------------------------------------

A single-stage integrator drove one auxiliary gate and used its own diode
node as the other. At code 0 its output had to sit within 40 mV of vdda,
its PMOS load went into triode, and the loop gain fell below 10. The
integrator now has two stages with a Miller capacitor and a nulling
resistor, and the reference gate comes from a separate diode. The DC
loop gain is now at least 300 at every corner.

Data fed back through the auxiliary gate
----------------------------------------

When the integrator output lost its capacitor to ground, the second CTLE's
8 GHz gain at ``ss`` fell from 1.68 to 1.49. The output signal reached the
integrator output through device capacitance and returned to the gain
stage's input through the input-side auxiliary pair. A 0.3 pF capacitor
from the integrator output to ground removed it.

Cal switch too weak
-------------------

The first cal switch attenuated data by only 5 to 8 dB, because its
on-resistance was comparable to the 540 ohm differential output resistance
of the second CTLE. A 512-fin ``pmos_slvt`` device now brings the leak to
-29 dB at ``tt`` and -24 dB at ``ss`` (1 GHz). It adds about 6 fF per side when
off.

Two flat codes
--------------

The first degeneration placed two switched paths in parallel with the top
resistor. Codes 0 and 1 were then both flat and codes 2 and 3 both near
the top boost. A series chain with a 1 to 2 resistor ratio, each resistor
shorted by its own switch, now gives boosts of -0.3, 3.8, 7.2 and 9.3 dB
per stage at ``tt``.

Loop corner outside its window with cal asserted
------------------------------------------------

After the input-side pair was doubled, the loop corner was 15.9 MHz at
``ff`` with cal released and 0.79 MHz at ``ss`` with cal asserted. The
input-side path carries the gain stage's own gain, which doubles from
``ss`` to ``ff``, and cal shorts that path. Source resistors on the
input-side pair, a larger output-side pair (0.45 mA) and source resistors
on the integrator's input pair now hold both states between 1.26 and
8.9 MHz.

First CTLE clips at code 0, and the linear model misses it
----------------------------------------------------------

On the logic's codes at ``tt``, wire 1, the logic chose CTLE codes 0 and 2
on the model, and the transistor lane then opened 0.68 UI at the slicer
input and 0.684 UI at the second CTLE's output, where the model gave
0.936 UI at both (``model_agree_width`` 37.6% against 20%). Front-end
transients with ideal supplies, no slicers and no aggressor, with the
driver scaled, found the cause. At a tenth of the driver swing the second
CTLE's eye was 70.4 mV and 0.936 UI, a tenth of the model's height within
2% and its width exactly. At the full swing it was 429 mV and 0.688 UI, and
at half swing 306 mV and 0.84 UI. The supplies, the aggressor and the
slicers' kickback moved the width by less than 0.005 UI. A DC sweep of the
front end at those codes shows why: the first stage is flat at code 0 with
a DC gain of 2.7, and its output limits at 429 mV, so the full input swing
is clipped before the second stage equalises it.

Three changes to the model were tried on the same transistor run, with
the eye measured as the lane bench measures it. A static compression of the
CTLE chain, y = F(x/G0) with F the front end's DC transfer from the pads to
the second CTLE's output at each code pair and G0 its slope at zero, first
tried on the model's own waveform, brought the height there to 456 mV
against 427 mV but left the width at 0.936 UI, because a monotonic map
cannot move a crossing. At ``ss``, wire 1, the same map took the
slicer-input height from 450 mV to 437 mV against the transistors'
374 mV (``model_agree_height`` 20.4% before it). The compression is now
part of the model: the characterisation sweeps every code pair with the
offset loop held, and the model maps every linear sum through the pair's
table before the gain stage, which gave 417 mV at ``ss`` and 639 mV at
``tt``. Pulses taken from a full-swing step of the transistor front end in
place of the AC response gave 395 mV and 0.916 UI at the second CTLE's
output and 0.996 UI at the slicer input. The clipping has memory that no
superposition of pulses and no static map can hold, so the model needs a
limiting stage between the two CTLEs with the second stage's response
applied in time. The width stays out of reach of the present model, with
the linear model's 37.6% at ``tt`` as its figure, and the row stays in
``signoff/pending``.

The circuit side was open as well, since a first stage that stays linear
over the input swing at code 0 lets the equaliser work on an unclipped
signal. At codes 3 and 3 the lane opened 0.736 UI at the same corner. The
next section describes the fix.

First CTLE clipped at the flat code
-----------------------------------

Code 0 shorted both degeneration resistors, so the first stage was flat
with a DC gain of 2.7 and its output limited near 429 mV. A DC sweep of
the chain from the pads to the second CTLE's output, with the offset loop
held at its settled value, put the 1 dB compression input at 57 mVppd at
``tt``, 108 mVppd at ``ss`` and 39 mVppd at ``ff`` for code pair (0, 0),
and even pair (3, 3) compressed at 213 to 345 mVppd, all under the
450 mVppd of the driver. More degeneration alone could not fix it. With
the gates at 0.8 vdda and the outputs near vdda - 0.2 V, the input devices
leave saturation near 270 mVppd at ``ss`` whatever the DC gain. The same
gain of 2.7 left the offset loop only 7 to 16 mV of first-stage offset to
absorb at code 0.

Three changes make both stages linear over the full swing:

- Every code keeps the whole 400 ohm degeneration resistor and switches
  only capacitance across it (45 fF from code 1, 80 fF more from code 2
  and 330 fF more at code 3). The DC gain is then 0.79 to 0.90 per stage
  at ``ss`` and does not change with the code, so the loop sees the same
  offsets at every code pair.
- The first CTLE takes its gates from the midpoint of each 50 ohm
  termination leg. This is a fixed 6 dB loss that leaves the pad at 50 ohm
  and puts the gate capacitance behind 25 ohm.
- The divider holds ``vcm`` near 0.72 vdda instead of 0.8 vdda, which puts
  the first stage's gates near the second's. With the tap alone the first
  pair still left saturation at 426 mVppd at ``ff``.

While ``cal`` is asserted, a ``mute`` input on the cell turns the first
CTLE's tails off and shorts its outputs together at vdda. The second CTLE's
``mute`` is tied to ``vss``, so it still sets the common mode ahead of the
gain stage, whose ``cal`` short stays in place. The first mute only pulled
the tail gates down, which left 0.12 V on them at ``ss`` and a leak of
-41 dB at the first stage's output. A second switch now turns the local
PMOS copy off as well, which brings that leak to -71 dB at 100 MHz. The
pad's edges still couple through the input pair's gate-drain capacitance.
With a 16-fin switch across the muted outputs, the cal leak bench left
1.74 mVppd of data at the slicer inputs at ``ss`` (codes 3 and 3, PRBS7 at
full swing at the pads), close to the 2 mVppd that calibration allows. A
128-fin switch takes that to 0.46 mVppd and costs the second stage 0.005
of its 8 GHz gain.

Two sizing faults were found on the way. With binary capacitor weights,
codes 2 and 3 landed within 1 dB of each other, because the boost
saturates with capacitance. The top segment therefore closes through two
switches in series, one on each bit, which steps the boost evenly without
decode logic. The switch resistance in series with the capacitance also
costs 8 GHz gain. With a 384-fin switch on a 450 fF segment the second
stage reached 1.70 at ``ss``, and the 2048-fin series pair of the top
segment gives 1.79 (1.786 with the final mute switch).

The figures before the change come from the ctle bench at ``ss`` and a DC
sweep of the chain, both on the cells of commit c1f492f, and from the
README's clean-clone run of commit b1a6382. The leak before the change is
the small-signal figure of "Design review of the lane plan", section
"Review of the trained lane", at codes 0 and 2, with its estimate of the
data left at the slicers in mVppd. The figures after the change
come from ``signoff sim signoff/lane.toml ctle rl cml fe leak`` at
``tt``, ``ss``, ``ss_rc`` and ``ff``, both wire loads, and from an ``.ac``
sweep of the chain per code and with ``cal`` asserted. Every figure comes
from the schematic.

======================================================  ======================  ==============================
Figure                                                  Before                  After
======================================================  ======================  ==============================
compression input, worst pair, ``tt``, ``ss``, ``ff``   57, 108, 39 mVppd       733, beyond 800, 615 mVppd
compression input, worst pair, ``ss_rc``                not run                 beyond 800 mVppd
boost at ``ss``, code 3 and code 0                      14.6 and -0.2 dB        14.7 and -0.1 dB
boost at ``ss``, codes 1 and 2                          not run                 5.7 and 10.4 dB
boost at ``ss_rc``, code 3 and code 0                   not run                 18.5 and -0.8 dB
8 GHz gain at ``ss``, CTLE 1, CTLE 2, gain stage        1.99, 1.78, 2.04        2.08, 1.79, 2.04
return loss, worst of every corner and spread           -11.0 dB                -11.64 dB
residual rise, three-sigma CTLE offsets                 not run                 0.28 mV at most (``ss``)
offset shift between ``cal`` asserted and released      0.044 mV at most        0.033 mV at most
loop corner, ``cal`` released and asserted              1.26 to 8.9 MHz         1.26 to 8.91 MHz
pads to slicer inputs with ``cal``, 100 MHz, ``ss``     -20 dB                  -106 dB (codes 0, 3)
data at the slicer inputs with ``cal``, PRBS7           90 to 160, estimated    0.33 to 0.70 mVppd
======================================================  ======================  ==============================

The first CTLE's 8 GHz gain is now taken from the taps that drive its
gates, not from the pads. The compression sweep ends at 800 mVppd, so a
pair that stays within 1 dB up to there is reported at the sweep end. The
chain's DC transfer does not change with the wire load.

On the lane, the clean-clone run of commit a959972 trained the logic on
the model and ran the transistors at every corner and wire load with no
error. The model's width was within 0.5 to 8.2% of the transistors' and
its height within 1.5 to 18.0% (ff, wire 1), against 28 to 39% of width at
six points before, so ``model_agree_width`` left ``signoff/pending``. At
``tt``, wire 1, the slicer-input eye is 347 mVppd and 0.860 UI, against
624 mVppd and 0.684 UI with the clipping first stage. Every figure comes
from the schematic and the model.

Characterisation assumed a limiting chain
-----------------------------------------

The characterisation tabulates the CTLE chain's and the gain stage's DC
transfers, and the model holds each table's end values beyond its ends.
It therefore required both blocks to have limited at the ends of their
sweeps. With the linear front end neither does within the old sweeps: at
``tt`` the pad sweep of 0.4 V brought only 159 mV to the gain stage, which
had not limited there, and at ``ss`` the chain still had 16% of its gain at
the end of its sweep (0.96 V of pad differential). The gain stage's pad
sweep then drove the same 12 mA as the chain's (0.96 to 1.44 V over the
resistor spread), and 15 mA since the table took each side's own reach
(below), and a table that has not limited must instead cover every
level that PRBS7 brings to its block at every code pair, through the
chain's compression and the pair's residual offset as the model forms
them. The characterisation fails when a level lies beyond such a table.
At ``ss`` the gain stage's table reaches 186 mV either side.

Code switches hung on the code pins
-----------------------------------

The gates of the CTLE's capacitor switches hung straight on the code pins.
The lane ties those pins through 1 kohm, which stands for the logic's
output cells, while the block benches and the model's characterisation
drove them from ideal sources. Behind 1 kohm the 43 to 50 fF of switch
gates on each pin (``ff``) are free at 8 GHz, so an off switch's gate capacitance
couples its open segment in, mostly through the 2048-fin series pair of
the top segment. The transistors then peaked less than the model, and the
model's eye at the second CTLE's output was about 20% higher than the
lane's at ``ff``. That was the whole of the model's 17.9% height error
there.

Each code bit now passes through two inverters inside the cell, on
``vdda``. The first has 2 fins per device, so the pin sees a light load.
The second drives the switch gates with about 40 ohm at ``tt`` (128 NMOS
and 192 PMOS fins), which holds an off gate at ``vss`` at 8 GHz. That is 8
devices per stage and 16 for the lane, whose transient now has 3585
equations against 3545. Every bench that sets the codes now ties the pins
through 1 kohm as the lane does.

The eye comparison runs the front end alone, as ``frontend()`` of the lane
bench connects it, with its supply network, the bench driver, the 14 dB
channel, the aggressor and the lane's mismatch seed, wire 1, PRBS7 over
254 compared bits. It drives the code pins either through the lane's
1 kohm ties or from ideal sources, referred to ``vss`` unless the table says
ground. "Before" is the cells of commit 3791424 and "after" those of
commit f7f335e. Every figure comes from the schematic.

============================================  =================================  =================================
Second CTLE's output eye                      Before                             After
============================================  =================================  =================================
``ff``, codes 0 and 2, ideal drive            120.4 mVppd, 0.852 UI              119.7 mVppd, 0.852 UI
``ff``, codes 0 and 2, ideal drive to ground  118.2 mVppd, 0.832 UI              119.6 mVppd, 0.852 UI
``ff``, codes 0 and 2, 1 kohm ties            100.8 mVppd, 0.804 UI              119.9 mVppd, 0.852 UI
``tt``, codes 1 and 2, ideal drive            132.2 mVppd, 0.868 UI (ground)     131.8 mVppd, 0.884 UI
``tt``, codes 1 and 2, 1 kohm ties            120.5 mVppd, 0.876 UI              131.8 mVppd, 0.884 UI
============================================  =================================  =================================

The lane bench (``make lane``) at wire 1 on commit 40f056b gives the
figures below, against the README's clean-clone run of commit eb6ea20,
whose CTLE cell was the one before the change. The logic found the same
CTLE codes as before (0 and 2 at ``ff``, 1 and 2 at ``tt``). The transistor
eyes come from the schematic and the model's from the model characterised
from it. The model's eye at the second CTLE's output before the change comes
from the model bench (``bench/model.py``) at wire 1 on commit 3791424,
whose logic found the same codes.

======================================  ==================  ==================  ==================  ==================
Lane figure                             ``ff`` before       ``ff`` after        ``tt`` before       ``tt`` after
======================================  ==================  ==================  ==================  ==================
errors of 254, edge errors of 126       0, 0                0, 0                0, 0                0, 0
eye at the slicer input, mVppd          377                 430.6               349                 374.8
eye at the slicer input, UI             0.784               0.832               0.860               0.868
second CTLE's output eye, mVppd         101                 120.2               121                 132.8
second CTLE's output eye, UI            0.796               0.840               0.872               0.880
model's eye there, mVppd                121.6               120.9               134.0               135.8
model error, height / width             17.9% / 8.2%        2.8% / 1.9%         9.0% / 3.3%         2.6% / 1.4%
sampling offset, UI                     0.029               0.010               0.084               0.060
energy, pJ/bit                          0.382               0.383               0.377               0.377
time points                             9706 to 9712        9711                9706 to 9712        9706
Newton iterations                       38,536 to 45,143    45,183              38,536 to 45,143    43,432
equations                               3545                3585                3545                3585
======================================  ==================  ==================  ==================  ==================

The counts before are the range over the eight points of that run.

The block benches on commit 40f056b, run at one corner each with
``bench/run_deck.py`` and ``bench/cal_leak.py``, give the figures below.
Only the lowest code's boost moved, by 0.08 dB.

================================================  ==================  ==================
Block figure                                      Before              After
================================================  ==================  ==================
boost at ``ss``, wire 1, code 3 and code 0        14.66, -0.14 dB     14.66, -0.06 dB
boost at ``ss_rc``, wire 1, code 3 and code 0     18.5, -0.8 dB       18.51, -0.71 dB
8 GHz gain at ``ss``, CTLE 1, CTLE 2, gain stage  2.08, 1.79, 2.04    2.08, 1.79, 2.04
return loss, ``ff``, wire 2, R and C at +20%      -11.64 dB           -11.64 dB
offset shift, ``cal`` asserted and released       0.033 mV            0.033 mV
residual rise, three-sigma CTLE offsets, ``ss``   0.28 mV             0.28 mV
data under ``cal``, ``ss_rc``, wire 1             0.70 mVppd          0.71 mVppd
================================================  ==================  ==================

Gain stage table cut to its nearer side
---------------------------------------

With mismatch seed 3 at ``tt``, wire 1, the characterisation stopped with
"CTLE pair 15 brings -257 to 184 mV to the gain stage, beyond its table of
-201 to 201 mV, where the stage has not limited". Of seeds 1 to 6 at that
corner only seed 3 stopped, and the same seed passed at ``ss`` and ``ff``.

The gain stage's transfer is swept from the pads, so the CTLE chain ends the
sweep at its own DC limits, which were -261 and +228 mV at the second CTLE's
output for that draw. The offset loop nulls the stage's output and left its
input at +26.6 mV. Measured from that point the sweep reached -288 mV on one
side and +201.5 mV on the other, and the table was cut to 201 mV on both.
Pair 15's levels lay inside the sweep but outside the cut table. The data
cannot go further than the sweep did, because the model takes every level
through the chain's static table, which holds the chain sweep's end values.
The reach was therefore lost to the settled offset and not to peaking beyond
the chain's DC limit. A wider pad sweep moves the nearer side by little,
because the chain has limited there (1.5 mV for 3 mA more at seed 3).

The table now keeps the reach of each side. Its grid runs to the farther
side, and past the nearer side it holds the sweep's end value, as the model
holds any table beyond its ends. The stage's limiting is judged at the two
measured ends, and the data's levels are checked against them. Two more
changes close the edges of that argument:

- The transfer sweep drives 15 mA of pad current where the chain sweeps
  drive 12 mA. With equal sweeps a level held at the chain's end value
  could lie up to 83 uV beyond the measured reach (``ss``, seed 3), which
  would stop the characterisation for any pair that drives the chain into
  its limit. The transfer's ends now lie 0.6 to 11 mV beyond the chain's
  end values.
- The table may run to 0.4 V instead of 0.3 V, because its far side reached
  326 mV at ``ff`` (seed 3).

Every pair's levels lie within the chain's end values whatever the settled
offset, so the table covers an offset of any size until its far side
reaches 0.4 V. The farthest side seen was 326 mV.

The runs are ``bench/lane.py`` at wire 1 without ``--lane``, which
characterises the blocks and trains the logic on the model. The table before
the change for seeds 7, 9 and 10 at ``tt`` and seed 6 at ``ff`` comes from
the old code applied to the part of the new sweep within 12 mA, which gives
seed 3's stop word for word. The last column gives how far the chain's end
values lie inside the measured reach on each side.

==============  ===================  ===================  ============  ===================  ============
Corner, seed    Table before         Reach after          Stage         Pair 15's levels     Chain ends
                                                          limited                            inside
==============  ===================  ===================  ============  ===================  ============
``tt``, 1       -245 to 245 mV       -254.9 to 249.7 mV   yes           -225.5 to 221.1 mV   3.7, 3.8 mV
``tt``, 3       stopped at 201 mV    -293.6 to 203.0 mV   yes           -257.5 to 184.5 mV   5.6, 1.5 mV
``tt``, 6       -239 to 239 mV       -243.9 to 273.8 mV   yes           -213.7 to 234.4 mV   4.1, 5.7 mV
``tt``, 7       -249 to 249 mV       -253.0 to 253.5 mV   yes           -225.6 to 225.6 mV   3.3, 3.5 mV
``tt``, 9       -227 to 227 mV       -229.9 to 276.3 mV   yes           -208.1 to 244.2 mV   2.4, 3.8 mV
``tt``, 10      -242 to 242 mV       -245.0 to 258.5 mV   yes           -222.7 to 233.1 mV   2.4, 2.7 mV
``ss``, 3       -154 to 154 mV       -229.0 to 158.8 mV   no            -149.2 to 117.7 mV   10.9, 4.2 mV
``ss``, 6       -180 to 180 mV       -188.9 to 211.6 mV   no            -131.3 to 140.0 mV   8.2, 10.9 mV
``ff``, 3       -225 to 225 mV       -326.0 to 226.3 mV   yes           -298.6 to 213.0 mV   2.8, 0.6 mV
``ff``, 6       -272 to 272 mV       -274.4 to 306.4 mV   yes           -250.5 to 277.6 mV   2.0, 2.7 mV
==============  ===================  ===================  ============  ===================  ============

At seed 1 the model's figures moved as below. The table's grid now runs
to 255 mV, so its points moved and the slicer-input eye gained 0.1 mV. The
data and edge codes are the last codes of the logic's bang-bang loop, whose
most frequent codes were 14 and 30 in both runs. Trained with model noise
seeds 2 to 4 on either parameter file, the last data code fell on 14, 15 or
46 (one UI on), so the move from 13 to 15 is the loop's dither and not a
shift of the eye. The other corners and seeds moved the same way, by one
code and by at most 0.06 mV of eye height.

==========================================  =====================  =====================
Seed 1, ``tt``, wire 1                      Before                 After
==========================================  =====================  =====================
gain stage table                            -245 to 245 mV         -255 to 255 mV
model's eye at the slicer input             384.523 mV, 0.880 UI   384.619 mV, 0.880 UI
model's eye at the second CTLE's output     135.817 mV, 0.888 UI   135.817 mV, 0.888 UI
CTLE codes                                  1, 2                   1, 2
data and edge codes                         13, 29                 15, 31
ready, lock (words)                         37,742, 1,063          37,838, 1,063
front-end deck, Newton iterations           16,843                 17,199
==========================================  =====================  =====================

Held table end fell at the fast corner
--------------------------------------

With the table held past the nearer side, the model bench at ``ff``,
wire 1 stopped in its estimates: "the transfer does not rise over an
increasing grid at 0.2793". Once limited, the gain stage's output droops
by a fraction of a millivolt over the last step of the sweep, and the
table held the sweep's last sample, below the grid value just inside the
reach. Past each side's reach the table now holds the outermost grid
value inside it, so it never falls, and the estimates accept a table
that stays level at its ends. The check that the transfer rises inside
the reach is unchanged.
