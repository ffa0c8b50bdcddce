* Phase interpolator

.subckt pi ip in qp qn c5 c4 c3 c2 c1 c0 load outp outn nb vddc vss dvi=0 dvq=0

* Slow and lift the phases
* Each bench phase reaches the pairs through a divider to vddc with a shunt capacitor.
* The gates see half of the swing near the top rail with a 24 ps time constant, so
* the pairs steer softly and the units keep their headroom.
Ripa ip ips {2k*rscale}
Ripb ips vddc {2k*rscale}
Cip ips vss {24f*cscale}
Rina in ins {2k*rscale}
Rinb ins vddc {2k*rscale}
Cin ins vss {24f*cscale}
Rqpa qp qps {2k*rscale}
Rqpb qps vddc {2k*rscale}
Cqp qps vss {24f*cscale}
Rqna qn qns {2k*rscale}
Rqnb qns vddc {2k*rscale}
Cqn qns vss {24f*cscale}

* Select the pair signs
Nsan gip sib ips vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsap gip si ips vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsbn gip si ins vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsbp gip sib ins vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nscn gin sib ins vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nscp gin si ins vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsdn gin si ips vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsdp gin sib ips vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsen gqp rb5 qps vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsep gqp r5 qps vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsfn gqp r5 qns vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsfp gqp rb5 qns vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsgn gqn rb5 qns vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsgp gqn r5 qns vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nshn gqn r5 qps vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nshp gqn rb5 qps vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance

* Interpolating pairs
Nip outn gip ti vss nmos_slvt l=20n nfin=32 delvtrand={dvi} $ 0.8 mA full scale near 25 uA per fin
Nin outp gin ti vss nmos_slvt l=20n nfin=32 $ matches Nip
Nqp outn gqp tq vss nmos_slvt l=20n nfin=32 delvtrand={dvq} $ matches Nip
Nqn outp gqn tq vss nmos_slvt l=20n nfin=32 $ matches Nip

* Steered units
* Units 0 to 14 follow the thermometer and unit 15 follows the registered c4, so every
* code step moves one unit. At a quadrant boundary only unit 15 moves, and the pair whose
* sign flips carries no current at the new code.
Nu0 u0 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq0 tq t0 u0 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui0 ti tb0 u0 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu1 u1 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq1 tq t1 u1 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui1 ti tb1 u1 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu2 u2 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq2 tq t2 u2 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui2 ti tb2 u2 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu3 u3 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq3 tq t3 u3 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui3 ti tb3 u3 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu4 u4 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq4 tq t4 u4 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui4 ti tb4 u4 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu5 u5 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq5 tq t5 u5 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui5 ti tb5 u5 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu6 u6 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq6 tq t6 u6 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui6 ti tb6 u6 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu7 u7 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq7 tq t7 u7 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui7 ti tb7 u7 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu8 u8 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq8 tq t8 u8 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui8 ti tb8 u8 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu9 u9 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq9 tq t9 u9 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui9 ti tb9 u9 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu10 u10 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq10 tq t10 u10 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui10 ti tb10 u10 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu11 u11 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq11 tq t11 u11 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui11 ti tb11 u11 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu12 u12 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq12 tq t12 u12 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui12 ti tb12 u12 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu13 u13 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq13 tq t13 u13 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui13 ti tb13 u13 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu14 u14 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq14 tq t14 u14 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui14 ti tb14 u14 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nu15 u15 nb vss vss nmos_lvt l=40n nfin=4 $ 50 uA unit
Nuq15 tq r4 u15 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui15 ti rb4 u15 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV

* Output load
* The shunt capacitors slow the output, which smooths the sum of the two pairs so that
* the crossing moves linearly with the code.
Rop outp vddc {350*rscale}
Ron outn vddc {350*rscale}
Cop outp vss {30f*cscale}
Con outn vss {30f*cscale}

