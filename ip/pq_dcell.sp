* pq_dcell delay cell

.subckt pq_dcell vdd vss inp inn outp outn tail vstat itune vp t1 t2 t3 t4 t5 t6 t7 t1b t2b t3b t4b t5b t6b t7b

* input pair
Xmin1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=73.44 l=0.17 nf=18 ad=11.832 as=11.832 pd=87.4 ps=87.4 $ 2.3 times the old gate area for less flicker, 1.13 times the minimum length
Xmin2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=73.44 l=0.17 nf=18 ad=11.832 as=11.832 pd=87.4 ps=87.4 $ matches min1

* cross-coupled pair for the excess phase
Xmlatch1 outn outp tail vss sky130_fd_pr__nfet_01v8 w=73.44 l=0.17 nf=18 ad=11.832 as=11.832 pd=87.4 ps=87.4 $ as wide and long as the input pair, so it regenerates
Xmlatch2 outp outn tail vss sky130_fd_pr__nfet_01v8 w=73.44 l=0.17 nf=18 ad=11.832 as=11.832 pd=87.4 ps=87.4 $ matches mlatch1

* static tail legs on the filtered line
Xmstat0 tail vstat vss vss sky130_fd_pr__nfet_01v8 w=151.33 l=2 nf=15 ad=23.406 as=23.406 pd=166.06 ps=166.06 $ three quarters of the band 0 tail, long for flicker
Xmstat1 tail vstat ss1 vss sky130_fd_pr__nfet_01v8 w=18.92 l=2 nf=2 ad=5.487 as=5.487 pd=39 ps=39 $ static share of band step 1
Xmstat2 tail vstat ss2 vss sky130_fd_pr__nfet_01v8 w=21.29 l=2 nf=3 ad=4.116 as=4.116 pd=29.55 ps=29.55 $ static share of band step 2
Xmstat3 tail vstat ss3 vss sky130_fd_pr__nfet_01v8 w=23.95 l=2 nf=3 ad=4.63 as=4.63 pd=33.09 ps=33.09 $ static share of band step 3
Xmstat4 tail vstat ss4 vss sky130_fd_pr__nfet_01v8 w=26.94 l=2 nf=3 ad=5.208 as=5.208 pd=37.08 ps=37.08 $ static share of band step 4
Xmstat5 tail vstat ss5 vss sky130_fd_pr__nfet_01v8 w=30.29 l=2 nf=3 ad=5.856 as=5.856 pd=41.55 ps=41.55 $ static share of band step 5
Xmstat6 tail vstat ss6 vss sky130_fd_pr__nfet_01v8 w=34.08 l=2 nf=4 ad=7.412 as=7.412 pd=52.86 ps=52.86 $ static share of band step 6
Xmstat7 tail vstat ss7 vss sky130_fd_pr__nfet_01v8 w=38.35 l=2 nf=4 ad=8.341 as=8.341 pd=59.27 ps=59.27 $ static share of band step 7

* static leg switches
Xmss1 ss1 t1 vss vss sky130_fd_pr__nfet_01v8 w=3.09 l=0.15 ad=0.896 as=0.896 pd=6.76 ps=6.76 $ drops about 7 mV
Xmss2 ss2 t2 vss vss sky130_fd_pr__nfet_01v8 w=3.47 l=0.15 ad=1.006 as=1.006 pd=7.52 ps=7.52 $ drops about 7 mV
Xmss3 ss3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ drops about 7 mV
Xmss4 ss4 t4 vss vss sky130_fd_pr__nfet_01v8 w=4.39 l=0.15 ad=1.273 as=1.273 pd=9.36 ps=9.36 $ drops about 7 mV
Xmss5 ss5 t5 vss vss sky130_fd_pr__nfet_01v8 w=4.95 l=0.15 ad=1.435 as=1.435 pd=10.48 ps=10.48 $ drops about 7 mV
Xmss6 ss6 t6 vss vss sky130_fd_pr__nfet_01v8 w=5.55 l=0.15 ad=1.609 as=1.609 pd=11.68 ps=11.68 $ drops about 7 mV
Xmss7 ss7 t7 vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.15 ad=1.812 as=1.812 pd=13.08 ps=13.08 $ drops about 7 mV

