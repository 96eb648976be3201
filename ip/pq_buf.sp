* pq_buf differential to CMOS buffer

.subckt pq_buf vdd vss inp inn out outb

* amplify in the input pair
* The pair takes the ring outputs directly, because the ring holds its common mode a fixed drop
* below vdd. At ss and -40 C the inverters sit below threshold at their trip point and have too
* little gain for a 0.35 V swing at 1.5 GHz, so this stage supplies that gain from a fixed current.
Xa_p dn inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain 1.5 at 1.8 GHz, ss cold
Xa_n dp inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gain 1.5 at 1.8 GHz, ss cold
Xrl_p vdd dp vss sky130_fd_pr__res_high_po_0p35 l=5 $ 6.7 kohm, pole above 2 GHz
Xrl_n vdd dn vss sky130_fd_pr__res_high_po_0p35 l=5 $ 6.7 kohm, pole above 2 GHz
Xrt tail vss vss sky130_fd_pr__res_high_po_0p35 l=5 $ 96 uA at tt, no bias branch
Cw_dp dp vss 2f $ estimated wire load
Cw_dn dn vss 2f $ estimated wire load
Cw_tail tail vss 1f $ estimated wire load

* couple the positive side
* The resistor from p1 back to gp biases the first inverter at its own trip point. This cancels
* the first stage's own offset, which sets most of the duty error under mismatch.
Xcc_p dp gp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF, passes 0.85 of the swing
Xrb_p p1 gp vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, small end capacitance
Cw_gp gp vss 2f $ estimated wire and plate load

* couple the negative side
Xcc_n dn gn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF, passes 0.85 of the swing
Xrb_n n1 gn vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, small end capacitance
Cw_gn gn vss 2f $ estimated wire and plate load

* amplify in the first inverters
Xp1_n p1 gp vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ overdrives the stage two latch
Xp1_p p1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 nf=2 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ trip point near vdd/2
Xn1_n n1 gn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ overdrives the stage two latch
Xn1_p n1 gn vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 nf=2 ad=0.9135 as=0.9135 pd=6.88 ps=6.88 $ trip point near vdd/2
Cw_p1 p1 vss 1f $ estimated wire load
Cw_n1 n1 vss 1f $ estimated wire load

* square up in the second inverters
Xp2_n p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the first stage
Xp2_p p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ ratio 3, equal edges
Xn2_n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on the first stage
Xn2_p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ ratio 3, equal edges
Cw_p2 p2 vss 1f $ estimated wire load
Cw_n2 n2 vss 1f $ estimated wire load

* tie the paths at stage two
* The cross-coupled inverters make the two paths complementary, so a rise and fall delay
* difference in one path is shared with the other and the duty error stays small. Do not remove
* them for speed: without them the duty error at 1.8 GHz rises to about 2 %.
Xx2p_n n2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ 5/8 of stage two, holds back the first stage's duty error
Xx2p_p n2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 nf=1 ad=0.4524 as=0.4524 pd=3.7 ps=3.7 $ 5/8 of stage two, holds back the first stage's duty error
Xx2n_n p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ 5/8 of stage two, holds back the first stage's duty error
Xx2n_p p2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=0.15 nf=1 ad=0.4524 as=0.4524 pd=3.7 ps=3.7 $ 5/8 of stage two, holds back the first stage's duty error

* build drive in the third inverters
Xp3_n p3 p2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.48 of the driver, offsets the driver's edge skew
Xp3_p p3 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ ratio 3, 0.56 of the driver
Xn3_n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.48 of the driver, offsets the driver's edge skew
Xn3_p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ ratio 3, 0.56 of the driver
Cw_p3 p3 vss 1f $ estimated wire load
Cw_n3 n3 vss 1f $ estimated wire load

* tie the paths at stage three
Xx3p_n n3 p3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ equal to stage three
Xx3p_p n3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ equal to stage three
Xx3n_n p3 n3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ equal to stage three
Xx3n_p p3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ equal to stage three

* drive the outputs
* The out against outb skew is the rise and fall delay difference that both paths share, so no
* latch can remove it. Stage three is sized so that its own difference cancels the driver's over
* process and temperature, and the driver ratio of 2.56 centres what is left at the 40 fF pin
* load. The skew moves about 0.3 ps for 1 % more driver PMOS width.
Xp4_n out p3 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=2 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ 40 fF pin load in 55 ps at tt
Xp4_p out p3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.9 l=0.15 nf=4 ad=3.741 as=3.741 pd=26.38 ps=26.38 $ ratio 2.56, skew centred
Xn4_n outb n3 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=2 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ 40 fF pin load in 55 ps at tt
Xn4_p outb n3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.9 l=0.15 nf=4 ad=3.741 as=3.741 pd=26.38 ps=26.38 $ ratio 2.56, skew centred
Cw_out out vss 2f $ estimated wire load
Cw_outb outb vss 2f $ estimated wire load

.ends pq_buf
