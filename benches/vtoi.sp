* pq_vtoi bench

* ring core's itune load: the degenerated tune master, and the tune legs of both cells and the replica
* in band 7 as one device with the same width and drop, for their gate capacitance
.subckt tune_load itune supply
Xmaster itune itune master_src 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xmtune in pq_ringcore
Xrmaster master_src 0 0 sky130_fd_pr__res_high_po_0p69 l=3.27 $ as Xrtune in pq_ringcore
Xlegs supply itune legs_src 0 sky130_fd_pr__nfet_01v8 w=69.83 l=0.3 nf=8 ad=12.657 as=12.657 pd=90.19 ps=90.19 $ 2 x 23.28 um of cell legs and 23.28 um of replica legs
Xrlegs legs_src 0 0 sky130_fd_pr__res_high_po_5p73 l=2.35 $ about 130 ohm, the master's drop at the legs' current
.ends tune_load

* feed the block, the loads and the second copy separately
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vdd2 vdd2 0 {vdd}

* drive vctrl like the loop filter, with a 10 mV step at 5 ns
* Rf is noiseless, so the noise figures hold the block alone.
Vc vdrive 0 dc {vdd/2} pulse({vdd/2} {vdd/2+0.01} 5n 10p 10p 1 2) ac 1
Rf vdrive vctrl 9k noisy=0
Cf vctrl 0 1.5p
Vsense vctrl vctrl_pin 0

* place the block
X1 vdd 0 vctrl_pin itune vmid vcalh vcall 0 0 0 0 0 vdd ibcp pq_vtoi

* load itune with the ring core
Vitune itune itune_load 0
Xload itune_load vload tune_load

* load ibcp with the pump's diode
Vibcp ibcp_load ibcp 0
XPLOAD ibcp_load ibcp_load vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense itune as a voltage for noise
Hnoise noise_out 0 Vitune 1

* force the outputs of a second copy for compliance
Vc2 vctrl2 0 {vdd/2}
X2 vdd2 0 vctrl2 itune2 vmid2 vcalh2 vcall2 0 0 0 0 0 vdd2 ibcp2 pq_vtoi
Vt itune2 0 0.75
Vb ibcp2 0 {vdd-0.75}

* power a third copy up from zero with a 100 ns ramp
Vdd3 vdd3 0 PWL(0 0 100n {vdd})
Vc3 vctrl3 0 PWL(0 0 100n {vdd/2})
X3 vdd3 0 vctrl3 itune3 vmid3 vcalh3 vcall3 0 0 0 0 0 vdd3 ibcp3 pq_vtoi
Vitune3 itune3 itune3_load 0
Xload3 itune3_load vdd3 tune_load
Vibcp3 ibcp3_load ibcp3 0
XPLOAD3 ibcp3_load ibcp3_load vdd3 vdd3 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive a fourth copy's pump code on its own supply, with a pump sourcing into vmid
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2 0 0
Vk3 k3 0 0
Vk4 k4 0 0
Vk5 k5 0 0
Vc4 vctrl4 0 {vdd/2}
Vdd4 vdd4 0 {vdd}
X4 vdd4 0 vctrl4 itune4 vmid4 vcalh4 vcall4 k0 k1 k2 k3 k4 k5 ibcp4 pq_vtoi
Xload4 itune4 vdd4 tune_load
X4cp vdd4 0 vdd4 0 0 vdd4 ibcp4 vdd4 vdd4 out4 pq_cp
Vout4 out4 0 {vdd/2}

* measure a 1p41 resistor that is 9 kohm at tt, like the filter's
Vref rref 0 1
XRREF rref 0 0 sky130_fd_pr__res_high_po_1p41 l=37.9

.option method=trap

.control
set num_threads=1

* read the operating point at vctrl = vdd/2
op
let vdd_v = v(vdd)
let vmid_v = v(vmid)
let i0_ua = 1e6*i(Vitune)
let ibcp_ua = 1e6*i(Vibcp)
let idd_ua = -1e6*i(Vdd)
let p_mw = 1e3*vdd_v*(-i(Vdd))
let ivctrl_na = 1e9*i(Vsense)
let rref = -1/i(Vref)
let ibcp_r_mv = 1e3*i(Vibcp)*rref
let window_top = vdd_v - 0.45
let ibcp_low = vdd_v - 1.0
let ibcp_high = vdd_v - 0.5
set window_top = "$&window_top"
set ibcp_low = "$&ibcp_low"
set ibcp_high = "$&ibcp_high"
set i0_ua = "$&i0_ua"
set ibcp_ua = "$&ibcp_ua"
set vdd_s = "$&vdd_v"
echo "vmid_v = $&vmid_v"
let vcalh_mv = 1e3*(v(vcalh) - v(vmid))
let vcall_mv = 1e3*(v(vcall) - v(vmid))
echo "vcalh_mv = $&vcalh_mv"
echo "vcall_mv = $&vcall_mv"
echo "i0_ua = $&i0_ua"
echo "ibcp_ua = $&ibcp_ua"
echo "ibcp_r_mv = $&ibcp_r_mv"
echo "idd_ua = $&idd_ua"
echo "p_mw = $&p_mw"
echo "ivctrl_na = $&ivctrl_na"

