* pq_dcell delay cell

.subckt pq_dcell vdd vss inp inn outp outn tail vstat itune vp t1 t2 t3 t4 t5 t6 t7 t1b t2b t3b t4b t5b t6b t7b

* input pair
Xmin1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=73.44 l=0.17 nf=18 ad=11.832 as=11.832 pd=87.4 ps=87.4 $ 1.8 times the tail at the old overdrive, 1.13 times the minimum length: flicker power 2.3 times lower
Xmin2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=73.44 l=0.17 nf=18 ad=11.832 as=11.832 pd=87.4 ps=87.4 $ matches min1

* cross-coupled pair for the excess phase
Xmlatch1 outn outp tail vss sky130_fd_pr__nfet_01v8 w=73.44 l=0.17 nf=18 ad=11.832 as=11.832 pd=87.4 ps=87.4 $ as wide and long as the input pair, so it regenerates
Xmlatch2 outp outn tail vss sky130_fd_pr__nfet_01v8 w=73.44 l=0.17 nf=18 ad=11.832 as=11.832 pd=87.4 ps=87.4 $ matches mlatch1

* static tail legs on the filtered line
Xmstat0 tail vstat vss vss sky130_fd_pr__nfet_01v8 w=157.91 l=2 nf=16 ad=25.759 as=25.759 pd=182.87 ps=182.87 $ three quarters of the band 0 tail, long for flicker
Xmstat1 tail vstat ss1 vss sky130_fd_pr__nfet_01v8 w=19.74 l=2 nf=2 ad=5.725 as=5.725 pd=40.64 ps=40.64 $ static share of band step 1
Xmstat2 tail vstat ss2 vss sky130_fd_pr__nfet_01v8 w=22.21 l=2 nf=3 ad=4.294 as=4.294 pd=30.77 ps=30.77 $ static share of band step 2
Xmstat3 tail vstat ss3 vss sky130_fd_pr__nfet_01v8 w=24.99 l=2 nf=3 ad=4.831 as=4.831 pd=34.48 ps=34.48 $ static share of band step 3
Xmstat4 tail vstat ss4 vss sky130_fd_pr__nfet_01v8 w=28.11 l=2 nf=3 ad=5.435 as=5.435 pd=38.64 ps=38.64 $ static share of band step 4
Xmstat5 tail vstat ss5 vss sky130_fd_pr__nfet_01v8 w=31.61 l=2 nf=4 ad=6.875 as=6.875 pd=49.15 ps=49.15 $ static share of band step 5
Xmstat6 tail vstat ss6 vss sky130_fd_pr__nfet_01v8 w=35.56 l=2 nf=4 ad=7.734 as=7.734 pd=55.08 ps=55.08 $ static share of band step 6
Xmstat7 tail vstat ss7 vss sky130_fd_pr__nfet_01v8 w=40.01 l=2 nf=4 ad=8.702 as=8.702 pd=61.75 ps=61.75 $ static share of band step 7

* static leg switches
Xmss1 ss1 t1 vss vss sky130_fd_pr__nfet_01v8 w=3.22 l=0.15 ad=0.934 as=0.934 pd=7.02 ps=7.02 $ drops about 7 mV
Xmss2 ss2 t2 vss vss sky130_fd_pr__nfet_01v8 w=3.62 l=0.15 ad=1.05 as=1.05 pd=7.82 ps=7.82 $ drops about 7 mV
Xmss3 ss3 t3 vss vss sky130_fd_pr__nfet_01v8 w=4.07 l=0.15 ad=1.18 as=1.18 pd=8.72 ps=8.72 $ drops about 7 mV
Xmss4 ss4 t4 vss vss sky130_fd_pr__nfet_01v8 w=4.58 l=0.15 ad=1.328 as=1.328 pd=9.74 ps=9.74 $ drops about 7 mV
Xmss5 ss5 t5 vss vss sky130_fd_pr__nfet_01v8 w=5.16 l=0.15 ad=1.496 as=1.496 pd=10.9 ps=10.9 $ drops about 7 mV
Xmss6 ss6 t6 vss vss sky130_fd_pr__nfet_01v8 w=5.79 l=0.15 ad=1.679 as=1.679 pd=12.16 ps=12.16 $ drops about 7 mV
Xmss7 ss7 t7 vss vss sky130_fd_pr__nfet_01v8 w=6.52 l=0.15 ad=1.891 as=1.891 pd=13.62 ps=13.62 $ drops about 7 mV

