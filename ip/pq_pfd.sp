* PFD with lock window and reference monitor
.subckt pq_pfd vdd vss ref fb up upb dn dnb lockwin refok

* detect ref and fb edges
xref vdd vss ref rst rstb up upb stateu actu actbu pq_pfd_half
xfb vdd vss fb rst rstb dn dnb stated actd actbd pq_pfd_half

* clear both halves once both are active
xrnr_pa rnr_mid stateu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ both states low, starts the reset
xrnr_pb rdel stated rnr_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ both states low, starts the reset
xrnr_na rdel stateu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ both states low, starts the reset
xrnr_nb rdel stated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ both states low, starts the reset
xrdl1_p rd1 rdel vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ reset delay, equal widths balance rise and fall over corners
xrdl1_n rd1 rdel vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ reset delay, equal widths balance rise and fall over corners
xrdl2_p rdly rd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ reset delay, equal widths balance rise and fall over corners
xrdl2_n rdly rd1 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ reset delay, equal widths balance rise and fall over corners
xrbuf_p rstb rdly vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ sets both states high
xrbuf_n rstb rdly vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets both states high
xrbuf2_p rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ discharges x behind the set
xrbuf2_n rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharges x behind the set
Cw_rstb rstb vss 4f $ estimated wire load
Cw_rst rst vss 4f $ estimated wire load

* delay up or dn into the sample clock
xlor_pa ldel actbu vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ up or dn, drives the delay
xlor_pb ldel actbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ up or dn, drives the delay
xlor_na ldel actbu lor_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ up or dn, drives the delay
xlor_nb lor_mid actbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ up or dn, drives the delay
xbal_u_p balu actu vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ dummy, matches the NAND load on actbu
xbal_u_n balu actu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, matches the NAND load on actbu
xbal_d_p bald actd vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ dummy, matches the NAND load on actbd
xbal_d_n bald actd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, matches the NAND load on actbd
xldl1_p ld1 ldel vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.19 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ window delay stage, passes the short pulse
xldl1_n ld1 ldel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window delay stage, passes the short pulse
xldl2_p ld2 ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.19 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ window delay stage, passes the short pulse
xldl2_n ld2 ld1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window delay stage, passes the short pulse
xldl3_p ld3 ld2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.19 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ window delay stage, passes the short pulse
xldl3_n ld3 ld2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window delay stage, passes the short pulse
xldl4_p ld4 ld3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.19 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ window delay stage, passes the short pulse
xldl4_n ld4 ld3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window delay stage, passes the short pulse
xldl5_p ld5 ld4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.19 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ window delay stage, passes the short pulse
xldl5_n ld5 ld4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window delay stage, passes the short pulse
xldl6_p ld6 ld5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.19 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ window delay stage, passes the short pulse
xldl6_n ld6 ld5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window delay stage, passes the short pulse
xldl7_p ld7 ld6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.19 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ window delay stage, passes the short pulse
xldl7_n ld7 ld6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window delay stage, passes the short pulse
xldl8_p lcap ld7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.19 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ window delay stage, passes the short pulse
xldl8_n lcap ld7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window delay stage, passes the short pulse
xlckb_p ckb lcap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sample clock, inverted
xlckb_n ckb lcap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sample clock, inverted
xlck_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sample clock
xlck_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sample clock

* form up XOR dn, mirrored for both sides
xxup_pa upterm actu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ up and not dn
xxup_pb upterm actbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ up and not dn
xxup_na upterm actu xup_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ up and not dn
xxup_nb xup_mid actbd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ up and not dn
xxdn_pa dnterm actd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dn and not up
xxdn_pb dnterm actbu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dn and not up
xxdn_na dnterm actd xdn_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dn and not up
xxdn_nb xdn_mid actbu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dn and not up
xxor_pa diff upterm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one side active alone
xxor_pb diff dnterm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one side active alone
xxor_na diff upterm xor_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one side active alone
xxor_nb xor_mid dnterm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one side active alone

* sample the error into lockwin
xmst_in_n m1 ckb diff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input, open while clock low
xmst_in_p m1 ck diff vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input, open while clock low
xmst_fw_p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master forward
xmst_fw_n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master forward
xmst_fb_p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback, weak
xmst_fb_n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback, weak
xmst_hold_n m1 ck m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes master loop while clock high
xmst_hold_p m1 ckb m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes master loop while clock high
xslv_in_n s1 ck m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, open while clock high
xslv_in_p s1 ckb m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input, open while clock high
xslv_fw_p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave forward
xslv_fw_n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave forward
xslv_fb_p s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback, weak
xslv_fb_n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback, weak
xslv_hold_n s1 ckb s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes slave loop while clock low
xslv_hold_p s1 ck s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes slave loop while clock low
xlwout_p lockwin s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ controller input and wire
xlwout_n lockwin s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ controller input and wire

* buffer ref, with a dummy on fb to match the input loads
xrin_p refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, keeps ref load low
xrin_n refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, keeps ref load low
xfin_p fbdummy fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the ref input load
xfin_n fbdummy fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the ref input load

* make a pulse on each rising ref
xedl1_p e1 refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage, sets pulse width
xedl1_n e1 refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage, sets pulse width
xedl2_p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage, sets pulse width
xedl2_n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage, sets pulse width
xedl3_p e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage, sets pulse width
xedl3_n e3 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow stage, sets pulse width
xepl_pa epl_mid refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ref high and delayed ref still low
xepl_pb epn e3 epl_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ref high and delayed ref still low
xepl_na epn refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ref high and delayed ref still low
xepl_nb epn e3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ref high and delayed ref still low
xepb_p epnb epn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse buffer
xepb_n epnb epn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse buffer
xepdrv_p epulse epnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the wide discharge gate
xepdrv_n epulse epnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the wide discharge gate

* time the gap between ref edges
xtmr1 vdd t1 vss sky130_fd_pr__res_high_po_0p35 l=18 $ charging resistor, one of four in series
xtmr2 t1 t2 vss sky130_fd_pr__res_high_po_0p35 l=18 $ charging resistor, one of four in series
xtmr3 t2 t3 vss sky130_fd_pr__res_high_po_0p35 l=18 $ charging resistor, one of four in series
xtmr4 t3 tmr vss sky130_fd_pr__res_high_po_0p35 l=18 $ charging resistor, one of four in series
xtmrcap tmr vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 0.4 pF, sets the trip time with the resistors
xtmrdis tmr epulse vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties the capacitor within one edge pulse

* detect the timeout with a Schmitt trigger
xsmt_p1 sp tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Schmitt pull-up stack
xsmt_p2 timeb tmr sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Schmitt pull-up stack
xsmt_n2 timeb tmr sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Schmitt pull-down stack
xsmt_n1 sn tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits current on the slow ramp
xsmt_fn vdd timeb sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ raises the upper threshold
xsmt_fp vss timeb sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lowers the lower threshold
xrok1_p rok timeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer
xrok1_n rok timeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer
xrok2_p refok rok vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ controller and pump inputs
xrok2_n refok rok vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ controller and pump inputs

Cw_rdel rdel vss 2f $ estimated wire load
Cw_ldel ldel vss 2f $ estimated wire load
Cw_ck ck vss 3f $ estimated wire load
Cw_tmr tmr vss 3f $ estimated wire load
Cw_epulse epulse vss 2f $ estimated wire load
.ends pq_pfd
