* pq_trimdac tail trim DAC

.subckt pq_trimdac vdd vss vstat tail trim0 trim1 trim2 trim3 trim4

* bit 0
Xminv0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit0 tail vstat bs0 vss sky130_fd_pr__nfet_01v8 w=1.139 l=2 ad=0.33 as=0.33 pd=2.86 ps=2.86 $ 1 unit, about 0.3 % of the band 5 tail at tt
Xmsw0 bs0 trim0b vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.209 as=0.209 pd=2.02 ps=2.02 $ on while the bit is low, so a higher code takes current off and speeds the cell

* bit 1
Xminv1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit1 tail vstat bs1 vss sky130_fd_pr__nfet_01v8 w=2.277 l=2 ad=0.66 as=0.66 pd=5.13 ps=5.13 $ 2 units
Xmsw1 bs1 trim1b vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.209 as=0.209 pd=2.02 ps=2.02 $ drops a few mV

* bit 2
Xminv2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit2 tail vstat bs2 vss sky130_fd_pr__nfet_01v8 w=4.554 l=2 ad=1.321 as=1.321 pd=9.69 ps=9.69 $ 4 units
Xmsw2 bs2 trim2b vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.209 as=0.209 pd=2.02 ps=2.02 $ drops a few mV

* bit 3
Xminv3n trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv3p trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit3 tail vstat bs3 vss sky130_fd_pr__nfet_01v8 w=9.108 l=2 ad=2.641 as=2.641 pd=18.8 ps=18.8 $ 8 units
Xmsw3 bs3 trim3b vss vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48 $ drops a few mV

* bit 4
Xminv4n trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv4p trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit4 tail vstat bs4 vss sky130_fd_pr__nfet_01v8 w=18.216 l=2 nf=2 ad=5.283 as=5.283 pd=37.59 ps=37.59 $ 16 units
Xmsw4 bs4 trim4b vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ drops a few mV

.ends pq_trimdac
