.subckt period_comparator_window clock run runb half vdd vss
* halving stage, sampling nor(half, done, runb) while the clock is low
Np1 pull1 half vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: four in series within half a period at 2.5x
Np2 pull1 done pull2 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: series stack
Np3 pull2 runb pull3 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: series stack
Np4 pull3 clock sample vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: series stack
Nn1 sample half vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: single pull-down
Nn2 sample done vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: single pull-down
Nn3 sample runb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: single pull-down

* precharge and output stages
Np5 precharge clock vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: precharge only
Nn4 precharge sample foot vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: two in series
Nn5 foot clock vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: two in series
Np6 half precharge vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: drives the steering gates
Nn6 half clock drop vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: two in series
Nn7 drop precharge vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: two in series

* pulse count
Npre_started startedb run vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: overrides the keeper
Nset_started startedb half vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: overrides the keeper
Npinv_started started startedb vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: local load
Nninv_started started startedb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: local load
Npkeep_started startedb started vdd vdd pmos_rvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; weak keeper, long rvt
Nnkeep_started startedb started vss vss nmos_rvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; weak keeper, long rvt

* set through pmos, so no inverted copy of half is needed
Nclr_second second runb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: overrides the keeper
Nset_second1 second_stack half vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: two pmos in series against the keeper
Nset_second2 second startedb second_stack vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: two pmos in series against the keeper
Npinv_second secondb second vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: local load
Nninv_second secondb second vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: local load
Npkeep_second second secondb vdd vdd pmos_rvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; weak keeper, long rvt
Nnkeep_second second secondb vss vss nmos_rvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; weak keeper, long rvt

Npre_done doneb run vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: overrides the keeper
Nset_done1 doneb half done_stack vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: two in series against the keeper
Nset_done2 done_stack second vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: two in series against the keeper
Npinv_done done doneb vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: local load
Nninv_done done doneb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: local load
Npkeep_done doneb done vdd vdd pmos_rvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; weak keeper, long rvt
Nnkeep_done doneb done vss vss nmos_rvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; weak keeper, long rvt

* wires
Cw_pull1 pull1 vss {0.15f*wire_scale}
Cw_pull2 pull2 vss {0.15f*wire_scale}
Cw_pull3 pull3 vss {0.15f*wire_scale}
Cw_sample sample vss {0.15f*wire_scale}
Cw_precharge precharge vss {0.15f*wire_scale}
Cw_foot foot vss {0.15f*wire_scale}
Cw_drop drop vss {0.15f*wire_scale}
Cw_half half vss {0.15f*wire_scale}
Cw_startedb startedb vss {0.15f*wire_scale}
Cw_started started vss {0.15f*wire_scale}
Cw_secondb secondb vss {0.15f*wire_scale}
Cw_second second vss {0.15f*wire_scale}
Cw_second_stack second_stack vss {0.15f*wire_scale}
Cw_doneb doneb vss {0.15f*wire_scale}
Cw_done done vss {0.15f*wire_scale}
Cw_done_stack done_stack vss {0.15f*wire_scale}
.ends period_comparator_window

.subckt period_comparator ref div swap run reset strobe faster ibias vref vdd vss
* control inverters
Nswp swapb swap vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: six switch gates
Nswn swapb swap vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: six switch gates
Nrunp runb run vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: both window chains
Nrunn runb run vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: both window chains

* input exchange
Nm1n ref swapb clock1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: clock into the first stage
Nm1p ref swap clock1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: clock into the first stage
Nm2n div swap clock1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: clock into the first stage
Nm2p div swapb clock1 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: clock into the first stage
Nm3n div swapb clock2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: clock into the first stage
Nm3p div swap clock2 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: clock into the first stage
Nm4n ref swap clock2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: clock into the first stage
Nm4p ref swapb clock2 vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: clock into the first stage

* halving and windows
Xwindow1 clock1 run runb first vdd vss period_comparator_window
Xwindow2 clock2 run runb other vdd vss period_comparator_window

