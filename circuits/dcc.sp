.subckt dcc ck enable d6 d5 d4 d3 d2 d1 d0 ref spine duty_high ibias vdd vss

* input buffer
Nin_p ck_b ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: light load on the ring output
Nin_n ck_b ck vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: light load on the ring output
Nbuf_p ck_buf ck_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: small beside the 2.2k ramp resistor
Nbuf_n ck_buf ck_b vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: small beside the 2.2k ramp resistor

* ramp and code ladder
* The ramp is ac coupled, so its dc level comes only from the code ladder and the divider. A skewed input duty then
* barely moves the threshold crossings, and the code shifts the two edges in opposite directions.
* 2.2k into 16 fF over 8 fF: about 20 ps edges at two thirds of the swing
Rdrive ck_buf ramp_drive {2.2k*res_scale}
Ccouple ramp_drive ramp {16f*cap_scale}
Cramp ramp vss {8f*cap_scale}
* 102k over 96k: leaves 30% of the ladder's swing on the ramp and centres code 64 on the squarer threshold
Rdivide_high vdd ramp {102k*res_scale}
Rdivide_low ramp vss {96k*res_scale}
* 112k and 224k ladder: light load on the logic, 0.8 ns recovery after a code step
Rleg6 d6 ramp {224k*res_scale}
Rrung5 ladder5 ramp {112k*res_scale}
Rleg5 d5 ladder5 {224k*res_scale}
Rrung4 ladder4 ladder5 {112k*res_scale}
Rleg4 d4 ladder4 {224k*res_scale}
Rrung3 ladder3 ladder4 {112k*res_scale}
Rleg3 d3 ladder3 {224k*res_scale}
Rrung2 ladder2 ladder3 {112k*res_scale}
Rleg2 d2 ladder2 {224k*res_scale}
Rrung1 ladder1 ladder2 {112k*res_scale}
Rleg1 d1 ladder1 {224k*res_scale}
Rrung0 ladder0 ladder1 {112k*res_scale}
Rleg0 d0 ladder0 {224k*res_scale}
Rterm ladder0 vss {224k*res_scale}

