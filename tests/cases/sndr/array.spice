* a small integrator1 for the sndr bench's array reader: 3 Cin and 6 C1f units a side
.subckt integrator1 inp inn refp refn vcm_out outp outn p1 p1b p1e p2 p2b p2e d db ch chb rst ibias vdd vss
X0 topp drvp sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X1 topp drvp sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X2 topp drvp sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X3 sump outp sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X4 sump outp sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X5 sump outp sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X6 sump outp sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X7 sump outp sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X8 sump outp sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X9 topn drvn sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X10 topn drvn sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X11 topn drvn sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X12 sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X13 sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X14 sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X15 sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X16 sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X17 sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X18 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.34 w=4.34
X19 vcm_in vss sky130_fd_pr__cap_mim_m3_1 l=31.6 w=31.6
X90 drvp p1 inp vss sky130_fd_pr__nfet_01v8 ad=0.112 pd=1.08 as=0.112 ps=1.08 w=0.8 l=0.15
Cw0 drvp topp 6f
Cw1 drvp sump 0.5f
Cw2 outp sump 12f
Cw3 sump sumn 4f
Cw4 sump vss 7f
Cw5 ch sump 0.1f
Cw6 topp vss 3f
Cw7 drvn topn 5f
Cw8 outn sumn 11f
Cw9 sumn vss 8f
Cw10 topn
+ sumn 2f
.ends
