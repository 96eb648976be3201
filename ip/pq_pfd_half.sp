* PFD flip-flop half
.subckt pq_pfd_half vdd vss clk rst rstb out outb state act actb

* precharge x, cut off while reset is high
xpre_rst pre rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series switch, no fight with reset
xpre_clk x clk pre vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges x within a clock low
xreset x rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls x down within the reset pulse

* pull state low on the rising clock
xeval_clk state clk mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, sets the state fall
xeval_x mid x mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, sets the state fall
xeval_rst mid2 rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the stack so set has no fight
xeval_p state x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ holds state high once x is low
xset state rstb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ raises state directly, shortest reset loop

* split state into matched legs
xsplit_p tap state vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ true leg, delay matched to the pass gate
xsplit_n tap state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ true leg, delay matched to the pass gate
xpass_n tapb vdd state vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always-on pass gate, complement leg
xpass_p tapb vss state vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ always-on pass gate, complement leg

* drive the outputs through three tapered stages
xdrv_t1_p act tapb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper, first stage
xdrv_t1_n act tapb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ taper, first stage
xdrv_t2_p tmid act vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ taper, second stage
xdrv_t2_n tmid act vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ taper, second stage
xdrv_t3_p out tmid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pump switch and wire, 11 fF
xdrv_t3_n out tmid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pump switch and wire, 11 fF
xdrv_c1_p actb tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper, first stage
xdrv_c1_n actb tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ taper, first stage
xdrv_c2_p cmid actb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ taper, second stage
xdrv_c2_n cmid actb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ taper, second stage
xdrv_c3_p outb cmid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pump switch and wire, 11 fF
xdrv_c3_n outb cmid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pump switch and wire, 11 fF
xalign_t_p cmid tmid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ cross-coupled pair, pulls the legs together
xalign_t_n cmid tmid vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ cross-coupled pair, pulls the legs together
xalign_c_p tmid cmid vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ cross-coupled pair, pulls the legs together
xalign_c_n tmid cmid vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ cross-coupled pair, pulls the legs together

Cw_x x vss 1f $ estimated wire load
Cw_state state vss 2f $ estimated wire load
Cw_tap tap vss 1f $ estimated wire load
Cw_tapb tapb vss 1f $ estimated wire load
Cw_act act vss 2f $ estimated wire load
Cw_actb actb vss 2f $ estimated wire load
.ends pq_pfd_half
