* Front-end bias generator

.subckt bias_gen nb_fe nb_pi vdda vss

* reference from a resistor ratio
Rtop vdda vref {10k*rscale}
Rbot vref vss {5.6k*rscale}
Cref vref vss {2p*cscale}

* servo the Rset tap onto vref, so the unit current is vref over Rset
Rtail vdda tail {6k*rscale}
N1 ctl vref tail vdda pmos_lvt l=40n nfin=32 $ wide for low Vsg, the tap sits near 0.25 V
N2 dia tap tail vdda pmos_lvt l=40n nfin=32 $ matches N1
N3 dia dia vss vss nmos_lvt l=100n nfin=8 $ long for servo gain
N4 ctl dia vss vss nmos_lvt l=100n nfin=8 $ matches N3
Ccomp ctl vdda {1p*cscale}

* reference branch, drain held near the diode voltage so the PMOS copies match
N5 ref ctl vdda vdda pmos_lvt l=40n nfin=96 $ wide, so it stays saturated above a 0.53 V diode at ss
Rset1 ref tap {5k*rscale}
Rset2 tap vss {5k*rscale}

* copy the unit into both diodes
N6 nb_fe ctl vdda vdda pmos_lvt l=40n nfin=96 $ copies N5
N7 nb_pi ctl vdda vdda pmos_lvt l=40n nfin=96 $ copies N5
N8 nb_fe nb_fe vss vss nmos_lvt l=40n nfin=4 $ unit diode of the block conventions
N9 nb_pi nb_pi vss vss nmos_lvt l=40n nfin=4 $ unit diode of the block conventions

* wire load
Cw1 vref vss {0.15f*wire}
Cw2 tail vss {0.15f*wire}
Cw3 dia vss {0.15f*wire}
Cw4 ctl vss {0.15f*wire}
Cw5 ref vss {0.15f*wire}
Cw6 tap vss {0.15f*wire}
Cw7 nb_fe vss {0.15f*wire}
Cw8 nb_pi vss {0.15f*wire}
.ends bias_gen
