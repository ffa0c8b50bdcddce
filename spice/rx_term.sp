* Receiver termination and input common mode

.subckt rx_term padp padn inp inn vcm vdda vss

* pad and ESD
Cpadp padp vss {150f*cscale}
Cpadn padn vss {150f*cscale}

* termination, tapped at the middle of each leg
* The first CTLE takes its gates from the taps, so it sees half of the pad swing
* and stays saturated at the full 450 mVppd. The pad still sees 50 ohm, and the gate
* capacitance sits behind 25 ohm.
Rtp1 padp inp {25*rscale}
Rtp2 inp vcm {25*rscale}
Rtn1 padn inn {25*rscale}
Rtn2 inn vcm {25*rscale}

* common-mode divider near 0.72 vdda
* This puts the first CTLE's gates near the second's, at the first stage's output
* common mode. At 0.8 vdda the first pair left saturation near 420 mVppd at ff.
Rcmt vdda vcm {2.8k*rscale}
Rcmb vcm vss {7.2k*rscale}
Ccm vcm vss {10p*cscale}

* wire load
Cw1 padp vss {0.15f*wire}
Cw2 padn vss {0.15f*wire}
Cw3 vcm vss {0.15f*wire}
Cw4 inp vss {0.15f*wire}
Cw5 inn vss {0.15f*wire}
.ends rx_term
