* 1:4 demultiplexer

* static master-slave flip-flop, rising edge of ck
.subckt demux4_flop d ck ckb q vddd vss
N1 m ckb d vss nmos_lvt l=20n nfin=2 $ input gate, writes the master in a few ps
N2 m ck d vddd pmos_lvt l=20n nfin=2 $ matches N1
N3 mb m vddd vddd pmos_lvt l=20n nfin=2 $ drives the slave gate and keeper
N4 mb m vss vss nmos_lvt l=20n nfin=2 $ matches N3
N5 mk mb vddd vddd pmos_lvt l=20n nfin=1 $ keeper, minimum
N6 mk mb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
N7 m ck mk vss nmos_lvt l=20n nfin=1 $ keeper gate, minimum
N8 m ckb mk vddd pmos_lvt l=20n nfin=1 $ keeper gate, minimum
N9 s ck mb vss nmos_lvt l=20n nfin=2 $ slave gate, as N1
N10 s ckb mb vddd pmos_lvt l=20n nfin=2 $ matches N9
N11 sb s vddd vddd pmos_lvt l=20n nfin=1 $ keeper, minimum
N12 sb s vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
N13 sk sb vddd vddd pmos_lvt l=20n nfin=1 $ keeper, minimum
N14 sk sb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
N15 s ckb sk vss nmos_lvt l=20n nfin=1 $ keeper gate, minimum
N16 s ck sk vddd pmos_lvt l=20n nfin=1 $ keeper gate, minimum
N17 q s vddd vddd pmos_lvt l=20n nfin=2 $ drives the next flop and a 1 fF line load
N18 q s vss vss nmos_lvt l=20n nfin=2 $ matches N17
Cm m vss {0.15f*wire}
Cmb mb vss {0.15f*wire}
Cmk mk vss {0.15f*wire}
Cs s vss {0.15f*wire}
Csb sb vss {0.15f*wire}
Csk sk vss {0.15f*wire}
.ends demux4_flop

.subckt demux4 d clk c4 c2 q3 q2 q1 q0 vddd vss

* buffer the shift clock
N1 sckb clk vddd vddd pmos_lvt l=20n nfin=3 $ one small gate on the divider driver
N2 sckb clk vss vss nmos_lvt l=20n nfin=3 $ matches N1
N3 sck sckb vddd vddd pmos_lvt l=20n nfin=3 $ four flops, about 15 ps edges
N4 sck sckb vss vss nmos_lvt l=20n nfin=3 $ matches N3

* buffer the load clock
N5 lckb c4 vddd vddd pmos_lvt l=20n nfin=3 $ same as the shift clock, so both paths track
N6 lckb c4 vss vss nmos_lvt l=20n nfin=3 $ matches N5
N7 lck lckb vddd vddd pmos_lvt l=20n nfin=3 $ same as N3
N8 lck lckb vss vss nmos_lvt l=20n nfin=3 $ matches N7

* shift register on clk
X0 d sck sckb s0 vddd vss demux4_flop
X1 s0 sck sckb s1 vddd vss demux4_flop
X2 s1 sck sckb s2 vddd vss demux4_flop
X3 s2 sck sckb s3 vddd vss demux4_flop

* delay the taps to the load flops
* The rising edge of c4 loads the word. It follows a rising edge of dclk by
* 33 to 65 ps, while the shift register moves after the rising edge of its own
* clk, which is dclk in one polarity and dclkb in the other. The taps are
* delayed by two inverters so that the load edge falls between the data
* transitions of both polarities.
N9 tapb0 s0 vddd vddd pmos_lvt l=20n nfin=1 $ minimum, delay element
N10 tapb0 s0 vss vss nmos_lvt l=20n nfin=1 $ minimum, delay element
N11 tap0 tapb0 vddd vddd pmos_lvt l=20n nfin=1 $ minimum, delay element
N12 tap0 tapb0 vss vss nmos_lvt l=20n nfin=1 $ minimum, delay element
N13 tapb1 s1 vddd vddd pmos_lvt l=20n nfin=1 $ as N9
N14 tapb1 s1 vss vss nmos_lvt l=20n nfin=1 $ as N10
N15 tap1 tapb1 vddd vddd pmos_lvt l=20n nfin=1 $ as N11
N16 tap1 tapb1 vss vss nmos_lvt l=20n nfin=1 $ as N12
N17 tapb2 s2 vddd vddd pmos_lvt l=20n nfin=1 $ as N9
N18 tapb2 s2 vss vss nmos_lvt l=20n nfin=1 $ as N10
N19 tap2 tapb2 vddd vddd pmos_lvt l=20n nfin=1 $ as N11
N20 tap2 tapb2 vss vss nmos_lvt l=20n nfin=1 $ as N12
N21 tapb3 s3 vddd vddd pmos_lvt l=20n nfin=1 $ as N9
N22 tapb3 s3 vss vss nmos_lvt l=20n nfin=1 $ as N10
N23 tap3 tapb3 vddd vddd pmos_lvt l=20n nfin=1 $ as N11
N24 tap3 tapb3 vss vss nmos_lvt l=20n nfin=1 $ as N12

* load the word on the rising edge of c4
X4 tap3 lck lckb q0 vddd vss demux4_flop
X5 tap2 lck lckb q1 vddd vss demux4_flop
X6 tap1 lck lckb q2 vddd vss demux4_flop
X7 tap0 lck lckb q3 vddd vss demux4_flop

* c2 is not used here

Csckb sckb vss {0.15f*wire}
Csck sck vss {0.15f*wire}
Clckb lckb vss {0.15f*wire}
Clck lck vss {0.15f*wire}
Cs0 s0 vss {0.15f*wire}
Cs1 s1 vss {0.15f*wire}
Cs2 s2 vss {0.15f*wire}
Cs3 s3 vss {0.15f*wire}
Ctapb0 tapb0 vss {0.15f*wire}
Ctap0 tap0 vss {0.15f*wire}
Ctapb1 tapb1 vss {0.15f*wire}
Ctap1 tap1 vss {0.15f*wire}
Ctapb2 tapb2 vss {0.15f*wire}
Ctap2 tap2 vss {0.15f*wire}
Ctapb3 tapb3 vss {0.15f*wire}
Ctap3 tap3 vss {0.15f*wire}
.ends demux4
