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
Xmrepin rep vdd reptail vss sky130_fd_pr__nfet_01v8 w=32.4 l=0.15 nf=12 ad=5.481 as=5.481 pd=41.86 ps=41.86 $ 1.8 times the old input device, only passes the tail, kept small for the rep pole
Xmrstat0 reptail vstat vss vss sky130_fd_pr__nfet_01v8 w=315.82 l=4 nf=24 ad=49.61 as=49.61 pd=349.68 ps=349.68 $ static base leg, twice a cell's length and width for half its relative flicker power
Xmrstat1 reptail vstat rss1 vss sky130_fd_pr__nfet_01v8 w=19.74 l=2 nf=2 ad=5.725 as=5.725 pd=40.64 ps=40.64 $ static band step 1, as a cell's
Xmrstat2 reptail vstat rss2 vss sky130_fd_pr__nfet_01v8 w=22.21 l=2 nf=3 ad=4.294 as=4.294 pd=30.77 ps=30.77 $ static band step 2, as a cell's
Xmrstat3 reptail vstat rss3 vss sky130_fd_pr__nfet_01v8 w=24.99 l=2 nf=3 ad=4.831 as=4.831 pd=34.48 ps=34.48 $ static band step 3, as a cell's
Xmrstat4 reptail vstat rss4 vss sky130_fd_pr__nfet_01v8 w=28.11 l=2 nf=3 ad=5.435 as=5.435 pd=38.64 ps=38.64 $ static band step 4, as a cell's
Xmrstat5 reptail vstat rss5 vss sky130_fd_pr__nfet_01v8 w=31.61 l=2 nf=4 ad=6.875 as=6.875 pd=49.15 ps=49.15 $ static band step 5, as a cell's
Xmrstat6 reptail vstat rss6 vss sky130_fd_pr__nfet_01v8 w=35.56 l=2 nf=4 ad=7.734 as=7.734 pd=55.08 ps=55.08 $ static band step 6, as a cell's
Xmrstat7 reptail vstat rss7 vss sky130_fd_pr__nfet_01v8 w=40.01 l=2 nf=4 ad=8.702 as=8.702 pd=61.75 ps=61.75 $ static band step 7, as a cell's
Xmrss1 rss1 t1 vss vss sky130_fd_pr__nfet_01v8 w=3.22 l=0.15 ad=0.934 as=0.934 pd=7.02 ps=7.02 $ as a cell's switch
Xmrss2 rss2 t2 vss vss sky130_fd_pr__nfet_01v8 w=3.62 l=0.15 ad=1.05 as=1.05 pd=7.82 ps=7.82 $ as a cell's switch
Xmrss3 rss3 t3 vss vss sky130_fd_pr__nfet_01v8 w=4.07 l=0.15 ad=1.18 as=1.18 pd=8.72 ps=8.72 $ as a cell's switch
Xmrss4 rss4 t4 vss vss sky130_fd_pr__nfet_01v8 w=4.58 l=0.15 ad=1.328 as=1.328 pd=9.74 ps=9.74 $ as a cell's switch
Xmrss5 rss5 t5 vss vss sky130_fd_pr__nfet_01v8 w=5.16 l=0.15 ad=1.496 as=1.496 pd=10.9 ps=10.9 $ as a cell's switch
Xmrss6 rss6 t6 vss vss sky130_fd_pr__nfet_01v8 w=5.79 l=0.15 ad=1.679 as=1.679 pd=12.16 ps=12.16 $ as a cell's switch
Xmrss7 rss7 t7 vss vss sky130_fd_pr__nfet_01v8 w=6.52 l=0.15 ad=1.891 as=1.891 pd=13.62 ps=13.62 $ as a cell's switch
Xmrtune0 reptail itune rst0 vss sky130_fd_pr__nfet_01v8 w=10.65 l=0.3 nf=2 ad=3.088 as=3.088 pd=22.46 ps=22.46 $ tune base leg, as a cell's
Xrrtune0 rst0 vss vss sky130_fd_pr__res_high_po_0p69 l=0.63 $ as a cell's resistor
Xmrtune1 reptail itune rtt1 vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.3 ad=0.389 as=0.389 pd=3.26 ps=3.26 $ tune band step 1, as a cell's
Xmrts1 rtt1 t1 rtr1 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune1 rtr1 vss vss sky130_fd_pr__res_high_po_0p69 l=11.38 $ as a cell's resistor
Xmrtune2 reptail itune rtt2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ tune band step 2, as a cell's
Xmrts2 rtt2 t2 rtr2 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune2 rtr2 vss vss sky130_fd_pr__res_high_po_0p69 l=10.02 $ as a cell's resistor
Xmrtune3 reptail itune rtt3 vss sky130_fd_pr__nfet_01v8 w=1.69 l=0.3 ad=0.49 as=0.49 pd=3.96 ps=3.96 $ tune band step 3, as a cell's
Xmrts3 rtt3 t3 rtr3 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune3 rtr3 vss vss sky130_fd_pr__res_high_po_0p69 l=8.75 $ as a cell's resistor
Xmrtune4 reptail itune rtt4 vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.3 ad=0.548 as=0.548 pd=4.36 ps=4.36 $ tune band step 4, as a cell's
Xmrts4 rtt4 t4 rtr4 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune4 rtr4 vss vss sky130_fd_pr__res_high_po_0p69 l=7.69 $ as a cell's resistor
Xmrtune5 reptail itune rtt5 vss sky130_fd_pr__nfet_01v8 w=2.13 l=0.3 ad=0.618 as=0.618 pd=4.84 ps=4.84 $ tune band step 5, as a cell's
Xmrts5 rtt5 t5 rtr5 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune5 rtr5 vss vss sky130_fd_pr__res_high_po_0p69 l=6.68 $ as a cell's resistor
Xmrtune6 reptail itune rtt6 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ tune band step 6, as a cell's
Xmrts6 rtt6 t6 rtr6 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune6 rtr6 vss vss sky130_fd_pr__res_high_po_0p69 l=5.78 $ as a cell's resistor
Xmrtune7 reptail itune rtt7 vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.3 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ tune band step 7, as a cell's
Xmrts7 rtt7 t7 rtr7 vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28 $ as a cell's switch
Xrrtune7 rtr7 vss vss sky130_fd_pr__res_high_po_0p69 l=5 $ as a cell's resistor
Xmrload0 rep vp vdd vdd sky130_fd_pr__pfet_01v8 w=13.356 l=0.15 nf=4 ad=2.905 as=2.905 pd=21.77 ps=21.77 $ base load leg, as a cell's
Xmrload1 rep vp rls1 vdd sky130_fd_pr__pfet_01v8 w=1.672 l=0.15 ad=0.485 as=0.485 pd=3.92 ps=3.92 $ load band step 1, as a cell's
Xmrls1 rls1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=3.35 l=0.15 ad=0.971 as=0.971 pd=7.28 ps=7.28 $ as a cell's switch
Xmrload2 rep vp rls2 vdd sky130_fd_pr__pfet_01v8 w=1.881 l=0.15 ad=0.545 as=0.545 pd=4.34 ps=4.34 $ load band step 2, as a cell's
Xmrls2 rls2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.76 l=0.15 ad=1.09 as=1.09 pd=8.1 ps=8.1 $ as a cell's switch
Xmrload3 rep vp rls3 vdd sky130_fd_pr__pfet_01v8 w=2.115 l=0.15 ad=0.613 as=0.613 pd=4.81 ps=4.81 $ load band step 3, as a cell's
Xmrls3 rls3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=4.23 l=0.15 ad=1.227 as=1.227 pd=9.04 ps=9.04 $ as a cell's switch
Xmrload4 rep vp rls4 vdd sky130_fd_pr__pfet_01v8 w=2.38 l=0.15 ad=0.69 as=0.69 pd=5.34 ps=5.34 $ load band step 4, as a cell's
Xmrls4 rls4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08 $ as a cell's switch
Xmrload5 rep vp rls5 vdd sky130_fd_pr__pfet_01v8 w=2.678 l=0.15 ad=0.777 as=0.777 pd=5.94 ps=5.94 $ load band step 5, as a cell's
Xmrls5 rls5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=5.36 l=0.15 ad=1.554 as=1.554 pd=11.3 ps=11.3 $ as a cell's switch
Xmrload6 rep vp rls6 vdd sky130_fd_pr__pfet_01v8 w=3.013 l=0.15 ad=0.874 as=0.874 pd=6.61 ps=6.61 $ load band step 6, as a cell's
Xmrls6 rls6 t6b vdd vdd sky130_fd_pr__pfet_01v8 w=6.03 l=0.15 nf=2 ad=1.749 as=1.749 pd=13.22 ps=13.22 $ as a cell's switch
Xmrload7 rep vp rls7 vdd sky130_fd_pr__pfet_01v8 w=3.389 l=0.15 ad=0.983 as=0.983 pd=7.36 ps=7.36 $ load band step 7, as a cell's
Xmrls7 rls7 t7b vdd vdd sky130_fd_pr__pfet_01v8 w=6.79 l=0.15 nf=2 ad=1.969 as=1.969 pd=14.74 ps=14.74 $ as a cell's switch
Xmrtrim reptail vstat rtrim vss sky130_fd_pr__nfet_01v8 w=17.82 l=2 ad=5.168 as=5.168 pd=36.22 ps=36.22 $ the trim DAC's mid code
Xmrtrimsw rtrim vdd vss vss sky130_fd_pr__nfet_01v8 w=3.02 l=0.15 ad=0.876 as=0.876 pd=6.62 ps=6.62 $ held on, as the DAC's bit 4 switch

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
