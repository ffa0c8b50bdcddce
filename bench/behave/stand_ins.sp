* behavioural stand-ins for the lane blocks

* shared digital models
.model sa_adc adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-13 fall_delay=1e-13)
.model sa_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=8e-12 t_fall=8e-12)
.model sa_dff d_dff(clk_delay=6e-12 set_delay=6e-12 reset_delay=6e-12 ic=0 rise_delay=1e-13 fall_delay=1e-13)
.model sa_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)

.subckt rx_term padp padn inp inn vcm vdda vss
cpadp padp vss {150f*cscale}
cpadn padn vss {150f*cscale}
rtp padp vcm {50*rscale}
rtn padn vcm {50*rscale}
rtop vdda vcm {2k*rscale}
rbot vcm vss {8k*rscale}
cvcm vcm vss {10p*cscale}
rinp padp inp 1m
rinn padn inn 1m
.ends rx_term

.subckt bias_gen nb_fe nb_pi vdda vss
rfe nb_fe vss 1meg
rpi nb_pi vss 1meg
.ends bias_gen

* passive shelf, 6 dB of boost, then a gain-of-two buffer
.subckt ctle inp inn outp outn b1 b0 nb vdda vss dvp=0 dvn=0
gin vss d inp inn 1m
rd d vss 1k
r1 d x 500
c1 d x 200f
r2 x vss 500
gbuf vss o x vss 2m
ro o vss 1k
co o vss 20f
vref cm vss 0.5
rp outp cm 1k
rn outn cm 1k
gp cm outp o vss 0.5m
gn outn cm o vss 0.5m
.ends ctle

.subckt cml_gain inp inn outp outn cal nb vdda vss dvp=0 dvn=0 dvip=0 dvin=0
bd vss d i='0.3m*tanh(10*v(inp,inn))'
rd d vss 1k
cd d vss 15f
vref cm vss 0.55
rp outp cm 1k
rn outn cm 1k
gp cm outp d vss 0.5m
gn outn cm d vss 0.5m
.ends cml_gain

.subckt strongarm inp inn clk trp trn outp outn vddd vss dvp=0 dvn=0 dvtp=0 dvtn=0
bcmp cmp vss v='{vdd/2}*(1+tanh(v(inp,inn)/2m))'
acmp [cmp clk] [dcmp dclk] sa_adc
aff dcmp dclk null null q qb sa_dff
aout [q qb] [outp outn] sa_dac
.ends strongarm

.subckt trim_dac t5 t4 t3 t2 t1 t0 trp trn vddd vss
rp trp vss 10k
rn trn vss 10k
.ends trim_dac

* phase from the code pins, 8 GHz, fixed 20 ps insertion
.subckt pi ip in qp qn c5 c4 c3 c2 c1 c0 load outp outn nb vddc vss dvi=0 dvq=0
bcode code vss v='32*u(v(c5)-0.35)+16*u(v(c4)-0.35)+8*u(v(c3)-0.35)+4*u(v(c2)-0.35)+2*u(v(c1)-0.35)+u(v(c0)-0.35)'
bout vss o i='0.15m*tanh(4*sin(2*pi*8e9*(time-20p-v(code)*125p/64)))'
ro o vss 1k
vref cm vss 0.55
rp outp cm 1k
rn outn cm 1k
gp cm outp o vss 1m
gn outn cm o vss 1m
.ends pi

.subckt clk_buf inp inn clk clkb dclk dclkb vddc vss
bc c vss v='{vdd/2}*(1+tanh(v(inp,inn)/20m))'
bcb cb vss v='{vdd/2}*(1-tanh(v(inp,inn)/20m))'
rc c clk 100
cc clk vss 50f
rcb cb clkb 100
ccb clkb vss 50f
rd c dclk 100
cd dclk vss 50f
rdb cb dclkb 100
cdb dclkb vss 50f
.ends clk_buf

.subckt clkdiv clk clkb c4 c4b c2 c2b vddc vss
aclk [clk] [dclk] sa_adc
adiv2 d2b dclk null null d2 d2b sa_dff
adiv4 d4b d2 null null d4 d4b sa_dff
aout [d2 d2b d4 d4b] [c2 c2b c4 c4b] sa_dac
.ends clkdiv

.subckt retime d clk q vddd vss
ain [d clk] [dd dclk] sa_adc
aff dd dclk null null dq dqb sa_dff
aout [dq] [q] sa_dac
.ends retime

* shift on clk, parallel load on c4
.subckt demux4 d clk c4 c2 q3 q2 q1 q0 vddd vss
ain [d clk c4] [dd dclk dc4] sa_adc
as0 dd dclk null null s0 s0b sa_dff
as1 s0 dclk null null s1 s1b sa_dff
as2 s1 dclk null null s2 s2b sa_dff
as3 s2 dclk null null s3 s3b sa_dff
al0 s3 dc4 null null l0 l0b sa_dff
al1 s2 dc4 null null l1 l1b sa_dff
al2 s1 dc4 null null l2 l2b sa_dff
al3 s0 dc4 null null l3 l3b sa_dff
aout [l0 l1 l2 l3] [q0 q1 q2 q3] sa_dac
.ends demux4
