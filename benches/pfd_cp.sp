* PIGQUAD detector, pump and filter bench with a stopped reference

.option method=trap
.param code=32
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)} bit5={floor(code/32) - 2*floor(code/64)}

* supplies
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* stimulus inverter
.subckt bench_inv a y vdd
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

* reference with ten edges missing from 100 ns to 300 ns, feedback running on
Vsref sref 0 PWL(
+ 0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 22n 0
+ 22.05n {vdd} 32n {vdd} 32.05n 0 42n 0 42.05n {vdd} 52n {vdd}
+ 52.05n 0 62n 0 62.05n {vdd} 72n {vdd} 72.05n 0 82n 0
+ 82.05n {vdd} 92n {vdd} 92.05n 0 302n 0 302.05n {vdd} 312n {vdd}
+ 312.05n 0 322n 0 322.05n {vdd} 332n {vdd} 332.05n 0 342n 0
+ 342.05n {vdd} 352n {vdd} 352.05n 0 362n 0 362.05n {vdd} 372n {vdd}
+ 372.05n 0 382n 0 382.05n {vdd} 392n {vdd} 392.05n 0 402n 0
+ 402.05n {vdd} 412n {vdd} 412.05n 0 422n 0 422.05n {vdd} 432n {vdd}
+ 432.05n 0 442n 0 442.05n {vdd} 452n {vdd} 452.05n 0)
Vsfb sfb 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
XI1 sref sref1 vlogic bench_inv
XI2 sref1 ref vlogic bench_inv
XI3 sfb sfb1 vlogic bench_inv
XI4 sfb1 fb vlogic bench_inv

* pump code lines, static as pq_ctrl holds them
Vicp0 icp0 0 {bit0*vdd}
Vicp1 icp1 0 {bit1*vdd}
Vicp2 icp2 0 {bit2*vdd}
Vicp3 icp3 0 {bit3*vdd}
Vicp4 icp4 0 {bit4*vdd}
Vicp5 icp5 0 {bit5*vdd}

* pump bias and hold levels from pq_vtoi, as in pq_top
Xvtoi vdd 0 vctrl itune vmid vcalh vcall icp0 icp1 icp2 icp3 icp4 icp5 ibcp_vtoi pq_vtoi
Vibcp ibcp ibcp_vtoi 0
Xmtune itune itune mtune_s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xmtune in pq_ringcore
Xrtune mtune_s 0 0 sky130_fd_pr__res_high_po_0p69 l=3.27 $ as Xrtune in pq_ringcore
Cw_itune itune 0 3f $ estimated wire load, as in pq_top
Cw_vctrl vctrl 0 5f $ estimated wire load, as in pq_top

* detector, pump and filter, pump enabled
Xpfd vdd 0 ref fb up upb dn dnb lockwin refok pq_pfd
Xcp vdd 0 up upb dn dnb ibcp vdd refok vctrl pq_cp
Xlf vctrl 0 0 vhold vdd pq_lf
Xhold vdd 0 vmid vcalh vcall 0 0 vhold pq_hold
Clockwin lockwin 0 3f
Cw_lockwin lockwin 0 5f $ estimated wire load
Crefok refok 0 3f
Cw_refok refok 0 5f $ estimated wire load

* start the filter at the hold level
.ic v(vctrl)={vdd/2} v(xlf.vzero)={vdd/2}

.control
set num_threads=1
echo "pfd_cp: reference stops for 200 ns and resumes"

* run code 32 and the highest calibrated codes of tt (47), ss (53) and ff (39)
* Each corner reads its own pair from the printout, because a deck does not know its corner.
foreach run 32 39 47 53
  alterparam code = $run
  reset

  * read the pump's reference current with the pump idle
  op
  let ibcp_ua = 1e6*i(vibcp)
  echo "ibcp_code{$run}_ua = $&ibcp_ua"
  destroy all

  * run through the stop and the restart
  tran 2p 440n 0 10p
  meas tran v_before find v(vctrl) at=95n
  meas tran z_before find v(xlf.vzero) at=95n
  meas tran v_parked find v(vctrl) at=200n
  meas tran z_parked find v(xlf.vzero) at=200n
  meas tran v_stop find v(vctrl) at=295n
  meas tran z_stop find v(xlf.vzero) at=295n
  meas tran v_after find v(vctrl) at=435n
  meas tran z_after find v(xlf.vzero) at=435n
  meas tran rok_min min v(refok) from=100n to=300n
  meas tran rok_end find v(refok) at=435n
  meas tran t_trip when v(refok)=v(vmid) fall=1

  * weigh the filter nodes by C1 and C2, so the figures read charge and not the settling through R
  let q_before = (40*z_before + v_before)/41
  let q_parked = (40*z_parked + v_parked)/41
  let q_stop = (40*z_stop + v_stop)/41
  let q_after = (40*z_after + v_after)/41
  let move = (q_stop - q_before)*1e3
  let hold = (q_stop - q_parked)*1e3
  let resume = (q_after - q_stop)*1e3
  let trip = (t_trip - 82n)*1e9
  let half = v(vdd)[0]/2
  let parked = (rok_min lt half) * (abs(hold) lt 0.1) * (rok_end gt half)
  echo "vctrl_move_code{$run}_mv = $&move"
  echo "parked_drift_code{$run}_mv = $&hold"
  echo "vctrl_resume_code{$run}_mv = $&resume"
  echo "refok_trip_code{$run}_ns = $&trip"
  echo "parked_code{$run} = $&parked"
  destroy all
end
.endc

.end