* Local clock
* The register clock is taken from the output itself, so the code lands a fixed time
* after an output crossing at every code. An AC-coupled self-biased inverter and a
* second inverter of the same ratio give enough gain for the small output swing at ss.
* The third inverter trips high, so the local clock sits low at the operating point and
* every flop starts from a definite state.
Clka outp lka {10f*cscale}
Rlka lkc lka {40k*rscale}
Clkd outn lkd {10f*cscale}
Rlkd lke lkd {40k*rscale}
Nlk0n lkc lka vss vss nmos_lvt l=20n nfin=1 $ light load on the output
Nlk0p lkc lka vddc vddc pmos_lvt l=20n nfin=1 $ light load on the output
Nlkdn lke lkd vss vss nmos_lvt l=20n nfin=1 $ matches the load on outp
Nlkdp lke lkd vddc vddc pmos_lvt l=20n nfin=1 $ matches the load on outp
Nlkmn lkm lkc vss vss nmos_lvt l=20n nfin=1 $ same ratio, biased at its trip point
Nlkmp lkm lkc vddc vddc pmos_lvt l=20n nfin=1 $ same ratio, biased at its trip point
Nlk1n lkb lkm vss vss nmos_lvt l=20n nfin=1 $ weak, trips above mid-rail
Nlk1p lkb lkm vddc vddc pmos_lvt l=20n nfin=2 $ strong, trips above mid-rail
Nlk2n lk lkb vss vss nmos_lvt l=20n nfin=4 $ drives eight flop clocks
Nlk2p lk lkb vddc vddc pmos_lvt l=20n nfin=4 $ drives eight flop clocks

* Synchronise load
* The flop outputs are dynamic, so each one is restored by an inverter before use.
Nfs11 fs1x load vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfs12 fs1a lk fs1x vddc pmos_lvt l=20n nfin=1 $ minimum
Nfs13 fs1a load vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfs14 fs1b lk vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfs15 fs1b fs1a fs1y vss nmos_lvt l=20n nfin=1 $ minimum
Nfs16 fs1y lk vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfs17 sync1 fs1b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfs18 sync1 lk fs1q vss nmos_lvt l=20n nfin=1 $ minimum
Nfs19 fs1q fs1b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfs21 fs2x sync1 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfs22 fs2a lk fs2x vddc pmos_lvt l=20n nfin=1 $ minimum
Nfs23 fs2a sync1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfs24 fs2b lk vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfs25 fs2b fs2a fs2y vss nmos_lvt l=20n nfin=1 $ minimum
Nfs26 fs2y lk vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfs27 sync2 fs2b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfs28 sync2 lk fs2q vss nmos_lvt l=20n nfin=1 $ minimum
Nfs29 fs2q fs2b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nenan enb sync2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nenap enb sync2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nenbn en enb vss vss nmos_lvt l=20n nfin=1 $ minimum
Nenbp en enb vddc vddc pmos_lvt l=20n nfin=1 $ minimum

