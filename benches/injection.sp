* injection: integrator1 with the references and the input at one common mode, so that x1 moves only by the charge the clocks inject
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u
vcmo vcm_out 0 0.8
vrefp refp 0 0.8
vrefn refn 0 0.8
vinp inp 0 0.8
vinn inn 0 0.8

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

* the clocks of the settling bench, six reset clocks and then 32 with d alternating
* written by 'python3 -m humsig.benches.injection --stimulus' for a1 = 0.485294
vp1l p1l 0 pwl(0 0 100n 0 101n 1 579n 1 580n 0 1100n 0
+ 1101n 1 1579n 1 1580n 0 2100n 0 2101n 1 2579n 1
+ 2580n 0 3100n 0 3101n 1 3579n 1 3580n 0 4100n 0
+ 4101n 1 4579n 1 4580n 0 5100n 0 5101n 1 5579n 1
+ 5580n 0 6100n 0 6101n 1 6579n 1 6580n 0 7100n 0
+ 7101n 1 7579n 1 7580n 0 8100n 0 8101n 1 8579n 1
+ 8580n 0 9100n 0 9101n 1 9579n 1 9580n 0 10100n 0
+ 10101n 1 10579n 1 10580n 0 11100n 0 11101n 1 11579n 1
+ 11580n 0 12100n 0 12101n 1 12579n 1 12580n 0 13100n 0
+ 13101n 1 13579n 1 13580n 0 14100n 0 14101n 1 14579n 1
+ 14580n 0 15100n 0 15101n 1 15579n 1 15580n 0 16100n 0
+ 16101n 1 16579n 1 16580n 0 17100n 0 17101n 1 17579n 1
+ 17580n 0 18100n 0 18101n 1 18579n 1 18580n 0 19100n 0
+ 19101n 1 19579n 1 19580n 0 20100n 0 20101n 1 20579n 1
+ 20580n 0 21100n 0 21101n 1 21579n 1 21580n 0 22100n 0
+ 22101n 1 22579n 1 22580n 0 23100n 0 23101n 1 23579n 1
+ 23580n 0 24100n 0 24101n 1 24579n 1 24580n 0 25100n 0
+ 25101n 1 25579n 1 25580n 0 26100n 0 26101n 1 26579n 1
+ 26580n 0 27100n 0 27101n 1 27579n 1 27580n 0 28100n 0
+ 28101n 1 28579n 1 28580n 0 29100n 0 29101n 1 29579n 1
+ 29580n 0 30100n 0 30101n 1 30579n 1 30580n 0 31100n 0
+ 31101n 1 31579n 1 31580n 0 32100n 0 32101n 1 32579n 1
+ 32580n 0 33100n 0 33101n 1 33579n 1 33580n 0 34100n 0
+ 34101n 1 34579n 1 34580n 0 35100n 0 35101n 1 35579n 1
+ 35580n 0 36100n 0 36101n 1 36579n 1 36580n 0 37100n 0
+ 37101n 1 37579n 1 37580n 0)
vp1el p1el 0 pwl(0 0 100n 0 101n 1 574n 1 575n 0 1100n 0
+ 1101n 1 1574n 1 1575n 0 2100n 0 2101n 1 2574n 1
+ 2575n 0 3100n 0 3101n 1 3574n 1 3575n 0 4100n 0
+ 4101n 1 4574n 1 4575n 0 5100n 0 5101n 1 5574n 1
+ 5575n 0 6100n 0 6101n 1 6574n 1 6575n 0 7100n 0
+ 7101n 1 7574n 1 7575n 0 8100n 0 8101n 1 8574n 1
+ 8575n 0 9100n 0 9101n 1 9574n 1 9575n 0 10100n 0
+ 10101n 1 10574n 1 10575n 0 11100n 0 11101n 1 11574n 1
+ 11575n 0 12100n 0 12101n 1 12574n 1 12575n 0 13100n 0
+ 13101n 1 13574n 1 13575n 0 14100n 0 14101n 1 14574n 1
+ 14575n 0 15100n 0 15101n 1 15574n 1 15575n 0 16100n 0
+ 16101n 1 16574n 1 16575n 0 17100n 0 17101n 1 17574n 1
+ 17575n 0 18100n 0 18101n 1 18574n 1 18575n 0 19100n 0
+ 19101n 1 19574n 1 19575n 0 20100n 0 20101n 1 20574n 1
+ 20575n 0 21100n 0 21101n 1 21574n 1 21575n 0 22100n 0
+ 22101n 1 22574n 1 22575n 0 23100n 0 23101n 1 23574n 1
+ 23575n 0 24100n 0 24101n 1 24574n 1 24575n 0 25100n 0
+ 25101n 1 25574n 1 25575n 0 26100n 0 26101n 1 26574n 1
+ 26575n 0 27100n 0 27101n 1 27574n 1 27575n 0 28100n 0
+ 28101n 1 28574n 1 28575n 0 29100n 0 29101n 1 29574n 1
+ 29575n 0 30100n 0 30101n 1 30574n 1 30575n 0 31100n 0
+ 31101n 1 31574n 1 31575n 0 32100n 0 32101n 1 32574n 1
+ 32575n 0 33100n 0 33101n 1 33574n 1 33575n 0 34100n 0
+ 34101n 1 34574n 1 34575n 0 35100n 0 35101n 1 35574n 1
+ 35575n 0 36100n 0 36101n 1 36574n 1 36575n 0 37100n 0
+ 37101n 1 37574n 1 37575n 0)
vp2l p2l 0 pwl(0 0 600n 0 601n 1 1079n 1 1080n 0 1600n 0
+ 1601n 1 2079n 1 2080n 0 2600n 0 2601n 1 3079n 1
+ 3080n 0 3600n 0 3601n 1 4079n 1 4080n 0 4600n 0
+ 4601n 1 5079n 1 5080n 0 5600n 0 5601n 1 6079n 1
+ 6080n 0 6600n 0 6601n 1 7079n 1 7080n 0 7600n 0
+ 7601n 1 8079n 1 8080n 0 8600n 0 8601n 1 9079n 1
+ 9080n 0 9600n 0 9601n 1 10079n 1 10080n 0 10600n 0
+ 10601n 1 11079n 1 11080n 0 11600n 0 11601n 1 12079n 1
+ 12080n 0 12600n 0 12601n 1 13079n 1 13080n 0 13600n 0
+ 13601n 1 14079n 1 14080n 0 14600n 0 14601n 1 15079n 1
+ 15080n 0 15600n 0 15601n 1 16079n 1 16080n 0 16600n 0
+ 16601n 1 17079n 1 17080n 0 17600n 0 17601n 1 18079n 1
+ 18080n 0 18600n 0 18601n 1 19079n 1 19080n 0 19600n 0
+ 19601n 1 20079n 1 20080n 0 20600n 0 20601n 1 21079n 1
+ 21080n 0 21600n 0 21601n 1 22079n 1 22080n 0 22600n 0
+ 22601n 1 23079n 1 23080n 0 23600n 0 23601n 1 24079n 1
+ 24080n 0 24600n 0 24601n 1 25079n 1 25080n 0 25600n 0
+ 25601n 1 26079n 1 26080n 0 26600n 0 26601n 1 27079n 1
+ 27080n 0 27600n 0 27601n 1 28079n 1 28080n 0 28600n 0
+ 28601n 1 29079n 1 29080n 0 29600n 0 29601n 1 30079n 1
+ 30080n 0 30600n 0 30601n 1 31079n 1 31080n 0 31600n 0
+ 31601n 1 32079n 1 32080n 0 32600n 0 32601n 1 33079n 1
+ 33080n 0 33600n 0 33601n 1 34079n 1 34080n 0 34600n 0
+ 34601n 1 35079n 1 35080n 0 35600n 0 35601n 1 36079n 1
+ 36080n 0 36600n 0 36601n 1 37079n 1 37080n 0 37600n 0
+ 37601n 1 38079n 1 38080n 0)
vp2el p2el 0 pwl(0 0 600n 0 601n 1 1074n 1 1075n 0 1600n 0
+ 1601n 1 2074n 1 2075n 0 2600n 0 2601n 1 3074n 1
+ 3075n 0 3600n 0 3601n 1 4074n 1 4075n 0 4600n 0
+ 4601n 1 5074n 1 5075n 0 5600n 0 5601n 1 6074n 1
+ 6075n 0 6600n 0 6601n 1 7074n 1 7075n 0 7600n 0
+ 7601n 1 8074n 1 8075n 0 8600n 0 8601n 1 9074n 1
+ 9075n 0 9600n 0 9601n 1 10074n 1 10075n 0 10600n 0
+ 10601n 1 11074n 1 11075n 0 11600n 0 11601n 1 12074n 1
+ 12075n 0 12600n 0 12601n 1 13074n 1 13075n 0 13600n 0
+ 13601n 1 14074n 1 14075n 0 14600n 0 14601n 1 15074n 1
+ 15075n 0 15600n 0 15601n 1 16074n 1 16075n 0 16600n 0
+ 16601n 1 17074n 1 17075n 0 17600n 0 17601n 1 18074n 1
+ 18075n 0 18600n 0 18601n 1 19074n 1 19075n 0 19600n 0
+ 19601n 1 20074n 1 20075n 0 20600n 0 20601n 1 21074n 1
+ 21075n 0 21600n 0 21601n 1 22074n 1 22075n 0 22600n 0
+ 22601n 1 23074n 1 23075n 0 23600n 0 23601n 1 24074n 1
+ 24075n 0 24600n 0 24601n 1 25074n 1 25075n 0 25600n 0
+ 25601n 1 26074n 1 26075n 0 26600n 0 26601n 1 27074n 1
+ 27075n 0 27600n 0 27601n 1 28074n 1 28075n 0 28600n 0
+ 28601n 1 29074n 1 29075n 0 29600n 0 29601n 1 30074n 1
+ 30075n 0 30600n 0 30601n 1 31074n 1 31075n 0 31600n 0
+ 31601n 1 32074n 1 32075n 0 32600n 0 32601n 1 33074n 1
+ 33075n 0 33600n 0 33601n 1 34074n 1 34075n 0 34600n 0
+ 34601n 1 35074n 1 35075n 0 35600n 0 35601n 1 36074n 1
+ 36075n 0 36600n 0 36601n 1 37074n 1 37075n 0 37600n 0
+ 37601n 1 38074n 1 38075n 0)
vchl chl 0 pwl(0 0 340n 0 341n 1 1340n 1 1341n 0 2340n 0
+ 2341n 1 3340n 1 3341n 0 4340n 0 4341n 1 5340n 1
+ 5341n 0 6340n 0 6341n 1 7340n 1 7341n 0 8340n 0
+ 8341n 1 9340n 1 9341n 0 10340n 0 10341n 1 11340n 1
+ 11341n 0 12340n 0 12341n 1 13340n 1 13341n 0 14340n 0
+ 14341n 1 15340n 1 15341n 0 16340n 0 16341n 1 17340n 1
+ 17341n 0 18340n 0 18341n 1 19340n 1 19341n 0 20340n 0
+ 20341n 1 21340n 1 21341n 0 22340n 0 22341n 1 23340n 1
+ 23341n 0 24340n 0 24341n 1 25340n 1 25341n 0 26340n 0
+ 26341n 1 27340n 1 27341n 0 28340n 0 28341n 1 29340n 1
+ 29341n 0 30340n 0 30341n 1 31340n 1 31341n 0 32340n 0
+ 32341n 1 33340n 1 33341n 0 34340n 0 34341n 1 35340n 1
+ 35341n 0 36340n 0 36341n 1 37340n 1 37341n 0)
vdl dl 0 pwl(0 0 1350n 0 1351n 1 2350n 1 2351n 0 3350n 0
+ 3351n 1 4350n 1 4351n 0 5350n 0 5351n 1 6350n 1
+ 6351n 0 7350n 0 7351n 1 8350n 1 8351n 0 9350n 0
+ 9351n 1 10350n 1 10351n 0 11350n 0 11351n 1 12350n 1
+ 12351n 0 13350n 0 13351n 1 14350n 1 14351n 0 15350n 0
+ 15351n 1 16350n 1 16351n 0 17350n 0 17351n 1 18350n 1
+ 18351n 0 19350n 0 19351n 1 20350n 1 20351n 0 21350n 0
+ 21351n 1 22350n 1 22351n 0 23350n 0 23351n 1 24350n 1
+ 24351n 0 25350n 0 25351n 1 26350n 1 26351n 0 27350n 0
+ 27351n 1 28350n 1 28351n 0 29350n 0 29351n 1 30350n 1
+ 30351n 0 31350n 0 31351n 1 32350n 1 32351n 0 33350n 0
+ 33351n 1 34350n 1 34351n 0 35350n 0 35351n 1 36350n 1
+ 36351n 0 37350n 0 37351n 1)
vrstl rstl 0 pwl(0 1 6000n 1 6001n 0)
vu u 0 pwl(0 0)
vlev lev 0 pwl(0 0)
* the run ends at 38.1 us
xdut inp inn refp refn vcm_out outp outn p1 p1b p1e p2 p2b p2e d db ch chb rst ibias vdd vss integrator1

* sampling capacitor of the next stage
cop outp vss 10f
con outn vss 10f

.option reltol=1e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-14

.control
set num_threads=1
tran 1n 38.1u 0 5n
let x1 = v(outp) - v(outn)
let sum_p = v(xdut.sump)
let sum_n = v(xdut.sumn)
let clock1 = v(p1)
let clock2 = v(p2)
let chopper = v(ch)
set wr_singlescale
set wr_vecnames
wrdata injection.txt x1 sum_p sum_n clock1 clock2 chopper
.endc
.end
