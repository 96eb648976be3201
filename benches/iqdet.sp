* pq_iqdet phase detector bench

.param e=0 fin=800meg
.param per={1/fin} tedge=50p tstart=1n
.param cpin=30f ccmp=8f
.option method=trap

* feed the detector and the drivers apart
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* make the four phases, Q lagging I by 90 deg plus e
Vsi si 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {per/2-tedge} {per})
Vsib sib 0 pulse(0 {vdd} {tstart+per/2} {tedge} {tedge} {per/2-tedge} {per})
Vsq sq 0 pulse(0 {vdd} {tstart+per*(90+e)/360} {tedge} {tedge} {per/2-tedge} {per})
Vsqb sqb 0 pulse(0 {vdd} {tstart+per/2+per*(90+e)/360} {tedge} {tedge} {per/2-tedge} {per})

* make clk and chop
* chop toggles with a clk rising edge, so the second decision after the toggle comes 40 ns
* later.
Vsclk sclk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vschop schop 0 pwl(0 0 105n 0 105.1n {vdd})

* drive every pin through an inverter pair
.subckt bench_drv vdd in out
Xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bench_drv
Xdi vdrv si pi bench_drv
Xdib vdrv sib pib bench_drv
Xdq vdrv sq pq bench_drv
Xdqb vdrv sqb pqb bench_drv
Xdclk vdrv sclk pclk bench_drv
Xdchop vdrv schop pchop bench_drv

* load the pins, estimated off-IP load
Cpi pi 0 {cpin}
Cpib pib 0 {cpin}
Cpq pq 0 {cpin}
Cpqb pqb 0 {cpin}
Cpclk pclk 0 {cpin}

* probe the pin currents
Vmi pi i 0
Vmib pib ib 0
Vmq pq q 0
Vmqb pqb qb 0
Vmclk pclk clk 0
Vmchop pchop chop 0

* place the detector and its cmp load
Xdut vdd 0 i q ib qb clk chop cmp pq_iqdet
Ccmp cmp 0 {ccmp}

* start the filters near their settled level
.ic v(xdut.fx1)={vdd/2} v(xdut.fx2)={vdd/2} v(xdut.fx3)={vdd/2} v(xdut.fx)={vdd/2}
.ic v(xdut.fn1)={vdd/2} v(xdut.fn2)={vdd/2} v(xdut.fn3)={vdd/2} v(xdut.fn)={vdd/2}

.control
set num_threads=1
let vdd_v = 0
let tol = 2

