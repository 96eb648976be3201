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
Xmtune itune itune stm vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.3 ad=0.774 as=0.774 pd=5.92 ps=5.92 $ twice the minimum length, narrow so itune carries little gate load
Xrtune stm vss vss sky130_fd_pr__res_high_po_0p69 l=11.7 $ 6.9 kohm, 0.25 V at 36 uA cuts the mirror's flicker about fourfold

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

* swing reference, filtered like the static line
Xrswing vdd vrefd vss sky130_fd_pr__res_high_po_0p35 l=47 $ upper divider leg
Xrbase vrefd vss vss sky130_fd_pr__res_high_po_0p35 l=52 $ lower divider leg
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
Xmbrn vrefd bypass vref vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the divider settles the capacitor through it
Xmbrp vrefd bypassb vref vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pairs with mbrn

* time the filters' start-up bypass
Xrt1 vdd st1 vss sky130_fd_pr__res_high_po_0p35 l=120 $ one of five in series, 0.69 Mohm with ct for a 2.7 us ramp
Xrt2 st1 st2 vss sky130_fd_pr__res_high_po_0p35 l=120 $ one of five in series, 0.69 Mohm with ct for a 2.7 us ramp
Xrt3 st2 st3 vss sky130_fd_pr__res_high_po_0p35 l=120 $ one of five in series, 0.69 Mohm with ct for a 2.7 us ramp
Xrt4 st3 st4 vss sky130_fd_pr__res_high_po_0p35 l=120 $ one of five in series, 0.69 Mohm with ct for a 2.7 us ramp
Xrt5 st4 settle vss sky130_fd_pr__res_high_po_0p35 l=120 $ one of five in series, 0.69 Mohm with ct for a 2.7 us ramp
Xct settle vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF
Xmip1 bypass settle vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up, trips near 0.85 V
Xmin1 bypass settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down
Xmip2 bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xmin2 bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* replica half-cell at full scale, input held on
Xmrepin rep vdd reptail vss sky130_fd_pr__nfet_01v8 w=18.0 l=0.15 nf=6 ad=3.48 as=3.48 pd=26.32 ps=26.32 $ only passes the tail, kept small for the rep pole
Xmrstat0 reptail vstat vss vss sky130_fd_pr__nfet_01v8 w=73.58 l=2 nf=8 ad=13.336 as=13.336 pd=94.87 ps=94.87 $ static base leg, as a cell's
Xmrstat1 reptail vstat rss1 vss sky130_fd_pr__nfet_01v8 w=11.44 l=2 nf=2 ad=3.318 as=3.318 pd=24.04 ps=24.04 $ static band step 1, as a cell's
Xmrstat2 reptail vstat rss2 vss sky130_fd_pr__nfet_01v8 w=13.2 l=2 nf=2 ad=3.828 as=3.828 pd=27.56 ps=27.56 $ static band step 2, as a cell's
Xmrstat3 reptail vstat rss3 vss sky130_fd_pr__nfet_01v8 w=15.25 l=2 nf=2 ad=4.422 as=4.422 pd=31.66 ps=31.66 $ static band step 3, as a cell's
Xmrstat4 reptail vstat rss4 vss sky130_fd_pr__nfet_01v8 w=17.6 l=2 nf=2 ad=5.104 as=5.104 pd=36.36 ps=36.36 $ static band step 4, as a cell's
Xmrstat5 reptail vstat rss5 vss sky130_fd_pr__nfet_01v8 w=20.29 l=2 nf=2 ad=5.884 as=5.884 pd=41.74 ps=41.74 $ static band step 5, as a cell's
Xmrstat6 reptail vstat rss6 vss sky130_fd_pr__nfet_01v8 w=23.47 l=2 nf=3 ad=4.538 as=4.538 pd=32.45 ps=32.45 $ static band step 6, as a cell's
Xmrstat7 reptail vstat rss7 vss sky130_fd_pr__nfet_01v8 w=27.13 l=2 nf=3 ad=5.245 as=5.245 pd=37.33 ps=37.33 $ static band step 7, as a cell's
Xmrss1 rss1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as a cell's switch
Xmrss2 rss2 t2 vss vss sky130_fd_pr__nfet_01v8 w=2.43 l=0.15 ad=0.705 as=0.705 pd=5.44 ps=5.44 $ as a cell's switch
Xmrss3 rss3 t3 vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=0.15 ad=0.815 as=0.815 pd=6.2 ps=6.2 $ as a cell's switch
Xmrss4 rss4 t4 vss vss sky130_fd_pr__nfet_01v8 w=3.24 l=0.15 ad=0.94 as=0.94 pd=7.06 ps=7.06 $ as a cell's switch
Xmrss5 rss5 t5 vss vss sky130_fd_pr__nfet_01v8 w=3.74 l=0.15 ad=1.085 as=1.085 pd=8.06 ps=8.06 $ as a cell's switch
Xmrss6 rss6 t6 vss vss sky130_fd_pr__nfet_01v8 w=4.32 l=0.15 ad=1.253 as=1.253 pd=9.22 ps=9.22 $ as a cell's switch
Xmrss7 rss7 t7 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as a cell's switch
Xmrtune0 reptail itune rst0 vss sky130_fd_pr__nfet_01v8 w=7.44 l=0.3 ad=2.158 as=2.158 pd=15.46 ps=15.46 $ tune base leg, as a cell's
Xrrtune0 rst0 vss vss sky130_fd_pr__res_high_po_0p69 l=3.6 $ 2.5 kohm
Xmrtune1 reptail itune rtt1 vss sky130_fd_pr__nfet_01v8 w=1.16 l=0.3 ad=0.336 as=0.336 pd=2.9 ps=2.9 $ tune band step 1, as a cell's
Xmrts1 rtt1 t1 rtr1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a cell's switch
Xrrtune1 rtr1 vss vss sky130_fd_pr__res_high_po_0p69 l=27.9 $ as a cell's resistor
Xmrtune2 reptail itune rtt2 vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.3 ad=0.386 as=0.386 pd=3.24 ps=3.24 $ tune band step 2, as a cell's
Xmrts2 rtt2 t2 rtr2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a cell's switch
Xrrtune2 rtr2 vss vss sky130_fd_pr__res_high_po_0p69 l=24.0 $ as a cell's resistor
Xmrtune3 reptail itune rtt3 vss sky130_fd_pr__nfet_01v8 w=1.54 l=0.3 ad=0.447 as=0.447 pd=3.66 ps=3.66 $ tune band step 3, as a cell's
Xmrts3 rtt3 t3 rtr3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a cell's switch
Xrrtune3 rtr3 vss vss sky130_fd_pr__res_high_po_0p69 l=20.6 $ as a cell's resistor
Xmrtune4 reptail itune rtt4 vss sky130_fd_pr__nfet_01v8 w=1.78 l=0.3 ad=0.516 as=0.516 pd=4.14 ps=4.14 $ tune band step 4, as a cell's
Xmrts4 rtt4 t4 rtr4 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a cell's switch
Xrrtune4 rtr4 vss vss sky130_fd_pr__res_high_po_0p69 l=17.6 $ as a cell's resistor
Xmrtune5 reptail itune rtt5 vss sky130_fd_pr__nfet_01v8 w=2.05 l=0.3 ad=0.594 as=0.594 pd=4.68 ps=4.68 $ tune band step 5, as a cell's
Xmrts5 rtt5 t5 rtr5 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a cell's switch
Xrrtune5 rtr5 vss vss sky130_fd_pr__res_high_po_0p69 l=15.1 $ as a cell's resistor
Xmrtune6 reptail itune rtt6 vss sky130_fd_pr__nfet_01v8 w=2.37 l=0.3 ad=0.687 as=0.687 pd=5.32 ps=5.32 $ tune band step 6, as a cell's
Xmrts6 rtt6 t6 rtr6 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a cell's switch
Xrrtune6 rtr6 vss vss sky130_fd_pr__res_high_po_0p69 l=12.9 $ as a cell's resistor
Xmrtune7 reptail itune rtt7 vss sky130_fd_pr__nfet_01v8 w=2.74 l=0.3 ad=0.795 as=0.795 pd=6.06 ps=6.06 $ tune band step 7, as a cell's
Xmrts7 rtt7 t7 rtr7 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as a cell's switch
Xrrtune7 rtr7 vss vss sky130_fd_pr__res_high_po_0p69 l=10.9 $ as a cell's resistor
Xmrload0 rep vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16 $ base load leg, as a cell's
Xmrload1 rep vp rls1 vdd sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.316 as=0.316 pd=2.76 ps=2.76 $ load band step 1, as a cell's
Xmrls1 rls1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 ad=0.632 as=0.632 pd=4.94 ps=4.94 $ as a cell's switch
Xmrload2 rep vp rls2 vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ load band step 2, as a cell's
Xmrls2 rls2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as a cell's switch
Xmrload3 rep vp rls3 vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ load band step 3, as a cell's
Xmrls3 rls3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ as a cell's switch
Xmrload4 rep vp rls4 vdd sky130_fd_pr__pfet_01v8 w=1.67 l=0.15 ad=0.484 as=0.484 pd=3.92 ps=3.92 $ load band step 4, as a cell's
Xmrls4 rls4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=3.34 l=0.15 ad=0.969 as=0.969 pd=7.26 ps=7.26 $ as a cell's switch
Xmrload5 rep vp rls5 vdd sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44 $ load band step 5, as a cell's
Xmrls5 rls5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=3.86 l=0.15 ad=1.119 as=1.119 pd=8.3 ps=8.3 $ as a cell's switch
Xmrload6 rep vp rls6 vdd sky130_fd_pr__pfet_01v8 w=2.23 l=0.15 ad=0.647 as=0.647 pd=5.04 ps=5.04 $ load band step 6, as a cell's
Xmrls6 rls6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=4.46 l=0.15 nf=2 ad=1.293 as=1.293 pd=10.08 ps=10.08 $ as a cell's switch
Xmrload7 rep vp rls7 vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.748 as=0.748 pd=5.74 ps=5.74 $ load band step 7, as a cell's
Xmrls7 rls7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=5.16 l=0.15 nf=2 ad=1.496 as=1.496 pd=11.48 ps=11.48 $ as a cell's switch
Xmrtrim reptail vstat rtrim vss sky130_fd_pr__nfet_01v8 w=9.9 l=2 ad=2.871 as=2.871 pd=20.38 ps=20.38 $ the trim DAC's mid code
Xmrtrimsw rtrim vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ held on, as the DAC's bit 4 switch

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
