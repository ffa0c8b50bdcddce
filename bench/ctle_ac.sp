ctle and gain stage ac

* wire and passive spread of this run, printed with the figures
.csparam wire_load={wire}
.csparam resistor_scale={rscale}
.csparam capacitor_scale={cscale}

* supply, with a sense source per block
vdda vdda 0 {vdd}
vsbias vdda sbias 0
vsterm vdda sterm 0
vsctle1 vdda sctle1 0
vsctle2 vdda sctle2 0
vscml vdda scml 0

* bias and controls, code 3 first
xbias nb_fe nb_pi sbias 0 bias_gen
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}
* Each stage's code pins are tied through 1 kohm, as the lane ties them for the
* logic's output cells; the two sources set the level of both stages' ties.
rk1b1 b1 k1b1 1k
rk1b0 b0 k1b0 1k
rk2b1 b1 k2b1 1k
rk2b0 b0 k2b0 1k
vcal cal 0 0

* differential source, 50 ohm per side, AC coupled as on the board
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5
rsp srcp ap 50
rsn srcn an 50
cbp ap padp 10n
cbn an padn 10n

* front end chain
xterm padp padn inp inn vcm sterm 0 rx_term
xctle1 inp inn c1p c1n k1b1 k1b0 cal nb_fe sctle1 0 ctle
xctle2 c1p c1n c2p c2n k2b1 k2b0 0 nb_fe sctle2 0 ctle
xcml c2p c2n outp outn cal nb_fe scml 0 cml_gain

* four slicer pairs per output
nlp1 0 outp 0 0 nmos_lvt l=20n nfin=8
nlp2 0 outp 0 0 nmos_lvt l=20n nfin=8
nlp3 0 outp 0 0 nmos_lvt l=20n nfin=8
nlp4 0 outp 0 0 nmos_lvt l=20n nfin=8
nln1 0 outn 0 0 nmos_lvt l=20n nfin=8
nln2 0 outn 0 0 nmos_lvt l=20n nfin=8
nln3 0 outn 0 0 nmos_lvt l=20n nfin=8
nln4 0 outn 0 0 nmos_lvt l=20n nfin=8

.control
* run conditions
print wire_load resistor_scale capacitor_scale
* operating point, currents and common modes
op
let i_bias_ma = 1000*i(vsbias)
let i_term_ma = 1000*i(vsterm)
let i_ctle1_ma = 1000*i(vsctle1)
let i_ctle2_ma = 1000*i(vsctle2)
let i_cml_ma = 1000*i(vscml)
let vcm_v = v(vcm)
let ctle1_cm_v = (v(c1p)+v(c1n))/2
let ctle2_cm_v = (v(c2p)+v(c2n))/2
let cml_cm_v = (v(outp)+v(outn))/2
print i_bias_ma i_term_ma i_ctle1_ma i_ctle2_ma i_cml_ma
print vcm_v ctle1_cm_v ctle2_cm_v cml_cm_v

* code 3, gains per stage
* The low-frequency reference is 100 MHz, above the offset loop's corner (which also
* acts on the second stage's output) and a decade below the CTLE zero.
ac dec 20 1e5 2e10
let pad = v(padp)-v(padn)
* the first CTLE's gain from the termination taps that drive its gates
let g1 = mag((v(c1p)-v(c1n))/(v(inp)-v(inn)))
let g2 = mag((v(c2p)-v(c2n))/(v(c1p)-v(c1n)))
let g3 = mag((v(outp)-v(outn))/(v(c2p)-v(c2n)))
let gc = mag((v(c2p)-v(c2n))/pad)
meas ac gain_ctle1_8g find g1 at=8e9
meas ac gain_ctle2_8g find g2 at=8e9
meas ac gain_cml_8g find g3 at=8e9
meas ac top_hf find gc at=8e9
meas ac top_dc find gc at=1e8
let boost_top_db = db(top_hf/top_dc)
print boost_top_db

* code 0
alter vb1 dc=0
alter vb0 dc=0
ac dec 20 1e5 2e10
let pad = v(padp)-v(padn)
let gc = mag((v(c2p)-v(c2n))/pad)
meas ac low_hf find gc at=8e9
meas ac low_dc find gc at=1e8
let boost_low_db = db(low_hf/low_dc)
print boost_low_db
* effort counts and analysis CPU seconds
rusage time totiter traniter tranpoints equations
.endc
.end
