.subckt vco vctrl band4 band3 band2 band1 band0 ck ckb ibias vdd vss

* bias mirror
Nbias ibias ibias vss vss nmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one fin at 10 uA is the mirror unit
Nmirror pbias ibias vss vss nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 20 uA into the pmos diode
Npbias pbias pbias vdd vdd pmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 10 uA a fin, as on the nmos side
Cw_pbias pbias vss {0.15f*wire_scale}

* stage 0
Nup0 ring0 ring2 head0 vdd pmos_lvt l=40n nfin=180 asej={180*fin_area} adej={180*fin_area} psej={180*fin_edge} pdej={180*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; drive sets 1.8 mW, 40n for flicker noise
Ndown0 ring0 ring2 foot0 vss nmos_lvt l=40n nfin=180 asej={180*fin_area} adej={180*fin_area} psej={180*fin_edge} pdej={180*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; same fins as the pmos
Nhead0 head0 pbias vdd vdd pmos_lvt l=40n nfin=1350 asej={1350*fin_area} adej={1350*fin_area} psej={1350*fin_edge} pdej={1350*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 675:1 from the 20 uA diode, ring 14% below unstarved
Nfoot0 foot0 ibias vss vss nmos_lvt l=40n nfin=1350 asej={1350*fin_area} adej={1350*fin_area} psej={1350*fin_edge} pdej={1350*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1350:1 mirror, ring 14% below unstarved
Nvar0 vctrl ring0 vctrl vss nmos_slvt l=40n nfin=1560 asej={1560*fin_area} adej={1560*fin_area} psej={1560*fin_edge} pdej={1560*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1.6 bank units or more over 133 mV below VDD/2
Nload0 vdd ring0 vdd vdd pmos_lvt l=40n nfin=712 asej={712*fin_area} adej={712*fin_area} psej={712*fin_edge} pdej={712*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; fixed load, code 0 near 8.4 GHz at this drive
Ncap0_4 bank0_4 ring0 bank0_4 vss nmos_slvt l=40n nfin=2880 asej={2880*fin_area} adej={2880*fin_area} psej={2880*fin_edge} pdej={2880*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 units of 180 fins
Nswitch0_4 bank0_4 band4 vss vss nmos_lvt l=20n nfin=352 asej={352*fin_area} adej={352*fin_area} psej={352*fin_edge} pdej={352*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 units of 22 fins, same RC in every bit
Ncap0_3 bank0_3 ring0 bank0_3 vss nmos_slvt l=40n nfin=1440 asej={1440*fin_area} adej={1440*fin_area} psej={1440*fin_edge} pdej={1440*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 units of 180 fins
Nswitch0_3 bank0_3 band3 vss vss nmos_lvt l=20n nfin=176 asej={176*fin_area} adej={176*fin_area} psej={176*fin_edge} pdej={176*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 units of 22 fins, same RC in every bit
Ncap0_2 bank0_2 ring0 bank0_2 vss nmos_slvt l=40n nfin=720 asej={720*fin_area} adej={720*fin_area} psej={720*fin_edge} pdej={720*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 units of 180 fins
Nswitch0_2 bank0_2 band2 vss vss nmos_lvt l=20n nfin=88 asej={88*fin_area} adej={88*fin_area} psej={88*fin_edge} pdej={88*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 units of 22 fins, same RC in every bit
Ncap0_1 bank0_1 ring0 bank0_1 vss nmos_slvt l=40n nfin=360 asej={360*fin_area} adej={360*fin_area} psej={360*fin_edge} pdej={360*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 units of 180 fins
Nswitch0_1 bank0_1 band1 vss vss nmos_lvt l=20n nfin=44 asej={44*fin_area} adej={44*fin_area} psej={44*fin_edge} pdej={44*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 units of 22 fins, same RC in every bit
Ncap0_0 bank0_0 ring0 bank0_0 vss nmos_slvt l=40n nfin=180 asej={180*fin_area} adej={180*fin_area} psej={180*fin_edge} pdej={180*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one unit of 180 fins
Nswitch0_0 bank0_0 band0 vss vss nmos_lvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_edge} pdej={22*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one unit of 22 fins, same RC in every bit
Cw_ring0 ring0 vss {0.15f*wire_scale}
Cw_head0 head0 vss {0.15f*wire_scale}
Cw_foot0 foot0 vss {0.15f*wire_scale}
Cw_bank0_4 bank0_4 vss {0.15f*wire_scale}
Cw_bank0_3 bank0_3 vss {0.15f*wire_scale}
Cw_bank0_2 bank0_2 vss {0.15f*wire_scale}
Cw_bank0_1 bank0_1 vss {0.15f*wire_scale}
Cw_bank0_0 bank0_0 vss {0.15f*wire_scale}

* stage 1
Nup1 ring1 ring0 head1 vdd pmos_lvt l=40n nfin=180 asej={180*fin_area} adej={180*fin_area} psej={180*fin_edge} pdej={180*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; drive sets 1.8 mW, 40n for flicker noise
Ndown1 ring1 ring0 foot1 vss nmos_lvt l=40n nfin=180 asej={180*fin_area} adej={180*fin_area} psej={180*fin_edge} pdej={180*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; same fins as the pmos
Nhead1 head1 pbias vdd vdd pmos_lvt l=40n nfin=1350 asej={1350*fin_area} adej={1350*fin_area} psej={1350*fin_edge} pdej={1350*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 675:1 from the 20 uA diode, ring 14% below unstarved
Nfoot1 foot1 ibias vss vss nmos_lvt l=40n nfin=1350 asej={1350*fin_area} adej={1350*fin_area} psej={1350*fin_edge} pdej={1350*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1350:1 mirror, ring 14% below unstarved
Nvar1 vctrl ring1 vctrl vss nmos_slvt l=40n nfin=1560 asej={1560*fin_area} adej={1560*fin_area} psej={1560*fin_edge} pdej={1560*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1.6 bank units or more over 133 mV below VDD/2
Nload1 vdd ring1 vdd vdd pmos_lvt l=40n nfin=712 asej={712*fin_area} adej={712*fin_area} psej={712*fin_edge} pdej={712*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; fixed load, code 0 near 8.4 GHz at this drive
Ncap1_4 bank1_4 ring1 bank1_4 vss nmos_slvt l=40n nfin=2880 asej={2880*fin_area} adej={2880*fin_area} psej={2880*fin_edge} pdej={2880*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 units of 180 fins
Nswitch1_4 bank1_4 band4 vss vss nmos_lvt l=20n nfin=352 asej={352*fin_area} adej={352*fin_area} psej={352*fin_edge} pdej={352*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 units of 22 fins, same RC in every bit
Ncap1_3 bank1_3 ring1 bank1_3 vss nmos_slvt l=40n nfin=1440 asej={1440*fin_area} adej={1440*fin_area} psej={1440*fin_edge} pdej={1440*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 units of 180 fins
Nswitch1_3 bank1_3 band3 vss vss nmos_lvt l=20n nfin=176 asej={176*fin_area} adej={176*fin_area} psej={176*fin_edge} pdej={176*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 units of 22 fins, same RC in every bit
Ncap1_2 bank1_2 ring1 bank1_2 vss nmos_slvt l=40n nfin=720 asej={720*fin_area} adej={720*fin_area} psej={720*fin_edge} pdej={720*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 units of 180 fins
Nswitch1_2 bank1_2 band2 vss vss nmos_lvt l=20n nfin=88 asej={88*fin_area} adej={88*fin_area} psej={88*fin_edge} pdej={88*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 units of 22 fins, same RC in every bit
Ncap1_1 bank1_1 ring1 bank1_1 vss nmos_slvt l=40n nfin=360 asej={360*fin_area} adej={360*fin_area} psej={360*fin_edge} pdej={360*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 units of 180 fins
Nswitch1_1 bank1_1 band1 vss vss nmos_lvt l=20n nfin=44 asej={44*fin_area} adej={44*fin_area} psej={44*fin_edge} pdej={44*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 units of 22 fins, same RC in every bit
Ncap1_0 bank1_0 ring1 bank1_0 vss nmos_slvt l=40n nfin=180 asej={180*fin_area} adej={180*fin_area} psej={180*fin_edge} pdej={180*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one unit of 180 fins
Nswitch1_0 bank1_0 band0 vss vss nmos_lvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_edge} pdej={22*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one unit of 22 fins, same RC in every bit
Cw_ring1 ring1 vss {0.15f*wire_scale}
Cw_head1 head1 vss {0.15f*wire_scale}
Cw_foot1 foot1 vss {0.15f*wire_scale}
Cw_bank1_4 bank1_4 vss {0.15f*wire_scale}
Cw_bank1_3 bank1_3 vss {0.15f*wire_scale}
Cw_bank1_2 bank1_2 vss {0.15f*wire_scale}
Cw_bank1_1 bank1_1 vss {0.15f*wire_scale}
Cw_bank1_0 bank1_0 vss {0.15f*wire_scale}

* stage 2
Nup2 ring2 ring1 head2 vdd pmos_lvt l=40n nfin=180 asej={180*fin_area} adej={180*fin_area} psej={180*fin_edge} pdej={180*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; drive sets 1.8 mW, 40n for flicker noise
Ndown2 ring2 ring1 foot2 vss nmos_lvt l=40n nfin=180 asej={180*fin_area} adej={180*fin_area} psej={180*fin_edge} pdej={180*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; same fins as the pmos
Nhead2 head2 pbias vdd vdd pmos_lvt l=40n nfin=1350 asej={1350*fin_area} adej={1350*fin_area} psej={1350*fin_edge} pdej={1350*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 675:1 from the 20 uA diode, ring 14% below unstarved
Nfoot2 foot2 ibias vss vss nmos_lvt l=40n nfin=1350 asej={1350*fin_area} adej={1350*fin_area} psej={1350*fin_edge} pdej={1350*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1350:1 mirror, ring 14% below unstarved
Nvar2 vctrl ring2 vctrl vss nmos_slvt l=40n nfin=1560 asej={1560*fin_area} adej={1560*fin_area} psej={1560*fin_edge} pdej={1560*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1.6 bank units or more over 133 mV below VDD/2
Nload2 vdd ring2 vdd vdd pmos_lvt l=40n nfin=712 asej={712*fin_area} adej={712*fin_area} psej={712*fin_edge} pdej={712*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; fixed load, code 0 near 8.4 GHz at this drive
Ncap2_4 bank2_4 ring2 bank2_4 vss nmos_slvt l=40n nfin=2880 asej={2880*fin_area} adej={2880*fin_area} psej={2880*fin_edge} pdej={2880*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 units of 180 fins
Nswitch2_4 bank2_4 band4 vss vss nmos_lvt l=20n nfin=352 asej={352*fin_area} adej={352*fin_area} psej={352*fin_edge} pdej={352*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 units of 22 fins, same RC in every bit
Ncap2_3 bank2_3 ring2 bank2_3 vss nmos_slvt l=40n nfin=1440 asej={1440*fin_area} adej={1440*fin_area} psej={1440*fin_edge} pdej={1440*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 units of 180 fins
Nswitch2_3 bank2_3 band3 vss vss nmos_lvt l=20n nfin=176 asej={176*fin_area} adej={176*fin_area} psej={176*fin_edge} pdej={176*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 units of 22 fins, same RC in every bit
Ncap2_2 bank2_2 ring2 bank2_2 vss nmos_slvt l=40n nfin=720 asej={720*fin_area} adej={720*fin_area} psej={720*fin_edge} pdej={720*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 units of 180 fins
Nswitch2_2 bank2_2 band2 vss vss nmos_lvt l=20n nfin=88 asej={88*fin_area} adej={88*fin_area} psej={88*fin_edge} pdej={88*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 units of 22 fins, same RC in every bit
Ncap2_1 bank2_1 ring2 bank2_1 vss nmos_slvt l=40n nfin=360 asej={360*fin_area} adej={360*fin_area} psej={360*fin_edge} pdej={360*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 units of 180 fins
Nswitch2_1 bank2_1 band1 vss vss nmos_lvt l=20n nfin=44 asej={44*fin_area} adej={44*fin_area} psej={44*fin_edge} pdej={44*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 units of 22 fins, same RC in every bit
Ncap2_0 bank2_0 ring2 bank2_0 vss nmos_slvt l=40n nfin=180 asej={180*fin_area} adej={180*fin_area} psej={180*fin_edge} pdej={180*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one unit of 180 fins
Nswitch2_0 bank2_0 band0 vss vss nmos_lvt l=20n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_edge} pdej={22*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; one unit of 22 fins, same RC in every bit
Cw_ring2 ring2 vss {0.15f*wire_scale}
Cw_head2 head2 vss {0.15f*wire_scale}
Cw_foot2 foot2 vss {0.15f*wire_scale}
Cw_bank2_4 bank2_4 vss {0.15f*wire_scale}
Cw_bank2_3 bank2_3 vss {0.15f*wire_scale}
Cw_bank2_2 bank2_2 vss {0.15f*wire_scale}
Cw_bank2_1 bank2_1 vss {0.15f*wire_scale}
Cw_bank2_0 bank2_0 vss {0.15f*wire_scale}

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
