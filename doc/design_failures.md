# Design failures

Each entry is a failure met while the blocks were designed, with its cause and the fix. Figures are
from schematic runs of the block's own bench unless another run is named.

## pq_ringcore

- **A cross-coupled PMOS pair beside the loads never conducted.** The kit's pfet_01v8 threshold
  (0.8 to 1.1 V) is above the 0.6 V swing. The pair was moved to the cell's tail as an NMOS pair.
- **The first ring latched**, one cell's outputs at vdd and the other's at 0.34 V. The PMOS loads
  were too weak for the tail at a fixed gate bias. The load gate is now set by the replica.
- **f followed itune only as about I^0.6.** The load's I-V shape changed with its gate bias, so the
  amplitude grew with current. The loads are now switched with the band legs at L = 0.15 µm, and
  the replica holds a 0.85 V drop. The slope is 1.0 at tt.
- **The replica loop oscillated** (rep swinging 0.6 to 1.6 V) because its loop gain crossed near
  2 GHz. A 1.15 pF MIM on the amplifier output and a smaller amplifier tail put unity gain near
  100 MHz with 61 to 65° margin.
- **A replica at 1/4 scale would not netlist**, because its smallest legs came to 0.21 µm, under the
  pfet minimum. The replica is at 1/2 scale.
- **The trim LSB was 1.8°**, because one unit was 1/32 of the diode current. A low-density unit bias
  (vunit) brought it to 0.31° at tt.
- **An itune step first pulled f the wrong way** (−35 % for about 4 ns), because the tail current
  rose before the load gate moved. A feed sink from itune, with the replica's source taking back
  half, moves the gate at once. The 63 % step time is now 1.1 to 1.5 ns at tt.
- **Band 0 stayed above 500 MHz at ff and 125 °C** (520.6 MHz at the low end of the tuning window,
  osc bench), because pq_vtoi's I0 rises 16 % there and the ring's bench loads were lighter than
  assumed. The itune mirror master was made 8 % wider, which moves every band down by the same
  share.
- **An AC loop-gain check of the replica gave a meaningless rising gain at ss 125 °C.** The cause
  was not found. Step transients stand in for that corner.

## pq_ringcore layout

- **The first tail leg came out 29.4 µm tall.** The kit's Magic generator takes w as the width of
  one finger, so w = 29.4 with nf = 8 drew eight 29.4 µm fingers. The script now passes w/nf.
- **A DAC switch replaced a delay-cell switch of the same name.** The generator treats a second
  call with an existing instance name as an edit of that instance, so `b_mpassp3` of trim DAC b
  turned cell b's 0.84 µm load switch into a 0.42 µm one and LVS was eight devices short. The DAC
  devices are now named `daca_` and `dacb_`.
- **Metal1 slivers of 5 nm beside the gate contacts of the wide tail legs.** The generator centres
  the diffusion, so a finger of 3.675 µm put its edges off the 5 nm grid, and the script's gate bar
  missed the contact pads by one grid step. Finger widths are now rounded to 10 nm; every width
  stays within 1 % of the schematic.
- **The pfet gate link sat 0.125 µm from the first drain via pad** (met1.2). The link moved out to
  0.46 µm from the first strip.
- **Stubs found no free column** among the switch rows, where the pfet row's stubs to high tracks
  crossed the nfet row's stubs to low ones. The switches, decoder, replica and DAC devices now get
  slots of 3.5 to 4.2 µm, tracks are ordered by the row that uses them, and stubs of one net may
  share a column.
- **Saving the cell as build/layout/pq_ringcore.mag renamed it**, so the GDS held no cell
  pq_ringcore. The script writes the GDS only.
- **The extracted core ran at 0.63 to 0.67 of its schematic** (ring bench, `signoff sim` at tt, ss
  and ff on the first layout to pass DRC and LVS: 649 MHz in band 7 at ss and 125 °C against
  975.6 MHz on the schematic). Each ring node carries
  about 91 fF of wiring, of which 11 to 18 fF was coupling to its complement on the next track,
  which the differential swing doubles. The ring nodes are now interleaved as ip, qp, in, qn
  (658 MHz), and the itune mirror master went from 5.4 to 3.9 µm, 1.38 times the tail current in
  every band.
- **A transient of the extracted core took 1.6 times as long as the schematic's**, because Magic
  extracts each finger as a device (428 devices, 287 once parallel fingers are merged). Parallel
  fingers are now merged into one device with nf (scripts/merge_fingers.py), which moved the ring
  bench's frequency by 0.01 % and costs 1.38 times the schematic (ring bench at tt, CPU time).
- **The fixed-load ring deck timed out** at ss −40 °C and at ff with high R and C in `make
  crossings` on 37df6ff, because its 8-minute limit was set on the schematic. The limit is now
  15 minutes.

- **`make layout` crashed in the finger merge on the quiet-bias core**, because Magic writes the gate
  capacitors' junctions with a scale suffix (`ps=1.2031k`). scripts/merge_fingers.py now reads SPICE
  suffixes and refuses a garbled number.
- **The first drawing of the quiet-bias core took 199,536 µm²**, because the filters' and the timer's
  110 and 120 µm resistors stood upright in the bias row. They are drawn in series segments of at
  most 40 µm beside the MIM capacitor (LVS merges them back), which took it to 113,260 µm².
- **The 20 µm gate capacitors broke Magic's latch-up rules** (LU.2 and LU.3, every diffusion within
  15 µm of a tap). Each is drawn as two halves of 10 µm with the taps on the channel side.
- **The drawn pairs lost their common-centroid halves.** The input and latch pairs of the quiet-bias
  core are each one generator call with nf = 9, without the A B B A halves and end dummies of the
  previous core, because nf = 9 does not split evenly and more pieces would add stubs on the ring
  nodes. The iq bench's mismatch samples carry the cost in the untrimmed error.

## pq_pfd

- **A weak latch across the split output legs made the reset overlap 630 ps at tt**, because it fought
  the pass gate. It was replaced by a cross-coupled pair at the second taper stage.
- **An RC reset delay did not narrow the corner spread**, because the kit's passives move with the
  transistors (ss against ff 1.6 to 2.2). The reset loop is all gates with balanced P/N stages, and
  the reset signal sets each half directly.
- **The refok pulse generator loaded only ref, which gave a 26 ps up/dn offset.** A small input
  inverter on ref and an identical dummy on fb keep the loads equal.
- **An RC lockwin delay swallowed the short up-or-dn pulse**, so the sample clock never fired and
  lockwin stuck high. The delay is an inverter chain that passes the pulse.
- **An AOI22 XNOR recovered slowly through a floating stack node**, giving a lockwin threshold of
  285 ps one way and over 380 ps the other. It is now a mirrored NAND-NAND XOR.
- **The bench's threshold search printed 90 ps when lockwin was already high at the first sweep
  point.** It now reports an edge only after a low sample.
