* resettable tspc stage with its data tied high
.subckt pfd_edge clk rst qb vdd vss
Npa1 p1 rst vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: stacked pull-up rearms node a
Npa2 a clk p1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: matches npa1 in the stack
Nna1 a rst vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: lone pull-down, only starts the reset
Npb1 qb a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: ends the pulse into the output pair
Nnb1 qb clk n1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: fast set edge through the stack
Nnb2 n1 a vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: matches nnb1 in the stack
Cw_p1 p1 vss {0.15f*wire_scale}
Cw_a a vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
.ends pfd_edge

* positive-edge tspc flip-flop, inverting
* The window clock stays high for half a reference period while x floats low, so the clocked pull-up
* of x is a single rvt fin. With four lvt fins, leakage at ss and 125 C raised x until y discharged.
.subckt pfd_sample clk d qb vdd vss
Npx1 p1 d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: only rearms x after the sample
Npx2 x clk p1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin rvt: low leakage while x floats low
Nnx1 x d vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: the rising data edge needs only one gate
Npy1 y clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: fast precharge of y
Nny1 y x n1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: drives one stage
Nny2 n1 clk vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: sharp sampling instant on the window edge
Npq1 qb y vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: drives one inverter
Nnq1 qb clk n2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: as nny2
Nnq2 n2 y vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: drives one inverter
Cw_p1 p1 vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
.ends pfd_sample

.subckt pfd ref div enable up upb dn dnb wide vdd vss
Xref ref rst upn vdd vss pfd_edge
Xdiv div rst dnn vdd vss pfd_edge

* outputs
* The pass gates stand in for an inverter delay, so that upb and dnb switch with up and dn at the
* pump's steering pairs. Their size was set for less than 2 ps skew at either edge.
Npu1 up upn vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: steering gate plus reset gate
Nnu1 up upn vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: as npu1
Nnu2 upb vdd upn vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin rvt: slow enough to match npu1
Npu2 upb vss upn vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin rvt: as nnu2
Npd1 dn dnn vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: as npu1
Nnd1 dn dnn vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: as npu1
Nnd2 dnb vdd dnn vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin rvt: as nnu2
Npd2 dnb vss dnn vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin rvt: as nnu2

* reset
Npr1 clearb up vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: only ends the reset
Npr2 clearb dn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npr1
Nnr1 clearb up r1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: light load on up, adds delay
Nnr2 r1 dn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nnr1
* enable low holds both edge stages in reset, so the pump stays idle
Npr3 rst clearb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: drives both reset inputs
Npr4 rst enable vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: static hold only
Nnr3 rst clearb r2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: stacked, keeps the 2-fin inverter's falling edge
Nnr4 r2 enable vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: as nnr3

* window clock from the earlier edge
* Most of the delay is resistor into gate capacitance. The resistors spread less over the corners than
* gate delay does, which keeps the window inside 40 to 80 ps from ff to ss. The gates are 12 fins wide
* so that the wire load on each resistor node is a small part of its capacitance.
Npf1 f1 ref vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: stacked, only the idle edge
Npf2 firstb div f1 vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as npf1
Nnf1 firstb ref vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: the window starts on this edge
Nnf2 firstb div vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as nnf1
Npw1 w1 firstb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: low resistance beside rw1
Nnw1 w1 firstb vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as npw1
Rw1 w1 w1r {19k*res_scale}
Npw2 w2 w1r vdd vdd pmos_slvt l=20n nfin=12 delvtrand={agauss(0, mm_sigma, 1)} ; 12 fins: gate is the first delay capacitor
Nnw2 w2 w1r vss vss nmos_slvt l=20n nfin=12 delvtrand={agauss(0, mm_sigma, 1)} ; 12 fins: as npw2
Rw2 w2 w2r {19k*res_scale}
Npw3 window w2r vdd vdd pmos_slvt l=20n nfin=12 delvtrand={agauss(0, mm_sigma, 1)} ; 12 fins: gate is the second delay capacitor
Nnw3 window w2r vss vss nmos_slvt l=20n nfin=12 delvtrand={agauss(0, mm_sigma, 1)} ; 12 fins: as npw3

* both clocks high
Nps1 bothb ref vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: only the idle edge
Nps2 bothb div vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as nps1
Nns1 bothb ref s1 vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: fast edge from the later clock
Nns2 s1 div vss vss nmos_slvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as nns1
Nps3 both bothb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: fast data edge into the sampler
Nns3 both bothb vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: only the idle edge

* sample and hold wide
Xsample window both held vdd vss pfd_sample
Npo1 wideb held vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: keeps the dynamic node lightly loaded
Nno1 wideb held vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npo1
Npo2 wide wideb vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: one logic input, no timing
Nno2 wide wideb vss vss nmos_slvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: as npo2

Cw_upn upn vss {0.15f*wire_scale}
Cw_dnn dnn vss {0.15f*wire_scale}
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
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
Cw_held held vss {0.15f*wire_scale}
Cw_wideb wideb vss {0.15f*wire_scale}
Cw_wide wide vss {0.15f*wire_scale}
.ends pfd
