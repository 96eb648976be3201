* pq_ringcore quadrature ring core

.subckt pq_ringcore vdd vss itune band0 band1 band2 trima0 trima1 trima2 trima3 trima4 trimb0 trimb1 trimb2 trimb3 trimb4 ip in qp qn

* itune input
Xmitune itune itune vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.5 nf=2 ad=1.13 as=1.13 pd=8.4 ps=8.4 $ mirror master; narrow, so the extracted core still reaches 800 MHz in band 7 at ss and 125 C

* band decoder
Xdecode vdd vss band0 band1 band2 t1 t2 t3 t4 t5 t6 t7 t1b t2b t3b t4b t5b t6b t7b pq_banddec

* tail leg gate switches, shared by both cells and the replica
Xmtpassn1 gn1 t1 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpassp1 gn1 t1b itune vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpark1 gn1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmtpassn2 gn2 t2 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpassp2 gn2 t2b itune vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpark2 gn2 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmtpassn3 gn3 t3 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpassp3 gn3 t3b itune vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpark3 gn3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmtpassn4 gn4 t4 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpassp4 gn4 t4b itune vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpark4 gn4 t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmtpassn5 gn5 t5 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpassp5 gn5 t5b itune vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpark5 gn5 t5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmtpassn6 gn6 t6 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpassp6 gn6 t6b itune vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpark6 gn6 t6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmtpassn7 gn7 t7 itune vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpassp7 gn7 t7b itune vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only
Xmtpark7 gn7 t7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off

* ring, the Q outputs crossed back into cell a
Xcella vdd vss qn qp ip in itune vpa gn1 gn2 gn3 gn4 gn5 gn6 gn7 t1 t2 t3 t4 t5 t6 t7 t1b t2b t3b t4b t5b t6b t7b pq_dcell
Xcellb vdd vss ip in qp qn itune vpb gn1 gn2 gn3 gn4 gn5 gn6 gn7 t1 t2 t3 t4 t5 t6 t7 t1b t2b t3b t4b t5b t6b t7b pq_dcell

* per-cell gate trim
Xtrima vdd vss itune vbc vunit trima0 trima1 trima2 trima3 trima4 vpa pq_trimdac
Xtrimb vdd vss itune vbc vunit trimb0 trimb1 trimb2 trimb3 trimb4 vpb pq_trimdac

* replica half-cell at 1/2 scale, input held on
Xmrepin rep vdd reptail vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 nf=3 ad=2.61 as=2.61 pd=18.6 ps=18.6 $ only passes the tail, kept small for the rep pole
Xmreptail0 reptail itune vss vss sky130_fd_pr__nfet_01v8 w=14.7 l=0.5 nf=4 ad=4.26 as=4.26 pd=30.0 ps=30.0 $ base tail leg at replica scale
Xmreptail1 reptail gn1 vss vss sky130_fd_pr__nfet_01v8 w=2.28 l=0.5 ad=0.661 as=0.661 pd=5.14 ps=5.14 $ tail leg 1 at replica scale
Xmreptail2 reptail gn2 vss vss sky130_fd_pr__nfet_01v8 w=2.63 l=0.5 ad=0.763 as=0.763 pd=5.84 ps=5.84 $ tail leg 2 at replica scale
Xmreptail3 reptail gn3 vss vss sky130_fd_pr__nfet_01v8 w=3.04 l=0.5 ad=0.882 as=0.882 pd=6.66 ps=6.66 $ tail leg 3 at replica scale
Xmreptail4 reptail gn4 vss vss sky130_fd_pr__nfet_01v8 w=3.51 l=0.5 ad=1.02 as=1.02 pd=7.6 ps=7.6 $ tail leg 4 at replica scale
Xmreptail5 reptail gn5 vss vss sky130_fd_pr__nfet_01v8 w=4.05 l=0.5 nf=2 ad=1.17 as=1.17 pd=8.68 ps=8.68 $ tail leg 5 at replica scale
Xmreptail6 reptail gn6 vss vss sky130_fd_pr__nfet_01v8 w=4.68 l=0.5 nf=2 ad=1.36 as=1.36 pd=9.94 ps=9.94 $ tail leg 6 at replica scale
Xmreptail7 reptail gn7 vss vss sky130_fd_pr__nfet_01v8 w=5.41 l=0.5 nf=2 ad=1.57 as=1.57 pd=11.4 ps=11.4 $ tail leg 7 at replica scale
Xmrepload0 rep vpr vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ base load leg at replica scale
Xmrepload1 rep gpr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.543 l=0.15 ad=0.157 as=0.157 pd=1.67 ps=1.67 $ load leg 1 at replica scale
Xmrepload2 rep gpr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.627 l=0.15 ad=0.182 as=0.182 pd=1.83 ps=1.83 $ load leg 2 at replica scale
Xmrepload3 rep gpr3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.724 l=0.15 ad=0.21 as=0.21 pd=2.03 ps=2.03 $ load leg 3 at replica scale
Xmrepload4 rep gpr4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.836 l=0.15 ad=0.242 as=0.242 pd=2.25 ps=2.25 $ load leg 4 at replica scale
Xmrepload5 rep gpr5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.965 l=0.15 ad=0.28 as=0.28 pd=2.51 ps=2.51 $ load leg 5 at replica scale
Xmrepload6 rep gpr6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82 $ load leg 6 at replica scale
Xmrepload7 rep gpr7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.29 l=0.15 ad=0.374 as=0.374 pd=3.16 ps=3.16 $ load leg 7 at replica scale

