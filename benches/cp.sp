* PIGQUAD charge pump and loop filter bench

.option method=trap
.param vout=0.9 upon=0 dnon=0

* supplies and mid level
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddh vddh 0 {vdd}
Vlogic vlogic 0 {vdd}
Vmid vmidsrc 0 {vdd/2}

* stimulus inverter
.subckt bench_inv a y vdd
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

* pump bias sinks in place of pq_vtoi
Iref vlogic bref 10u
XNREF bref bref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSINK1 ibcp bref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSINK2 ibcpc bref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current pump, static controls, out held by a source
Vupc upc 0 {upon*vdd}
Vupbc upbc 0 {vdd-upon*vdd}
Vdnc dnc 0 {dnon*vdd}
Vdnbc dnbc 0 {vdd-dnon*vdd}
Xdc vddc 0 upc upbc dnc dnbc ibcpc vddc vddc outc pq_cp
Vout outsrc 0 {vout}
Vmeas outsrc outc 0

* lock pulses, parking by cp_en and by refok, then an up step
Vsu su 0 PWL(
+ 0n 0 2n 0 2.04n {vdd} 2.2n {vdd} 2.24n 0 22n 0
+ 22.04n {vdd} 22.2n {vdd} 22.24n 0 42n 0 42.04n {vdd} 42.2n {vdd}
+ 42.24n 0 62n 0 62.04n {vdd} 62.2n {vdd} 62.24n 0 82n 0
+ 82.04n {vdd} 82.2n {vdd} 82.24n 0 100n 0 100.04n {vdd} 410n {vdd}
+ 410.04n 0 680n 0 680.04n {vdd} 682n {vdd} 682.04n 0)
Vsub sub 0 PWL(
+ 0n {vdd} 2n {vdd} 2.04n 0 2.2n 0 2.24n {vdd} 22n {vdd}
+ 22.04n 0 22.2n 0 22.24n {vdd} 42n {vdd} 42.04n 0 42.2n 0
+ 42.24n {vdd} 62n {vdd} 62.04n 0 62.2n 0 62.24n {vdd} 82n {vdd}
+ 82.04n 0 82.2n 0 82.24n {vdd} 100n {vdd} 100.04n 0 410n 0
+ 410.04n {vdd} 680n {vdd} 680.04n 0 682n 0 682.04n {vdd})
Vsd sd 0 PWL(
+ 0n 0 2n 0 2.04n {vdd} 2.2n {vdd} 2.24n 0 22n 0
+ 22.04n {vdd} 22.2n {vdd} 22.24n 0 42n 0 42.04n {vdd} 42.2n {vdd}
+ 42.24n 0 62n 0 62.04n {vdd} 62.2n {vdd} 62.24n 0 82n 0
+ 82.04n {vdd} 82.2n {vdd} 82.24n 0 440n 0 440.04n {vdd} 660n {vdd}
+ 660.04n 0)
Vsdb sdb 0 PWL(
+ 0n {vdd} 2n {vdd} 2.04n 0 2.2n 0 2.24n {vdd} 22n {vdd}
+ 22.04n 0 22.2n 0 22.24n {vdd} 42n {vdd} 42.04n 0 42.2n 0
+ 42.24n {vdd} 62n {vdd} 62.04n 0 62.2n 0 62.24n {vdd} 82n {vdd}
+ 82.04n 0 82.2n 0 82.24n {vdd} 440n {vdd} 440.04n 0 660n 0
+ 660.04n {vdd})
XI1 su su1 vlogic bench_inv
XI2 su1 up vlogic bench_inv
XI3 sub sub1 vlogic bench_inv
XI4 sub1 upb vlogic bench_inv
XI5 sd sd1 vlogic bench_inv
XI6 sd1 dn vlogic bench_inv
XI7 sdb sdb1 vlogic bench_inv
XI8 sdb1 dnb vlogic bench_inv
Vcpen cpen 0 PWL(0 {vdd} 90n {vdd} 90.05n 0 420n 0 420.05n {vdd})
Vrefok refok 0 PWL(0 {vdd} 430n {vdd} 430.05n 0 670n 0 670.05n {vdd})

* transient pump into the filter
Xtr vdd 0 up upb dn dnb ibcp cpen refok out pq_cp
Vam out vctrl 0
Xlf vctrl 0 0 vhold vdd pq_lf
Xhold vddh 0 vmidsrc vmidsrc vmidsrc 0 0 vhold pq_hold
.ic v(vctrl)=0.9 v(xlf.vzero)=0.9