* Code register
* The code is taken on every local clock edge while the synchronised load is high and
* held otherwise.
Nm0an d0 en c0 vss nmos_lvt l=20n nfin=1 $ minimum
Nm0ap d0 enb c0 vddc pmos_lvt l=20n nfin=1 $ minimum
Nm0bn d0 enb r0 vss nmos_lvt l=20n nfin=1 $ minimum
Nm0bp d0 en r0 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc01 fc0x d0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc02 fc0a lk fc0x vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc03 fc0a d0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc04 fc0b lk vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc05 fc0b fc0a fc0y vss nmos_lvt l=20n nfin=1 $ minimum
Nfc06 fc0y lk vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc07 z0 fc0b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc08 z0 lk fc0q vss nmos_lvt l=20n nfin=1 $ minimum
Nfc09 fc0q fc0b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nr0n r0 z0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nr0p r0 z0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nrb0n rb0 r0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nrb0p rb0 r0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nm1an d1 en c1 vss nmos_lvt l=20n nfin=1 $ minimum
Nm1ap d1 enb c1 vddc pmos_lvt l=20n nfin=1 $ minimum
Nm1bn d1 enb r1 vss nmos_lvt l=20n nfin=1 $ minimum
Nm1bp d1 en r1 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc11 fc1x d1 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc12 fc1a lk fc1x vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc13 fc1a d1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc14 fc1b lk vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc15 fc1b fc1a fc1y vss nmos_lvt l=20n nfin=1 $ minimum
Nfc16 fc1y lk vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc17 z1 fc1b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc18 z1 lk fc1q vss nmos_lvt l=20n nfin=1 $ minimum
Nfc19 fc1q fc1b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nr1n r1 z1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nr1p r1 z1 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nrb1n rb1 r1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nrb1p rb1 r1 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nm2an d2 en c2 vss nmos_lvt l=20n nfin=1 $ minimum
Nm2ap d2 enb c2 vddc pmos_lvt l=20n nfin=1 $ minimum
Nm2bn d2 enb r2 vss nmos_lvt l=20n nfin=1 $ minimum
Nm2bp d2 en r2 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc21 fc2x d2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc22 fc2a lk fc2x vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc23 fc2a d2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc24 fc2b lk vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc25 fc2b fc2a fc2y vss nmos_lvt l=20n nfin=1 $ minimum
Nfc26 fc2y lk vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc27 z2 fc2b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc28 z2 lk fc2q vss nmos_lvt l=20n nfin=1 $ minimum
Nfc29 fc2q fc2b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nr2n r2 z2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nr2p r2 z2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nrb2n rb2 r2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nrb2p rb2 r2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nm3an d3 en c3 vss nmos_lvt l=20n nfin=1 $ minimum
Nm3ap d3 enb c3 vddc pmos_lvt l=20n nfin=1 $ minimum
Nm3bn d3 enb r3 vss nmos_lvt l=20n nfin=1 $ minimum
Nm3bp d3 en r3 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc31 fc3x d3 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc32 fc3a lk fc3x vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc33 fc3a d3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc34 fc3b lk vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc35 fc3b fc3a fc3y vss nmos_lvt l=20n nfin=1 $ minimum
Nfc36 fc3y lk vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc37 z3 fc3b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc38 z3 lk fc3q vss nmos_lvt l=20n nfin=1 $ minimum
Nfc39 fc3q fc3b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nr3n r3 z3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nr3p r3 z3 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nrb3n rb3 r3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nrb3p rb3 r3 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nm4an d4 en c4 vss nmos_lvt l=20n nfin=1 $ minimum
Nm4ap d4 enb c4 vddc pmos_lvt l=20n nfin=1 $ minimum
Nm4bn d4 enb r4 vss nmos_lvt l=20n nfin=1 $ minimum
Nm4bp d4 en r4 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc41 fc4x d4 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc42 fc4a lk fc4x vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc43 fc4a d4 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc44 fc4b lk vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc45 fc4b fc4a fc4y vss nmos_lvt l=20n nfin=1 $ minimum
Nfc46 fc4y lk vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc47 z4 fc4b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc48 z4 lk fc4q vss nmos_lvt l=20n nfin=1 $ minimum
Nfc49 fc4q fc4b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nr4n r4 z4 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nr4p r4 z4 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nrb4n rb4 r4 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nrb4p rb4 r4 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nm5an d5 en c5 vss nmos_lvt l=20n nfin=1 $ minimum
Nm5ap d5 enb c5 vddc pmos_lvt l=20n nfin=1 $ minimum
Nm5bn d5 enb r5 vss nmos_lvt l=20n nfin=1 $ minimum
Nm5bp d5 en r5 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc51 fc5x d5 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc52 fc5a lk fc5x vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc53 fc5a d5 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc54 fc5b lk vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc55 fc5b fc5a fc5y vss nmos_lvt l=20n nfin=1 $ minimum
Nfc56 fc5y lk vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc57 z5 fc5b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc58 z5 lk fc5q vss nmos_lvt l=20n nfin=1 $ minimum
Nfc59 fc5q fc5b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nr5n r5 z5 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nr5p r5 z5 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nrb5n rb5 r5 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nrb5p rb5 r5 vddc vddc pmos_lvt l=20n nfin=1 $ minimum

