* rising-edge tspc tail for the first cell and the second cell's modulus
.subckt divider_tail_fast a clk b q vdd vss
Npre b clk vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: precharge inside half a 20 GHz cycle
Neval b a mid vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: stacked discharge
Nevck mid clk vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: stacked discharge
Nup q b vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: drives the second cell's clock or the div inverters
Ndnck q clk low vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: stacked pull-down
Ndn low b vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: stacked pull-down
Cw_b b vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_low low vss {0.15f*wire_scale}
.ends divider_tail_fast

* rising-edge tspc tail for the slower cells
.subckt divider_tail_rise a clk b q vdd vss
Npre b clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: half-rate clock at most
Neval b a mid vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Nevck mid clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Nup q b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: few gates to drive
Ndnck q clk low vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Ndn low b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Cw_b b vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_low low vss {0.15f*wire_scale}
.ends divider_tail_rise

* falling-edge tspc tail, b discharged while clk is high
.subckt divider_tail_fall a clk b q vdd vss
Npre b clk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: quarter-rate clock at most
Nevck mid clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Neval b a mid vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Nup high b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: few gates to drive
Nupck q clk high vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Ndn q b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Cw_b b vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_high high vss {0.15f*wire_scale}
.ends divider_tail_fall

.subckt divider ck n4 n3 n2 n1 n0 restart preset2 preset1 preset0 div divb vdd vss

* Clock devices sit next to the dynamic node of each input stage, and a program bit sits next to the node
* where the other stack holds one, so that a floating node does not share charge with a cut-off stack.

* first cell toggle
Na0clk a0 ck a0top vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: series pull-up at the full clock rate
Na0p1 a0top qb0 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: toggle at the full clock rate
Na0p2 a0top sb0 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: swallow at the full clock rate
Na0n1 a0 qb0 a0mid vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: stacked pull-down
Na0n2 a0mid sb0 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: stacked pull-down
Xa0 a0 ck b0 qb0 vdd vss divider_tail_fast

