* clkdiv, retime and demux4 testbench

* define the bench inverter
.subckt bench_inv in out vdd vss np=2 nn=2
Np out in vdd vdd pmos_lvt l=20n nfin={np}
Nn out in vss vss nmos_lvt l=20n nfin={nn}
.ends bench_inv

* power each block from its own supply
Vss vss 0 0
Vbench vbench vss {vdd}
Vdiv vdiv vss {vdd}
Vre vre vss {vdd}
Vdm0 vdm0 vss {vdd}
Vdm1 vdm1 vss {vdd}

* drive dclk and dclkb at 8 GHz with real edges
Vck ck vss pulse(0 {vdd} 50p 10p 10p 52.5p 125p)
Vckb ckb vss pulse({vdd} 0 50p 10p 10p 52.5p 125p)
Xck1 ck ckn vbench vss bench_inv np=3 nn=3
Xck2 ckn dclk vbench vss bench_inv np=10 nn=10
Xckb1 ckb ckbn vbench vss bench_inv np=3 nn=3
Xckb2 ckbn dclkb vbench vss bench_inv np=10 nn=10

* launch D0 and D1 about 30 ps after their clock edge and E0 half a UI after D0
Vpd0 pd0 vss pwl(0p {vdd} 835p {vdd} 845p {0} 960p {0} 970p {vdd} 1585p {vdd} 1595p {0} 
+ 1835p {0} 1845p {vdd} 2335p {vdd} 2345p {0} 2460p {0} 2470p {vdd} 2585p {vdd} 2595p {0} 
+ 2710p {0} 2720p {vdd} 3085p {vdd} 3095p {0} 3585p {0} 3595p {vdd} 3835p {vdd} 3845p {0} 
+ 3960p {0} 3970p {vdd} 4335p {vdd} 4345p {0} 4460p {0} 4470p {vdd} 4585p {vdd} 4595p {0} 
+ 4835p {0} 4845p {vdd} 5085p {vdd} 5095p {0} 5460p {0} 5470p {vdd} 5585p {vdd} 5595p {0} 
+ 5710p {0} 5720p {vdd} 5835p {vdd} 5845p {0} 5960p {0} 5970p {vdd} 6210p {vdd} 6220p {0} 
+ 6835p {0} 6845p {vdd} 6960p {vdd} 6970p {0} 7085p {0} 7095p {vdd} 7585p {vdd} 7595p {0} 
+ 7960p {0} 7970p {vdd} 8335p {vdd} 8345p {0} 8460p {0} 8470p {vdd} 8710p {vdd} 8720p {0} 
+ 8835p {0} 8845p {vdd} 9085p {vdd} 9095p {0} 9335p {0} 9345p {vdd} 9460p {vdd} 9470p {0} 
+ 9710p {0} 9720p {vdd} 9835p {vdd} 9845p {0} 9960p {0} 9970p {vdd} 10085p {vdd} 
+ 10095p {0} 10335p {0} 10345p {vdd} 10460p {vdd} 10470p {0} 10960p {0} 10970p {vdd} 
+ 11085p {vdd} 11095p {0} 11335p {0} 11345p {vdd} 11710p {vdd} 11720p {0} 11960p {0} 
+ 11970p {vdd} 12085p {vdd} 12095p {0} 12210p {0} 12220p {vdd} 12460p {vdd} 12470p {0})
Vpd1 pd1 vss pwl(0p {0} 272.5p {0} 282.5p {vdd} 647.5p {vdd} 657.5p {0} 1147.5p {0} 
+ 1157.5p {vdd} 1397.5p {vdd} 1407.5p {0} 1522.5p {0} 1532.5p {vdd} 1897.5p {vdd} 
+ 1907.5p {0} 2022.5p {0} 2032.5p {vdd} 2147.5p {vdd} 2157.5p {0} 2397.5p {0} 
+ 2407.5p {vdd} 2647.5p {vdd} 2657.5p {0} 3022.5p {0} 3032.5p {vdd} 3147.5p {vdd} 
+ 3157.5p {0} 3272.5p {0} 3282.5p {vdd} 3397.5p {vdd} 3407.5p {0} 3522.5p {0} 
+ 3532.5p {vdd} 3772.5p {vdd} 3782.5p {0} 4397.5p {0} 4407.5p {vdd} 4522.5p {vdd} 
+ 4532.5p {0} 4647.5p {0} 4657.5p {vdd} 5147.5p {vdd} 5157.5p {0} 5522.5p {0} 
+ 5532.5p {vdd} 5897.5p {vdd} 5907.5p {0} 6022.5p {0} 6032.5p {vdd} 6272.5p {vdd} 
+ 6282.5p {0} 6397.5p {0} 6407.5p {vdd} 6647.5p {vdd} 6657.5p {0} 6897.5p {0} 
+ 6907.5p {vdd} 7022.5p {vdd} 7032.5p {0} 7272.5p {0} 7282.5p {vdd} 7397.5p {vdd} 
+ 7407.5p {0} 7522.5p {0} 7532.5p {vdd} 7647.5p {vdd} 7657.5p {0} 7897.5p {0} 
+ 7907.5p {vdd} 8022.5p {vdd} 8032.5p {0} 8522.5p {0} 8532.5p {vdd} 8647.5p {vdd} 
+ 8657.5p {0} 8897.5p {0} 8907.5p {vdd} 9272.5p {vdd} 9282.5p {0} 9522.5p {0} 
+ 9532.5p {vdd} 9647.5p {vdd} 9657.5p {0} 9772.5p {0} 9782.5p {vdd} 10022.5p {vdd} 
+ 10032.5p {0} 10147.5p {0} 10157.5p {vdd} 10272.5p {vdd} 10282.5p {0} 10647.5p {0} 
+ 10657.5p {vdd} 10772.5p {vdd} 10782.5p {0} 11147.5p {0} 11157.5p {vdd} 11397.5p {vdd} 
+ 11407.5p {0} 11647.5p {0} 11657.5p {vdd} 11897.5p {vdd} 11907.5p {0} 12022.5p {0} 
+ 12032.5p {vdd} 12147.5p {vdd} 12157.5p {0} 12272.5p {0} 12282.5p {vdd} 12397.5p {vdd} 
+ 12407.5p {0} 12522.5p {0} 12532.5p {vdd})
Vpe0 pe0 vss pwl(0p {0} 491p {0} 501p {vdd} 616p {vdd} 626p {0} 741p {0} 751p {vdd} 
+ 866p {vdd} 876p {0} 991p {0} 1001p {vdd} 1241p {vdd} 1251p {0} 1866p {0} 1876p {vdd} 
+ 1991p {vdd} 2001p {0} 2116p {0} 2126p {vdd} 2616p {vdd} 2626p {0} 2991p {0} 3001p {vdd} 
+ 3366p {vdd} 3376p {0} 3491p {0} 3501p {vdd} 3741p {vdd} 3751p {0} 3866p {0} 3876p {vdd} 
+ 4116p {vdd} 4126p {0} 4366p {0} 4376p {vdd} 4491p {vdd} 4501p {0} 4741p {0} 4751p {vdd} 
+ 4866p {vdd} 4876p {0} 4991p {0} 5001p {vdd} 5116p {vdd} 5126p {0} 5366p {0} 5376p {vdd} 
+ 5491p {vdd} 5501p {0} 5991p {0} 6001p {vdd} 6116p {vdd} 6126p {0} 6366p {0} 6376p {vdd} 
+ 6741p {vdd} 6751p {0} 6991p {0} 7001p {vdd} 7116p {vdd} 7126p {0} 7241p {0} 7251p {vdd} 
+ 7491p {vdd} 7501p {0} 7616p {0} 7626p {vdd} 7741p {vdd} 7751p {0} 8116p {0} 8126p {vdd} 
+ 8241p {vdd} 8251p {0} 8616p {0} 8626p {vdd} 8866p {vdd} 8876p {0} 9116p {0} 9126p {vdd} 
+ 9366p {vdd} 9376p {0} 9491p {0} 9501p {vdd} 9616p {vdd} 9626p {0} 9741p {0} 9751p {vdd} 
+ 9866p {vdd} 9876p {0} 9991p {0} 10001p {vdd} 10116p {vdd} 10126p {0} 10991p {0} 
+ 11001p {vdd} 11741p {vdd} 11751p {0} 11866p {0} 11876p {vdd} 12491p {vdd} 12501p {0})
Xpd0 pd0 din_0 vbench vss bench_inv
Xpd1 pd1 din_1 vbench vss bench_inv
Xpe0 pe0 ein vbench vss bench_inv

