* ota_gain: DC gain of int1_ota over the output range, on the integrator load with its CMFB clocked
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u
vcmo vcm_out 0 0.8

* chopper held in one state for the whole run
vch ch 0 {vdd}
vchb chb 0 0

* integrator clocks
vp1 p1 0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
vp1b p1b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
vp2 p2 0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
vp2b p2b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)

xota inp inn outp outn vcm_in vcm_out ibias ch chb p1 p1b p2 p2b rstd vdd vss int1_ota

* integrator load, with the Cin top plates on the summing nodes as in p2
xcaps inp inn inp inn drvp drvn outp outn vss int1_caps
* the input switches are not drawn yet, so 30 fF stands in for them at each summing node
csp inp vss 30f
csn inn vss 30f
* sampling capacitor of the next stage
cop outp vss 10f
con outn vss 10f

* bottom plates follow the output level, out = -(cin/c1f) (drvp - drvn)
.param ratio=0.4853
vlev lev 0 pwl(0 0 1u 0)
vplate plate 0 0.8
edrvp drvp plate lev 0 {-0.5/ratio}
edrvn drvn plate lev 0 {0.5/ratio}

* reset, 15 clocks so that the switched-capacitor CMFB has converged
vrst rst 0 pwl(0 1 15.25u 1 15.26u 0)
* the same reset at logic level for the ota, which shorts its first stage while asserted, from a source
* of its own with rst's timing
vrstd rstd 0 pwl(0 {vdd} 15.25u {vdd} 15.26u 0)
srp inp vcm_in rst 0 reset
srn inn vcm_in rst 0 reset
sop outp vcm_out rst 0 reset
son outn vcm_out rst 0 reset
.model reset sw vt=0.5 vh=0.1 ron=100 roff=1e12

* the input moves by microvolts a step, so the tolerances are far below the defaults
* reltol 1e-4 misreads the gain by more than 1 dB; these settings stay within 0.1 dB of reltol 1e-6,
* vntol 1e-10 and a 1 ns step on the schematic at tt (tests/test_gain_convergence.py), while on the
* extracted netlist those tighter settings stop with a time step too small at the ideal sources
* gear integration, because trapezoidal stopped the extracted run at ss_hot with a time step too small
.option reltol=1e-5 vntol=1e-9 abstol=1e-14 chgtol=1e-17 method=gear

.control
set num_threads=1

* staircase, out to -1.5 V in two steps and up to +1.5 V in 0.1 V steps
* a third clock at each level moves no step's gain by more than 0.05 dB
let first = 16.51u
let hold = 2u
let nstep = 32
let target = vector(nstep)
let target[0] = -0.75
let k = 1
while k < nstep
  let target[k] = -1.5 + 0.1*(k - 1)
  let k = k + 1
end

* each step starts with a p2 phase
let points = vector(2 + 4*nstep)
let points[0] = 0
let points[1] = 0
let previous = 0
let k = 0
while k < nstep
  let start = first + k*hold
  let points[2 + 4*k] = start
  let points[3 + 4*k] = previous
  let points[4 + 4*k] = start + 1n
  let points[5 + 4*k] = target[k]
  let previous = target[k]
  let k = k + 1
end
alter @vlev[pwl] = points

let stop = first + nstep*hold - 0.5u
let nsample = nstep - 1
let grid = 1n
tran $&grid $&stop 0 10n

* every level is read 40 ns before the end of its last p2 phase
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
linearize vout vin
set samples = $curplot
let sampled_out = vector(nsample)
let sampled_in = vector(nsample)
let k = 0
while k < nsample
  let index = floor((first + (k + 2)*hold - 0.56u)/grid + 0.5)
  let sampled_out[k] = vout[index]
  let sampled_in[k] = vin[index]
  let k = k + 1
end

setplot new
let sample = vector(nsample)
let level = target[1,nstep - 1]
let vout = {$samples}.sampled_out
let vin = {$samples}.sampled_in
set wr_singlescale
set wr_vecnames
wrdata ota_gain.txt level vout vin
.endc
.end
