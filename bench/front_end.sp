front end compression and offset residual

* wire and passive spread of this run, printed with the figures
.csparam wire_load={wire}
.csparam resistor_scale={rscale}
.csparam capacitor_scale={cscale}

* input-pair offsets, 12 mV sigma drawn with numpy default_rng(1) in this order
.param dv_c1p=0.0041 dv_c1n=0.0099 dv_c2p=0.0040 dv_c2n=-0.0156
.param dv_gp=0.0109 dv_gn=0.0054 dv_ip=-0.0064 dv_in=0.0070

* supply, bias and controls
vdda vdda 0 {vdd}
xbias nb_fe nb_pi vdda 0 bias_gen
vk1b1 k1s1 0 0
vk1b0 k1s0 0 0
vk2b1 k2s1 0 0
vk2b0 k2s0 0 0
* code pins tied through 1 kohm, as the lane ties them for the logic's output cells
rk1b1 k1s1 k1b1 1k
rk1b0 k1s0 k1b0 1k
rk2b1 k2s1 k2b1 1k
rk2b0 k2s0 k2b0 1k
vcal cal 0 0

* differential pad voltage, zero through every operating point
vpad padp padn dc 0

* front end chain with the offsets
xterm padp padn inp inn vcm vdda 0 rx_term
xctle1 inp inn a1p a1n k1b1 k1b0 cal nb_fe vdda 0 ctle dvp={dv_c1p} dvn={dv_c1n}
xctle2 a1p a1n a2p a2n k2b1 k2b0 0 nb_fe vdda 0 ctle dvp={dv_c2p} dvn={dv_c2n}
xgain a2p a2n sp sn cal nb_fe vdda 0 cml_gain dvp={dv_gp} dvn={dv_gn} dvip={dv_ip} dvin={dv_in}

* four slicer pairs per output
nlp1 0 sp 0 0 nmos_lvt l=20n nfin=8
nlp2 0 sp 0 0 nmos_lvt l=20n nfin=8
nlp3 0 sp 0 0 nmos_lvt l=20n nfin=8
nlp4 0 sp 0 0 nmos_lvt l=20n nfin=8
nln1 0 sn 0 0 nmos_lvt l=20n nfin=8
nln2 0 sn 0 0 nmos_lvt l=20n nfin=8
nln3 0 sn 0 0 nmos_lvt l=20n nfin=8
nln4 0 sn 0 0 nmos_lvt l=20n nfin=8

* integrator output hold, open (1e12) or a short
vhold hold 0 dc 0
rhold hold xgain.vo 1e12

.control
* run conditions
print wire_load resistor_scale capacitor_scale
op
let high = v(vdda)
set high = "$&high"

* 1 dB compression input of each code pair, loop held
* The sweep ends at 800 mVppd. A pair that stays within 1 dB up to the end
* is given the sweep end, since its compression input lies beyond it.
set sweep_end = 0.4
set worst = 1e9
foreach c1 0 1 2 3
  foreach c2 0 1 2 3
    let code1 = $c1
    let code2 = $c2
    let v11 = $high*floor(code1/2)
    let v10 = $high*(code1 - 2*floor(code1/2))
    let v21 = $high*floor(code2/2)
    let v20 = $high*(code2 - 2*floor(code2/2))
    alter vk1b1 dc = v11
    alter vk1b0 dc = v10
    alter vk2b1 dc = v21
    alter vk2b0 dc = v20

    * settle the loop, then hold it
    * Newton alone diverges from nothing, so source stepping starts at once.
    alter rhold = 1e12
    option noopiter gminsteps=0
    op
    option noopiter=0
    let settled = v(xgain.vo)
    alter vhold dc = settled
    alter rhold = 1e-3

    * sweep the pads and find where the gain falls 1 dB under its slope at zero
    dc vpad -$sweep_end $sweep_end 0.01
    let x = v(padp)-v(padn)
    let y = v(a2p)-v(a2n)
    let mid = (length(x)-1)/2
    let slope = (y[mid+1]-y[mid-1])/(x[mid+1]-x[mid-1])
    let input = 2*x[length(x)-1]
    let previous = 1
    let previous_x = 0
    let k = 1
    while k <= mid
      let up = (y[mid+k]-y[mid])/(slope*(x[mid+k]-x[mid]))
      let down = (y[mid-k]-y[mid])/(slope*(x[mid-k]-x[mid]))
      let ratio = up
      if down < ratio
        let ratio = down
      end
      if ratio < 0.891251
        let input = 2*(previous_x + (x[mid+k]-previous_x)*(previous-0.891251)/(previous-ratio))
        break
      end
      let previous = ratio
      let previous_x = x[mid+k]
      let k = k + 1
    end
    let input_mvppd = 1000*input
    echo pair $c1 $c2 slope $&slope compression $&input_mvppd mVppd
    if input_mvppd < $worst
      set worst = "$&input_mvppd"
    end
  end
end
alter rhold = 1e12

* offset residual at the gain stage's output, loop free
* Case 0 sets no CTLE offset. Cases 1 to 4 set a pair difference of 51 mV (three
* sigma) on both CTLE stages, signs ++, +-, -+ and --. The gain stage and the
* integrator keep the offsets above.
foreach code 0 3
  let code1 = $code
  let v1 = $high*floor(code1/2)
  let v0 = $high*(code1 - 2*floor(code1/2))
  alter vk1b1 dc = v1
  alter vk1b0 dc = v0
  alter vk2b1 dc = v1
  alter vk2b0 dc = v0
  foreach case 0 1 2 3 4
    let index = $case - 1
    let sign1 = 1 - 2*floor(index/2)
    let sign2 = 1 - 2*(index - 2*floor(index/2))
    if $case = 0
      let sign1 = 0
      let sign2 = 0
    end
    let half1 = 0.0255*sign1
    let half2 = 0.0255*sign2
    let minus1 = -half1
    let minus2 = -half2
    alter @n.xctle1.n1[delvtrand] = half1
    alter @n.xctle1.n2[delvtrand] = minus1
    alter @n.xctle2.n1[delvtrand] = half2
    alter @n.xctle2.n2[delvtrand] = minus2
    option noopiter gminsteps=0
    op
    option noopiter=0
    let residual = 1000*(v(sp)-v(sn))
    let held = v(xgain.vo)
    set residual$code$case = "$&residual"
    echo residual code $code case $case $&residual mV, integrator output $&held V
  end
end

* report compression and residuals
let compression_mvppd = $worst
let residual_00_mv = $residual00
let residual_00_pp_mv = $residual01
let residual_00_pn_mv = $residual02
let residual_00_np_mv = $residual03
let residual_00_nn_mv = $residual04
let residual_33_mv = $residual30
let residual_33_pp_mv = $residual31
let residual_33_pn_mv = $residual32
let residual_33_np_mv = $residual33
let residual_33_nn_mv = $residual34
compose cases values $residual01 $residual02 $residual03 $residual04 $residual31 $residual32 $residual33 $residual34
compose bases values $residual00 $residual00 $residual00 $residual00 $residual30 $residual30 $residual30 $residual30
let residual_rise_mv = vecmax(abs(cases - bases))
print compression_mvppd residual_rise_mv
print residual_00_mv residual_00_pp_mv residual_00_pn_mv residual_00_np_mv residual_00_nn_mv
print residual_33_mv residual_33_pp_mv residual_33_pn_mv residual_33_np_mv residual_33_nn_mv

* effort counts and analysis CPU seconds
rusage time totiter traniter tranpoints equations
.endc
.end