* place the blocks
Xdiv dclk dclkb c4 c4b c2 c2b vdiv vss clkdiv
Xre ein dclk eret vre vss retime
Xdm0 din_0 dclk c4 c2 q3_0 q2_0 q1_0 q0_0 vdm0 vss demux4
Xdm1 din_1 dclkb c4 c2 q3_1 q2_1 q1_1 q0_1 vdm1 vss demux4

* load c4 with the inputs of the two edge demux4 blocks and the logic
Xc4e0 c4 c4e0 vbench vss bench_inv np=3 nn=3
Xc4e1 c4 c4e1 vbench vss bench_inv np=3 nn=3
Cc4e0 c4e0 vss 1f
Cc4e1 c4e1 vss 1f
Cc4 c4 vss 5f
Cc4b c4b vss 5f
Cc2 c2 vss 1f
Cc2b c2b vss 1f

* load the lines with the logic and the retime with an edge demux4
Cq30 q3_0 vss 1f
Cq20 q2_0 vss 1f
Cq10 q1_0 vss 1f
Cq00 q0_0 vss 1f
Cq31 q3_1 vss 1f
Cq21 q2_1 vss 1f
Cq11 q1_1 vss 1f
Cq01 q0_1 vss 1f
Ceret eret vss 0.5f

* add wire load to the top-level nets
Cwdclk dclk vss {0.15f*wire}
Cwdclkb dclkb vss {0.15f*wire}
Cwc4 c4 vss {0.15f*wire}
Cwc4b c4b vss {0.15f*wire}
Cwc2 c2 vss {0.15f*wire}
Cwc2b c2b vss {0.15f*wire}
Cwd0 din_0 vss {0.15f*wire}
Cwd1 din_1 vss {0.15f*wire}
Cwein ein vss {0.15f*wire}
Cweret eret vss {0.15f*wire}

