* isf test core: one device of each kind, connected as in the extracted pq_ringcore
.subckt pq_ringcore vdd vss itune band0 band1 band2 trima0 trima1 trima2 trima3 trima4 trimb0 trimb1 trimb2 trimb3 trimb4 ip in qp qn
X1 in ip xcella_tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8
X12 qn qp xcellb_tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8
X20 xcella_tail in ip vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8
X21 qp qn xcellb_tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8
X13 ip vpa vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2
X14 in xcella_gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 nf=1
X15 qp xcellb_gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 nf=1
X2 vss itune xcella_tail vss sky130_fd_pr__nfet_01v8 w=29.44 l=0.5 nf=8
X3 xcellb_tail gn1 vss vss sky130_fd_pr__nfet_01v8 w=4.56 l=0.5 nf=2
X5 gn1 t1 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
X6 vss itune itune vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.5 nf=2
X7 vpa xtrima_gb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=2 nf=1
X8 otat rep vbc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
X9 vss vref vss sky130_fd_pr__res_high_po_0p35 l=52
X10 vss vunit vunit vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 nf=2
X11 t1b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
X16 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10.78 l=0.15 nf=9
X17 vpb xcellb_gp1 xcellb_gp1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
X18 xcella_gp1
+ t1 vpa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
X19 vbc vss sky130_fd_pr__cap_mim_m3_1 l=24 w=24
Cw0 ip in 1e-15
.ends pq_ringcore
