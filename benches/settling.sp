* settling: integrator1 steps from reset and into and out of the swing edge, measured p2 held for 2 us
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u
vcmo vcm_out 0 0.8
vrefp refp 0 1.3
vrefn refn 0 0.3

* input around its common mode
vcmi cmi 0 0.8
einp inp cmi u 0 0.5
einn inn cmi u 0 -0.5

* logic levels scaled to the supply
ep1 p1 0 p1l 0 {vdd}
ep1b p1b 0 vdd p1 1
ep1e p1e 0 p1el 0 {vdd}
ep2 p2 0 p2l 0 {vdd}
ep2b p2b 0 vdd p2 1
ep2e p2e 0 p2el 0 {vdd}
ech ch 0 chl 0 {vdd}
echb chb 0 vdd ch 1
ed d 0 dl 0 {vdd}
edb db 0 vdd d 1
erst rst 0 rstl 0 {vdd}

* clocks, decisions and input of each clock, and the nominal x1 after its p2 in lev
* the input changes 10 ns before p1, the decision and the chopper in p1, rst is released in p1
* p1e and p2e fall 5 ns before p1 and p2
* written by 'python3 -m humsig.benches.settling --stimulus' for a1 = 0.485294
vp1l p1l 0 pwl(0 0 100n 0 101n 1 579n 1 580n 0 1100n 0
+ 1101n 1 1579n 1 1580n 0 2100n 0 2101n 1 2579n 1
+ 2580n 0 3100n 0 3101n 1 3579n 1 3580n 0 4100n 0
+ 4101n 1 4579n 1 4580n 0 5100n 0 5101n 1 5579n 1
+ 5580n 0 6100n 0 6101n 1 6579n 1 6580n 0 8620n 0
+ 8621n 1 9099n 1 9100n 0 11140n 0 11141n 1 11619n 1
+ 11620n 0 13660n 0 13661n 1 14139n 1 14140n 0 16180n 0
+ 16181n 1 16659n 1 16660n 0 17180n 0 17181n 1 17659n 1
+ 17660n 0 18180n 0 18181n 1 18659n 1 18660n 0 20700n 0
+ 20701n 1 21179n 1 21180n 0 21700n 0 21701n 1 22179n 1
+ 22180n 0 24220n 0 24221n 1 24699n 1 24700n 0)
vp1el p1el 0 pwl(0 0 100n 0 101n 1 574n 1 575n 0 1100n 0
+ 1101n 1 1574n 1 1575n 0 2100n 0 2101n 1 2574n 1
+ 2575n 0 3100n 0 3101n 1 3574n 1 3575n 0 4100n 0
+ 4101n 1 4574n 1 4575n 0 5100n 0 5101n 1 5574n 1
+ 5575n 0 6100n 0 6101n 1 6574n 1 6575n 0 8620n 0
+ 8621n 1 9094n 1 9095n 0 11140n 0 11141n 1 11614n 1
+ 11615n 0 13660n 0 13661n 1 14134n 1 14135n 0 16180n 0
+ 16181n 1 16654n 1 16655n 0 17180n 0 17181n 1 17654n 1
+ 17655n 0 18180n 0 18181n 1 18654n 1 18655n 0 20700n 0
+ 20701n 1 21174n 1 21175n 0 21700n 0 21701n 1 22174n 1
+ 22175n 0 24220n 0 24221n 1 24694n 1 24695n 0)
vp2l p2l 0 pwl(0 0 600n 0 601n 1 1079n 1 1080n 0 1600n 0
+ 1601n 1 2079n 1 2080n 0 2600n 0 2601n 1 3079n 1
+ 3080n 0 3600n 0 3601n 1 4079n 1 4080n 0 4600n 0
+ 4601n 1 5079n 1 5080n 0 5600n 0 5601n 1 6079n 1
+ 6080n 0 6600n 0 6601n 1 8599n 1 8600n 0 9120n 0
+ 9121n 1 11119n 1 11120n 0 11640n 0 11641n 1 13639n 1
+ 13640n 0 14160n 0 14161n 1 16159n 1 16160n 0 16680n 0
+ 16681n 1 17159n 1 17160n 0 17680n 0 17681n 1 18159n 1
+ 18160n 0 18680n 0 18681n 1 20679n 1 20680n 0 21200n 0
+ 21201n 1 21679n 1 21680n 0 22200n 0 22201n 1 24199n 1
+ 24200n 0 24720n 0 24721n 1 26719n 1 26720n 0)
vp2el p2el 0 pwl(0 0 600n 0 601n 1 1074n 1 1075n 0 1600n 0
+ 1601n 1 2074n 1 2075n 0 2600n 0 2601n 1 3074n 1
+ 3075n 0 3600n 0 3601n 1 4074n 1 4075n 0 4600n 0
+ 4601n 1 5074n 1 5075n 0 5600n 0 5601n 1 6074n 1
+ 6075n 0 6600n 0 6601n 1 8594n 1 8595n 0 9120n 0
+ 9121n 1 11114n 1 11115n 0 11640n 0 11641n 1 13634n 1
+ 13635n 0 14160n 0 14161n 1 16154n 1 16155n 0 16680n 0
+ 16681n 1 17154n 1 17155n 0 17680n 0 17681n 1 18154n 1
+ 18155n 0 18680n 0 18681n 1 20674n 1 20675n 0 21200n 0
+ 21201n 1 21674n 1 21675n 0 22200n 0 22201n 1 24194n 1
+ 24195n 0 24720n 0 24721n 1 26714n 1 26715n 0)
vchl chl 0 pwl(0 0 340n 0 341n 1 1340n 1 1341n 0 2340n 0
+ 2341n 1 3340n 1 3341n 0 4340n 0 4341n 1 5340n 1
+ 5341n 0 6340n 0 6341n 1 8860n 1 8861n 0 11380n 0
+ 11381n 1 13900n 1 13901n 0 16420n 0 16421n 1 17420n 1
+ 17421n 0 18420n 0 18421n 1 20940n 1 20941n 0 21940n 0
+ 21941n 1 24460n 1 24461n 0)
vdl dl 0 pwl(0 0 1350n 0 1351n 1 2350n 1 2351n 0 3350n 0
+ 3351n 1 4350n 1 4351n 0 5350n 0 5351n 1 6350n 1
+ 6351n 0 8870n 0 8871n 1 11390n 1 11391n 0 13910n 0
+ 13911n 1 16430n 1 16431n 0 17430n 0 17431n 1 20950n 1
+ 20951n 0 21950n 0 21951n 1 24470n 1 24471n 0)
vrstl rstl 0 pwl(0 1 6300n 1 6301n 0 16380n 0 16381n 1 18380n 1
+ 18381n 0)
vu u 0 pwl(0 0 6090n 0 6091n 0.710303 8610n 0.710303 8611n 0.587879 11130n 0.587879
+ 11131n 0.710303 13650n 0.710303 13651n -0.710303 16170n -0.710303 16171n 0 18170n 0
+ 18171n -0.710303 20690n -0.710303 20691n -0.587879 21690n -0.587879 21691n -0.710303 24210n -0.710303
+ 24211n 0.710303)
vlev lev 0 pwl(0 0 6600n 0 6601n 0.83 9120n 0.83 9121n 0.63 11640n 0.63
+ 11641n 1.46 14160n 1.46 14161n 0.63 16680n 0.63 16681n 0 18680n 0
+ 18681n -0.83 21200n -0.83 21201n -0.63 22200n -0.63 22201n -1.46 24720n -1.46
+ 24721n -0.63)
* the run ends at 26.74 us
xdut inp inn refp refn vcm_out outp outn p1 p1b p1e p2 p2b p2e d db ch chb rst ibias vdd vss integrator1

* sampling capacitor of the next stage
cop outp vss 10f
con outn vss 10f

.option reltol=1e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-14

.control
set num_threads=1
tran 1n 26.74u 0 5n
let level = v(lev)
let x1 = v(outp) - v(outn)
let cm = (v(xdut.sump) + v(xdut.sumn))/2 - v(xdut.vcm_in) - ((v(refp) + v(refn))/2 - (v(inp) + v(inn))/2)
let sum_p = v(xdut.sump)
let sum_n = v(xdut.sumn)
let clock = v(p2)
set wr_singlescale
set wr_vecnames
wrdata settling.txt level x1 cm sum_p sum_n clock
.endc
.end
