behavioural phase-domain loop, a check of the loop values
* phase in reference cycles; the detector and pump give their cycle-average current, the sampling
* delay is a lossless line of half a reference period
.param fref=250e6 ratio=24 kvco=3.5e9 icp=16.45u r=10k c1=21p c2=0.87p step_ps=30

* detector and pump
Bpump 0 vctrl i={icp*v(error_late)}
Tsample error 0 error_late 0 z0=1k td={0.5/fref}
Rterm error_late 0 1k
Berror error 0 v={-v(phase_div)}

* filter
R1 vctrl mid {r}
C1 mid 0 {c1}
C2 vctrl 0 {c2}

* oscillator and divider, phase in reference cycles
Bvco 0 phase_div i={kvco/ratio*v(vctrl)}
Cphase phase_div 0 1
.ic v(vctrl)=0 v(mid)=0 v(phase_div)={-step_ps*1e-12*fref}

.tran 0.2n 600n 0 0.2n uic
.control
run
let error_ps = v(error)/250e6*1e12
meas tran start find error_ps at=1n
meas tran late_max max error_ps from=400n to=600n
meas tran late_min min error_ps from=400n to=600n
meas tran peak_over min error_ps from=1n to=600n
let wander = late_max - late_min
print start wander peak_over
.endc
.end
