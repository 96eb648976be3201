* pq_trimdac gate trim DAC

.subckt pq_trimdac vdd vss itune vbc vunit trim0 trim1 trim2 trim3 trim4 vp

* gate bias diode
Xmdiode vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ copy of the replica gate diode

* fixed sinks, the replica has the same
Xmfeed vp itune vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=0.5 nf=5 ad=4.78 as=4.78 pd=33.6 ps=33.6 $ feed sink, about twice the diode current
Xmsource vp vbc vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 nf=3 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ loop source, takes back about half of mfeed

* bit 0
Xminv0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit0 vp gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 unit
Xmpassn0 gb0 trim0 vunit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmpassp0 gb0 trim0b vunit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmpark0 gb0 trim0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused bit off

* bit 1
Xminv1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit1 vp gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2 units
Xmpassn1 gb1 trim1 vunit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmpassp1 gb1 trim1b vunit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmpark1 gb1 trim1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused bit off

* bit 2
Xminv2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit2 vp gb2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=2 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4 units
Xmpassn2 gb2 trim2 vunit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmpassp2 gb2 trim2b vunit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmpark2 gb2 trim2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused bit off

* bit 3
Xminv3n trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv3p trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit3 vp gb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=2 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ 8 units
Xmpassn3 gb3 trim3 vunit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmpassp3 gb3 trim3b vunit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmpark3 gb3 trim3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused bit off

* bit 4
Xminv4n trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
Xminv4p trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n width
Xmbit4 vp gb4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=2 nf=2 ad=1.95 as=1.95 pd=14.0 ps=14.0 $ 16 units
Xmpassn4 gb4 trim4 vunit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmpassp4 gb4 trim4b vunit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate node only
Xmpark4 gb4 trim4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds an unused bit off

.ends pq_trimdac
