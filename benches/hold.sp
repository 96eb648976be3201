* PIGQUAD hold level and tuning bias start-up bench

.option method=trap reltol=1e-4
.param tstart=100n

* steady supply and a supply ramped from 0 in 100 ns
Vdd vdd 0 {vdd}
Vddp vddp 0 PWL(0 0 {tstart} {vdd})

* vc_hold steps high at 100 ns, or follows the ramped supply
Vhold hold 0 PWL(0 0 {tstart} 0 {tstart + 50p} {vdd})

* one tuning path with its hold buffer, filter and parked pump
.subckt bench_case vdd vddhold hold vctrl vmid itune
Xvtoi vdd 0 vctrl itune vmid vcalh vcall 0 0 0 0 0 vdd ibcp pq_vtoi
Xhold vddhold 0 vmid vcalh vcall 0 0 vhold pq_hold
Xlf vctrl 0 hold vhold vdd pq_lf
Xcp vdd 0 0 vdd 0 vdd ibcp 0 vdd vctrl pq_cp
Cw_vctrl vctrl 0 5f $ estimated wire load, as in pq_top
Cw_itune itune 0 3f $ estimated wire load, as in pq_top
.ends bench_case

* one tuning path held at the level that lev0 and lev1 pick
.subckt level_case vdd lev0 lev1 vctrl vzero vhold vmid vcalh vcall
Xvtoi vdd 0 vctrl itune vmid vcalh vcall 0 0 0 0 0 vdd ibcp pq_vtoi
Xhold vdd 0 vmid vcalh vcall lev0 lev1 vhold pq_hold
Xlf vctrl 0 vdd vhold vdd pq_lf
Xcp vdd 0 0 vdd 0 vdd ibcp 0 vdd vctrl pq_cp
Vzero vzero xlf.vzero 0
Xmtune itune itune mtune_s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xmtune in pq_ringcore
Xrtune mtune_s 0 0 sky130_fd_pr__res_high_po_0p69 l=3.27 $ as Xrtune in pq_ringcore
Cw_vctrl vctrl 0 5f $ estimated wire load, as in pq_top
Cw_itune itune 0 3f $ estimated wire load, as in pq_top
.ends level_case

* cases: C1 and C2 from 0 V and from 1.55 V, power-up, and a settled copy
Xlow vdd vdd hold vctrl_low vmid_low itune_low bench_case
Xhigh vdd vdd hold vctrl_high vmid_high itune_high bench_case
Xpower vddp vddp vddp vctrl_power vmid_power itune_power bench_case
Xsettled vdd vddh vdd vctrl_settled vmid_settled itune_settled bench_case
Vddh vddh 0 {vdd}
.ic v(vctrl_low)=0 v(xlow.xlf.vzero)=0 v(vctrl_high)=1.55 v(xhigh.xlf.vzero)=1.55

* load each itune with a copy of the ring's tune master and its degeneration
Vslow itune_low mlow 0
Vshigh itune_high mhigh 0
Vspower itune_power mpower 0
Vssettled itune_settled msettled 0
Xmtune_low mlow mlow mlow_s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xmtune in pq_ringcore
Xrtune_low mlow_s 0 0 sky130_fd_pr__res_high_po_0p69 l=3.27 $ as Xrtune in pq_ringcore
Xmtune_high mhigh mhigh mhigh_s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xmtune in pq_ringcore
Xrtune_high mhigh_s 0 0 sky130_fd_pr__res_high_po_0p69 l=3.27 $ as Xrtune in pq_ringcore
Xmtune_power mpower mpower mpower_s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xmtune in pq_ringcore
Xrtune_power mpower_s 0 0 sky130_fd_pr__res_high_po_0p69 l=3.27 $ as Xrtune in pq_ringcore
Xmtune_settled msettled msettled msettled_s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xmtune in pq_ringcore
Xrtune_settled msettled_s 0 0 sky130_fd_pr__res_high_po_0p69 l=3.27 $ as Xrtune in pq_ringcore

