* PIGQUAD tuning V-to-I and pump bias

.subckt pq_vtoi vdd vss vctrl itune vmid vcalh vcall icp0 icp1 icp2 icp3 icp4 icp5 ibcp

* divide the supply for vmid and the calibration levels
* Each half has two segments, so their end resistances cancel at vmid.
XRTOP vdd vcalh vss sky130_fd_pr__res_high_po_1p41 l=200 $ with RHIGH, 60 kohm keeps the divider at 15 uA
XRHIGH vcalh vmid vss sky130_fd_pr__res_high_po_1p41 l=57 $ puts vcalh 0.2 V above vmid
XRLOW vmid vcall vss sky130_fd_pr__res_high_po_1p41 l=71.4 $ puts vcall 0.25 V below vmid
XRBOT vcall vss vss sky130_fd_pr__res_high_po_1p41 l=185.6 $ with RLOW, matches the upper half
XCVMID vmid vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 2.9 pF puts the divider noise corner near 1.8 MHz

* compare tune_force with vctrl
* The NMOS pair works in the upper part of the window and the PMOS pair in the lower part.
* Each pair shares one tail resistor, so its differential gain is undegenerated and the
* mirrors' noise is referred to the input at a small fraction of their gate noise.
XMN1tune tune_pload1 vctrl tune_ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide and long for low flicker
XMN2tune tune_pload2 tune_force tune_ntail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches MN1
XRNTtune tune_ntail vss vss sky130_fd_pr__res_high_po_1p41 l=27.77 $ 6.5 kohm, sets the pair current from its common mode
* Tie the PMOS bulk to its source to lower the threshold at the bottom of the window.
XMP1tune tune_gate vctrl tune_ptail tune_ptail sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the gate node directly, with no NMOS mirror in its path
XMP2tune tune_nload2 tune_force tune_ptail tune_ptail sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches MP1, longer than 0.15 um for the offset at ss and -40 C
XRPTtune vdd tune_ptail vss sky130_fd_pr__res_high_po_1p41 l=49.98 $ 11.7 kohm

* fold the NMOS pair onto the gate node
* The PMOS diodes are wide and short, so that their drop leaves the NMOS pair in saturation at the
* top of the window at ss, -40 C and 1.71 V.
XPD1tune tune_pload1 tune_pload1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD2tune tune_pload2 tune_pload2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches PD1
XPXtune tune_nload2 tune_pload1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of PD1
XPMtune tune_gate tune_pload2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of PD2
* Degenerate the NMOS mirror to cut its flicker noise.
XND2tune tune_nload2 tune_nload2 tune_nsrc4 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ carries both pairs' current
XRND2tune tune_nsrc4 vss vss sky130_fd_pr__res_high_po_1p41 l=21 $ 4.9 kohm, small enough to keep NM out of triode at the top of the window
XNMtune tune_gate tune_nload2 tune_nsrc6 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ mirror of ND2
XRNMtune tune_nsrc6 vss vss sky130_fd_pr__res_high_po_1p41 l=21 $ matches RND2

* compensate the gate node
* The 1 kohm zero cancels the pole of tune_force, which R1 and the unit drains put near 200 MHz.
XCGtune tune_zero tune_gate sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ about 0.3 pF, referred to vdd like the PMOS gates; 0.45 pF slowed the path where the two pairs hand over at ss, -40 C
XRZtune vdd tune_zero vss sky130_fd_pr__res_high_po_1p41 l=4.27 $ 1 kohm