* bias
Nbias ibias ibias vss vss nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: 10 uA reference diode
Nsink sink ibias vss vss nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1:1 with the reference
Nfeed pgate ibias vss vss nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1:1 into the source mirror
Npdiode pgate pgate vdd vdd pmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: source mirror diode
Nsource source pgate vdd vdd pmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1:1 with the diode
Ntail tail ibias vss vss nmos_lvt l=40n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_edge} pdej={20*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1:10, 100 uA holds the summing nodes within 20 mV

* steering
* Each path is an nmos gated by one halved signal in series with a pmos gated by the other. Every change
* of path then breaks before it makes, and each interval is timed at the same threshold on both of its
* edges. Inverted copies of the halved signals would skew the two edges of an interval by a gate delay.
Nsxa source first sourcex vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
Nsxb pumpx other sourcex vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
Nsya source other sourcey vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
Nsyb pumpy first sourcey vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
* idle paths to vref keep both currents flowing while the halved signals agree
Nsha source first sourcehigh vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
Nshb vref other sourcehigh vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
Nsla source first sourcelow vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
Nslb vref other sourcelow vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
* sink side
Nkya pumpy first sinky vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
Nkyb sink other sinky vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
Nkxa pumpx other sinkx vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
Nkxb sink first sinkx vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
* sink idle paths
Nkha vref first sinkhigh vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
Nkhb sink other sinkhigh vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
Nkla vref first sinklow vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way
Nklb sink other sinklow vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins, slvt: conducts at vdd/2 either way

* pump exchange
Nxx pumpx swapb sumx vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge} pdej={6*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 6 fins, slvt: passes vdd/2 with vdd on the gate
Nyy pumpy swapb sumy vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge} pdej={6*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 6 fins, slvt: passes vdd/2 with vdd on the gate
Nxy pumpx swap sumy vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge} pdej={6*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 6 fins, slvt: passes vdd/2 with vdd on the gate
Nyx pumpy swap sumx vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge} pdej={6*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 6 fins, slvt: passes vdd/2 with vdd on the gate

* integrator
Ninx intx sumx tail vss nmos_slvt l=40n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge} pdej={32*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 32 fins: weak inversion keeps the tail in saturation
Niny inty sumy tail vss nmos_slvt l=40n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge} pdej={32*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 32 fins: weak inversion keeps the tail in saturation
Nldx intx common vdd vdd pmos_lvt l=40n nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_edge} pdej={14*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 14 fins: output common mode near vdd/2
Nldy inty common vdd vdd pmos_lvt l=40n nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_edge} pdej={14*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 14 fins: output common mode near vdd/2
* The cross-coupled pair cancels most of the output conductance. The summing nodes then stay put
* whatever the output swing, so the source and sink give the same current early and late in a pulse.
Nboostx intx inty vdd vdd pmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: below the output conductance at every corner, so no latching
Nboosty inty intx vdd vdd pmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: below the output conductance at every corner, so no latching
Rcmx intx common {100k*res_scale} ; common-mode sense, light against the output resistance
Rcmy inty common {100k*res_scale} ; common-mode sense, light against the output resistance
Cintx sumx intx {125f*cap_scale} ; I/C of 0.8e8 V/s with the 10 uA pump
Cinty sumy inty {125f*cap_scale} ; I/C of 0.8e8 V/s with the 10 uA pump
Nclrx sumx reset intx vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: shorts the capacitor near vdd/2
Nclry sumy reset inty vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; slvt: shorts the capacitor near vdd/2

* The latch inputs are coupled through capacitors and set to vref during reset, so the integrator offset
* is stored on them and never reaches the latch.
Ccouplep inty latchp {40f*cap_scale} ; large against the latch input capacitance
Ccouplem intx latchm {40f*cap_scale} ; large against the latch input capacitance
Nsetp latchp reset vref vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: settles in one reset cycle
Nsetm latchm reset vref vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: settles in one reset cycle

* strongarm latch, precharged while strobe is low
Nltail latchtail strobe vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge} pdej={16*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 16 fins: feeds 64 input fins
* input pair, 32 single-fin instances a side for an offset sigma near 4.5 mV
Ninp1 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp2 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp3 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp4 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp5 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp6 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp7 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp8 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp9 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp10 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp11 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp12 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp13 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp14 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp15 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp16 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp17 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp18 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp19 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp20 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp21 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp22 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp23 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp24 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp25 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp26 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp27 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp28 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp29 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp30 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp31 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninp32 diffp latchp latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm1 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm2 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm3 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm4 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm5 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm6 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm7 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm8 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm9 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm10 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm11 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm12 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm13 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm14 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm15 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm16 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm17 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm18 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm19 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm20 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm21 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm22 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm23 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm24 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm25 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm26 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm27 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm28 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm29 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm30 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm31 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Ninm32 diffm latchm latchtail vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
* cross-coupled pairs, 8 single-fin instances each for matching
Nxnp1 outp outm diffp vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnp2 outp outm diffp vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnp3 outp outm diffp vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnp4 outp outm diffp vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnp5 outp outm diffp vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnp6 outp outm diffp vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnp7 outp outm diffp vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnp8 outp outm diffp vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnm1 outm outp diffm vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnm2 outm outp diffm vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnm3 outm outp diffm vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnm4 outm outp diffm vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnm5 outm outp diffm vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnm6 outm outp diffm vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnm7 outm outp diffm vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxnm8 outm outp diffm vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpp1 outp outm vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpp2 outp outm vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpp3 outp outm vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpp4 outp outm vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpp5 outp outm vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpp6 outp outm vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpp7 outp outm vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpp8 outp outm vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpm1 outm outp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpm2 outm outp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpm3 outm outp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpm4 outm outp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpm5 outm outp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpm6 outm outp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpm7 outm outp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nxpm8 outm outp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)}
Nprep outp strobe vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: precharge within the low strobe
Nprem outm strobe vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: precharge within the low strobe

