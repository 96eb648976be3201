* PIGQUAD loop filter
.subckt pq_lf vctrl vss vc_hold vhold vdd

* add the series resistor
XR1 vctrl vzero vss sky130_fd_pr__res_high_po_1p41 l=37.8 $ 9 kohm at tt

* build C1 from 33 units of 30 x 30 um
XC1_1 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_2 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_3 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_4 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_5 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_6 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_7 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_8 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_9 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_10 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_11 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_12 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_13 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_14 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_15 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_16 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_17 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_18 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_19 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_20 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_21 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_22 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_23 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_24 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_25 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_26 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_27 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_28 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_29 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_30 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_31 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_32 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF
XC1_33 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit, 1.8 pF

* add the ripple capacitor
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 $ 1.5 pF

* tie vctrl and C1 to the hold level
* C1 gets its own switch, because through R alone it settles with a 0.55 us time constant and misses the 1 us hold time.
XMH1 vctrl vc_hold vhold vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ drives C2 and the pump output, wide for the 1.55 V start
XMH2 vzero vc_hold vhold vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ wide because C1 at 1.55 V drains through it with its source near vmid and little gate overdrive, l=0.5 keeps hot leakage low

* add wire loads
Cw_vzero vzero vss 20f $ estimated wire load across the capacitor array
Cw_vhold vhold vss 3f $ estimated wire load

.ends pq_lf
