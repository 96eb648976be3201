* PIGQUAD feedback divider bench

.option method=trap
.param ftop={vdd < 1.75 ? 1.3e9 : (vdd > 1.85 ? 2.0e9 : 1.6e9)}
.param fsel=0 fclk={fsel > 0.5 ? ftop : 0.8e9}
.param pb0=1 pb1=0 pb2=1 pb3=0 sb=0 trst=4n

* feed the supplies and a mid-level reference
Vdd vdd 0 {vdd}
Vclkdd vclkdd 0 {vdd}
Vhalf half 0 {vdd/2}

* drive the clock through two inverters
* Vcin measures the charge into the clock input.
Vsrc src 0 PULSE(0 {vdd} 0 50p 50p {0.5/fclk-50p} {1/fclk})
XMP1 srcb src vclkdd vclkdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 srcb src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 clkd srcb vclkdd vclkdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 clkd srcb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vcin clkd clk 0

* set the divide ratio and reset
Vp0 p0 0 {pb0*vdd}
Vp1 p1 0 {pb1*vdd}
Vp2 p2 0 {pb2*vdd}
Vp3 p3 0 {pb3*vdd}
Vs s 0 {sb*vdd}
Vrst rst 0 PWL(0 {vdd} {trst} {vdd} {trst+50p} 0)

* load the divider with the detector and a standard cell
Xdut vdd 0 clk p0 p1 p2 p3 s fb fb8 rst pq_div
Cfb fb 0 8f
Cw_fb fb 0 5f $ estimated wire load
Cfb8 fb8 0 3f
Cw_fb8 fb8 0 5f $ estimated wire load

.control
set num_threads=1
echo "div: divide ratio, reset latency and supply current"

* run N = 10, 13, 16 at 800 MHz and at the corner's top frequency
foreach n 10 13 16
  foreach fs 0 1
    let nv = $n
    let pv = floor(nv/2)
    let sv = nv - 2*pv
    let b0 = pv - 2*floor(pv/2)
    let b1 = floor(pv/2) - 2*floor(pv/4)
    let b2 = floor(pv/4) - 2*floor(pv/8)
    let b3 = floor(pv/8)
    alterparam pb0 = $&b0
    alterparam pb1 = $&b1
    alterparam pb2 = $&b2
    alterparam pb3 = $&b3
    alterparam sb = $&sv
    alterparam fsel = $fs
    if $fs = 0
      set band = 800
    else
      set band = top
    end
    reset
    let f = 1/(@vsrc[pulse][6])
    let tclk = 1/f
    * Release reset 0.1 period after a rising clock edge, well clear of the falling edge that samples it.
    let tr = (floor(4e-9*f) + 1.1)*tclk
    alterparam trst = $&tr
    reset
    let tstep = tclk/50
    let tstop = tr + (2*nv + 12)*tclk
    echo "div: N = $n, clock $&f Hz"
    tran $&tstep $&tstop 0 $&tstep
    meas tran trel when v(rst)=v(half) fall=1
    meas tran fb1 when v(fb)=v(half) rise=1
    meas tran fb2 when v(fb)=v(half) rise=2
    meas tran fb3 when v(fb)=v(half) rise=3
    meas tran idd avg i(vdd) from=$&fb1 to=$&fb3
    let ratio1 = (fb2 - fb1)*f
    let ratio2 = (fb3 - fb2)*f
    * count the latency in clock periods from the reset fall to the first fb edge
    let lat = (fb1 - trel)*f
    let iua = -idd*1e6
    echo "ratio_n{$n}_{$band}_1 = $&ratio1"
    echo "ratio_n{$n}_{$band}_2 = $&ratio2"
    echo "rst_lat_cycles_n{$n}_{$band} = $&lat"
    echo "idd_ua_n{$n}_{$band} = $&iua"
    if $fs = 0
      if $n = 16
        * integrate the charge of one rising clock edge
        let ta = 1.8*tclk
        let tb = 2.3*tclk
        meas tran qin integ i(vcin) from=$&ta to=$&tb
        let cin = qin/(2*v(half)[0])*1e15
        echo "cin_clk_ff = $&cin"
      end
    end
  end
end

* check fb8 at N = 10 and the top frequency
alterparam pb0 = 1
alterparam pb1 = 0
alterparam pb2 = 1
alterparam pb3 = 0
alterparam sb = 0
alterparam fsel = 1
alterparam trst = 4n
reset
let f = 1/(@vsrc[pulse][6])
let tclk = 1/f
let tstep = tclk/50
let tstop = 4e-9 + 200*tclk
echo "div: fb8 at N = 10, clock $&f Hz"
tran $&tstep $&tstop 0 $&tstep
meas tran fb1 when v(fb)=v(half) rise=1
meas tran fb17 when v(fb)=v(half) rise=17
meas tran up1 when v(fb8)=v(half) rise=1
meas tran up2 when v(fb8)=v(half) rise=2
meas tran dn1 when v(fb8)=v(half) fall=1
meas tran fbhi when v(fb)=v(half) fall=2
meas tran fbup2 when v(fb)=v(half) rise=2
let fb8_ratio = (up2 - up1)/((fb17 - fb1)/16)
let fb8_duty = (dn1 - up1)/(up2 - up1)*100
let fb_high_ns = (fbhi - fbup2)*1e9
let ftop_mhz = f/1e6
echo "f_top_mhz = $&ftop_mhz"
echo "fb8_ratio = $&fb8_ratio"
echo "fb8_duty_pct = $&fb8_duty"
echo "fb_high_ns_n10_top = $&fb_high_ns"
.endc
.end