* output, with a matching dummy load
Noutp faster outp vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: light load on the latch
Noutn faster outp vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; minimum: light load on the latch
Ndump dummy outm vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; matches the output inverter
Ndumn dummy outm vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; matches the output inverter

* wires
Cw_swapb swapb vss {0.15f*wire_scale}
Cw_runb runb vss {0.15f*wire_scale}
Cw_clock1 clock1 vss {0.15f*wire_scale}
Cw_clock2 clock2 vss {0.15f*wire_scale}
Cw_sink sink vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_source source vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_sourcex sourcex vss {0.15f*wire_scale}
Cw_sourcey sourcey vss {0.15f*wire_scale}
Cw_sourcehigh sourcehigh vss {0.15f*wire_scale}
Cw_sourcelow sourcelow vss {0.15f*wire_scale}
Cw_sinkx sinkx vss {0.15f*wire_scale}
Cw_sinky sinky vss {0.15f*wire_scale}
Cw_sinkhigh sinkhigh vss {0.15f*wire_scale}
Cw_sinklow sinklow vss {0.15f*wire_scale}
Cw_pumpx pumpx vss {0.15f*wire_scale}
Cw_pumpy pumpy vss {0.15f*wire_scale}
Cw_sumx sumx vss {0.15f*wire_scale}
Cw_sumy sumy vss {0.15f*wire_scale}
Cw_intx intx vss {0.15f*wire_scale}
Cw_inty inty vss {0.15f*wire_scale}
Cw_common common vss {0.15f*wire_scale}
Cw_latchp latchp vss {0.15f*wire_scale}
Cw_latchm latchm vss {0.15f*wire_scale}
Cw_latchtail latchtail vss {0.15f*wire_scale}
Cw_diffp diffp vss {0.15f*wire_scale}
Cw_diffm diffm vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outm outm vss {0.15f*wire_scale}
Cw_dummy dummy vss {0.15f*wire_scale}
Cw_faster faster vss {0.15f*wire_scale}
Cw_first first vss {0.15f*wire_scale}
Cw_other other vss {0.15f*wire_scale}
.ends period_comparator
