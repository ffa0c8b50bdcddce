* Source-degenerated CTLE stage

.subckt ctle inp inn outp outn b1 b0 mute nb vdda vss dvp=0 dvn=0

* loads
Rlp vdda outp {270*rscale} $ output common mode about 0.2 V below vdda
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

* degeneration
* Every code keeps the whole resistor and switches only capacitance across it.
* A code that shorted the resistor gave a DC gain of 2.7 and clipped the input swing.
Rdeg sp sn {400*rscale} $ DC gain near 0.8 at ss, full steering needs about 0.3 V

* code buffers
* Drive the switch gates from the cell's own rails. Behind the logic's output cells (about
* 1 kohm) an off switch's gate is left free at 8 GHz, and its gate capacitance couples the
* open segment in.
N31 b1n b1 vss vss nmos_lvt l=20n nfin=2 $ light load on the code pin
N32 b1n b1 vdda vdda pmos_lvt l=20n nfin=2 $ light load on the code pin
N33 g1 b1n vss vss nmos_lvt l=20n nfin=128 $ about 40 ohm at tt against 45 fF of off gates
N34 g1 b1n vdda vdda pmos_lvt l=20n nfin=192 $ matches N33's on-resistance
N35 b0n b0 vss vss nmos_lvt l=20n nfin=2 $ light load on the code pin
N36 b0n b0 vdda vdda pmos_lvt l=20n nfin=2 $ light load on the code pin
N37 g0 b0n vss vss nmos_lvt l=20n nfin=128 $ about 40 ohm at tt against 50 fF of off gates
N38 g0 b0n vdda vdda pmos_lvt l=20n nfin=192 $ matches N37's on-resistance

* codes 1 to 3
CAp sp xa {90f*cscale} $ 45 fF across the sources
CAn sn ya {90f*cscale} $ same as CAp
NA0 xa g0 ya vss nmos_slvt l=20n nfin=128 $ either bit closes the segment
NA1 xa g1 ya vss nmos_slvt l=20n nfin=128 $ same as NA0
RAp xa vss {50k*rscale} $ holds the switch at vss
RAn ya vss {50k*rscale} $ same as RAp

* codes 2 and 3
CBp sp xb {160f*cscale} $ 80 fF more
CBn sn yb {160f*cscale} $ same as CBp
NB0 xb g1 yb vss nmos_slvt l=20n nfin=192 $ keeps its RC under 1 ps
RBp xb vss {50k*rscale} $ holds the switch at vss
RBn yb vss {50k*rscale} $ same as RBp

* code 3
CCp sp xc {660f*cscale} $ 330 fF more, sets the top code's 8 GHz gain
CCn sn yc {660f*cscale} $ same as CCp
NC0 xc g0 mc vss nmos_slvt l=20n nfin=2048 $ in series with NC1, so only code 3 closes it
NC1 mc g1 yc vss nmos_slvt l=20n nfin=2048 $ same as NC0
RCp xc vss {50k*rscale} $ holds the switch at vss
RCn yc vss {50k*rscale} $ same as RCp
RCm mc vss {50k*rscale} $ same as RCp

* mute
* Asserted, it turns the tails off and shorts the outputs together at vdda, so no data
* reaches the next stage during calibration.
N19 nl mute vss vss nmos_lvt l=20n nfin=4 $ pulls the tail gates to vss
N21 pb muten vdda vdda pmos_lvt l=20n nfin=2 $ turns N13 off
N20 outp muten outn vdda pmos_slvt l=20n nfin=128 $ 64 ohm across the outputs at ss against the pad edges' Cgd coupling
N7 muten mute vdda vdda pmos_lvt l=20n nfin=2 $ static control
N8 muten mute vss vss nmos_lvt l=20n nfin=2 $ static control

* wire load
Cw1 sp vss {0.15f*wire}
Cw2 sn vss {0.15f*wire}
Cw3 xa vss {0.15f*wire}
Cw4 ya vss {0.15f*wire}
Cw5 xb vss {0.15f*wire}
Cw6 yb vss {0.15f*wire}
Cw7 xc vss {0.15f*wire}
Cw8 yc vss {0.15f*wire}
Cw9 mc vss {0.15f*wire}
Cw10 pb vss {0.15f*wire}
Cw11 nl vss {0.15f*wire}
Cw12 muten vss {0.15f*wire}
Cw13 outp vss {0.15f*wire}
Cw14 outn vss {0.15f*wire}
Cw15 b1n vss {0.15f*wire}
Cw16 g1 vss {0.15f*wire}
Cw17 b0n vss {0.15f*wire}
Cw18 g0 vss {0.15f*wire}
.ends ctle
