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

The circuit side is open as well: a first stage that stays linear over the
input swing at code 0 (a fixed share of degeneration, or less DC gain)
would let the equaliser work on an unclipped signal. At codes 3 and 3 the
lane opened 0.736 UI at the same corner.
