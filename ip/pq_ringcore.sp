* pq_ringcore quadrature ring core

.subckt pq_ringcore vdd vss itune band0 band1 band2 trima0 trima1 trima2 trima3 trima4 trimb0 trimb1 trimb2 trimb3 trimb4 ip in qp qn

* band decoder
Xdecode vdd vss band0 band1 band2 t1 t2 t3 t4 t5 t6 t7 t1b t2b t3b t4b t5b t6b t7b pq_banddec

* ring, the Q outputs crossed back into cell a
Xcella vdd vss qn qp ip in taila vstat itune vp t1 t2 t3 t4 t5 t6 t7 t1b t2b t3b t4b t5b t6b t7b pq_dcell
Xcellb vdd vss ip in qp qn tailb vstat itune vp t1 t2 t3 t4 t5 t6 t7 t1b t2b t3b t4b t5b t6b t7b pq_dcell

* tail trims, one for each cell
Xtrima vdd vss vstat taila trima0 trima1 trima2 trima3 trima4 pq_trimdac
Xtrimb vdd vss vstat tailb trimb0 trimb1 trimb2 trimb3 trimb4 pq_trimdac

* tune master, degenerated like every tune leg
Xmtune itune itune stm vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 times the old master at 1.5 times itune, twice the minimum length
Xrtune stm vss vss sky130_fd_pr__res_high_po_0p69 l=3.27 $ 2.3 kohm, 0.12 V at 54 uA, about as much as the tuning pole allows

* static master, fed from the supply through a resistor
Xrstat vdd vsm vss sky130_fd_pr__res_high_po_0p35 l=30.5 $ 35 kohm sets about 30 uA
Xmstat vsm vsm vss vss sky130_fd_pr__nfet_01v8 w=11.0 l=2 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16 $ same length as the static legs, so they mirror it over the corners

* static line filter, 1 Mohm and 20 pF
Xrfs1 vsm fs1 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfs2 fs1 fs2 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfs3 fs2 fs3 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfs4 fs3 fs4 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfs5 fs4 fs5 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfs6 fs5 fs6 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfs7 fs6 fs7 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfs8 fs7 vstat vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xmcs1 vss vstat vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, about 3.3 pF
Xmcs2 vss vstat vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, about 3.3 pF
Xmcs3 vss vstat vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, about 3.3 pF
Xmcs4 vss vstat vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, about 3.3 pF
Xmcs5 vss vstat vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, about 3.3 pF
Xmcs6 vss vstat vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, about 3.3 pF
Xmbsn vsm bypass vstat vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges the line in well under the bypass time
Xmbsp vsm bypassb vstat vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pairs with mbsn

* swing reference, filtered at about 16 kHz by 1 Mohm and 10 pF
Xrswing vdd vrefd vss sky130_fd_pr__res_high_po_0p35 l=23.5 $ upper divider leg, 27 kohm, so the bypass charges the filter capacitor in about 0.15 us
Xrbase vrefd vss vss sky130_fd_pr__res_high_po_0p35 l=26 $ lower divider leg
Xrfr1 vrefd fr1 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfr2 fr1 fr2 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfr3 fr2 fr3 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfr4 fr3 fr4 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfr5 fr4 fr5 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfr6 fr5 fr6 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfr7 fr6 fr7 vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xrfr8 fr7 vref vss sky130_fd_pr__res_high_po_0p35 l=110 $ one of eight in series
Xmcr1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, about 3.3 pF
Xmcr2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, about 3.3 pF
Xmcr3 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, about 3.3 pF
Xmbrn vrefd bypass vref vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, because its PMOS partner is off near 0.9 V at ss and -40 C
Xmbrp vrefd bypassb vref vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pairs with mbrn

