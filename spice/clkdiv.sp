* Clock divider by 2 and 4

* static master-slave toggle, rising edge of ck
.subckt clkdiv_toggle ck ckb s sb vddc vss
N1 m ckb s vss nmos_lvt l=20n nfin=2 $ input gate, writes the master in a few ps
N2 m ck s vddc pmos_lvt l=20n nfin=2 $ matches N1
N3 mb m vddc vddc pmos_lvt l=20n nfin=2 $ drives the slave gate and keeper
N4 mb m vss vss nmos_lvt l=20n nfin=2 $ matches N3
N5 mk mb vddc vddc pmos_lvt l=20n nfin=1 $ keeper, minimum
N6 mk mb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
N7 m ck mk vss nmos_lvt l=20n nfin=1 $ keeper gate, minimum
N8 m ckb mk vddc pmos_lvt l=20n nfin=1 $ keeper gate, minimum
N9 s ck mb vss nmos_lvt l=20n nfin=2 $ slave gate, as N1
N10 s ckb mb vddc pmos_lvt l=20n nfin=2 $ matches N9
N11 sb s vddc vddc pmos_lvt l=20n nfin=2 $ keeper and a 3-fin output buffer
N12 sb s vss vss nmos_lvt l=20n nfin=2 $ matches N11
N13 sk sb vddc vddc pmos_lvt l=20n nfin=1 $ keeper, minimum
N14 sk sb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
N15 s ckb sk vss nmos_lvt l=20n nfin=1 $ keeper gate, minimum
N16 s ck sk vddc pmos_lvt l=20n nfin=1 $ keeper gate, minimum
Cm m vss {0.15f*wire}
Cmb mb vss {0.15f*wire}
Cmk mk vss {0.15f*wire}
Csk sk vss {0.15f*wire}
.ends clkdiv_toggle

.subckt clkdiv clk clkb c4 c4b c2 c2b vddc vss

* buffer clk and clkb
* Each input drives one inverter of the same size, so dclk and dclkb carry
* equal loads and the divider's complementary clocks have no inverter skew.
N1 ckb clk vddc vddc pmos_lvt l=20n nfin=3 $ two toggle flops and wire
N2 ckb clk vss vss nmos_lvt l=20n nfin=3 $ matches N1
N3 ck clkb vddc vddc pmos_lvt l=20n nfin=3 $ as N1
N4 ck clkb vss vss nmos_lvt l=20n nfin=3 $ matches N3

* divide by 2
X2 ck ckb s2 sb2 vddc vss clkdiv_toggle
N5 h2b s2 vddc vddc pmos_lvt l=20n nfin=3 $ clocks the second toggle and drives c2
N6 h2b s2 vss vss nmos_lvt l=20n nfin=3 $ matches N5
N7 h2 sb2 vddc vddc pmos_lvt l=20n nfin=3 $ as N5
N8 h2 sb2 vss vss nmos_lvt l=20n nfin=3 $ matches N7

* divide by 4 on the rising edge of h2, which follows a rising edge of clk
X4 h2 h2b s4 sb4 vddc vss clkdiv_toggle
N9 h4b s4 vddc vddc pmos_lvt l=20n nfin=3 $ predriver for c4, fan-out of about 3
N10 h4b s4 vss vss nmos_lvt l=20n nfin=3 $ matches N9
N11 h4 sb4 vddc vddc pmos_lvt l=20n nfin=3 $ predriver for c4b
N12 h4 sb4 vss vss nmos_lvt l=20n nfin=3 $ matches N11

* drive the outputs
N13 c2 h2b vddc vddc pmos_lvt l=20n nfin=2 $ c2 has no load in demux4
N14 c2 h2b vss vss nmos_lvt l=20n nfin=2 $ matches N13
N15 c2b h2 vddc vddc pmos_lvt l=20n nfin=2 $ as N13
N16 c2b h2 vss vss nmos_lvt l=20n nfin=2 $ matches N15
N17 c4 h4b vddc vddc pmos_lvt l=20n nfin=8 $ four demux4 inputs, 5 fF of logic and wire
N18 c4 h4b vss vss nmos_lvt l=20n nfin=8 $ matches N17
N19 c4b h4 vddc vddc pmos_lvt l=20n nfin=4 $ 5 fF of logic
N20 c4b h4 vss vss nmos_lvt l=20n nfin=4 $ matches N19

Cckb ckb vss {0.15f*wire}
Cck ck vss {0.15f*wire}
Cs2 s2 vss {0.15f*wire}
Csb2 sb2 vss {0.15f*wire}
Ch2 h2 vss {0.15f*wire}
Ch2b h2b vss {0.15f*wire}
Cs4 s4 vss {0.15f*wire}
Csb4 sb4 vss {0.15f*wire}
Ch4 h4 vss {0.15f*wire}
Ch4b h4b vss {0.15f*wire}
.ends clkdiv
