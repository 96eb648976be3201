* pq_trimdac tail trim DAC

.subckt pq_trimdac vdd vss vstat tail trim0 trim1 trim2 trim3 trim4

* bit 0
Xminv0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit0 tail vstat bs0 vss sky130_fd_pr__nfet_01v8 w=1.254 l=2 ad=0.364 as=0.364 pd=3.09 ps=3.09 $ 1 unit, about 0.3 % of the band 5 tail at tt
Xmsw0 bs0 trim0b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ on while the bit is low, so a higher code takes current off and speeds the cell

* bit 1
Xminv1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit1 tail vstat bs1 vss sky130_fd_pr__nfet_01v8 w=2.508 l=2 ad=0.727 as=0.727 pd=5.6 ps=5.6 $ 2 units
Xmsw1 bs1 trim1b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ drops a few mV

* bit 2
Xminv2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit2 tail vstat bs2 vss sky130_fd_pr__nfet_01v8 w=5.016 l=2 ad=1.455 as=1.455 pd=10.61 ps=10.61 $ 4 units
Xmsw2 bs2 trim2b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ drops a few mV

* bit 3
Xminv3n trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv3p trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit3 tail vstat bs3 vss sky130_fd_pr__nfet_01v8 w=10.032 l=2 ad=2.909 as=2.909 pd=20.64 ps=20.64 $ 8 units
Xmsw3 bs3 trim3b vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ drops a few mV

* bit 4
Xminv4n trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv4p trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit4 tail vstat bs4 vss sky130_fd_pr__nfet_01v8 w=20.064 l=2 nf=2 ad=5.819 as=5.819 pd=41.29 ps=41.29 $ 16 units
Xmsw4 bs4 trim4b vss vss sky130_fd_pr__nfet_01v8 w=3.19 l=0.15 ad=0.925 as=0.925 pd=6.96 ps=6.96 $ drops a few mV

.ends pq_trimdac