- **Gate and RC delays cannot hold the lock-window threshold within 250 to 330 ps.** The kit's
  res_high_po moves about ±15 % over its corners and the MIM capacitor ±11.5 %, so an R·C delay runs
  from about 0.73 to 1.34 of typical, the same spread as the gate chain (205 to 415 ps), and at the
  crossings it moves apart from the transistors, so no sum of the two fits a ratio of 1.32. Only a
  delay timed by ref can. Two such cuts were tried on the schematic and not kept:
  - A ramp discharged by copies of a current set by a capacitor that ref switches into an NMOS
    diode (Cs·fref·(vdd − Vgs)), started by a one-shot on up-or-dn, with an inverter detector, ran
    573 to 902 ps from the one-shot to the sample clock, and 521 to 627 ps with a comparator against
    the diode's gate, whose own 250 to 370 ps tracked poorly (scratch testbench with pfd.sp's drivers
    and loads; its threshold sweeps stopped on a time step error and gave no figure). The capacitor's
    0.42 µm NMOS transfer switch moved only 63 % of the charge at ss and −40 °C, which 2 µm
    transmission gates mended.
  - A ramp that runs while up-or-dn is high, read by a clocked latching comparator at the second
    edge, with a run-out clock for a missing edge, gave 285 to 395 ps at tt, ss and the crossings
    (pfd.sp), but its comparator often did not decide within the reset pulse, the run-out clock
    fired again while the ramp was restored, and the new gates' load on the act nodes alone took
    the reset overlap to 149.7 ps at ff with high R and C.
  A ref-timed comparator that decides within about 150 ps, on a ramp capacitor that dominates its
  parasitics, is the next cut. The reset overlap cannot use such a bias, because the reset must work
  from the first edge and a ref-timed bias takes 100 to 200 ns to settle. Its gate loop spreads 1.63
  (154.5 to 251.1 ps) against the window's 1.67.

## pq_vtoi

- **A plain NMOS or PMOS input pair could not span vctrl = 0.45 V to vdd − 0.45 V**, because pfet
  |Vth| is about 1.0 V and nfet Vgs about 0.64 V at ss and −40 °C. Complementary degenerated
  half-pairs now fold into a feedback V-to-I.
- **l = 0.15 µm PMOS mirrors gave a loop gain of about 4 and a 60 mV offset**, which pushed the
  output out of saturation at the top of the window. The mirrors are now l = 0.35 µm (PMOS) and
  0.5 µm (NMOS).
- **With R1 at 25 to 50 kΩ the output node's pole sat inside the loop**, giving 6 to 15 dB of
  peaking. R1 is 12.5 kΩ with 8 output units, so the large output gate capacitance sets the
  dominant pole.
- **An RC zero on the itune copy gate removed the peaking but added 0.9 ns of delay** (pole 87 MHz).
  It was removed, and about 1.1 times peaking is accepted.
- **The offset loop's noise reached itune at 3.4 times the vctrl path's.** An RC filter on the copy
  gates brought it to 5.1 pA/√Hz at 1 MHz.
- **A 233 kΩ, 7.2 pF filter made itune take about 9 µs to settle at power-up.** It was cut to
  93 kΩ, which still took 4.3 µs at tt.
- **The 93 kΩ filter resistor was itself the largest noise source at 100 kHz** (10.5 of 25 pA/√Hz),
  because below its 240 kHz corner its own thermal noise reaches the copy gates unfiltered. The
  filter is now 3 MΩ and 12 pF (4.4 kHz), shorted at power-up by a timed bypass.
- **With only the bypass, itune came up in about 1 µs and the first timer opened before it had
  settled** (itune at 28 µA, 8 µs after power-up, tt), because the offset loop slewed the 12 pF
  capacitor with about 17 µA. Three more output mirrors are switched in while the filter slews.
- **The extra mirrors moved the offset loop's balance by about 30 mV**, so a bypass that opened
  with them left a 4 % error that RF then cleared over about 100 µs. The boost now ends at a lower
  timer threshold than the bypass, and the loop returns to its own balance in between.
- **Degenerated tune units (12 kΩ) and tune NMOS mirrors (12.8 kΩ) pushed NM into triode at the top
  of the window**, where it sinks about 50 µA. The local slope fell to half at vctrl = 1.34 V although
  the whole curve stayed within 1.1 % of the old one. The tune units are not degenerated, and the
  mirrors have 4.9 kΩ, which keeps the slope within −3.9 and +2.2 % of its mean at tt.
- **With w = 6 tune units the vctrl-to-itune pole read 206 against the old 208 MHz at ff** (first
  moment of the step response), although the −3 dB frequency had risen to 429 MHz, because the
  degenerated mirrors add peaking. w = 5 units raised it to 219 MHz but let the slope climb 5.2 %
  above its mean at the top of the window at ss, where MOT runs short of drain voltage and the copy
  gains on it. The units are w = 5.5 µm.
- **Tune NMOS mirrors of w = 4 µm with degeneration made the pole 4 % slower than before at ss,
  −40 °C and 1.71 V** (98.7 against 103.0 MHz), though faster at tt, ss and ff. At w = 3 µm NM ran
  short of headroom at the top of the window at ff (slope 5.2 % under its mean). ND1 and NX are
  w = 3 µm, and ND2 and NM w = 3.5 µm.
- **0.4 V of degeneration on the static units left the offset gate at 86 mV at ss, −40 °C and
  1.71 V**, with the offset loop's NM in triode and its input 31 mV off vmid. The units drop 0.3 V,
  which leaves the gate at 0.19 V there.
- **A tune amplifier with 1.4 times the current and lower degeneration cut the noise by 8 % but gave
  1.5 to 1.7 times peaking** in the vctrl-to-itune response. It was not kept.
- **Static units of w = 16 to 32 µm put their drain capacitance on itune** and brought the
  vctrl-to-itune pole 4 % below the old one (104 against 108 MHz at ss). At w = 8, l = 0.35 µm
  itune moved 1.6 % over the 0.5 to 1.0 V compliance sweep at tt, against 1.4 % before. They are
  w = 11, l = 0.5 µm.
- **The vtoi bench ran past its 2-minute limit at tt** once it ran the power-up transient to 8 µs.
  It now stops at 5 µs with a 2 ns step, and its limit is 3 minutes.
- **The tune amplifier's input pairs were weaker than its folding mirrors**, so the mirrors' gate
  noise reached vctrl amplified about two times (215 nV/√Hz at 1 MHz, vtoi bench at ss). Each
  half-pair had its own 14 or 47 kΩ source resistor and carried 4 to 5 µA, which left each pair
  about 20 µS against the mirrors' 73 µS, and the NMOS pair's current passed through two mirrors.
  Each pair now shares one tail resistor, MP1 drives the gate node directly (ND1 and NX are gone),
  and the output units have 10 kΩ at their sources: 80 nV/√Hz at 1 MHz and 130 nV/√Hz at 100 kHz
  at ss.
- **With shared tails and no compensation the vctrl-to-itune response peaked 7.6 times** (vtoi
  bench, ss), because the loop's crossing rose to about 400 MHz, beyond the pole that R1 and the
  output units' drains put on tune_force near 200 MHz. A plain 0.1 to 0.3 pF on the gate node
  brought the peak to 1.1 but slowed the step at the window's top to 110 MHz against 193 MHz
  before. The gate capacitor now has 1 kΩ in series, whose zero cancels the tune_force pole.
- **With MP1 direct and a gate zero of 2.6 to 4 kΩ the response still peaked 1.4 to 2.1 times at
  ss** although the loop kept 73 to 91° of phase margin, because the zero and MP1's path, which
  has no mirror pole, both reach the closed-loop response. 0.45 pF with 1 kΩ keeps the peak at or
  under the old one at tt, ss, ff and ss, −40 °C.
- **Output units of w = 2.75 µm with 15 kΩ at their sources ran MOT out of drain voltage at the
  top of the window** (slope 25 % over its mean at ss, vtoi bench). The units are w = 5.5 µm with
  10 kΩ.