* drive vctrl across R1
* Each unit has 10 kohm at its source, which cuts its noise current by about a quarter and still
* leaves MOT 0.14 V over its saturation voltage at the top of the window at ss.
XMOT0 tune_force tune_gate tune_osrc0 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ unit
XRSOT0 vdd tune_osrc0 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ 10 kohm
XMOT1 tune_force tune_gate tune_osrc1 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches MOT0
XRSOT1 vdd tune_osrc1 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ 10 kohm
XMOT2 tune_force tune_gate tune_osrc2 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches MOT0
XRSOT2 vdd tune_osrc2 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ 10 kohm
XMOT3 tune_force tune_gate tune_osrc3 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches MOT0
XRSOT3 vdd tune_osrc3 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ 10 kohm
XMOT4 tune_force tune_gate tune_osrc4 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches MOT0
XRSOT4 vdd tune_osrc4 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ 10 kohm
XMOT5 tune_force tune_gate tune_osrc5 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches MOT0
XRSOT5 vdd tune_osrc5 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ 10 kohm
XMOT6 tune_force tune_gate tune_osrc6 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches MOT0
XRSOT6 vdd tune_osrc6 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ 10 kohm
XMOT7 tune_force tune_gate tune_osrc7 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches MOT0
XRSOT7 vdd tune_osrc7 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ 10 kohm
XR1 tune_force vss vss sky130_fd_pr__res_high_po_1p41 l=53.4 $ 12.5 kohm, three quarters of it reach itune as 60 uA/V
* copy three quarters to itune, which feeds the ring's tune legs alone
XMCT0 itune tune_gate tune_csrc0 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ unit
XRSCT0 vdd tune_csrc0 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ matches RSOT0
XMCT1 itune tune_gate tune_csrc1 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches MCT0
XRSCT1 vdd tune_csrc1 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ matches RSOT0
XMCT2 itune tune_gate tune_csrc2 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches MCT0
XRSCT2 vdd tune_csrc2 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ matches RSOT0
XMCT3 itune tune_gate tune_csrc3 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches MCT0
XRSCT3 vdd tune_csrc3 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ matches RSOT0
XMCT4 itune tune_gate tune_csrc4 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches MCT0
XRSCT4 vdd tune_csrc4 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ matches RSOT0
XMCT5 itune tune_gate tune_csrc5 vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches MCT0
XRSCT5 vdd tune_csrc5 vss sky130_fd_pr__res_high_po_1p41 l=42.72 $ matches RSOT0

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
XND1offset offset_nload1 offset_nload1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for lower flicker and a low offset gate, since speed does not matter here
XND2offset offset_nload2 offset_nload2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches ND1
XNXoffset offset_pload2 offset_nload1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of ND1
XNMoffset offset_gate offset_nload2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of ND2

* drive vmid across R2
XMOO0 offset_force offset_gate offset_src vdd sky130_fd_pr__pfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ unit, short and wide to leave room for 0.3 V of degeneration with little drain area on itune
XMOO1 offset_force offset_gate offset_src vdd sky130_fd_pr__pfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ matches MOO0
XMOO2 offset_force offset_gate offset_src vdd sky130_fd_pr__pfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ matches MOO0
XMOO3 offset_force offset_gate offset_src vdd sky130_fd_pr__pfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ matches MOO0
XRSOO offset_src vdd vss sky130_fd_pr__res_high_po_1p41 l=31.25 $ 7.3 kohm, a quarter of RCO3 for the four units
XR2 offset_force vss vss sky130_fd_pr__res_high_po_1p41 l=93 $ 21.8 kohm sets 10.3 uA a unit at tt

* filter the offset gate
* The corner sits near 4.4 kHz, so the offset loop, R2 and the vmid divider add almost nothing to itune
* above 20 kHz. A bypass shorts RF at power-up, or the filter would take about 170 us to settle.
XRF offset_gate offset_filter vss sky130_fd_pr__res_high_po_0p35 l=3000 $ 3 Mohm
XCF vdd offset_filter sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5 $ 12 pF, referred to vdd like the PMOS gates

