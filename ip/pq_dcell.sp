* pq_dcell delay cell

.subckt pq_dcell vdd vss inp inn outp outn tail vstat itune vp t1 t2 t3 t4 t5 t6 t7 t1b t2b t3b t4b t5b t6b t7b

* input pair
Xmin1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=82.08 l=0.18 nf=18 ad=13.224 as=13.224 pd=97 ps=97 $ 1.9 times the tail at the old overdrive, 1.2 times the minimum length: flicker power 2.7 times lower
Xmin2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=82.08 l=0.18 nf=18 ad=13.224 as=13.224 pd=97 ps=97 $ matches min1

* cross-coupled pair for the excess phase
Xmlatch1 outn outp tail vss sky130_fd_pr__nfet_01v8 w=82.08 l=0.18 nf=18 ad=13.224 as=13.224 pd=97 ps=97 $ as wide and long as the input pair, so it regenerates
Xmlatch2 outp outn tail vss sky130_fd_pr__nfet_01v8 w=82.08 l=0.18 nf=18 ad=13.224 as=13.224 pd=97 ps=97 $ matches mlatch1

* static tail legs on the filtered line
Xmstat0 tail vstat vss vss sky130_fd_pr__nfet_01v8 w=166.68 l=2 nf=16 ad=27.19 as=27.19 pd=192.73 ps=192.73 $ three quarters of the band 0 tail, long for flicker
Xmstat1 tail vstat ss1 vss sky130_fd_pr__nfet_01v8 w=20.84 l=2 nf=2 ad=6.044 as=6.044 pd=42.84 ps=42.84 $ static share of band step 1
Xmstat2 tail vstat ss2 vss sky130_fd_pr__nfet_01v8 w=23.45 l=2 nf=3 ad=4.534 as=4.534 pd=32.43 ps=32.43 $ static share of band step 2
Xmstat3 tail vstat ss3 vss sky130_fd_pr__nfet_01v8 w=26.38 l=2 nf=3 ad=5.1 as=5.1 pd=36.33 ps=36.33 $ static share of band step 3
Xmstat4 tail vstat ss4 vss sky130_fd_pr__nfet_01v8 w=29.67 l=2 nf=3 ad=5.736 as=5.736 pd=40.72 ps=40.72 $ static share of band step 4
Xmstat5 tail vstat ss5 vss sky130_fd_pr__nfet_01v8 w=33.37 l=2 nf=4 ad=7.258 as=7.258 pd=51.79 ps=51.79 $ static share of band step 5
Xmstat6 tail vstat ss6 vss sky130_fd_pr__nfet_01v8 w=37.53 l=2 nf=4 ad=8.163 as=8.163 pd=58.03 ps=58.03 $ static share of band step 6
Xmstat7 tail vstat ss7 vss sky130_fd_pr__nfet_01v8 w=42.24 l=2 nf=5 ad=7.35 as=7.35 pd=52.43 ps=52.43 $ static share of band step 7

* static leg switches
Xmss1 ss1 t1 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ drops about 7 mV
Xmss2 ss2 t2 vss vss sky130_fd_pr__nfet_01v8 w=3.83 l=0.15 ad=1.111 as=1.111 pd=8.24 ps=8.24 $ drops about 7 mV
Xmss3 ss3 t3 vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ drops about 7 mV
Xmss4 ss4 t4 vss vss sky130_fd_pr__nfet_01v8 w=4.83 l=0.15 ad=1.401 as=1.401 pd=10.24 ps=10.24 $ drops about 7 mV
Xmss5 ss5 t5 vss vss sky130_fd_pr__nfet_01v8 w=5.45 l=0.15 ad=1.581 as=1.581 pd=11.48 ps=11.48 $ drops about 7 mV
Xmss6 ss6 t6 vss vss sky130_fd_pr__nfet_01v8 w=6.11 l=0.15 ad=1.772 as=1.772 pd=12.8 ps=12.8 $ drops about 7 mV
Xmss7 ss7 t7 vss vss sky130_fd_pr__nfet_01v8 w=6.88 l=0.15 ad=1.995 as=1.995 pd=14.34 ps=14.34 $ drops about 7 mV