.control
set noaskquit
save dclk dclkb c2 c4 din_0 din_1 ein eret q0_0 q1_0 q2_0 q3_0 q0_1 q1_1 q2_1 q3_1
save xdm0.lck xdm0.tap0 xdm0.tap1 xdm0.tap2 xdm0.tap3 xdm1.lck xdm1.tap0 xdm1.tap1 xdm1.tap2 xdm1.tap3
save vdiv vdiv#branch vre#branch vdm0#branch vdm1#branch
echo "running the transient"
tran 1p 10.5n 0 1p
linearize
let np = length(time)
let dt = time[1] - time[0]
let half = v(vdiv)[0] / 2
let tlast = time[np - 1]
if tlast < 10.4e-9
  echo "Error: transient stopped at $&tlast"
end

* find the clock and divider edges
echo "finding edges"
foreach sig dclk dclkb c2 c4
  let wave = v($sig)
  let up = vector(100)
  let down = vector(100)
  let nup = 0
  let ndown = 0
  let k = 1
  while k < np
    if wave[k] >= half
      if wave[k - 1] < half
        let up[nup] = time[k - 1] + dt * (half - wave[k - 1]) / (wave[k] - wave[k - 1])
        let nup = nup + 1
      end
    else
      if wave[k - 1] >= half
        let down[ndown] = time[k - 1] + dt * (wave[k - 1] - half) / (wave[k - 1] - wave[k])
        let ndown = ndown + 1
      end
    end
    let k = k + 1
  end
  let up_$sig = up
  let nup_$sig = nup
  let down_$sig = down
  let ndown_$sig = ndown
end
echo "clk edges $&nup_dclk, c2 edges $&nup_c2, c4 edges $&nup_c4"

* count 4 clk edges and 2 c2 edges in every c4 period
let divok = 1
let j = 0
while j < nup_c4 - 1
  let count = 0
  let p = 0
  while p < nup_dclk
    if up_dclk[p] >= up_c4[j]
      if up_dclk[p] < up_c4[j + 1]
        let count = count + 1
      end
    end
    let p = p + 1
  end
  let count2 = 0
  let p = 0
  while p < nup_c2
    if up_c2[p] >= up_c4[j]
      if up_c2[p] < up_c4[j + 1]
        let count2 = count2 + 1
      end
    end
    let p = p + 1
  end
  if count <> 4
    let divok = 0
  end
  if count2 <> 2
    let divok = 0
  end
  let j = j + 1
end
if up_c4[0] - up_dclk[0] > 500e-12
  let divok = 0
end

* measure the c4 delay after the clk edge
let lag = up_c4[2] - up_dclk[0]
let lag = lag - 125e-12 * floor(lag / 125e-12)
let lagps = lag * 1e12

* skip the start-up words
let first = 3
let last = nup_c4 - 2
let fshift = 0
if down_c4[0] < up_c4[0]
  let fshift = 1
end
let nwords = last - first + 1

* check that the retime output after clk edge p holds its input at edge p - 1
echo "checking the retime"
let rterrors = 0
let ein = v(ein)
let eret = v(eret)
let p = 4
while p < nup_dclk
  let x = up_dclk[p - 1] / dt
  let i = floor(x)
  let want = (ein[i] + (ein[i + 1] - ein[i]) * (x - i)) gt half
  let x = up_dclk[p] / dt
  let i = floor(x)
  let got = (eret[i] + (eret[i + 1] - eret[i]) * (x - i)) gt half
  if got <> want
    let rterrors = rterrors + 1
  end
  let p = p + 1
