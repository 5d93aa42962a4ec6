.subckt vesband ref n4 n3 n2 n1 n0 restart preset2 preset1 preset0 band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 gear hold
+ bias_enable pfd_enable swap run cmp_reset strobe dcc_enable d6 d5 d4 d3 d2 d1 d0 spine wide faster duty_high vdd vss

* bias and reference
xbias bias_enable ref ibias_cp ibias_vco ibias_cmp ibias_dcc vref vdd vss bias

* loop
xpfd ref div pfd_enable up upb dn dnb wide vdd vss pfd
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 gear vctrl ibias_cp vdd vss cp
xfilter vctrl hold gear vref vdd vss loop_filter
xvco vctrl band4 band3 band2 band1 band0 ck ckb ibias_vco hold vdd vss vco
xdivider ck n4 n3 n2 n1 n0 restart preset2 preset1 preset0 div divb vdd vss divider

* band search
xcomparator ref div swap run cmp_reset strobe faster ibias_cmp vref vdd vss period_comparator

* output
xdcc ck dcc_enable d6 d5 d4 d3 d2 d1 d0 ref spine duty_high ibias_dcc vdd vss dcc
.ends vesband
