* pq_dcell delay cell

.subckt pq_dcell vdd vss inp inn outp outn tail vstat itune vp t1 t2 t3 t4 t5 t6 t7 t1b t2b t3b t4b t5b t6b t7b

* input pair
Xmin1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ short and wide, its gm per fF sets f
Xmin2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ matches min1

* cross-coupled pair for the excess phase
Xmlatch1 outn outp tail vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ as wide as the input pair, so it regenerates
Xmlatch2 outp outn tail vss sky130_fd_pr__nfet_01v8 w=36.0 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ matches mlatch1

* static tail legs on the filtered line
Xmstat0 tail vstat vss vss sky130_fd_pr__nfet_01v8 w=73.58 l=2 nf=8 ad=13.336 as=13.336 pd=94.87 ps=94.87 $ two thirds of the band 0 tail, long for flicker
Xmstat1 tail vstat ss1 vss sky130_fd_pr__nfet_01v8 w=11.44 l=2 nf=2 ad=3.318 as=3.318 pd=24.04 ps=24.04 $ static share of band step 1
Xmstat2 tail vstat ss2 vss sky130_fd_pr__nfet_01v8 w=13.2 l=2 nf=2 ad=3.828 as=3.828 pd=27.56 ps=27.56 $ static share of band step 2
Xmstat3 tail vstat ss3 vss sky130_fd_pr__nfet_01v8 w=15.25 l=2 nf=2 ad=4.422 as=4.422 pd=31.66 ps=31.66 $ static share of band step 3
Xmstat4 tail vstat ss4 vss sky130_fd_pr__nfet_01v8 w=17.6 l=2 nf=2 ad=5.104 as=5.104 pd=36.36 ps=36.36 $ static share of band step 4
Xmstat5 tail vstat ss5 vss sky130_fd_pr__nfet_01v8 w=20.29 l=2 nf=2 ad=5.884 as=5.884 pd=41.74 ps=41.74 $ static share of band step 5
Xmstat6 tail vstat ss6 vss sky130_fd_pr__nfet_01v8 w=23.47 l=2 nf=3 ad=4.538 as=4.538 pd=32.45 ps=32.45 $ static share of band step 6
Xmstat7 tail vstat ss7 vss sky130_fd_pr__nfet_01v8 w=27.13 l=2 nf=3 ad=5.245 as=5.245 pd=37.33 ps=37.33 $ static share of band step 7

* static leg switches
Xmss1 ss1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ drops about 7 mV
Xmss2 ss2 t2 vss vss sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44 $ drops about 7 mV
Xmss3 ss3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=0.15 ad=0.815 as=0.815 pd=6.2 ps=6.2 $ drops about 7 mV
Xmss4 ss4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3.24 l=0.15 ad=0.94 as=0.94 pd=7.06 ps=7.06 $ drops about 7 mV
Xmss5 ss5 t5 vss vss sky130_fd_pr__nfet_01v8 w=3.74 l=0.15 ad=1.085 as=1.085 pd=8.06 ps=8.06 $ drops about 7 mV
Xmss6 ss6 t6 vss vss sky130_fd_pr__nfet_01v8 w=4.32 l=0.15 ad=1.253 as=1.253 pd=9.22 ps=9.22 $ drops about 7 mV
Xmss7 ss7 t7 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ drops about 7 mV

* tune tail legs, degenerated like the tune master
Xmtune0 tail itune st0 vss sky130_fd_pr__nfet_01v8 w=7.44 l=0.3 ad=2.158 as=2.158 pd=15.46 ps=15.46 $ a third of the band 0 tail at vmid, twice the minimum length
Xrtune0 st0 vss vss sky130_fd_pr__res_high_po_0p69 l=3.6 $ 2.5 kohm, the master's drop at this leg's current
Xmtune1 tail itune tt1 vss sky130_fd_pr__nfet_01v8 w=1.16 l=0.3 ad=0.336 as=0.336 pd=2.9 ps=2.9 $ tune share of band step 1
Xrtune1 tr1 vss vss sky130_fd_pr__res_high_po_0p69 l=27.9 $ 15.7 kohm
Xmtune2 tail itune tt2 vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.3 ad=0.386 as=0.386 pd=3.24 ps=3.24 $ tune share of band step 2
Xrtune2 tr2 vss vss sky130_fd_pr__res_high_po_0p69 l=24.0 $ 13.6 kohm
Xmtune3 tail itune tt3 vss sky130_fd_pr__nfet_01v8 w=1.54 l=0.3 ad=0.447 as=0.447 pd=3.66 ps=3.66 $ tune share of band step 3
Xrtune3 tr3 vss vss sky130_fd_pr__res_high_po_0p69 l=20.6 $ 11.7 kohm
Xmtune4 tail itune tt4 vss sky130_fd_pr__nfet_01v8 w=1.78 l=0.3 ad=0.516 as=0.516 pd=4.14 ps=4.14 $ tune share of band step 4
Xrtune4 tr4 vss vss sky130_fd_pr__res_high_po_0p69 l=17.6 $ 10.1 kohm
Xmtune5 tail itune tt5 vss sky130_fd_pr__nfet_01v8 w=2.05 l=0.3 ad=0.594 as=0.594 pd=4.68 ps=4.68 $ tune share of band step 5
Xrtune5 tr5 vss vss sky130_fd_pr__res_high_po_0p69 l=15.1 $ 8.7 kohm
Xmtune6 tail itune tt6 vss sky130_fd_pr__nfet_01v8 w=2.37 l=0.3 ad=0.687 as=0.687 pd=5.32 ps=5.32 $ tune share of band step 6
Xrtune6 tr6 vss vss sky130_fd_pr__res_high_po_0p69 l=12.9 $ 7.5 kohm
Xmtune7 tail itune tt7 vss sky130_fd_pr__nfet_01v8 w=2.74 l=0.3 ad=0.795 as=0.795 pd=6.06 ps=6.06 $ tune share of band step 7
Xrtune7 tr7 vss vss sky130_fd_pr__res_high_po_0p69 l=10.9 $ 6.5 kohm