- **With 1.5 times the pair current, the NMOS pair went into triode at the top of the window at ss,
  −40 °C and 1.71 V** (slope 46 % under its mean, vtoi bench at ss_cold), because the 4/0.35 µm
  PMOS diodes it drains into dropped 1.28 V there. The diodes and their mirrors are 8/0.25 µm and
  the NMOS tail 6.5 kΩ.
- **The PMOS pair at l = 0.15 µm left a 32 mV offset at the bottom of the window at ss, −40 °C
  and 1.71 V** that changed across the window (slope −4.2 to +5.3 % of its mean, vtoi bench at
  ss_cold), because MP1's drain sits on the gate node and MP2's on the NMOS diode. At 6/0.25 µm
  the slope stays within −1.3 and +0.7 % there.
- **The quieter tune amplifier slowed the whole tuning path at ss, −40 °C and 1.71 V to 37.6 MHz**
  (model bench at ss_cold, schematic with the extracted core, against 45.5 MHz before), and at ff to
  68.5 against 77.5 MHz, although it is faster at tt (57.4 MHz) and ss (52.1 MHz). The model's step
  falls at 0.72 V there, between the two pairs' ranges, where both carry little current and the
  0.45 pF gate capacitor sets a slow crossing (tune_gate lags 1.81 against 1.27 ns). A 0.15 pF
  capacitor gave 0.93 ns but 1.9 to 2.6 times peaking at tt, ss and ff, and more tail current
  (4.5 kΩ) with 0.2 pF gave 1.06 ns and up to 2.0 times. Low-threshold input pairs in place of
  either pair, which would have moved the handover, broke the slope (−23 % at ss, −40 °C with the
  NMOS pair, +167 % at tt with the PMOS pair, vtoi bench). The capacitor is now 0.3 pF, which gives
  44.3 MHz at ss, −40 °C and 1.71 V, 62.7 MHz at tt and 58.5 MHz at ff (model bench, schematic
  with the extracted core, on ca9fe42) for 1.3 to 1.9 times peaking of the
  vctrl-to-itune response near 250 MHz, far above the loop's bandwidth.

## pq_cp and pq_lf

- **At ff and −40 °C the operating point settled with no pump current.** The PMOS cascode bias took
  its current through a cascode gated by itself, so a zero-current state existed. The cascode bias
  branch now mirrors the branch that ibcp drives directly.
- **The hold switch took 1.8 µs at tt even from a stiff vmid**, because C1 settled only through the
  9 kΩ resistor. A second NMOS switch on C1 brought the worst case to 0.75 µs (ss, −40 °C).
- **The bench's parked drift read −13 mV**, because it measured the filter settling after the
  up-pulse test. The up-pulse test now runs after both parked spans.
- **At ff a bench figure line was split by gmin-stepping notes.** Every figure is now kept in a
  variable and printed at the end of the run.
- **Pump-code units of 1 to 32 µm width (l = 8 µm) were not binary.** On the vtoi bench at tt the
  1, 2 and 4 µm units carried 70, 82 and 91 % of their share, because the kit's narrow devices fall
  in other width bins, and the step from code 31 to 32 was 3.7 % of the nominal current. Every unit
  is now 8 µm wide or a multiple of it (l = 2 µm), which gives steps of 1.59 to 1.78 % at tt.
- **Lower resistors in the pump's cascode bias did not cure the end codes' mismatch.** At the
  highest code the up source gives 2.6 % less than the down sink at the window's top (cp bench, tt),
  where 24 kΩ at that code's bias current puts about 0.47 V across the mirror units. With 14 kΩ the
  highest code still read 2.2 %, and the lowest code rose from 1.6 to 4.4 %, most likely because
  the mirror units then work in triode, where the cascode's drain-induced shift reaches the
  current. 18 kΩ on the PMOS side alone gave 2.5 % at the lowest code and 2.1 % at the highest.
  The 24 kΩ bias is kept, and the end codes' figures stand as an open item.
