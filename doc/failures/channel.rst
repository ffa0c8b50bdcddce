Channel failures
================

Pulse check off by 1.8%
-----------------------

The first pulse comparison put the ngspice peak 1.8% above the FFT of the
target, although the two agreed within 0.01 dB to 20 GHz. The AC-coupling
capacitors zero the target's DC bin, which forces the mean of the whole FFT
window to zero and pulls the reference pulse down by its area over the
window. The DC bin now takes the line's own DC gain, because the
capacitors' 10 us time constant cannot act inside a few nanoseconds. The
two peaks now agree within 0.05%.

Ladder impedance drifting to its bounds
---------------------------------------

With the ladder's series inductance and shunt capacitance fitted freely,
the fit ended at 35 ohm in one run and 87 ohm in another, each at a bound.
The dielectric branches supply capacitance at high frequency, so the pair
traded against them with almost no change in the response. The ladder's
L/C ratio is now held at 50 ohm and only its LC delay is fitted.

Fixed-pole fit that did not converge
------------------------------------

The first non-negative fit of the dielectric branches stopped at its
iteration limit, because the admittance columns differ by several decades.
The columns are now normalised before a bounded linear fit.
