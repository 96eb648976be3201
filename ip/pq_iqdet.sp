* pq_iqdet I/Q phase detector

.subckt pq_iqdet vdd vss i q ib qb clk chop cmp

* invert the four inputs
* The inverter on ib makes the true copy of i (ia), and so on for the others, so every pin
* sees one equal gate and every path is one stage deep.
Xin_ib_n ia ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives about 30 fF of pass gate and XOR load
Xin_ib_p ia ib vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal edges
Xin_i_n iba i vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives about 30 fF of pass gate and XOR load
Xin_i_p iba i vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal edges
Xin_qb_n qa qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives about 30 fF of pass gate and XOR load
Xin_qb_p qa qb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal edges
Xin_q_n qba q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives about 30 fF of pass gate and XOR load
Xin_q_p qba q vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for equal edges
Cw_ia ia vss 3f $ estimated wire load
Cw_iba iba vss 3f $ estimated wire load
Cw_qa qa vss 3f $ estimated wire load
Cw_qba qba vss 3f $ estimated wire load

* buffer chop
Xch1_n chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum
Xch1_p chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum
Xch2_n chopt chopb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum
Xch2_p chopt chopb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum
Cw_chopb chopb vss 3f $ estimated wire load
Cw_chopt chopt vss 3f $ estimated wire load

* select I or Ib by chop
* chop low passes ia to x and iba to xb. chop high swaps them, which inverts both gate outputs
* while the comparator inputs stay put, so the comparator offset is chopped as well.
Xmx_a_n x chopb ia vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, 1.5 kohm
Xmx_a_p x chopt ia vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate, matches the nfet
Xmx_b_n x chopt iba vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, 1.5 kohm
Xmx_b_p x chopb iba vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate, matches the nfet
Xmx_c_n xb chopb iba vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, 1.5 kohm
Xmx_c_p xb chopt iba vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate, matches the nfet
Xmx_d_n xb chopt ia vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, 1.5 kohm
Xmx_d_p xb chopb ia vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate, matches the nfet

* copy the multiplexer delay on Q
* The Q pair goes through a copy of the chop multiplexer with its select tied. A skew between
* x and y reads as phase error and is not removed by chopping.
Xmy_a_n y vdd qa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of mx_a_n
Xmy_a_p y vss qa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of mx_a_p
Xmy_b_n y vss qba vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off copy of mx_b_n
Xmy_b_p y vdd qba vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ off copy of mx_b_p
Xmy_c_n yb vdd qba vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of mx_c_n
Xmy_c_p yb vss qba vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of mx_c_p
Xmy_d_n yb vss qa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off copy of mx_d_n
Xmy_d_p yb vdd qa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ off copy of mx_d_p
Cw_x x vss 3f $ estimated wire load
Cw_xb xb vss 3f $ estimated wire load
Cw_y y vss 3f $ estimated wire load
Cw_yb yb vss 3f $ estimated wire load

* form XOR and XNOR
* Both gates are the same cell with the x pair swapped for XNOR. The cell must be symmetric in
* its two input pairs for the gate delays to cancel in the difference, so every stack is split
* into two halves of opposite order and each input drives one top and one bottom device.
* make XOR of x and y
Xgx_pa gx_m1 x vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half of a 4.2 series pair
Xgx_pc gx_m1 y vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half of a 4.2 series pair
Xgx_pab ox xb gx_m1 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half of a 4.2 series pair
Xgx_pcb ox yb gx_m1 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half of a 4.2 series pair
Xgx_qab gx_m2 xb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half, order swapped
Xgx_qcb gx_m2 yb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half, order swapped
Xgx_qa ox x gx_m2 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half, order swapped
Xgx_qc ox y gx_m2 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half, order swapped
Xgx_n1 ox x gx_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, input on top
Xgx_n2 gx_s1 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, input below
Xgx_n3 ox y gx_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, order swapped
Xgx_n4 gx_s2 x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, order swapped
Xgx_n5 ox xb gx_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, input on top
Xgx_n6 gx_s3 yb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, input below
Xgx_n7 ox yb gx_s4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, order swapped
Xgx_n8 gx_s4 xb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, order swapped
Cw_ox ox vss 3f $ estimated wire load

* make XNOR of x and y
Xgn_pa gn_m1 xb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half of a 4.2 series pair
Xgn_pc gn_m1 y vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half of a 4.2 series pair
Xgn_pab on x gn_m1 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half of a 4.2 series pair
Xgn_pcb on yb gn_m1 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half of a 4.2 series pair
Xgn_qab gn_m2 x vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half, order swapped
Xgn_qcb gn_m2 yb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half, order swapped
Xgn_qa on xb gn_m2 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half, order swapped
Xgn_qc on y gn_m2 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half, order swapped
Xgn_n1 on xb gn_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, input on top
Xgn_n2 gn_s1 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, input below
Xgn_n3 on y gn_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, order swapped
Xgn_n4 gn_s2 xb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, order swapped
Xgn_n5 on x gn_s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, input on top
Xgn_n6 gn_s3 yb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, input below
Xgn_n7 on yb gn_s4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, order swapped
Xgn_n8 gn_s4 x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half stack, order swapped
Cw_on on vss 3f $ estimated wire load

