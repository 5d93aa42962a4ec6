* resettable tspc stage with its data tied high
.subckt pfd_edge clk rst qb vdd vss
Npa1 p1 rst vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: stacked pull-up rearms node a
Npa2 a clk p1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: matches npa1 in the stack
Nna1 a rst vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: lone pull-down, only starts the reset
Npb1 qb a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: ends the pulse into the output pair
Nnb1 qb clk n1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: fast set edge through the stack
Nnb2 n1 a vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: matches nnb1 in the stack
Cw_p1 p1 vss {0.15f*wire_scale}
Cw_a a vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
.ends pfd_edge

* positive-edge flip-flop of six static nand gates, inverting
* A precharged node that floats high while the window clock is high is lifted past vdd by the clock
* edge, and the kit's gate-current model then stalls the solver; static gates leave no such node.
.subckt pfd_sample clk d qb vdd vss
* data into the sampling gates
Npdb1 datab lowb vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: the data edge passes two gates before the window edge
Npdb2 datab d vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npdb1
Nndb1 datab lowb n1 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npdb1
Nndb2 n1 d vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npdb1
Npd1 data datab vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npdb1
Npd2 data highb vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npdb1
Nnd1 data datab n2 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npdb1
Nnd2 n2 highb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npdb1
* sampling gates, one falls on the window edge
Nph1 highb data vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: one gate after the window edge
Nph2 highb clk vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nph1
Nnh1 highb data n3 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nph1
Nnh2 n3 clk vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nph1
Npl1 lowb highb vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nph1
Npl2 lowb clk vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nph1
Npl3 lowb datab vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nph1
Nnl1 lowb highb n4 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nph1
Nnl2 n4 clk n5 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nph1
Nnl3 n5 datab vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nph1
* output latch
Npq1 q highb vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: holds for the rest of the cycle
Npq2 q qb vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npq1
Nnq1 q highb n6 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npq1
Nnq2 n6 qb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npq1
Npqb1 qb lowb vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: one logic input, no timing
Npqb2 qb q vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npqb1
Nnqb1 qb lowb n7 vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npqb1
Nnqb2 n7 q vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npqb1
Cw_datab datab vss {0.15f*wire_scale}
Cw_data data vss {0.15f*wire_scale}
Cw_highb highb vss {0.15f*wire_scale}
Cw_lowb lowb vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
Cw_n4 n4 vss {0.15f*wire_scale}
Cw_n5 n5 vss {0.15f*wire_scale}
Cw_n6 n6 vss {0.15f*wire_scale}
Cw_n7 n7 vss {0.15f*wire_scale}
.ends pfd_sample

.subckt pfd ref div enable up upb dn dnb wide vdd vss
Xref ref rst upn vdd vss pfd_edge
Xdiv div rst dnn vdd vss pfd_edge

