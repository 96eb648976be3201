* isf test core: the quiet-bias core with one leg of each kind, wired as ip/pq_ringcore.sp
.subckt pq_decode vdd vss band0 t1 t1b
Xinv1n t1b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv1p t1b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xinv2n t1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinv2p t1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends pq_decode

.subckt pq_cell vdd vss inp inn outp outn tail vstat itune vp t1 t1b
Xmin1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9
Xmin2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9
Xmlatch1 outn outp tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9
Xmlatch2 outp outn tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9
Xmstat0 tail vstat vss vss sky130_fd_pr__nfet_01v8 w=82.8 l=2 nf=8
Xmstat1 tail vstat ss1 vss sky130_fd_pr__nfet_01v8 w=12.87 l=2 nf=2
Xmss1 ss1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
Xmtune0 tail itune st0 vss sky130_fd_pr__nfet_01v8 w=16.72 l=0.3 nf=2
Xrtune0 st0 vss vss sky130_fd_pr__res_high_po_0p69 l=5.1
Xmtune1 tail itune tt1 vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.3
Xmts1 tt1 t1 tr1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
Xrtune1 tr1 vss vss sky130_fd_pr__res_high_po_0p69 l=37.7
Xmloadp0 outp vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 nf=2
Xmloadn0 outn vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 nf=2
Xmloadp1 outp vp lp1 vdd sky130_fd_pr__pfet_01v8 w=1.09 l=0.15
Xmlsp1 lp1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15
.ends pq_cell

.subckt pq_trim vdd vss vstat tail trim0
Xminv0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xminv0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xmbit0 tail vstat bs0 vss sky130_fd_pr__nfet_01v8 w=0.66 l=2
Xmsw0 bs0 trim0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends pq_trim

.subckt pq_ringcore vdd vss itune band0 band1 band2 trima0 trima1 trima2 trima3 trima4 trimb0 trimb1 trimb2 trimb3
+ trimb4 ip in qp qn
Xdecode vdd vss band0 t1 t1b pq_decode
Xcella vdd vss qn qp ip in taila vstat itune vp t1 t1b pq_cell
Xcellb vdd vss ip in qp qn tailb vstat itune vp t1 t1b pq_cell
Xtrima vdd vss vstat taila trima0 pq_trim
Xtrimb vdd vss vstat tailb trimb0 pq_trim
Xmtune itune itune stm vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 nf=2
Xrtune stm vss vss sky130_fd_pr__res_high_po_0p69 l=11.7
Xrstat vdd vsm vss sky130_fd_pr__res_high_po_0p35 l=30.5
Xmstat vsm vsm vss vss sky130_fd_pr__nfet_01v8 w=11.0 l=2 nf=2
Xrfs1 vsm vstat vss sky130_fd_pr__res_high_po_0p35 l=110
Xmcs1 vss vstat vss vss sky130_fd_pr__nfet_01v8 w=20 l=20
Xmbsn vsm bypass vstat vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15
Xmbsp vsm bypassb vstat vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
Xrswing vdd vrefd vss sky130_fd_pr__res_high_po_0p35 l=47
Xrbase vrefd vss vss sky130_fd_pr__res_high_po_0p35 l=52
Xrfr1 vrefd vref vss sky130_fd_pr__res_high_po_0p35 l=110
Xmcr1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20
Xmbrn vrefd bypass vref vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
Xrt1 vdd settle vss sky130_fd_pr__res_high_po_0p35 l=120
Xct settle vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
Xmip1 bypass settle vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.5
Xmin1 bypass settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
Xmip2 bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xmin2 bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmrepin rep vdd reptail vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 nf=3
Xmrstat0 reptail vstat vss vss sky130_fd_pr__nfet_01v8 w=41.4 l=2 nf=4
Xmrtune0 reptail itune rst0 vss sky130_fd_pr__nfet_01v8 w=8.36 l=0.3
Xrrtune0 rst0 vss vss sky130_fd_pr__res_high_po_0p69 l=11.2
Xmrload0 rep vp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15
Xmotaa otad rep otat vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4
Xmotab vp vref otat vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4
Xmotapd otad otad vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
Xmotapm vp otad vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
Xmotat otat vstat vss vss sky130_fd_pr__nfet_01v8 w=29.3 l=2 nf=3
Xmcvp vdd vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10
Cw0 ip in 1e-15
.ends pq_ringcore
