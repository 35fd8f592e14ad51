* gate_edge: 10-90 output edges of the integrator1 gates into the switch gates they drive
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 0.8
vrefp refp 0 1.3
vrefn refn 0 0.3

* p2 and p2b at the clock's own 1 ns edges, the decision held so that p2 passes
vp2 p2 0 pulse(0 {vdd} 5n 1n 1n 19n 40n)
vp2b p2b 0 pulse({vdd} 0 5n 1n 1n 19n 40n)
vd d 0 {vdd}
vdb db 0 0

* rstb for two output reset gates, whose nmos gates rst drives directly
xinv p2 rstb vdd vss int1_inv
xroutp mid mid p2 rstb vdd vss int1_sw_rout
xroutn mid mid p2 rstb vdd vss int1_sw_rout
cwinv rstb 0 10f

* refp switch gate of side p
xnand p2 d gbp vdd vss int1_nand2
xrefp mid refp gbp vdd int1_sw_refp
cwnand gbp 0 10f

* refn switch gate of side p, high while p2 and db
xnor p2b db gn vdd vss int1_nor2
xrefn mid refn gn vss int1_sw_refn
cwnor gn 0 10f

.tran 5p 45n
.control
run
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran t_inv_fall trig v(rstb) val=$&high fall=1 targ v(rstb) val=$&low fall=1
meas tran t_inv_rise trig v(rstb) val=$&low rise=1 targ v(rstb) val=$&high rise=1
meas tran t_nand2_fall trig v(gbp) val=$&high fall=1 targ v(gbp) val=$&low fall=1
meas tran t_nand2_rise trig v(gbp) val=$&low rise=1 targ v(gbp) val=$&high rise=1
meas tran t_nor2_rise trig v(gn) val=$&low rise=1 targ v(gn) val=$&high rise=1
meas tran t_nor2_fall trig v(gn) val=$&high fall=1 targ v(gn) val=$&low fall=1
let inv_fall = t_inv_fall * 1e9
echo "inv_fall_ns = $&inv_fall"
let inv_rise = t_inv_rise * 1e9
echo "inv_rise_ns = $&inv_rise"
let nand2_fall = t_nand2_fall * 1e9
echo "nand2_fall_ns = $&nand2_fall"
let nand2_rise = t_nand2_rise * 1e9
echo "nand2_rise_ns = $&nand2_rise"
let nor2_rise = t_nor2_rise * 1e9
echo "nor2_rise_ns = $&nor2_rise"
let nor2_fall = t_nor2_fall * 1e9
echo "nor2_fall_ns = $&nor2_fall"
.endc
.end
