* PIGQUAD tuning V-to-I and pump bias

.subckt pq_vtoi vdd vss vctrl itune vmid ibcp

* divide the supply for vmid
XRTOP vdd vmid vss sky130_fd_pr__res_high_po_1p41 l=257 $ 60 kohm keeps the divider at 15 uA
XRBOT vmid vss vss sky130_fd_pr__res_high_po_1p41 l=257 $ matches RTOP
XCVMID vmid vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 2.9 pF puts the divider noise corner near 1.8 MHz

* compare tune_force with vctrl
* The NMOS pair works in the upper part of the window and the PMOS pair in the lower part.
* Both fold onto the gate node, so the loop keeps its gain across the whole window.
XMN1tune tune_pload1 vctrl tune_nsrc1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, so its source sits low at the top of the window
XMN2tune tune_pload2 tune_force tune_nsrc2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches MN1
XRN1tune tune_nsrc1 vss vss sky130_fd_pr__res_high_po_1p41 l=60 $ 14 kohm degeneration
XRN2tune tune_nsrc2 vss vss sky130_fd_pr__res_high_po_1p41 l=60 $ matches RN1
* Tie the PMOS bulk to its source to lower the threshold at the bottom of the window.
XMP1tune tune_nload1 vctrl tune_psrc1 tune_psrc1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, for the lowest threshold
XMP2tune tune_nload2 tune_force tune_psrc2 tune_psrc2 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches MP1
XRP1tune vdd tune_psrc1 vss sky130_fd_pr__res_high_po_1p41 l=200 $ 47 kohm degeneration
XRP2tune vdd tune_psrc2 vss sky130_fd_pr__res_high_po_1p41 l=200 $ matches RP1
* fold both pairs onto the gate node
XPD1tune tune_pload1 tune_pload1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short enough to leave the NMOS pair headroom
XPD2tune tune_pload2 tune_pload2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches PD1
XPXtune tune_nload2 tune_pload1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of PD1
XPMtune tune_gate tune_pload2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of PD2
XND1tune tune_nload1 tune_nload1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the PMOS pair current at ff
XND2tune tune_nload2 tune_nload2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches ND1
XNXtune tune_pload2 tune_nload1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of ND1
XNMtune tune_gate tune_nload2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of ND2

* drive vctrl across R1
XMOT0 tune_force tune_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, long for output resistance
XMOT1 tune_force tune_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, long for output resistance
XMOT2 tune_force tune_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, long for output resistance
XMOT3 tune_force tune_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, long for output resistance
XMOT4 tune_force tune_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, long for output resistance
XMOT5 tune_force tune_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, long for output resistance
XMOT6 tune_force tune_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, long for output resistance
XMOT7 tune_force tune_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, long for output resistance
XR1 tune_force vss vss sky130_fd_pr__res_high_po_1p41 l=53.4 $ 12.5 kohm, 1/8 of it reaches itune as 10 uA/V
* copy one eighth to itune
XMCT0 itune tune_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit

* compare offset_force with vmid
XMN1offset offset_pload1 vmid offset_nsrc1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, so its source sits low at the top of the window
XMN2offset offset_pload2 offset_force offset_nsrc2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches MN1
XRN1offset offset_nsrc1 vss vss sky130_fd_pr__res_high_po_1p41 l=60 $ 14 kohm degeneration
XRN2offset offset_nsrc2 vss vss sky130_fd_pr__res_high_po_1p41 l=60 $ matches RN1
XMP1offset offset_nload1 vmid offset_psrc1 offset_psrc1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, for the lowest threshold
XMP2offset offset_nload2 offset_force offset_psrc2 offset_psrc2 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches MP1
XRP1offset vdd offset_psrc1 vss sky130_fd_pr__res_high_po_1p41 l=200 $ 47 kohm degeneration
XRP2offset vdd offset_psrc2 vss sky130_fd_pr__res_high_po_1p41 l=200 $ matches RP1
* fold both pairs onto the gate node
XPD1offset offset_pload1 offset_pload1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short enough to leave the NMOS pair headroom
XPD2offset offset_pload2 offset_pload2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches PD1
XPXoffset offset_nload2 offset_pload1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of PD1
XPMoffset offset_gate offset_pload2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of PD2
XND1offset offset_nload1 offset_nload1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the PMOS pair current at ff
XND2offset offset_nload2 offset_nload2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches ND1
XNXoffset offset_pload2 offset_nload1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of ND1
XNMoffset offset_gate offset_nload2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of ND2

* drive vmid across R2
XMOO0 offset_force offset_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
XMOO1 offset_force offset_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
XMOO2 offset_force offset_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
XMOO3 offset_force offset_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
XR2 offset_force vss vss sky130_fd_pr__res_high_po_1p41 l=93 $ 21.8 kohm sets 10.3 uA a unit at tt
* Filter the offset gate, because its noise reaches itune at 3.4 times the vctrl gain.
XRF offset_gate offset_filter vss sky130_fd_pr__res_high_po_1p41 l=400 $ 93 kohm with CF gives a 240 kHz corner and 0.7 us settling
XCF vdd offset_filter sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, referred to vdd like the PMOS gates

* add three units to itune
XMCO0 itune offset_filter vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
XMCO1 itune offset_filter vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
XMCO2 itune offset_filter vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit

* sink one unit from the pump
XMCO3 pump_bias offset_filter vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
XNBD pump_bias pump_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching with NBO
XNBO ibcp pump_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance

* estimated wire loads
Cw_vmid vmid vss 5f $ estimated wire load
Cw_itune itune vss 5f $ estimated wire load
Cw_ibcp ibcp vss 5f $ estimated wire load
Cw_tune_force tune_force vss 3f $ estimated wire load
Cw_tune_gate tune_gate vss 3f $ estimated wire load
Cw_offset_force offset_force vss 3f $ estimated wire load
Cw_offset_gate offset_gate vss 3f $ estimated wire load
Cw_pump_bias pump_bias vss 3f $ estimated wire load
.ends pq_vtoi
