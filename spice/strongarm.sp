* StrongARM slicer with SR latch

.subckt strongarm inp inn clk trp trn outp outn vddd vss dvp=0 dvn=0 dvtp=0 dvtn=0

* tail and input pairs
Ntail tail clk vss vss nmos_slvt l=20n nfin=10 $ pulls the tail down within the clock edge
N1 xp inp tail vss nmos_slvt l=20n nfin=8 delvtrand={dvp} $ gain for 10 mV in 62.5 ps at ss
N2 xn inn tail vss nmos_slvt l=20n nfin=8 delvtrand={dvn} $ matches N1

* trim pair, half the main pair so the DAC span stays near 0.2 V
N1t xp trp tail vss nmos_slvt l=20n nfin=4 delvtrand={dvtp} $ half of N1
N2t xn trn tail vss nmos_slvt l=20n nfin=4 delvtrand={dvtn} $ half of N2

* regenerative pair
N3 setb resetb xp vss nmos_slvt l=20n nfin=4 $ half the input pair keeps x nodes fast
N4 resetb setb xn vss nmos_slvt l=20n nfin=4 $ matches N3
Np3 setb resetb vddd vddd pmos_slvt l=20n nfin=3 $ restores the losing side against the latch load
Np4 resetb setb vddd vddd pmos_slvt l=20n nfin=3 $ matches Np3

* precharge
Npc1 setb clk vddd vddd pmos_slvt l=20n nfin=2 $ resets in the 62.5 ps low phase
Npc2 resetb clk vddd vddd pmos_slvt l=20n nfin=2 $ matches Npc1
Npc3 xp clk vddd vddd pmos_slvt l=20n nfin=2 $ clears x nodes to avoid memory
Npc4 xn clk vddd vddd pmos_slvt l=20n nfin=2 $ matches Npc3

* output buffers
* Buffer setb and resetb before the latch. A latch gate hung directly on them
* loads them according to the held state and gave about 1 mV of hysteresis.
Nbp1 set setb vddd vddd pmos_slvt l=20n nfin=3 $ drives both NOR gates of its side
Nbn1 set setb vss vss nmos_slvt l=20n nfin=3 $ fast rise of set
Nbp2 reset resetb vddd vddd pmos_slvt l=20n nfin=3 $ mirror of Nbp1
Nbn2 reset resetb vss vss nmos_slvt l=20n nfin=3 $ mirror of Nbn1

* NOR SR latch
Npl1 midp reset vddd vddd pmos_slvt l=20n nfin=6 $ series pull-up, twice the pull-down
Npl2 outp outn midp vddd pmos_slvt l=20n nfin=6 $ same as Npl1
Nl1 outp reset vss vss nmos_slvt l=20n nfin=3 $ drives the flip-flop load
Nl2 outp outn vss vss nmos_slvt l=20n nfin=3 $ same as Nl1
Npl3 midn set vddd vddd pmos_slvt l=20n nfin=6 $ mirror of Npl1
Npl4 outn outp midn vddd pmos_slvt l=20n nfin=6 $ mirror of Npl2
Nl3 outn set vss vss nmos_slvt l=20n nfin=3 $ mirror of Nl1
Nl4 outn outp vss vss nmos_slvt l=20n nfin=3 $ mirror of Nl2

* wire load
Ctail tail vss {0.15f*wire}
Cxp xp vss {0.15f*wire}
Cxn xn vss {0.15f*wire}
Csetb setb vss {0.15f*wire}
Cresetb resetb vss {0.15f*wire}
Cmidp midp vss {0.15f*wire}
Cmidn midn vss {0.15f*wire}
Cset set vss {0.15f*wire}
Creset reset vss {0.15f*wire}
Coutp outp vss {0.15f*wire}
Coutn outn vss {0.15f*wire}
.ends strongarm