* level steps of the calibration sequence with the switches closed throughout
* Each case starts settled at the level before it, and lev0 and lev1 switch at tstart.
Vlev_up lev_up 0 PWL(0 0 {tstart} 0 {tstart + 50p} {vdd})
Vlev_down lev_down 0 PWL(0 {vdd} {tstart} {vdd} {tstart + 50p} 0)
Xcalh vdd lev_up 0 vc_calh vz_calh vh_calh vmid_calh vcalh_calh vcall_calh level_case
Xcall vdd lev_down lev_up vc_call vz_call vh_call vmid_call vcalh_call vcall_call level_case
Xmid vdd 0 lev_down vc_mid vz_mid vh_mid vmid_mid vcalh_mid vcall_mid level_case

* 10 mV steps on the buffer input, with the filter held and with the switches open
Vstep vstep 0 PWL(0 {vdd/2} 200n {vdd/2} 200.1n {vdd/2 + 0.01})
Xbuf_loaded vdd 0 vstep vstep vstep 0 0 vh_loaded pq_hold
Xlf_loaded vc_loaded 0 vdd vh_loaded vdd pq_lf
Xbuf_open vdd 0 vstep vstep vstep 0 0 vh_open pq_hold
Xlf_open vc_open 0 0 vh_open vdd pq_lf

.control
set num_threads=1
echo "hold: C1 from 0 V and 1.55 V, power-up, settled copy, level steps, input steps"

* set the first count window after the bias wait and the settling cycles
* The 128 cycles are pq_ctrl's BIAS_CYCLES, so change them here with the RTL. The power-up case
* takes reset as released at the end of the supply ramp.
let tstart = 100e-9
let wstart_t = tstart + (128 + 16)*20e-9
let wstop_t = wstart_t + 128*20e-9
set wstart = "$&wstart_t"
set wstop = "$&wstop_t"

* set the end of the hold wait before each count of the calibration
* 32 reference cycles suffice at tt, ss, ff and the ss_cold crossing, where vmid to vcalh is the
* slowest step at about 0.6 us.
let level_wait_t = tstart + 32*20e-9
set level_wait = "$&level_wait_t"

* read the buffer offset and current on the settled copy
op
let offset_mv = (v(xsettled.vhold) - v(vmid_settled))*1e3
let idd_hold_ua = -i(Vddh)*1e6
let itune_ua = i(Vssettled)*1e6
set offset_out = "$&offset_mv"
set idd_out = "$&idd_hold_ua"
set itune_out = "$&itune_ua"

* run every case through the first count window and the power-up tail
echo "hold: transient"
tran 2n 16u 0 5n
let ratio_low = i(Vslow)/i(Vssettled)
let ratio_high = i(Vshigh)/i(Vssettled)
let ratio_power = i(Vspower)/i(Vssettled)
meas tran window_low avg ratio_low from=$wstart to=$wstop
meas tran window_high avg ratio_high from=$wstart to=$wstop
meas tran window_power avg ratio_power from=$wstart to=$wstop

* time vctrl to 5 mV and 1 mV of the settled hold level
* The last crossing of the error's magnitude counts, so that an overshoot past the band is timed too.
* The settled copy carries the same buffer offset, which hold_offset_mv gives apart.
let error_low = abs(v(vctrl_low) - v(vctrl_settled))
let error_high = abs(v(vctrl_high) - v(vctrl_settled))
meas tran t5_low when error_low=0.005 cross=last
meas tran t5_high when error_high=0.005 cross=last
meas tran t1_low when error_low=0.001 cross=last
meas tran t1_high when error_high=0.001 cross=last

* read C1 against the hold level at the end of the wait, and time it to 1 mV
let error_calh = v(vz_calh) - v(vh_calh)
let error_call = v(vz_call) - v(vh_call)
let error_mid = v(vz_mid) - v(vh_mid)
let abs_calh = abs(error_calh)
let abs_call = abs(error_call)
let abs_mid = abs(error_mid)
meas tran c1_calh find error_calh at=$level_wait
meas tran c1_call find error_call at=$level_wait
meas tran c1_mid find error_mid at=$level_wait
meas tran t1_calh when abs_calh=0.001 cross=last
meas tran t1_call when abs_call=0.001 cross=last
meas tran t1_mid when abs_mid=0.001 cross=last

