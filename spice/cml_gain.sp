* Limiting gain stage with offset loop

.subckt cml_gain inp inn outp outn cal nb vdda vss dvp=0 dvn=0 dvip=0 dvin=0

* loads
Rlp vdda outp {260*rscale} $ 1.4 mA main tail gives I*R near 0.36 V
Rln vdda outn {260*rscale} $ same as Rlp

* main pair, 1.4 mA
N1 outn inp cs vss nmos_slvt l=20n nfin=320 delvtrand={dvp} $ weak inversion for gain 2 at 8 GHz at ss
N2 outp inn cs vss nmos_slvt l=20n nfin=320 delvtrand={dvn} $ matches N1
N3 cs nl vss vss nmos_lvt l=40n nfin=448 $ 56 local units of 25 uA

* local bias at a quarter of the unit density
* The tails sit near 0.2 V at ss, where the unit density would leave them in triode.
N16 pb nb vss vss nmos_lvt l=40n nfin=2 $ half a unit, 25 uA
N17 pb pb vdda vdda pmos_lvt l=40n nfin=16 $ low Vsg keeps N16 saturated at ss
N18 nl pb vdda vdda pmos_lvt l=40n nfin=16 $ copies N17
N19 nl nl vss vss nmos_lvt l=40n nfin=8 $ local unit, 25 uA at 3.1 uA per fin
N27 vr pb vdda vdda pmos_lvt l=40n nfin=16 $ 25 uA into the reference diode
N25 pl nl vss vss nmos_lvt l=40n nfin=8 $ 25 uA for the bleed diode
N26 pl pl vdda vdda pmos_lvt l=100n nfin=16 $ long like the bleeds it sets

* output-side auxiliary pair, 0.45 mA
N4 outn vr ca vss nmos_slvt l=20n nfin=72 $ steers its whole tail within about 0.1 V
N5 outp vo ca vss nmos_slvt l=20n nfin=72 $ matches N4
N6 ca nl vss vss nmos_lvt l=40n nfin=144 $ 18 local units

* input-side auxiliary pair, 0.6 mA through the previous stage's loads
* Three sigma of both CTLE offsets reaches this input as about 110 mV at ff, which would
* switch the main pair fully, so most of the correction is applied here.
* R22 and R23 cut its transconductance, so the loop corner moves less when cal removes this path.
N22 inn vr d22 vss nmos_slvt l=20n nfin=96 $ low Vgs leaves the tail saturated at full steer
R22 d22 ca2 {250*rscale}
N23 inp vo d23 vss nmos_slvt l=20n nfin=96 $ matches N22
R23 d23 ca2 {250*rscale}
N24 ca2 nl vss vss nmos_lvt l=40n nfin=192 $ 24 local units

* return both auxiliary tails through bleeds so the common modes ignore them
* The bleeds are long so that their output conductance costs little gain.
N20 outp pl vdda vdda pmos_lvt l=100n nfin=144 $ half of the N6 tail
N21 outn pl vdda vdda pmos_lvt l=100n nfin=144 $ same as N20
N31 inp pl vdda vdda pmos_lvt l=100n nfin=192 $ half of the N24 tail
N32 inn pl vdda vdda pmos_lvt l=100n nfin=192 $ same as N31

* reference gate of both auxiliary pairs
N28 vr vr vss vss nmos_lvt l=40n nfin=4 $ puts vr near the middle of the integrator's output range
Cvr vr vss {1p*cscale}

* integrator first stage
* The source resistors make the integrator's transconductance follow 1/R, which
* holds the loop corner inside its window over temperature and process.
N7 x1 outp s7 vss nmos_lvt l=100n nfin=8 delvtrand={dvip} $ long for gain, small for low gm
N8 d1 outn s8 vss nmos_lvt l=100n nfin=8 delvtrand={dvin} $ matches N7
Rs7 s7 ci {60k*rscale}
Rs8 s8 ci {60k*rscale}
N9 ci nl vss vss nmos_lvt l=40n nfin=1 $ 3 uA, the smallest local copy
N10 d1 d1 vdda vdda pmos_lvt l=100n nfin=16 $ same density as N29, so x1 rests near d1
N11 x1 d1 vdda vdda pmos_lvt l=100n nfin=16 $ matches N10

* integrator second stage
N29 vo x1 vdda vdda pmos_lvt l=100n nfin=128 $ weak inversion leaves headroom for vo at ss
N30 vo nl vss vss nmos_lvt l=40n nfin=4 $ 12.5 uA
Rz vo z1 {3k*rscale}
Cint z1 x1 {0.85p*cscale}

* hold both auxiliary gates quiet at the data rate, which keeps the output from feeding the input
Cvo vo vss {0.3p*cscale}

* cal shorts the input pair
N12 inp cal inn vss nmos_slvt l=20n nfin=32 $ helps only near the low end of the input range
N13 inp calb inn vdda pmos_slvt l=20n nfin=512 $ about 20 ohm, behind the first CTLE's mute
N14 calb cal vdda vdda pmos_lvt l=20n nfin=4 $ static control
N15 calb cal vss vss nmos_lvt l=20n nfin=4 $ static control

* wire load
Cw1 cs vss {0.15f*wire}
Cw2 ca vss {0.15f*wire}
Cw3 ca2 vss {0.15f*wire}
Cw4 d22 vss {0.15f*wire}
Cw5 d23 vss {0.15f*wire}
Cw6 pb vss {0.15f*wire}
Cw7 nl vss {0.15f*wire}
Cw8 pl vss {0.15f*wire}
Cw9 vr vss {0.15f*wire}
Cw10 x1 vss {0.15f*wire}
Cw11 d1 vss {0.15f*wire}
Cw12 s7 vss {0.15f*wire}
Cw13 s8 vss {0.15f*wire}
Cw14 ci vss {0.15f*wire}
Cw15 vo vss {0.15f*wire}
Cw16 z1 vss {0.15f*wire}
Cw17 calb vss {0.15f*wire}
Cw18 outp vss {0.15f*wire}
Cw19 outn vss {0.15f*wire}
.ends cml_gain