* tune tail legs, degenerated like the tune master
Xmtune0 tail itune st0 vss sky130_fd_pr__nfet_01v8 w=11.24 l=0.3 nf=2 ad=3.26 as=3.26 pd=23.64 ps=23.64 $ a quarter of the band 0 tail at vmid, twice the minimum length
Xrtune0 st0 vss vss sky130_fd_pr__res_high_po_0p69 l=0.54 $ 0.82 kohm, the master's drop at this leg's current
Xmtune1 tail itune tt1 vss sky130_fd_pr__nfet_01v8 w=1.41 l=0.3 ad=0.409 as=0.409 pd=3.4 ps=3.4 $ tune share of band step 1
Xrtune1 tr1 vss vss sky130_fd_pr__res_high_po_0p69 l=10.75 $ 6.35 kohm
Xmtune2 tail itune tt2 vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.3 ad=0.458 as=0.458 pd=3.74 ps=3.74 $ tune share of band step 2
Xrtune2 tr2 vss vss sky130_fd_pr__res_high_po_0p69 l=9.45 $ 5.65 kohm
Xmtune3 tail itune tt3 vss sky130_fd_pr__nfet_01v8 w=1.78 l=0.3 ad=0.516 as=0.516 pd=4.14 ps=4.14 $ tune share of band step 3
Xrtune3 tr3 vss vss sky130_fd_pr__res_high_po_0p69 l=8.24 $ 4.99 kohm
Xmtune4 tail itune tt4 vss sky130_fd_pr__nfet_01v8 w=1.99 l=0.3 ad=0.577 as=0.577 pd=4.56 ps=4.56 $ tune share of band step 4
Xrtune4 tr4 vss vss sky130_fd_pr__res_high_po_0p69 l=7.24 $ 4.45 kohm
Xmtune5 tail itune tt5 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.3 ad=0.652 as=0.652 pd=5.08 ps=5.08 $ tune share of band step 5
Xrtune5 tr5 vss vss sky130_fd_pr__res_high_po_0p69 l=6.25 $ 3.91 kohm
Xmtune6 tail itune tt6 vss sky130_fd_pr__nfet_01v8 w=2.54 l=0.3 ad=0.737 as=0.737 pd=5.66 ps=5.66 $ tune share of band step 6
Xrtune6 tr6 vss vss sky130_fd_pr__res_high_po_0p69 l=5.39 $ 3.45 kohm
Xmtune7 tail itune tt7 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.3 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ tune share of band step 7
Xrtune7 tr7 vss vss sky130_fd_pr__res_high_po_0p69 l=4.66 $ 3.05 kohm

* tune leg switches, above the degeneration so they add little to it
Xmts1 tt1 t1 tr1 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts2 tt2 t2 tr2 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts3 tt3 t3 tr3 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts4 tt4 t4 tr4 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts5 tt5 t5 tr5 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts6 tt6 t6 tr6 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor
Xmts7 tt7 t7 tr7 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ about 175 ohm, taken off its resistor

