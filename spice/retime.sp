* Edge decision retime

.subckt retime d clk q vddd vss

* buffer the clock
N1 ckb clk vddd vddd pmos_lvt l=20n nfin=2 $ one small gate on the divider driver
N2 ckb clk vss vss nmos_lvt l=20n nfin=2 $ matches N1
N3 ck ckb vddd vddd pmos_lvt l=20n nfin=2 $ one flop
N4 ck ckb vss vss nmos_lvt l=20n nfin=2 $ matches N3

* master, open while clk is low
N5 m ckb d vss nmos_lvt l=20n nfin=2 $ input gate, writes the master in a few ps
N6 m ck d vddd pmos_lvt l=20n nfin=2 $ matches N5
N7 mb m vddd vddd pmos_lvt l=20n nfin=2 $ drives the slave gate and keeper
N8 mb m vss vss nmos_lvt l=20n nfin=2 $ matches N7
N9 mk mb vddd vddd pmos_lvt l=20n nfin=1 $ keeper, minimum
N10 mk mb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
N11 m ck mk vss nmos_lvt l=20n nfin=1 $ keeper gate, minimum
N12 m ckb mk vddd pmos_lvt l=20n nfin=1 $ keeper gate, minimum

* slave, open while clk is high
N13 s ck mb vss nmos_lvt l=20n nfin=2 $ slave gate, as N5
N14 s ckb mb vddd pmos_lvt l=20n nfin=2 $ matches N13
N15 sb s vddd vddd pmos_lvt l=20n nfin=1 $ keeper, minimum
N16 sb s vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
N17 sk sb vddd vddd pmos_lvt l=20n nfin=1 $ keeper, minimum
N18 sk sb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
N19 s ckb sk vss nmos_lvt l=20n nfin=1 $ keeper gate, minimum
N20 s ck sk vddd pmos_lvt l=20n nfin=1 $ keeper gate, minimum

* drive the demux4 input
N21 q s vddd vddd pmos_lvt l=20n nfin=2 $ one flop input and the wire
N22 q s vss vss nmos_lvt l=20n nfin=2 $ matches N21

Cckb ckb vss {0.15f*wire}
Cck ck vss {0.15f*wire}
Cm m vss {0.15f*wire}
Cmb mb vss {0.15f*wire}
Cmk mk vss {0.15f*wire}
Cs s vss {0.15f*wire}
Csb sb vss {0.15f*wire}
Csk sk vss {0.15f*wire}
.ends retime