* sweep the phase error at 800 MHz
foreach err -2 0 2 0.5 -0.5
  echo "iqdet: 800 MHz, e = $err deg, 200 ns"
  alterparam e = $err
  alterparam fin = 800meg
  reset
  tran 10p 200n 0 10p
  let vdd_v = v(vdd)[0]
  let d = v(xdut.fx) - v(xdut.fn)

  * average the difference before and after the toggle
  meas tran dbefore avg d from=80n to=100n
  meas tran dafter avg d from=180n to=200n

  * read the decisions on clk falling edges
  meas tran cmpbefore find v(cmp) at=95n
  meas tran cmpafter find v(cmp) at=195n
  let dec0 = cmpbefore gt vdd_v/2
  let dec1 = cmpafter gt vdd_v/2

  * sample the difference before each clk rising edge
  * The settling time is the first edge after which every sample stays within 2 mV of the
  * last one, so it reads 20, 40 or 60 ns, and 80 means later than 60 ns.
  meas tran dfirst find d at=124.8n
  meas tran dsecond find d at=144.8n
  meas tran dthird find d at=164.8n
  meas tran dlast find d at=184.8n
  let err1 = abs(dfirst - dlast)*1e3
  let err2 = abs(dsecond - dlast)*1e3
  let err3 = abs(dthird - dlast)*1e3
  let tsettle = 80
  if err3 lt tol
    let tsettle = 60
  end
  if err3 lt tol and err2 lt tol
    let tsettle = 40
  end
  if err3 lt tol and err2 lt tol and err1 lt tol
    let tsettle = 20
  end

  if $err = -2
    let val = dbefore*1e3
    set diff_m2 = "$&val"
  end
  if $err = 0
    let val = dbefore*1e3
    set diff_0 = "$&val"
    let val = dafter*1e3
    set diff_0_chop = "$&val"
    set settle_0 = "$&tsettle"
    set err2_0 = "$&err2"
    meas tran idd avg i(Vdd) from=80n to=100n
    let val = -idd*1e6
    set idd_ua = "$&val"

    * integrate the input charge over one rising edge
    foreach pin i ib q qb
      meas tran te when v($pin)=$&vdd_v/2 rise=60
      let ta = te - 0.3n
      let tb = te + 0.3n
      meas tran qin integ i(Vm$pin) from=$&ta to=$&tb
      let val = qin/vdd_v*1e15
      set cin_$pin = "$&val"
    end
    meas tran te when v(clk)=$&vdd_v/2 rise=4
    let ta = te - 0.5n
    let tb = te + 2n
    meas tran qin integ i(Vmclk) from=$&ta to=$&tb
    let val = qin/vdd_v*1e15
    set cin_clk = "$&val"
  end
  if $err = 2
    let val = dbefore*1e3
    set diff_p2 = "$&val"
    set settle_p2 = "$&tsettle"
    set err2_p2 = "$&err2"
  end
  if $err = 0.5
    set dec_p05_chop0 = "$&dec0"
    set dec_p05_chop1 = "$&dec1"
    set settle_p05 = "$&tsettle"
    set err2_p05 = "$&err2"
  end
  if $err = -0.5
    set dec_m05_chop0 = "$&dec0"
    set dec_m05_chop1 = "$&dec1"
  end
end

* measure the ripple at 500 MHz before a sampling edge
echo "iqdet: 500 MHz, e = 0 deg, 90 ns"
alterparam e = 0
alterparam fin = 500meg
reset
tran 10p 90n 0 10p
let d = v(xdut.fx) - v(xdut.fn)
meas tran dmax max d from=81n to=84.9n
meas tran dmin min d from=81n to=84.9n
meas tran dmean avg d from=81n to=83n

* report the figures
let gain = ($diff_p2 - $diff_m2)/4
let offset_deg = ($diff_0 - $diff_0_chop)/2/gain
let ripple_pp = (dmax - dmin)*1e3
let ripple_pk = max(abs(dmax - dmean), abs(dmin - dmean))*1e3
let p_uw = $idd_ua*vdd_v
echo "diff_m2_mv = $diff_m2"
echo "diff_0_mv = $diff_0"
echo "diff_0_chop1_mv = $diff_0_chop"
echo "diff_p2_mv = $diff_p2"
echo "gain_mv_per_deg = $&gain"
echo "offset_after_chop_deg = $&offset_deg"
echo "ripple_pp_mv = $&ripple_pp"
echo "ripple_pk_mv = $&ripple_pk"
echo "dec_p05_chop0 = $dec_p05_chop0"
echo "dec_p05_chop1 = $dec_p05_chop1"
echo "dec_m05_chop0 = $dec_m05_chop0"
echo "dec_m05_chop1 = $dec_m05_chop1"
echo "settle_0_ns = $settle_0"
echo "chop_err_2cyc_0_mv = $err2_0"
echo "chop_err_2cyc_p05_mv = $err2_p05"
echo "chop_err_2cyc_p2_mv = $err2_p2"
echo "settle_p05_ns = $settle_p05"
echo "settle_p2_ns = $settle_p2"
echo "idd_ua = $idd_ua"
echo "p_uw = $&p_uw"
echo "cin_i_ff = $cin_i"
echo "cin_ib_ff = $cin_ib"
echo "cin_q_ff = $cin_q"
echo "cin_qb_ff = $cin_qb"
echo "cin_clk_ff = $cin_clk"
.endc

.end
