.subckt vco vctrl band4 band3 band2 band1 band0 ck ckb ibias hold vdd vss

* bias mirror
Nbias ibias ibias vss vss nmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin at 10 uA is the mirror unit
Nmirror pbias ibias vss vss nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 20 uA into the pmos diode
Npbias pbias pbias vdd vdd pmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 10 uA a fin, as on the nmos side
Cw_pbias pbias vss {0.15f*wire_scale}

* starving filters
* The mirror gates leak up to 14 nA once the ring runs, and that current flows through the filter
* resistors, so they are kept small enough that the ring moves by 0.05% or less when the bypass
* opens. The capacitors are kept small as well, since with the bypass closed the 10 uA diode charges
* them at every start.
Rfilter_n ibias ibias_filtered {70k*res_scale} ; 0.5 to 0.8 mV of leakage drop, the larger share of the shift
Cfilter_n ibias_filtered vss {0.7p*cap_scale} ; with the foot gates a corner near 1.9 MHz
Rfilter_p pbias pbias_filtered {50k*res_scale} ; the head gates leak up to 12 nA at ff
Cfilter_p pbias_filtered vdd {1.2p*cap_scale} ; to vdd, which the head gates see; twice the n side, as the 20 uA mirror charges it
Nbypass_nn ibias hold ibias_filtered vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: well under the diode's 12 kOhm
Nbypass_np ibias hold_bar ibias_filtered vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; carries the bypass near 0.45 V at ss
Nbypass_pn pbias hold pbias_filtered vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; carries the bypass near 0.2 V
Nbypass_pp pbias hold_bar pbias_filtered vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, and cancels its gate charge
Nhold_bar_n hold_bar hold vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; drives the two pmos bypass gates
Nhold_bar_p hold_bar hold vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos
Cw_ibias_filtered ibias_filtered vss {0.15f*wire_scale}
Cw_pbias_filtered pbias_filtered vss {0.15f*wire_scale}
Cw_hold_bar hold_bar vss {0.15f*wire_scale}

