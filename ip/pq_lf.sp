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
* The switches are low-threshold transmission gates. At ss, -40 C and 1.71 V the standard devices'
* thresholds add up to more than the supply, so a standard gate is off near vcalh.
XIHP vc_holdb vc_hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, the PMOS halves' 0.4 pF of gate switches in a few ns
XIHN vc_holdb vc_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XIHP
XMH1 vctrl vc_hold vhold vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a quarter of MH2, because C1's switch and R1 also pull vctrl to the level
XMH1P vctrl vc_holdb vhold vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches MH1
XMH2 vzero vc_hold vhold vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 1 kohm at vcalh at ss and -40 C, so C1 settles with about 60 ns; l=1 keeps the off leakage below the old 100/0.5 NMOS switch's
XMH2P vzero vc_holdb vhold vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches MH2

* add wire loads
Cw_vzero vzero vss 20f $ estimated wire load across the capacitor array
Cw_vhold vhold vss 3f $ estimated wire load
Cw_vc_holdb vc_holdb vss 3f $ estimated wire load

.ends pq_lf
