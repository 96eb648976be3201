PIGQUAD behavioural loop
* Start values of the loop, ideal blocks. Only the model uses ideal elements.
.param vdd=1.8 fref=50e6 ndiv=16 icp=90u rf=9k c1=60p c2=1.5p
.param kvco=200e6 fcentre=800e6 vmid=0.9 vstart=0.95 pole=40e6 tdref=16.67n

* reference
Vref ref 0 PULSE(0 {vdd} {tdref} 50p 50p {0.5/fref-50p} {1/fref})

* oscillator with two bounded states rotating at 2 pi f
.param cs=1e-9 grow=2e8
Rp vctrl vtune 1k
Cp vtune 0 {1/(2*3.14159265*pole*1k)}
Bx 0 x I = {cs}*(-2*pi*({fcentre}+{kvco}*(v(vtune)-{vmid}))*v(y) + {grow}*(1-v(x)*v(x)-v(y)*v(y))*v(x))
By 0 y I = {cs}*( 2*pi*({fcentre}+{kvco}*(v(vtune)-{vmid}))*v(x) + {grow}*(1-v(x)*v(x)-v(y)*v(y))*v(y))
Cx x 0 {cs}
Cy y 0 {cs}
.ic v(x)=1 v(y)=0 v(vctrl)={vstart} v(nz)={vstart} v(vtune)={vstart}

* divider
Aosc [x] [xd] adcosc
.model adcosc adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
Adiv xd fbd fdiv
.model fdiv d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count=0)

* detector with reset delay
Aref [ref] [refd] adcref
.model adcref adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
Aone [one] [oned] adcref
Vone one 0 {vdd}
Aup oned refd zero rstd upd upbd dffm
Adn oned fbd zero rstd dnd dnbd dffm
.model dffm d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Azero [zer] [zero] adcref
Vzer zer 0 0
Arst [upd dnd] rstd andm
.model andm d_and(rise_delay=200e-12 fall_delay=1e-12)
Adac [upd dnd fbd xd] [up dn fb out] dacm
.model dacm dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)

* pump and filter
Bcp 0 vctrl I = {icp}*(v(up)-v(dn))/{vdd}
Rf vctrl nz {rf}
C1 nz 0 {c1}
C2 vctrl 0 {c2}

.options method=trap
.control
set num_threads=1
set numdgt=12
tran 20p 3u 0 20p uic
wrdata loop.txt v(ref) v(fb) v(out) v(vctrl)
.endc
.end
