* pq_dcell delay cell

.subckt pq_dcell vdd vss inp inn outp outn vbn vp gn1 gn2 gn3 gn4 gn5 gn6 gn7 t1 t2 t3 t4 t5 t6 t7 t1b t2b t3b t4b t5b t6b t7b

* input pair
Xmin1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 nf=9 ad=10.4 as=10.4 pd=72.6 ps=72.6 $ short and wide, its gm per fF sets f
Xmin2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 nf=9 ad=10.4 as=10.4 pd=72.6 ps=72.6 $ matches min1

* cross-coupled pair for the excess phase
Xmlatch1 outn outp tail vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 nf=9 ad=10.4 as=10.4 pd=72.6 ps=72.6 $ as wide as the input pair, so it regenerates
Xmlatch2 outp outn tail vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 nf=9 ad=10.4 as=10.4 pd=72.6 ps=72.6 $ matches mlatch1

* tail, base leg and band legs
Xmtail0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=29.4 l=0.5 nf=8 ad=8.53 as=8.53 pd=59.4 ps=59.4 $ band 0 current from the itune mirror
Xmtail1 tail gn1 vss vss sky130_fd_pr__nfet_01v8 w=4.56 l=0.5 nf=2 ad=1.32 as=1.32 pd=9.7 ps=9.7 $ adds one band step at band 1
Xmtail2 tail gn2 vss vss sky130_fd_pr__nfet_01v8 w=5.26 l=0.5 nf=2 ad=1.53 as=1.53 pd=11.1 ps=11.1 $ adds one band step at band 2
Xmtail3 tail gn3 vss vss sky130_fd_pr__nfet_01v8 w=6.08 l=0.5 nf=2 ad=1.76 as=1.76 pd=12.7 ps=12.7 $ adds one band step at band 3
Xmtail4 tail gn4 vss vss sky130_fd_pr__nfet_01v8 w=7.02 l=0.5 nf=2 ad=2.04 as=2.04 pd=14.6 ps=14.6 $ adds one band step at band 4
Xmtail5 tail gn5 vss vss sky130_fd_pr__nfet_01v8 w=8.11 l=0.5 nf=3 ad=2.35 as=2.35 pd=16.8 ps=16.8 $ adds one band step at band 5
Xmtail6 tail gn6 vss vss sky130_fd_pr__nfet_01v8 w=9.37 l=0.5 nf=3 ad=2.72 as=2.72 pd=19.3 ps=19.3 $ adds one band step at band 6
Xmtail7 tail gn7 vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.5 nf=3 ad=3.13 as=3.13 pd=22.2 ps=22.2 $ adds one band step at band 7

* loads, base leg and band legs scaled with the tail
Xmloadp0 outp vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 nf=2 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ short for low Vt, 0.85 V drop at the full band 0 tail
Xmloadn0 outn vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 nf=2 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ matches mloadp0
Xmloadp1 outp gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.316 as=0.316 pd=2.76 ps=2.76 $ tracks tail leg 1
Xmloadn1 outn gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.316 as=0.316 pd=2.76 ps=2.76 $ tracks tail leg 1
Xmloadp2 outp gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ tracks tail leg 2
Xmloadn2 outn gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ tracks tail leg 2
Xmloadp3 outp gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ tracks tail leg 3
Xmloadn3 outn gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ tracks tail leg 3
Xmloadp4 outp gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.67 l=0.15 ad=0.484 as=0.484 pd=3.92 ps=3.92 $ tracks tail leg 4
Xmloadn4 outn gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.67 l=0.15 ad=0.484 as=0.484 pd=3.92 ps=3.92 $ tracks tail leg 4
Xmloadp5 outp gp5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44 $ tracks tail leg 5
Xmloadn5 outn gp5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44 $ tracks tail leg 5
Xmloadp6 outp gp6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.23 l=0.15 ad=0.647 as=0.647 pd=5.04 ps=5.04 $ tracks tail leg 6
Xmloadn6 outn gp6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.23 l=0.15 ad=0.647 as=0.647 pd=5.04 ps=5.04 $ tracks tail leg 6
Xmloadp7 outp gp7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.748 as=0.748 pd=5.74 ps=5.74 $ tracks tail leg 7
Xmloadn7 outn gp7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.748 as=0.748 pd=5.74 ps=5.74 $ tracks tail leg 7

* load leg gate switches
Xmpassn1 gp1 t1 vp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmpassp1 gp1 t1b vp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmparkp1 gp1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmpassn2 gp2 t2 vp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmpassp2 gp2 t2b vp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmparkp2 gp2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmpassn3 gp3 t3 vp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmpassp3 gp3 t3b vp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmparkp3 gp3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmpassn4 gp4 t4 vp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmpassp4 gp4 t4b vp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmparkp4 gp4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmpassn5 gp5 t5 vp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmpassp5 gp5 t5b vp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmparkp5 gp5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmpassn6 gp6 t6 vp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmpassp6 gp6 t6b vp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmparkp6 gp6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off
Xmpassn7 gp7 t7 vp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmpassp7 gp7 t7b vp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate node only, no DC current
Xmparkp7 gp7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused leg off

.ends pq_dcell
