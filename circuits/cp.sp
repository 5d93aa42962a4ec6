.subckt cp up upb dn dnb icp4 icp3 icp2 icp1 icp0 gear vctrl ibias vdd vss

* current code
Nbias ibias ibias vss vss nmos_lvt l=40n nfin=35 delvtrand={agauss(0, mm_sigma, 1)} ; 35 fins: 31 to match the legs, 4 more to take out the copies' channel-length gain
Nbase base ibias vss vss nmos_lvt l=40n nfin=29 delvtrand={agauss(0, mm_sigma, 1)} ; 29 fins: the 10 uA floor, trimmed so code 31 lands on five times code 0
Nbase_switch dac_sum vdd base vss nmos_lvt l=20n nfin=7 delvtrand={agauss(0, mm_sigma, 1)} ; 7 fins: always on, same drop per fin as the code switches
Nleg4 leg4 ibias vss vss nmos_lvt l=40n nfin=64 delvtrand={agauss(0, mm_sigma, 1)} ; 64 fins: 16 steps of 1.29 uA
Ncode4 dac_sum icp4 leg4 vss nmos_lvt l=20n nfin=16 delvtrand={agauss(0, mm_sigma, 1)} ; 16 fins: a quarter of its leg, equal drop in every leg
Nleg3 leg3 ibias vss vss nmos_lvt l=40n nfin=32 delvtrand={agauss(0, mm_sigma, 1)} ; 32 fins: 8 steps
Ncode3 dac_sum icp3 leg3 vss nmos_lvt l=20n nfin=8 delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: a quarter of its leg
Nleg2 leg2 ibias vss vss nmos_lvt l=40n nfin=16 delvtrand={agauss(0, mm_sigma, 1)} ; 16 fins: 4 steps
Ncode2 dac_sum icp2 leg2 vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: a quarter of its leg
Nleg1 leg1 ibias vss vss nmos_lvt l=40n nfin=8 delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: 2 steps
Ncode1 dac_sum icp1 leg1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: a quarter of its leg
Nleg0 leg0 ibias vss vss nmos_lvt l=40n nfin=4 delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: 1 step
Ncode0 dac_sum icp0 leg0 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: a quarter of its leg

* sum diode and gear
* Gear switches out three quarters of the sum diode, so every copy below carries four times the current.
Nsum_unit dac_sum dac_sum vdd vdd pmos_lvt l=40n nfin=15 delvtrand={agauss(0, mm_sigma, 1)} ; 15 fins: one unit, 16 less the compression at four times the density
Nsum_gear gear_split dac_sum vdd vdd pmos_lvt l=40n nfin=49 delvtrand={agauss(0, mm_sigma, 1)} ; 49 fins: brings the normal width to 64, a quarter per copy unit
Ngear_switch dac_sum gear gear_split vdd pmos_lvt l=20n nfin=32 delvtrand={agauss(0, mm_sigma, 1)} ; 32 fins: small drop, so the split holds over corners
Ncopy sink_gate dac_sum vdd vdd pmos_lvt l=40n nfin=16 delvtrand={agauss(0, mm_sigma, 1)} ; 16 fins: a quarter of the code current, all of it in gear

* down sink and its diode
Ndiode_upper sink_gate sink_gate diode_mid vss nmos_lvt l=40n nfin=200 delvtrand={agauss(0, mm_sigma, 1)} ; 200 fins: a quarter of the sink
Ndiode_lower diode_mid sink_gate vss vss nmos_lvt l=40n nfin=200 delvtrand={agauss(0, mm_sigma, 1)} ; 200 fins: stacked like the sink
Nsink_upper sink sink_gate sink_mid vss nmos_lvt l=40n nfin=800 delvtrand={agauss(0, mm_sigma, 1)} ; 800 fins: 200 uA stays saturated at 0.2 V less the switch drop
Nsink_lower sink_mid sink_gate vss vss nmos_lvt l=40n nfin=800 delvtrand={agauss(0, mm_sigma, 1)} ; 800 fins: stacked, keeps the current within 5% over the window

* up source
Nsource_upper source_mid source_gate vdd vdd pmos_lvt l=30n nfin=800 delvtrand={agauss(0, mm_sigma, 1)} ; 800 fins: 200 uA with 0.15 V across at ss
Nsource_lower source source_gate source_mid vdd pmos_lvt l=30n nfin=800 delvtrand={agauss(0, mm_sigma, 1)} ; 800 fins, 30 nm: stacked, less drain-induced leakage at 10 uA and 125 C

* steering
Ndown_out vctrl dn sink vss nmos_lvt l=20n nfin=40 delvtrand={agauss(0, mm_sigma, 1)} ; 40 fins: 30 to 50 mV at 200 uA, lvt for low leakage at 125 C
Ndown_replica replica dnb sink vss nmos_lvt l=20n nfin=40 delvtrand={agauss(0, mm_sigma, 1)} ; 40 fins: same drop as the output path
Nup_out vctrl upb source vdd pmos_lvt l=20n nfin=40 delvtrand={agauss(0, mm_sigma, 1)} ; 40 fins: 50 to 70 mV at 200 uA, the regulator makes up for it
Nup_replica replica up source vdd pmos_lvt l=20n nfin=40 delvtrand={agauss(0, mm_sigma, 1)} ; 40 fins: as ndown_replica