* replica load leg gate switches
Xmrpassn1 gpr1 t1 vpr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpassp1 gpr1 t1b vpr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpark1 gpr1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmrpassn2 gpr2 t2 vpr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpassp2 gpr2 t2b vpr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpark2 gpr2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmrpassn3 gpr3 t3 vpr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpassp3 gpr3 t3b vpr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpark3 gpr3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmrpassn4 gpr4 t4 vpr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpassp4 gpr4 t4b vpr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpark4 gpr4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmrpassn5 gpr5 t5 vpr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpassp5 gpr5 t5b vpr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpark5 gpr5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmrpassn6 gpr6 t6 vpr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpassp6 gpr6 t6b vpr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpark6 gpr6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmrpassn7 gpr7 t7 vpr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpassp7 gpr7 t7b vpr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmrpark7 gpr7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off

* replica gate diode with its feed sink and loop source, the trim DACs copy them
Xmrepdiode vpr vpr vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ sets the load gate from the sink current
Xmrepfeed vpr itune vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=0.5 nf=5 ad=4.78 as=4.78 pd=33.6 ps=33.6 $ same as the DAC feed sink
Xmrepsource vpr vbc vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 nf=3 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ same as the DAC loop source
Xmrepmid vpr vunit vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=2 nf=2 ad=1.95 as=1.95 pd=14.0 ps=14.0 $ 16 DAC units, the mid code

* DAC unit bias at a low current density, so a unit is a small share of the diode current
Xmunitn unitd itune vss vss sky130_fd_pr__nfet_01v8 w=0.625 l=0.5 ad=0.181 as=0.181 pd=1.83 ps=1.83 $ an eighth of itune
Xmunitpd unitd unitd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
Xmunitpm vunit unitd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies munitpd
Xmunitd vunit vunit vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 nf=2 ad=1.86 as=1.86 pd=13.4 ps=13.4 $ unit gate bias, sets the unit current

* swing reference
Xrswing vdd vref vss sky130_fd_pr__res_high_po_0p35 l=47 $ upper divider leg
Xrbase vref vss vss sky130_fd_pr__res_high_po_0p35 l=52 $ lower divider leg

* error amplifier, output falls as rep rises
Xmotaa otad vref otat vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm for a 100 MHz loop at 5 uA a side
Xmotab vbc rep otat vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches motaa
Xmotapd otad otad vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
Xmotapm vbc otad vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
Xmotat otat itune vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ a quarter of itune for the pair

* loop compensation
Xccomp vbc vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ dominant pole of the replica loop

.ends pq_ringcore
