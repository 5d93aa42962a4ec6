.subckt cp up upb dn dnb icp4 icp3 icp2 icp1 icp0 gear vctrl ibias vdd vss

* current code
Nbias ibias ibias vss vss nmos_lvt l=40n nfin=35 asej={35*fin_area} adej={35*fin_area} psej={35*fin_edge} pdej={35*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 35 fins: 31 to match the legs, 4 more to take out the copies' channel-length gain
Nbase base ibias vss vss nmos_lvt l=40n nfin=29 asej={29*fin_area} adej={29*fin_area} psej={29*fin_edge} pdej={29*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 29 fins: the 10 uA floor, trimmed so code 31 lands on five times code 0
Nbase_switch dac_sum vdd base vss nmos_lvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_edge} pdej={7*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 7 fins: always on, same drop per fin as the code switches
Nleg4 leg4 ibias vss vss nmos_lvt l=40n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge} pdej={64*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 64 fins: 16 steps of 1.29 uA
Ncode4 dac_sum icp4 leg4 vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge} pdej={16*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 fins: a quarter of its leg, equal drop in every leg
Nleg3 leg3 ibias vss vss nmos_lvt l=40n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge} pdej={32*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 32 fins: 8 steps
Ncode3 dac_sum icp3 leg3 vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: a quarter of its leg
Nleg2 leg2 ibias vss vss nmos_lvt l=40n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge} pdej={16*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 fins: 4 steps
Ncode2 dac_sum icp2 leg2 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: a quarter of its leg
Nleg1 leg1 ibias vss vss nmos_lvt l=40n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: 2 steps
Ncode1 dac_sum icp1 leg1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: a quarter of its leg
Nleg0 leg0 ibias vss vss nmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: 1 step
Ncode0 dac_sum icp0 leg0 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: a quarter of its leg

* sum diode and gear
* Gear switches out three quarters of the sum diode, so every copy below carries four times the current.
Nsum_unit dac_sum dac_sum vdd vdd pmos_lvt l=40n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_edge} pdej={15*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 15 fins: one unit, 16 less the compression at four times the density
Nsum_gear gear_split dac_sum vdd vdd pmos_lvt l=40n nfin=49 asej={49*fin_area} adej={49*fin_area} psej={49*fin_edge} pdej={49*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 49 fins: brings the normal width to 64
Ngear_switch dac_sum gear gear_split vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge} pdej={32*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 32 fins: small drop, so the split holds over corners
Ncopy sink_gate dac_sum vdd vdd pmos_lvt l=40n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge} pdej={32*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 32 fins: half the code current, twice it in gear, charges the sink gates within 10 ns

* down sink and its diode
Ndiode_upper sink_gate sink_gate diode_mid vss nmos_lvt l=40n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_edge} pdej={400*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 400 fins: half of the sink
Ndiode_lower diode_mid sink_gate vss vss nmos_lvt l=40n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_edge} pdej={400*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 400 fins: stacked like the sink
Nsink_upper sink sink_gate sink_mid vss nmos_lvt l=40n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_edge} pdej={800*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 800 fins: 200 uA stays saturated at 0.2 V less the switch drop
Nsink_lower sink_mid sink_gate vss vss nmos_lvt l=40n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_edge} pdej={800*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 800 fins: stacked, keeps the current within 5% over the window

* up source
Nsource_upper source_mid source_gate vdd vdd pmos_lvt l=30n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_edge} pdej={800*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 800 fins: 200 uA with 0.15 V across at ss
Nsource_lower source source_gate source_mid vdd pmos_lvt l=30n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_edge} pdej={800*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 800 fins, 30 nm: stacked, less drain-induced leakage at 10 uA and 125 C

* steering
Ndown_out vctrl dn sink vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_edge} pdej={40*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 40 fins: 30 to 50 mV at 200 uA, lvt for low leakage at 125 C
Ndown_replica replica dnb sink vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_edge} pdej={40*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 40 fins: same drop as the output path
Nup_out vctrl upb source vdd pmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_edge} pdej={40*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 40 fins: 50 to 70 mV at 200 uA, the regulator makes up for it
Nup_replica replica up source vdd pmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_edge} pdej={40*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 40 fins: as ndown_replica

* gate charge cancelling
* Each steering gate edge pushes about 0.3 fC into vctrl, and the part that stays depends on how far
* apart the up and dn edges fall, which steepened the charge slope near zero error. A capacitor from
* the opposite gate signal pushes the charge back, and an equal one on the replica side keeps true
* and complement equally loaded.
Cdown_cancel dnb vctrl {0.6f*cap_scale} ; 0.6 fF: takes back the 40-fin switch's gate charge, sized on the slope at 5 ps
Cdown_balance dn replica {0.6f*cap_scale} ; 0.6 fF: loads dn as cdown_cancel loads dnb
Cup_cancel up vctrl {0.6f*cap_scale} ; 0.6 fF: as cdown_cancel
Cup_balance upb replica {0.6f*cap_scale} ; 0.6 fF: loads upb as cup_cancel loads up

* sense branch, an eighth of the pump
Nsense_source_upper sense_source_mid source_gate vdd vdd pmos_lvt l=30n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge} pdej={100*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 100 fins: an eighth of the source
Nsense_source_lower sense_source source_gate sense_source_mid vdd pmos_lvt l=30n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge} pdej={100*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 100 fins: an eighth
Nsense_up_switch sense vss sense_source vdd pmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: an eighth of the steering switch, always on
Nsense_down_switch sense vdd sense_sink vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge} pdej={5*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: as nsense_up_switch
Nsense_sink_upper sense_sink sink_gate sense_sink_mid vss nmos_lvt l=40n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge} pdej={100*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 100 fins: an eighth of the sink
Nsense_sink_lower sense_sink_mid sink_gate vss vss nmos_lvt l=40n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge} pdej={100*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 100 fins: an eighth

* source gate regulation
* A diode sets the source gate near its value and the amplifier trims it until the sense node sits at
* vctrl. The diode carries half the pump current, so the gate node is fast beside the sense node,
* which sets the loop's only slow pole; from power-up the loop settles within about 20 ns at code 0.
Nsource_gate_diode source_gate source_gate vdd vdd pmos_lvt l=40n nfin=270 asej={270*fin_area} adej={270*fin_area} psej={270*fin_edge} pdej={270*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 270 fins: matches the sense source's density at half the pump current
Nsource_gate_set source_gate sink_gate vss vss nmos_lvt l=40n nfin=200 asej={200*fin_area} adej={200*fin_area} psej={200*fin_edge} pdej={200*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 200 fins: half the pump current, so the regulator trims little
Nregulator_tail regulator_tail sink_gate vss vss nmos_lvt l=40n nfin=200 asej={200*fin_area} adej={200*fin_area} psej={200*fin_edge} pdej={200*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 200 fins: half the pump current, so the loop tracks the code
Nregulator_sense regulator_mirror sense regulator_tail vss nmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge} pdej={48*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 48 fins slvt: weak inversion, works down to 0.2 V when cold
Nregulator_control source_gate vctrl regulator_tail vss nmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge} pdej={48*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 48 fins slvt: as nregulator_sense
Nregulator_mirror regulator_mirror regulator_mirror vdd vdd pmos_lvt l=40n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge} pdej={64*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 64 fins: low density, so the sense input keeps its drain headroom at 0.5 V and ss
Nregulator_output source_gate regulator_mirror vdd vdd pmos_lvt l=40n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge} pdej={64*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 64 fins: as nregulator_mirror
Csense sense vss {40f*cap_scale} ; 40 fF: dominant pole of the regulation loop, its crossover a third of the gate node's pole

* replica node buffer
* The input pair is sixteen 4-fin devices a side, so its offset averages over sixteen draws. The tail
* comes from ibias and not from the code, so the buffer is as fast at code 0 as in gear.
Nbuffer_tail buffer_tail ibias vss vss nmos_lvt l=40n nfin=175 asej={175*fin_area} adej={175*fin_area} psej={175*fin_edge} pdej={175*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 175 fins: 50 uA, five times ibias
Nbuffer_in1 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in2 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in3 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in4 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in5 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in6 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in7 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in8 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in9 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in10 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in11 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in12 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in13 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in14 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in15 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_in16 buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: one of sixteen, works down to 0.2 V
Nbuffer_out1 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out2 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out3 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out4 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out5 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out6 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out7 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out8 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out9 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out10 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out11 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out12 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out13 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out14 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out15 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_out16 replica replica buffer_tail vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins slvt: as nbuffer_in
Nbuffer_mirror1 buffer_mirror buffer_mirror vdd vdd pmos_lvt l=40n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: one of four, load
Nbuffer_mirror2 buffer_mirror buffer_mirror vdd vdd pmos_lvt l=40n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: one of four, load
Nbuffer_mirror3 buffer_mirror buffer_mirror vdd vdd pmos_lvt l=40n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: one of four, load
Nbuffer_mirror4 buffer_mirror buffer_mirror vdd vdd pmos_lvt l=40n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: one of four, load
Nbuffer_load1 replica buffer_mirror vdd vdd pmos_lvt l=40n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: one of four, load
Nbuffer_load2 replica buffer_mirror vdd vdd pmos_lvt l=40n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: one of four, load
Nbuffer_load3 replica buffer_mirror vdd vdd pmos_lvt l=40n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: one of four, load
Nbuffer_load4 replica buffer_mirror vdd vdd pmos_lvt l=40n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: one of four, load
Creplica replica vss {0.5p*cap_scale} ; 0.5 pF: holds the replica node through one-sided pulses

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
Cw_sense_source sense_source vss {0.15f*wire_scale}
Cw_sense_source_mid sense_source_mid vss {0.15f*wire_scale}
Cw_sense sense vss {0.15f*wire_scale}
Cw_sense_sink sense_sink vss {0.15f*wire_scale}
Cw_sense_sink_mid sense_sink_mid vss {0.15f*wire_scale}
Cw_regulator_tail regulator_tail vss {0.15f*wire_scale}
Cw_regulator_mirror regulator_mirror vss {0.15f*wire_scale}
Cw_buffer_tail buffer_tail vss {0.15f*wire_scale}
Cw_buffer_mirror buffer_mirror vss {0.15f*wire_scale}
Cw_vctrl vctrl vss {0.15f*wire_scale}

.ends cp
