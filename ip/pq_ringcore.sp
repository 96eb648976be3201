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

* replica half-cell at 1/2 scale, input held on
Xmrepin rep vdd reptail vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ only passes the tail, kept small for the rep pole
Xmrstat0 reptail vstat vss vss sky130_fd_pr__nfet_01v8 w=41.4 l=2 nf=4 ad=9.004 as=9.004 pd=63.84 ps=63.84 $ static base leg at replica scale
Xmrstat1 reptail vstat rss1 vss sky130_fd_pr__nfet_01v8 w=6.44 l=2 ad=1.868 as=1.868 pd=13.46 ps=13.46 $ static band step 1 at replica scale
Xmrstat2 reptail vstat rss2 vss sky130_fd_pr__nfet_01v8 w=7.43 l=2 ad=2.155 as=2.155 pd=15.44 ps=15.44 $ static band step 2 at replica scale
Xmrstat3 reptail vstat rss3 vss sky130_fd_pr__nfet_01v8 w=8.58 l=2 ad=2.488 as=2.488 pd=17.74 ps=17.74 $ static band step 3 at replica scale
Xmrstat4 reptail vstat rss4 vss sky130_fd_pr__nfet_01v8 w=9.9 l=2 ad=2.871 as=2.871 pd=20.38 ps=20.38 $ static band step 4 at replica scale
Xmrstat5 reptail vstat rss5 vss sky130_fd_pr__nfet_01v8 w=11.42 l=2 nf=2 ad=3.312 as=3.312 pd=24.0 ps=24.0 $ static band step 5 at replica scale
Xmrstat6 reptail vstat rss6 vss sky130_fd_pr__nfet_01v8 w=13.2 l=2 nf=2 ad=3.828 as=3.828 pd=27.56 ps=27.56 $ static band step 6 at replica scale
Xmrstat7 reptail vstat rss7 vss sky130_fd_pr__nfet_01v8 w=15.26 l=2 nf=2 ad=4.425 as=4.425 pd=31.68 ps=31.68 $ static band step 7 at replica scale
Xmrss1 rss1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.304 as=0.304 pd=2.68 ps=2.68 $ as the cells' switch at half width
Xmrss2 rss2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.354 as=0.354 pd=3.02 ps=3.02 $ as the cells' switch at half width
Xmrss3 rss3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1.41 l=0.15 ad=0.409 as=0.409 pd=3.4 ps=3.4 $ as the cells' switch at half width
Xmrss4 rss4 t4 vss vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.15 ad=0.47 as=0.47 pd=3.82 ps=3.82 $ as the cells' switch at half width
Xmrss5 rss5 t5 vss vss sky130_fd_pr__nfet_01v8 w=1.87 l=0.15 ad=0.542 as=0.542 pd=4.32 ps=4.32 $ as the cells' switch at half width
Xmrss6 rss6 t6 vss vss sky130_fd_pr__nfet_01v8 w=2.16 l=0.15 ad=0.626 as=0.626 pd=4.9 ps=4.9 $ as the cells' switch at half width
Xmrss7 rss7 t7 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the cells' switch at half width
Xmrtune0 reptail itune rst0 vss sky130_fd_pr__nfet_01v8 w=2.79 l=0.3 ad=0.809 as=0.809 pd=6.16 ps=6.16 $ tune base leg at replica scale
Xrrtune0 rst0 vss vss sky130_fd_pr__res_high_po_0p69 l=11.2 $ 6.6 kohm
Xmrtune1 reptail itune rtt1 vss sky130_fd_pr__nfet_01v8 w=0.43 l=0.3 ad=0.125 as=0.125 pd=1.44 ps=1.44 $ tune band step 1 at replica scale
Xmrts1 rtt1 t1 rtr1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the cells' switch at half width
Xrrtune1 rtr1 vss vss sky130_fd_pr__res_high_po_0p69 l=76.9 $ twice the cells' resistor
Xmrtune2 reptail itune rtt2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tune band step 2 at replica scale
Xmrts2 rtt2 t2 rtr2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the cells' switch at half width
Xrrtune2 rtr2 vss vss sky130_fd_pr__res_high_po_0p69 l=66.4 $ twice the cells' resistor
Xmrtune3 reptail itune rtt3 vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.3 ad=0.168 as=0.168 pd=1.74 ps=1.74 $ tune band step 3 at replica scale
Xmrts3 rtt3 t3 rtr3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the cells' switch at half width
Xrrtune3 rtr3 vss vss sky130_fd_pr__res_high_po_0p69 l=57.3 $ twice the cells' resistor
Xmrtune4 reptail itune rtt4 vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.3 ad=0.194 as=0.194 pd=1.92 ps=1.92 $ tune band step 4 at replica scale
Xmrts4 rtt4 t4 rtr4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the cells' switch at half width
Xrrtune4 rtr4 vss vss sky130_fd_pr__res_high_po_0p69 l=49.5 $ twice the cells' resistor
Xmrtune5 reptail itune rtt5 vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.3 ad=0.223 as=0.223 pd=2.12 ps=2.12 $ tune band step 5 at replica scale
Xmrts5 rtt5 t5 rtr5 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the cells' switch at half width
Xrrtune5 rtr5 vss vss sky130_fd_pr__res_high_po_0p69 l=42.7 $ twice the cells' resistor
Xmrtune6 reptail itune rtt6 vss sky130_fd_pr__nfet_01v8 w=0.89 l=0.3 ad=0.258 as=0.258 pd=2.36 ps=2.36 $ tune band step 6 at replica scale
Xmrts6 rtt6 t6 rtr6 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the cells' switch at half width
Xrrtune6 rtr6 vss vss sky130_fd_pr__res_high_po_0p69 l=36.7 $ twice the cells' resistor
Xmrtune7 reptail itune rtt7 vss sky130_fd_pr__nfet_01v8 w=1.03 l=0.3 ad=0.299 as=0.299 pd=2.64 ps=2.64 $ tune band step 7 at replica scale
Xmrts7 rtt7 t7 rtr7 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the cells' switch at half width
Xrrtune7 rtr7 vss vss sky130_fd_pr__res_high_po_0p69 l=31.6 $ twice the cells' resistor
Xmrload0 rep vp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ base load leg at replica scale
Xmrload1 rep vp rls1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ load band step 1 at replica scale
Xmrls1 rls1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.316 as=0.316 pd=2.76 ps=2.76 $ as the cells' switch at half width
Xmrload2 rep vp rls2 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.15 ad=0.18 as=0.18 pd=1.82 ps=1.82 $ load band step 2 at replica scale
Xmrls2 rls2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ as the cells' switch at half width
Xmrload3 rep vp rls3 vdd sky130_fd_pr__pfet_01v8 w=0.72 l=0.15 ad=0.209 as=0.209 pd=2.02 ps=2.02 $ load band step 3 at replica scale
Xmrls3 rls3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ as the cells' switch at half width
Xmrload4 rep vp rls4 vdd sky130_fd_pr__pfet_01v8 w=0.83 l=0.15 ad=0.241 as=0.241 pd=2.24 ps=2.24 $ load band step 4 at replica scale
Xmrls4 rls4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.67 l=0.15 ad=0.484 as=0.484 pd=3.92 ps=3.92 $ as the cells' switch at half width
Xmrload5 rep vp rls5 vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.278 as=0.278 pd=2.5 ps=2.5 $ load band step 5 at replica scale
Xmrls5 rls5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44 $ as the cells' switch at half width
Xmrload6 rep vp rls6 vdd sky130_fd_pr__pfet_01v8 w=1.11 l=0.15 ad=0.322 as=0.322 pd=2.8 ps=2.8 $ load band step 6 at replica scale
Xmrls6 rls6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=2.23 l=0.15 ad=0.647 as=0.647 pd=5.04 ps=5.04 $ as the cells' switch at half width
Xmrload7 rep vp rls7 vdd sky130_fd_pr__pfet_01v8 w=1.29 l=0.15 ad=0.374 as=0.374 pd=3.16 ps=3.16 $ load band step 7 at replica scale
Xmrls7 rls7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=2.58 l=0.15 ad=0.748 as=0.748 pd=5.74 ps=5.74 $ as the cells' switch at half width
Xmrtrim reptail vstat rtrim vss sky130_fd_pr__nfet_01v8 w=4.95 l=2 ad=1.435 as=1.435 pd=10.48 ps=10.48 $ the trim DAC's mid code at replica scale
Xmrtrimsw rtrim vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held on, as the DAC's bit 3 switch

* error amplifier, vp rises with rep
Xmotaa otad rep otat vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ large for flicker, gm for the replica loop at 40 uA a side
Xmotab vp vref otat vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ matches motaa
Xmotapd otad otad vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ short enough to keep its pole far above the loop's
Xmotapm vp otad vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches motapd
Xmotat otat vstat vss vss sky130_fd_pr__nfet_01v8 w=29.3 l=2 nf=3 ad=5.665 as=5.665 pd=40.23 ps=40.23 $ 80 uA from the static line

* replica loop compensation
Xmcvp vdd vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor on the dominant pole

.ends pq_ringcore
