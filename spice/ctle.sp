* Source-degenerated CTLE stage

.subckt ctle inp inn outp outn b1 b0 nb vdda vss dvp=0 dvn=0

* loads
Rlp vdda outp {270*rscale} $ output common mode about 0.22 V below vdda
Rln vdda outn {270*rscale} $ same as Rlp

* input pair
N1 outn inp sp vss nmos_slvt l=20n nfin=256 delvtrand={dvp} $ weak inversion for gain 1.7 at 8 GHz at ss
N2 outp inn sn vss nmos_slvt l=20n nfin=256 delvtrand={dvn} $ matches N1

* local bias at a quarter of the unit density
* The tails sit near 0.2 V at ss, where the unit density would leave them in triode.
N11 pb nb vss vss nmos_lvt l=40n nfin=2 $ half a unit, 25 uA
N12 pb pb vdda vdda pmos_lvt l=40n nfin=16 $ low Vsg keeps N11 saturated at ss
N13 nl pb vdda vdda pmos_lvt l=40n nfin=16 $ copies N12
N14 nl nl vss vss nmos_lvt l=40n nfin=8 $ local unit, 25 uA at 3.1 uA per fin

* split tails, 0.8 mA each
N3 sp nl vss vss nmos_lvt l=40n nfin=256 $ 32 local units
N4 sn nl vss vss nmos_lvt l=40n nfin=256 $ matches N3

* degeneration, code k leaves b0*Rx + b1*Ry between the sources
Cdeg sp sn {350f*cscale}
Rx sp a {130*rscale}
Ry a sn {270*rscale}
N5 sp b0n a vss nmos_slvt l=20n nfin=640 $ about 11 ohm at tt, keeps code 0 flat
N6 a b1n sn vss nmos_slvt l=20n nfin=640 $ same as N5

* code inverters
N7 b0n b0 vdda vdda pmos_lvt l=20n nfin=2 $ static control
N8 b0n b0 vss vss nmos_lvt l=20n nfin=2 $ static control
N9 b1n b1 vdda vdda pmos_lvt l=20n nfin=2 $ static control
N10 b1n b1 vss vss nmos_lvt l=20n nfin=2 $ static control

* wire load
Cw1 sp vss {0.15f*wire}
Cw2 sn vss {0.15f*wire}
Cw3 a vss {0.15f*wire}
Cw4 b0n vss {0.15f*wire}
Cw5 b1n vss {0.15f*wire}
Cw6 pb vss {0.15f*wire}
Cw7 nl vss {0.15f*wire}
Cw8 outp vss {0.15f*wire}
Cw9 outn vss {0.15f*wire}
.ends ctle
