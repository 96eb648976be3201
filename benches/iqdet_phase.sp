* pq_iqdet chop settling over the toggle phase

.param e=0 fin=800meg tchop=105n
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
* In lock the reference edge, and so the chop toggle, sits at one fixed but unknown phase of I,
* so chop toggles at eight phases over one output period near the clk rising edge at 105 ns.
Vsclk sclk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vschop schop 0 pwl(0 0 {tchop} 0 {tchop+0.1n} {vdd})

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

* place the detector and its cmp load
Xdut vdd 0 pi pq pib pqb pclk pchop cmp pq_iqdet
Ccmp cmp 0 {ccmp}

* start the filters near their settled level
.ic v(xdut.fx1)={vdd/2} v(xdut.fx2)={vdd/2} v(xdut.fx3)={vdd/2} v(xdut.fx)={vdd/2}
.ic v(xdut.fn1)={vdd/2} v(xdut.fn2)={vdd/2} v(xdut.fn3)={vdd/2} v(xdut.fn)={vdd/2}

.control
set num_threads=1
let tol = 2
let step = 1.25e-9/8

* sweep the toggle phase at 0.5 and 2 deg
foreach err 0.5 2
  let worst2 = 0
  let worst3 = 0
  let worstsettle = 0
  foreach slot 0 1 2 3 4 5 6 7
    let tc = 105e-9 + $slot*step
    echo "iqdet_phase: e = $err deg, chop at slot $slot of 8"
    alterparam e = $err
    alterparam tchop = $&tc
    reset
    tran 10p 190n 0 10p
    let d = v(xdut.fx) - v(xdut.fn)

    * sample the difference before each clk rising edge, as the iqdet bench does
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
    echo "iqdet_phase: slot $slot, error 40 ns after the toggle $&err2 mV, settled in $&tsettle ns"

    * keep the worst slot
    if err2 gt worst2
      let worst2 = err2
    end
    if err3 gt worst3
      let worst3 = err3
    end
    if tsettle gt worstsettle
      let worstsettle = tsettle
    end
  end
  if $err = 0.5
    set worst2_p05 = "$&worst2"
    set worst3_p05 = "$&worst3"
    set settle_p05 = "$&worstsettle"
  end
  if $err = 2
    set worst2_p2 = "$&worst2"
    set worst3_p2 = "$&worst3"
    set settle_p2 = "$&worstsettle"
  end
end

* report the worst slot at each error
echo "chop_err_2cyc_p05_worst_mv = $worst2_p05"
echo "chop_err_3cyc_p05_worst_mv = $worst3_p05"
echo "settle_p05_worst_ns = $settle_p05"
echo "chop_err_2cyc_p2_worst_mv = $worst2_p2"
echo "chop_err_3cyc_p2_worst_mv = $worst3_p2"
echo "settle_p2_worst_ns = $settle_p2"
.endc

.end