* sweep vctrl over the window
dc Vc 0.45 $window_top 0.01
let itune_a = i(Vitune)
let slope = deriv(itune_a)
let count = length(itune_a)
let mean_slope = (itune_a[count-1] - itune_a[0])/($window_top - 0.45)
let slope_ua_per_v = 1e6*mean_slope
let k_per_v = mean_slope/(1e-6*$i0_ua)
let lin_min_pct = 100*(vecmin(slope)/mean_slope - 1)
let lin_max_pct = 100*(vecmax(slope)/mean_slope - 1)
let itune_low_ua = 1e6*itune_a[0]
let itune_high_ua = 1e6*itune_a[count-1]
let node_low = v(itune)[0] - 0.1
let node_high = v(itune)[count-1] + 0.1
set node_low = "$&node_low"
set node_high = "$&node_high"
echo "slope_ua_per_v = $&slope_ua_per_v"
echo "k_per_v = $&k_per_v"
echo "lin_min_pct = $&lin_min_pct"
echo "lin_max_pct = $&lin_max_pct"
echo "itune_low_ua = $&itune_low_ua"
echo "itune_high_ua = $&itune_high_ua"

* keep the local slope at vctrl = vdd/2 for the input-referred noise
let vmid_drive = ($window_top + 0.45)/2
set vmid_drive = "$&vmid_drive"
meas dc slope_at_vmid find slope at=$vmid_drive
let slope_vmid_ua_per_v = 1e6*slope_at_vmid
set slope_vmid = "$&slope_at_vmid"
echo "slope_vmid_ua_per_v = $&slope_vmid_ua_per_v"

* force the itune node from 0.1 V under the master's voltage at the window's bottom to 0.1 V over it at the top
dc Vt $node_low $node_high 0.02
let itune_forced = -i(Vt)
let itune_comp_pct = 100*(vecmax(itune_forced) - vecmin(itune_forced))/(1e-6*$i0_ua)
echo "itune_comp_pct = $&itune_comp_pct"

* force the ibcp node from vdd-1.0 to vdd-0.5
dc Vb $ibcp_low $ibcp_high 0.05
let ibcp_forced = i(Vb)
let ibcp_comp_pct = 100*(vecmax(ibcp_forced) - vecmin(ibcp_forced))/(1e-6*$ibcp_ua)
echo "ibcp_comp_pct = $&ibcp_comp_pct"

* step vctrl and compare first moments of vctrl and itune
tran 5p 120n 0 5p
let vc_t = v(vctrl)
let it_t = i(Vitune)
meas tran vc_before avg vc_t from=2n to=5n
meas tran vc_after avg vc_t from=110n to=120n
meas tran it_before avg it_t from=2n to=5n
meas tran it_after avg it_t from=110n to=120n
let vc_rest = (vc_after - vc_t)/(vc_after - vc_before)
let it_rest = (it_after - it_t)/(it_after - it_before)
meas tran vc_moment integ vc_rest from=5n to=120n
meas tran it_moment integ it_rest from=5n to=120n
let delay_ns = 1e9*(it_moment - vc_moment)
let pole_mhz = 1e-6/(2*pi*(it_moment - vc_moment))
let step_gain_ua_per_v = 1e6*(it_after - it_before)/(vc_after - vc_before)
echo "delay_ns = $&delay_ns"
echo "pole_mhz = $&pole_mhz"
echo "step_gain_ua_per_v = $&step_gain_ua_per_v"

* measure the small-signal response and input capacitance
ac dec 20 1meg 2g
let cin = imag(i(Vsense))/(2*pi*frequency)
meas ac cin_at_10m find cin at=10meg
let cin_ff = 1e15*cin_at_10m
let response = abs(i(Vitune)/v(vctrl))
meas ac response_low find response at=1meg
let response_norm = response/response_low
meas ac f3db_hz when response_norm=0.7071 fall=1
meas ac peak_ratio max response_norm
let f3db_mhz = 1e-6*f3db_hz
echo "cin_ff = $&cin_ff"
echo "f3db_mhz = $&f3db_mhz"
echo "peak_ratio = $&peak_ratio"

