* Receiver termination and input common mode

.subckt rx_term padp padn inp inn vcm vdda vss

* pad and ESD
Cpadp padp vss {150f*cscale}
Cpadn padn vss {150f*cscale}

* termination
Rtp padp vcm {50*rscale}
Rtn padn vcm {50*rscale}

* common-mode divider near 0.8 vdda
Rcmt vdda vcm {2k*rscale}
Rcmb vcm vss {8k*rscale}
Ccm vcm vss {10p*cscale}

* tie the CTLE input ports to the pads
* A port pair cannot share a net with padp and padn, so 1 ohm stands in for the wire.
Rip padp inp {1*rscale}
Rin padn inn {1*rscale}

* wire load
Cw1 padp vss {0.15f*wire}
Cw2 padn vss {0.15f*wire}
Cw3 vcm vss {0.15f*wire}
Cw4 inp vss {0.15f*wire}
Cw5 inn vss {0.15f*wire}
.ends rx_term
