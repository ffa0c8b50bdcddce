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

.csparam vsupply={vdd}

.control
set noaskquit
let half = vsupply / 2

* build the hold probe
* Each probe is a small circuit of its own, so its short transients cost little. Both take
* dclk from clk_buf and load it as the lane does.
echo "building the hold probe"
circbyline * demux4 hold probe
circbyline .include ./header.spice
circbyline .include ./cells.spice
circbyline Vss vss 0 0
circbyline Vdd vdd vss {vdd}
circbyline Vip pin vss sin({vdd-0.15} 0.1 8g 36p)
circbyline Vin nin vss sin({vdd-0.15} -0.1 8g 36p)
circbyline Xbuf pin nin clk_d clk_db dclk dclkb vdd vss clk_buf
* stand in for the slicer clocks and the other blocks on dclk and dclkb
circbyline Nsp sp clk_d vdd vdd pmos_slvt l=20n nfin=8
circbyline Nsn sp clk_d vss vss nmos_slvt l=20n nfin=10
circbyline Nsbp sn clk_db vdd vdd pmos_slvt l=20n nfin=8
circbyline Nsbn sn clk_db vss vss nmos_slvt l=20n nfin=10
circbyline Nkp kp dclk vdd vdd pmos_lvt l=20n nfin=6
circbyline Nkn kp dclk vss vss nmos_lvt l=20n nfin=10
circbyline Nkbp kn dclkb vdd vdd pmos_lvt l=20n nfin=8
circbyline Nkbn kn dclkb vss vss nmos_lvt l=20n nfin=14
* drive d like the slicer's latch
circbyline Vdp dp vss pwl(0 0 1n 0)
circbyline Ndp1 dn dp vdd vdd pmos_lvt l=20n nfin=1
circbyline Ndn1 dn dp vss vss nmos_lvt l=20n nfin=1
circbyline Ndp2 d dn vdd vdd pmos_slvt l=20n nfin=3
circbyline Ndn2 d dn vss vss nmos_slvt l=20n nfin=3
circbyline Xp d dclk vss vss q3 q2 q1 q0 vdd vss demux4
circbyline Vtin tin vss 0
circbyline Xt1 tin tout1 vdd vss demux4_restore nf=1
circbyline Xt2 tin tout2 vdd vss demux4_restore nf=2
circbyline Cwsp sp vss {0.15f*wire}
circbyline Cwsn sn vss {0.15f*wire}
circbyline Cwkp kp vss {0.15f*wire}
circbyline Cwkn kn vss {0.15f*wire}
circbyline Cwdn dn vss {0.15f*wire}
circbyline Cwd d vss {0.15f*wire}
circbyline .end

* find the trip points of the restoring inverters
echo "sweeping the restoring inverters"
dc vtin 0 $&vsupply 0.5m
meas dc trip1 when v(tout1)=v(tin)
meas dc trip2 when v(tout2)=v(tin)
set trip1 = "$&trip1"
set trip2 = "$&trip2"
destroy all

* find three rising edges of dclk
echo "finding the probe clock edges"
tran 1p 500p 0 1p
meas tran edge0 when v(dclk)=$&half rise=1 td=100p
meas tran edge1 when v(dclk)=$&half rise=2 td=100p
meas tran edge2 when v(dclk)=$&half rise=3 td=100p
set edge0 = "$&edge0"
set edge1 = "$&edge1"
set edge2 = "$&edge2"
destroy all

* bisect on the data step after edge 1, falling then rising
* Edge 0 loads the opposite value, so a late capture shows at s0 before edge 2. The hold
* time is the earliest passing step, measured from dclk at the demux4 pin. The search
* starts 70 ps before edge 1, where the value to be sampled lasts only 10 ps and fails.
let e0 = $edge0
let e1 = $edge1
let e2 = $edge2
let holds = vector(2)
foreach polarity 0 1
  let v0 = vsupply * (1 - $polarity)
  let v1 = vsupply * $polarity
  let low = -70e-12
  let high = 20e-12
  let passed = 0
  let failed = 0
  let step = 0
  while step < 7
    let middle = (low + high) / 2
    let ta = e0 + 40e-12
    let tb = ta + 5e-12
    let tc = e1 + middle
    let td = tc + 5e-12
    let stop = e2 - 2e-12
    let at = e2 - 5e-12
    alter @vdp[pwl] = [ 0 $&v1 $&ta $&v1 $&tb $&v0 $&tc $&v0 $&td $&v1 1n $&v1 ]
    tran 1p $&stop 0 1p
    meas tran level find v(xp.s0) at=$&at
    meas tran dstep when v(d)=$&half cross=last
    set level = "$&level"
    set dstep = "$&dstep"
    destroy all
    if abs($level - v0) < 0.1 * vsupply
      let high = middle
      let passed = 1
      let holds[$polarity] = $dstep - e1
    else
      let low = middle
      let failed = 1
    end
    let step = step + 1
  end
  if failed = 0
    echo "Error: the first flop never failed in the hold search"
  end
  if passed = 0
    echo "Error: the first flop never passed in the hold search"
  end
  let shown = holds[$polarity] * 1e12
  echo "hold time with data leaving $&v0 V: $&shown ps"