* read the hold level against its divider tap once settled
let tap_calh = v(vh_calh) - v(vcalh_calh)
let tap_call = v(vh_call) - v(vcall_call)
let tap_mid = v(vh_mid) - v(vmid_mid)
meas tran level_calh avg tap_calh from=3u to=4u
meas tran level_call avg tap_call from=3u to=4u
meas tran level_mid avg tap_mid from=3u to=4u

* time itune into 1 % of settled after the supply ramp starts
let spread_power = abs(ratio_power - 1)
meas tran t_power when spread_power=0.01 cross=last

* read the overshoot of each step response
meas tran peak_loaded max v(vh_loaded) from=200n to=3u
meas tran final_loaded avg v(vh_loaded) from=3.5u to=4u
meas tran peak_open max v(vh_open) from=200n to=3u
meas tran final_open avg v(vh_open) from=3.5u to=4u
meas tran base_open avg v(vh_open) from=100n to=190n
meas tran base_loaded avg v(vh_loaded) from=100n to=190n

* print the figures
let window_low_pct = 100*window_low
let window_high_pct = 100*window_high
let window_power_pct = 100*window_power
let hold_low_us = (t5_low - tstart)*1e6
let hold_high_us = (t5_high - tstart)*1e6
let hold_1mv_low_us = (t1_low - tstart)*1e6
let hold_1mv_high_us = (t1_high - tstart)*1e6
let startup_us = t_power*1e6
let cycles_min = (t_power - tstart)/20e-9 - 16
let overshoot_loaded_pct = 100*(peak_loaded - final_loaded)/(final_loaded - base_loaded)
let overshoot_open_pct = 100*(peak_open - final_open)/(final_open - base_open)
let c1_err_vcalh_mv = c1_calh*1e3
let c1_err_vcall_mv = c1_call*1e3
let c1_err_vmid_mv = c1_mid*1e3
let hold_1mv_vcalh_us = (t1_calh - tstart)*1e6
let hold_1mv_vcall_us = (t1_call - tstart)*1e6
let hold_1mv_vmid_us = (t1_mid - tstart)*1e6
let level_offset_vcalh_mv = level_calh*1e3
let level_offset_vcall_mv = level_call*1e3
let level_offset_vmid_mv = level_mid*1e3
echo "hold_offset_mv = $offset_out"
echo "hold_idd_ua = $idd_out"
echo "itune_settled_ua = $itune_out"
echo "window_low_pct = $&window_low_pct"
echo "window_high_pct = $&window_high_pct"
echo "window_power_pct = $&window_power_pct"
echo "hold_low_us = $&hold_low_us"
echo "hold_high_us = $&hold_high_us"
echo "hold_1mv_low_us = $&hold_1mv_low_us"
echo "hold_1mv_high_us = $&hold_1mv_high_us"
echo "vtoi_startup_us = $&startup_us"
echo "bias_cycles_min = $&cycles_min"
echo "overshoot_loaded_pct = $&overshoot_loaded_pct"
echo "overshoot_open_pct = $&overshoot_open_pct"
echo "c1_err_vcalh_mv = $&c1_err_vcalh_mv"
echo "c1_err_vcall_mv = $&c1_err_vcall_mv"
echo "c1_err_vmid_mv = $&c1_err_vmid_mv"
echo "hold_1mv_vcalh_us = $&hold_1mv_vcalh_us"
echo "hold_1mv_vcall_us = $&hold_1mv_vcall_us"
echo "hold_1mv_vmid_us = $&hold_1mv_vmid_us"
echo "level_offset_vcalh_mv = $&level_offset_vcalh_mv"
echo "level_offset_vcall_mv = $&level_offset_vcall_mv"
echo "level_offset_vmid_mv = $&level_offset_vmid_mv"
.endc

.end
