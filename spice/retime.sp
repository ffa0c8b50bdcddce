* Edge decision retime

.subckt retime d clk q vddd vss

* buffer the clock
* The first inverter trips low, so the flop's clock sits at a rail at the operating point,
* where clk_buf holds dclk at mid-rail.
N1 ckb clk vddd vddd pmos_lvt l=20n nfin=1 $ weak, trips low, four fins on the divider driver as before
N2 ckb clk vss vss nmos_lvt l=20n nfin=3 $ strong, trips low
N3 ck ckb vddd vddd pmos_lvt l=20n nfin=2 $ one flop of six clock fins, fast edge for a short hold
N4 ck ckb vss vss nmos_lvt l=20n nfin=2 $ matches N3

* sample on the rising edge of clk
* A true single-phase clocked flip-flop as in demux4. Node qb is dynamic while ck is low,
* and its clock device sits next to it, so it shares no charge while it holds. The b stack
* is three times the output stack, so b falls before a held-high qb droops.
N5 x d vddd vddd pmos_lvt l=20n nfin=1 $ minimum, a drives one gate
N6 a ck x vddd pmos_lvt l=20n nfin=1 $ minimum, off while ck is high
N7 a d vss vss nmos_lvt l=20n nfin=1 $ minimum
N8 b ck vddd vddd pmos_lvt l=20n nfin=1 $ precharge in the 62.5 ps low phase
N9 b a y vss nmos_lvt l=20n nfin=3 $ three fins, so b falls before qb droops
N10 y ck vss vss nmos_lvt l=20n nfin=3 $ matches N9
N11 qb b vddd vddd pmos_lvt l=20n nfin=1 $ minimum, one inverter gate
N12 qb ck z vss nmos_lvt l=20n nfin=1 $ minimum
N13 z b vss vss nmos_lvt l=20n nfin=1 $ minimum

* drive the demux4 input
N14 q qb vddd vddd pmos_lvt l=20n nfin=2 $ one demux4 input and the wire, trip near mid-rail
N15 q qb vss vss nmos_lvt l=20n nfin=2 $ matches N14

* leak the dynamic nodes
* A 100 Mohm path to vss gives the operating point a solution for every node that floats
* while the clock holds. It moves a held node by about 1 mV in 62.5 ps.
Rkx x vss {100Meg*rscale}
Rka a vss {100Meg*rscale}
Rkb b vss {100Meg*rscale}
Rky y vss {100Meg*rscale}
Rkz z vss {100Meg*rscale}
Rkqb qb vss {100Meg*rscale}

Cckb ckb vss {0.15f*wire}
Cck ck vss {0.15f*wire}
Cx x vss {0.15f*wire}
Ca a vss {0.15f*wire}
Cb b vss {0.15f*wire}
Cy y vss {0.15f*wire}
Cz z vss {0.15f*wire}
Cqb qb vss {0.15f*wire}
.ends retime