end
let hold0 = holds[0]
let hold1 = holds[1]
set hold0 = "$&hold0"
set hold1 = "$&hold1"

* build the slicer probe
* The D0 slicer on clk_d feeds a demux4 on dclk, as in the lane, with its data step
* half a period from the sampling edge.
echo "building the slicer probe"
circbyline * slicer to demux4 probe
circbyline .include ./header.spice
circbyline .include ./cells.spice
circbyline Vss vss 0 0
circbyline Vdd vdd vss {vdd}
circbyline Vip pin vss sin({vdd-0.15} 0.1 8g 36p)
circbyline Vin nin vss sin({vdd-0.15} -0.1 8g 36p)
circbyline Xbuf pin nin clk_d clk_db dclk dclkb vdd vss clk_buf
* stand in for the D1 slicer and the other blocks on dclk and dclkb
circbyline Nsbp sn clk_db vdd vdd pmos_slvt l=20n nfin=8
circbyline Nsbn sn clk_db vss vss nmos_slvt l=20n nfin=10
circbyline Nkp kp dclk vdd vdd pmos_lvt l=20n nfin=6
circbyline Nkn kp dclk vss vss nmos_lvt l=20n nfin=10
circbyline Nkbp kn dclkb vdd vdd pmos_lvt l=20n nfin=8
circbyline Nkbn kn dclkb vss vss nmos_lvt l=20n nfin=14
circbyline Vpd pd vss pwl(0p {vdd} 120p {vdd} 130p {0} 370p {0} 380p {vdd} 620p {vdd} 630p {0} 745p {0} 755p {vdd} 870p {vdd} 880p {0} 1245p {0} 1255p {vdd} 1495p {vdd} 1505p {0} 1620p {0} 1630p {vdd})
circbyline Vcm cm vss {vdd-0.185}
circbyline Vmid mid vss {vdd/2}
circbyline Vtrim trim vss {0.74*vdd}
circbyline Ep inp cm pd mid 0.3
circbyline En inn cm mid pd 0.3
circbyline Xd0 inp inn clk_d trim trim d0p d0n vdd vss strongarm
circbyline Xs d0p dclk vss vss q3 q2 q1 q0 vdd vss demux4
circbyline Cwsn sn vss {0.15f*wire}
circbyline Cwkp kp vss {0.15f*wire}
circbyline Cwkn kn vss {0.15f*wire}
circbyline Cwtrim trim vss {0.15f*wire}
circbyline .end

* time the slicer output from its own clock and from the demux4 clock
echo "running the slicer probe"
tran 1p 1.75n 0 1p
linearize
let ns = length(time)
let dts = time[1] - time[0]
let clkup = vector(20)
let dclkup = vector(20)
let steps = vector(20)
let nclk = 0
let ndclk = 0
let nsteps = 0
let d0p = v(d0p)
let clkd = v(clk_d)
let dclock = v(dclk)
let k = 1
while k < ns
  if clkd[k] >= half
    if clkd[k - 1] < half
      let clkup[nclk] = time[k - 1] + dts * (half - clkd[k - 1]) / (clkd[k] - clkd[k - 1])
      let nclk = nclk + 1
    end
  end
  if dclock[k] >= half
    if dclock[k - 1] < half
      let dclkup[ndclk] = time[k - 1] + dts * (half - dclock[k - 1]) / (dclock[k] - dclock[k - 1])
      let ndclk = ndclk + 1
    end
  end
  if (d0p[k] - half) * (d0p[k - 1] - half) < 0
    let steps[nsteps] = time[k - 1] + dts * (half - d0p[k - 1]) / (d0p[k] - d0p[k - 1])
    let nsteps = nsteps + 1
  end
  let k = k + 1
end

* take each output step from the slicer clock and dclk edges before it
let tcqmin = 1
let tcqmax = 0
let gapmin = 1
let counted = 0
let s = 0
while s < nsteps
  if steps[s] > 300e-12
    let p = nclk - 1
    while p > 0
      if clkup[p] < steps[s]
        break
      end
      let p = p - 1
    end
    let tcq = steps[s] - clkup[p]
    if tcq < tcqmin
      let tcqmin = tcq
    end
    if tcq > tcqmax
      let tcqmax = tcq
    end
    let p = ndclk - 1
    while p > 0
      if dclkup[p] < steps[s]
        break
      end
      let p = p - 1
    end
    let gap = steps[s] - dclkup[p]
    if gap < gapmin
      let gapmin = gap
    end
    let counted = counted + 1
  end
  let s = s + 1