* Pair signs
* I is negative in quadrants 1 and 2, Q in quadrants 2 and 3.
Nxan si rb4 r5 vss nmos_lvt l=20n nfin=1 $ minimum
Nxap si r4 r5 vddc pmos_lvt l=20n nfin=1 $ minimum
Nxbn si r4 rb5 vss nmos_lvt l=20n nfin=1 $ minimum
Nxbp si rb4 rb5 vddc pmos_lvt l=20n nfin=1 $ minimum
Nxcn sib si vss vss nmos_lvt l=20n nfin=1 $ minimum
Nxcp sib si vddc vddc pmos_lvt l=20n nfin=1 $ minimum

* Fold the fine bits
* Odd quadrants count down, so the fine bits are inverted there.
Nfa0n v0 rb4 r0 vss nmos_lvt l=20n nfin=1 $ minimum
Nfa0p v0 r4 r0 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfb0n v0 r4 rb0 vss nmos_lvt l=20n nfin=1 $ minimum
Nfb0p v0 rb4 rb0 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc0n vb0 v0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc0p vb0 v0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfa1n v1 rb4 r1 vss nmos_lvt l=20n nfin=1 $ minimum
Nfa1p v1 r4 r1 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfb1n v1 r4 rb1 vss nmos_lvt l=20n nfin=1 $ minimum
Nfb1p v1 rb4 rb1 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc1n vb1 v1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc1p vb1 v1 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfa2n v2 rb4 r2 vss nmos_lvt l=20n nfin=1 $ minimum
Nfa2p v2 r4 r2 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfb2n v2 r4 rb2 vss nmos_lvt l=20n nfin=1 $ minimum
Nfb2p v2 rb4 rb2 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc2n vb2 v2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc2p vb2 v2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nfa3n v3 rb4 r3 vss nmos_lvt l=20n nfin=1 $ minimum
Nfa3p v3 r4 r3 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfb3n v3 r4 rb3 vss nmos_lvt l=20n nfin=1 $ minimum
Nfb3p v3 rb4 rb3 vddc pmos_lvt l=20n nfin=1 $ minimum
Nfc3n vb3 v3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nfc3p vb3 v3 vddc vddc pmos_lvt l=20n nfin=1 $ minimum

* Row and column terms
Ngana g0b v3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nganb g0b v2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ngapa gam v3 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ngapb g0b v2 gam vddc pmos_lvt l=20n nfin=1 $ minimum
Ngbn g0 g0b vss vss nmos_lvt l=20n nfin=1 $ minimum
Ngbp g0 g0b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ngcna g2b v3 gcm vss nmos_lvt l=20n nfin=1 $ minimum
Ngcnb gcm v2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ngcpa g2b v3 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ngcpb g2b v2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ngdn g2 g2b vss vss nmos_lvt l=20n nfin=1 $ minimum
Ngdp g2 g2b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nhana h0b v1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nhanb h0b v0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nhapa ham v1 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nhapb h0b v0 ham vddc pmos_lvt l=20n nfin=1 $ minimum
Nhbn h0 h0b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nhbp h0 h0b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nhcna h2b v1 hcm vss nmos_lvt l=20n nfin=1 $ minimum
Nhcnb hcm v0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nhcpa h2b v1 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nhcpb h2b v0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Nhdn h2 h2b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nhdp h2 h2b vddc vddc pmos_lvt l=20n nfin=1 $ minimum

