Trim DAC transfer over 64 codes

* supply and code pins
vd vddd 0 {vdd}
v5 t5 0 0
v4 t4 0 0
v3 t3 0 0
v2 t2 0 0
v1 t1 0 0
v0 t0 0 0
xt t5 t4 t3 t2 t1 t0 trp trn vddd 0 trim_dac

.csparam supply={vdd}

.control
let diffs = vector(64)
let commons = vector(64)
let code = 0

* step every code through an operating point
while code < 64
  alter v5 dc = floor(code/32)*supply
  alter v4 dc = (floor(code/16) - 2*floor(code/32))*supply
  alter v3 dc = (floor(code/8) - 2*floor(code/16))*supply
  alter v2 dc = (floor(code/4) - 2*floor(code/8))*supply
  alter v1 dc = (floor(code/2) - 2*floor(code/4))*supply
  alter v0 dc = (code - 2*floor(code/2))*supply
  op
  let diffs[code] = v(trp) - v(trn)
  let commons[code] = (v(trp) + v(trn))/2
  let code = code + 1
end

* report steps, ends and common mode
let steps = diffs[0,62] - diffs[1,63]
let step_min_mv = vecmin(steps)*1000
let step_max_mv = vecmax(steps)*1000
let step_mid_mv = steps[31]*1000
let zero_mv = diffs[32]*1000
let end_low_mv = diffs[63]*1000
let end_high_mv = diffs[0]*1000
let common_min_v = vecmin(commons)
let common_max_v = vecmax(commons)
print step_min_mv step_max_mv step_mid_mv zero_mv end_low_mv end_high_mv common_min_v common_max_v

* report the CPU time of this run
shell python3 -c "import os; stat = lambda pid: open('/proc/%s/stat' % pid).read(); pid = os.getppid(); pid = pid if '(ngspice)' in stat(pid) else stat(pid).rsplit(')')[-1].split()[1]; fields = stat(pid).rsplit(')')[-1].split(); print(); print('cpu_s = %.1f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end
