* pq_trimdac tail trim DAC

.subckt pq_trimdac vdd vss vstat tail trim0 trim1 trim2 trim3 trim4

* bit 0
Xminv0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit0 tail vstat bs0 vss sky130_fd_pr__nfet_01v8 w=1.188 l=2 ad=0.345 as=0.345 pd=2.96 ps=2.96 $ 1 unit, about 0.3 % of the band 5 tail at tt
Xmsw0 bs0 trim0b vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.22 as=0.22 pd=2.1 ps=2.1 $ on while the bit is low, so a higher code takes current off and speeds the cell

* bit 1
Xminv1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit1 tail vstat bs1 vss sky130_fd_pr__nfet_01v8 w=2.376 l=2 ad=0.689 as=0.689 pd=5.33 ps=5.33 $ 2 units
Xmsw1 bs1 trim1b vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.22 as=0.22 pd=2.1 ps=2.1 $ drops a few mV

* bit 2
Xminv2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit2 tail vstat bs2 vss sky130_fd_pr__nfet_01v8 w=4.752 l=2 ad=1.378 as=1.378 pd=10.08 ps=10.08 $ 4 units
Xmsw2 bs2 trim2b vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 ad=0.22 as=0.22 pd=2.1 ps=2.1 $ drops a few mV

* bit 3
Xminv3n trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv3p trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit3 tail vstat bs3 vss sky130_fd_pr__nfet_01v8 w=9.504 l=2 ad=2.756 as=2.756 pd=19.59 ps=19.59 $ 8 units
Xmsw3 bs3 trim3b vss vss sky130_fd_pr__nfet_01v8 w=1.51 l=0.15 ad=0.438 as=0.438 pd=3.6 ps=3.6 $ drops a few mV

* bit 4
Xminv4n trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv4p trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit4 tail vstat bs4 vss sky130_fd_pr__nfet_01v8 w=19.008 l=2 nf=2 ad=5.512 as=5.512 pd=39.18 ps=39.18 $ 16 units
Xmsw4 bs4 trim4b vss vss sky130_fd_pr__nfet_01v8 w=3.02 l=0.15 ad=0.876 as=0.876 pd=6.62 ps=6.62 $ drops a few mV

.ends pq_trimdac