* time the start-up bypass
XRT vdd settle vss sky130_fd_pr__res_high_po_0p35 l=600 $ 0.6 Mohm with CT gives a 2.4 us ramp
XCT settle vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF
XIP3 boost settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, trips near 0.6 V
XIN3 boost settle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down
XIP4 boostb boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, drives one switch gate
XIN4 boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XIP1 bypass settle vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up, trips near 0.85 V
XIN1 bypass settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down
XIP2 bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, drives one switch gate
XIN2 bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* short RF while bypass is high
XSN offset_gate bypass offset_filter vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, so its charge on CF moves the gate by under 0.1 mV
XSP offset_gate bypassb offset_filter vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.86 ps=3.86 $ passes the gate while it is still near vdd

* slew CF with three more output mirrors while boost is high
* The boost ends well before the bypass, because with it the loop settles about 30 mV off its own
* balance and needs the rest of the bypass to come back.
XNBoffset offset_boostn offset_nload2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ three times NM
XSNB offset_gate boost offset_boostn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drops little at 90 uA
XPBoffset offset_boostp offset_pload2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three times PM
XSPB offset_gate boostb offset_boostp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.86 ps=3.86 $ twice SNB for the weaker PMOS

* sink the pump's reference current
XMCO3 pump_bias offset_filter copy_src3 vdd sky130_fd_pr__pfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ unit
XRCO3 copy_src3 vdd vss sky130_fd_pr__res_high_po_1p41 l=126.3 $ 29.4 kohm, trimmed against RSOO for the copy's lower drain
XNBD pump_bias pump_bias vss vss sky130_fd_pr__nfet_01v8 w=397.4 l=2 ad=115.246 as=115.246 pd=795.38 ps=795.38 $ 49.7 units, trimmed for the units' higher drain voltage

* sink the pump's reference current in 1/60 steps of the nominal
* Every unit is 8/2 um, because narrower devices fall in other width bins and carry less current
* per micron (a 1 um unit gave 70 % of its share). Icp is 28 units plus the code, so code 32 gives
* the pump current of 2.5 MHz at N = 13 on the extracted core, and the codes run from 0.47 to 1.52
* times that.
XNBO0 ibcp vdd base_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, drops as the bit switches do
XNBB base_drain pump_bias vss vss sky130_fd_pr__nfet_01v8 w=224 l=2 ad=64.96 as=64.96 pd=448.58 ps=448.58 $ base, 28 units
XNBS0 ibcp icp0 bit_drain0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XNB0 bit_drain0 pump_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XNBS1 ibcp icp1 bit_drain1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XNB1 bit_drain1 pump_bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two units
XNBS2 ibcp icp2 bit_drain2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XNB2 bit_drain2 pump_bias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four units
XNBS3 ibcp icp3 bit_drain3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XNB3 bit_drain3 pump_bias vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ eight units
XNBS4 ibcp icp4 bit_drain4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XNB4 bit_drain4 pump_bias vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ sixteen units
XNBS5 ibcp icp5 bit_drain5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XNB5 bit_drain5 pump_bias vss vss sky130_fd_pr__nfet_01v8 w=256 l=2 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ thirty-two units

* estimated wire loads
Cw_vmid vmid vss 5f $ estimated wire load
Cw_vcalh vcalh vss 5f $ estimated wire load
Cw_vcall vcall vss 5f $ estimated wire load
Cw_itune itune vss 5f $ estimated wire load
Cw_ibcp ibcp vss 5f $ estimated wire load
Cw_tune_force tune_force vss 3f $ estimated wire load
Cw_tune_gate tune_gate vss 3f $ estimated wire load
Cw_tune_ntail tune_ntail vss 2f $ estimated wire load
Cw_tune_ptail tune_ptail vss 2f $ estimated wire load
Cw_offset_force offset_force vss 3f $ estimated wire load
Cw_offset_gate offset_gate vss 3f $ estimated wire load
Cw_offset_filter offset_filter vss 5f $ estimated wire load
Cw_settle settle vss 3f $ estimated wire load
Cw_bypass bypass vss 3f $ estimated wire load
Cw_boost boost vss 3f $ estimated wire load
Cw_pump_bias pump_bias vss 3f $ estimated wire load
.ends pq_vtoi
