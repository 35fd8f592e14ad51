* ota_stability: loop gain of int1_ota on the integrator load in the p2 configuration
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u
vcmo vcm_out 0 0.8

* chopper held in one state for the whole run
vch ch 0 {vdd}
vchb chb 0 0

* integrator clocks in the transient, p2 closed at the operating point and in ac
vp1 p1 0 dc 0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
vp1b p1b 0 dc {vdd} pulse({vdd} 0 10n 1n 1n 478n 1u)
vp2 p2 0 dc {vdd} pulse(0 {vdd} 510n 1n 1n 478n 1u)
vp2b p2b 0 dc 0 pulse({vdd} 0 510n 1n 1n 478n 1u)

xota inp inn op on vcm_in vcm_out ibias ch chb p1 p1b p2 p2b rstd vdd vss int1_ota

* loop broken at the outputs, a voltage and a current injected on each side
vtp outp op dc 0 ac 0
vtn outn on dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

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
vlev lev 0 dc 0 ac 0 pwl(0 0
+ 16.51u 0 16.511u -0.73
+ 19.51u -0.73 19.511u -1.46
+ 22.51u -1.46 22.511u -0.73
+ 25.51u -0.73 25.511u 0
+ 28.51u 0 28.511u 0.73
+ 31.51u 0.73 31.511u 1.46)
vplate plate 0 0.8
edrvp drvp plate lev 0 {-0.5/ratio}
edrvn drvn plate lev 0 {0.5/ratio}

* reset, 15 clocks so that the switched-capacitor CMFB has converged
* roff is far above and gmin far below the defaults because the summing nodes are read down to 1 Hz
vrst rst 0 dc 1 pwl(0 1 15.25u 1 15.26u 0)
* the same reset at logic level for the ota, which shorts its first stage while asserted
erst rstd 0 rst 0 {vdd}
srp inp vcm_in rst 0 reset
srn inn vcm_in rst 0 reset
sop outp vcm_out rst 0 reset
son outn vcm_out rst 0 reset
.model reset sw vt=0.5 vh=0.1 ron=100 roff=1e15

* operating point for ac, from the level the transient reached
* in the transient each source follows the node it feeds, so no current flows and no node
* between a resistor and an inductor floats; after it, mode switches the paths on, and
* the inductors leave them open above a few mHz
* followed paths are used rather than switches, which kept the operating point at ff_cold
* from converging, or huge resistors, which stalled the transient under signoff's settings
* the summing nodes are fed back the output difference only, because a path for
* the common mode as well lets the operating point settle with the input pair off
vmode mode 0 dc 0
vsumcm sumcm 0 dc 0
voffset offset 0 dc 0
bshp shp 0 v = v(mode)*(v(vcm_in) + v(sumcm) + (v(outp) - v(outn) - v(offset))/2) + (1 - v(mode))*v(inp)
bshn shn 0 v = v(mode)*(v(vcm_in) + v(sumcm) - (v(outp) - v(outn) - v(offset))/2) + (1 - v(mode))*v(inn)
rshp shp shp_l 1
rshn shn shn_l 1
lshp shp_l inp 1e15
lshn shn_l inn 1e15
* the CMFB node sits above the output common mode by the charge its capacitors held
vstore store 0 dc 0
bhold hold 0 v = v(mode)*((v(op) + v(on))/2 + v(store)) + (1 - v(mode))*v(xota.xcore.vcmfb)
rhold hold hold_l 1
lhold hold_l xota.xcore.vcmfb 1e15

.option reltol=1e-4 gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* levels, each read 40 ns before the end of its third p2 phase
tran 1n 34u 0 5n
let store = v(xota.xcore.vcmfb) - (v(outp) + v(outn))/2
let sumcm = (v(inp) + v(inn))/2 - v(vcm_in)
let offset = v(outp) - v(outn) - v(inp) + v(inn)
linearize store sumcm offset
let neg = floor(21.95u/1n + 0.5)
let mid = floor(27.95u/1n + 0.5)
let pos = floor(33.95u/1n + 0.5)
let store_neg = store[neg]
let store_mid = store[mid]
let store_pos = store[pos]
let sumcm_neg = sumcm[neg]
let sumcm_mid = sumcm[mid]
let sumcm_pos = sumcm[pos]
let offset_neg = offset[neg]
let offset_mid = offset[mid]
let offset_pos = offset[pos]
set levels = $curplot
setplot const
foreach name store_neg store_mid store_pos sumcm_neg sumcm_mid sumcm_pos offset_neg offset_mid offset_pos
  let {$name} = {$levels}.{$name}
end

alter vrst dc = 0
alter vmode dc = 1

foreach level mid pos neg
  alter vstore dc = store_{$level}
  alter vsumcm dc = sumcm_{$level}
  alter voffset dc = offset_{$level}

  op
  set operating_point = $curplot

  * voltage injected
  alter vtp acmag = 1
  alter vtn acmag = -1
  ac dec 20 1 1g
  let vx = (v(outp) - v(outn))/2
  set voltage_run = $curplot
  alter vtp acmag = 0
  alter vtn acmag = 0

  * current injected
  alter itp acmag = 1
  alter itn acmag = -1
  ac dec 20 1 1g
  let ix = (i(vtp) - i(vtn))/2
  let iload = 1 - ix
  set current_run = $curplot
  alter itp acmag = 0
  alter itn acmag = 0

  * bottom plates driven, loop closed
  alter vlev acmag = 1
  ac dec 20 1 1g
  alter vlev acmag = 0
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  let vx = {$voltage_run}.vx
  let ix = {$current_run}.ix
  let iload = {$current_run}.iload
  let level_v = 0*real(vout) + {$operating_point}.v(outp) - {$operating_point}.v(outn)
  wrdata ota_stability_{$level}.txt level_v vx ix iload vout vin
end
.endc
.end