* first cell swallow
* a0 stands in for q0 because the two differ only on a swallow edge, when div has already fallen.
* restart enters here, so this flip-flop also resynchronises the release to ck.
* A swallow ends one input period after it starts, so within that period the fall of div must pass qb0,
* the second cell's modulus flip-flop, div_local and the pull-up of s0. That path sets the top speed.
Ns0clk s0 ck s0top vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: series pull-up at the full clock rate
Ns0p1 s0top div_local s0up vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: the fall of div arrives last
Ns0p2 s0top a0 s0up vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: matches the clock device
Ns0p3 s0top n0 s0up vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: matches the clock device
Ns0p4 s0up restart vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge} pdej={4*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 4 fins: in series with the div device
Ns0n1 s0 n0 s0m1 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: three-high stack
Ns0n2 s0m1 a0 s0m2 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: three-high stack
Ns0n3 s0m2 div_local vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: three-high stack
Ns0rst s0 restart vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: static level
Xs0 s0 ck bs0 sb0 vdd vss divider_tail_fast

* Restart holds qb0 high, which parks the later cells' clocks (q1 high, qb2 low). From preset 0 each later
* flip-flop is then set by one device that pulls low either its precharged node or its floating output.

* A trial's preset puts the first output edge 2 input cycles later for each step. preset0 holds the
* second cell and preset1 the third through the first active edge of its clock after the release. Each
* hold ends once that clock has fallen and risen again, so no clock leaves the level where restart parked
* it. preset2 starts the last cell's toggle and modulus high, which counts only for ratios of 16 and above.

* restart and preset complements
Nrestartbp restart_b restart vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: six static gates
Nrestartbn restart_b restart vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: six static gates
Npreset2bp preset2_b preset2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: static bit
Npreset2bn preset2_b preset2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: static bit

* second cell hold, until qb0 has fallen and risen after the release
Nqb0fellrst qb0_fell_top restart vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Nqb0fellclk qb0_fell qb0 qb0_fell_top vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: light load on qb0
Nqb0felln qb0_fell restart vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: static level
Nqb0holdp cell1_hold restart_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: static level
Nqb0holdclk cell1_hold qb0 cell1_hold_mid vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: light load on qb0
Nqb0holdn cell1_hold_mid qb0_fell vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum

* third cell hold, until q1 has fallen and risen after the release
Nq1fellrst q1_fell_top restart vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Nq1fellclk q1_fell q1 q1_fell_top vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: light load on q1
Nq1felln q1_fell restart vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: static level
Nq1holdp cell2_hold restart_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: static level
Nq1holdclk cell2_hold q1 cell2_hold_mid vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: light load on q1
Nq1holdn cell2_hold_mid q1_fell vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum

* second cell toggle
Na1clk a1 qb0 a1top vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: half-rate clock
Na1p1 a1up q1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na1p2 a1top div a1up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na1p3 a1top n1 a1up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na1n1 a1 q1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na1n2 a1 n1 a1mid vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na1n3 a1mid div vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Xa1 a1 qb0 b1 q1 vdd vss divider_tail_rise
* The hold fights b1's precharge for one low half of qb0. The 3-fin stack keeps b1 under 0.17 V at every
* corner, so q1 stays high.
Na1rst b1 restart vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: no contention with the clock high
Na1hold b1 cell1_hold a1hold vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: holds b1 low against the 1-fin precharge
Na1holdp a1hold preset0 vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge} pdej={3*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 3 fins: in series with the hold device

* second cell modulus
Ns1clk s1 qb0 s1top vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: half-rate clock
Ns1p1 s1top m2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Ns1p2 s1top q1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Ns1n1 s1 m2 s1mid vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Ns1n2 s1mid q1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Xs1 s1 qb0 bs1 divb vdd vss divider_tail_fast
Ns1rst bs1 restart vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: no contention with the clock high

* output
Ndivp div divb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: two flip-flop clocks outside and the first cell
Ndivn div divb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: two flip-flop clocks outside and the second cell
Ndivlocalp div_local divb vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: the swallow gates alone, without the outside load
Ndivlocaln div_local divb vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: the swallow gates alone, without the outside load

* third cell toggle, on the fall of q1
Na2p1 a2 qb2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: quarter-rate clock
Na2p2 a2up mb2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na2p3 a2 n2b a2up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na2clk a2 q1 a2m2 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: quarter-rate clock
Na2n2 a2m2 mb2 a2m1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na2n3 a2m2 n2b a2m1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na2n1 a2m1 qb2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Xa2 a2 q1 b2 qb2 vdd vss divider_tail_fall
* While q1 is low the held outputs fight the tails' series pull-ups, and the stacks keep them under 0.13 V.
Na2rst qb2 restart vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: output floats while q1 is parked high
Na2hold qb2 cell2_hold a2hold vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: holds qb2 low against the tail's series pull-up while q1 is low
Na2holdp a2hold preset1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: in series with the hold device

* third cell modulus
* n4 low makes m2 follow the toggle alone, which bypasses the last cell for ratios below 16.
Ns2p1 s2up mb3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Ns2p2 s2up n4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Ns2p3 s2 qb2 s2up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Ns2clk s2 q1 s2m2 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: quarter-rate clock
Ns2n1 s2m2 qb2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Ns2n2 s2m2 mb3 s2m1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Ns2n3 s2m1 n4 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Xs2 s2 q1 bs2 m2 vdd vss divider_tail_fall
Ns2rst m2 restart vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: output floats while q1 is parked high
Ns2hold m2 cell2_hold s2hold vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: holds m2 low against the tail's series pull-up while q1 is low
Ns2holdp s2hold preset1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge} pdej={2*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 2 fins: in series with the hold device

* third cell complements
Nmb2p mb2 m2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: one gate load
Nmb2n mb2 m2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: one gate load
Nn2bp n2b n2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: static bit
Nn2bn n2b n2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: static bit

* last cell toggle, on the rise of qb2
Na3clk a3 qb2 a3top vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: eighth-rate clock
Na3p1 a3up q3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na3p2 a3top m3 a3up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na3p3 a3top n3 a3up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na3n1 a3 q3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na3n2 a3 n3 a3mid vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Na3n3 a3mid m3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Xa3 a3 qb2 b3 q3 vdd vss divider_tail_rise
Na3rst q3 restart a3rst vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: output floats while qb2 is parked low
Na3rstp a3rst preset2_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: in series with the restart device
Na3set q3 restart_b a3set vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: output floats while qb2 is parked low
Na3setp a3set preset2_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: in series with the restart device

* last cell modulus
Ns3clk s3 qb2 s3top vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: eighth-rate clock
Ns3p s3top q3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Ns3n s3 q3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: minimum
Xs3 s3 qb2 bs3 mb3 vdd vss divider_tail_rise
Ns3rst mb3 restart s3rst vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: output floats while qb2 is parked low
Ns3rstp s3rst preset2_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: in series with the restart device
Ns3set mb3 restart_b s3set vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: output floats while qb2 is parked low
Ns3setp s3set preset2_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: in series with the restart device

* last cell complement
Nm3p m3 mb3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: one gate load
Nm3n m3 mb3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge} pdej={1*fin_edge} delvtrand={agauss(0, mm_sigma, 1)} ; 1 fin: one gate load

