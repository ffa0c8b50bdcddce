* 1:4 demultiplexer

* restoring inverter
.subckt demux4_restore in out vddd vss nf=1
N1 out in vddd vddd pmos_lvt l=20n nfin={nf} $ equal to N2, trip near mid-rail
N2 out in vss vss nmos_lvt l=20n nfin={nf} $ one fin per flop input, two for a line
.ends demux4_restore

* true single-phase clocked flip-flop, rising edge of ck
* Node qb holds the inverted sample, dynamic while ck is low. The clock device sits at the
* bottom of the b stack and next to qb in the output stack, so neither node shares charge
* with a stack node while it holds. When qb holds high into a rising edge, the output stack
* conducts until b falls, so the b stack is three times as strong.
.subckt demux4_flop d ck q vddd vss nf=1
N1 x d vddd vddd pmos_lvt l=20n nfin=1 $ minimum, a drives one gate
N2 a ck x vddd pmos_lvt l=20n nfin=1 $ minimum, off while ck is high
N3 a d vss vss nmos_lvt l=20n nfin=1 $ minimum
N4 b ck vddd vddd pmos_lvt l=20n nfin=1 $ precharge in the 62.5 ps low phase
N5 b a y vss nmos_lvt l=20n nfin=3 $ three fins, so b falls before qb droops
N6 y ck vss vss nmos_lvt l=20n nfin=3 $ matches N5
N7 qb b vddd vddd pmos_lvt l=20n nfin=1 $ minimum, one inverter gate
N8 qb ck z vss nmos_lvt l=20n nfin=1 $ minimum
N9 z b vss vss nmos_lvt l=20n nfin=1 $ minimum
Xr qb q vddd vss demux4_restore nf={nf}

* leak the dynamic nodes
* A 100 Mohm path to vss gives the operating point a solution for every node that floats
* while the clock holds. It moves a held node by a few mV in 250 ps.
Rkx x vss {100Meg*rscale}
Rka a vss {100Meg*rscale}
Rkb b vss {100Meg*rscale}
Rky y vss {100Meg*rscale}
Rkz z vss {100Meg*rscale}
Rkqb qb vss {100Meg*rscale}

Cx x vss {0.15f*wire}
Ca a vss {0.15f*wire}
Cb b vss {0.15f*wire}
Cy y vss {0.15f*wire}
Cz z vss {0.15f*wire}
Cqb qb vss {0.15f*wire}
.ends demux4_flop

.subckt demux4 d clk c4 c2 q3 q2 q1 q0 vddd vss lf=3

* buffer the shift clock
* The first inverter trips low. At the operating point clk_buf holds dclk at its own trip
* point, and an inverter of the same ratio left the flops' clock at mid-rail, where
* ngspice found no operating point. A low trip also brings the sampling edge earlier.
N1 sckb clk vddd vddd pmos_lvt l=20n nfin=2 $ weak, trips low, six fins on the divider driver as before
N2 sckb clk vss vss nmos_lvt l=20n nfin=4 $ strong, trips low
N3 sck sckb vddd vddd pmos_lvt l=20n nfin=3 $ four flops, 24 fins
N4 sck sckb vss vss nmos_lvt l=20n nfin=3 $ matches N3

* buffer the load clock
* A demux4 that shifts on dclk takes lf=1. Its shift register changes just before the
* load edge, and the weaker first stage moves that edge later, into the half period
* that its hold side has to spare.
N5 lckb c4 vddd vddd pmos_lvt l=20n nfin={lf} $ three fins, or one to delay the load edge
N6 lckb c4 vss vss nmos_lvt l=20n nfin={lf} $ matches N5
N7 lck lckb vddd vddd pmos_lvt l=20n nfin=3 $ same as N3
N8 lck lckb vss vss nmos_lvt l=20n nfin=3 $ matches N7

* delay the slicer output
* The slicer's decision reaches d from 12 ps after the rising edge of clk, close to the
* first flop's hold time. Two inverters add their delay to the hold margin.
N9 dlb d vddd vddd pmos_lvt l=20n nfin=1 $ minimum, delay element
N10 dlb d vss vss nmos_lvt l=20n nfin=1 $ minimum, delay element
N11 dl dlb vddd vddd pmos_lvt l=20n nfin=1 $ minimum, delay element
N12 dl dlb vss vss nmos_lvt l=20n nfin=1 $ minimum, delay element

* shift register on clk
X0 dl sck s0 vddd vss demux4_flop
X1 s0 sck s1 vddd vss demux4_flop
X2 s1 sck s2 vddd vss demux4_flop
X3 s2 sck s3 vddd vss demux4_flop

* load the word on the rising edge of c4
X4 s3 lck q0 vddd vss demux4_flop nf=2
X5 s2 lck q1 vddd vss demux4_flop nf=2
X6 s1 lck q2 vddd vss demux4_flop nf=2
X7 s0 lck q3 vddd vss demux4_flop nf=2

* c2 is not used here

Csckb sckb vss {0.15f*wire}
Csck sck vss {0.15f*wire}
Clckb lckb vss {0.15f*wire}
Clck lck vss {0.15f*wire}
Cdlb dlb vss {0.15f*wire}
Cdl dl vss {0.15f*wire}
Cs0 s0 vss {0.15f*wire}
Cs1 s1 vss {0.15f*wire}
Cs2 s2 vss {0.15f*wire}
Cs3 s3 vss {0.15f*wire}
.ends demux4