* tune tail legs, degenerated like the tune master
Xmtune0 tail itune st0 vss sky130_fd_pr__nfet_01v8 w=10.65 l=0.3 nf=2 ad=3.088 as=3.088 pd=22.46 ps=22.46 $ a quarter of the band 0 tail at vmid, twice the minimum length
Xrtune0 st0 vss vss sky130_fd_pr__res_high_po_0p69 l=0.63 $ 0.86 kohm, the master's drop at this leg's current
Xmtune1 tail itune tt1 vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.3 ad=0.389 as=0.389 pd=3.26 ps=3.26 $ tune share of band step 1
Xrtune1 tr1 vss vss sky130_fd_pr__res_high_po_0p69 l=11.38 $ 6.69 kohm
Xmtune2 tail itune tt2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ tune share of band step 2
Xrtune2 tr2 vss vss sky130_fd_pr__res_high_po_0p69 l=10.02 $ 5.96 kohm
Xmtune3 tail itune tt3 vss sky130_fd_pr__nfet_01v8 w=1.69 l=0.3 ad=0.49 as=0.49 pd=3.96 ps=3.96 $ tune share of band step 3
Xrtune3 tr3 vss vss sky130_fd_pr__res_high_po_0p69 l=8.75 $ 5.27 kohm
Xmtune4 tail itune tt4 vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.3 ad=0.548 as=0.548 pd=4.36 ps=4.36 $ tune share of band step 4
Xrtune4 tr4 vss vss sky130_fd_pr__res_high_po_0p69 l=7.69 $ 4.69 kohm
Xmtune5 tail itune tt5 vss sky130_fd_pr__nfet_01v8 w=2.13 l=0.3 ad=0.618 as=0.618 pd=4.84 ps=4.84 $ tune share of band step 5
Xrtune5 tr5 vss vss sky130_fd_pr__res_high_po_0p69 l=6.68 $ 4.14 kohm
Xmtune6 tail itune tt6 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ tune share of band step 6
Xrtune6 tr6 vss vss sky130_fd_pr__res_high_po_0p69 l=5.78 $ 3.66 kohm
Xmtune7 tail itune tt7 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.3 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ tune share of band step 7
Xrtune7 tr7 vss vss sky130_fd_pr__res_high_po_0p69 l=5 $ 3.23 kohm

* tune leg switches, above the degeneration so they add little to it
Xmts1 tt1 t1 tr1 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts2 tt2 t2 tr2 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts3 tt3 t3 tr3 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts4 tt4 t4 tr4 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts5 tt5 t5 tr5 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts6 tt6 t6 tr6 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts7 tt7 t7 tr7 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor

* loads, base leg and band legs scaled with the tail
Xmloadp0 outp vp vdd vdd sky130_fd_pr__pfet_01v8 w=13.356 l=0.15 nf=4 ad=2.905 as=2.905 pd=21.77 ps=21.77 $ short for low Vt, 0.85 V drop at the full band 0 tail
Xmloadn0 outn vp vdd vdd sky130_fd_pr__pfet_01v8 w=13.356 l=0.15 nf=4 ad=2.905 as=2.905 pd=21.77 ps=21.77 $ matches mloadp0
Xmloadp1 outp vp lp1 vdd sky130_fd_pr__pfet_01v8 w=1.672 l=0.15 ad=0.485 as=0.485 pd=3.92 ps=3.92 $ tracks tail step 1
Xmloadn1 outn vp ln1 vdd sky130_fd_pr__pfet_01v8 w=1.672 l=0.15 ad=0.485 as=0.485 pd=3.92 ps=3.92 $ tracks tail step 1
Xmloadp2 outp vp lp2 vdd sky130_fd_pr__pfet_01v8 w=1.881 l=0.15 ad=0.545 as=0.545 pd=4.34 ps=4.34 $ tracks tail step 2
Xmloadn2 outn vp ln2 vdd sky130_fd_pr__pfet_01v8 w=1.881 l=0.15 ad=0.545 as=0.545 pd=4.34 ps=4.34 $ tracks tail step 2
Xmloadp3 outp vp lp3 vdd sky130_fd_pr__pfet_01v8 w=2.115 l=0.15 ad=0.613 as=0.613 pd=4.81 ps=4.81 $ tracks tail step 3
Xmloadn3 outn vp ln3 vdd sky130_fd_pr__pfet_01v8 w=2.115 l=0.15 ad=0.613 as=0.613 pd=4.81 ps=4.81 $ tracks tail step 3
Xmloadp4 outp vp lp4 vdd sky130_fd_pr__pfet_01v8 w=2.38 l=0.15 ad=0.69 as=0.69 pd=5.34 ps=5.34 $ tracks tail step 4
Xmloadn4 outn vp ln4 vdd sky130_fd_pr__pfet_01v8 w=2.38 l=0.15 ad=0.69 as=0.69 pd=5.34 ps=5.34 $ tracks tail step 4
Xmloadp5 outp vp lp5 vdd sky130_fd_pr__pfet_01v8 w=2.678 l=0.15 ad=0.777 as=0.777 pd=5.94 ps=5.94 $ tracks tail step 5
Xmloadn5 outn vp ln5 vdd sky130_fd_pr__pfet_01v8 w=2.678 l=0.15 ad=0.777 as=0.777 pd=5.94 ps=5.94 $ tracks tail step 5
Xmloadp6 outp vp lp6 vdd sky130_fd_pr__pfet_01v8 w=3.013 l=0.15 ad=0.874 as=0.874 pd=6.61 ps=6.61 $ tracks tail step 6
Xmloadn6 outn vp ln6 vdd sky130_fd_pr__pfet_01v8 w=3.013 l=0.15 ad=0.874 as=0.874 pd=6.61 ps=6.61 $ tracks tail step 6
Xmloadp7 outp vp lp7 vdd sky130_fd_pr__pfet_01v8 w=3.389 l=0.15 ad=0.983 as=0.983 pd=7.36 ps=7.36 $ tracks tail step 7
Xmloadn7 outn vp ln7 vdd sky130_fd_pr__pfet_01v8 w=3.389 l=0.15 ad=0.983 as=0.983 pd=7.36 ps=7.36 $ tracks tail step 7

* load leg switches, one for each side so that an idle leg pair never bridges outp and outn
Xmlsp1 lp1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=3.35 l=0.15 ad=0.971 as=0.971 pd=7.28 ps=7.28 $ twice the leg, about an eighth of its resistance
Xmlsn1 ln1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=3.35 l=0.15 ad=0.971 as=0.971 pd=7.28 ps=7.28 $ matches mlsp1
Xmlsp2 lp2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.76 l=0.15 ad=1.09 as=1.09 pd=8.1 ps=8.1 $ twice the leg
Xmlsn2 ln2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.76 l=0.15 ad=1.09 as=1.09 pd=8.1 ps=8.1 $ matches mlsp2
Xmlsp3 lp3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=4.23 l=0.15 ad=1.227 as=1.227 pd=9.04 ps=9.04 $ twice the leg
Xmlsn3 ln3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=4.23 l=0.15 ad=1.227 as=1.227 pd=9.04 ps=9.04 $ matches mlsp3
Xmlsp4 lp4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08 $ twice the leg
Xmlsn4 ln4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08 $ matches mlsp4
Xmlsp5 lp5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=5.36 l=0.15 ad=1.554 as=1.554 pd=11.3 ps=11.3 $ twice the leg
Xmlsn5 ln5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=5.36 l=0.15 ad=1.554 as=1.554 pd=11.3 ps=11.3 $ matches mlsp5
Xmlsp6 lp6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=6.03 l=0.15 nf=2 ad=1.749 as=1.749 pd=13.22 ps=13.22 $ twice the leg
Xmlsn6 ln6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=6.03 l=0.15 nf=2 ad=1.749 as=1.749 pd=13.22 ps=13.22 $ matches mlsp6
Xmlsp7 lp7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=6.79 l=0.15 nf=2 ad=1.969 as=1.969 pd=14.74 ps=14.74 $ twice the leg
Xmlsn7 ln7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=6.79 l=0.15 nf=2 ad=1.969 as=1.969 pd=14.74 ps=14.74 $ matches mlsp7

.ends pq_dcell
