* pq_trimdac tail trim DAC

.subckt pq_trimdac vdd vss vstat tail trim0 trim1 trim2 trim3 trim4

* bit 0
Xminv0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit0 tail vstat bs0 vss sky130_fd_pr__nfet_01v8 w=0.66 l=2 ad=0.191 as=0.191 pd=1.9 ps=1.9 $ 1 unit, about 0.3 % of the band 5 tail at tt
Xmsw0 bs0 trim0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on while the bit is low, so a higher code takes current off and speeds the cell

* bit 1
Xminv1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit1 tail vstat bs1 vss sky130_fd_pr__nfet_01v8 w=1.32 l=2 ad=0.383 as=0.383 pd=3.22 ps=3.22 $ 2 units
Xmsw1 bs1 trim1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drops a few mV

* bit 2
Xminv2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit2 tail vstat bs2 vss sky130_fd_pr__nfet_01v8 w=2.64 l=2 ad=0.766 as=0.766 pd=5.86 ps=5.86 $ 4 units
Xmsw2 bs2 trim2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drops a few mV

* bit 3
Xminv3n trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv3p trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit3 tail vstat bs3 vss sky130_fd_pr__nfet_01v8 w=5.28 l=2 ad=1.531 as=1.531 pd=11.14 ps=11.14 $ 8 units
Xmsw3 bs3 trim3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drops a few mV

* bit 4
Xminv4n trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv4p trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit4 tail vstat bs4 vss sky130_fd_pr__nfet_01v8 w=10.56 l=2 nf=2 ad=3.062 as=3.062 pd=22.28 ps=22.28 $ 16 units
Xmsw4 bs4 trim4b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drops a few mV

.ends pq_trimdac