* squaring chain
Nsq_p clock_n ramp vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: threshold near vdd/2 on the slow ramp
Nsq_n clock_n ramp vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: threshold near vdd/2 on the slow ramp
Nck_p clock_p clock_n vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge} pdej={6*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 6 fins: gate, flip-flop clocks and tap
Nck_n clock_p clock_n vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge} pdej={6*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 6 fins: gate, flip-flop clocks and tap
Ntap_p clock_late_n clock_p vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: flip-flop clock only
Ntap_n clock_late_n clock_p vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: flip-flop clock only

* enable flip-flop, master open while clock_p is high
* The slave opens only while clock_p is low, so enable_sync moves early in the low phase and never under a high pulse.
Nms_pd master_p enable vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: turns the slave's 3-fin inputs within a high phase
Nms_pc enable_n clock_late_n master_p vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: clocked stack
Nms_nc enable_n clock_p master_n vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: clocked stack
Nms_nd master_n enable vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: turns the slave's 3-fin inputs within a high phase
Nmi_p enable_held enable_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: feedback only
Nmi_n enable_held enable_n vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: feedback only
Nmf_pd master_hold_p enable_held vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: holds enable_n while closed
Nmf_pc enable_n clock_p master_hold_p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: holds enable_n while closed
Nmf_nc enable_n clock_late_n master_hold_n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: holds enable_n while closed
Nmf_nd master_hold_n enable_held vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: holds enable_n while closed
Nsl_pd slave_p enable_n vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: moves the gate's 30 fins of input within a low phase
Nsl_pc enable_sync clock_p slave_p vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: moves the gate's 30 fins of input within a low phase
Nsl_nc enable_sync clock_late_n slave_n vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: moves the gate's 30 fins of input within a low phase
Nsl_nd slave_n enable_n vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: moves the gate's 30 fins of input within a low phase
Nsi_p enable_sync_b enable_sync vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: feedback only
Nsi_n enable_sync_b enable_sync vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: feedback only
Nsf_pd slave_hold_p enable_sync_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: holds enable_sync while closed
Nsf_pc enable_sync clock_late_n slave_hold_p vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: holds enable_sync while closed
Nsf_nc enable_sync clock_p slave_hold_n vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: holds enable_sync while closed
Nsf_nd slave_hold_n enable_sync_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: holds enable_sync while closed

* gate and spine driver
Ngate_pc spine_n clock_p vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge} pdej={12*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 12 fins: drives the 120-fin spine stage
Ngate_pe spine_n enable_sync vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge} pdej={12*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 12 fins: drives the 120-fin spine stage
Ngate_nc spine_n clock_p gate_stack vss nmos_lvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge} pdej={18*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 18 fins: series pair matches the pull-up
Ngate_ne gate_stack enable_sync vss vss nmos_lvt l=20n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge} pdej={18*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 18 fins: series pair matches the pull-up
Nspine_p spine spine_n vdd vdd pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge} pdej={64*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 64 fins: 50 fF spine edges near 14 ps
Nspine_n spine spine_n vss vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge} pdej={56*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 56 fins: 50 fF spine edges near 13 ps

* duty detector
* complement inverter, 6 and 5 fins as 1-fin instances, each with its own offset
Ncomp_p1 spine_b spine vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 6 fins with the 5-fin pull-down: duties of spine and spine_b sum to 100% within 0.35%
Ncomp_n1 spine_b spine vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 5 fins: threshold that keeps spine_b the complement of spine at every corner
* 50k and 100k with 10 fF: 2 ns Elmore delay, settled two ref cycles after a one-code step, 6 GHz ripple under 1 mV
Rhigh1 spine average_high1 {50k*res_scale}
Chigh1 average_high1 vss {10f*cap_scale}
Rhigh2 average_high1 average_high {100k*res_scale}
Chigh2 average_high vss {10f*cap_scale}
Rlow1 spine_b average_low1 {50k*res_scale}
Clow1 average_low1 vss {10f*cap_scale}
Rlow2 average_low1 average_low {100k*res_scale}
Clow2 average_low vss {10f*cap_scale}

* duty latch, evaluates while ref is high
Ntail latch_tail ref vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge} pdej={8*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 8 fins: tail for 32 input fins
Nprech_a vote_high_n ref vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: reset within half a ref period
Nprech_b vote_low_n ref vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: reset within half a ref period
Nprech_sa source_high ref vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: clears the source node memory
Nprech_sb source_low ref vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: clears the source node memory
* input pair, 16 instances a side: each instance draws its own offset, so the pair sigma falls as 1/sqrt(16)
Nin_a01 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a02 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a03 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a04 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a05 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a06 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a07 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a08 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a09 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a10 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a11 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a12 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a13 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a14 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a15 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_a16 source_high average_high latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b01 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b02 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b03 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b04 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b05 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b06 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b07 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b08 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b09 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b10 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b11 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b12 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b13 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b14 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b15 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2
Nin_b16 source_low average_low latch_tail vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: inputs sit near vdd/2

* cross-coupled pair, 8 instances a device
Nxn_a1 vote_high_n vote_low_n source_high vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_a2 vote_high_n vote_low_n source_high vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_a3 vote_high_n vote_low_n source_high vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_a4 vote_high_n vote_low_n source_high vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_a5 vote_high_n vote_low_n source_high vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_a6 vote_high_n vote_low_n source_high vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_a7 vote_high_n vote_low_n source_high vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_a8 vote_high_n vote_low_n source_high vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_b1 vote_low_n vote_high_n source_low vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_b2 vote_low_n vote_high_n source_low vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_b3 vote_low_n vote_high_n source_low vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_b4 vote_low_n vote_high_n source_low vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_b5 vote_low_n vote_high_n source_low vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_b6 vote_low_n vote_high_n source_low vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_b7 vote_low_n vote_high_n source_low vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxn_b8 vote_low_n vote_high_n source_low vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_a1 vote_high_n vote_low_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_a2 vote_high_n vote_low_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_a3 vote_high_n vote_low_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_a4 vote_high_n vote_low_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_a5 vote_high_n vote_low_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_a6 vote_high_n vote_low_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_a7 vote_high_n vote_low_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_a8 vote_high_n vote_low_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_b1 vote_low_n vote_high_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_b2 vote_low_n vote_high_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_b3 vote_low_n vote_high_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_b4 vote_low_n vote_high_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_b5 vote_low_n vote_high_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_b6 vote_low_n vote_high_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_b7 vote_low_n vote_high_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching
Nxp_b8 vote_low_n vote_high_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: regeneration, repeated for matching

* vote buffers
* The latch's vote nodes drive these inverters and not the hold latch, whose gate load would follow the held
* decision and pull the next one the same way.
Nvb_pa vote_high vote_high_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: threshold below vdd/2, set only by a clear vote
Nvb_na vote_high vote_high_n vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: threshold below vdd/2, set only by a clear vote
Nvb_pb vote_low vote_low_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: matches the other side
Nvb_nb vote_low vote_low_n vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: matches the other side

* hold the decision through the reset phase, nor latch
Nhold_pa hold_high vote_low vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: series pair
Nhold_pb duty_high duty_low hold_high vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: series pair, drives the logic input
Nhold_na duty_high vote_low vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: pull-down of the nor
Nhold_nb duty_high duty_low vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: pull-down of the nor
Nhold_pc hold_low vote_high vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: matches the other half
Nhold_pd duty_low duty_high hold_low vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: matches the other half
Nhold_nc duty_low vote_high vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: matches the other half
Nhold_nd duty_low duty_high vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: matches the other half

* bias termination
* No stage here runs on a mirrored current, so the diode only gives the bias line its usual load.
Nbias ibias ibias vss vss nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins, 40n: 10 uA at a modest gate drive

* complement inverter, the other instances
* A single 6-fin and 5-fin pair moved the detector's flip by up to 0.5% of duty under mismatch, so the inverter
* is split into 1-fin instances. These sit after the rest so that every other device keeps its mismatch draw.
Ncomp_p2 spine_b spine vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; with Ncomp_p1, 6 fins
Ncomp_p3 spine_b spine vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; with Ncomp_p1, 6 fins
Ncomp_p4 spine_b spine vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; with Ncomp_p1, 6 fins
Ncomp_p5 spine_b spine vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; with Ncomp_p1, 6 fins
Ncomp_p6 spine_b spine vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; with Ncomp_p1, 6 fins
Ncomp_n2 spine_b spine vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; with Ncomp_n1, 5 fins
Ncomp_n3 spine_b spine vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; with Ncomp_n1, 5 fins
Ncomp_n4 spine_b spine vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; with Ncomp_n1, 5 fins
Ncomp_n5 spine_b spine vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; with Ncomp_n1, 5 fins

* wire loads
Cw_ck_b ck_b vss {0.15f*wire_scale}
Cw_ck_buf ck_buf vss {0.15f*wire_scale}
Cw_ramp_drive ramp_drive vss {0.15f*wire_scale}
Cw_ramp ramp vss {0.15f*wire_scale}
Cw_ladder5 ladder5 vss {0.15f*wire_scale}
Cw_ladder4 ladder4 vss {0.15f*wire_scale}
Cw_ladder3 ladder3 vss {0.15f*wire_scale}
Cw_ladder2 ladder2 vss {0.15f*wire_scale}
Cw_ladder1 ladder1 vss {0.15f*wire_scale}
Cw_ladder0 ladder0 vss {0.15f*wire_scale}
Cw_clock_n clock_n vss {0.15f*wire_scale}
Cw_clock_p clock_p vss {0.15f*wire_scale}
Cw_clock_late_n clock_late_n vss {0.15f*wire_scale}
Cw_master_p master_p vss {0.15f*wire_scale}
Cw_enable_n enable_n vss {0.15f*wire_scale}
Cw_master_n master_n vss {0.15f*wire_scale}
Cw_enable_held enable_held vss {0.15f*wire_scale}
Cw_master_hold_p master_hold_p vss {0.15f*wire_scale}
Cw_master_hold_n master_hold_n vss {0.15f*wire_scale}
Cw_slave_p slave_p vss {0.15f*wire_scale}
Cw_enable_sync enable_sync vss {0.15f*wire_scale}
Cw_slave_n slave_n vss {0.15f*wire_scale}
Cw_enable_sync_b enable_sync_b vss {0.15f*wire_scale}
Cw_slave_hold_p slave_hold_p vss {0.15f*wire_scale}
Cw_slave_hold_n slave_hold_n vss {0.15f*wire_scale}
Cw_spine_n spine_n vss {0.15f*wire_scale}
Cw_gate_stack gate_stack vss {0.15f*wire_scale}
Cw_spine spine vss {0.15f*wire_scale}
Cw_spine_b spine_b vss {0.15f*wire_scale}
Cw_average_high1 average_high1 vss {0.15f*wire_scale}
Cw_average_high average_high vss {0.15f*wire_scale}
Cw_average_low1 average_low1 vss {0.15f*wire_scale}
Cw_average_low average_low vss {0.15f*wire_scale}
Cw_latch_tail latch_tail vss {0.15f*wire_scale}
Cw_vote_high_n vote_high_n vss {0.15f*wire_scale}
Cw_vote_low_n vote_low_n vss {0.15f*wire_scale}
Cw_source_high source_high vss {0.15f*wire_scale}
Cw_source_low source_low vss {0.15f*wire_scale}
Cw_duty_high duty_high vss {0.15f*wire_scale}
Cw_duty_low duty_low vss {0.15f*wire_scale}
Cw_vote_high vote_high vss {0.15f*wire_scale}
Cw_vote_low vote_low vss {0.15f*wire_scale}
Cw_hold_high hold_high vss {0.15f*wire_scale}
Cw_hold_low hold_low vss {0.15f*wire_scale}

.ends dcc
