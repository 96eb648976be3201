* PIGQUAD behavioural loop for the logic bench
* The analog IP around pq_ctrl, built from ideal elements and
* model/pq_vco.va. Controller pins are XSPICE digital nodes. Every bridge and gate has its delay
* set, because the XSPICE default is 1 ns. The deck adds the I/Q detector's clocked latency
* behind cmpraw. The pump gives icp_base plus icp_step a code unit, and the hold levels are vmid,
* vmid + dh (lev0 alone) and vmid - dl (lev1 alone).
.subckt pq_logic_loop refd iq_offset
+ band2 band1 band0 ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 p3 p2 p1 p0 s div_rst cp_en vc_hold chop
+ icp5 icp4 icp3 icp2 icp1 icp0 lev1 lev0 fbd fb8d up dn lockwin refok cmpraw vctrl
+ params: vdd=1.8 icp_base=54.27u icp_step=1.938u rf=9k c1=60p c2=1.5p vmid=0.9 dh=0.1996 dl=0.25
+ rhold_mid=1.8k rhold_high=1.8k rhold_low=1.8k vlow=0.3 vhigh=1.5
+ reset_delay=200p window=280p monitor_step=7.5n lsb=0.31 gain=24m comparator_offset=24m

* bridges and logic levels
Ain [fb fb8] [fbd fb8d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Aout [band2 band1 band0 p3 p2 p1 p0 s div_rst pump_on chop ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0
+ icp5 icp4 icp3 icp2 icp1 icp0 hold_mid hold_high hold_low]
+ [band2a band1a band0a p3a p2a p1a p0a sa div_rsta pump_ona chopa ta4a ta3a ta2a ta1a ta0a
+ tb4a tb3a tb2a tb1a tb0a icp5a icp4a icp3a icp2a icp1a icp0a hold_mida hold_higha hold_lowa] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
Aone one pull_up
.model pull_up d_pullup(load=0)
Azero zero pull_down
.model pull_down d_pulldown(load=0)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* tri-state detector, reset once both sides are up
Aup one refd zero reset up upb flop
Adn one fbd zero reset dn dnb flop
Areset [up dn] reset reset_gate
.model reset_gate d_and(rise_delay={reset_delay} fall_delay=10p)

* lock window: sample up xor dn one window after the first edge
Aany [up dn] any_late window_gate
.model window_gate d_or(rise_delay={window} fall_delay={window})
Aone_side [up dn] one_side xor_gate
.model xor_gate d_xor(rise_delay=1p fall_delay=1p)
Alockwin one_side any_late zero zero lockwin lockwinb flop

* reference monitor: refok falls when ref has not risen for two periods. Copies delayed by 0 to
* 30 ns in 7.5 ns steps cover every high and every low phase of a running ref.
Alate1 refd late1 monitor_buffer
Alate2 late1 late2 monitor_buffer
Alate3 late2 late3 monitor_buffer
Alate4 late3 late4 monitor_buffer
.model monitor_buffer d_buffer(rise_delay={monitor_step} fall_delay={monitor_step})
Aseen_high [refd late1 late2 late3 late4] seen_high monitor_or
Aseen_low [~refd ~late1 ~late2 ~late3 ~late4] seen_low monitor_or
.model monitor_or d_or(rise_delay=1p fall_delay=1p)
Arefok [seen_high seen_low] refok monitor_and
.model monitor_and d_and(rise_delay=1p fall_delay=1p)

* pump, parked by cp_en low or refok low, and its compliance
Apump_on [cp_en refok] pump_on pump_gate
.model pump_gate d_and(rise_delay=1p fall_delay=1p)
Adet_out [up dn] [upa dna] bridge_out
Bcode icp_code 0 V = (32 * v(icp5a) + 16 * v(icp4a) + 8 * v(icp3a) + 4 * v(icp2a) + 2 * v(icp1a)
+ + v(icp0a)) / {vdd}
Bpump 0 vctrl I = ({icp_base} + {icp_step} * v(icp_code)) * (v(upa) - v(dna)) / {vdd} * v(pump_ona) / {vdd}
Bclamp vctrl 0 I = 10m * (max(v(vctrl) - {vhigh}, 0) - max({vlow} - v(vctrl), 0))

* filter, with a leak that only gives the operating point a path
Rf vctrl c1_top {rf}
C1 c1_top 0 {c1}
C2 vctrl 0 {c2}
Rleak vctrl mid 1e12

* hold levels and their switches
* Each level ties C1's top through its own resistance and vctrl through four times it, as pq_lf's
* switches are sized, so that C1 settles at each level as on the hold bench. lev = 11 ties nothing.
* The switches are conductances that follow their bridged gate, because sw switches closing on
* vc_hold's first edge stopped the ss run at 1 ns with a time step too small.
Vmid mid 0 {vmid}
Vhigh high 0 {vmid + dh}
Vlow low 0 {vmid - dl}
Ahold_mid [vc_hold ~lev1 ~lev0] hold_mid level_gate
Ahold_high [vc_hold ~lev1 lev0] hold_high level_gate
Ahold_low [vc_hold lev1 ~lev0] hold_low level_gate
.model level_gate d_and(rise_delay=1p fall_delay=1p)
Bmid_c1 c1_top mid I = (v(c1_top) - v(mid)) * v(hold_mida) / ({vdd} * {rhold_mid})
Bmid_vctrl vctrl mid I = (v(vctrl) - v(mid)) * v(hold_mida) / ({vdd} * 4 * {rhold_mid})
Bhigh_c1 c1_top high I = (v(c1_top) - v(high)) * v(hold_higha) / ({vdd} * {rhold_high})
Bhigh_vctrl vctrl high I = (v(vctrl) - v(high)) * v(hold_higha) / ({vdd} * 4 * {rhold_high})
Blow_c1 c1_top low I = (v(c1_top) - v(low)) * v(hold_lowa) / ({vdd} * {rhold_low})
Blow_vctrl vctrl low I = (v(vctrl) - v(low)) * v(hold_lowa) / ({vdd} * 4 * {rhold_low})

* banded oscillator and divider, on the deck's model card logic_vco
Nvco vctrl band2a band1a band0a p3a p2a p1a p0a sa div_rsta fb fb8 logic_vco

* I/Q detector: trim codes to phase error, chopped sign, comparator offset (iq_offset is one volt a
* degree). trimb mirrors trima about 16, so the correction follows the difference of the codes.
Bcodea codea 0 V = (16 * v(ta4a) + 8 * v(ta3a) + 4 * v(ta2a) + 2 * v(ta1a) + v(ta0a)) / {vdd}
Bcodeb codeb 0 V = (16 * v(tb4a) + 8 * v(tb3a) + 4 * v(tb2a) + 2 * v(tb1a) + v(tb0a)) / {vdd}
Berror iq_error 0 V = v(iq_offset) - {lsb} * (v(codea) - v(codeb)) / 2
Bdetect iq_signal 0 V = {gain} * v(iq_error) * (1 - 2 * v(chopa) / {vdd}) + {comparator_offset}
Acmp [iq_signal] [cmpraw] bridge_cmp
.model bridge_cmp adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.ends pq_logic_loop
