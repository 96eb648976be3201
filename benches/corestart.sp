* PIGQUAD ring core power-up bench

.option method=trap klu
.param tramp=100n start={vdd} rhold=1e15 inject_stat=0 inject_ref=0

* supply from start, ramped to vdd in tramp
* The operating point takes the dc value, so start = vdd gives the settled core and start = 0 a cold one.
Vdd vdd 0 dc {start} pwl(0 {start} {tramp} {vdd})

* controller lines after reset: band 4, trim codes 16, vc_hold high
* They follow the supply, as pq_ctrl's outputs do while it powers up.
Eband2 band2 0 vdd 0 1
Etrim4 trim4 0 vdd 0 1
Ehold hold 0 vdd 0 1
Vlow low 0 0

* tuning path held at pq_hold's level, the pump's bias diode on ibcp
Xvtoi vdd 0 vctrl itune vmid vcalh vcall 0 0 0 0 0 vdd ibcp pq_vtoi
Xhold vdd 0 vmid vcalh vcall 0 0 vhold pq_hold
Xlf vctrl 0 hold vhold vdd pq_lf
Xpump ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the pump's bias diode
Cw_vctrl vctrl 0 5f $ estimated wire load, as in pq_top

* ring core, itune sensed
Vsense itune itune_ring 0
Xring vdd 0 itune_ring low low band2 low low low low trim4 low low low low trim4 ip in qp qn pq_ringcore
Cw_itune itune 0 3f $ estimated wire load, as in pq_top

* two buffer inputs on each output, as on the ring deck
* Capacitors stand in for the four pq_buf to halve the run time. The buffers load the ring's
* outputs alone and draw nothing from the bias lines that this bench times.
Cip ip 0 20f
Cin in 0 20f
Cqp qp 0 20f
Cqn qn 0 20f
Cw_ip ip 0 4f $ estimated wire load, as in pq_top
Cw_in in 0 4f $ estimated wire load, as in pq_top
Cw_qp qp 0 4f $ estimated wire load, as in pq_top
Cw_qn qn 0 4f $ estimated wire load, as in pq_top

* bench taps for the sensitivity and held-ring cases, idle in the others
* A 1e15 ohm hold resistor is open, and a zero current source moves nothing.
Rhold_i ip in {rhold}
Rhold_q qp qn {rhold}
Ishift_stat 0 xring.vsm dc {inject_stat}
Ishift_ref 0 xring.vrefd dc {inject_ref}

* Start the ring off its metastable point, as mismatch would, with the bypass timer empty.
* The settled run then reads the frequency while the bypass still holds the lines on their
* unfiltered sources, which sit at the operating point and soak up the ring's start-up kick.
.ic v(ip)=0.2 v(xring.settle)=0

.control
set num_threads=1
echo "corestart: settled core"

* set the first count window
* pq_ctrl releases reset at the end of the ramp and waits its 128 bias cycles and 16 settling
* cycles before it counts. Change the counts here with the RTL.
let tref = 20e-9
let wstart_t = 100e-9 + (128 + 16)*tref
set wstart = "$&wstart_t"

* read the settled bias from the operating point at full supply
op
let vstat_op = v(xring.vstat)
let vref_op = v(xring.vref)
let vp_op = v(xring.vp)
let itune_op = i(Vsense)
set vstat_op = "$&vstat_op"
set vref_op = "$&vref_op"
set vp_op = "$&vp_op"
set itune_op = "$&itune_op"
echo "vstat_v = $vstat_op"
echo "vref_v = $vref_op"
echo "vp_v = $vp_op"
let itune_ua = 1e6*itune_op
echo "itune_ua = $&itune_ua"

