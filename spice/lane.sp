* pigeon-latch lane

.subckt lane padp padn ic icb qc qcb
+ ctle1_1 ctle1_0 ctle2_1 ctle2_0 cal
+ pdt15 pdt14 pdt13 pdt12 pdt11 pdt10 pdt9 pdt8 pdt7 pdt6 pdt5 pdt4 pdt3 pdt2 pdt1 pdt0 pdsi pdsq
+ pet15 pet14 pet13 pet12 pet11 pet10 pet9 pet8 pet7 pet6 pet5 pet4 pet3 pet2 pet1 pet0 pesi pesq
+ td0_5 td0_4 td0_3 td0_2 td0_1 td0_0 td1_5 td1_4 td1_3 td1_2 td1_1 td1_0
+ te0_5 te0_4 te0_3 te0_2 te0_1 te0_0 te1_5 te1_4 te1_3 te1_2 te1_1 te1_0
+ d0q3 d0q2 d0q1 d0q0 d1q3 d1q2 d1q1 d1q0
+ e0q3 e0q2 e0q1 e0q0 e1q3 e1q2 e1q1 e1q0 c4 c4b
+ vdda vddc vddd vss
+ dv_c1p=0 dv_c1n=0 dv_c2p=0 dv_c2n=0 dv_gp=0 dv_gn=0 dv_ip=0 dv_in=0
+ dv_d0p=0 dv_d0n=0 dv_d0tp=0 dv_d0tn=0 dv_d1p=0 dv_d1n=0 dv_d1tp=0 dv_d1tn=0
+ dv_e0p=0 dv_e0n=0 dv_e0tp=0 dv_e0tn=0 dv_e1p=0 dv_e1n=0 dv_e1tp=0 dv_e1tn=0
+ dv_pdi=0 dv_pdq=0 dv_pei=0 dv_peq=0

* termination and bias
xterm padp padn inp inn vcm vdda vss rx_term
xbias nb_fe nb_pi vdda vss bias_gen

* equaliser and gain stage
* cal mutes the first CTLE and shorts the gain stage's input.
xctle1 inp inn a1p a1n ctle1_1 ctle1_0 cal nb_fe vdda vss ctle dvp={dv_c1p} dvn={dv_c1n}
xctle2 a1p a1n a2p a2n ctle2_1 ctle2_0 vss nb_fe vdda vss ctle dvp={dv_c2p} dvn={dv_c2n}
xgain a2p a2n sp sn cal nb_fe vdda vss cml_gain dvp={dv_gp} dvn={dv_gn} dvip={dv_ip} dvin={dv_in}

* slicers and trim
xd0 sp sn clk_d trp_d0 trn_d0 d0p d0n vddd vss strongarm dvp={dv_d0p} dvn={dv_d0n} dvtp={dv_d0tp} dvtn={dv_d0tn}
xd1 sp sn clk_db trp_d1 trn_d1 d1p d1n vddd vss strongarm dvp={dv_d1p} dvn={dv_d1n} dvtp={dv_d1tp} dvtn={dv_d1tn}
xe0 sp sn clk_e trp_e0 trn_e0 e0p e0n vddd vss strongarm dvp={dv_e0p} dvn={dv_e0n} dvtp={dv_e0tp} dvtn={dv_e0tn}
xe1 sp sn clk_eb trp_e1 trn_e1 e1p e1n vddd vss strongarm dvp={dv_e1p} dvn={dv_e1n} dvtp={dv_e1tp} dvtn={dv_e1tn}
xtd0 td0_5 td0_4 td0_3 td0_2 td0_1 td0_0 trp_d0 trn_d0 vddd vss trim_dac
xtd1 td1_5 td1_4 td1_3 td1_2 td1_1 td1_0 trp_d1 trn_d1 vddd vss trim_dac
xte0 te0_5 te0_4 te0_3 te0_2 te0_1 te0_0 trp_e0 trn_e0 vddd vss trim_dac
xte1 te1_5 te1_4 te1_3 te1_2 te1_1 te1_0 trp_e1 trn_e1 vddd vss trim_dac

* interpolators and clock buffers
xpid ic icb qc qcb pdt15 pdt14 pdt13 pdt12 pdt11 pdt10 pdt9 pdt8 pdt7 pdt6 pdt5 pdt4 pdt3 pdt2 pdt1 pdt0 pdsi pdsq pdp pdn nb_pi vddc vss pi dvi={dv_pdi} dvq={dv_pdq}
xpie ic icb qc qcb pet15 pet14 pet13 pet12 pet11 pet10 pet9 pet8 pet7 pet6 pet5 pet4 pet3 pet2 pet1 pet0 pesi pesq pep pen nb_pi vddc vss pi dvi={dv_pei} dvq={dv_peq}
xbufd pdp pdn clk_d clk_db dclk dclkb vddc vss clk_buf
xbufe pep pen clk_e clk_eb dclk_e dclkb_e vddc vss clk_buf

* divider, retime and demultiplexers
xdiv dclk dclkb c4 c4b c2 c2b vddc vss clkdiv
xre0 e0p dclk e0r vddd vss retime
xre1 e1p dclkb e1r vddd vss retime
* The demultiplexers on dclk load their words later than those on dclkb (demux failure notes).
xdm_d0 d0p dclk c4 c2 d0q3 d0q2 d0q1 d0q0 vddd vss demux4 lf=1
xdm_d1 d1p dclkb c4 c2 d1q3 d1q2 d1q1 d1q0 vddd vss demux4
xdm_e0 e0r dclk c4 c2 e0q3 e0q2 e0q1 e0q0 vddd vss demux4 lf=1
xdm_e1 e1r dclkb c4 c2 e1q3 e1q2 e1q1 e1q0 vddd vss demux4

* nets whose driver leaves them unloaded
cw_e0r e0r vss {0.15f*wire}
cw_e1r e1r vss {0.15f*wire}
cw_c2 c2 vss {0.15f*wire}
cw_c2b c2b vss {0.15f*wire}
cw_trp_d0 trp_d0 vss {0.15f*wire}
cw_trn_d0 trn_d0 vss {0.15f*wire}
cw_trp_d1 trp_d1 vss {0.15f*wire}
cw_trn_d1 trn_d1 vss {0.15f*wire}
cw_trp_e0 trp_e0 vss {0.15f*wire}
cw_trn_e0 trn_e0 vss {0.15f*wire}
cw_trp_e1 trp_e1 vss {0.15f*wire}
cw_trn_e1 trn_e1 vss {0.15f*wire}
.ends lane