* measure the itune noise current
noise v(noise_out) Vc dec 1 100k 10meg
setplot previous
let in_100k_pa = 1e12*onoise_spectrum[0]
let in_1m_pa = 1e12*onoise_spectrum[1]
let in_10m_pa = 1e12*onoise_spectrum[2]
echo "in_100k_pa = $&in_100k_pa"
echo "in_1m_pa = $&in_1m_pa"
echo "in_10m_pa = $&in_10m_pa"
let vin_100k_nv = 1e9*onoise_spectrum[0]/$slope_vmid
let vin_1m_nv = 1e9*onoise_spectrum[1]/$slope_vmid
echo "vin_100k_nv = $&vin_100k_nv"
echo "vin_1m_nv = $&vin_1m_nv"
let in_100k_ppb = 1e3*in_100k_pa/$i0_ua
let in_1m_ppb = 1e3*in_1m_pa/$i0_ua
let in_10m_ppb = 1e3*in_10m_pa/$i0_ua
echo "in_100k_ppb = $&in_100k_ppb"
echo "in_1m_ppb = $&in_1m_ppb"
echo "in_10m_ppb = $&in_10m_ppb"

* time the power-up against the first copy's operating point
* The bypass opens by 2.5 us at every corner. A 2 ns step keeps the 1 % crossing within 10 ns.
tran 1n 5u 0 2n
let it_error = abs(1e6*i(Vitune3)/$i0_ua - 1)
let ib_error = abs(1e6*i(Vibcp3)/$ibcp_ua - 1)
meas tran it_settle when it_error=0.01 fall=last
meas tran ib_settle when ib_error=0.01 fall=last
let startup_us = 1e6*it_settle
let ibcp_startup_us = 1e6*ib_settle
echo "startup_us = $&startup_us"
echo "ibcp_startup_us = $&ibcp_startup_us"

* step vctrl by 10 mV up to the window's top, where the tune amplifier lags most
let top_low = $window_top - 0.01
set top_low = "$&top_low"
alter @Vc[pulse] = [ $top_low $window_top 5n 10p 10p 1 2 ]
tran 5p 120n 0 5p
let vc_t = v(vctrl)
let it_t = i(Vitune)
meas tran vc_before avg vc_t from=2n to=5n
meas tran vc_after avg vc_t from=110n to=120n
meas tran it_before avg it_t from=2n to=5n
meas tran it_after avg it_t from=110n to=120n
let vc_rest = (vc_after - vc_t)/(vc_after - vc_before)
let it_rest = (it_after - it_t)/(it_after - it_before)
meas tran vc_moment integ vc_rest from=5n to=120n
meas tran it_moment integ it_rest from=5n to=120n
let delay_top_ns = 1e9*(it_moment - vc_moment)
let pole_top_mhz = 1e-6/(2*pi*(it_moment - vc_moment))
echo "delay_top_ns = $&delay_top_ns"
echo "pole_top_mhz = $&pole_top_mhz"

* step the pump code through every value
* The pump sources into vmid with up asserted, so each figure is Icp as pq_cp delivers it. Each op
* makes a new plot, so the loop keeps its state in variables.
set code = 0
set icp_last = 0
set step_max = 0
set step_min = 1e9
repeat 64
  let rest = $code
  let volt5 = $vdd_s*floor(rest/32)
  let rest = rest - 32*floor(rest/32)
  let volt4 = $vdd_s*floor(rest/16)
  let rest = rest - 16*floor(rest/16)
  let volt3 = $vdd_s*floor(rest/8)
  let rest = rest - 8*floor(rest/8)
  let volt2 = $vdd_s*floor(rest/4)
  let rest = rest - 4*floor(rest/4)
  let volt1 = $vdd_s*floor(rest/2)
  let volt0 = $vdd_s*(rest - 2*floor(rest/2))
  alter Vk5 dc = $&volt5
  alter Vk4 dc = $&volt4
  alter Vk3 dc = $&volt3
  alter Vk2 dc = $&volt2
  alter Vk1 dc = $&volt1
  alter Vk0 dc = $&volt0
  op
  let icp_now = 1e6*i(Vout4)
  echo "icp_ua_$code = $&icp_now"
  if $code > 0
    let step_now = icp_now - $icp_last
    let step_high = max($step_max, step_now)
    let step_low = min($step_min, step_now)
    set step_max = "$&step_high"
    set step_min = "$&step_low"
  end
  if $code = 0
    set icp_low = "$&icp_now"
  end
  if $code = 32
    set icp_nominal = "$&icp_now"
  end
  if $code = 63
    set icp_high = "$&icp_now"
  end
  set icp_last = "$&icp_now"
  let next = $code + 1
  set code = "$&next"
end

* summarise the steps against the nominal code's current
let icp_step_max_pct = 100*$step_max/$icp_nominal
let icp_step_min_pct = 100*$step_min/$icp_nominal
let icp_low_rel = $icp_low/$icp_nominal
let icp_high_rel = $icp_high/$icp_nominal
echo "icp_nominal_ua = $icp_nominal"
echo "icp_step_max_pct = $&icp_step_max_pct"
echo "icp_step_min_pct = $&icp_step_min_pct"
echo "icp_low_rel = $&icp_low_rel"
echo "icp_high_rel = $&icp_high_rel"
.endc

.end
