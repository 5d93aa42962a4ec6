* bench inverter, clock driver and logic levels, shared by every bench deck
.subckt bench_inv a y supply fins=2
Nn y a 0 0 nmos_lvt l=20n nfin={fins} asej={fins*fin_area} adej={fins*fin_area} psej={fins*fin_edge} pdej={fins*fin_edge}
Np y a supply supply pmos_lvt l=20n nfin={fins} asej={fins*fin_area} adej={fins*fin_area} psej={fins*fin_edge} pdej={fins*fin_edge}
.ends bench_inv

* two inverters of 2 and 4 fins give a kit-sized edge through a real source impedance
.subckt bench_driver a y supply
x1 a m supply bench_inv fins=2
x2 m y supply bench_inv fins=4
Cw_m m 0 {0.15f*wire_scale}
Cw_y y 0 {0.15f*wire_scale}
.ends bench_driver

vdrv vdrv 0 {vdd}
vhigh 1level 0 {vdd}
vlow 0level 0 0
