* ota_current: supply current of int1_ota with its bias cell, clocked as in the integrator
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u
vcmo vcm_out 0 0.8
vch ch 0 pulse(0 {vdd} 5n 1n 1n 998n 2u)
vchb chb 0 pulse({vdd} 0 5n 1n 1n 998n 2u)
vp1 p1 0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
vp1b p1b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
vp2 p2 0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
vp2b p2b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
xota inp inn outp outn vcm_in vcm_out ibias ch chb p1 p1b p2 p2b rstd vdd vss int1_ota

* integrator load, reset released after 10 us so the cmfb has converged
vbp bp 0 0.8
vbn bn 0 0.8
cinp bp inp 1.33p
cinn bn inn 1.33p
cpp inp 0 0.2p
cpn inn 0 0.2p
cfp inp outp 2.74p
cfn inn outn 2.74p
clp outp 0 0.46p
cln outn 0 0.46p
vrst rst 0 pwl(0 1 10u 1 10.01u 0)
* the same reset at logic level for the ota, which shorts its first stage while asserted
erst rstd 0 rst 0 {vdd}
srp inp vcm_in rst 0 reset
srn inn vcm_in rst 0 reset
sop outp vcm_out rst 0 reset
son outn vcm_out rst 0 reset
.model reset sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
tran 5n 14u
meas tran supply avg i(vdd) from=12u to=14u
let idd_ua = -supply * 1e6
print idd_ua
.endc
.end
