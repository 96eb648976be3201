* stand-ins for the kit's devices in the leg noise tests: a level 1 nfet without flicker, and a
* high-po resistor of 1 kohm a micron
.model legn nmos level=1 vto=0.5 kp=200u lambda=0.05 gamma=0.4 phi=0.7 kf=0
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
M1 d g s b legn w={w*1u} l={l*1u}
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__res_high_po_0p69 r0 r1 sub l=1
R1 r0 r1 {l*1000}
.ends sky130_fd_pr__res_high_po_0p69
