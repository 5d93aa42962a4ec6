.subckt bias enable ref ibias_cp ibias_vco ibias_cmp ibias_dcc vref vdd vss

* half-supply stack
Nhalf_top vdd vdd mid vss nmos_rvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 long fin: about 1 uA down the stack
Nhalf_bot mid mid half_foot vss nmos_rvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; twin of the top device, so mid sits at vdd/2
Nhalf_en half_foot enable vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge} pdej={6*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 6 fins: under 0.5 mV drop at 1 uA
Nhalf_off mid enable vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; rvt: little leakage into mid when enabled

* ring and corrector currents, set by vsg = vdd/2 alone
Nvco_out ibias_vco mid vdd vdd pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge} pdej={6*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 6 fins: 10 uA at vsg = vdd/2
Ndcc_out ibias_dcc mid vdd vdd pmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge} pdej={6*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; copy of the ring source

* amplifier tail bias
Ntail_ref tail_bias mid vdd vdd pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: 5 uA
Ntail_diode tail_bias tail_bias vss vss nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; long: the tails copy it at low vds

* pump current, vdd/2 across a filter-kind resistor
Ncp_tail cp_tail tail_bias vss vss nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: about 5 uA
Ncp_fb cp_diode cp_node cp_tail vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: leaves the tail 0.14 V at a vdd/2 input
Ncp_ref cp_gate mid cp_tail vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; twin of the feedback input
Ncp_load cp_diode cp_diode vdd vdd pmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin at 2.3 uA: about the source's density
Ncp_mirror cp_gate cp_diode vdd vdd pmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; twin of the load
Ncp_src cp_node cp_gate vdd vdd pmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 long fins: 10 uA with a high output resistance
Ncp_out ibias_cp cp_gate vdd vdd pmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; copy of the source
Ncp_off cp_gate enable vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; holds the pump current off when disabled
Rcp cp_node vss {35k*res_scale} ; 35 kOhm: 10 uA at vdd/2
Ccp cp_gate vdd {0.15p*cap_scale} ; 0.15 pF: dominant pole, slews down from vdd at power-up in under 20 ns at ss

* comparator current, switched capacitor clocked by ref
Ncmp_tail cmp_tail tail_bias vss vss nmos_lvt l=40n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: about 11 uA, so the load density tracks the source
Ncmp_fb cmp_diode cmp_node cmp_tail vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: leaves the tail 0.14 V at a vdd/2 input
Ncmp_ref cmp_gate mid cmp_tail vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; twin of the feedback input
Ncmp_load cmp_diode cmp_diode vdd vdd pmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins at 5.5 uA: about the source's density
Ncmp_mirror cmp_gate cmp_diode vdd vdd pmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; twin of the load
Ncmp_src cmp_node cmp_gate vdd vdd pmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 long fins: 10 uA into the switched capacitors
Ncmp_out ibias_cmp cmp_filtered vdd vdd pmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; copy of the source behind the ripple filter
Ncmp_off cmp_gate enable vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; on the amplifier side, so its leakage never reaches the filter
Ncharge_a cmp_node ref sc_a vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 slvt fins: settles at vgs = vdd/2 in half a period
Ndump_a sc_a ref_b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: empties 56 fF in half a period
Ncharge_b cmp_node ref_b sc_b vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; twin of the a-side charge switch
Ndump_b sc_b ref vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; twin of the a-side dump switch
Nref_inv_n ref_b ref vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: sharp edges into 7 switch fins
Nref_inv_p ref_b ref vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: sharp edges into 7 switch fins

* The two capacitors take turns, so the reservoir ripple comes at 500 MHz and at half the size.
Csc_a sc_a vss {56.3f*cap_scale} ; half of 114 fF for 10 uA at vdd/2, less 1.5% for the top-plate parasitics
Csc_b sc_b vss {56.3f*cap_scale} ; twin of the a-side capacitor
Creservoir cmp_node vss {2p*cap_scale} ; 2 pF: 10 mV of ripple, loop settled within 50 ns
Rgain cmp_diode cmp_gate {200k*res_scale} ; 200 kOhm: gain near 6, and no current through it at balance

* The filter sits outside the loop and has a rising impedance, so it barely loads the amplifier.
Rfilter1 cmp_gate cmp_filter1 {50k*res_scale} ; 3 ns pole with Cfilter1
Cfilter1 cmp_filter1 vdd {60f*cap_scale} ; 60 fF: to vdd, like the source gate
Rfilter2 cmp_filter1 cmp_filtered {100k*res_scale} ; twice the first resistor, so the second pole barely loads the first
Cfilter2 cmp_filtered vdd {30f*cap_scale} ; 3 ns pole with Rfilter2

* half-supply output
Rvref_top vdd vref {800*res_scale} ; 800 Ohm: 400 Ohm Thevenin into the hold switch
Rvref_bot vref vss {800*res_scale} ; twin of the top resistor, so vref is exactly vdd/2

* wire loads
Cw_mid mid vss {0.15f*wire_scale}
Cw_half_foot half_foot vss {0.15f*wire_scale}
Cw_tail_bias tail_bias vss {0.15f*wire_scale}
Cw_cp_tail cp_tail vss {0.15f*wire_scale}
Cw_cp_diode cp_diode vss {0.15f*wire_scale}
Cw_cp_gate cp_gate vss {0.15f*wire_scale}
Cw_cp_node cp_node vss {0.15f*wire_scale}
Cw_cmp_tail cmp_tail vss {0.15f*wire_scale}
Cw_cmp_diode cmp_diode vss {0.15f*wire_scale}
Cw_cmp_gate cmp_gate vss {0.15f*wire_scale}
Cw_cmp_node cmp_node vss {0.15f*wire_scale}
Cw_cmp_filter1 cmp_filter1 vss {0.15f*wire_scale}
Cw_cmp_filtered cmp_filtered vss {0.15f*wire_scale}
Cw_sc_a sc_a vss {0.15f*wire_scale}
Cw_sc_b sc_b vss {0.15f*wire_scale}
Cw_ref_b ref_b vss {0.15f*wire_scale}
Cw_ibias_cp ibias_cp vss {0.15f*wire_scale}
Cw_ibias_vco ibias_vco vss {0.15f*wire_scale}
Cw_ibias_cmp ibias_cmp vss {0.15f*wire_scale}
Cw_ibias_dcc ibias_dcc vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}

.ends bias
