* PIGQUAD hold level buffer
.subckt pq_hold vdd vss vmid vcalh vcall lev0 lev1 vhold

* decode the level: lev0 alone picks vcalh, lev1 alone vcall, otherwise vmid
XMIP0 lev0b lev0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMIN0 lev0b lev0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XMIP1 lev1b lev1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMIN1 lev1b lev1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XMHP1 pickhb lev0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of lev0 and lev1b
XMHP2 pickhb lev1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of lev0 and lev1b
XMHN1 pickhb lev0 hs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of lev0 and lev1b
XMHN2 hs lev1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of lev0 and lev1b
XMLP1 picklb lev1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of lev1 and lev0b
XMLP2 picklb lev0b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of lev1 and lev0b
XMLN1 picklb lev1 ls vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of lev1 and lev0b
XMLN2 ls lev0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of lev1 and lev0b
XMMP1 pickmb pickhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of both NANDs
XMMP2 pickmb picklb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of both NANDs
XMMN1 pickmb pickhb ms vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of both NANDs
XMMN2 ms picklb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of both NANDs
XMMP3 pickm pickmb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMMN3 pickm pickmb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMHP3 pickh pickhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMHN3 pickh pickhb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMLP3 pickl picklb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMLN3 pickl picklb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter

* pass the chosen level to the buffer's gates
* The buffer's inputs are gates alone, so small gates settle it within nanoseconds. They are
* low-threshold devices, because a standard gate is off near vcalh at ss, -40 C and 1.71 V.
XSMN vmid pickm vsel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vmid switch
XSMP vmid pickmb vsel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vmid switch
XSHN vcalh pickh vsel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vcalh switch
XSHP vcalh pickhb vsel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vcalh switch
XSLN vcall pickl vsel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vcall switch
XSLP vcall picklb vsel vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vcall switch

* bias
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode, long for mirror accuracy
XRB pbias vss vss sky130_fd_pr__res_high_po_0p35 l=130 $ 130 kohm sets 4.2 uA at tt

* follow both inputs down to the pair sources
* The followers, the pair and the PMOS mirror are low-threshold devices. With standard ones the
* input range at ss, -40 C and 1.71 V was about 0.72 to 1.05 V, so vcall (0.62 V) latched the
* output near 0 V.
* Each pair device takes its source from a flipped follower of the other input. A large error then
* turns one side hard on and the other off, so C1 is slewed at several times the idle current.
XMPFA ya pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the reference into the level follower
XMFA ya vsel xa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 4 uA, l=1 to match the pair
XMSA xa ya vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shunt, sinks M2 when the output falls from 1.55 V
XMPFB yb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the reference into the output follower
XMFB yb vhold xb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches MFA
XMSB xb yb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shunt, sinks M1 when the output rises from 0 V

* compare the level with the output
XM1 d1 vsel xb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice MFB, 8 uA idle
XM2 vhold vhold xa vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ three times M1, sinks the output directly, so only the source side has a mirror pole

* source the output
XMPD1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for the slew current
XMPO vhold d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=52.7 l=1 ad=15.28 as=15.28 pd=105.98 ps=105.98 $ 2.635 times MPD1, short of the pair's 3 because d1 sits above vhold; puts the offset at vmid midway between ff and ss at -40 C

* clamp the output while C1 drains
* The diode output rises about 38 mV as it sinks C1 from 1.55 V. This branch is off at balance, and
* while the output sinks it holds vhold within a few mV of its level.
XM1S nsink vsel xb vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 0.35 times M1
XMPS nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the reference, under M1S at balance, so nsink stays low until vhold is a few mV high
XMSK vhold nsink xb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks into xb, so its gate sees only M1S's drop at balance; 2/1 keeps the clamp loop from ringing, 4/0.5 rang

* hold the output stable with the switches open
XCO vhold vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48 $ 4.6 pF, for the low-threshold mirror's pole, keeps a 10 mV step's overshoot near 8 % with the switches open

* add wire loads
Cw_vmid vmid vss 5f $ estimated wire load from pq_vtoi
Cw_vcalh vcalh vss 5f $ estimated wire load from pq_vtoi
Cw_vcall vcall vss 5f $ estimated wire load from pq_vtoi
Cw_vsel vsel vss 2f $ estimated wire load
Cw_vhold vhold vss 5f $ estimated wire load to pq_lf
Cw_pbias pbias vss 2f $ estimated wire load
Cw_xa xa vss 3f $ estimated wire load
Cw_xb xb vss 3f $ estimated wire load
Cw_ya ya vss 2f $ estimated wire load
Cw_yb yb vss 2f $ estimated wire load
Cw_d1 d1 vss 3f $ estimated wire load
Cw_nsink nsink vss 2f $ estimated wire load

.ends pq_hold