* run the settled ring for 64 cycles from 700 ns, 50 steps a cycle at 1 GHz, room for a ring down to 280 MHz
* The static line loses the ring's start-up kick through the bypass with a time constant of about
* 170 ns at ss, and 1 mV on it moves the frequency by about 0.6 %.
tran 20p 930n 0 20p
meas tran ts1 when v(ip)=v(in) rise=1 td=700n
meas tran ts2 when v(ip)=v(in) rise=65 td=700n
let f_settled = 64/(ts2 - ts1)
set f_settled = "$&f_settled"
let f_settled_mhz = 1e-6*f_settled
echo "f_settled_mhz = $&f_settled_mhz"
set ts2 = "$&ts2"

* read how far the lines are from the operating point at the end of that count
let kick_stat = 1e3*(v(xring.vstat) - $vstat_op)
let kick_ref = 1e3*(v(xring.vref) - $vref_op)
let kick_p = 1e3*(v(xring.vp) - $vp_op)
meas tran settled_vstat_mv find kick_stat at=$ts2
meas tran settled_vref_mv find kick_ref at=$ts2
meas tran settled_vp_mv find kick_p at=$ts2
set ts1 = "$&ts1"
meas tran base_stat avg v(xring.vstat) from=$ts1 to=$ts2
meas tran base_ref avg v(xring.vref) from=$ts1 to=$ts2
set base_stat = "$&base_stat"
set base_ref = "$&base_ref"
destroy all

* move vstat's source, then vref's, by a DC current for each line's d f / d V with vp following
* The bypass still ties each line to its source here, so the line moves with it at once.
echo "corestart: vstat and vref moved"
alterparam inject_stat = 0.8u
reset
tran 20p 930n 0 20p
meas tran tm1 when v(ip)=v(in) rise=1 td=700n
meas tran tm2 when v(ip)=v(in) rise=65 td=700n
meas tran moved_stat avg v(xring.vstat) from=tm1 to=tm2
let dfdv_stat = (64/(tm2 - tm1) - $f_settled)/(moved_stat - $base_stat)
set dfdv_stat = "$&dfdv_stat"
let dfdv_vstat_ghz_per_v = 1e-9*dfdv_stat
echo "dfdv_vstat_ghz_per_v = $&dfdv_vstat_ghz_per_v"
destroy all
alterparam inject_stat = 0
alterparam inject_ref = 0.15u
reset
tran 20p 930n 0 20p
meas tran tm1 when v(ip)=v(in) rise=1 td=700n
meas tran tm2 when v(ip)=v(in) rise=65 td=700n
meas tran moved_ref avg v(xring.vref) from=tm1 to=tm2
let dfdv_ref = (64/(tm2 - tm1) - $f_settled)/(moved_ref - $base_ref)
set dfdv_ref = "$&dfdv_ref"
let dfdv_vref_ghz_per_v = 1e-9*dfdv_ref
echo "dfdv_vref_ghz_per_v = $&dfdv_vref_ghz_per_v"
destroy all
alterparam inject_ref = 0

* power up from zero to past the start of the first count window, 50 steps a cycle
echo "corestart: power-up"
alterparam start = 0
reset
let tstep_t = 1/(50*$f_settled)
let tstop_t = wstart_t + 80/$f_settled
set tstep = "$&tstep_t"
set tstop = "$&tstop_t"
tran $tstep $tstop 0 $tstep

* time the bypass release
meas tran t_release when v(xring.bypass)=v(vdd)/2 fall=last
let release_us = 1e6*t_release
set release = "$&t_release"
echo "bypass_release_us = $&release_us"

* read each line's error at the release and at the window
let err_stat = 1e3*(v(xring.vstat) - $vstat_op)
let err_ref = 1e3*(v(xring.vref) - $vref_op)
let err_p = 1e3*(v(xring.vp) - $vp_op)
let err_tune = 100*(i(Vsense)/$itune_op - 1)
meas tran vstat_release_mv find err_stat at=$release
meas tran vref_release_mv find err_ref at=$release
meas tran vp_release_mv find err_p at=$release
meas tran itune_release_pct find err_tune at=$release
meas tran vstat_window_mv find err_stat at=$wstart
meas tran vref_window_mv find err_ref at=$wstart
meas tran vp_window_mv find err_p at=$wstart
meas tran itune_window_pct find err_tune at=$wstart

