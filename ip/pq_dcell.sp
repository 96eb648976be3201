* pq_dcell delay cell

.subckt pq_dcell vdd vss inp inn outp outn tail vstat itune vp t1 t2 t3 t4 t5 t6 t7 t1b t2b t3b t4b t5b t6b t7b

* input pair
Xmin1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ short and wide, its gm per fF sets f
Xmin2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ matches min1

* cross-coupled pair for the excess phase
Xmlatch1 outn outp tail vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ as wide as the input pair, so it regenerates
Xmlatch2 outp outn tail vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ matches mlatch1

* static tail legs on the filtered line
Xmstat0 tail vstat vss vss sky130_fd_pr__nfet_01v8 w=77.98 l=2 nf=8 ad=14.134 as=14.134 pd=100.38 ps=100.38 $ two thirds of the band 0 tail, long for flicker
Xmstat1 tail vstat ss1 vss sky130_fd_pr__nfet_01v8 w=9.75 l=2 ad=2.827 as=2.827 pd=20.08 ps=20.08 $ static share of band step 1
Xmstat2 tail vstat ss2 vss sky130_fd_pr__nfet_01v8 w=10.97 l=2 nf=2 ad=3.181 as=3.181 pd=23.1 ps=23.1 $ static share of band step 2
Xmstat3 tail vstat ss3 vss sky130_fd_pr__nfet_01v8 w=12.34 l=2 nf=2 ad=3.579 as=3.579 pd=25.84 ps=25.84 $ static share of band step 3
Xmstat4 tail vstat ss4 vss sky130_fd_pr__nfet_01v8 w=13.88 l=2 nf=2 ad=4.025 as=4.025 pd=28.92 ps=28.92 $ static share of band step 4
Xmstat5 tail vstat ss5 vss sky130_fd_pr__nfet_01v8 w=15.61 l=2 nf=2 ad=4.527 as=4.527 pd=32.38 ps=32.38 $ static share of band step 5
Xmstat6 tail vstat ss6 vss sky130_fd_pr__nfet_01v8 w=17.56 l=2 nf=2 ad=5.092 as=5.092 pd=36.28 ps=36.28 $ static share of band step 6
Xmstat7 tail vstat ss7 vss sky130_fd_pr__nfet_01v8 w=19.76 l=2 nf=2 ad=5.73 as=5.73 pd=40.68 ps=40.68 $ static share of band step 7

* static leg switches
Xmss1 ss1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1.59 l=0.15 ad=0.461 as=0.461 pd=3.76 ps=3.76 $ drops about 7 mV
Xmss2 ss2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.79 l=0.15 ad=0.519 as=0.519 pd=4.16 ps=4.16 $ drops about 7 mV
Xmss3 ss3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2.01 l=0.15 ad=0.583 as=0.583 pd=4.6 ps=4.6 $ drops about 7 mV
Xmss4 ss4 t4 vss vss sky130_fd_pr__nfet_01v8 w=2.26 l=0.15 ad=0.655 as=0.655 pd=5.1 ps=5.1 $ drops about 7 mV
Xmss5 ss5 t5 vss vss sky130_fd_pr__nfet_01v8 w=2.55 l=0.15 ad=0.739 as=0.739 pd=5.68 ps=5.68 $ drops about 7 mV
Xmss6 ss6 t6 vss vss sky130_fd_pr__nfet_01v8 w=2.86 l=0.15 ad=0.829 as=0.829 pd=6.3 ps=6.3 $ drops about 7 mV
Xmss7 ss7 t7 vss vss sky130_fd_pr__nfet_01v8 w=3.22 l=0.15 ad=0.934 as=0.934 pd=7.02 ps=7.02 $ drops about 7 mV

