* PIGQUAD current-steered charge pump
.subckt pq_cp vdd vss up upb dn dnb ibcp cp_en refok out

* take the reference current, cascoded like the pump units
XMPREF pref ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 10 uA
XMPREFC ibcp vcp pref vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode unit

* bias the cascode gates
* The PMOS cascode bias takes its current from the vcn branch, not from nbias, because nbias itself runs through a PMOS cascode and that loop has a zero-current state.
XMPBP vcpa vcpa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, tracks the cascode gate-source voltage
XRBP vcpa vcp vss sky130_fd_pr__res_high_po_0p69 l=48 $ 24 kohm, sets about 0.2 V across the mirror units
XMNBP vcp vcna vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, mirrors the vcn branch
XMPBN vcn ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 10 uA
XRBN vcn vcna vss sky130_fd_pr__res_high_po_0p69 l=48 $ 24 kohm, sets about 0.2 V across the mirror units
XMNBN vcna vcna vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, tracks the cascode gate-source voltage

* mirror one PMOS unit into the down reference
XMPR pr ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 10 uA
XMPRC nbias vcp pr vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode unit
XMNRC nbias vcn nr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode unit
XMNR nr nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 10 uA

* source the up current, nine units
XMPU1 pu ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit
XMPU2 pu ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit
XMPU3 pu ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit
XMPU4 pu ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit
XMPU5 pu ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit
XMPU6 pu ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit
XMPU7 pu ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit
XMPU8 pu ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit
XMPU9 pu ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit
XMPUC pud vcp pu vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ nine units wide, same density

* sink the down current, nine units
XMND1 nd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMND2 nd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMND3 nd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMND4 nd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMND5 nd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMND6 nd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMND7 nd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMND8 nd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMND9 nd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit
XMNDC ndd vcn nd vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ nine units wide, same density

* steer each current to out or to the dummy node
XMSUO out gupo pud vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low drop at the top of the window
XMSUD dummy gupd pud vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the out switch
XMSDO out gdno ndd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low drop at the bottom of the window
XMSDD dummy gdnd ndd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the out switch

* combine cp_en and refok
XMEP1 enb cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMEP2 enb refok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMEN1 enb cp_en ens vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMEN2 ens refok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMEP3 en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMEN3 en enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* gate up through a NAND and upb through a NOR, one stage each
XMGU1 gupo up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NOR for equal delay
XMGU2 gupo en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NOR for equal delay
XMGU3 gupo up gus vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized with the NOR for equal delay
XMGU4 gus en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized with the NOR for equal delay
XMGU5 gupp enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sized with the NAND for equal delay
XMGU6 gupd upb gupp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sized with the NAND for equal delay
XMGU7 gupd upb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sized with the NAND for equal delay
XMGU8 gupd enb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sized with the NAND for equal delay

* gate dnb through a NOR and dn through a NAND
XMGD1 gdnp enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sized with the NAND for equal delay
XMGD2 gdno dnb gdnp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sized with the NAND for equal delay
XMGD3 gdno dnb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sized with the NAND for equal delay
XMGD4 gdno enb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sized with the NAND for equal delay
XMGD5 gdnd dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NOR for equal delay
XMGD6 gdnd en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the NOR for equal delay
XMGD7 gdnd dn gds vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized with the NOR for equal delay
XMGD8 gds en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized with the NOR for equal delay

* hold dummy at out, NMOS pair for the upper window
XMAN1 an out antail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, low offset
XMAN2 dummy dummy antail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, low offset
XMAN3 an an vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide so its drain sits high
XMAN4 dummy an vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide so its drain sits high
XMAN5 antail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 10 uA tail

* hold dummy at out, PMOS pair for the lower window
* Pair bulks go to their common source, because the high PMOS threshold would otherwise close the gap between the two pairs' ranges.
XMAP1 ap out aptail aptail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, low offset
XMAP2 dummy dummy aptail aptail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, low offset
XMAP3 ap ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror accuracy
XMAP4 dummy ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror accuracy
XMAP5 aptail ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror unit, 10 uA tail

* hold the dummy node through short unbalance
XCD dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds the dummy node through short steering unbalance

* add wire loads
Cw_out out vss 5f $ estimated wire load
Cw_dummy dummy vss 5f $ estimated wire load
Cw_pud pud vss 4f $ estimated wire load
Cw_ndd ndd vss 4f $ estimated wire load
Cw_pu pu vss 10f $ estimated wire load
Cw_nd nd vss 10f $ estimated wire load
Cw_ibcp ibcp vss 5f $ estimated wire load
Cw_nbias nbias vss 5f $ estimated wire load
Cw_vcp vcp vss 3f $ estimated wire load
Cw_vcn vcn vss 3f $ estimated wire load
Cw_gupo gupo vss 2f $ estimated wire load
Cw_gupd gupd vss 2f $ estimated wire load
Cw_gdno gdno vss 2f $ estimated wire load
Cw_gdnd gdnd vss 2f $ estimated wire load
Cw_en en vss 3f $ estimated wire load
Cw_enb enb vss 3f $ estimated wire load

.ends pq_cp
