.subckt loop_filter vctrl hold gear vref vdd vss

* filter
Rzero vctrl c1_node {10k*res_scale} ; 10 kOhm: zero at a fifth of the 3.8 MHz crossover with C1
C1 c1_node vss {21p*cap_scale} ; 21 pF: zero at a fifth of the crossover with R
* The ring loads vctrl with 0.43 to 0.58 pF of its own (varactor gates and junctions, model bench at ss
* and ff), which does not follow cap_scale, so C2 is drawn small enough that C1/C2 stays above 24 at ff.
C2 vctrl vss {0.12p*cap_scale} ; 0.12 pF: 0.67 pF with the ring's load at ff, C1/C2 of 25

* acquisition gear halves R
Rgear vctrl gear_node {10k*res_scale} ; 10 kOhm: equal to Rzero
Ngear_n gear_node gear c1_node vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge} pdej={32*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 32 fins: under 400 Ohm at mid-rail at ss, 3% of Rgear
Ngear_p gear_node gear_bar c1_node vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge} pdej={32*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 32 fins: as ngear_n
Ngear_inv_n gear_bar gear vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: gear changes once a lock
Ngear_inv_p gear_bar gear vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: as ngear_inv_n

* hold to the reference
Nhold_n c1_node hold vref vss nmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge} pdej={96*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 96 fins: about 120 Ohm at mid-rail at ss, lvt for low leakage once open
Nhold_p c1_node hold_bar vref vdd pmos_lvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge} pdej={96*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 96 fins: as nhold_n
Nhold_inv_n hold_bar hold vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: drives the 96-fin gate in well under a nanosecond
Nhold_inv_p hold_bar hold vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: as nhold_inv_n

* wire loads
Cw_c1_node c1_node vss {0.15f*wire_scale}
Cw_gear_node gear_node vss {0.15f*wire_scale}
Cw_gear_bar gear_bar vss {0.15f*wire_scale}
Cw_hold_bar hold_bar vss {0.15f*wire_scale}

.ends loop_filter