end

* compare each line at the falling c4 edge with the stream sampled at the clock edges
echo "checking $&nwords words on each demux4"
let errors = 0
let tmin = 1
let tmax = 0
let setupmin = 1
let holdmin = 1
foreach m 0 1
  if $m = 0
    let edges = up_dclk
    let nedges = nup_dclk
  else
    let edges = up_dclkb
    let nedges = nup_dclkb
  end
  let din = v(din_{$m})
  let bits = vector(100)
  let p = 0
  while p < nedges
    let x = edges[p] / dt
    let i = floor(x)
    let bits[p] = (din[i] + (din[i + 1] - din[i]) * (x - i)) gt half
    let p = p + 1
  end

  foreach line 0 1 2 3
    let wave = v(q{$line}_{$m})
    let j = first
    while j <= last
      let tr = up_c4[j]
      let tf = down_c4[j + fshift]

      * end the word at the dclk edge that starts c4, or at the dclkb edge before it
      let pd = 0
      while pd < nup_dclk - 1
        if up_dclk[pd + 1] < tr
          let pd = pd + 1
        else
          break
        end
      end
      let tword = up_dclk[pd] + 31.25e-12
      let p = 0
      while p < nedges - 1
        if edges[p + 1] < tword
          let p = p + 1
        else
          break
        end
      end
      let want = bits[p - 3 + $line]
      let i = floor(tf / dt)
      let got = wave[i] gt half
      if got <> want
        let errors = errors + 1
      end

      * measure the clock-to-output delay where the line changed
      let i = floor(down_c4[j + fshift - 1] / dt)
      let was = wave[i] gt half
      if was <> got
        let k = floor(tr / dt)
        let kend = k + 250
        while k < kend
          if (wave[k] - half) * (wave[k + 1] - half) <= 0
            let delay = time[k] + dt * (half - wave[k]) / (wave[k + 1] - wave[k]) - tr
            if delay < tmin
              let tmin = delay
            end
            if delay > tmax
              let tmax = delay
            end
            break
          end
          let k = k + 1
        end
      end
      let j = j + 1
    end
  end

  * measure the gap between the load edge and the tap transitions
  let lck = v(xdm{$m}.lck)
  let s0 = v(xdm{$m}.tap0)
  let s1 = v(xdm{$m}.tap1)
  let s2 = v(xdm{$m}.tap2)
  let s3 = v(xdm{$m}.tap3)
  let j = first
  while j <= last
    let k = floor(up_c4[j] / dt)
    let kend = k + 100
    while k < kend
      if lck[k + 1] >= half
        if lck[k] < half
          break
        end
      end
      let k = k + 1
    end
    let kload = k
    let k = kload - 124
    while k < kload + 124
      let hit = 0
      if (s0[k] - half) * (s0[k + 1] - half) <= 0
        let hit = 1
      end
      if (s1[k] - half) * (s1[k + 1] - half) <= 0
        let hit = 1
      end
      if (s2[k] - half) * (s2[k + 1] - half) <= 0
        let hit = 1
      end
      if (s3[k] - half) * (s3[k + 1] - half) <= 0
        let hit = 1
      end
      if hit > 0
        let gap = (k - kload) * dt
        if gap < 0
          if -gap < setupmin
            let setupmin = -gap
          end
        else
          if gap < holdmin
            let holdmin = gap
          end
        end
      end
      let k = k + 1
    end
    let j = j + 1
  end
end

* average the supply currents over the checked words
let ia = floor(up_c4[first] / dt)
let ib = floor(up_c4[last] / dt)
let idiv = -mean(i(vdiv)[ia, ib]) * 1e6
let ire = -mean(i(vre)[ia, ib]) * 1e6
let idm = -(mean(i(vdm0)[ia, ib]) + mean(i(vdm1)[ia, ib])) * 1e6 / 2
let tminps = tmin * 1e12
let tmaxps = tmax * 1e12
let setupps = setupmin * 1e12
let holdps = holdmin * 1e12
let nlines = nwords * 8

echo "divide_ok = $&divok"
echo "demux_errors = $&errors"
echo "demux_lines_checked = $&nlines"
echo "retime_errors = $&rterrors"
echo "demux_tco_min_ps = $&tminps"
echo "demux_tco_max_ps = $&tmaxps"
echo "c4_lag_ps = $&lagps"
echo "load_setup_ps = $&setupps"
echo "load_hold_ps = $&holdps"
echo "clkdiv_ua = $&idiv"
echo "retime_ua = $&ire"
echo "demux4_ua = $&idm"
.endc

.end