* Thermometer
Ntq0na tb0 g0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq0nb tb0 h0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq0pa tq0m g0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq0pb tb0 h0 tq0m vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr0n t0 tb0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr0p t0 tb0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq1na tb1 g0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq1nb tb1 v1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq1pa tq1m g0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq1pb tb1 v1 tq1m vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr1n t1 tb1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr1p t1 tb1 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq2na tb2 g0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq2nb tb2 h2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq2pa tq2m g0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq2pb tb2 h2 tq2m vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr2n t2 tb2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr2p t2 tb2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq3n t3 g0b vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq3p t3 g0b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr3n tb3 t3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr3p tb3 t3 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq4na tb4 v3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq4nb tb4 g0 tq4m vss nmos_lvt l=20n nfin=1 $ minimum
Ntq4nc tq4m h0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq4pa tb4 v3 tq4k vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq4pb tq4k g0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq4pc tq4k h0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr4n t4 tb4 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr4p t4 tb4 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq5na tb5 v3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq5nb tb5 g0 tq5m vss nmos_lvt l=20n nfin=1 $ minimum
Ntq5nc tq5m v1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq5pa tb5 v3 tq5k vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq5pb tq5k g0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq5pc tq5k v1 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr5n t5 tb5 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr5p t5 tb5 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq6na tb6 v3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq6nb tb6 g0 tq6m vss nmos_lvt l=20n nfin=1 $ minimum
Ntq6nc tq6m h2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq6pa tb6 v3 tq6k vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq6pb tq6k g0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq6pc tq6k h2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr6n t6 tb6 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr6p t6 tb6 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq7n t7 vb3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq7p t7 vb3 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr7n tb7 t7 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr7p tb7 t7 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq8na tb8 g2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq8nb tb8 v3 tq8m vss nmos_lvt l=20n nfin=1 $ minimum
Ntq8nc tq8m h0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq8pa tb8 g2 tq8k vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq8pb tq8k v3 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq8pc tq8k h0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr8n t8 tb8 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr8p t8 tb8 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq9na tb9 g2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq9nb tb9 v3 tq9m vss nmos_lvt l=20n nfin=1 $ minimum
Ntq9nc tq9m v1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq9pa tb9 g2 tq9k vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq9pb tq9k v3 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq9pc tq9k v1 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr9n t9 tb9 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr9p t9 tb9 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq10na tb10 g2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq10nb tb10 v3 tq10m vss nmos_lvt l=20n nfin=1 $ minimum
Ntq10nc tq10m h2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq10pa tb10 g2 tq10k vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq10pb tq10k v3 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq10pc tq10k h2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr10n t10 tb10 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr10p t10 tb10 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq11n t11 g2b vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq11p t11 g2b vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr11n tb11 t11 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr11p tb11 t11 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq12na tb12 g2 tq12m vss nmos_lvt l=20n nfin=1 $ minimum
Ntq12nb tq12m h0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq12pa tb12 g2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq12pb tb12 h0 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr12n t12 tb12 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr12p t12 tb12 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq13na tb13 g2 tq13m vss nmos_lvt l=20n nfin=1 $ minimum
Ntq13nb tq13m v1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq13pa tb13 g2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq13pb tb13 v1 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr13n t13 tb13 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr13p t13 tb13 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq14na tb14 g2 tq14m vss nmos_lvt l=20n nfin=1 $ minimum
Ntq14nb tq14m h2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntq14pa tb14 g2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntq14pb tb14 h2 vddc vddc pmos_lvt l=20n nfin=1 $ minimum
Ntr14n t14 tb14 vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntr14p t14 tb14 vddc vddc pmos_lvt l=20n nfin=1 $ minimum