* filter both outputs
* Four sections are used because two cannot hold the 1 GHz ripple under 1 mV and settle within
* two clk cycles at once. The last capacitor also soaks up the comparator kickback.
Xr1x ox fx1 vss sky130_fd_pr__res_high_po_0p35 l=7.3 $ 8.2 kohm, 10 kohm with the gate
Xc1x fx1 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 $ 146 fF, section 1.5 ns
Xr2x fx1 fx2 vss sky130_fd_pr__res_high_po_0p35 l=17.1 $ 18 kohm
Xc2x fx2 vss sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ 78 fF, section 1.5 ns
Xr3x fx2 fx3 vss sky130_fd_pr__res_high_po_0p35 l=35.2 $ 36 kohm
Xc3x fx3 vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 41 fF, section 1.6 ns
Xr4x fx3 fx vss sky130_fd_pr__res_high_po_0p35 l=59.3 $ 60 kohm
Xc4x fx vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 33 fF, 45 fF with comparator gate and wire
Cw_fx1 fx1 vss 3f $ estimated wire load
Cw_fx2 fx2 vss 3f $ estimated wire load
Cw_fx3 fx3 vss 3f $ estimated wire load
Cw_fx fx vss 3f $ estimated wire load
Xr1n on fn1 vss sky130_fd_pr__res_high_po_0p35 l=7.3 $ 8.2 kohm, 10 kohm with the gate
Xc1n fn1 vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4 $ 146 fF, section 1.5 ns
Xr2n fn1 fn2 vss sky130_fd_pr__res_high_po_0p35 l=17.1 $ 18 kohm
Xc2n fn2 vss sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ 78 fF, section 1.5 ns
Xr3n fn2 fn3 vss sky130_fd_pr__res_high_po_0p35 l=35.2 $ 36 kohm
Xc3n fn3 vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 41 fF, section 1.6 ns
Xr4n fn3 fn vss sky130_fd_pr__res_high_po_0p35 l=59.3 $ 60 kohm
Xc4n fn vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 33 fF, 45 fF with comparator gate and wire
Cw_fn1 fn1 vss 3f $ estimated wire load
Cw_fn2 fn2 vss 3f $ estimated wire load
Cw_fn3 fn3 vss 3f $ estimated wire load
Cw_fn fn vss 3f $ estimated wire load

* buffer clk
Xck1_n clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on ref
Xck1_p clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light load on ref
Xck2_n clkd clkn vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives tail and resets
Xck2_p clkd clkn vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives tail and resets
Cw_clkn clkn vss 2f $ estimated wire load
Cw_clkd clkd vss 3f $ estimated wire load

* compare on the clk rising edge
Xsa_tail tail clkd vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast regeneration
Xsa_inp dp fx tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset is chopped, kept small for kickback
Xsa_inn dn fn tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset is chopped, kept small for kickback
Xsa_xnm outm outp dp vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
Xsa_xnp outp outm dn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
Xsa_xpm outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
Xsa_xpp outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
Xsa_rm outm clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, small for kickback
Xsa_rp outp clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, small for kickback
Xsa_rdp dp clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, clears the last decision
Xsa_rdn dn clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge, clears the last decision
Cw_tail tail vss 2f $ estimated wire load
Cw_dp dp vss 2f $ estimated wire load
Cw_dn dn vss 2f $ estimated wire load
Cw_outm outm vss 2f $ estimated wire load
Cw_outp outp vss 2f $ estimated wire load

* drive the latch
Xdr_s_n set outm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal light load on both outputs
Xdr_s_p set outm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal light load on both outputs
Xdr_r_n rst outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal light load on both outputs
Xdr_r_p rst outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal light load on both outputs

* hold the decision for the cycle
Xla_q_n1 lq rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xla_q_n2 lq lqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xla_q_p1 la_q_m rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 in series
Xla_q_p2 lq lqb la_q_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 in series
Xla_b_n1 lqb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xla_b_n2 lqb lq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xla_b_p1 la_b_m set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 in series
Xla_b_p2 lqb lq la_b_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 in series

* drive cmp
Xou_n cmp lqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 8 fF
Xou_p cmp lqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives 8 fF
Cw_set set vss 2f $ estimated wire load
Cw_rst rst vss 2f $ estimated wire load
Cw_lq lq vss 2f $ estimated wire load
Cw_lqb lqb vss 2f $ estimated wire load

.ends pq_iqdet
