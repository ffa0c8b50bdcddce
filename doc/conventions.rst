Block conventions
=================

Every leaf block is one subcircuit in its own file under ``spice/``, and
``spice/lane.sp`` connects them. The rules below let the blocks, the
benches and the model meet without edits.

Netlists
--------

- The benches include the corner header, which defines ``vdd``, ``rscale``,
  ``cscale`` and ``wire`` and loads the ASAP7 models. A block file never
  defines these parameters and never includes models.
- Devices are named with a leading ``N`` and use ``nmos_*`` or ``pmos_*``
  with ``l=20n`` or longer and an ``nfin`` count.
- Every ideal resistor is written ``{value*rscale}`` and every ideal
  capacitor ``{value*cscale}``.
- Every local net of a subcircuit carries ``{0.15f*wire}`` to ``vss``, and
  so does every net between blocks, exactly once. Most blocks load the
  output ports they drive. The outputs of ``trim_dac``, ``retime`` and
  ``clkdiv``'s ``c2`` and ``c2b`` are loaded in ``spice/lane.sp``, and the lines and
  ``c4`` that leave the lane are loaded by the bench with the logic's
  input load. The interpolator lines that enter the lane are driven and
  loaded by the bench as register outputs of the logic.
- Every input-pair device takes ``delvtrand`` from a subcircuit parameter
  (``dvp``, ``dvn`` and so on) whose default is zero. The lane bench draws
  these with a seeded generator at 12 mV sigma. In the ASAP7 cards a
  positive ``delvtrand`` lowers the threshold by that amount.

Supplies and levels
-------------------

========  ==========================================================  =========
domain    blocks                                                      level
========  ==========================================================  =========
vdda      rx_term, vcm divider, bias_gen, ctle, cml_gain              vdd
vddc      pi, clk_buf, clkdiv                                         vdd
vddd      strongarm, trim_dac, retime, demux4                         vdd
vss       every block                                                 0
========  ==========================================================  =========

Control inputs (CTLE codes, ``cal``, trim bits and interpolator lines)
are CMOS levels of the receiving block's supply. Bit 0 is the least
significant.

Bias
----

``bias_gen`` delivers ``nb_fe`` and ``nb_pi``. Each is the gate voltage of a
diode-connected ``nmos_lvt l=40n nfin=4`` that carries the unit current of
50 uA at the typical corner. The unit current is a voltage over an ideal
resistor, so it follows ``rscale`` inversely and CML swings (I times R)
hold over the passive spread. A block mirrors the unit with ``l=40n``
devices and sets its current by the ``nfin`` ratio. Block benches may make
the bias with an ideal 50 uA source into the same diode, in the bench only.

Clocks and timing
-----------------

One UI is 62.5 ps. The data clock ``clk_d`` runs at 8 GHz. D0 samples on its
rising edge and D1 on its rising complement (the falling edge of
``clk_d``). The edge clock ``clk_e`` lags ``clk_d`` by 0.5 UI, with E0 on its
rising edge and E1 on the complement. A StrongARM evaluates while its
``clk`` input is high and its SR latch holds the decision for the rest of
the period.

Interpolator code k places the output at k/64 of the 8 GHz period after
the bench I phase, plus the insertion delay that the characterisation
measures. The edge code is the data code plus 16.

``clkdiv`` divides the data clock's divider driver by 2 (``c2``, 4 GHz) and
by 4 (``c4``, 2 GHz). ``retime`` moves an edge slicer's decision onto the
data clock: E0's retime uses the rising edge of the divider driver and
E1's the falling edge, which leaves each slicer at least 1.5 UI to decide.

Interpolator control
--------------------

Each interpolator takes 16 unit lines (``t15`` to ``t0``) and two sign
lines (``si`` and ``sq``) straight from registers in the logic. A high
unit line ``tk`` steers unit k (50 uA) to the Q pair and a low one to the
I pair, and the interpolator makes each complement with its own
inverter. A high ``si`` makes the I pair negative, and a high ``sq`` the
Q pair.

Code c = 16q + f (quadrant q from 0 to 3, f from 0 to 15) puts n units on
the Q pair, with n = f in quadrants 0 and 2 and n = 16 - f in quadrants 1
and 3. The unit lines are a thermometer of n from ``t0`` up, so ``tk`` is
high for k < n. ``si`` is high in quadrants 1 and 2, and ``sq`` in
quadrants 2 and 3. The codes at the quadrant ends are these.

=====  ==========  ======  ======
Code   Units on Q  ``si``  ``sq``
=====  ==========  ======  ======
0      0           0       0
15     15          0       0
16     16          1       0
31     1           1       0
32     0           1       1
47     15          1       1
48     16          0       1
63     1           0       1
=====  ==========  ======  ======

The interpolator has no register of its own, and a line acts as soon as
it arrives. The logic keeps these rules on every update, one update per
word clock at most:

- An update changes at most one of the 18 lines.
- A sign line changes only while its pair carries no units before and
  after the update. The I pair carries none at codes 16 and 48, and the
  Q pair none at codes 0 and 32.
- The code moves at most one step per update.

A step across a quadrant boundary therefore takes two updates. Going up,
the unit moves first and the sign follows, and going down the sign
changes first. ``bench/pi_code.py`` holds this map and the walk from one
code to another, and the benches drive the lines with it.

Line order and latency
----------------------

Each ``demux4`` turns one slicer's stream into four lines at 2 GHz. ``q0``
holds the earliest of the four bits and ``q3`` the latest. The lines change
after a rising edge of ``c4``, and the word is captured on the falling
edge of ``c4``.

Label the bits of the line as b0, b1, b2 and so on, with the data sample of
b(2n) at the rising edge of ``clk_d`` and that of b(2n+1) at the falling
edge. E0 samples the crossing between b(2n) and b(2n+1), and E1 the one
between b(2n+1) and b(2n+2). The retime stage delays each edge decision by
one bit pair (2 UI) against the data decisions, so the edge lines of a word
belong to the data of the word's bit pairs one pair earlier. An edge sample
between two equal bits has their value, and the lane bench checks that with
this latency.