- **The hold switches could not pass vcalh when cold** (the design review's W3). They were NMOS
  devices with their gates at vdd, in weak inversion at vmid at ss, −40 °C and 1.71 V, and C1 was
  still 68 mV short of vcalh 1.28 µs after a step from vmid (design run of pq_vtoi, pq_hold, pq_lf
  and a parked pq_cp on 9ff79e1). A standard transmission gate does not help there, because the
  two standard thresholds add up to more than the supply: a 20/1 µm gate measured about 1 MΩ at
  1.05 V. The switches are now transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, 40/1 µm on
  C1 and 10/1 µm on vctrl, with an inverter of vc_hold inside pq_lf. A 20/1 µm gate of these
  measures 2.1 kΩ at 1.05 V there, and C1 reaches 1 mV of vcalh in 0.60 µs (hold.sp on
  2c82c69 through `benches/crossings.toml`).

## pq_hold

Figures of the earlier cuts come from design runs of pq_hold alone or with pq_lf, and those of the
present design from hold.sp.

- **The first cut, a current-mirror OTA with 6:1 output mirrors, sat 9.9 mV below vmid at tt.**
  With l = 1 µm the PMOS output carried 20 % less and the NMOS output 20 % more than their diodes,
  because the output sits at vdd/2 and the diodes do not. The output side of the pair now sinks the
  output directly, and the one PMOS mirror is 5 % wide to offset its lower drain voltage (−0.07 mV
  at tt, −0.45 to 0.62 mV at ss and ff).
- **The same cut oscillated with the hold switches open** (a 10 mV input step overshot by over
  1000 %), because its two mirror poles lay far below the unity-gain frequency on 0.8 pF. With one
  mirror, whose pole only forms a doublet, and 3.2 pF on the output, the step overshoots by 5.7 to
  8.8 %.
- **A 1:1 class-AB cut took 1.6 µs (from 0 V) and 2.4 µs (from 1.55 V) at ss** to bring vctrl
  within 5 mV of vmid, because its pair ran in moderate inversion, so neither its current at a
  100 mV error nor its transconductance was enough for 61.5 pF. The output ratio is now 3:1 with a
  wider pair.
- **From 1.55 V, C1 drained through XMH2 in saturation** with its source held near vmid, so the
  switch, not the buffer, set the time (1.1 µs at ss with W = 40 µm). XMH2 is now 100 µm wide and
  XMH1 20 µm (0.79 µs at ss). At ss and −40 °C it still takes 1.47 µs, and 200 µm brought it only
  to 1.12 µs in a design run.
- **From 1.55 V the diode output rose about 38 mV while it sank C1**, and at ss and −40 °C XMH2
  ran in weak inversion, so the hold took 1.47 µs. With vhold tied to vmid by an ideal source in a
  scratch deck it took 0.48 µs, which placed the cause in the buffer. A clamp branch that is off at
  balance (a 0.35-scale copy of M1 against half the reference current, driving a sink into xb)
  now holds vhold within 8 mV of vmid there (0.69 µs, hold.sp at 6647eba through the crossings).
  The sense device first sized at 12 µm sat at its switching point at balance, where 10 % more load
  current moved the offset by 1.5 mV; at 14 µm it is in triode at balance. A 4/0.5 µm clamp sink
  rang. XMH2 at l = 0.25 or 0.35 µm was slower than at 0.5 µm (1.93 and 1.55 µs at ss and −40 °C,
  the kit's reverse short-channel effect), and at 0.15 µm it still took 1.21 µs.
- **hold.sp timed the hold on the last crossing of the band's far edge only**, so an overshoot past
  the near edge would have read as a short hold. It now times the last crossing of the error's
  magnitude. The 5 mV figures stayed the same at tt, ss, ff and the crossings; the 1 mV time from
  1.55 V at ss, −40 °C and 1.71 V went from 0.82 to 1.57 µs, because the hold level sits 0.99 mV
  from vmid there.
- **vcall latched the buffer's output near 0 V at ss, −40 °C and 1.71 V** (28 mV against a 0.62 V
  level, operating point of the same design run on 9ff79e1). Each follower puts its pair source
  about 0.63 V below its gate there, and the PMOS diode sits 1.19 V below vdd, so the input range
  was about 0.72 to 1.05 V, narrower than the 0.62 to 1.05 V that the levels span. The level
  switches, 1/0.15 and 2/0.15 µm standard devices, were also off near vcalh there. The followers,
  the pair, the clamp's sense device, the PMOS mirror and the level switches (now 2/0.5 µm) are
  low-threshold devices, and the pair's sources sit 85 mV above ground at vcall there.
- **With the low-threshold mirror, 3.15 times the diode put the hold level 2.6 to 7.1 mV above
  vmid** (design runs at tt, ss, ff and two crossings), because d1 now sits above vhold instead of
  below it. At 2.635 times the vmid offset is
  −0.84 mV at ss, −40 °C and 1.71 V and 0.87 mV at ff (hold.sp on c73c665). At 2.6 times it
  was −1.10 mV at ss, −40 °C and 1.71 V, and the bench's 1 mV time from 0 V could not be read
  there. The offset still differs between the levels by about 4 mV (vcalh −2.87 to −1.03 mV, vcall
  1.67 to 3.27 mV over tt, ss, ff and that crossing).
- **A 10 mV step with the switches open overshot by up to 12.1 %** (ff, hold.sp on c73c665), against
  9.1 % before, once the mirror was made of low-threshold devices. The output
  capacitor went from 3.2 to 4.6 pF, which gives 4.1 to 7.8 % over tt, ss, ff and ss, −40 °C and
  1.71 V, and C1 still reaches 1 mV of vcalh in 0.60 µs there (hold.sp on 2c82c69).

## pq_buf

- **Out against outb skew was 12 to 15 ps at ss, −40 °C and 800 MHz** in the first cut, because a
  slow first stage drove a large second stage. The second stage is now about fanout 1, with
  cross-coupled pairs on stages 2 and 3 and a driver ratio of 2.55.
- **A replica-biased first stage gave up to 3.5 % duty error on mismatch**, from about 15 mV of
  trip-point offset against a 0.26 V gate swing. Each path now biases its own first inverter
  through a feedback resistor (worst 1.07 % over 8 seeds).
- **A cross-coupled pair on the first stage latched at ss, −40 °C.** It was removed.
- **The self-biased first stage stopped toggling at 1.0 GHz, ss, −40 °C and 0.4 V swing**, from the
  resistor's Miller-reduced load and low gain-bandwidth. The first stage is 1.5 times larger.
- **A cross-coupled pair on the outputs made skew worse by 1 to 4 ps.** It is not used.
- **The buffers stopped toggling on band 7 at ss and −40 °C** (about 1.35 GHz, 0.40 V swing, osc
  bench). The two thresholds there add up to 1.73 V, more than the supply, so the self-biased first
  inverter sat below threshold and could not flip the stage-2 cross-coupled pair. An NMOS
  differential pair with res_high_po loads now drives the coupling capacitors, and stage 3 and the
  driver were made smaller so stage 2 runs at 1.8 GHz. Without the stage-2 pair the duty error
  was 6 % at 1.5 GHz, and an AC-coupled stage 2 lost swing and still stuck.
- **The bench read outb's low time as its duty, and a failed measurement kept its old value.** outb's
  duty is now 100 minus its low fraction, every result is preset to −1, and each period is checked
  against the input's.
- **The buf bench's first cut read 0.41 and 0.48 % duty error at tt (−40 and 125 °C)**, against
  0.08 and 0.13 % once settled. It measured five cycles after 5 ns, while the first inverters' bias
  resistors were still settling from the ring's start-up kick (about 3 ns time constant, up to
  2.7 % off at 3 ns and 0.1 % at 10 ns). Such an error can also cancel a mismatch offset. The
  bench now finds the frequency in a short first run and measures duty after 10 ns.
- **Out against outb skew read 1.48 ps at tt and up to 2.42 ps at ff, 125 °C and 1.71 V**
  (bufalone), although both paths are mirror images and kept equal duty. It was the rise against
  fall delay difference that both paths share, which no latch sees. The driver's slow PMOS rise was
  cancelled by stage three at one temperature only, and the first inverter's duty error reached the
  outputs at −40 °C. Scaling stage three, its latch and the driver by about 1.4 alone left ss at
  −1.87 ps, and a doubled stage-three latch gave 2.10 ps there. Stage three and its latch are now
  2.4/7.2 µm, the driver 5.04/12.9 µm and the stage-two latch 0.52/1.56 µm, which gives 0.19 to
  0.72 ps over the sign-off corners and the crossings (bufalone on d3e2d5f) for about 0.19 mW more a
  buffer at tt. The whole IP still reads 1.01 ps at ff, −40 °C and 500 MHz (buf bench), where the
  ring's own asymmetry adds to the buffer's, and up to 2.05 ps on the mismatch run.

## pq_div

- **It counted 7 to 9 instead of 10 or 13 at 800 MHz, tt, while 1.6 GHz was right.** The clocked pfet
  sat at the vdd end of the first TSPC stage, so charge sharing lifted x1 and y1 drained during the
  long clock-high phase. The clocked pfet now sits next to x1 in every first stage.
- **It counted N + 2 at N = 13 and 16, ss, −40 °C, 1.3 GHz.** The bit-3 flop's slave node drove the fb
  buffer and five gates through a 0.5 µm pass gate. The flop now drives a light inverter, and q3 and
  fb are rebuilt by two inverters.
- **The Johnson counter could lock into an unused loop of states at P = 6 or 8 after p changed while
  running**, found by listing every state in Python. d3 = q2·(q3 + q1) breaks those loops.
- **fb taken from bit 1 would have been high only 2.0 ns at ff, 2 GHz, N = 10.** fb is taken from bit 3
  inverted (3 of 5 counts, 3.0 ns).
- **The bench's first rst release came 40 ps before the sampling edge**, risking metastability in the
  latency measurement. rst is now released 0.1 period after a rising clock edge.

## pq_iqdet

- **A two-pole RC filter could not give both ripple under 1 mV and settling within 40 ns**, and the
  pole spread over the corners made it worse. The filter has four RC sections, with the last
  capacitor about 45 fF against comparator kickback.
- **A chop toggle inverts the XOR ripple**, leaving a 25 to 40 mV filter transient that the slow pole
  had not cleared after 40 ns. The faster filter leaves 1.0 mV at the second decision at tt.
- **The XOR high level sagged to 1.54 V into the 10 kΩ filter input**, and the gain depended on it.
  The pull-up is twice as wide (4.2 µm per series pair).
- **A phase-like offset of 0.18° that chopping cannot remove**, because y drove two top PMOS devices
  while x drove one top and one bottom. The PMOS network is split into two halves of opposite order
  (0.03° left at tt).