end
if counted < 6
  echo "Error: the slicer probe saw $&counted output steps"
end

* measure each dclk edge against the nearest slicer clock edge
let skewmin = 1
let skewmax = -1
let p = 0
while p < ndclk
  if dclkup[p] > 300e-12
    let nearest = 1
    let q = 0
    while q < nclk
      if abs(dclkup[p] - clkup[q]) < abs(nearest)
        let nearest = dclkup[p] - clkup[q]
      end
      let q = q + 1
    end
    if nearest < skewmin
      let skewmin = nearest
    end
    if nearest > skewmax
      let skewmax = nearest
    end
  end
  let p = p + 1
end

* check that the first flop holds, before each edge, the slicer output before the last edge
let s0 = v(xs.s0)
let captureerrors = 0
let checked = 0
let p = 0
while p < ndclk - 1
  if dclkup[p] > 300e-12
    let i = floor((dclkup[p] - 10e-12) / dts)
    let want = d0p[i] gt half
    let i = floor((dclkup[p + 1] - 5e-12) / dts)
    let got = s0[i] gt half
    if got <> want
      let captureerrors = captureerrors + 1
    end
    let checked = checked + 1
  end
  let p = p + 1
end
set tcqmin = "$&tcqmin"
set tcqmax = "$&tcqmax"
set gapmin = "$&gapmin"
set skewmin = "$&skewmin"
set skewmax = "$&skewmax"
set captureerrors = "$&captureerrors"
set capturechecked = "$&checked"
destroy all

* run the bench
* The main circuit keeps its own clock drivers. With dclk from clk_buf, which sits at its
* trip point at the operating point, clkdiv's static toggles gave no operating point.
setcirc 3
save dclk dclkb c2 c4 din_0 din_1 ein eret q0_0 q1_0 q2_0 q3_0 q0_1 q1_1 q2_1 q3_1
save xdm0.sck xdm0.lck xdm0.s0 xdm0.s1 xdm0.s2 xdm0.s3 xdm1.sck xdm1.lck xdm1.s0 xdm1.s1 xdm1.s2 xdm1.s3
save xdm0.x0.qb xdm0.x1.qb xdm0.x2.qb xdm0.x3.qb xdm0.x4.qb xdm0.x5.qb xdm0.x6.qb xdm0.x7.qb
save xdm1.x0.qb xdm1.x1.qb xdm1.x2.qb xdm1.x3.qb xdm1.x4.qb xdm1.x5.qb xdm1.x6.qb xdm1.x7.qb
save xre.ck xre.qb
save vdiv vdiv#branch vre#branch vdm0#branch vdm1#branch
echo "running the transient"
tran 1p 10.5n 0 1p
linearize
let np = length(time)
let dt = time[1] - time[0]
let half = vsupply / 2
let tlast = time[np - 1]
if tlast < 10.4e-9
  echo "Error: transient stopped at $&tlast"
end

* find the clock, divider and flip-flop clock edges
echo "finding edges"
let sck0 = v(xdm0.sck)
let sck1 = v(xdm1.sck)
let lck0 = v(xdm0.lck)
let lck1 = v(xdm1.lck)
let ckre = v(xre.ck)
foreach sig dclk dclkb c2 c4 eret sck0 sck1 lck0 lck1 ckre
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

  * measure the gap between the load edge and the shift register transitions
  let lck = v(xdm{$m}.lck)
  let s0 = v(xdm{$m}.s0)
  let s1 = v(xdm{$m}.s1)
  let s2 = v(xdm{$m}.s2)
  let s3 = v(xdm{$m}.s3)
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

* time the retime output from its clock
let retcqmin = 1
foreach direction up down
  let steps = {$direction}_eret
  let nsteps = n{$direction}_eret
  let s = 0
  while s < nsteps
    let t = steps[s]
    if t > 1e-9
      let p = nup_dclk - 1
      while p > 0
        if up_dclk[p] < t
          break
        end
        let p = p - 1
      end
      if t - up_dclk[p] < retcqmin
        let retcqmin = t - up_dclk[p]
      end
    end
    let s = s + 1
  end
end