* Leak the dynamic flop nodes
* A 100 Mohm path to vss gives the operating point a solution for the flop nodes that
* float while the clock holds. It is far too weak to matter at 8 GHz.
Rk_fs1x fs1x vss {100Meg*rscale}
Rk_fs1a fs1a vss {100Meg*rscale}
Rk_fs1b fs1b vss {100Meg*rscale}
Rk_fs1y fs1y vss {100Meg*rscale}
Rk_fs1q fs1q vss {100Meg*rscale}
Rk_sync1 sync1 vss {100Meg*rscale}
Rk_fs2x fs2x vss {100Meg*rscale}
Rk_fs2a fs2a vss {100Meg*rscale}
Rk_fs2b fs2b vss {100Meg*rscale}
Rk_fs2y fs2y vss {100Meg*rscale}
Rk_fs2q fs2q vss {100Meg*rscale}
Rk_sync2 sync2 vss {100Meg*rscale}
Rk_fc0x fc0x vss {100Meg*rscale}
Rk_fc0a fc0a vss {100Meg*rscale}
Rk_fc0b fc0b vss {100Meg*rscale}
Rk_fc0y fc0y vss {100Meg*rscale}
Rk_fc0q fc0q vss {100Meg*rscale}
Rk_z0 z0 vss {100Meg*rscale}
Rk_fc1x fc1x vss {100Meg*rscale}
Rk_fc1a fc1a vss {100Meg*rscale}
Rk_fc1b fc1b vss {100Meg*rscale}
Rk_fc1y fc1y vss {100Meg*rscale}
Rk_fc1q fc1q vss {100Meg*rscale}
Rk_z1 z1 vss {100Meg*rscale}
Rk_fc2x fc2x vss {100Meg*rscale}
Rk_fc2a fc2a vss {100Meg*rscale}
Rk_fc2b fc2b vss {100Meg*rscale}
Rk_fc2y fc2y vss {100Meg*rscale}
Rk_fc2q fc2q vss {100Meg*rscale}
Rk_z2 z2 vss {100Meg*rscale}
Rk_fc3x fc3x vss {100Meg*rscale}
Rk_fc3a fc3a vss {100Meg*rscale}
Rk_fc3b fc3b vss {100Meg*rscale}
Rk_fc3y fc3y vss {100Meg*rscale}
Rk_fc3q fc3q vss {100Meg*rscale}
Rk_z3 z3 vss {100Meg*rscale}
Rk_fc4x fc4x vss {100Meg*rscale}
Rk_fc4a fc4a vss {100Meg*rscale}
Rk_fc4b fc4b vss {100Meg*rscale}
Rk_fc4y fc4y vss {100Meg*rscale}
Rk_fc4q fc4q vss {100Meg*rscale}
Rk_z4 z4 vss {100Meg*rscale}
Rk_fc5x fc5x vss {100Meg*rscale}
Rk_fc5a fc5a vss {100Meg*rscale}
Rk_fc5b fc5b vss {100Meg*rscale}
Rk_fc5y fc5y vss {100Meg*rscale}
Rk_fc5q fc5q vss {100Meg*rscale}
Rk_z5 z5 vss {100Meg*rscale}