- **In the bench, `>` in `let` was read as redirection**, and settling measured on continuous averages
  never passed because of kickback. The bench uses `gt` and samples just before each clk rising edge.
- **The chop settling depends on where in the output period chop toggles.** `benches/iqdet_phase.sp`
  toggles it at eight phases of the 800 MHz period, and at ss the residue at the second decision
  ranges from 1.40 to 3.53 mV at 0.5° and reaches 8.28 mV at 2° (2.88 mV at tt, 6.96 mV at ss and
  −40 °C, 6.46 mV at ff with high R and C; iqdet_phase at 8079d77). Three cuts were tried on design
  runs of the iqdet.sp deck and not kept:
  - Pass gates that swap the two filters between the XOR and XNOR outputs, and swap back at the
    comparator, remove the step at a toggle (0.66 mV at tt and 1.91 mV at ss at 40 ns), but the gate
    in series with the XOR output raised the gain to 28.9 mV/deg at tt and 34.0 at ss, more with
    wider gates, with power at the block's budget.
  - Swapping I with Ib and Q with Qb together at the multiplexers, with a break-before-make swap at
    the comparator, keeps the filters' sense and settled within 40 ns at the bench's own phase on
    most corners, but a switch that falls inside an I or Q edge puts about 10 fC into each filter's
    first node, which its 12 to 16 ns pole still holds 40 ns later (up to 5.0 mV at 0.5° and ss over
    the eight phases). With 1.5 µm output switches (63 kΩ at ss and −40 °C) the gain read
    19.9 mV/deg there.
  - The same swap with chop retimed by a flip-flop clocked from the XNOR output, to put the switch
    between input edges, left 4.8 mV at two phases at ss, because the delay from an edge to the
    switch is about a quarter period there and no fixed delay stays between edges from tt to ss.
  A linear model of four- and five-section RC ladders within the block's power leaves 2.9 to
  7.5 mV at 40 ns at ss over the worst phase, so re-sizing the filter alone cannot meet both
  figures. A chop switch held inside a stable window of I and Q at every corner, with equal loads
  on all four phases, is the next cut (about 30 to 80 µW).

## Loop and benches

- **pq_ctrl's tied pump code and level stopped every logic case** with d_cosim's "output scheduled
  with impossible delay" warning at 0.1 ns, because continuous assigns of constants change the
  outputs at time zero, before d_cosim's first step. icp and lev are now registers set by reset,
  like vc_hold, and the logic bench passes its 16 cases.
- **The vtoi bench's p_mw read 1.12 mW at tt** once its pump-code copy shared the block's supply.
  The copy and its pump now run from their own source, and p_mw is the block's alone (0.49 mW).
- **wrdata wrote six significant digits**, so edge times near 1 µs lost 10 ps and repeated. The
  benches set `numdgt=12`, and the reader drops time points that ngspice writes twice at
  breakpoints.
- **The osc bench ran about 2.5 % faster than the whole IP at the same vctrl** (band 5 at vmid,
  827 MHz in the bench against about 807 MHz extrapolated from open-loop runs of pq_top, tt), because
  its fixture left out pq_top's 4 fF wire estimates on the four ring outputs. The fixture now
  carries pq_top's wire loads, and the loop bench takes the lock voltage from open-loop runs of the
  whole IP.
- **The whole transistor loop took 33 to 48 minutes a corner**, over CI's budget and the
  specification's 30-minute rule. The loop bench now uses the specification's split (a settling
  run around the behavioural oscillator, then ten reference cycles of the whole IP in lock), and
  the whole run stays as `make loop-full`.
- **A run started "in lock" could begin up to a clock cycle (22°) off**, because the divider's first
  edge after reset moves by one clock cycle with the release phase. The loop bench runs the whole IP
  open-loop at the lock voltage first and shifts the reference by the first divider edge that this
  run shows, since both runs are the same circuit from the same state up to the pump's enable.
- **The deterministic jitter (a stretch row) rose from 4.67 to 5.89 ps at ff** between the CI runs
  of c1a55df and 15d8321, over its 5 ps. With the resized pq_buf alone on ce1203f it read 5.16 ps
  (signoff sim of loop at ff on 730e72f). The rest came with the other merged changes, pq_hold's
  clamp (whose switches are open in lock) and the move of the bench code (identical figures at tt),
  and its cause was not found. The figure is the spread of the output
  periods over the judged cycles of a ten-cycle run started in lock, so it holds what the loop
  still settles as well as the divider's pattern on the ring, and it was not split further.

## Loop model

- **A zero-volt branch in the Verilog-A oscillator read zero current**, because OpenVAF collapses
  such a branch and drops its current. pq_fbosc senses itune in a 10 Ω branch instead.
- **The oscillator's states turned 0.033 % slow at 200 ps steps**, the trapezoidal rule's phase
  error at 100 steps a cycle. The states now turn at a quarter of the divided frequency and fb
  follows sin 4θ, which cuts the error 16-fold (2·10⁻⁵ at 200 ps in a stand-alone run).
- **The V-to-I gain fault was not caught at first**, because at ff the doubled gain moved every band
  centre so far that the model's cold start ended in band_fail, and the model bench then exited
  with an error instead of printing its bandwidth. signoff counts such a run as an error, not as a
  caught fault. The bench now prints every figure that it measured and leaves lock_us out when a
  cold start never locks, which fails the lock_time row on its own.
- **The whole CI took 241.5 CPU-minutes** (66f9c4f), over its budget of 240, because the osc and
  model benches and their reruns under two faults spend most of it in oscillator transients. Those
  transients now measure five cycles after 5 ns of start-up instead of six after 8 ns, which
  brought the whole run to 221.9 CPU-minutes (33a9e93) and moved the range and overlap rows by
  under 0.1 %.
- **The first time-domain loop model counted some reference edges twice**, because it placed them
  by comparing floating-point step times with multiples of the period, and an open up pulse was
  never closed. Reference edges now fall on whole step counts, and the model agrees with the
  settling run to 1.8 % of the first error at tt.
- **With the bias wait at 128 cycles the logic bench's n_16_to_15 case failed** (still calibrating at
  cycle 1000), because every case disturbed the loop at a fixed cycle chosen for the 64-cycle wait.
  The cases now disturb it at cycle 1100 and the N-change runs last 1100 cycles beyond that.
- **Buffering the hold level and adding the buf bench would have taken CI over its budget** (about
  240 CPU-minutes). The model bench now measures each band at the two ends of the tuning window
  only, which saves eight oscillator transients in each of its six runs.

## Reference spur

- **The first spur run read −74.8 dBc, most of it settling residue**, because it started 1° off
  lock and ran 60 cycles at a relative tolerance of 1e-3 and 10 ps steps, so the filter was still
  moving when the ripple was taken. The bench now aims the first compare near the offset at which
  the pump settles with two one-cycle runs, runs 20 cycles at a relative tolerance of 1e-5, and
  fails when the worst sideband moves by more than 1 dB between the last two windows.
- **A coarse settling run before the measured one gave −97.8 dBc**, too good, because its 100 ps
  steps misplaced the pump pulses by 5 to 30 ps. It was dropped. The measured run keeps a 25 ps
  step, and a 10 ps check moved the figure by 0.15 dB.
- **Removing the drift before the DFT took about 0.6 % of each tone with it.** The mean, a line and
  the harmonics are now fitted together.