* wire loads
Cw_a0top a0top vss {0.15f*wire_scale}
Cw_a0 a0 vss {0.15f*wire_scale}
Cw_a0mid a0mid vss {0.15f*wire_scale}
Cw_s0top s0top vss {0.15f*wire_scale}
Cw_s0up s0up vss {0.15f*wire_scale}
Cw_s0 s0 vss {0.15f*wire_scale}
Cw_s0m1 s0m1 vss {0.15f*wire_scale}
Cw_s0m2 s0m2 vss {0.15f*wire_scale}
Cw_a1top a1top vss {0.15f*wire_scale}
Cw_a1up a1up vss {0.15f*wire_scale}
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_a1mid a1mid vss {0.15f*wire_scale}
Cw_s1top s1top vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_s1mid s1mid vss {0.15f*wire_scale}
Cw_div div vss {0.15f*wire_scale}
Cw_div_local div_local vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_a2up a2up vss {0.15f*wire_scale}
Cw_a2m1 a2m1 vss {0.15f*wire_scale}
Cw_a2m2 a2m2 vss {0.15f*wire_scale}
Cw_s2up s2up vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_s2m1 s2m1 vss {0.15f*wire_scale}
Cw_s2m2 s2m2 vss {0.15f*wire_scale}
Cw_mb2 mb2 vss {0.15f*wire_scale}
Cw_n2b n2b vss {0.15f*wire_scale}
Cw_a3top a3top vss {0.15f*wire_scale}
Cw_a3up a3up vss {0.15f*wire_scale}
Cw_a3 a3 vss {0.15f*wire_scale}
Cw_a3mid a3mid vss {0.15f*wire_scale}
Cw_s3top s3top vss {0.15f*wire_scale}
Cw_s3 s3 vss {0.15f*wire_scale}
Cw_m3 m3 vss {0.15f*wire_scale}
Cw_qb0 qb0 vss {0.15f*wire_scale}
Cw_sb0 sb0 vss {0.15f*wire_scale}
Cw_b0 b0 vss {0.15f*wire_scale}
Cw_bs0 bs0 vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_m2 m2 vss {0.15f*wire_scale}
Cw_bs1 bs1 vss {0.15f*wire_scale}
Cw_qb2 qb2 vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_mb3 mb3 vss {0.15f*wire_scale}
Cw_bs2 bs2 vss {0.15f*wire_scale}
Cw_q3 q3 vss {0.15f*wire_scale}
Cw_b3 b3 vss {0.15f*wire_scale}
Cw_bs3 bs3 vss {0.15f*wire_scale}
Cw_divb divb vss {0.15f*wire_scale}
Cw_restart_b restart_b vss {0.15f*wire_scale}
Cw_preset2_b preset2_b vss {0.15f*wire_scale}
Cw_qb0_fell_top qb0_fell_top vss {0.15f*wire_scale}
Cw_qb0_fell qb0_fell vss {0.15f*wire_scale}
Cw_cell1_hold cell1_hold vss {0.15f*wire_scale}
Cw_cell1_hold_mid cell1_hold_mid vss {0.15f*wire_scale}
Cw_q1_fell_top q1_fell_top vss {0.15f*wire_scale}
Cw_q1_fell q1_fell vss {0.15f*wire_scale}
Cw_cell2_hold cell2_hold vss {0.15f*wire_scale}
Cw_cell2_hold_mid cell2_hold_mid vss {0.15f*wire_scale}
Cw_a1hold a1hold vss {0.15f*wire_scale}
Cw_a2hold a2hold vss {0.15f*wire_scale}
Cw_s2hold s2hold vss {0.15f*wire_scale}
Cw_a3rst a3rst vss {0.15f*wire_scale}
Cw_a3set a3set vss {0.15f*wire_scale}
Cw_s3rst s3rst vss {0.15f*wire_scale}
Cw_s3set s3set vss {0.15f*wire_scale}
.ends divider