* find the worst level at each restoring inverter input between its clock edges
* A window runs from just before one rising edge to just before the next. Where the
* input switches, only the part after it settles within a tenth of the supply counts.
echo "checking the dynamic nodes"
let trip1 = $trip1
let trip2 = $trip2
let marginmin = 1
let droopmax = 0
foreach m 0 1 2
  foreach f 0 1 2 3 4 5 6 7
    let used = 1
    if $m = 2
      if $f > 0
        let used = 0
      else
        let qb = v(xre.qb)
        let edges = up_ckre
        let nedges = nup_ckre
        let trip = trip2
      end
    else
      let qb = v(xdm{$m}.x{$f}.qb)
      if $f < 4
        let edges = up_sck{$m}
        let nedges = nup_sck{$m}
        let trip = trip1
      else
        let edges = up_lck{$m}
        let nedges = nup_lck{$m}
        let trip = trip2
      end
    end
    if used
      let lowest = vsupply
      let highest = 0
      let j = 0
      while j < nedges - 1
        if edges[j] > 1e-9
          let ia = floor((edges[j] - 5e-12) / dt)
          let ib = floor((edges[j + 1] - 5e-12) / dt)
          let high = qb[ib] gt trip
          let was = qb[ia] gt trip
          if was <> high
            while ia < ib
              if high
                if qb[ia] > 0.9 * vsupply
                  break
                end
              else
                if qb[ia] < 0.1 * vsupply
                  break
                end
              end
              let ia = ia + 1
            end
          end
          if high
            let level = vecmin(qb[ia, ib])
            if level < lowest
              let lowest = level
            end
          else
            let level = vecmax(qb[ia, ib])
            if level > highest
              let highest = level
            end
          end
        end
        let j = j + 1
      end
      let margin = lowest - trip
      if trip - highest < margin
        let margin = trip - highest
      end
      if margin < marginmin
        let marginmin = margin
      end
      if vsupply - lowest > droopmax
        let droopmax = vsupply - lowest
      end
      if highest > droopmax
        let droopmax = highest
      end
      echo "block $m flop $f: high held at $&lowest V or above, low at $&highest V or below, trip $&trip V"
    end
  end
end

* average the supply currents over the checked words
let ia = floor(up_c4[first] / dt)
let ib = floor(up_c4[last] / dt)
let idiv = -mean(i(vdiv)[ia, ib]) * 1e6
let ire = -mean(i(vre)[ia, ib]) * 1e6
let idm = -(mean(i(vdm0)[ia, ib]) + mean(i(vdm1)[ia, ib])) * 1e6 / 2

* combine the hold figures
let hold = $hold0
if $hold1 > hold
  let hold = $hold1
end
let tcqmin = $tcqmin
let tcqmax = $tcqmax
let gapmin = $gapmin
let skewmin = $skewmin
let skewmax = $skewmax
let captureerrors = $captureerrors
let capturechecked = $capturechecked
let holdps = hold * 1e12
let tminps = tmin * 1e12
let tmaxps = tmax * 1e12
let setupps = setupmin * 1e12
let loadholdps = holdmin * 1e12
let nlines = nwords * 8
let tcqminps = tcqmin * 1e12
let tcqmaxps = tcqmax * 1e12
let skewminps = skewmin * 1e12
let skewmaxps = skewmax * 1e12
let slicermarginps = (gapmin - hold) * 1e12
let retcqps = retcqmin * 1e12
let retimemarginps = (retcqmin - hold) * 1e12
let marginmv = marginmin * 1000
let droopmv = droopmax * 1000

echo "divide_ok = $&divok"
echo "demux_errors = $&errors"
echo "demux_lines_checked = $&nlines"
echo "retime_errors = $&rterrors"
echo "demux_tco_min_ps = $&tminps"
echo "demux_tco_max_ps = $&tmaxps"
echo "c4_lag_ps = $&lagps"
echo "load_setup_ps = $&setupps"
echo "load_hold_ps = $&loadholdps"
echo "slicer_tco_min_ps = $&tcqminps"
echo "slicer_tco_max_ps = $&tcqmaxps"
echo "driver_skew_min_ps = $&skewminps"
echo "driver_skew_max_ps = $&skewmaxps"
echo "flop_hold_ps = $&holdps"
echo "slicer_capture_errors = $&captureerrors"
echo "slicer_captures_checked = $&capturechecked"
echo "slicer_hold_margin_ps = $&slicermarginps"
echo "retime_tco_min_ps = $&retcqps"
echo "retime_hold_margin_ps = $&retimemarginps"
echo "trip_v = $&trip1"
echo "dynamic_margin_mv = $&marginmv"
echo "dynamic_droop_mv = $&droopmv"
echo "clkdiv_ua = $&idiv"
echo "retime_ua = $&ire"
echo "demux4_ua = $&idm"

* report the CPU time of this run
shell python3 -c "import os; stat = lambda pid: open('/proc/%s/stat' % pid).read(); pid = os.getppid(); pid = pid if '(ngspice)' in stat(pid) else stat(pid).rsplit(')')[-1].split()[1]; fields = stat(pid).rsplit(')')[-1].split(); print(); print('cpu_s = %.1f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end