* tune leg switches, above the degeneration so they add little to it
Xmts1 tt1 t1 tr1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor
Xmts2 tt2 t2 tr2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor
Xmts3 tt3 t3 tr3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor
Xmts4 tt4 t4 tr4 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor
Xmts5 tt5 t5 tr5 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor
Xmts6 tt6 t6 tr6 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor
Xmts7 tt7 t7 tr7 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 250 ohm, taken off its resistor

* loads, base leg and band legs scaled with the tail
Xmloadp0 outp vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16 $ short for low Vt, 0.85 V drop at the full band 0 tail
Xmloadn0 outn vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16 $ matches mloadp0
Xmloadp1 outp vp lp1 vdd sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.316 as=0.316 pd=2.76 ps=2.76 $ tracks tail step 1
Xmloadn1 outn vp ln1 vdd sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.316 as=0.316 pd=2.76 ps=2.76 $ tracks tail step 1
Xmloadp2 outp vp lp2 vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ tracks tail step 2
Xmloadn2 outn vp ln2 vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ tracks tail step 2
Xmloadp3 outp vp lp3 vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ tracks tail step 3
Xmloadn3 outn vp ln3 vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ tracks tail step 3
Xmloadp4 outp vp lp4 vdd sky130_fd_pr__pfet_01v8 w=1.67 l=0.15 ad=0.484 as=0.484 pd=3.92 ps=3.92 $ tracks tail step 4
Xmloadn4 outn vp ln4 vdd sky130_fd_pr__pfet_01v8 w=1.67 l=0.15 ad=0.484 as=0.484 pd=3.92 ps=3.92 $ tracks tail step 4
Xmloadp5 outp vp lp5 vdd sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44 $ tracks tail step 5
Xmloadn5 outn vp ln5 vdd sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44 $ tracks tail step 5
Xmloadp6 outp vp lp6 vdd sky130_fd_pr__pfet_01v8 w=2.23 l=0.15 ad=0.647 as=0.647 pd=5.04 ps=5.04 $ tracks tail step 6
Xmloadn6 outn vp ln6 vdd sky130_fd_pr__pfet_01v8 w=2.23 l=0.15 ad=0.647 as=0.647 pd=5.04 ps=5.04 $ tracks tail step 6
Xmloadp7 outp vp lp7 vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.748 as=0.748 pd=5.74 ps=5.74 $ tracks tail step 7
Xmloadn7 outn vp ln7 vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.748 as=0.748 pd=5.74 ps=5.74 $ tracks tail step 7

* load leg switches, one for each side so that an idle leg pair never bridges outp and outn
Xmlsp1 lp1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 ad=0.632 as=0.632 pd=4.94 ps=4.94 $ twice the leg, about an eighth of its resistance
Xmlsn1 ln1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 ad=0.632 as=0.632 pd=4.94 ps=4.94 $ matches mlsp1
Xmlsp2 lp2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ twice the leg
Xmlsn2 ln2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches mlsp2
Xmlsp3 lp3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ twice the leg
Xmlsn3 ln3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ matches mlsp3
Xmlsp4 lp4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=3.34 l=0.15 ad=0.969 as=0.969 pd=7.26 ps=7.26 $ twice the leg
Xmlsn4 ln4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=3.34 l=0.15 ad=0.969 as=0.969 pd=7.26 ps=7.26 $ matches mlsp4
Xmlsp5 lp5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=3.86 l=0.15 ad=1.119 as=1.119 pd=8.3 ps=8.3 $ twice the leg
Xmlsn5 ln5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=3.86 l=0.15 ad=1.119 as=1.119 pd=8.3 ps=8.3 $ matches mlsp5
Xmlsp6 lp6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=4.46 l=0.15 nf=2 ad=1.293 as=1.293 pd=10.08 ps=10.08 $ twice the leg
Xmlsn6 ln6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=4.46 l=0.15 nf=2 ad=1.293 as=1.293 pd=10.08 ps=10.08 $ matches mlsp6
Xmlsp7 lp7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=5.16 l=0.15 nf=2 ad=1.496 as=1.496 pd=11.48 ps=11.48 $ twice the leg
Xmlsn7 ln7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=5.16 l=0.15 nf=2 ad=1.496 as=1.496 pd=11.48 ps=11.48 $ matches mlsp7

.ends pq_dcell