* hold switch from both window ends, through pq_hold and from a stiff level
Vhold hold 0 PWL(0 0 10n 0 10.05n {vdd})
Xbh1 vddh 0 vmidsrc vmidsrc vmidsrc 0 0 vholdh1 pq_hold
Xh1 vh1 0 hold vholdh1 vdd pq_lf
Xbh2 vddh 0 vmidsrc vmidsrc vmidsrc 0 0 vholdh2 pq_hold
Xh2 vh2 0 hold vholdh2 vdd pq_lf
Xh3 vh3 0 hold vmidsrc vdd pq_lf
.ic v(vh1)={vdd-0.45} v(xh1.vzero)={vdd-0.45} v(vh2)=0.45 v(xh2.vzero)=0.45
.ic v(vh3)={vdd-0.45} v(xh3.vzero)={vdd-0.45}
Vthhi thhi 0 {vdd/2+0.005}
Vthlo thlo 0 {vdd/2-0.005}

* filter leakage with the switch off
Vlk lksrc 0 {vdd-0.45}
Vlkm lksrc vlk 0
Xlk vlk 0 0 vmidsrc vdd pq_lf

* pumps biased by pq_vtoi at a set code, one sourcing and one sinking into held levels
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2 0 0
Vk3 k3 0 0
Vk4 k4 0 0
Vk5 k5 0 {vdd}
Vcmid cmid 0 {vdd/2}
Xvtu vdd 0 cmid itu vmu vhu vlu k0 k1 k2 k3 k4 k5 ibcpu pq_vtoi
Xvtd vdd 0 cmid itd vmd vhd vld k0 k1 k2 k3 k4 k5 ibcpd pq_vtoi
Xmtu itu itu 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stands in for the tune master
Xmtd itd itd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stands in for the tune master
Xcu vdd 0 vdd 0 0 vdd ibcpu vdd vdd outu pq_cp
Xcd vdd 0 0 vdd vdd 0 ibcpd vdd vdd outd pq_cp
Vcu outu 0 {vdd/2}
Vcd outd 0 {vdd/2}

.control
set num_threads=1
echo "cp: pump currents, lock charge, parked drift, hold switch"

* Keep every figure in a variable and print them all at the end, because stderr notes from
* later operating points can split a line that stdout has not flushed yet.

* read idle supply current, leakage and the window top
echo "cp: operating points"
op
let idd = -i(Vdd)*1e6
set idd_idle = "$&idd"
let top = v(vdd) - 0.45
set tops = "$&top"
let vdd_now = v(vdd)
set vdd_s = "$&vdd_now"
let leak = abs(i(Vlkm))*1e9
set leak_hi = "$&leak"
alter Vlk dc = 0.45
op
let leak = abs(i(Vlkm))*1e9
let leak_max = max($leak_hi, leak)
set leak_out = "$&leak_max"

* measure how far the replica holds dummy from out while idle
alterparam vout = 0.45
reset
op
let offset_lo = (v(xdc.dummy) - v(outc))*1e3
set offset_lo_out = "$&offset_lo"
alterparam vout = 0.9
reset
op
let offset_mid = (v(xdc.dummy) - v(outc))*1e3
set offset_mid_out = "$&offset_mid"
alterparam vout = $tops
reset
op
let offset_hi = (v(xdc.dummy) - v(outc))*1e3
set offset_hi_out = "$&offset_hi"

* measure the up current at three output levels
alterparam upon = 1
alterparam dnon = 0
alterparam vout = 0.45
reset
op
let iup = -i(Vmeas)*1e6
set iup_lo = "$&iup"
alterparam vout = 0.9
reset
op
let iup = -i(Vmeas)*1e6
set iup_mid = "$&iup"
alterparam vout = $tops
reset
op
let iup = -i(Vmeas)*1e6
set iup_hi = "$&iup"

* measure the down current at the same levels
alterparam upon = 0
alterparam dnon = 1
alterparam vout = 0.45
reset
op
let idn = i(Vmeas)*1e6
set idn_lo = "$&idn"
alterparam vout = 0.9
reset
op
let idn = i(Vmeas)*1e6
set idn_mid = "$&idn"
alterparam vout = $tops
reset
op
let idn = i(Vmeas)*1e6
set idn_hi = "$&idn"

* take the mismatch against the mean of the two
let mis_lo = 200*($iup_lo - $idn_lo)/($iup_lo + $idn_lo)
let mis_mid = 200*($iup_mid - $idn_mid)/($iup_mid + $idn_mid)
let mis_hi = 200*($iup_hi - $idn_hi)/($iup_hi + $idn_hi)
let mis_max = max(abs(mis_lo), max(abs(mis_mid), abs(mis_hi)))
set mis_lo_out = "$&mis_lo"
set mis_mid_out = "$&mis_mid"
set mis_hi_out = "$&mis_hi"
set mis_max_out = "$&mis_max"