* stage 0
Nup0 ring0 ring2 head0 vdd pmos_lvt l=40n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_edge} pdej={220*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 220 fins: 2.3 mW at typical with every junction counted, 40n for flicker noise
Ndown0 ring0 ring2 foot0 vss nmos_lvt l=40n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_edge} pdej={220*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; same fins as the pmos
Nhead0 head0 pbias_filtered vdd vdd pmos_lvt l=40n nfin=1650 asej={1650*fin_area} adej={1650*fin_area} psej={1650*fin_edge} pdej={1650*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 825:1 from the 20 uA diode, 7.5 times the drive
Nfoot0 foot0 ibias_filtered vss vss nmos_lvt l=40n nfin=1650 asej={1650*fin_area} adej={1650*fin_area} psej={1650*fin_edge} pdej={1650*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1650:1 mirror, 7.5 times the drive
Nvar0 vctrl ring0 vctrl vss nmos_slvt l=40n nfin=2120 asej={2120*fin_area} adej={2120*fin_area} psej={2120*fin_edge} pdej={2120*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1.6 bank units or more over 133 mV below VDD/2, every code at ss
* Each unit's diffusion is on ground and its gate sits behind a pass gate, so an open unit leaves
* only the pass gate's junctions on the ring. The clamp grounds the open unit's gate, so no node
* floats and the band settles at once.
Npass_n0_4 ring0 band_on4 bank0_4 vss nmos_slvt l=20n nfin=496 asej={496*fin_area} adej={496*fin_area} psej={496*fin_edge} pdej={496*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 x 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p0_4 ring0 band_bar4 bank0_4 vdd pmos_slvt l=20n nfin=496 asej={496*fin_area} adej={496*fin_area} psej={496*fin_edge} pdej={496*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest0_4 bank0_4 band_bar4 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge} pdej={16*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap0_4 vss bank0_4 vss vss nmos_slvt l=40n nfin=2912 asej={2912*fin_area} adej={2912*fin_area} psej={2912*fin_edge} pdej={2912*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 units of 182 fins
Npass_n0_3 ring0 band_on3 bank0_3 vss nmos_slvt l=20n nfin=248 asej={248*fin_area} adej={248*fin_area} psej={248*fin_edge} pdej={248*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 x 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p0_3 ring0 band_bar3 bank0_3 vdd pmos_slvt l=20n nfin=248 asej={248*fin_area} adej={248*fin_area} psej={248*fin_edge} pdej={248*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest0_3 bank0_3 band_bar3 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap0_3 vss bank0_3 vss vss nmos_slvt l=40n nfin=1456 asej={1456*fin_area} adej={1456*fin_area} psej={1456*fin_edge} pdej={1456*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 units of 182 fins
Npass_n0_2 ring0 band_on2 bank0_2 vss nmos_slvt l=20n nfin=124 asej={124*fin_area} adej={124*fin_area} psej={124*fin_edge} pdej={124*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 x 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p0_2 ring0 band_bar2 bank0_2 vdd pmos_slvt l=20n nfin=124 asej={124*fin_area} adej={124*fin_area} psej={124*fin_edge} pdej={124*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest0_2 bank0_2 band_bar2 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap0_2 vss bank0_2 vss vss nmos_slvt l=40n nfin=728 asej={728*fin_area} adej={728*fin_area} psej={728*fin_edge} pdej={728*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 units of 182 fins
Npass_n0_1 ring0 band_on1 bank0_1 vss nmos_slvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_edge} pdej={62*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 x 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p0_1 ring0 band_bar1 bank0_1 vdd pmos_slvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_edge} pdej={62*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest0_1 bank0_1 band_bar1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap0_1 vss bank0_1 vss vss nmos_slvt l=40n nfin=364 asej={364*fin_area} adej={364*fin_area} psej={364*fin_edge} pdej={364*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 units of 182 fins
Npass_n0_0 ring0 band_on0 bank0_0 vss nmos_slvt l=20n nfin=31 asej={31*fin_area} adej={31*fin_area} psej={31*fin_edge} pdej={31*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p0_0 ring0 band_bar0 bank0_0 vdd pmos_slvt l=20n nfin=31 asej={31*fin_area} adej={31*fin_area} psej={31*fin_edge} pdej={31*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest0_0 bank0_0 band_bar0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap0_0 vss bank0_0 vss vss nmos_slvt l=40n nfin=182 asej={182*fin_area} adej={182*fin_area} psej={182*fin_edge} pdej={182*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one unit of 182 fins
Cw_ring0 ring0 vss {0.15f*wire_scale}
Cw_head0 head0 vss {0.15f*wire_scale}
Cw_foot0 foot0 vss {0.15f*wire_scale}
Cw_bank0_4 bank0_4 vss {0.15f*wire_scale}
Cw_bank0_3 bank0_3 vss {0.15f*wire_scale}
Cw_bank0_2 bank0_2 vss {0.15f*wire_scale}
Cw_bank0_1 bank0_1 vss {0.15f*wire_scale}
Cw_bank0_0 bank0_0 vss {0.15f*wire_scale}

* stage 1
Nup1 ring1 ring0 head1 vdd pmos_lvt l=40n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_edge} pdej={220*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 220 fins: 2.3 mW at typical with every junction counted, 40n for flicker noise
Ndown1 ring1 ring0 foot1 vss nmos_lvt l=40n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_edge} pdej={220*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; same fins as the pmos
Nhead1 head1 pbias_filtered vdd vdd pmos_lvt l=40n nfin=1650 asej={1650*fin_area} adej={1650*fin_area} psej={1650*fin_edge} pdej={1650*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 825:1 from the 20 uA diode, 7.5 times the drive
Nfoot1 foot1 ibias_filtered vss vss nmos_lvt l=40n nfin=1650 asej={1650*fin_area} adej={1650*fin_area} psej={1650*fin_edge} pdej={1650*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1650:1 mirror, 7.5 times the drive
Nvar1 vctrl ring1 vctrl vss nmos_slvt l=40n nfin=2120 asej={2120*fin_area} adej={2120*fin_area} psej={2120*fin_edge} pdej={2120*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1.6 bank units or more over 133 mV below VDD/2, every code at ss
Npass_n1_4 ring1 band_on4 bank1_4 vss nmos_slvt l=20n nfin=496 asej={496*fin_area} adej={496*fin_area} psej={496*fin_edge} pdej={496*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 x 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p1_4 ring1 band_bar4 bank1_4 vdd pmos_slvt l=20n nfin=496 asej={496*fin_area} adej={496*fin_area} psej={496*fin_edge} pdej={496*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest1_4 bank1_4 band_bar4 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge} pdej={16*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap1_4 vss bank1_4 vss vss nmos_slvt l=40n nfin=2912 asej={2912*fin_area} adej={2912*fin_area} psej={2912*fin_edge} pdej={2912*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 units of 182 fins
Npass_n1_3 ring1 band_on3 bank1_3 vss nmos_slvt l=20n nfin=248 asej={248*fin_area} adej={248*fin_area} psej={248*fin_edge} pdej={248*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 x 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p1_3 ring1 band_bar3 bank1_3 vdd pmos_slvt l=20n nfin=248 asej={248*fin_area} adej={248*fin_area} psej={248*fin_edge} pdej={248*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest1_3 bank1_3 band_bar3 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap1_3 vss bank1_3 vss vss nmos_slvt l=40n nfin=1456 asej={1456*fin_area} adej={1456*fin_area} psej={1456*fin_edge} pdej={1456*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 units of 182 fins
Npass_n1_2 ring1 band_on2 bank1_2 vss nmos_slvt l=20n nfin=124 asej={124*fin_area} adej={124*fin_area} psej={124*fin_edge} pdej={124*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 x 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p1_2 ring1 band_bar2 bank1_2 vdd pmos_slvt l=20n nfin=124 asej={124*fin_area} adej={124*fin_area} psej={124*fin_edge} pdej={124*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest1_2 bank1_2 band_bar2 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap1_2 vss bank1_2 vss vss nmos_slvt l=40n nfin=728 asej={728*fin_area} adej={728*fin_area} psej={728*fin_edge} pdej={728*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 units of 182 fins
Npass_n1_1 ring1 band_on1 bank1_1 vss nmos_slvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_edge} pdej={62*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 x 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p1_1 ring1 band_bar1 bank1_1 vdd pmos_slvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_edge} pdej={62*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest1_1 bank1_1 band_bar1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap1_1 vss bank1_1 vss vss nmos_slvt l=40n nfin=364 asej={364*fin_area} adej={364*fin_area} psej={364*fin_edge} pdej={364*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 units of 182 fins
Npass_n1_0 ring1 band_on0 bank1_0 vss nmos_slvt l=20n nfin=31 asej={31*fin_area} adej={31*fin_area} psej={31*fin_edge} pdej={31*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p1_0 ring1 band_bar0 bank1_0 vdd pmos_slvt l=20n nfin=31 asej={31*fin_area} adej={31*fin_area} psej={31*fin_edge} pdej={31*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest1_0 bank1_0 band_bar0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap1_0 vss bank1_0 vss vss nmos_slvt l=40n nfin=182 asej={182*fin_area} adej={182*fin_area} psej={182*fin_edge} pdej={182*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one unit of 182 fins
Cw_ring1 ring1 vss {0.15f*wire_scale}
Cw_head1 head1 vss {0.15f*wire_scale}
Cw_foot1 foot1 vss {0.15f*wire_scale}
Cw_bank1_4 bank1_4 vss {0.15f*wire_scale}
Cw_bank1_3 bank1_3 vss {0.15f*wire_scale}
Cw_bank1_2 bank1_2 vss {0.15f*wire_scale}
Cw_bank1_1 bank1_1 vss {0.15f*wire_scale}
Cw_bank1_0 bank1_0 vss {0.15f*wire_scale}

* stage 2
Nup2 ring2 ring1 head2 vdd pmos_lvt l=40n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_edge} pdej={220*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 220 fins: 2.3 mW at typical with every junction counted, 40n for flicker noise
Ndown2 ring2 ring1 foot2 vss nmos_lvt l=40n nfin=220 asej={220*fin_area} adej={220*fin_area} psej={220*fin_edge} pdej={220*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; same fins as the pmos
Nhead2 head2 pbias_filtered vdd vdd pmos_lvt l=40n nfin=1650 asej={1650*fin_area} adej={1650*fin_area} psej={1650*fin_edge} pdej={1650*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 825:1 from the 20 uA diode, 7.5 times the drive
Nfoot2 foot2 ibias_filtered vss vss nmos_lvt l=40n nfin=1650 asej={1650*fin_area} adej={1650*fin_area} psej={1650*fin_edge} pdej={1650*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1650:1 mirror, 7.5 times the drive
Nvar2 vctrl ring2 vctrl vss nmos_slvt l=40n nfin=2120 asej={2120*fin_area} adej={2120*fin_area} psej={2120*fin_edge} pdej={2120*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1.6 bank units or more over 133 mV below VDD/2, every code at ss
Npass_n2_4 ring2 band_on4 bank2_4 vss nmos_slvt l=20n nfin=496 asej={496*fin_area} adej={496*fin_area} psej={496*fin_edge} pdej={496*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 x 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p2_4 ring2 band_bar4 bank2_4 vdd pmos_slvt l=20n nfin=496 asej={496*fin_area} adej={496*fin_area} psej={496*fin_edge} pdej={496*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest2_4 bank2_4 band_bar4 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge} pdej={16*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap2_4 vss bank2_4 vss vss nmos_slvt l=40n nfin=2912 asej={2912*fin_area} adej={2912*fin_area} psej={2912*fin_edge} pdej={2912*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 units of 182 fins
Npass_n2_3 ring2 band_on3 bank2_3 vss nmos_slvt l=20n nfin=248 asej={248*fin_area} adej={248*fin_area} psej={248*fin_edge} pdej={248*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 x 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p2_3 ring2 band_bar3 bank2_3 vdd pmos_slvt l=20n nfin=248 asej={248*fin_area} adej={248*fin_area} psej={248*fin_edge} pdej={248*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest2_3 bank2_3 band_bar3 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap2_3 vss bank2_3 vss vss nmos_slvt l=40n nfin=1456 asej={1456*fin_area} adej={1456*fin_area} psej={1456*fin_edge} pdej={1456*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 units of 182 fins
Npass_n2_2 ring2 band_on2 bank2_2 vss nmos_slvt l=20n nfin=124 asej={124*fin_area} adej={124*fin_area} psej={124*fin_edge} pdej={124*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 x 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p2_2 ring2 band_bar2 bank2_2 vdd pmos_slvt l=20n nfin=124 asej={124*fin_area} adej={124*fin_area} psej={124*fin_edge} pdej={124*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest2_2 bank2_2 band_bar2 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap2_2 vss bank2_2 vss vss nmos_slvt l=40n nfin=728 asej={728*fin_area} adej={728*fin_area} psej={728*fin_edge} pdej={728*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 units of 182 fins
Npass_n2_1 ring2 band_on1 bank2_1 vss nmos_slvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_edge} pdej={62*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 x 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p2_1 ring2 band_bar1 bank2_1 vdd pmos_slvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_edge} pdej={62*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest2_1 bank2_1 band_bar1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap2_1 vss bank2_1 vss vss nmos_slvt l=40n nfin=364 asej={364*fin_area} adej={364*fin_area} psej={364*fin_edge} pdej={364*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 units of 182 fins
Npass_n2_0 ring2 band_on0 bank2_0 vss nmos_slvt l=20n nfin=31 asej={31*fin_area} adej={31*fin_area} psej={31*fin_edge} pdej={31*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 31 fins: 3.5 ps with its unit at ss mid-rail
Npass_p2_0 ring2 band_bar0 bank2_0 vdd pmos_slvt l=20n nfin=31 asej={31*fin_area} adej={31*fin_area} psej={31*fin_edge} pdej={31*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as the nmos, passes the top of the swing
Nrest2_0 bank2_0 band_bar0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin a unit grounds the open unit
Ncap2_0 vss bank2_0 vss vss nmos_slvt l=40n nfin=182 asej={182*fin_area} adej={182*fin_area} psej={182*fin_edge} pdej={182*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one unit of 182 fins
Cw_ring2 ring2 vss {0.15f*wire_scale}
Cw_head2 head2 vss {0.15f*wire_scale}
Cw_foot2 foot2 vss {0.15f*wire_scale}
Cw_bank2_4 bank2_4 vss {0.15f*wire_scale}
Cw_bank2_3 bank2_3 vss {0.15f*wire_scale}
Cw_bank2_2 bank2_2 vss {0.15f*wire_scale}
Cw_bank2_1 bank2_1 vss {0.15f*wire_scale}
Cw_bank2_0 bank2_0 vss {0.15f*wire_scale}

* band bit drivers
Nbar_n4 band_bar4 band4 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge} pdej={16*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 fins, one a unit: pmos pass gates and the clamps
Nbar_p4 band_bar4 band4 vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge} pdej={16*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as Nbar_n4
Non_n4 band_on4 band_bar4 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge} pdej={16*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 fins, one a unit: nmos pass gates
Non_p4 band_on4 band_bar4 vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge} pdej={16*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as Non_n4
Cw_band_bar4 band_bar4 vss {0.15f*wire_scale}
Cw_band_on4 band_on4 vss {0.15f*wire_scale}
Nbar_n3 band_bar3 band3 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins, one a unit: pmos pass gates and the clamps
Nbar_p3 band_bar3 band3 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as Nbar_n3
Non_n3 band_on3 band_bar3 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins, one a unit: nmos pass gates
Non_p3 band_on3 band_bar3 vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as Non_n3
Cw_band_bar3 band_bar3 vss {0.15f*wire_scale}
Cw_band_on3 band_on3 vss {0.15f*wire_scale}
Nbar_n2 band_bar2 band2 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, one a unit: pmos pass gates and the clamps
Nbar_p2 band_bar2 band2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as Nbar_n2
Non_n2 band_on2 band_bar2 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, one a unit: nmos pass gates
Non_p2 band_on2 band_bar2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as Non_n2
Cw_band_bar2 band_bar2 vss {0.15f*wire_scale}
Cw_band_on2 band_on2 vss {0.15f*wire_scale}
Nbar_n1 band_bar1 band1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins, one a unit: pmos pass gates and the clamps
Nbar_p1 band_bar1 band1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as Nbar_n1
Non_n1 band_on1 band_bar1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins, one a unit: nmos pass gates
Non_p1 band_on1 band_bar1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as Non_n1
Cw_band_bar1 band_bar1 vss {0.15f*wire_scale}
Cw_band_on1 band_on1 vss {0.15f*wire_scale}
Nbar_n0 band_bar0 band0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins, the least for 1 unit: pmos pass gates and the clamps
Nbar_p0 band_bar0 band0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as Nbar_n0
Non_n0 band_on0 band_bar0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins, the least for 1 unit: nmos pass gates
Non_p0 band_on0 band_bar0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; as Non_n0
Cw_band_bar0 band_bar0 vss {0.15f*wire_scale}
Cw_band_on0 band_on0 vss {0.15f*wire_scale}

* output buffers
Nbufn ckbuf ring0 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; small load on the ring
Nbufp ckbuf ring0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; small load on the ring
Nckn ck ckbuf vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; sharp edge into the divider and dcc
Nckp ck ckbuf vdd vdd pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; sharp edge into the divider and dcc
Nckbn ckb ring0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; equal to the keeper
Nckbp ckb ring0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; equal to the keeper
* ckb comes one stage earlier than ck; the keeper holds it back until ck moves, which leaves
* the two within 3 ps at every code
Nkeepn ckb ck vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; equal to the ckb driver
Nkeepp ckb ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; equal to the ckb driver
Cw_ckbuf ckbuf vss {0.15f*wire_scale}
Cw_ck ck vss {0.15f*wire_scale}
Cw_ckb ckb vss {0.15f*wire_scale}
* ckb has no gate load of its own and sits between its driver and the keeper
Cw_ckb_route ckb vss {1f*wire_scale} ; 1 fF: the ckb route, without which the node is almost bare
.ends vco
