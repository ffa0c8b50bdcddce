Slicer offset and trim step
.param dvp=0 dvn=0 dvtp=0 dvtn=0
.param code=32
* CML output common mode and load resistance
.param vcm='vdd-0.185'
.param rsource=400

.csparam vsupply={vdd}
.csparam vcommon={vcm}
.csparam codeset={code}

* supply
Vddd vddd 0 {vdd}

* clock, precharged at the operating point
Vclock clkin 0 pulse({vdd} 0 25p 25p 25p 37.5p 125p)
Nclkp clk clkin vddd vddd pmos_slvt l=20n nfin=2
Nclkn clk clkin 0 0 nmos_slvt l=20n nfin=2

* differential input from a CML-like source
Vinp srcp 0 {vcm}
Vinn srcn 0 {vcm}
Rsp srcp inp {rsource}
Rsn srcn inn {rsource}

* trim code
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

Xslicer inp inn clk trp trn outp outn vddd 0 strongarm dvp={dvp} dvn={dvn} dvtp={dvtp} dvtn={dvtn}
Xtrim t5 t4 t3 t2 t1 t0 trp trn vddd 0 trim_dac

* flip-flop input load
Cloadp outp 0 1f
Cloadn outn 0 1f
Nlpp lp outp vddd vddd pmos_slvt l=20n nfin=2
Nlpn lp outp 0 0 nmos_slvt l=20n nfin=2
Nlnp ln outn vddd vddd pmos_slvt l=20n nfin=2
Nlnn ln outn 0 0 nmos_slvt l=20n nfin=2

.control
set noaskquit

* codes to visit: 32 first, then the given one, 28, 36, 0 and 63
let codes = vector(6)
let codes[0] = 32
let codes[1] = codeset
let codes[2] = 28
let codes[3] = 36
let codes[4] = 0
let codes[5] = 63
let offsets = vector(6)
let bit = vector(6)

let index = 0
while index < 6
  let c = codes[index]
  if index = 1 & c = 32
    let offsets[1] = offsets[0]
    let index = index + 1
    continue
  end

  * set the code bits
  let b = 0
  while b < 6
    let bit[b] = floor(c/(2^b)) - 2*floor(c/(2^(b+1)))
    let b = b + 1
  end
  let level = vsupply*bit[5]
  alter vt5 dc = level
  let level = vsupply*bit[4]
  alter vt4 dc = level
  let level = vsupply*bit[3]
  alter vt3 dc = level
  let level = vsupply*bit[2]
  alter vt2 dc = level
  let level = vsupply*bit[1]
  alter vt1 dc = level
  let level = vsupply*bit[0]
  alter vt0 dc = level

  * search window around the expected threshold
  if index = 0
    let centre = 0
    let half = 0.25
    let count = 13
  else
    let centre = offsets[0]/1000 + (c - 32)*0.0035
    let half = 0.04
    let count = 10
  end

  * bisect on the differential input, widening once if the answer sits on an edge
  let attempt = 0
  while attempt < 2
    let low = centre - half
    let high = centre + half
    let step = 0
    while step < count
      let middle = (low + high)/2
      let level = vcommon + middle/2
      alter vinp dc = level
      let level = vcommon - middle/2
      alter vinn dc = level
      tran 1p 400p
      let last = length(time) - 1
      let decision = v(outp)[last] - v(outn)[last]
      if decision > 0
        let high = middle
      else
        let low = middle
      end
      destroy all
      let step = step + 1
    end
    let margin = 4*half/(2^count)
    if low > centre - half + margin & high < centre + half - margin
      break
    end
    let half = 4*half
    let count = count + 2
    let attempt = attempt + 1
  end
  if attempt = 2
    echo Error: threshold of code $&c lies outside the search window
  end
  let offsets[index] = 1000*(low + high)/2
  let shown = offsets[index]
  echo code $&c threshold $&shown mV
  let index = index + 1
end

* report
let offset_mv = offsets[1]
let step_mv = (offsets[3] - offsets[2])/8
let range_low_mv = offsets[4] - offsets[0]
let range_high_mv = offsets[5] - offsets[0]
echo offset_mv = $&offset_mv
echo step_mv = $&step_mv
echo range_low_mv = $&range_low_mv
echo range_high_mv = $&range_high_mv

* report the CPU time of this run
shell python3 -c "import os; stat = lambda pid: open('/proc/%s/stat' % pid).read(); pid = os.getppid(); pid = pid if '(ngspice)' in stat(pid) else stat(pid).rsplit(')')[-1].split()[1]; fields = stat(pid).rsplit(')')[-1].split(); print(); print('cpu_s = %.1f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