* time the filters' start-up bypass
Xrt1 vdd st1 vss sky130_fd_pr__res_high_po_0p35 l=120 $ one of five in series, 0.69 Mohm with ct releases the bypass 1.1 to 2.5 us after the supply
Xrt2 st1 st2 vss sky130_fd_pr__res_high_po_0p35 l=120 $ one of five in series, 0.69 Mohm with ct releases the bypass 1.1 to 2.5 us after the supply
Xrt3 st2 st3 vss sky130_fd_pr__res_high_po_0p35 l=120 $ one of five in series, 0.69 Mohm with ct releases the bypass 1.1 to 2.5 us after the supply
Xrt4 st3 st4 vss sky130_fd_pr__res_high_po_0p35 l=120 $ one of five in series, 0.69 Mohm with ct releases the bypass 1.1 to 2.5 us after the supply
Xrt5 st4 settle vss sky130_fd_pr__res_high_po_0p35 l=120 $ one of five in series, 0.69 Mohm with ct releases the bypass 1.1 to 2.5 us after the supply
Xct settle vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF
Xmip1 bypass settle vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up, trips near 0.85 V
Xmin1 bypass settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down
Xmip2 bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xmin2 bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* replica half-cell at full scale, input held on
Xmrepin rep vdd reptail vss sky130_fd_pr__nfet_01v8 w=31.05 l=0.15 nf=12 ad=5.253 as=5.253 pd=40.28 ps=40.28 $ the old input device scaled with the tail, only passes the tail, kept small for the rep pole
Xmrstat0 reptail vstat vss vss sky130_fd_pr__nfet_01v8 w=302.66 l=4 nf=24 ad=47.543 as=47.543 pd=335.42 ps=335.42 $ static base leg, twice a cell's length and width for half its relative flicker power
Xmrstat1 reptail vstat rss1 vss sky130_fd_pr__nfet_01v8 w=18.92 l=2 nf=2 ad=5.487 as=5.487 pd=39 ps=39 $ static band step 1, as a cell's
Xmrstat2 reptail vstat rss2 vss sky130_fd_pr__nfet_01v8 w=21.29 l=2 nf=3 ad=4.116 as=4.116 pd=29.55 ps=29.55 $ static band step 2, as a cell's
Xmrstat3 reptail vstat rss3 vss sky130_fd_pr__nfet_01v8 w=23.95 l=2 nf=3 ad=4.63 as=4.63 pd=33.09 ps=33.09 $ static band step 3, as a cell's
Xmrstat4 reptail vstat rss4 vss sky130_fd_pr__nfet_01v8 w=26.94 l=2 nf=3 ad=5.208 as=5.208 pd=37.08 ps=37.08 $ static band step 4, as a cell's
Xmrstat5 reptail vstat rss5 vss sky130_fd_pr__nfet_01v8 w=30.29 l=2 nf=3 ad=5.856 as=5.856 pd=41.55 ps=41.55 $ static band step 5, as a cell's
Xmrstat6 reptail vstat rss6 vss sky130_fd_pr__nfet_01v8 w=34.08 l=2 nf=4 ad=7.412 as=7.412 pd=52.86 ps=52.86 $ static band step 6, as a cell's
Xmrstat7 reptail vstat rss7 vss sky130_fd_pr__nfet_01v8 w=38.35 l=2 nf=4 ad=8.341 as=8.341 pd=59.27 ps=59.27 $ static band step 7, as a cell's
Xmrss1 rss1 t1 vss vss sky130_fd_pr__nfet_01v8 w=3.09 l=0.15 ad=0.896 as=0.896 pd=6.76 ps=6.76 $ as a cell's switch
Xmrss2 rss2 t2 vss vss sky130_fd_pr__nfet_01v8 w=3.47 l=0.15 ad=1.006 as=1.006 pd=7.52 ps=7.52 $ as a cell's switch
Xmrss3 rss3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ as a cell's switch
Xmrss4 rss4 t4 vss vss sky130_fd_pr__nfet_01v8 w=4.39 l=0.15 ad=1.273 as=1.273 pd=9.36 ps=9.36 $ as a cell's switch
Xmrss5 rss5 t5 vss vss sky130_fd_pr__nfet_01v8 w=4.95 l=0.15 ad=1.435 as=1.435 pd=10.48 ps=10.48 $ as a cell's switch
Xmrss6 rss6 t6 vss vss sky130_fd_pr__nfet_01v8 w=5.55 l=0.15 ad=1.609 as=1.609 pd=11.68 ps=11.68 $ as a cell's switch
Xmrss7 rss7 t7 vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.15 ad=1.812 as=1.812 pd=13.08 ps=13.08 $ as a cell's switch
Xmrtune0 reptail itune rst0 vss sky130_fd_pr__nfet_01v8 w=10.21 l=0.3 nf=2 ad=2.961 as=2.961 pd=21.58 ps=21.58 $ tune base leg, as a cell's
Xrrtune0 rst0 vss vss sky130_fd_pr__res_high_po_0p69 l=0.69 $ as a cell's resistor
Xmrtune1 reptail itune rtt1 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.3 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ tune band step 1, as a cell's
Xmrts1 rtt1 t1 rtr1 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune1 rtr1 vss vss sky130_fd_pr__res_high_po_0p69 l=11.97 $ as a cell's resistor
Xmrtune2 reptail itune rtt2 vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.3 ad=0.418 as=0.418 pd=3.46 ps=3.46 $ tune band step 2, as a cell's
Xmrts2 rtt2 t2 rtr2 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune2 rtr2 vss vss sky130_fd_pr__res_high_po_0p69 l=10.5 $ as a cell's resistor
Xmrtune3 reptail itune rtt3 vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.3 ad=0.47 as=0.47 pd=3.82 ps=3.82 $ tune band step 3, as a cell's
Xmrts3 rtt3 t3 rtr3 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune3 rtr3 vss vss sky130_fd_pr__res_high_po_0p69 l=9.19 $ as a cell's resistor
Xmrtune4 reptail itune rtt4 vss sky130_fd_pr__nfet_01v8 w=1.81 l=0.3 ad=0.525 as=0.525 pd=4.2 ps=4.2 $ tune band step 4, as a cell's
Xmrts4 rtt4 t4 rtr4 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune4 rtr4 vss vss sky130_fd_pr__res_high_po_0p69 l=8.09 $ as a cell's resistor
Xmrtune5 reptail itune rtt5 vss sky130_fd_pr__nfet_01v8 w=2.04 l=0.3 ad=0.592 as=0.592 pd=4.66 ps=4.66 $ tune band step 5, as a cell's
Xmrts5 rtt5 t5 rtr5 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune5 rtr5 vss vss sky130_fd_pr__res_high_po_0p69 l=7.03 $ as a cell's resistor
Xmrtune6 reptail itune rtt6 vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.3 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ tune band step 6, as a cell's
Xmrts6 rtt6 t6 rtr6 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune6 rtr6 vss vss sky130_fd_pr__res_high_po_0p69 l=6.09 $ as a cell's resistor
Xmrtune7 reptail itune rtt7 vss sky130_fd_pr__nfet_01v8 w=2.59 l=0.3 ad=0.751 as=0.751 pd=5.76 ps=5.76 $ tune band step 7, as a cell's
Xmrts7 rtt7 t7 rtr7 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune7 rtr7 vss vss sky130_fd_pr__res_high_po_0p69 l=5.26 $ as a cell's resistor
Xmrload0 rep vp vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 nf=4 ad=2.784 as=2.784 pd=20.94 ps=20.94 $ base load leg, as a cell's
Xmrload1 rep vp rls1 vdd sky130_fd_pr__pfet_01v8 w=1.603 l=0.15 ad=0.465 as=0.465 pd=3.79 ps=3.79 $ load band step 1, as a cell's
Xmrls1 rls1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=3.21 l=0.15 ad=0.931 as=0.931 pd=7 ps=7 $ as a cell's switch
Xmrload2 rep vp rls2 vdd sky130_fd_pr__pfet_01v8 w=1.803 l=0.15 ad=0.523 as=0.523 pd=4.19 ps=4.19 $ load band step 2, as a cell's
Xmrls2 rls2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.61 l=0.15 ad=1.047 as=1.047 pd=7.8 ps=7.8 $ as a cell's switch
Xmrload3 rep vp rls3 vdd sky130_fd_pr__pfet_01v8 w=2.027 l=0.15 ad=0.588 as=0.588 pd=4.63 ps=4.63 $ load band step 3, as a cell's
Xmrls3 rls3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 ad=1.174 as=1.174 pd=8.68 ps=8.68 $ as a cell's switch
Xmrload4 rep vp rls4 vdd sky130_fd_pr__pfet_01v8 w=2.28 l=0.15 ad=0.661 as=0.661 pd=5.14 ps=5.14 $ load band step 4, as a cell's
Xmrls4 rls4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=4.55 l=0.15 ad=1.319 as=1.319 pd=9.68 ps=9.68 $ as a cell's switch
Xmrload5 rep vp rls5 vdd sky130_fd_pr__pfet_01v8 w=2.567 l=0.15 ad=0.744 as=0.744 pd=5.71 ps=5.71 $ load band step 5, as a cell's
Xmrls5 rls5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=5.14 l=0.15 ad=1.491 as=1.491 pd=10.86 ps=10.86 $ as a cell's switch
Xmrload6 rep vp rls6 vdd sky130_fd_pr__pfet_01v8 w=2.888 l=0.15 ad=0.838 as=0.838 pd=6.36 ps=6.36 $ load band step 6, as a cell's
Xmrls6 rls6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=5.78 l=0.15 nf=2 ad=1.676 as=1.676 pd=12.72 ps=12.72 $ as a cell's switch
Xmrload7 rep vp rls7 vdd sky130_fd_pr__pfet_01v8 w=3.248 l=0.15 ad=0.942 as=0.942 pd=7.08 ps=7.08 $ load band step 7, as a cell's
Xmrls7 rls7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=2 ad=1.885 as=1.885 pd=14.16 ps=14.16 $ as a cell's switch
Xmrtrim reptail vstat rtrim vss sky130_fd_pr__nfet_01v8 w=17.08 l=2 ad=4.953 as=4.953 pd=34.74 ps=34.74 $ the trim DAC's mid code
Xmrtrimsw rtrim vdd vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ held on, as the DAC's bit 4 switch

* error amplifier, vp rises with rep
Xmotaa otad rep otat vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ large for flicker, gm for the replica loop at 40 uA a side
Xmotab vp vref otat vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ matches motaa
Xmotapd otad otad vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ short enough to keep its pole far above the loop's
Xmotapm vp otad vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches motapd
Xmotat otat vstat vss vss sky130_fd_pr__nfet_01v8 w=29.3 l=2 nf=3 ad=5.665 as=5.665 pd=40.23 ps=40.23 $ 80 uA from the static line

* replica loop compensation, its zero under the rep and mirror poles
Xrzvp vp zvp vss sky130_fd_pr__res_high_po_1p41 l=2.8 $ 1.05 kohm
Xmcvp vdd zvp vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ gate capacitor, about 1 pF

.ends pq_ringcore