- **With pq_hold's clamp and the resized pq_buf the 20-cycle run was not periodic** (CI run of
  15d8321: −94.5 dBc, −1.18 dB on the window before), so ref_spur gave no figure. C1 still settles
  with the filter zero, and the 50 MHz line falls by about 0.6 dB a window from 30 to 40 cycles at
  ss (−96.25 dBc, −0.63 dB at 30; −97.51 dBc, −0.64 dB at 40; signoff sim at ss). The run lasts 30
  cycles.

## Quiet common bias

These were met while the ring core was redesigned for the architecture's "Tuning bias and noise",
on the schematic at tt unless another run is named.

- **Loads at L = 0.3 µm halved the ring's swing** (±0.23 V against ±0.44 V differential in band 5,
  with vp held at its operating point). At twice the length the PMOS load saturates near the
  replica's 0.85 V drop and acts as a current source. The loads stay at L = 0.15 µm, whose
  short-channel output resistance keeps them resistive.
- **The first error amplifier starved itself.** With an 8/2 µm PMOS mirror its diode side sat at
  0.25 V and pulled the input device into triode, so vp stuck at 0.33 V while rep missed vref. A
  32/2 µm mirror fixed the bias but put its pole near 110 MHz, and the replica loop rang (vp swinging
  120 mV at about 125 MHz, the ring's amplitude modulated). The mirror is 8/0.5 µm.
- **A 30 mV vctrl step rang for 15 ns and first moved f the wrong way** with only a gate capacitor on
  vp (overshoot to 1.5 times the step, or a 0.2 to 0.4 dip before the rise with 2 to 4 pF more). A
  1.05 kΩ zero resistor in series with a 1 pF gate capacitor settles the step without overshoot or
  dip at tt, ss and ff, both temperature ends.
- **A trim by switched long load legs slowed every band by about 22 %** (1049 against 1345 MHz for the
  previous core at ss, 125 °C, band 7, top of the window). A unit of 0.3 % of the load needs a PMOS of
  0.42/1 or 0.42/2 µm, and in triode most of its channel charge sits on the ring node. The trim DAC
  now switches NMOS units from the static line onto each cell's tail: 20 µA more in cell a moves Q
  against I by 2.2° at a fixed load gate, so a unit of 0.66/2 µm (about 1.8 µA) gives 0.13 to 0.17°
  a code.
- **pq_vtoi alone lagged 56° at 40 MHz** once four of its output units fed the tune legs (ss, 125 °C,
  itune into the tune master and 150 fF), because twelve 5.5/1 µm units loaded its tune amplifier's
  gate node. At 2.75/0.5 µm, with the tune master and legs a third as wide, it lags 20 to 27° at
  40 MHz at tt, ss and ff, and its output noise is within 3 % of what it was.
- **With a quarter of the tail on the tune legs, the bands did not overlap at ss and 125 °C** (−8.2 %,
  osc bench on the schematic), because the ring's frequency follows its tail current more weakly at
  ss (tuning span ±7 % against ±11 % at ff). The tune legs carry a third of each tail at vmid.
- **pq_vtoi's share does not shrink with the tune legs' share.** Its noise referred to vctrl is about
  250 nV/√Hz at 1 MHz (7.8 pA/√Hz on 40 µA/V at ss, 125 °C), and the output sees it as Kvco times
  that, which the lighter tuning does not change, because Kvco stays near 0.25 f per volt. Twice the
  width and length in its tune amplifier's NMOS mirrors cut it by 16 % at 1 MHz but added 5 to 9° of
  lag at 40 MHz, and were not kept.
- **The cold start at N = 13 never ended its band search at ff** (model bench, extracted core),
  because the band step had grown to 1.16 to 1.17 there and 650 MHz lay more than the search's 7 %
  from both neighbouring band centres. The band ladder is now 1.125 a step from a 6 % larger band 0
  tail.
- **The tuning pole was 38.0 MHz at tt and 35.8 MHz at ss on the extracted core** (model bench),
  2.2 ns of it between the itune current and the tune master's gate, which carries 143 fF of wiring
  across the core. The tune master's degeneration went from 6.9 to 3.45 kΩ, with every tune leg's
  resistor halved.

- **The swing reference was 45 mV short at pq_ctrl's first count at ss, −40 °C and 1.71 V** (new
  power-up bench benches/corestart.sp on the schematic, ring 2.83 % off its settled frequency). Its
  10 pF filter capacitor charged through the divider's 28 kΩ and a 1/0.15 µm bypass switch whose PMOS
  half is off near 0.9 V there. With 4 µm switches and 5 pF, vref was pulled 5.7 mV high after the
  bypass opened at ff (0.79 %), most likely through the error amplifier's input capacitance while
  rep settles. The divider is now half as resistive with 10 pF and 4 µm switches: 0.012 % at
  ss, −40 °C and 1.71 V, but still 0.60 % at ff (3.6 mV on vref), which stands as an open item.
- **The first CI run of the redrawn core failed on a planted fault**, because the band ladder's
  resize changed the lines around band_leg_wrong_output's patch and the patch no longer applied.
  tests/test_faults.py now checks that every fault patch applies without fuzz.

## Ring pairs and shares

These were met while the ring's pairs, tails and tune legs were resized for the architecture's
"Shares", on the extracted core.

- **At 1.9 times the tail current the analog blocks took 13.21 mW at tt** (power bench), over the
  12.85 mW that the power row leaves once pq_ctrl's 0.85 mW and the phase select's 0.3 mW are
  counted. At 1.8 times they took 12.97 mW, and the core now runs at 1.725 times.
- **With the pairs at 0.18 µm and 1.8 times the current, the tuning pole was 32.4 MHz at ss** (model
  bench), because N = 13 fell in band 5 at vctrl 1.244 V, near the top of the window, where pq_vtoi's
  tune amplifier lags 1.83 ns against 0.45 ns at tt. The top band at ss and 125 °C was 826 MHz. The
  pairs at 0.17 µm gave 872 MHz and put that point at 0.92 V (pole 48.0 MHz).
- **The pairs at 0.17 µm lost the cold start at N = 10 at ff** (model bench): band 0 ran at 542 MHz
  at vmid, 8.4 % above 500 MHz and beyond the band search's 8 counts of 128. The tails at 1.725
  instead of 1.8 times lower every band by about 3 %, and band 0 is chosen there again.
- **A latch pair at 0.75 of the input pair's width did not oscillate at ss and −40 °C** (ring bench),
  though it ran at 1163 MHz at 125 °C against 872 MHz. At 0.9 of the width it oscillated and ran
  11 % faster, but `make probe` gave 1.84 and −1.87 GHz/V for the input and latch devices against
  1.74 and −1.76, and the latch devices' gate flicker rose 7 %, which the longer pairs that the
  speed would allow only win back. The latch stays as wide as the input pair.
- **The pump current had to follow each resize**, because where N = 13 falls in a band sets Kvco at
  the nominal point: 2.32 MHz at 129 µA with the pairs at 0.18 µm, but 3.20 MHz at 144 µA once the
  bands moved down (band 4 at 0.746 V, Kvco 123 MHz/V). NBO is 4.8 µm for about 117 µA at tt.