* take the mismatch of the IP's bias at the end codes and the nominal one
echo "cp: end codes"
foreach code 0 32 63
  let bits = $code
  let volt5 = $vdd_s*floor(bits/32)
  let bits = bits - 32*floor(bits/32)
  let volt4 = $vdd_s*floor(bits/16)
  let bits = bits - 16*floor(bits/16)
  let volt3 = $vdd_s*floor(bits/8)
  let bits = bits - 8*floor(bits/8)
  let volt2 = $vdd_s*floor(bits/4)
  let bits = bits - 4*floor(bits/4)
  let volt1 = $vdd_s*floor(bits/2)
  let volt0 = $vdd_s*(bits - 2*floor(bits/2))
  alter Vk5 dc = $&volt5
  alter Vk4 dc = $&volt4
  alter Vk3 dc = $&volt3
  alter Vk2 dc = $&volt2
  alter Vk1 dc = $&volt1
  alter Vk0 dc = $&volt0
  set worst = 0
  foreach level 0.45 0.9 $tops
    alter Vcu dc = $level
    alter Vcd dc = $level
    op
    let up_now = i(Vcu)
    let down_now = -i(Vcd)
    let mis_now = 200*(up_now - down_now)/(up_now + down_now)
    let worst_now = max($worst, abs(mis_now))
    set worst = "$&worst_now"
    if $level = 0.9
      let icp_now = 1e6*(up_now + down_now)/2
      set icp_code_$code = "$&icp_now"
    end
    echo "code $code at $level V: mismatch $&mis_now %"
  end
  set mismatch_code_$code = "$worst"
end
alter Vk5 dc = $vdd_s
alter Vk0 dc = 0
alter Vk1 dc = 0
alter Vk2 dc = 0
alter Vk3 dc = 0
alter Vk4 dc = 0

* run lock pulses, both parked spans and the up step
echo "cp: lock and parking transient"
alterparam upon = 0
alterparam dnon = 0
alterparam vout = 0.9
reset
tran 2p 700n 0 10p
meas tran qlock integ i(Vam) from=21n to=81n
meas tran idd_lock avg i(Vdd) from=21n to=81n
meas tran ripple pp v(vctrl) from=41n to=81n
meas tran qstep integ i(Vam) from=678n to=690n
meas tran v_en0 find v(vctrl) at=200n
meas tran v_en1 find v(vctrl) at=400n
meas tran v_ok0 find v(vctrl) at=450n
meas tran v_ok1 find v(vctrl) at=650n
let q_lock = qlock/3*1e15
let i_lock = -idd_lock*1e6
let p_lock = -idd_lock*$vdd_s*1e6
let q_step = qstep*1e15
let ripple_mv = ripple*1e3
let drift_en = (v_en1 - v_en0)*1e3
let drift_ok = (v_ok1 - v_ok0)*1e3
set q_lock_out = "$&q_lock"
set i_lock_out = "$&i_lock"
set p_lock_out = "$&p_lock"
set q_step_out = "$&q_step"
set ripple_out = "$&ripple_mv"
set drift_en_out = "$&drift_en"
set drift_ok_out = "$&drift_ok"

* time the hold switch to 5 mV of vmid
echo "cp: hold switch transient"
tran 5n 4u 0 5n
meas tran t_hi when v(vh1)=v(thhi) fall=1
meas tran t_lo when v(vh2)=v(thlo) rise=1
meas tran t_stiff when v(vh3)=v(thhi) fall=1
let hold_hi = (t_hi - 10n)*1e6
let hold_lo = (t_lo - 10n)*1e6
let hold_stiff = (t_stiff - 10n)*1e6

* print the figures
echo "idd_idle_ua = $idd_idle"
echo "leak_na = $leak_out"
echo "iup_045_ua = $iup_lo"
echo "iup_090_ua = $iup_mid"
echo "iup_top_ua = $iup_hi"
echo "idn_045_ua = $idn_lo"
echo "idn_090_ua = $idn_mid"
echo "idn_top_ua = $idn_hi"
echo "mismatch_045_pct = $mis_lo_out"
echo "mismatch_090_pct = $mis_mid_out"
echo "mismatch_top_pct = $mis_hi_out"
echo "mismatch_max_pct = $mis_max_out"
echo "icp_code0_ua = $icp_code_0"
echo "icp_code32_ua = $icp_code_32"
echo "icp_code63_ua = $icp_code_63"
echo "mismatch_code0_max_pct = $mismatch_code_0"
echo "mismatch_code32_max_pct = $mismatch_code_32"
echo "mismatch_code63_max_pct = $mismatch_code_63"
echo "dummy_offset_045_mv = $offset_lo_out"
echo "dummy_offset_090_mv = $offset_mid_out"
echo "dummy_offset_top_mv = $offset_hi_out"
echo "q_lock_fc = $q_lock_out"
echo "ripple_lock_mv = $ripple_out"
echo "idd_lock_ua = $i_lock_out"
echo "p_lock_uw = $p_lock_out"
echo "up_step_fc = $q_step_out"
echo "drift_cp_en_mv = $drift_en_out"
echo "drift_refok_mv = $drift_ok_out"
echo "hold_top_us = $&hold_hi"
echo "hold_045_us = $&hold_lo"
echo "hold_stiff_us = $&hold_stiff"
.endc

.end
