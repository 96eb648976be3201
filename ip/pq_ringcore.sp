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
Xmrepin rep vdd reptail vss sky130_fd_pr__nfet_01v8 w=34.2 l=0.15 nf=12 ad=5.785 as=5.785 pd=43.96 ps=43.96 $ 1.9 times the old input device, only passes the tail, kept small for the rep pole
Xmrstat0 reptail vstat vss vss sky130_fd_pr__nfet_01v8 w=333.36 l=4 nf=24 ad=52.365 as=52.365 pd=368.68 ps=368.68 $ static base leg, twice a cell's length and width for half its relative flicker power
Xmrstat1 reptail vstat rss1 vss sky130_fd_pr__nfet_01v8 w=20.84 l=2 nf=2 ad=6.044 as=6.044 pd=42.84 ps=42.84 $ static band step 1, as a cell's
Xmrstat2 reptail vstat rss2 vss sky130_fd_pr__nfet_01v8 w=23.45 l=2 nf=3 ad=4.534 as=4.534 pd=32.43 ps=32.43 $ static band step 2, as a cell's
Xmrstat3 reptail vstat rss3 vss sky130_fd_pr__nfet_01v8 w=26.38 l=2 nf=3 ad=5.1 as=5.1 pd=36.33 ps=36.33 $ static band step 3, as a cell's
Xmrstat4 reptail vstat rss4 vss sky130_fd_pr__nfet_01v8 w=29.67 l=2 nf=3 ad=5.736 as=5.736 pd=40.72 ps=40.72 $ static band step 4, as a cell's
Xmrstat5 reptail vstat rss5 vss sky130_fd_pr__nfet_01v8 w=33.37 l=2 nf=4 ad=7.258 as=7.258 pd=51.79 ps=51.79 $ static band step 5, as a cell's
Xmrstat6 reptail vstat rss6 vss sky130_fd_pr__nfet_01v8 w=37.53 l=2 nf=4 ad=8.163 as=8.163 pd=58.03 ps=58.03 $ static band step 6, as a cell's
Xmrstat7 reptail vstat rss7 vss sky130_fd_pr__nfet_01v8 w=42.24 l=2 nf=5 ad=7.35 as=7.35 pd=52.43 ps=52.43 $ static band step 7, as a cell's
Xmrss1 rss1 t1 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ as a cell's switch
Xmrss2 rss2 t2 vss vss sky130_fd_pr__nfet_01v8 w=3.83 l=0.15 ad=1.111 as=1.111 pd=8.24 ps=8.24 $ as a cell's switch
Xmrss3 rss3 t3 vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ as a cell's switch
Xmrss4 rss4 t4 vss vss sky130_fd_pr__nfet_01v8 w=4.83 l=0.15 ad=1.401 as=1.401 pd=10.24 ps=10.24 $ as a cell's switch
Xmrss5 rss5 t5 vss vss sky130_fd_pr__nfet_01v8 w=5.45 l=0.15 ad=1.581 as=1.581 pd=11.48 ps=11.48 $ as a cell's switch
Xmrss6 rss6 t6 vss vss sky130_fd_pr__nfet_01v8 w=6.11 l=0.15 ad=1.772 as=1.772 pd=12.8 ps=12.8 $ as a cell's switch
Xmrss7 rss7 t7 vss vss sky130_fd_pr__nfet_01v8 w=6.88 l=0.15 ad=1.995 as=1.995 pd=14.34 ps=14.34 $ as a cell's switch
Xmrtune0 reptail itune rst0 vss sky130_fd_pr__nfet_01v8 w=11.24 l=0.3 nf=2 ad=3.26 as=3.26 pd=23.64 ps=23.64 $ tune base leg, as a cell's
Xrrtune0 rst0 vss vss sky130_fd_pr__res_high_po_0p69 l=0.54 $ as a cell's resistor
Xmrtune1 reptail itune rtt1 vss sky130_fd_pr__nfet_01v8 w=1.41 l=0.3 ad=0.409 as=0.409 pd=3.4 ps=3.4 $ tune band step 1, as a cell's
Xmrts1 rtt1 t1 rtr1 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune1 rtr1 vss vss sky130_fd_pr__res_high_po_0p69 l=10.75 $ as a cell's resistor
Xmrtune2 reptail itune rtt2 vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.3 ad=0.458 as=0.458 pd=3.74 ps=3.74 $ tune band step 2, as a cell's
Xmrts2 rtt2 t2 rtr2 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune2 rtr2 vss vss sky130_fd_pr__res_high_po_0p69 l=9.45 $ as a cell's resistor
Xmrtune3 reptail itune rtt3 vss sky130_fd_pr__nfet_01v8 w=1.78 l=0.3 ad=0.516 as=0.516 pd=4.14 ps=4.14 $ tune band step 3, as a cell's
Xmrts3 rtt3 t3 rtr3 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune3 rtr3 vss vss sky130_fd_pr__res_high_po_0p69 l=8.24 $ as a cell's resistor
Xmrtune4 reptail itune rtt4 vss sky130_fd_pr__nfet_01v8 w=1.99 l=0.3 ad=0.577 as=0.577 pd=4.56 ps=4.56 $ tune band step 4, as a cell's
Xmrts4 rtt4 t4 rtr4 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune4 rtr4 vss vss sky130_fd_pr__res_high_po_0p69 l=7.24 $ as a cell's resistor
Xmrtune5 reptail itune rtt5 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.3 ad=0.652 as=0.652 pd=5.08 ps=5.08 $ tune band step 5, as a cell's
Xmrts5 rtt5 t5 rtr5 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune5 rtr5 vss vss sky130_fd_pr__res_high_po_0p69 l=6.25 $ as a cell's resistor
Xmrtune6 reptail itune rtt6 vss sky130_fd_pr__nfet_01v8 w=2.54 l=0.3 ad=0.737 as=0.737 pd=5.66 ps=5.66 $ tune band step 6, as a cell's
Xmrts6 rtt6 t6 rtr6 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune6 rtr6 vss vss sky130_fd_pr__res_high_po_0p69 l=5.39 $ as a cell's resistor
Xmrtune7 reptail itune rtt7 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.3 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ tune band step 7, as a cell's
Xmrts7 rtt7 t7 rtr7 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune7 rtr7 vss vss sky130_fd_pr__res_high_po_0p69 l=4.66 $ as a cell's resistor
Xmrload0 rep vp vdd vdd sky130_fd_pr__pfet_01v8 w=14.098 l=0.15 nf=4 ad=3.066 as=3.066 pd=22.89 ps=22.89 $ base load leg, as a cell's
Xmrload1 rep vp rls1 vdd sky130_fd_pr__pfet_01v8 w=1.765 l=0.15 ad=0.512 as=0.512 pd=4.11 ps=4.11 $ load band step 1, as a cell's
Xmrls1 rls1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=3.53 l=0.15 ad=1.024 as=1.024 pd=7.64 ps=7.64 $ as a cell's switch
Xmrload2 rep vp rls2 vdd sky130_fd_pr__pfet_01v8 w=1.985 l=0.15 ad=0.576 as=0.576 pd=4.55 ps=4.55 $ load band step 2, as a cell's
Xmrls2 rls2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.97 l=0.15 ad=1.151 as=1.151 pd=8.52 ps=8.52 $ as a cell's switch
Xmrload3 rep vp rls3 vdd sky130_fd_pr__pfet_01v8 w=2.232 l=0.15 ad=0.647 as=0.647 pd=5.04 ps=5.04 $ load band step 3, as a cell's
Xmrls3 rls3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=4.46 l=0.15 ad=1.293 as=1.293 pd=9.5 ps=9.5 $ as a cell's switch
Xmrload4 rep vp rls4 vdd sky130_fd_pr__pfet_01v8 w=2.512 l=0.15 ad=0.728 as=0.728 pd=5.6 ps=5.6 $ load band step 4, as a cell's
Xmrls4 rls4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=5.02 l=0.15 ad=1.456 as=1.456 pd=10.62 ps=10.62 $ as a cell's switch
Xmrload5 rep vp rls5 vdd sky130_fd_pr__pfet_01v8 w=2.827 l=0.15 ad=0.82 as=0.82 pd=6.23 ps=6.23 $ load band step 5, as a cell's
Xmrls5 rls5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=5.66 l=0.15 ad=1.641 as=1.641 pd=11.9 ps=11.9 $ as a cell's switch
Xmrload6 rep vp rls6 vdd sky130_fd_pr__pfet_01v8 w=3.181 l=0.15 ad=0.922 as=0.922 pd=6.94 ps=6.94 $ load band step 6, as a cell's
Xmrls6 rls6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=6.37 l=0.15 nf=2 ad=1.847 as=1.847 pd=13.9 ps=13.9 $ as a cell's switch
Xmrload7 rep vp rls7 vdd sky130_fd_pr__pfet_01v8 w=3.578 l=0.15 ad=1.038 as=1.038 pd=7.74 ps=7.74 $ load band step 7, as a cell's
Xmrls7 rls7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=7.16 l=0.15 nf=2 ad=2.076 as=2.076 pd=15.48 ps=15.48 $ as a cell's switch
Xmrtrim reptail vstat rtrim vss sky130_fd_pr__nfet_01v8 w=18.81 l=2 ad=5.455 as=5.455 pd=38.2 ps=38.2 $ the trim DAC's mid code
Xmrtrimsw rtrim vdd vss vss sky130_fd_pr__nfet_01v8 w=3.19 l=0.15 ad=0.925 as=0.925 pd=6.96 ps=6.96 $ held on, as the DAC's bit 4 switch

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
