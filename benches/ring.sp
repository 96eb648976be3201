* ring core bench

* supply and tuning current
.param itn=36u band=0 codea=16 codeb=16
Vdd vdd 0 {vdd}
Iitune vdd itune {itn}

* pq_vtoi on its own supply into a copy of the tune master, for the itune window at this corner
Vdd2 vdd2 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Xvtoi vdd2 0 vctrl itune_copy vmid_copy vcalh_copy vcall_copy 0 0 0 0 0 vdd2 ibcp_copy pq_vtoi
Vsense itune_copy master 0
Xmaster master master master_src 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xmtune in pq_ringcore
Xrmaster master_src 0 0 sky130_fd_pr__res_high_po_0p69 l=3.27 $ as Xrtune in pq_ringcore
Xpump ibcp_copy ibcp_copy vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the pump's bias diode

* band and trim inputs
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2 0 {vdd*floor(band/4)}
Vtrima0 trima0 0 {vdd*(codea-2*floor(codea/2))}
Vtrima1 trima1 0 {vdd*(floor(codea/2)-2*floor(codea/4))}
Vtrima2 trima2 0 {vdd*(floor(codea/4)-2*floor(codea/8))}
Vtrima3 trima3 0 {vdd*(floor(codea/8)-2*floor(codea/16))}
Vtrima4 trima4 0 {vdd*floor(codea/16)}
Vtrimb0 trimb0 0 {vdd*(codeb-2*floor(codeb/2))}
Vtrimb1 trimb1 0 {vdd*(floor(codeb/2)-2*floor(codeb/4))}
Vtrimb2 trimb2 0 {vdd*(floor(codeb/4)-2*floor(codeb/8))}
Vtrimb3 trimb3 0 {vdd*(floor(codeb/8)-2*floor(codeb/16))}
Vtrimb4 trimb4 0 {vdd*floor(codeb/16)}

Xring vdd 0 itune band0 band1 band2 trima0 trima1 trima2 trima3 trima4
+ trimb0 trimb1 trimb2 trimb3 trimb4 ip in qp qn pq_ringcore

* two buffer inputs on each output
Cip ip 0 20f
Cin in 0 20f
Cqp qp 0 20f
Cqn qn 0 20f
Cw_ip ip 0 5f $ estimated wire load
Cw_in in 0 5f $ estimated wire load
Cw_qp qp 0 5f $ estimated wire load
Cw_qn qn 0 5f $ estimated wire load

* Hold ip high while the operating point is found, so the ring leaves its metastable point.
.ic v(ip)=1.7
.option method=trap

.control
set num_threads=1
* read the supply for the power figure
op
let vsup = v(vdd)
set vsup = $&vsup

* read itune at the bottom, centre and top of the tuning window
let vtop = vsup - 0.45
let vcentre = vsup/2
set vtop = $&vtop
set vcentre = $&vcentre
alter vctrl dc = 0.45
op
let itune_ua = 1e6*i(vsense)
echo "itune_low_ua = $&itune_ua"
set itune_low = "$&i(vsense)"
alter vctrl dc = $vcentre
op
let itune_ua = 1e6*i(vsense)
echo "itune_mid_ua = $&itune_ua"
set itune_mid = "$&i(vsense)"
alter vctrl dc = $vtop
op
let itune_ua = 1e6*i(vsense)
echo "itune_high_ua = $&itune_ua"
set itune_high = "$&i(vsense)"

* sweep bands and the itune window
* Each run takes 50 steps a cycle at 1.4 times the band's estimate and counts 8 cycles with room
* for a ring at 0.6 of it. The estimate is the schematic core's band 4 at tt (1050 MHz) over 1.14
* a band.
foreach b 0 1 2 3 4 5 6 7
  alterparam band=$b
  set point = 0
  foreach it $itune_low $itune_mid $itune_high
    if $point = 0
      set name = low
    end
    if $point = 1
      set name = mid
    end
    if $point = 2
      set name = high
    end
    alterparam itn=$it
    let fest = 620e6 * 1.14^$b
    let tstep = 1 / (50 * 1.4 * fest)
    let tskip = 6n + 8 / (0.6 * fest)
    let tstop = tskip + 16 / (0.6 * fest)
    set tstep = $&tstep
    set tskip = $&tskip
    set tstop = $&tstop
    reset
    tran $tstep $tstop 0 $tstep
    let di = v(ip) - v(in)
    let dq = v(qp) - v(qn)
    meas tran ti1 when di=0 rise=1 td=$tskip
    meas tran ti9 when di=0 rise=9 td=$tskip
    let f = 8 / (ti9 - ti1)
    let fmhz = f / 1e6
    echo "f_b{$b}_{$name}_mhz = $&fmhz"
    set f_$name = $&fmhz

    * I/Q phase, swing and power at the window's centre
    if $point = 1
      meas tran tq1 when dq=0 rise=1 td=$&ti1
      meas tran tq9 when dq=0 rise=1 td=$&ti9
      let phase = 180 * f * (tq1 - ti1 + tq9 - ti9)
      echo "iq_b{$b}_deg = $&phase"
      meas tran vlow min v(ip) from=$&ti1 to=$&ti9
      meas tran vhigh max v(ip) from=$&ti1 to=$&ti9
      let swing = vhigh - vlow
      echo "swing_b{$b}_v = $&swing"
      echo "vlow_b{$b}_v = $&vlow"
      meas tran isup avg i(vdd) from=$&ti1 to=$&ti9
      let pmw = -isup * $vsup * 1e3
      echo "p_b{$b}_mw = $&pmw"
      set phase16 = $&phase

      * step trima up and trimb down by eight codes
      alterparam codea=24
      alterparam codeb=8
      reset
      tran $tstep $tstop 0 $tstep
      let di = v(ip) - v(in)
      let dq = v(qp) - v(qn)
      meas tran ti1 when di=0 rise=1 td=$tskip
      meas tran ti9 when di=0 rise=9 td=$tskip
      meas tran tq1 when dq=0 rise=1 td=$&ti1
      meas tran tq9 when dq=0 rise=1 td=$&ti9
      let f = 8 / (ti9 - ti1)
      let lsb = (180 * f * (tq1 - ti1 + tq9 - ti9) - $phase16) / 8
      echo "iq_lsb_b{$b}_deg = $&lsb"
      alterparam codea=16
      alterparam codeb=16
    end
    let next = $point + 1
    set point = $&next
  end

  * tuning slope across the itune window
  let slope = ln($f_high / $f_low) / ln($itune_high / $itune_low)
  echo "dlnf_dlni_b$b = $&slope"
end
.endc
.end