* time each line into its band for good: 0.5 mV, or 0.1 % of itune
let late_stat = time*(abs(err_stat) gt 0.5)
let late_ref = time*(abs(err_ref) gt 0.5)
let late_p = time*(abs(err_p) gt 0.5)
let late_tune = time*(abs(err_tune) gt 0.1)
let vstat_settle_us = 1e6*vecmax(late_stat)
let vref_settle_us = 1e6*vecmax(late_ref)
let vp_settle_us = 1e6*vecmax(late_p)
let itune_settle_us = 1e6*vecmax(late_tune)
echo "vstat_settle_us = $&vstat_settle_us"
echo "vref_settle_us = $&vref_settle_us"
echo "vp_settle_us = $&vp_settle_us"
echo "itune_settle_us = $&itune_settle_us"

* compare the ring's frequency over 64 cycles from the window's start
meas tran tw1 when v(ip)=v(in) rise=1 td=$wstart
meas tran tw2 when v(ip)=v(in) rise=65 td=$wstart
let f_window = 64/(tw2 - tw1)
let f_window_mhz = 1e-6*f_window
let f_window_pct = 100*(f_window/$f_settled - 1)
echo "f_window_mhz = $&f_window_mhz"
echo "f_window_pct = $&f_window_pct"
destroy all

* power up again with each cell's outputs shorted, so the ring holds at its balance point
* Held, the core can take 20 ns steps, which lets the run follow the lines for 200 us. The
* balance point is the operating point read above, and at ff the held lines follow the running
* ring's within 0.03 mV from 3 to 12 us.
echo "corestart: held ring for 200 us"
alterparam rhold = 1
reset
tran 10n 200.2u 0 20n
meas tran held_release when v(xring.bypass)=v(vdd)/2 fall=last
let held_release_us = 1e6*held_release
echo "held_release_us = $&held_release_us"

* read the lines and the frequency error that they give after a hold of 20 to 200 us from reset
let err_stat = v(xring.vstat) - $vstat_op
let err_ref = v(xring.vref) - $vref_op
let err_f = 100*($dfdv_stat*err_stat + $dfdv_ref*err_ref)/$f_settled
foreach hold 20 50 100 150 200
  let at_hold = $hold*1e-6 + 100e-9
  set at_hold = "$&at_hold"
  meas tran e_stat find err_stat at=$at_hold
  meas tran e_ref find err_ref at=$at_hold
  meas tran e_f find err_f at=$at_hold
  let e_stat_mv = 1e3*e_stat
  let e_ref_mv = 1e3*e_ref
  echo "held_vstat_h{$hold}_mv = $&e_stat_mv"
  echo "held_vref_h{$hold}_mv = $&e_ref_mv"
  echo "held_f_h{$hold}_pct = $&e_f"
end

* time each line's decay from its errors at two holds, and the frequency error into 0.1 % for good
meas tran s20 find err_stat at=20.1u
meas tran s100 find err_stat at=100.1u
meas tran r20 find err_ref at=20.1u
meas tran r40 find err_ref at=40.1u
let held_vstat_tau_us = 80/ln(s20/s100)
let held_vref_tau_us = 20/ln(r20/r40)
echo "held_vstat_tau_us = $&held_vstat_tau_us"
echo "held_vref_tau_us = $&held_vref_tau_us"
let late_f = time*(abs(err_f) gt 0.1)
let held_f_peak_pct = vecmax(abs(err_f)*(time gt held_release))
let held_f_settle_us = 1e6*vecmax(late_f)
echo "held_f_peak_pct = $&held_f_peak_pct"
echo "held_f_settle_us = $&held_f_settle_us"
.endc

.end