* replica branch
Nreplica_source_upper replica_source_mid source_gate vdd vdd pmos_lvt l=30n nfin=100 delvtrand={agauss(0, mm_sigma, 1)} ; 100 fins: an eighth of the source
Nreplica_source_lower replica_source source_gate replica_source_mid vdd pmos_lvt l=30n nfin=100 delvtrand={agauss(0, mm_sigma, 1)} ; 100 fins: an eighth
Nreplica_up_switch sense vss replica_source vdd pmos_lvt l=20n nfin=5 delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: an eighth of the steering switch, always on
Nreplica_down_switch sense vdd replica_sink vss nmos_lvt l=20n nfin=5 delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: as nreplica_up_switch
Nreplica_sink_upper replica_sink sink_gate replica_sink_mid vss nmos_lvt l=40n nfin=100 delvtrand={agauss(0, mm_sigma, 1)} ; 100 fins: an eighth of the sink
Nreplica_sink_lower replica_sink_mid sink_gate vss vss nmos_lvt l=40n nfin=100 delvtrand={agauss(0, mm_sigma, 1)} ; 100 fins: an eighth

* source gate regulation
* A diode sets the source gate near its value and the amplifier trims it until the sense node sits at
* vctrl. The gate must cover 10 to 200 uA, more than an amplifier output swings with its inputs at 0.2
* to 0.5 V, so the amplifier only steers current into the diode and the diode carries the range.
Nsource_gate_diode source_gate source_gate vdd vdd pmos_lvt l=40n nfin=70 delvtrand={agauss(0, mm_sigma, 1)} ; 70 fins: matches the replica source at its current
Nsource_gate_set source_gate sink_gate vss vss nmos_lvt l=40n nfin=42 delvtrand={agauss(0, mm_sigma, 1)} ; 42 fins: sinks what the diode needs at balance, so the regulator trims little
Nregulator_tail regulator_tail sink_gate vss vss nmos_lvt l=40n nfin=50 delvtrand={agauss(0, mm_sigma, 1)} ; 50 fins: tracks the pump current, so loop gain holds over codes
Nregulator_sense regulator_mirror sense regulator_tail vss nmos_slvt l=20n nfin=48 delvtrand={agauss(0, mm_sigma, 1)} ; 48 fins slvt: weak inversion, works down to 0.2 V when cold
Nregulator_control source_gate vctrl regulator_tail vss nmos_slvt l=20n nfin=48 delvtrand={agauss(0, mm_sigma, 1)} ; 48 fins slvt: as nregulator_sense
Nregulator_mirror regulator_mirror regulator_mirror vdd vdd pmos_lvt l=40n nfin=8 delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: load
Nregulator_output source_gate regulator_mirror vdd vdd pmos_lvt l=40n nfin=8 delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: load
Csense sense vss {1p*cap_scale} ; 1 pF: dominant pole of the regulation loop, no overshoot at any code

* replica node buffer
Nbuffer_tail buffer_tail sink_gate vss vss nmos_lvt l=40n nfin=200 delvtrand={agauss(0, mm_sigma, 1)} ; 200 fins: about the pump current, so it can absorb one side
Nbuffer_in buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=64 delvtrand={agauss(0, mm_sigma, 1)} ; 64 fins slvt: works down to 0.2 V
Nbuffer_out replica replica buffer_tail vss nmos_slvt l=20n nfin=64 delvtrand={agauss(0, mm_sigma, 1)} ; 64 fins slvt: as nbuffer_in
Nbuffer_mirror buffer_mirror buffer_mirror vdd vdd pmos_lvt l=40n nfin=32 delvtrand={agauss(0, mm_sigma, 1)} ; 32 fins: load
Nbuffer_load replica buffer_mirror vdd vdd pmos_lvt l=40n nfin=32 delvtrand={agauss(0, mm_sigma, 1)} ; 32 fins: load
Creplica replica vss {1p*cap_scale} ; 1 pF: holds the replica node through one-sided pulses

* wire loads
Cw_base base vss {0.15f*wire_scale}
Cw_leg4 leg4 vss {0.15f*wire_scale}
Cw_leg3 leg3 vss {0.15f*wire_scale}
Cw_leg2 leg2 vss {0.15f*wire_scale}
Cw_leg1 leg1 vss {0.15f*wire_scale}
Cw_leg0 leg0 vss {0.15f*wire_scale}
Cw_dac_sum dac_sum vss {0.15f*wire_scale}
Cw_gear_split gear_split vss {0.15f*wire_scale}
Cw_sink_gate sink_gate vss {0.15f*wire_scale}
Cw_diode_mid diode_mid vss {0.15f*wire_scale}
Cw_sink sink vss {0.15f*wire_scale}
Cw_sink_mid sink_mid vss {0.15f*wire_scale}
Cw_source source vss {0.15f*wire_scale}
Cw_source_mid source_mid vss {0.15f*wire_scale}
Cw_source_gate source_gate vss {0.15f*wire_scale}
Cw_replica replica vss {0.15f*wire_scale}
Cw_replica_source replica_source vss {0.15f*wire_scale}
Cw_replica_source_mid replica_source_mid vss {0.15f*wire_scale}
Cw_sense sense vss {0.15f*wire_scale}
Cw_replica_sink replica_sink vss {0.15f*wire_scale}
Cw_replica_sink_mid replica_sink_mid vss {0.15f*wire_scale}
Cw_regulator_tail regulator_tail vss {0.15f*wire_scale}
Cw_regulator_mirror regulator_mirror vss {0.15f*wire_scale}
Cw_buffer_tail buffer_tail vss {0.15f*wire_scale}
Cw_buffer_mirror buffer_mirror vss {0.15f*wire_scale}
Cw_vctrl vctrl vss {0.15f*wire_scale}

.ends cp