* loads, base leg and band legs scaled with the tail
Xmloadp0 outp vp vdd vdd sky130_fd_pr__pfet_01v8 w=14.098 l=0.15 nf=4 ad=3.066 as=3.066 pd=22.89 ps=22.89 $ short for low Vt, 0.85 V drop at the full band 0 tail
Xmloadn0 outn vp vdd vdd sky130_fd_pr__pfet_01v8 w=14.098 l=0.15 nf=4 ad=3.066 as=3.066 pd=22.89 ps=22.89 $ matches mloadp0
Xmloadp1 outp vp lp1 vdd sky130_fd_pr__pfet_01v8 w=1.765 l=0.15 ad=0.512 as=0.512 pd=4.11 ps=4.11 $ tracks tail step 1
Xmloadn1 outn vp ln1 vdd sky130_fd_pr__pfet_01v8 w=1.765 l=0.15 ad=0.512 as=0.512 pd=4.11 ps=4.11 $ tracks tail step 1
Xmloadp2 outp vp lp2 vdd sky130_fd_pr__pfet_01v8 w=1.985 l=0.15 ad=0.576 as=0.576 pd=4.55 ps=4.55 $ tracks tail step 2
Xmloadn2 outn vp ln2 vdd sky130_fd_pr__pfet_01v8 w=1.985 l=0.15 ad=0.576 as=0.576 pd=4.55 ps=4.55 $ tracks tail step 2
Xmloadp3 outp vp lp3 vdd sky130_fd_pr__pfet_01v8 w=2.232 l=0.15 ad=0.647 as=0.647 pd=5.04 ps=5.04 $ tracks tail step 3
Xmloadn3 outn vp ln3 vdd sky130_fd_pr__pfet_01v8 w=2.232 l=0.15 ad=0.647 as=0.647 pd=5.04 ps=5.04 $ tracks tail step 3
Xmloadp4 outp vp lp4 vdd sky130_fd_pr__pfet_01v8 w=2.512 l=0.15 ad=0.728 as=0.728 pd=5.6 ps=5.6 $ tracks tail step 4
Xmloadn4 outn vp ln4 vdd sky130_fd_pr__pfet_01v8 w=2.512 l=0.15 ad=0.728 as=0.728 pd=5.6 ps=5.6 $ tracks tail step 4
Xmloadp5 outp vp lp5 vdd sky130_fd_pr__pfet_01v8 w=2.827 l=0.15 ad=0.82 as=0.82 pd=6.23 ps=6.23 $ tracks tail step 5
Xmloadn5 outn vp ln5 vdd sky130_fd_pr__pfet_01v8 w=2.827 l=0.15 ad=0.82 as=0.82 pd=6.23 ps=6.23 $ tracks tail step 5
Xmloadp6 outp vp lp6 vdd sky130_fd_pr__pfet_01v8 w=3.181 l=0.15 ad=0.922 as=0.922 pd=6.94 ps=6.94 $ tracks tail step 6
Xmloadn6 outn vp ln6 vdd sky130_fd_pr__pfet_01v8 w=3.181 l=0.15 ad=0.922 as=0.922 pd=6.94 ps=6.94 $ tracks tail step 6
Xmloadp7 outp vp lp7 vdd sky130_fd_pr__pfet_01v8 w=3.578 l=0.15 ad=1.038 as=1.038 pd=7.74 ps=7.74 $ tracks tail step 7
Xmloadn7 outn vp ln7 vdd sky130_fd_pr__pfet_01v8 w=3.578 l=0.15 ad=1.038 as=1.038 pd=7.74 ps=7.74 $ tracks tail step 7

* load leg switches, one for each side so that an idle leg pair never bridges outp and outn
Xmlsp1 lp1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=3.53 l=0.15 ad=1.024 as=1.024 pd=7.64 ps=7.64 $ twice the leg, about an eighth of its resistance
Xmlsn1 ln1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=3.53 l=0.15 ad=1.024 as=1.024 pd=7.64 ps=7.64 $ matches mlsp1
Xmlsp2 lp2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.97 l=0.15 ad=1.151 as=1.151 pd=8.52 ps=8.52 $ twice the leg
Xmlsn2 ln2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.97 l=0.15 ad=1.151 as=1.151 pd=8.52 ps=8.52 $ matches mlsp2
Xmlsp3 lp3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=4.46 l=0.15 ad=1.293 as=1.293 pd=9.5 ps=9.5 $ twice the leg
Xmlsn3 ln3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=4.46 l=0.15 ad=1.293 as=1.293 pd=9.5 ps=9.5 $ matches mlsp3
Xmlsp4 lp4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=5.02 l=0.15 ad=1.456 as=1.456 pd=10.62 ps=10.62 $ twice the leg
Xmlsn4 ln4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=5.02 l=0.15 ad=1.456 as=1.456 pd=10.62 ps=10.62 $ matches mlsp4
Xmlsp5 lp5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=5.66 l=0.15 ad=1.641 as=1.641 pd=11.9 ps=11.9 $ twice the leg
Xmlsn5 ln5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=5.66 l=0.15 ad=1.641 as=1.641 pd=11.9 ps=11.9 $ matches mlsp5
Xmlsp6 lp6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=6.37 l=0.15 nf=2 ad=1.847 as=1.847 pd=13.9 ps=13.9 $ twice the leg
Xmlsn6 ln6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=6.37 l=0.15 nf=2 ad=1.847 as=1.847 pd=13.9 ps=13.9 $ matches mlsp6
Xmlsp7 lp7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=7.16 l=0.15 nf=2 ad=2.076 as=2.076 pd=15.48 ps=15.48 $ twice the leg
Xmlsn7 ln7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=7.16 l=0.15 nf=2 ad=2.076 as=2.076 pd=15.48 ps=15.48 $ matches mlsp7

.ends pq_dcell