- **With a quarter of the tail on the tune legs the bands overlap by only 1.2 % at ss, low R and C
  and −40 °C** (`make crossings`' osc run), where the ring follows its tail with an exponent of
  0.55. Every sign-off corner keeps 14.9 % or more. It is not fixed: a tune share of about 0.275
  would restore 10 % there for about 10 % more jitter from pq_vtoi and the tune master, and it
  stands as an open item.

## Random jitter

- **Second recorded attempt: the ring's pairs, tails, tune share and replica, 30.2 to 19.6 ps at ss**
  (jitter bench, extracted core, CI run of d3c04a3, band 7 at N = 16). The input and latch pairs went from
  36/0.15 to 73.44/0.17 µm, and every tail, load, trim and replica leg to 1.725 times its current,
  which took the analog blocks from 9.59 to 12.23 mW at tt (power bench). The tune legs carry a
  quarter of each tail instead of a third (least band overlap 42.0 to 14.9 %), the tune master is
  4/0.3 µm at 1.5 times itune (pq_vtoi sends six of its units there instead of four), and the
  replica's static base leg is twice a cell's length and width. Icp went from 73.5 to 114.0 µA at tt
  for the nominal bandwidth (2.40 MHz), and the bandwidth at ss and N = 16 is 2.07 MHz against
  1.98 MHz. The split went from ring 23.0 ps (pairs and loads 22.5, tail legs and trim units 4.5) to
  15.2 ps (14.9, 3.0), replica half-cell 12.5 to 8.1 ps, pq_vtoi 11.5 to 7.2 ps, tune master 9.3
  to 5.1 ps, replica amplifier with static line and swing reference 2.7 to 2.4 ps, pump and filter
  resistor 1.48 to 1.21 ps, and detector and divider 0.20 to 0.20 ps. With the loop at 2.55 MHz
  the estimate is 17.6 ps. The pairs' share was checked by `make probe` on d080653: 13.2 ps for the eight pair devices, +1.74 and −1.76 GHz/V for an input and a latch device. The pairs at
  the ring's share would need about twice their gate area again at the same frequency, which the
  power row's room and the top band (837.9 MHz at ss and 125 °C) do not leave. The replica's tune
  legs and the tune master are held by the tuning pole, and the replica's current sets the swing
  for both cells, so its legs map one to one into the frequency. pq_vtoi's input-referred noise
  and the bandwidth calibration are the parts of the third attempt.

- **The quieter tune amplifier, the third attempt's first part, brought the estimate from 19.6 to
  18.3 ps** (jitter bench at ss, CI runs of d3c04a3 and 5eea248, extracted core). pq_vtoi's share
  fell from 7.2 to 2.8 ps, inside its 3.3 ps, because its input-referred noise at 1 MHz fell from
  215 to 80 nV/√Hz at ss (vtoi bench). The ring (15.1 ps), the replica half-cell (8.1 ps) and the
  tune master (5.1 ps) are unchanged and still over their shares, and the loop runs at 2.08 MHz
  where the shares assume 2.55 MHz (16.5 ps there). The bandwidth calibration is the rest of the
  third attempt.
- **The bandwidth calibration, the third attempt's second part, brought the estimate from 18.3 to
  16.3 ps** (jitter bench at ss, CI runs of 5eea248 and 91bc09c, extracted core, band 7 at N = 16).
  The calibrated code (45) puts the loop at 2.64 MHz where code 32 gave 2.08 MHz, so the flicker of
  the ring and the bias nodes is tracked further out. The split went from ring 15.1 to 13.4 ps
  (switching devices and loads 14.8 to 13.1), replica half-cell 8.1 to 7.3 ps, tune master 5.1 to
  4.5 ps, pq_vtoi 2.8 to 2.6 ps, replica amplifier with static line and swing reference 2.4 to
  2.1 ps, and pump and filter resistor 1.2 ps. The ring's switching devices alone exceed the 12 ps
  limit. Halving their flicker needs about twice their gate area again at the same frequency,
  which the power row (12.22 of 14 mW) and the top band (838 MHz at ss and 125 °C) do not leave,
  and the replica half-cell and tune master are held by the tuning pole (above 40 MHz), so
  random_jitter stands unmet after its three recorded attempts.
- **The common bias of the ring gives 129.9 ps at ss** against its 4 ps share (jitter bench at ss,
  extracted core, band 7). The nodes that move every cell together carry flicker noise into the
  frequency through their measured d f / d V: vbc at 9.06 GHz/V from the replica amplifier and the
  swing reference (101.7 ps), the load gates vpa and vpb at about −2.4 GHz/V with 151 nV/√Hz at
  1 MHz from the trim DACs' diodes, feed sinks and loop sources (60.8 ps), and the 3.9/0.5 µm itune
  master (51.4 ps). The fix is the quiet common bias of the architecture's "Tuning bias and noise":
  a filtered static line from a large degenerated master, separate tune legs with about a quarter
  of the tail, and a replica amplifier and DAC bias sized for flicker. It is built with the core
  redrawn (see Quiet common bias): the common bias gives 19.6 ps and the whole estimate 30.2 ps
  (CI run of 6bc0273), still over the limit.
- **The ring's own devices give 22.9 ps** against their 8 ps share, mostly flicker of the
  minimum-length input and latch pairs (19.99 ps) and the tail legs (11.2 ps). Twice the minimum
  length where speed allows, and loads with less d ln f / d vp, are the levers. On the quiet-bias
  core they give 22.5 ps; loads at 0.3 µm were tried and halved the swing (see Quiet common bias),
  and the pairs were not lengthened, because the top band at ss and 125 °C has 11 % to spare.
- **A first impulse sensitivity fit took its period from the start-up** and gave wrong steps. Each
  kick is now fitted from the two crossings before and the two after it with a common period, and
  the kicks start after 18 cycles, when the start-up ringing (about ±0.3 % of the period) has died.
- **Counting each device at the node where it moved the frequency most overstated the DAC unit
  bias**, whose paths through the replica and the DACs cancel. Each device now counts once, at the
  first node down the bias chain where it reaches a tenth of its largest noise.

## Bandwidth calibration

- **The bands do not share one tuning law.** The plan assumed that d ln f / d vctrl has nearly the
  same shape in every band (bands 1, 4 and 7 within about 5 %). On the resized extracted core the
  slope at vmid rises with the band: band 7's is 1.045, 1.073 and 1.092 times band 4's at ss, tt and
  ff, and band 0's 0.93, 0.90 and 0.89 times (model bench bands.csv, CI run of 5eea248). Band 4's
  law alone would set the code up to 9 % off in the outer bands. pq_ctrl now weights the slope by a
  fixed table, each band's ratio as the geometric mean over the corners at which it can lock, which
  leaves up to about 2.7 % at the outer bands.
- **The curvature from 256-period counts was too noisy.** With whole reference cycles a count is
  known to one cycle in about 2000 to 2500, so the second difference that gives the curvature carried
  about 15 % of noise (one sigma), and at lock points 0.4 V from vmid that moved the slope by up to
  5 % (a Monte Carlo of the count phases on the three corners' laws gave a worst error of 11 %). The
  calibration counter samples fb8 on both edges of ref and counts half cycles, which halves the
  quantisation at the same 256 periods a level (worst 7.5 % in the same Monte Carlo, with the code's
  rounding).
- **The first code step took 213 cycles.** The serial arithmetic evaluated the lock point's slope
  after band search with three divisions and four multiplications, which put 4.3 µs between the end
  of band search and the pump and would have raised the lock time after band search from 2.2 to
  about 6.5 µs at ss. Band search only succeeds with its count within 8 of 128, so the law step now
  evaluates the slope at counts 120, 128 and 136 and the code step takes the quadratic through them
  (within 0.2 % of the direct form).
- **The first calibrating controller was five times the old one's area** (48,400 against 9,800 µm²,
  658 flip-flops, 3.28 mW in the flow's estimate, 16 to 20 minutes of flow, past the bench's 15-minute
  limit). It carried 24-bit operands with 20 fraction bits, every intermediate in its own register,
  and a wide shifter. The operands are now 20 bits with 16 fraction bits (codes within one of the
  wider form on 3,030 vectors) and the intermediates share registers, which gave 40,702 µm², 568
  flip-flops and 3.17 mW (flow bench, CI run of 91bc09c) and a 16 to 19 minute flow, for which the
  bench's limit was raised to 30 minutes. That is still past the plan's controller budget and
  stands open (ctrl_area_power).
- **cp_en rose one cycle before icp took the calibrated code**, so the pump ran a cycle at the old
  code (32 after reset). The logic bench showed it, and icp now changes on the edge that raises
  cp_en.
- **The calibrated bandwidth read high at ss.** With K set for tt, the first model runs gave −2.1 to
  +1.7 % at tt, +2.6 to +5.2 % at ss and −2.5 to −1.0 % at ff. Icp·R / vdd runs 1.9 % high at ss and
  1.2 % low at ff against tt (the pump code's current on the model bench), and the calibration cannot
  see it. K was lowered by 1.1 % to centre the three corners.
- **The behavioural hold switches stopped the ss logic run** with "timestep too small" at 1 ns when
  the run was long. They are now conductances that follow their gate voltage.
- **pq_ctrl's code first had to agree with the reference within one code on ideal counts**, and at
  ss and N = 14 it read 43 against 45. pq_ctrl's band count depends on where fb8's edges fall
  against ref, and one count moves the code by up to about one. The model bench now compares with
  the reference's codes for band counts within one of ideal (44 and 45 there).

- **The start-up residue broke the calibrated bandwidth.** With the model oscillator started from
  the residue that the core's start-up run gives (about 0.3 % over the first count) and the first
  count 32 cycles after the bias wait, bandwidth_calibrated read 17.7, 13.5 and 9.4 % at tt, ss and
  ff against 6 % (model bench on fabaa1c), because a fast first vmid count roughly doubles the
  fitted curvature. The first level is now held for 5700 reference cycles (114 µs, about three
  time constants of the static line) and the levels run vmid, vcalh, vcall, vcall, vcalh, vmid, and
  the row reads 3.94 % at ff (model bench on 0e4a1f8).
- **The timer couples into vref.** In the extracted core the bypass timer's settle net has 62 fF to
  vref, and settle keeps rising by about 0.9 V after the bypass opens, which pulls vref up by about
  4.3 mV at 5 µs at ff (corestart.sp's held-ring case on 96c20a8). That is most of the 0.7 to 0.8 %
  residue at ff, which the earlier note put down to the error amplifier's input. The first-level
  hold covers it. Routing settle away from vref in the layout script is the fix at its source and
  was not made. vstat also rises by about 1.1 mV over 10 µs after power-up, for a reason not found.
- **The law's own shape.** On the measured five-point tables the slope flattens toward the top of
  the window, so the calibration's quadratic misses the slope at the lock point by up to about 4 %
  at ss with no residue (an estimate on the model bench's tables of fabaa1c).
- **The lean controller's first flow took 17:47.** Detailed routing spent most of it on met1 shorts.
  A utilisation of 35 %, a placement density of 0.5, half of met1 reserved in global routing and
  clock trees of clkbuf_4 and clkbuf_8 brought it to 7.2 minutes (flow bench on 0e4a1f8).
- **The band search's clock gate broke the planted fault's context.** Placing the gate above the
  target compare changed the lines that band_compare_inverted.patch matches. The gate now sits below
  the compare, so the patch applies unchanged.
- **The lean controller is still over its area.** 301 flip-flops with 8 clock gates meet the plan's
  flip-flop count, but the cells take 22,275 µm² against 15,000 µm² (ctrl_area_power). Its power in
  lock from the workload is 0.654 mW, inside the 0.9 mW, while the flow's default-activity figure
  rose to 2.72 to 3.96 mW, because that figure treats every gated clock as running.
- **Two N-write cases end one code past the tolerance.** Writing N from 16 to 10 inside the first vmid
  count or the first vcall count restarts the counts and locks, but the code is 48 where the
  reference gives 46 (logic bench on 0e4a1f8). The cause was not isolated, and the cases stay in as
  listed misses.

## I/Q correction

- **Sample 5 of the mismatch run missed iq_after at 1.535°** (iq bench on c9261db, 8 samples at tt),
  with its trim code at the end of the range and iq_fail set. The untrimmed error spread with a
  sigma of about 3° (−5.2 to +4.4°), against 0.81° with mismatch off, and the trim covered only
  16 codes of 0.24 to 0.37° either way. The kit's mismatch is a threshold shift scaled by
  1/√(l·w·mult), so setting a large mult on one device group at a time removes its mismatch and
  nothing else. On samples 5 and 1 that showed the trim DACs' own devices set about 92 % of the
  spread (loop source 10/0.15 µm 34 %, feed sink 16.5/0.5 µm 35 %, diode 1.8/0.15 µm 23 %) and
  the ring's devices about 6 %.
- **A longer DAC diode (l = 0.3 µm) made the trim step 0.66 to 0.91° a code** and barely moved the
  mid-code error, because it no longer matched the threshold of the 0.15 µm loads and its lower gm
  turned every current error into a larger move of vp. It was not kept. **A longer, wider loop
  source** took vbc from 0.945 to 0.628 V at tt, near the replica amplifier's low limit, and was
  not kept either.
- **A 66/1.0 µm feed sink met iq_after** (worst 0.721°) but put 238 µm² of gate on itune instead of
  64 µm² and added 1.76 mW in band 5, so it was replaced at once.
- **Twice the current in the DACs' and the replica's diode (3.6/0.15 µm), loop source
  (20/0.15 µm) and feed sink (33/0.5 µm, the tails' density), with a wider unit bias (munitn
  1.44/0.5 µm), met iq_after on every sample** (worst 0.562°, untrimmed sigma about 2.4°, step 0.31
  to 0.38° a code, about 1.0 mW more in the core; 20d2d1e). It was reverted after its whole CI run,
  because two rows broke. At ff the moved bands put band 4's vmid frequency about 8 % below 800 MHz
  and band 5's about 7 % above it (from their lock voltages and Kvco at N = 16), and the model's cold start at N = 16 never ended its band search, so
  lock_time printed no figure. The spur run's worst sideband still moved by 1.53 dB between its last
  two windows, so the bench refused the ripple as not yet periodic. The DAC sizing has to come with
  bands that keep every N well inside the controller's ±7 % and with a longer spur run, which the
  core's redraw for the quiet bias will bring. The range of the drawn core still covers only about
  ±1.5 sigma of the untrimmed error.
- **The resized pq_buf moved sample 5's untrimmed error from 5.21 to 5.07°**, and with its trim
  still at code 0 it now ends at 1.398°, inside iq_after by 0.1° (iq bench in the whole signoff run
  of 3c99fc2). The row is met, but the trim's range is still short of the architecture's ±4 sigma
  and stands as a project item in `signoff/pending` (iq_trim_range).