* tune tail legs, degenerated like the tune master
Xmtune0 tail itune st0 vss sky130_fd_pr__nfet_01v8 w=7.89 l=0.3 ad=2.288 as=2.288 pd=16.36 ps=16.36 $ a third of the band 0 tail at vmid, twice the minimum length
Xrtune0 st0 vss vss sky130_fd_pr__res_high_po_0p69 l=1.2 $ 1.17 kohm, the master's drop at this leg's current
Xmtune1 tail itune tt1 vss sky130_fd_pr__nfet_01v8 w=0.99 l=0.3 ad=0.287 as=0.287 pd=2.56 ps=2.56 $ tune share of band step 1
Xrtune1 tr1 vss vss sky130_fd_pr__res_high_po_0p69 l=15.8 $ 9.09 kohm
Xmtune2 tail itune tt2 vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.3 ad=0.322 as=0.322 pd=2.8 ps=2.8 $ tune share of band step 2
Xrtune2 tr2 vss vss sky130_fd_pr__res_high_po_0p69 l=13.9 $ 8.06 kohm
Xmtune3 tail itune tt3 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ tune share of band step 3
Xrtune3 tr3 vss vss sky130_fd_pr__res_high_po_0p69 l=12.2 $ 7.13 kohm
Xmtune4 tail itune tt4 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ tune share of band step 4
Xrtune4 tr4 vss vss sky130_fd_pr__res_high_po_0p69 l=10.7 $ 6.31 kohm
Xmtune5 tail itune tt5 vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.3 ad=0.458 as=0.458 pd=3.74 ps=3.74 $ tune share of band step 5
Xrtune5 tr5 vss vss sky130_fd_pr__res_high_po_0p69 l=9.3 $ 5.58 kohm
Xmtune6 tail itune tt6 vss sky130_fd_pr__nfet_01v8 w=1.78 l=0.3 ad=0.516 as=0.516 pd=4.14 ps=4.14 $ tune share of band step 6
Xrtune6 tr6 vss vss sky130_fd_pr__res_high_po_0p69 l=8.1 $ 4.93 kohm
Xmtune7 tail itune tt7 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tune share of band step 7
Xrtune7 tr7 vss vss sky130_fd_pr__res_high_po_0p69 l=7.1 $ 4.36 kohm

* tune leg switches, above the degeneration so they add little to it
Xmts1 tt1 t1 tr1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor
Xmts2 tt2 t2 tr2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor
Xmts3 tt3 t3 tr3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor
Xmts4 tt4 t4 tr4 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor
Xmts5 tt5 t5 tr5 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor
Xmts6 tt6 t6 tr6 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor
Xmts7 tt7 t7 tr7 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor

* loads, base leg and band legs scaled with the tail
Xmloadp0 outp vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.42 l=0.15 nf=2 ad=2.152 as=2.152 pd=16.0 ps=16.0 $ short for low Vt, 0.85 V drop at the full band 0 tail
Xmloadn0 outn vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.42 l=0.15 nf=2 ad=2.152 as=2.152 pd=16.0 ps=16.0 $ matches mloadp0
Xmloadp1 outp vp lp1 vdd sky130_fd_pr__pfet_01v8 w=0.929 l=0.15 ad=0.269 as=0.269 pd=2.44 ps=2.44 $ tracks tail step 1
Xmloadn1 outn vp ln1 vdd sky130_fd_pr__pfet_01v8 w=0.929 l=0.15 ad=0.269 as=0.269 pd=2.44 ps=2.44 $ tracks tail step 1
Xmloadp2 outp vp lp2 vdd sky130_fd_pr__pfet_01v8 w=1.045 l=0.15 ad=0.303 as=0.303 pd=2.67 ps=2.67 $ tracks tail step 2
Xmloadn2 outn vp ln2 vdd sky130_fd_pr__pfet_01v8 w=1.045 l=0.15 ad=0.303 as=0.303 pd=2.67 ps=2.67 $ tracks tail step 2
Xmloadp3 outp vp lp3 vdd sky130_fd_pr__pfet_01v8 w=1.175 l=0.15 ad=0.341 as=0.341 pd=2.93 ps=2.93 $ tracks tail step 3
Xmloadn3 outn vp ln3 vdd sky130_fd_pr__pfet_01v8 w=1.175 l=0.15 ad=0.341 as=0.341 pd=2.93 ps=2.93 $ tracks tail step 3
Xmloadp4 outp vp lp4 vdd sky130_fd_pr__pfet_01v8 w=1.322 l=0.15 ad=0.383 as=0.383 pd=3.22 ps=3.22 $ tracks tail step 4
Xmloadn4 outn vp ln4 vdd sky130_fd_pr__pfet_01v8 w=1.322 l=0.15 ad=0.383 as=0.383 pd=3.22 ps=3.22 $ tracks tail step 4
Xmloadp5 outp vp lp5 vdd sky130_fd_pr__pfet_01v8 w=1.488 l=0.15 ad=0.432 as=0.432 pd=3.56 ps=3.56 $ tracks tail step 5
Xmloadn5 outn vp ln5 vdd sky130_fd_pr__pfet_01v8 w=1.488 l=0.15 ad=0.432 as=0.432 pd=3.56 ps=3.56 $ tracks tail step 5
Xmloadp6 outp vp lp6 vdd sky130_fd_pr__pfet_01v8 w=1.674 l=0.15 ad=0.485 as=0.485 pd=3.93 ps=3.93 $ tracks tail step 6
Xmloadn6 outn vp ln6 vdd sky130_fd_pr__pfet_01v8 w=1.674 l=0.15 ad=0.485 as=0.485 pd=3.93 ps=3.93 $ tracks tail step 6
Xmloadp7 outp vp lp7 vdd sky130_fd_pr__pfet_01v8 w=1.883 l=0.15 ad=0.546 as=0.546 pd=4.35 ps=4.35 $ tracks tail step 7
Xmloadn7 outn vp ln7 vdd sky130_fd_pr__pfet_01v8 w=1.883 l=0.15 ad=0.546 as=0.546 pd=4.35 ps=4.35 $ tracks tail step 7

* load leg switches, one for each side so that an idle leg pair never bridges outp and outn
Xmlsp1 lp1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.86 l=0.15 ad=0.539 as=0.539 pd=4.3 ps=4.3 $ twice the leg, about an eighth of its resistance
Xmlsn1 ln1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.86 l=0.15 ad=0.539 as=0.539 pd=4.3 ps=4.3 $ matches mlsp1
Xmlsp2 lp2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.09 l=0.15 ad=0.606 as=0.606 pd=4.76 ps=4.76 $ twice the leg
Xmlsn2 ln2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.09 l=0.15 ad=0.606 as=0.606 pd=4.76 ps=4.76 $ matches mlsp2
Xmlsp3 lp3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 ad=0.681 as=0.681 pd=5.28 ps=5.28 $ twice the leg
Xmlsn3 ln3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 ad=0.681 as=0.681 pd=5.28 ps=5.28 $ matches mlsp3
Xmlsp4 lp4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=2.64 l=0.15 ad=0.766 as=0.766 pd=5.86 ps=5.86 $ twice the leg
Xmlsn4 ln4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=2.64 l=0.15 ad=0.766 as=0.766 pd=5.86 ps=5.86 $ matches mlsp4
Xmlsp5 lp5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=2.98 l=0.15 ad=0.864 as=0.864 pd=6.54 ps=6.54 $ twice the leg
Xmlsn5 ln5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=2.98 l=0.15 ad=0.864 as=0.864 pd=6.54 ps=6.54 $ matches mlsp5
Xmlsp6 lp6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=3.35 l=0.15 nf=2 ad=0.971 as=0.971 pd=7.86 ps=7.86 $ twice the leg
Xmlsn6 ln6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=3.35 l=0.15 nf=2 ad=0.971 as=0.971 pd=7.86 ps=7.86 $ matches mlsp6
Xmlsp7 lp7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=3.77 l=0.15 nf=2 ad=1.093 as=1.093 pd=8.7 ps=8.7 $ twice the leg
Xmlsn7 ln7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=3.77 l=0.15 nf=2 ad=1.093 as=1.093 pd=8.7 ps=8.7 $ matches mlsp7

.ends pq_dcell
