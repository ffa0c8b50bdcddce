* Phase interpolator

.subckt pi ip in qp qn t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 si sq outp outn nb vddc vss dvi=0 dvq=0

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

* Complement the sign lines
Nsibn sib si vss vss nmos_lvt l=20n nfin=1 $ four pass gates, minimum
Nsibp sib si vddc vddc pmos_lvt l=20n nfin=1 $ four pass gates, minimum
Nsqbn sqb sq vss vss nmos_lvt l=20n nfin=1 $ four pass gates, minimum
Nsqbp sqb sq vddc vddc pmos_lvt l=20n nfin=1 $ four pass gates, minimum

* Select the pair signs
Nsan gip sib ips vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsap gip si ips vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsbn gip si ins vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsbp gip sib ins vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nscn gin sib ins vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nscp gin si ins vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsdn gin si ips vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsdp gin sib ips vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsen gqp sqb qps vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsep gqp sq qps vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsfn gqp sq qns vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsfp gqp sqb qns vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsgn gqn sqb qns vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nsgp gqn sq qns vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nshn gqn sq qps vss nmos_lvt l=20n nfin=2 $ small beside the divider resistance
Nshp gqn sqb qps vddc pmos_lvt l=20n nfin=2 $ small beside the divider resistance

* Interpolating pairs
Nip outn gip ti vss nmos_slvt l=20n nfin=32 delvtrand={dvi} $ 0.8 mA full scale near 25 uA per fin
Nin outp gin ti vss nmos_slvt l=20n nfin=32 $ matches Nip
Nqp outn gqp tq vss nmos_slvt l=20n nfin=32 delvtrand={dvq} $ matches Nip
Nqn outp gqn tq vss nmos_slvt l=20n nfin=32 $ matches Nip

* Complement the unit lines
Ntb0n tb0 t0 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb0p tb0 t0 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb1n tb1 t1 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb1p tb1 t1 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb2n tb2 t2 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb2p tb2 t2 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb3n tb3 t3 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb3p tb3 t3 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb4n tb4 t4 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb4p tb4 t4 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb5n tb5 t5 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb5p tb5 t5 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb6n tb6 t6 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb6p tb6 t6 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb7n tb7 t7 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb7p tb7 t7 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb8n tb8 t8 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb8p tb8 t8 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb9n tb9 t9 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb9p tb9 t9 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb10n tb10 t10 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb10p tb10 t10 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb11n tb11 t11 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb11p tb11 t11 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb12n tb12 t12 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb12p tb12 t12 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb13n tb13 t13 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb13p tb13 t13 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb14n tb14 t14 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb14p tb14 t14 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb15n tb15 t15 vss vss nmos_lvt l=20n nfin=1 $ one steering gate, minimum
Ntb15p tb15 t15 vddc vddc pmos_lvt l=20n nfin=1 $ one steering gate, minimum

* Steered units
* Nothing registers the lines, so a skew between lines that change together reaches the
* clock. The logic changes one line per update.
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
Nuq15 tq t15 u15 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV
Nui15 ti tb15 u15 vss nmos_slvt l=20n nfin=6 $ drops about 40 mV

* Output load
* The shunt capacitors slow the output, which smooths the sum of the two pairs so that
* the crossing moves linearly with the code.
Rop outp vddc {350*rscale}
Ron outn vddc {350*rscale}
Cop outp vss {30f*cscale}
Con outn vss {30f*cscale}

* Local net loads
Cw_ips ips vss {0.15f*wire}
Cw_ins ins vss {0.15f*wire}
Cw_qps qps vss {0.15f*wire}
Cw_qns qns vss {0.15f*wire}
Cw_sib sib vss {0.15f*wire}
Cw_sqb sqb vss {0.15f*wire}
Cw_gip gip vss {0.15f*wire}
Cw_gin gin vss {0.15f*wire}
Cw_gqp gqp vss {0.15f*wire}
Cw_gqn gqn vss {0.15f*wire}
Cw_ti ti vss {0.15f*wire}
Cw_tq tq vss {0.15f*wire}
Cw_tb0 tb0 vss {0.15f*wire}
Cw_tb1 tb1 vss {0.15f*wire}
Cw_tb2 tb2 vss {0.15f*wire}
Cw_tb3 tb3 vss {0.15f*wire}
Cw_tb4 tb4 vss {0.15f*wire}
Cw_tb5 tb5 vss {0.15f*wire}
Cw_tb6 tb6 vss {0.15f*wire}
Cw_tb7 tb7 vss {0.15f*wire}
Cw_tb8 tb8 vss {0.15f*wire}
Cw_tb9 tb9 vss {0.15f*wire}
Cw_tb10 tb10 vss {0.15f*wire}
Cw_tb11 tb11 vss {0.15f*wire}
Cw_tb12 tb12 vss {0.15f*wire}
Cw_tb13 tb13 vss {0.15f*wire}
Cw_tb14 tb14 vss {0.15f*wire}
Cw_tb15 tb15 vss {0.15f*wire}
Cw_u0 u0 vss {0.15f*wire}
Cw_u1 u1 vss {0.15f*wire}
Cw_u2 u2 vss {0.15f*wire}
Cw_u3 u3 vss {0.15f*wire}
Cw_u4 u4 vss {0.15f*wire}
Cw_u5 u5 vss {0.15f*wire}
Cw_u6 u6 vss {0.15f*wire}
Cw_u7 u7 vss {0.15f*wire}
Cw_u8 u8 vss {0.15f*wire}
Cw_u9 u9 vss {0.15f*wire}
Cw_u10 u10 vss {0.15f*wire}
Cw_u11 u11 vss {0.15f*wire}
Cw_u12 u12 vss {0.15f*wire}
Cw_u13 u13 vss {0.15f*wire}
Cw_u14 u14 vss {0.15f*wire}
Cw_u15 u15 vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}

.ends pi