* tune tail legs, degenerated like the tune master
Xmtune0 tail itune st0 vss sky130_fd_pr__nfet_01v8 w=10.21 l=0.3 nf=2 ad=2.961 as=2.961 pd=21.58 ps=21.58 $ a quarter of the band 0 tail at vmid, twice the minimum length
Xrtune0 st0 vss vss sky130_fd_pr__res_high_po_0p69 l=0.69 $ 0.90 kohm, the master's drop at this leg's current
Xmtune1 tail itune tt1 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.3 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ tune share of band step 1
Xrtune1 tr1 vss vss sky130_fd_pr__res_high_po_0p69 l=11.97 $ 7.01 kohm
Xmtune2 tail itune tt2 vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.3 ad=0.418 as=0.418 pd=3.46 ps=3.46 $ tune share of band step 2
Xrtune2 tr2 vss vss sky130_fd_pr__res_high_po_0p69 l=10.5 $ 6.21 kohm
Xmtune3 tail itune tt3 vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.3 ad=0.47 as=0.47 pd=3.82 ps=3.82 $ tune share of band step 3
Xrtune3 tr3 vss vss sky130_fd_pr__res_high_po_0p69 l=9.19 $ 5.50 kohm
Xmtune4 tail itune tt4 vss sky130_fd_pr__nfet_01v8 w=1.81 l=0.3 ad=0.525 as=0.525 pd=4.2 ps=4.2 $ tune share of band step 4
Xrtune4 tr4 vss vss sky130_fd_pr__res_high_po_0p69 l=8.09 $ 4.91 kohm
Xmtune5 tail itune tt5 vss sky130_fd_pr__nfet_01v8 w=2.04 l=0.3 ad=0.592 as=0.592 pd=4.66 ps=4.66 $ tune share of band step 5
Xrtune5 tr5 vss vss sky130_fd_pr__res_high_po_0p69 l=7.03 $ 4.33 kohm
Xmtune6 tail itune tt6 vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.3 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ tune share of band step 6
Xrtune6 tr6 vss vss sky130_fd_pr__res_high_po_0p69 l=6.09 $ 3.83 kohm
Xmtune7 tail itune tt7 vss sky130_fd_pr__nfet_01v8 w=2.59 l=0.3 ad=0.751 as=0.751 pd=5.76 ps=5.76 $ tune share of band step 7
Xrtune7 tr7 vss vss sky130_fd_pr__res_high_po_0p69 l=5.26 $ 3.38 kohm

* tune leg switches, above the degeneration so they add little to it
Xmts1 tt1 t1 tr1 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts2 tt2 t2 tr2 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts3 tt3 t3 tr3 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts4 tt4 t4 tr4 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts5 tt5 t5 tr5 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts6 tt6 t6 tr6 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts7 tt7 t7 tr7 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor

* loads, base leg and band legs scaled with the tail
Xmloadp0 outp vp vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 nf=4 ad=2.784 as=2.784 pd=20.94 ps=20.94 $ short for low Vt, 0.85 V drop at the full band 0 tail
Xmloadn0 outn vp vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 nf=4 ad=2.784 as=2.784 pd=20.94 ps=20.94 $ matches mloadp0
Xmloadp1 outp vp lp1 vdd sky130_fd_pr__pfet_01v8 w=1.603 l=0.15 ad=0.465 as=0.465 pd=3.79 ps=3.79 $ tracks tail step 1
Xmloadn1 outn vp ln1 vdd sky130_fd_pr__pfet_01v8 w=1.603 l=0.15 ad=0.465 as=0.465 pd=3.79 ps=3.79 $ tracks tail step 1
Xmloadp2 outp vp lp2 vdd sky130_fd_pr__pfet_01v8 w=1.803 l=0.15 ad=0.523 as=0.523 pd=4.19 ps=4.19 $ tracks tail step 2
Xmloadn2 outn vp ln2 vdd sky130_fd_pr__pfet_01v8 w=1.803 l=0.15 ad=0.523 as=0.523 pd=4.19 ps=4.19 $ tracks tail step 2
Xmloadp3 outp vp lp3 vdd sky130_fd_pr__pfet_01v8 w=2.027 l=0.15 ad=0.588 as=0.588 pd=4.63 ps=4.63 $ tracks tail step 3
Xmloadn3 outn vp ln3 vdd sky130_fd_pr__pfet_01v8 w=2.027 l=0.15 ad=0.588 as=0.588 pd=4.63 ps=4.63 $ tracks tail step 3
Xmloadp4 outp vp lp4 vdd sky130_fd_pr__pfet_01v8 w=2.28 l=0.15 ad=0.661 as=0.661 pd=5.14 ps=5.14 $ tracks tail step 4
Xmloadn4 outn vp ln4 vdd sky130_fd_pr__pfet_01v8 w=2.28 l=0.15 ad=0.661 as=0.661 pd=5.14 ps=5.14 $ tracks tail step 4
Xmloadp5 outp vp lp5 vdd sky130_fd_pr__pfet_01v8 w=2.567 l=0.15 ad=0.744 as=0.744 pd=5.71 ps=5.71 $ tracks tail step 5
Xmloadn5 outn vp ln5 vdd sky130_fd_pr__pfet_01v8 w=2.567 l=0.15 ad=0.744 as=0.744 pd=5.71 ps=5.71 $ tracks tail step 5
Xmloadp6 outp vp lp6 vdd sky130_fd_pr__pfet_01v8 w=2.888 l=0.15 ad=0.838 as=0.838 pd=6.36 ps=6.36 $ tracks tail step 6
Xmloadn6 outn vp ln6 vdd sky130_fd_pr__pfet_01v8 w=2.888 l=0.15 ad=0.838 as=0.838 pd=6.36 ps=6.36 $ tracks tail step 6
Xmloadp7 outp vp lp7 vdd sky130_fd_pr__pfet_01v8 w=3.248 l=0.15 ad=0.942 as=0.942 pd=7.08 ps=7.08 $ tracks tail step 7
Xmloadn7 outn vp ln7 vdd sky130_fd_pr__pfet_01v8 w=3.248 l=0.15 ad=0.942 as=0.942 pd=7.08 ps=7.08 $ tracks tail step 7

* load leg switches, one for each side so that an idle leg pair never bridges outp and outn
Xmlsp1 lp1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=3.21 l=0.15 ad=0.931 as=0.931 pd=7 ps=7 $ twice the leg, about an eighth of its resistance
Xmlsn1 ln1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=3.21 l=0.15 ad=0.931 as=0.931 pd=7 ps=7 $ matches mlsp1
Xmlsp2 lp2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.61 l=0.15 ad=1.047 as=1.047 pd=7.8 ps=7.8 $ twice the leg
Xmlsn2 ln2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.61 l=0.15 ad=1.047 as=1.047 pd=7.8 ps=7.8 $ matches mlsp2
Xmlsp3 lp3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 ad=1.174 as=1.174 pd=8.68 ps=8.68 $ twice the leg
Xmlsn3 ln3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 ad=1.174 as=1.174 pd=8.68 ps=8.68 $ matches mlsp3
Xmlsp4 lp4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=4.55 l=0.15 ad=1.319 as=1.319 pd=9.68 ps=9.68 $ twice the leg
Xmlsn4 ln4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=4.55 l=0.15 ad=1.319 as=1.319 pd=9.68 ps=9.68 $ matches mlsp4
Xmlsp5 lp5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=5.14 l=0.15 ad=1.491 as=1.491 pd=10.86 ps=10.86 $ twice the leg
Xmlsn5 ln5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=5.14 l=0.15 ad=1.491 as=1.491 pd=10.86 ps=10.86 $ matches mlsp5
Xmlsp6 lp6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=5.78 l=0.15 nf=2 ad=1.676 as=1.676 pd=12.72 ps=12.72 $ twice the leg
Xmlsn6 ln6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=5.78 l=0.15 nf=2 ad=1.676 as=1.676 pd=12.72 ps=12.72 $ matches mlsp6
Xmlsp7 lp7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2 ad=1.885 as=1.885 pd=14.16 ps=14.16 $ twice the leg
Xmlsn7 ln7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2 ad=1.885 as=1.885 pd=14.16 ps=14.16 $ matches mlsp7

.ends pq_dcell
