offset loop

* wire and passive spread of this run, printed with the figures
.csparam wire_load={wire}
.csparam resistor_scale={rscale}
.csparam capacitor_scale={cscale}

* input-pair offsets, 12 mV sigma drawn with numpy default_rng(1) in this order
* The lane bench replaces them with the lane seed.
.param dv_c1p=0.0041 dv_c1n=0.0099 dv_c2p=0.0040 dv_c2n=-0.0156
.param dv_gp=0.0109 dv_gn=0.0054 dv_ip=-0.0064 dv_in=0.0070

* supply, bias and controls
vdda vdda 0 {vdd}
xbias nb_fe nb_pi vdda 0 bias_gen
vb1 b1 0 0
vb0 b0 0 0
* Each stage's code pins are tied through 1 kohm, as the lane ties them for the
* logic's output cells; the two sources set the level of both stages' ties.
rk1b1 b1 k1b1 1k
rk1b0 b0 k1b0 1k
rk2b1 b1 k2b1 1k
rk2b0 b0 k2b0 1k
vcal cal 0 0

* zero differential input through 50 ohm per side, AC coupled
vsp srcp 0 0
vsn srcn 0 0
rsp srcp ap 50
rsn srcn an 50
cbp ap padp 10n
cbn an padn 10n

* front end chain with the offsets
xterm padp padn inp inn vcm vdda 0 rx_term
xctle1 inp inn c1p c1n k1b1 k1b0 cal nb_fe vdda 0 ctle dvp={dv_c1p} dvn={dv_c1n}
xctle2 c1p c1n c2p c2n k2b1 k2b0 0 nb_fe vdda 0 ctle dvp={dv_c2p} dvn={dv_c2n}
xcml c2p c2n outp outn cal nb_fe vdda 0 cml_gain dvp={dv_gp} dvn={dv_gn} dvip={dv_ip} dvin={dv_in}

* four slicer pairs per output
nlp1 0 outp 0 0 nmos_lvt l=20n nfin=8
nlp2 0 outp 0 0 nmos_lvt l=20n nfin=8
nlp3 0 outp 0 0 nmos_lvt l=20n nfin=8
nlp4 0 outp 0 0 nmos_lvt l=20n nfin=8
nln1 0 outn 0 0 nmos_lvt l=20n nfin=8
nln2 0 outn 0 0 nmos_lvt l=20n nfin=8
nln3 0 outn 0 0 nmos_lvt l=20n nfin=8
nln4 0 outn 0 0 nmos_lvt l=20n nfin=8

* test current across the outputs; the loop suppresses it below its corner
iprobe outp outn dc 0 ac 1u

.control
* run conditions
print wire_load resistor_scale capacitor_scale
op
let high = v(vdda)
set high = "$&high"

* code 0, cal released
op
let offset = 1000*(v(outp)-v(outn))
set out0 = "$&offset"
ac dec 40 1e3 1e9
let z = mag(v(outp)-v(outn))
meas ac zmid find z at=1e8
meas ac zdc find z at=1e3
let zn = z/zmid
let f = frequency
let k = 0
let corner = 0
while k < length(zn)
  if zn[k] > 0.7071
    let corner = real(f[k])
    break
  end
  let k = k + 1
end
set fc0 = "$&corner"
let loopgain = zmid/zdc - 1
set lg0 = "$&loopgain"

* code 0, cal asserted
alter vcal dc=$high
op
let offset = 1000*(v(outp)-v(outn))
set out0c = "$&offset"
ac dec 40 1e3 1e9
let z = mag(v(outp)-v(outn))
meas ac zmid find z at=1e8
meas ac zdc find z at=1e3
let zn = z/zmid
let f = frequency
let k = 0
let corner = 0
while k < length(zn)
  if zn[k] > 0.7071
    let corner = real(f[k])
    break
  end
  let k = k + 1
end
set fcc = "$&corner"
let loopgain = zmid/zdc - 1
set lgc = "$&loopgain"

* code 3, cal asserted
alter vb1 dc=$high
alter vb0 dc=$high
op
let offset = 1000*(v(outp)-v(outn))
set out3c = "$&offset"

* code 3, cal released
alter vcal dc=0
op
let offset = 1000*(v(outp)-v(outn))
set out3 = "$&offset"
ac dec 40 1e3 1e9
let z = mag(v(outp)-v(outn))
meas ac zmid find z at=1e8
meas ac zdc find z at=1e3
let zn = z/zmid
let f = frequency
let k = 0
let corner = 0
while k < length(zn)
  if zn[k] > 0.7071
    let corner = real(f[k])
    break
  end
  let k = k + 1
end
set fc3 = "$&corner"
let loopgain = zmid/zdc - 1
set lg3 = "$&loopgain"

* report offsets, shift and loop figures
let out_code0_mv = $out0
let out_code0_cal_mv = $out0c
let out_code3_mv = $out3
let out_code3_cal_mv = $out3c
let cal_shift_mv = abs($out0 - $out0c)
if abs($out3 - $out3c) > cal_shift_mv
  let cal_shift_mv = abs($out3 - $out3c)
end
let loop_corner_code0_mhz = $fc0/1e6
let loop_corner_code3_mhz = $fc3/1e6
let loop_corner_cal_mhz = $fcc/1e6
let loop_corner_mhz = loop_corner_code0_mhz
if loop_corner_code3_mhz < loop_corner_mhz
  let loop_corner_mhz = loop_corner_code3_mhz
end
let loop_gain_code0 = $lg0
let loop_gain_code3 = $lg3
let loop_gain_cal = $lgc
print out_code0_mv out_code0_cal_mv out_code3_mv out_code3_cal_mv
print cal_shift_mv
print loop_corner_mhz loop_corner_code0_mhz loop_corner_code3_mhz loop_corner_cal_mhz
print loop_gain_code0 loop_gain_code3 loop_gain_cal
* effort counts and analysis CPU seconds
rusage time totiter traniter tranpoints equations
.endc
.end
