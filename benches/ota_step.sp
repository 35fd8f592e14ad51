* ota_step: settling of int1_ota on the integrator load, p2 stretched to 2 us
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u
vcmo vcm_out 0 0.8

* chopper held in one state for the whole run
vch ch 0 {vdd}
vchb chb 0 0

* 13 integrator clocks of 1 us during reset, then p1 0.5 us and p2 2 us
vp1f p1f 0 pulse(0 {vdd} 10n 1n 1n 478n 1u 13)
vp1s p1 p1f pulse(0 {vdd} 13.01u 1n 1n 478n 2.5u)
vp2f p2f 0 pulse(0 {vdd} 510n 1n 1n 478n 1u 13)
vp2s p2 p2f pulse(0 {vdd} 13.51u 1n 1n 1978n 2.5u)
ep1b p1b 0 vdd p1 1
ep2b p2b 0 vdd p2 1

xota inp inn outp outn vcm_in vcm_out ibias ch chb p1 p1b p2 p2b rstd vdd vss int1_ota

* integrator load, with the Cin top plates on the summing nodes as in p2
xcaps inp inn inp inn drvp drvn outp outn vss int1_caps
* the input switches are not drawn yet, so 30 fF stands in for them at each summing node
csp inp vss 30f
csn inn vss 30f
* sampling capacitor of the next stage
cop outp vss 10f
con outn vss 10f

* output level in volts, stepped with p2, and the bottom plates that make it
* from reset to +0.83 V, +0.63 V, +1.46 V and back to +0.63 V, then reset again
* and the same to the negative side
.param ratio=0.4853
vlev lev 0 pwl(0 0
+ 13.51u 0 13.511u 0.83
+ 16.01u 0.83 16.011u 0.63
+ 18.51u 0.63 18.511u 1.46
+ 21.01u 1.46 21.011u 0.63
+ 23.51u 0.63 23.511u 0
+ 26.01u 0 26.011u -0.83
+ 28.51u -0.83 28.511u -0.63
+ 31.01u -0.63 31.011u -1.46
+ 33.51u -1.46 33.511u -0.63)
vplate plate 0 0.8
edrvp drvp plate lev 0 {-0.5/ratio}
edrvn drvn plate lev 0 {0.5/ratio}

* reset released in p1, the second time after one stretched clock
vrst rst 0 pwl(0 1 13.25u 1 13.26u 0 23.25u 0 23.26u 1 25.75u 1 25.76u 0)
* the same reset at logic level for the ota, which shorts its first stage while asserted
erst rstd 0 rst 0 {vdd}
srp inp vcm_in rst 0 reset
srn inn vcm_in rst 0 reset
sop outp vcm_out rst 0 reset
son outn vcm_out rst 0 reset
.model reset sw vt=0.5 vh=0.1 ron=100 roff=1e12

* the band is 0.83 mV wide, so reltol is tighter than the default
* it reads the settling times within 0.3 ns of a run at 5e-6 with steps of 2 ns at most
.option reltol=1e-4

.control
set num_threads=1
tran 1n 35.5u 0 5n
let level = v(lev)
let vout = v(outp) - v(outn)
let cm = (v(inp) + v(inn))/2 - v(vcm_in)
let clock = v(p2)
set wr_singlescale
set wr_vecnames
wrdata ota_step.txt level vout cm clock
.endc
.end