* Local net loads
Cw_d0 d0 vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_d3 d3 vss {0.15f*wire}
Cw_d4 d4 vss {0.15f*wire}
Cw_d5 d5 vss {0.15f*wire}
Cw_en en vss {0.15f*wire}
Cw_enb enb vss {0.15f*wire}
Cw_fc0a fc0a vss {0.15f*wire}
Cw_fc0b fc0b vss {0.15f*wire}
Cw_fc0q fc0q vss {0.15f*wire}
Cw_fc0x fc0x vss {0.15f*wire}
Cw_fc0y fc0y vss {0.15f*wire}
Cw_fc1a fc1a vss {0.15f*wire}
Cw_fc1b fc1b vss {0.15f*wire}
Cw_fc1q fc1q vss {0.15f*wire}
Cw_fc1x fc1x vss {0.15f*wire}
Cw_fc1y fc1y vss {0.15f*wire}
Cw_fc2a fc2a vss {0.15f*wire}
Cw_fc2b fc2b vss {0.15f*wire}
Cw_fc2q fc2q vss {0.15f*wire}
Cw_fc2x fc2x vss {0.15f*wire}
Cw_fc2y fc2y vss {0.15f*wire}
Cw_fc3a fc3a vss {0.15f*wire}
Cw_fc3b fc3b vss {0.15f*wire}
Cw_fc3q fc3q vss {0.15f*wire}
Cw_fc3x fc3x vss {0.15f*wire}
Cw_fc3y fc3y vss {0.15f*wire}
Cw_fc4a fc4a vss {0.15f*wire}
Cw_fc4b fc4b vss {0.15f*wire}
Cw_fc4q fc4q vss {0.15f*wire}
Cw_fc4x fc4x vss {0.15f*wire}
Cw_fc4y fc4y vss {0.15f*wire}
Cw_fc5a fc5a vss {0.15f*wire}
Cw_fc5b fc5b vss {0.15f*wire}
Cw_fc5q fc5q vss {0.15f*wire}
Cw_fc5x fc5x vss {0.15f*wire}
Cw_fc5y fc5y vss {0.15f*wire}
Cw_fs1a fs1a vss {0.15f*wire}
Cw_fs1b fs1b vss {0.15f*wire}
Cw_fs1q fs1q vss {0.15f*wire}
Cw_fs1x fs1x vss {0.15f*wire}
Cw_fs1y fs1y vss {0.15f*wire}
Cw_fs2a fs2a vss {0.15f*wire}
Cw_fs2b fs2b vss {0.15f*wire}
Cw_fs2q fs2q vss {0.15f*wire}
Cw_fs2x fs2x vss {0.15f*wire}
Cw_fs2y fs2y vss {0.15f*wire}
Cw_g0 g0 vss {0.15f*wire}
Cw_g0b g0b vss {0.15f*wire}
Cw_g2 g2 vss {0.15f*wire}
Cw_g2b g2b vss {0.15f*wire}
Cw_gam gam vss {0.15f*wire}
Cw_gcm gcm vss {0.15f*wire}
Cw_gin gin vss {0.15f*wire}
Cw_gip gip vss {0.15f*wire}
Cw_gqn gqn vss {0.15f*wire}
Cw_gqp gqp vss {0.15f*wire}
Cw_h0 h0 vss {0.15f*wire}
Cw_h0b h0b vss {0.15f*wire}
Cw_h2 h2 vss {0.15f*wire}
Cw_h2b h2b vss {0.15f*wire}
Cw_ham ham vss {0.15f*wire}
Cw_hcm hcm vss {0.15f*wire}
Cw_ins ins vss {0.15f*wire}
Cw_ips ips vss {0.15f*wire}
Cw_lk lk vss {0.15f*wire}
Cw_lka lka vss {0.15f*wire}
Cw_lkb lkb vss {0.15f*wire}
Cw_lkc lkc vss {0.15f*wire}
Cw_lkd lkd vss {0.15f*wire}
Cw_lke lke vss {0.15f*wire}
Cw_lkm lkm vss {0.15f*wire}
Cw_qns qns vss {0.15f*wire}
Cw_qps qps vss {0.15f*wire}
Cw_r0 r0 vss {0.15f*wire}
Cw_r1 r1 vss {0.15f*wire}
Cw_r2 r2 vss {0.15f*wire}
Cw_r3 r3 vss {0.15f*wire}
Cw_r4 r4 vss {0.15f*wire}
Cw_r5 r5 vss {0.15f*wire}
Cw_rb0 rb0 vss {0.15f*wire}
Cw_rb1 rb1 vss {0.15f*wire}
Cw_rb2 rb2 vss {0.15f*wire}
Cw_rb3 rb3 vss {0.15f*wire}
Cw_rb4 rb4 vss {0.15f*wire}
Cw_rb5 rb5 vss {0.15f*wire}
Cw_si si vss {0.15f*wire}
Cw_sib sib vss {0.15f*wire}
Cw_sync1 sync1 vss {0.15f*wire}
Cw_sync2 sync2 vss {0.15f*wire}
Cw_t0 t0 vss {0.15f*wire}
Cw_t1 t1 vss {0.15f*wire}
Cw_t10 t10 vss {0.15f*wire}
Cw_t11 t11 vss {0.15f*wire}
Cw_t12 t12 vss {0.15f*wire}
Cw_t13 t13 vss {0.15f*wire}
Cw_t14 t14 vss {0.15f*wire}
Cw_t2 t2 vss {0.15f*wire}
Cw_t3 t3 vss {0.15f*wire}
Cw_t4 t4 vss {0.15f*wire}
Cw_t5 t5 vss {0.15f*wire}
Cw_t6 t6 vss {0.15f*wire}
Cw_t7 t7 vss {0.15f*wire}
Cw_t8 t8 vss {0.15f*wire}
Cw_t9 t9 vss {0.15f*wire}
Cw_tb0 tb0 vss {0.15f*wire}
Cw_tb1 tb1 vss {0.15f*wire}
Cw_tb10 tb10 vss {0.15f*wire}
Cw_tb11 tb11 vss {0.15f*wire}
Cw_tb12 tb12 vss {0.15f*wire}
Cw_tb13 tb13 vss {0.15f*wire}
Cw_tb14 tb14 vss {0.15f*wire}
Cw_tb2 tb2 vss {0.15f*wire}
Cw_tb3 tb3 vss {0.15f*wire}
Cw_tb4 tb4 vss {0.15f*wire}
Cw_tb5 tb5 vss {0.15f*wire}
Cw_tb6 tb6 vss {0.15f*wire}
Cw_tb7 tb7 vss {0.15f*wire}
Cw_tb8 tb8 vss {0.15f*wire}
Cw_tb9 tb9 vss {0.15f*wire}
Cw_ti ti vss {0.15f*wire}
Cw_tq tq vss {0.15f*wire}
Cw_tq0m tq0m vss {0.15f*wire}
Cw_tq10k tq10k vss {0.15f*wire}
Cw_tq10m tq10m vss {0.15f*wire}
Cw_tq12m tq12m vss {0.15f*wire}
Cw_tq13m tq13m vss {0.15f*wire}
Cw_tq14m tq14m vss {0.15f*wire}
Cw_tq1m tq1m vss {0.15f*wire}
Cw_tq2m tq2m vss {0.15f*wire}
Cw_tq4k tq4k vss {0.15f*wire}
Cw_tq4m tq4m vss {0.15f*wire}
Cw_tq5k tq5k vss {0.15f*wire}
Cw_tq5m tq5m vss {0.15f*wire}
Cw_tq6k tq6k vss {0.15f*wire}
Cw_tq6m tq6m vss {0.15f*wire}
Cw_tq8k tq8k vss {0.15f*wire}
Cw_tq8m tq8m vss {0.15f*wire}
Cw_tq9k tq9k vss {0.15f*wire}
Cw_tq9m tq9m vss {0.15f*wire}
Cw_u0 u0 vss {0.15f*wire}
Cw_u1 u1 vss {0.15f*wire}
Cw_u10 u10 vss {0.15f*wire}
Cw_u11 u11 vss {0.15f*wire}
Cw_u12 u12 vss {0.15f*wire}
Cw_u13 u13 vss {0.15f*wire}
Cw_u14 u14 vss {0.15f*wire}
Cw_u15 u15 vss {0.15f*wire}
Cw_u2 u2 vss {0.15f*wire}
Cw_u3 u3 vss {0.15f*wire}
Cw_u4 u4 vss {0.15f*wire}
Cw_u5 u5 vss {0.15f*wire}
Cw_u6 u6 vss {0.15f*wire}
Cw_u7 u7 vss {0.15f*wire}
Cw_u8 u8 vss {0.15f*wire}
Cw_u9 u9 vss {0.15f*wire}
Cw_v0 v0 vss {0.15f*wire}
Cw_v1 v1 vss {0.15f*wire}
Cw_v2 v2 vss {0.15f*wire}
Cw_v3 v3 vss {0.15f*wire}
Cw_vb0 vb0 vss {0.15f*wire}
Cw_vb1 vb1 vss {0.15f*wire}
Cw_vb2 vb2 vss {0.15f*wire}
Cw_vb3 vb3 vss {0.15f*wire}
Cw_z0 z0 vss {0.15f*wire}
Cw_z1 z1 vss {0.15f*wire}
Cw_z2 z2 vss {0.15f*wire}
Cw_z3 z3 vss {0.15f*wire}
Cw_z4 z4 vss {0.15f*wire}
Cw_z5 z5 vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}

.ends pi
