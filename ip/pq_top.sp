* PIGQUAD top level

.subckt pq_top vdd vss ref band0 band1 band2 trima0 trima1 trima2 trima3 trima4
+ trimb0 trimb1 trimb2 trimb3 trimb4 p0 p1 p2 p3 s rst cp_en vc_hold chop
+ icp0 icp1 icp2 icp3 icp4 icp5 lev0 lev1
+ i ib q qb fb8 lockwin refok cmp

* detector, pump, filter and its hold level
Xpfd vdd vss ref fb up upb dn dnb lockwin refok pq_pfd
Xcp vdd vss up upb dn dnb ibcp cp_en refok vctrl pq_cp
Xlf vctrl vss vc_hold vhold vdd pq_lf
Xhold vdd vss vmid vcalh vcall lev0 lev1 vhold pq_hold

* tuning path and ring
Xvtoi vdd vss vctrl itune vmid vcalh vcall icp0 icp1 icp2 icp3 icp4 icp5 ibcp pq_vtoi
Xring vdd vss itune band0 band1 band2 trima0 trima1 trima2 trima3 trima4
+ trimb0 trimb1 trimb2 trimb3 trimb4 ip in qp qn pq_ringcore

* buffers: I/Q pins, divider tap and its dummy on Q
Xbufi vdd vss ip in i ib pq_buf
Xbufq vdd vss qp qn q qb pq_buf
Xbufd vdd vss ip in divclk divclkb pq_buf
Xbufm vdd vss qp qn dumclk dumclkb pq_buf

* divider and I/Q detector
Xdiv vdd vss divclk p0 p1 p2 p3 s fb fb8 rst pq_div
Xiq vdd vss i q ib qb ref chop cmp pq_iqdet

* copies of the divider's clock inverter, so that every buffer output carries the same load
XMdumn1 dumload1 dumclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pq_div clock input
XMdump1 dumload1 dumclk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as pq_div clock input
XMdumn2 dumload2 dumclkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pq_div clock input
XMdump2 dumload2 dumclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as pq_div clock input
XMdumn3 dumload3 divclkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pq_div clock input
XMdump3 dumload3 divclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as pq_div clock input
Cw_dumload1 dumload1 vss 2f $ estimated wire load
Cw_dumload2 dumload2 vss 2f $ estimated wire load
Cw_dumload3 dumload3 vss 2f $ estimated wire load

* ring outputs run to four buffers across the core
Cw_ip ip vss 4f $ estimated wire load
Cw_in in vss 4f $ estimated wire load
Cw_qp qp vss 4f $ estimated wire load
Cw_qn qn vss 4f $ estimated wire load
Cw_divclk divclk vss 5f $ estimated wire load
Cw_divclkb divclkb vss 5f $ estimated wire load
Cw_dumclk dumclk vss 5f $ estimated wire load
Cw_dumclkb dumclkb vss 5f $ estimated wire load
Cw_fb fb vss 5f $ estimated wire load
Cw_vctrl vctrl vss 5f $ estimated wire load
Cw_vcalh vcalh vss 5f $ estimated wire load
Cw_vcall vcall vss 5f $ estimated wire load
Cw_itune itune vss 3f $ estimated wire load
.ends pq_top