* outputs
* Each output splits into an inverter and an always-on transmission gate of the same delay, and two
* equal tapered inverters follow on each side, so true and complement reach the pump's 40-fin
* steering gates together. Weak cross-coupled pairs pull the last two crossings into line.
* up buffers
Nup_split_p up_first upn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: light load on the edge stage
Nup_split_n up_first upn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as nup_split_p
Nup_pass_n upb_first vdd upn vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: matches the split inverter's delay
Nup_pass_p upb_first vss upn vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as nup_pass_n
Nup_middle_p up_second up_first vdd vdd pmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: fan-out of three
Nup_middle_n up_second up_first vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: as nup_middle_p
Nupb_middle_p upb_second upb_first vdd vdd pmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: as the true side
Nupb_middle_n upb_second upb_first vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: as nupb_middle_p
Nup_drive_p up up_second vdd vdd pmos_lvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_edge} pdej={15*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 15 fins: drives the 40-fin steering gate
Nup_drive_n up up_second vss vss nmos_lvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_edge} pdej={15*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 15 fins: as nup_drive_p
Nupb_drive_p upb upb_second vdd vdd pmos_lvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_edge} pdej={15*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 15 fins: as the true side
Nupb_drive_n upb upb_second vss vss nmos_lvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_edge} pdej={15*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 15 fins: as nupb_drive_p
Nup_align_second_p upb_second up_second vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: weak, aligns the middle crossings
Nup_align_second_n upb_second up_second vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nup_align_second_p
Nupb_align_second_p up_second upb_second vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as the true side
Nupb_align_second_n up_second upb_second vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nupb_align_second_p
Nup_align_p upb up vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: a fifth of the driver, aligns the output crossings
Nup_align_n upb up vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: as nup_align_p
Nupb_align_p up upb vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: as the true side
Nupb_align_n up upb vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: as nupb_align_p
* dn buffers
Ndn_split_p dn_first dnn vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: light load on the edge stage
Ndn_split_n dn_first dnn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as ndn_split_p
Ndn_pass_n dnb_first vdd dnn vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: matches the split inverter's delay
Ndn_pass_p dnb_first vss dnn vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as ndn_pass_n
Ndn_middle_p dn_second dn_first vdd vdd pmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: fan-out of three
Ndn_middle_n dn_second dn_first vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: as ndn_middle_p
Ndnb_middle_p dnb_second dnb_first vdd vdd pmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: as the true side
Ndnb_middle_n dnb_second dnb_first vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: as ndnb_middle_p
Ndn_drive_p dn dn_second vdd vdd pmos_lvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_edge} pdej={15*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 15 fins: drives the 40-fin steering gate
Ndn_drive_n dn dn_second vss vss nmos_lvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_edge} pdej={15*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 15 fins: as ndn_drive_p
Ndnb_drive_p dnb dnb_second vdd vdd pmos_lvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_edge} pdej={15*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 15 fins: as the true side
Ndnb_drive_n dnb dnb_second vss vss nmos_lvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_edge} pdej={15*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 15 fins: as ndnb_drive_p
Ndn_align_second_p dnb_second dn_second vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: weak, aligns the middle crossings
Ndn_align_second_n dnb_second dn_second vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as ndn_align_second_p
Ndnb_align_second_p dn_second dnb_second vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as the true side
Ndnb_align_second_n dn_second dnb_second vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as ndnb_align_second_p
Ndn_align_p dnb dn vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: a fifth of the driver, aligns the output crossings
Ndn_align_n dnb dn vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: as ndn_align_p
Ndnb_align_p dn dnb vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: as the true side
Ndnb_align_n dn dnb vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: as ndnb_align_p

* reset
Npr1 clearb up vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: only ends the reset
Npr2 clearb dn vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npr1
Nnr1 clearb up r1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: light load on up, adds delay
Nnr2 r1 dn vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nnr1
* enable low holds both edge stages in reset, so the pump stays idle
Npr3 rst clearb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: drives both reset inputs
Npr4 rst enable vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: static hold only
Nnr3 rst clearb r2 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: stacked, keeps the 2-fin inverter's falling edge
Nnr4 r2 enable vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: as nnr3

* window clock from the earlier edge
* Most of the delay is resistor into gate capacitance. The resistors spread less over the corners than
* gate delay does, which keeps the window inside 40 to 80 ps from ff to ss. The gates are 12 fins wide
* so that the wire load on each resistor node is a small part of its capacitance.
Npf1 f1 ref vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: stacked, only the idle edge
Npf2 firstb div f1 vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as npf1
Nnf1 firstb ref vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: the window starts on this edge
Nnf2 firstb div vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as nnf1
Npw1 w1 firstb vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: low resistance beside rw1
Nnw1 w1 firstb vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as npw1
Rw1 w1 w1r {21k*res_scale}
Npw2 w2 w1r vdd vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge} pdej={12*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 12 fins: gate is the first delay capacitor
Nnw2 w2 w1r vss vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge} pdej={12*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 12 fins: as npw2
Rw2 w2 w2r {21k*res_scale}
Npw3 window w2r vdd vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge} pdej={12*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 12 fins: gate is the second delay capacitor
Nnw3 window w2r vss vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge} pdej={12*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 12 fins: as npw3

* both clocks high
Nps1 bothb ref vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: only the idle edge
Nps2 bothb div vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nps1
Nns1 bothb ref s1 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: fast edge from the later clock
Nns2 s1 div vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as nns1
Nps3 both bothb vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: fast data edge into the sampler
Nns3 both bothb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: only the idle edge

* sample and hold wide
Xsample window both wide vdd vss pfd_sample

Cw_upn upn vss {0.15f*wire_scale}
Cw_dnn dnn vss {0.15f*wire_scale}
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
Cw_up_first up_first vss {0.15f*wire_scale}
Cw_upb_first upb_first vss {0.15f*wire_scale}
Cw_up_second up_second vss {0.15f*wire_scale}
Cw_upb_second upb_second vss {0.15f*wire_scale}
Cw_dn_first dn_first vss {0.15f*wire_scale}
Cw_dnb_first dnb_first vss {0.15f*wire_scale}
Cw_dn_second dn_second vss {0.15f*wire_scale}
Cw_dnb_second dnb_second vss {0.15f*wire_scale}
Cw_clearb clearb vss {0.15f*wire_scale}
Cw_r1 r1 vss {0.15f*wire_scale}
Cw_rst rst vss {0.15f*wire_scale}
Cw_r2 r2 vss {0.15f*wire_scale}
Cw_f1 f1 vss {0.15f*wire_scale}
Cw_firstb firstb vss {0.15f*wire_scale}
Cw_w1 w1 vss {0.15f*wire_scale}
Cw_w1r w1r vss {0.15f*wire_scale}
Cw_w2 w2 vss {0.15f*wire_scale}
Cw_w2r w2r vss {0.15f*wire_scale}
Cw_window window vss {0.15f*wire_scale}
Cw_bothb bothb vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_both both vss {0.15f*wire_scale}
Cw_wide wide vss {0.15f*wire_scale}
.ends pfd
