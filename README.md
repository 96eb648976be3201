# PIGQUAD

PIGQUAD is an integer-N charge-pump PLL IP for the SKY130 kit at 1.8 V. From a 50 MHz reference it
gives four phases, I, Q, Ib and Qb, from 500 to 800 MHz in 50 MHz steps (N = 2P + S = 10 to 16). The
oscillator is a two-stage quadrature ring of differential cells with NMOS tails and triode PMOS
loads, tuned by its tail current in eight switched bands, with CMOS buffers and an I/Q correction
loop that trims each cell's PMOS gate. Every analog block is hand-written SPICE on the kit's
nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po devices. The ring core with its trim DACs is
drawn (`layout/pq_ringcore.tcl`), and every bench simulates its extracted layout.

```
 ref ─►┌────────┐up/dn ┌───────┐    ┌───────┐vctrl┌─────────┐itune┌─────────────┐ip,in ┌────────┐─► I, Ib
       │ pq_pfd ├─────►│ pq_cp ├───►│ pq_lf ├────►│ pq_vtoi ├────►│ pq_ringcore ├──┬──►│ pq_buf │
 fb ──►│        │refok │       │◄───┴───────┘     │         │     │ 2 cells     │  │   └────────┘
       └┬──┬────┘─────►└───▲───┘   ibcp           └────┬────┘     │ 7 legs      │  └──►┌────────┐ clk  ┌────────┐
        │  │               └───────────────────────────┘          │ trim DACs   │      │ pq_buf ├─────►│ pq_div ├─► fb, fb8
        │  │refok (pin)                                           │             │qp,qn └────────┘      └────────┘
        │  ▼                                                      │             ├──┬──►┌────────┐─► Q, Qb
        │ lockwin                                                 └──────▲──────┘  │   │ pq_buf │
        ▼                                                                │         │   └────────┘
 ┌──────────────────────────────────────┐  band, trima, trimb            │         └──►┌────────┐ dummy load
 │ pq_ctrl (SystemVerilog, ref clock)   ├────────────────────────────────┘             │ pq_buf ├─► (as pq_div's clock)
 │ sequencer, band search, lock, I/Q    │  p, s, cp_en, vc_hold, chop                  └────────┘
 │ trim, registers                      │◄── fb8, lockwin, refok, iqcmp ◄── pq_iqdet ◄── I, Q, Ib, Qb
 └──────────────────────────────────────┘
```

pq_hold, a class-AB buffer of the vmid divider in pq_vtoi, gives the level to which vc_hold ties
vctrl and C1, so that charging the filter never moves the divider that sets I0 and Icp.

The controller, pq_ctrl, is synthesisable SystemVerilog in `rtl/`. Its self-checking bench runs
it in Icarus through ngspice's d_cosim, closed around a behavioural model of the loop. In the
transistor loop runs it sits in lock wait, where its outputs (band, trims, P, S, cp_en, vc_hold,
chop, the divider's reset) are static, so those benches drive them as preset codes.

## Results

Every figure below comes from the whole `signoff run` of commit 22e7801, made with `.ci/run` in a
fresh clone with an empty HOME, and the whole CI run of 4e13b68, the last, gave the same figures. pq_ringcore is simulated from its extracted layout (Magic,
capacitance only, parallel fingers merged) and every other block from its schematic with estimated
wire loads, so "extracted core" in the table means the drawn core among schematic neighbours. The
model figures come from the behavioural loop built from those runs, and the jitter figure is an
estimate from simulated sensitivities and device noise. The run ended in SIGNOFF OPEN, because
random_jitter misses its limit and stands in `signoff/pending`. The deterministic-jitter stretch
row, which gates nothing, misses its 5 ps at ff.

| row | limit | result | bench, corners, source |
|---|---|---|---|
| range_low | at most 500 MHz | 398.3 MHz (ff, 125 °C) | osc, tt, ss, ff at −40 and 125 °C, extracted core |
| range_high | at least 800 MHz | 893.2 MHz (ss, 125 °C) | osc, as above |
| band_overlap | at least 10 % | 13.6 % (ss, 125 °C) | osc, as above |
| phase_margin | at least 55° | 61.9° (ff) | model, tt, ss, ff, from the extracted core's bands |
| bandwidth_max | at most 5 MHz | 3.38 MHz (ff) | model, tt, ss, ff |
| bandwidth_nominal | 2.25 to 2.75 MHz | 2.54 MHz | model, tt, N = 13 |
| lock_time | at most 8 µs | 1.94 µs (ss) | model, tt, ss, ff, worst of N = 10, 13 and 16 |
| lock_tt_phase | at most 5° | 0.32° | loop, tt, whole IP in lock, extracted core |
| lock_tt_freq | at most 0.1 % | 0.024 % | loop, as above |
| lock_phase | at most 5° | 1.83° (ss) | loop, tt, ss, ff, as above |
| lock_freq | at most 0.1 % | 0.041 % (ss) | loop, as above |
| model_agreement | at most 20 % | 2.90 % (ff) | loop, tt, ss, ff, model against the settling run |
| deterministic_jitter (stretch) | at most 5 ps | 5.89 ps (ff), missed | loop, whole IP in lock, extracted core |
| random_jitter | at most 12 ps | 132.1 ps, unmet | jitter, ss, extracted core, estimate through the model |
| ref_spur | at most −35 dBc | −96.2 dBc | spur, ss, transistor detector, pump and filter around the model fitted to the extracted core's gain |
| ref_spur_stretch | at most −45 dBc | −96.2 dBc | spur, as above |
| iq_after | at most 1.5° | 1.398° (sample 5) | iq, tt, 8 fixed-seed mismatch samples, extracted core, pq_ctrl through d_cosim |
| iq_before (stretch) | reported | 0.63 to 5.07° | iq, as above, trim code 16 |
| power | at most 14 mW | 10.13 mW | power, tt, N = 16 started in lock, extracted core |
| duty | at most 3 % | 0.36 % (ss, 125 °C) | buf, tt, ss, ff at −40 and 125 °C, extracted core |
| duty_mismatch | at most 3 % | 1.02 % (sample 7) | buf, tt, 8 fixed-seed mismatch samples, extracted core |
| logic_bench | 0 failures | 0 of 16 cases | logic, Icarus through d_cosim around the model |
| logic_reset | 0 unknown bits | 0 | logic, Icarus |
| logic_routed | 0 violations | 0 | flow, stock sky130hd flow |
| logic_slack | at least 0 ns | 0.103 ns (hold, fast corner) | flow, slow and fast libraries, 5 % derate |
| ringcore_area (stretch) | reported | 28,211 µm² | the drawn core's bounding box |

The power row holds the analog blocks. The flow estimates pq_ctrl's power at 0.58 mW at its slow
corner and 0.85 mW at its fast corner from default switching activity, and its cells take
9,762 µm² on a 21,721 µm² die, so the IP with its controller stays under the 14 mW limit at about
11.0 mW.

The worst value over the corners is given. The buf bench tunes the ring core, pq_vtoi and the four
pq_buf, loaded as in pq_top with 40 fF on each pin, to within 2 % of 500 and 800 MHz by band and
vctrl. It then takes the duty of I, Ib, Q and Qb over four periods after 10 ns, by which time the
buffers' bias has settled from the ring's start-up kick to within about 0.1 %. The model bench
measures the blocks at each corner:
pq_vtoi's itune and the pump's currents against vctrl (the pump biased as in pq_top), R, C1 and C2
from pq_lf's admittance, the delay from a reference edge to the pump's current, every band at both
ends of the tuning window (a power law in itune between them, whose centres lie within 0.3 % and
whose Kvco lies within 4.1 % of a three-point law on the bands of 33a9e93), and the tuning path's
group delay after a small vctrl step. `model/loop.py` then gives the phase margin and bandwidth at every band and N that reaches its
frequency. For the I/Q calibration it tunes the core near 800 MHz, takes the trim step from three
trim codes, and runs the iq bench's two slow sweeps of pq_iqdet for its gain and offsets. A cold
start of pq_ctrl around the behavioural loop, built from the same figures, gives the lock time at
N = 10, 13 and 16.

| model bench figure | tt | ss | ff |
|---|---|---|---|
| Icp at vmid, as pq_top biases the pump | 92.4 µA | 74.0 µA | 115.5 µA |
| R, C1, C2 of pq_lf | 8.98 kΩ, 60.1 pF, 1.52 pF | 10.75 kΩ, 67.4 pF, 1.71 pF | 7.51 kΩ, 53.1 pF, 1.35 pF |
| tuning path pole (group delay of pq_vtoi and the ring) | 33.4 MHz | 32.3 MHz | 48.1 MHz |
| reference edge to half the pump current | 345 ps | 475 ps | 260 ps |
| d ln f / d ln itune at vmid, bands 0 to 7 | 0.91 to 0.98 | 0.72 to 0.81 | 1.11 to 1.18 |
| pq_vtoi's itune noise through the loop at N = 16, 10 kHz to 25 MHz | 11.0 ps | 13.1 ps | 11.9 ps |
| trim step a code, near 800 MHz | −0.307° | −0.234° | −0.418° |
| pq_iqdet gain | 24.8 mV/° | 25.8 mV/° | 24.4 mV/° |
| pq_iqdet offset, chop low and high | −4.06, −5.74 mV | −3.38, −10.01 mV | −4.31, −2.74 mV |
| comparator offset | 1.12 mV | −1.02 mV | −0.12 mV |

The extracted core's tuning path is slower than the schematic's (87 MHz at tt before the layout,
CI run of 5529e90), because the replica and the load gates now carry their wiring. Icp and the
filter were not changed for the extracted core: at N = 13 and tt the bandwidth is 2.54 MHz, and the
worst phase margin over every corner, band and N is 61.9°.

The last line is an estimate from a .noise run of pq_vtoi at N = 16's lock point, turned into
phase noise through the band's gain and the corner's loop by `model/noise.py`. It is printed with no
row, and on its own it is already over the 3 ps share that the plan gives pq_vtoi and, at ss, over
the whole random-jitter limit of 12 ps (open item `vtoi_noise`).

The loop bench works at N = 16 in the band that a search at vmid picks, and runs the
specification's split at every corner:

- A settling run with pq_pfd, pq_cp, pq_lf and pq_vtoi on transistors around `model/pq_fbosc.va`, a
  Verilog-A oscillator and divider fitted at the corner. Its frequency against itune comes from two
  open-loop runs of the whole transistor IP, and its tuning lag from the ring's group delay after a
  small itune step. It starts with vctrl 50 mV above the lock voltage and the first compared
  divider edge 60° behind, runs 100 reference cycles and prints when the phase error stayed under
  5° and the frequency error under 0.1 % for the last 20 of them (settle_us). That took 1.31 µs
  at tt, 1.41 µs at ss and 1.03 µs at ff, and the settled vctrl agrees with the lock voltage of
  the open-loop runs to within 1.1 mV at every corner.
- `model/loop.py`'s time-domain loop (tri-state detector, pump delayed by the measured
  detector-to-pump delay, R, C1 and C2, and the tuning pole at Kvco) from the settling run's start
  phase and vctrl. Icp at the lock voltage, the filter and the pump delay come from block runs at
  the corner, Kvco from the open-loop runs and the tuning pole from the ring's group delay. The
  largest gap between its phase error and the settling run's, edge by edge over the 100 cycles, is
  printed as a share of the first error (step_err_pct, row model_agreement): 2.34 % at tt,
  1.89 % at ss and 2.90 % at ff.
- Ten reference cycles of the whole transistor IP, started at the lock voltage with the first
  compared edge 1° behind. The bench checks that every feedback period holds exactly N output
  periods and that the first pump pulse moves vctrl the way that removes the error. The lock rows
  and the deterministic-jitter stretch row are judged over the last five cycles of this run.

The spur bench works at ss, where the row is set. It finds the band that reaches 800 MHz with a
band search at vmid on the extracted core, pq_vtoi and the four pq_buf, and takes two vctrl points
about the lock estimate, which give Kvco through pq_vtoi (177.8 MHz/V in band 7 at ss) and the lock
voltage (0.7241 V). pq_pfd, pq_cp, pq_lf, pq_hold and pq_vtoi then run on transistors around
`model/pq_fbosc.va` fitted to those points, at N = 16 from the lock voltage. Two one-cycle runs aim
the first compare where the pump settles, and the measured run lasts 30 reference cycles at 25 ps
steps and a relative tolerance of 1e-5. The mean, a line and the first five harmonics of 50 MHz are
fitted together to vctrl over the last five periods, and each harmonic k gives a sideband of
Kvco·Vk/(2·k·fref). The tuning pole's attenuation is left out, which overstates the spur. The
bench fails when the worst sideband moves by more than 1 dB between the last window and the one
before, because the ripple is then not yet periodic. In lock the up and down pulses are 249.8 and
238.8 ps wide. In the spur run of c1a55df the down current was about 4.5 % stronger than the up
current while both conducted, and the net charge a cycle about 0.05 fC. The 50 MHz ripple is
0.0087 mV, against the plan's 5 mV.

The iq bench runs once for each of the 8 fixed-seed mismatch samples at tt. It tunes the
extracted core, pq_vtoi and the four pq_buf, loaded as on the buf bench, to within 2 % of 800 MHz,
and takes the I/Q error as the lag of Q's fundamental behind I's beyond 90°, and of Qb's behind
Ib's, from a DFT over whole periods. The error at code 16 is err_before_deg, and a line through
codes 8, 16 and 24 gives the trim step. Two slow sweeps of pq_iqdet's transistors, driven through
300 Ω with 50 ps edges and Q sliding through quadrature at 0.3° a reference cycle, one with chop low
and rising and one with chop high and falling, give the detector's gain, its offsets in both chop
states and the comparator's offset from the decisions. pq_ctrl's cold start at N = 16 then runs in
Icarus through d_cosim around the behavioural loop with these figures, and the code that it
applies is put on the extracted core for err_after_deg. A sample whose calibration fails keeps its
figures and stays in the row.

| sample | error at code 16, magnitude | trim step a code | comparator offset | final trima, trimb | iq_fail | error after |
|---|---|---|---|---|---|---|
| 1 | 4.403° | −0.310° | −8.7 mV | 30, 2 | 1 | 0.189° |
| 2 | 3.091° | −0.304° | −2.2 mV | 27, 5 | 0 | 0.345° |
| 3 | 2.387° | −0.333° | 10.5 mV | 24, 8 | 0 | 0.451° |
| 4 | 0.632° | −0.252° | −15.7 mV | 12, 20 | 0 | 0.588° |
| 5 | 5.068° | −0.241° | 7.3 mV | 0, 31 | 1 | 1.398° |
| 6 | 0.848° | −0.363° | 13.9 mV | 18, 14 | 0 | 0.094° |
| 7 | 3.914° | −0.290° | −9.0 mV | 28, 4 | 0 | 0.438° |
| 8 | 1.609° | −0.244° | 2.7 mV | 21, 11 | 0 | 0.358° |

The untrimmed error spreads with a sigma of about 3° (0.81° with mismatch off), while the trim
reaches only 16 codes of 0.24 to 0.37° either way. About 92 % of that spread comes from the trim
DACs' own diode, loop source and feed sink, found by removing one device group's mismatch at a
time on samples 5 and 1. Doubling their current met the row but moved the bands at ff so far that
the cold start at N = 16 never ended its band search, so it was reverted (`doc/design_failures.md`,
I/Q correction). Sample 5's error is beyond the range, so its code ends at 0 with iq_fail set and
1.398° left, inside the row by 0.1° (the trim range stands as open item iq_trim_range). Sample 1
also sets iq_fail, because its trip code with chop high lies past code 31, but the mean of its two
trip codes still corrects it.

The jitter bench estimates random jitter at ss and 800 MHz from simulated sensitivities and device
noise, because ngspice has no periodic noise analysis. It finds the band and lock voltage as the
spur bench does, measures Icp, R, C1, C2, the tuning pole and the pump delay at the corner for
model/loop.py's loop at N = 16, and adds the following sources, each integrated from 10 kHz to
25 MHz:

- The ring's own devices. Eighteen 1 fC kicks into ip across one period and six into a cell's tail
  in one transient give the impulse sensitivity of the ring nodes and the tails, and the four nodes
  and both tails are taken to share them. Each ring and tail device is held at 16 points of the
  cycle and a .noise run gives its white and flicker current. The phase noise is the cycle mean of
  h²·i² for white noise, and the square of the cycle mean of h·i for flicker, over (2πf)².
- The common bias. Each slow node (itune, vunit, vbc, vpa, vpb and the widest leg gates) has its
  .noise at the operating point and its d f / d V from a 5 mV shift in two short runs, and each
  device is counted once, at the first node down the bias chain that it reaches.
- pq_vtoi's itune noise through Kvci, the pump's noise over the share of the period that it
  conducts, the filter resistor's 4kTR, and the timing noise of the detector's and divider's output
  stages (their noise at the switching point over their slew).

The oscillator and bias sources are shaped by 1 − H(f) and the in-loop sources by N·H(f). The
estimate at ss (band 7, vctrl 0.7241 V, Kvco 177.8 MHz/V, Kvci 21.22 MHz/µA, Icp 73.9 µA, tuning
pole 26.0 MHz, bandwidth 2.25 MHz) is 132.1 ps against 12 ps, far over the limit, because of the
ring's common bias:

| group (share in the plan) | source | jitter |
|---|---|---|
| common bias (4 ps), 130.1 ps in all | replica amplifier and swing reference | 101.9 ps |
| | trim DACs | 61.0 ps |
| | itune master | 51.5 ps |
| | pq_vtoi and vmid | 13.3 ps |
| | DAC unit bias | 0.005 ps |
| ring (8 ps), 22.9 ps in all | switching devices and loads | 19.9 ps |
| | tail legs and switches | 11.2 ps |
| pump and filter resistor (1.5 ps), 1.39 ps in all | pq_cp | 1.24 ps |
| | pq_lf resistor | 0.62 ps |
| detector, divider and reference (3 ps), 0.20 ps in all | pq_pfd output stages | 0.14 ps |
| | pq_div output stage | 0.15 ps |
| total | | 132.1 ps |

pq_top has no reference buffer of its own, because ref drives pq_pfd's flip-flops directly, so that
group holds the detector and divider alone. The phase noise by source is in `doc/plots/`.

![phase noise by source](doc/plots/phase_noise.png)

The flow bench takes pq_ctrl through the kit's stock OpenROAD flow on sky130hd (`flow/config.mk`,
`flow/pq_ctrl.sdc`) with the slang front end, CORNERS = slow fast (ss at 100 °C and 1.60 V, ff at
−40 °C and 1.95 V, because the cell library has no 125 °C view), a 5 % derate on cell and net
delays and 20 ns on ref_clk. fb8 and iqcmp are captured on the falling edge, so they are timed as
half-cycle paths. The bench reads the router's DRC report and the final timing and power reports.
The controller has 951 cells (157 flip-flops) and 9,762 µm² of cells on a 21,721 µm² die. The flow
estimates its power at 0.58 mW (slow) to 0.85 mW (fast) from default switching activity, not from a
simulated workload, and with the 10.13 mW of the analog blocks that stays under the 14 mW power
limit. The worst slack is a hold at the fast corner (0.103 ns, reset removal); the worst setup
slack is 6.01 ns on the half-cycle input paths.

The lock transient in `doc/plots/` lays the settling run at tt over the whole transistor loop of
`make loop-full` below, and the tuning curves are the model bench's band table at tt (the two
ends of each band). The lock transient was drawn by `make plots` (`scripts/plots.py`) from the CI
run of 37df6ff and the loop-full run at tt on the extracted core of a6ee150, whose blocks are
those of c1a55df (pq_hold and pq_buf have changed since, and loop-full was not run again). The tuning curves and the phase noise were drawn
from the CI run of 22e7801 (`python3 scripts/plots.py tuning_curves phase_noise`).

### Whole transistor loop

`make loop-full CORNER=tt` (or ss, ff) runs every block on transistors from the same start state
for 100 reference cycles and judges lock over the last 20. It takes over an hour a corner, so it is
not part of CI. On the extracted core of a6ee150, run at tt while the CI runs of a6ee150 and
37df6ff shared the 8 cores, it gave:

| corner | phase_err_deg | freq_err_pct | first compared edge | band | run time |
|---|---|---|---|---|---|
| tt | 1.42° | 0.012 % | 59.3° behind | 5 | 79 min |
| ss | not run on the extracted core | | | | |
| ff | not run on the extracted core | | | | |

On the schematic core of 5529e90, before the layout, the same runs gave 1.42° and 0.011 % at tt
(72 min) and 3.55° and 0.027 % at ss (57 min). These judge the loop at the end of a 2 µs settling
run, so they hold the settling residue as well as the static error.

### Cost

The whole `.ci/run` of 4e13b68 in a fresh clone with an empty HOME, on 8 idle cores, took 29.2
minutes and 165.8 CPU-minutes (`/usr/bin/time`, all processes), with the four planted faults,
against CI's budget of 300 CPU-minutes and 60 minutes. pigquad's rows took 17.3 minutes and its
three faults 10.5 minutes, and pq_ringcore's whole run 1.4 minutes. The table gives the wall time
of each run from its folder's time stamps. signoff runs up to eight benches at once, so a run's CPU
time is close to its wall time, except the flow's, which uses two cores. It starts the benches in
the order of the rows, which lists the longest first, so the loop bench starts at once.

| bench | runs | wall time of one run | what a run holds |
|---|---|---|---|
| layout | 1 | under 1 min | `make layout`: Magic draws and extracts the core, fingers merged |
| loop | 3 | 11.0 to 14.8 min | band search (3 to 4 transients), two open-loop runs of the whole IP, ring step, settling run, the model's block runs, an open-loop run at the lock voltage, 240 ns of the whole IP in lock |
| jitter | 1 (ss) | 7.7 min | band search, two tuning points, the loop's block runs, pq_vtoi's and the pump's .noise, the bias nodes' .noise and shifts, one charge-kick transient, 16 bias points of .noise |
| model | 3 (tt, ss, ff) | 5.8 to 7.1 min | DC sweep, filter admittance, pump delay, 16 band transients, tuning-path step, pq_vtoi noise, the trim step at three codes and two pq_iqdet sweeps, three cold starts of pq_ctrl around the behavioural loop |
| power | 1 (tt) | 5.7 min | band search, two open-loop runs, 125 ns of the whole IP in lock |
| flow | 1 | 4.1 min | pq_ctrl from RTL to a routed layout on sky130hd, on two cores |
| spur | 1 (ss) | 3.5 min | band search (4 transients), two-point run, two one-cycle aiming runs, 30 cycles in lock |
| osc | 6 (tt, ss, ff at −40 and 125 °C) | 2.3 to 4.0 min | extracted core, pq_vtoi, four pq_buf and pq_top's loads, 16 transients at the band ends |
| iq | 8 (samples at tt) | 2.5 to 3.4 min | tuning to 800 MHz, three trim codes, two pq_iqdet sweeps, pq_ctrl's cold start through d_cosim, the final code |
| buf | 14 (tt, ss, ff at −40 and 125 °C, 8 samples at tt) | 0.6 to 1.3 min | extracted core, pq_vtoi, four pq_buf, 2 to 4 short transients |
| logic | 1 | 1.2 min | pq_ctrl in Icarus through d_cosim, 16 cases, and the reset test |
| fault band_leg_wrong_output | 6, as osc | 2.9 to 4.1 min | `make layout` and osc with the patch (band overlap −36.4 to −11.4 %) |
| fault vtoi_gain_doubled | 1, tt | 8.2 min | model with the patch, judged on bandwidth_nominal (4.55 MHz with the patch) |
| fault band_compare_inverted | 1, as logic | 1.8 min | logic with the patch |
| pq_ringcore: DRC, LVS, pex, ring, fault trim_bit_open | 1, 6 and 1 | 1.4 min in all | KLayout and Magic DRC, Magic and netgen LVS, Magic extraction, band 7 at the top of the window, `make gds` with the patch and LVS |

band_leg_wrong_output stays on band_overlap, whose six osc runs go at once. The rows that run at
tt alone (the loop bench, bandwidth_nominal, power) were not tried with it.

The whole CI run of 22e7801, whose circuits are the same and whose figures were equal, before
hold.sp's timing fix and the lock-voltage code shared by the jitter and spur benches, took 20.2
minutes and 117.4 CPU-minutes, with each bench about 25 % faster (8.8 to 11.5 minutes for a loop
run), and the run of c1a55df 28.5 minutes and 154.5 CPU-minutes. The machine was idle apart from
each run, and the cause of the spread was not looked into.

### Crossings

`make crossings` runs every block testbench and the osc bench at four corners that the sign-off
corners leave out: ss at −40 °C and 1.71 V, ff at 125 °C and 1.71 V, ss with low R and C, and ff
with high R and C (`benches/crossings.toml`). `doc/crossings.md` tables every figure with the commit
of its run. Every block bench and the osc bench were run on 47a7644 (iqdet and osc on 6a67a86, with
the same circuits), iqdet_phase on 8079d77 and hold again on 2926f6c, which times the settling on the
error's magnitude, so pq_ringcore is its extracted layout (osc, ring)
and every other block its schematic with estimated wire loads. The range rows hold there:
range_low 430.8 MHz (ss, low R and C, −40 °C), range_high 893.2 MHz (ss, 1.71 V, high R and C,
125 °C) and band_overlap 10.09 % (ss, low R and C, 125 °C), which is only just over the 10 % limit.
The pump's up/down mismatch stays under 1.31 %, its lock ripple under 3.04 mV, the hold level
within 0.99 mV of vmid, vctrl comes within 5 mV of vmid in 0.69 µs at worst, and the buffers' out
against outb skew is 0.31 to 0.72 ps. The figures that miss a block target there are open items:
the detector's reset overlap (251.1 ps at ss, −40 °C) and lock-window threshold (205 to 415 ps),
vctrl's move with the reference stopped (−22.5 to −42.8 mV), pq_vtoi's slope linearity (−7.0 % at
ss, −40 °C) and the I/Q detector's settling after a chop toggle (60 ns, and up to 6.96 mV at the
second decision at 2° over the eight toggle phases of iqdet_phase).

## Ring core layout

`layout/pq_ringcore.tcl` draws pq_ringcore with its trim DACs in Magic from the kit's device
generators. `make layout` runs it into `build/layout/pq_ringcore.gds`, extracts the GDS in Magic for
capacitance (`signoff extract` on `layout/extract.toml`) and merges parallel fingers into
`build/layout/pq_ringcore.spice` (`scripts/merge_fingers.py`), the netlist that both configurations
simulate in place of the schematic. `make gds` builds the GDS alone. The schematic keeps no
estimated wire loads, because the extracted netlist carries the real ones.

![ring core layout](doc/plots/layout.png)

The core is 467 µm wide and 60 µm high. From the bottom, it holds a vdd rail, the DAC and bias
pfets, a routing channel, the DAC and bias nfets, a vss rail, the ring nfets, a second channel, the
ring pfets and a vdd rail. The two delay cells are mirror images about the centre line. Each input
and latch pair is drawn as four halves in A B B A order next to the line, with a dummy at each end
of the row, and the tail legs, load legs and leg switches lie outboard in that order. The decoder
and tail switches are at the far left, the replica half-cell at the far right, each trim DAC under
its own cell, and the compensation capacitor and swing divider at the right-hand end. Every
device's terminals come out on m2 bars, and an m3 stub takes each bar to its net's m4 track in the
channel beside the row or to the row's rail. The ring nodes are interleaved on their tracks (ip, qp,
in, qn), so that no node runs beside its complement. The picture above is drawn by
`scripts/layout_plot.py` (`make plots`) from the GDS of 37df6ff.

| check (`signoff/pq_ringcore.toml`, CI run of 22e7801) | result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors |
| LVS, Magic and netgen against `ip/pq_ringcore.sp` and its sub-blocks | match |
| area (area_drawn, and ringcore_area in the main configuration) | 28,211 µm² |
| wiring capacitance in the extraction | 3,595 fF in all, about 91 fF on each of ip, in, qp and qn |
| planted fault trim_bit_open (one trim DAC bit left open in the script) | caught by LVS |

The ring bench (`pigquad/ring.py`) runs the extracted core in band 7 with vctrl at the top of the
tuning window, pq_vtoi driving itune and the four pq_buf loaded as on the osc bench
(top_band_drawn, at least 800 MHz, CI run of 22e7801):

| corner | −40 °C | 125 °C |
|---|---|---|
| tt | 1111.1 MHz | 998.6 MHz |
| ss | 1025.9 MHz | 889.5 MHz |
| ff | 1295.6 MHz | 1207.7 MHz |

The extracted core runs at 0.63 to 0.67 of its schematic in the same bench, so the itune mirror
master was narrowed from 5.4 to 3.9 µm, which gives every band 1.38 times the tail current (design
review, L1). The fixed-load ring deck (`benches/ring.sp`, tt) puts bands 0 to 7 at 376 to 933 MHz
at itune = 40 µA and the core's power at 4.06 mW in band 5. The I/Q phase at trim code 16 there is
88.75 to 90.08° over the bands, up to 1.25° from quadrature, which the trim DACs (0.28° a code)
must take out.

## Controller

pq_ctrl is clocked by the reference. After reset it holds vctrl at the hold level and waits 128 cycles
(2.56 µs) for the bias, which pq_vtoi reaches within 1 % in 1.6 µs at worst. It then keeps vctrl
held, releases the divider and searches the band by counting reference cycles over 16 fb8
periods (128 counts at the target), with a binary search and one neighbour comparison. A band more
than 7 % off, or a count that times out, sets band_fail. The pump then runs, and 32 cycles with
lockwin low set locked. lockwin high in 4 of 8 cycles clears locked and returns to lock wait. Only
an fb8 count more than 3 off 128, or a lock-wait time-out, starts a new band search. fb8 and iqcmp
are captured on the falling edge of the reference. While refok is low the pump is parked, and its
return restarts lock wait.

I/Q calibration runs after every lock and on request. A binary search on the trim code (trima up,
trimb down from 16) finds the trip code with chop low and then with chop high, and the mean of the
two is applied and frozen until the next lock or request. Each decision is a majority over eight
cycles, demodulated by chop, after one dropped slot for the detector's latency. A trip code at
either end of the range sets iq_fail and leaves the loop locked. After band_fail the controller
stays parked until N changes or a band search is requested.

| port | direction | width | function |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low, released on the clock |
| addr, wdata, we | in | 3, 8, 1 | register write port |
| rdata | out | 8 | register read data, one cycle after addr |
| fb8, lockwin, refok, iqcmp | in | 1 each | status from the analog IP |
| band | out | 3 | oscillator band |
| trima, trimb | out | 5 each | trim codes, trimb = 32 − trima |
| p, s | out | 4, 1 | N = 2P + S |
| div_rst | out | 1 | divider reset, high during the bias wait |
| cp_en, vc_hold, chop | out | 1 each | pump enable, vctrl hold, detector chop |
| locked, band_fail, iq_fail | out | 1 each | status |

| address | register | bits | access |
|---|---|---|---|
| 0 | N | [4:0] N, reset value 13 | read and write. A write outside 10 to 16 is refused and sets n_error. An accepted write that changes N clears locked and starts a band search. |
| 1 | CONTROL | [0] calibration request, [1] band search request | write, reads 0 |
| 2 | STATUS | [0] locked, [1] band_fail, [2] iq_fail, [3] n_error, [4] searching, [5] calibrating, [6] refok | read. Writing 1 to bit 3 clears n_error. |
| 3 | BAND | [2:0] | read |
| 4, 5 | TRIMA, TRIMB | [4:0] | read |

## Commands

| command | what it does |
|---|---|
| `make` | runs the main job: the ring core's layout, then the loop bench at the typical corner. It prints the bench's progress as it runs and ends with the figures, the rows they meet and the netlists they came from. In a fresh clone of 5de4352 on one core it took 8.0 minutes. |
| `make test` | the unit tests, the list of open items, then `signoff run` whole on each configuration in `signoff/` (the CI job) |
| `make unit` | the unit tests, including pq_ctrl's Icarus testbench against a behavioural stand-in for the loop |
| `make layout` | the ring core's GDS, its Magic extraction and the merged netlist that the benches simulate (`make gds` for the GDS alone) |
| `make osc`, `make buf`, `make power` | one bench at the typical corner, with its progress as `make` shows it |
| `make flow` | pq_ctrl through the stock OpenROAD flow on sky130hd, with its DRC and slack (about 6 minutes) |
| `make loop-full CORNER=tt` | the whole transistor loop at one corner |
| `make blocks CORNER=tt` | every block testbench at one corner |
| `make refstop` | detector and pump with the reference stopped for 200 ns, at the three corners |
| `make crossings` | every block testbench and the osc bench at the four crossing corners of `benches/crossings.toml`, tabled in `doc/crossings.md` |
| `make plots` | redraws `doc/plots/` from the last model, loop, loop-full and jitter runs and the GDS (`python3 scripts/plots.py phase_noise` draws one plot) |

`bash .ci/run` installs what the checks use and runs `make test`.

The command benches are the modules under `pigquad/` that `signoff/pigquad.toml` runs (osc, buf,
modelbench, loopbench, loopfull, power, spur, jitter, isf, iq, logicbench, flow, and ring from
`signoff/pq_ringcore.toml`). No bench imports another. What several of them measure lives in
library modules:

| module | contents |
|---|---|
| `core.py` | the ring core's fixtures, band inputs, tuning decks, step delay and band search |
| `blocks.py` | block measurements at the corner: DC sweep, filter values, pump and path delay, the itune mirror master, pq_vtoi's noise |
| `pll.py` | the whole-IP decks, lock presets and lock voltage, and the behavioural oscillator's fit and settling deck |
| `cosim.py` | pq_ctrl in Icarus through d_cosim around the behavioural loop, VCD traces and their measurements |
| `phasenoise.py` | the ring's impulse sensitivity and phase noise by source |
| `quadrature.py` | the core's I/Q error against trim code and pq_iqdet's gain and offsets |
| `measure.py`, `spice.py` | waveform measurements, and running ngspice from a bench |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5 % |
| ref | in | 50 MHz CMOS reference |
| band0..band2 | in | oscillator band, 0 to 7 |
| trima0..trima4, trimb0..trimb4 | in | trim codes of the two cells, mid code 16 |
| p0..p3, s | in | division ratio N = 2P + S, P = 5 to 8, S = 0 or 1 |
| rst | in | divider reset, active high, so that the controller or a testbench can start the divider in a known state |
| cp_en | in | low parks the charge pump |
| vc_hold | in | high ties vctrl and C1 to pq_hold's buffered copy of vmid, for the bias wait and band search |
| chop | in | swaps I with Ib at one input of the I/Q detector |
| i, ib, q, qb | out | quadrature CMOS outputs |
| fb8 | out | feedback divided by 8, for the controller's frequency count |
| lockwin | out | high when the detector's phase error exceeds its threshold, 285 ps at tt and 205 to 415 ps over the corners (pfd.sp) |
| refok | out | low after two missing reference periods |
| cmp | out | I/Q comparator decision |

The leaf blocks and their port orders are in `ip/`, one block a file. `ip/pq_top.sp` wires them
and is included only by benches. The drawn ring core has its own configuration,
`signoff/pq_ringcore.toml`, with DRC, LVS, the extraction and its one row, top_band_drawn.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`. |
| ngspice 45 | every simulation, one thread a run |
| OpenVAF | compiles `model/pq_fbosc.va` and `model/pq_vco.va` for ngspice's OSDI interface, inside the loop, model and logic bench runs |
| OpenROAD-flow-scripts (`$FLOW_HOME`), OpenROAD and Yosys with read_slang | pq_ctrl from RTL to a routed layout on sky130hd in the flow bench |
| Icarus Verilog 13 | pq_ctrl's reset test and its run through d_cosim in the logic bench, and its unit testbench |
| Python 3 with NumPy | benches' measurements and the loop model; pytest for the unit tests; Matplotlib for `make plots` only, which CI does not run |
| Magic 8.3 | draws the ring core from `layout/pq_ringcore.tcl` with the kit's device generators (`make gds`), and extracts it (`make layout`) |
| KLayout's Python module (`$PYTHON_EXE`) | the layout picture in `doc/plots/` (`make plots`) |
| SKY130 (`$PDK_ROOT/sky130A`) | device models, supplied to each run by `signoff`, and Magic's technology and device generators |

## Release

`signoff run --release` applies the release bars, under which an open item fails. Run on the
blocks of 22e7801, pigquad's spec group fails on random_jitter alone (132.1 ps against 12 ps) and
its other 21 items pass, with the deterministic-jitter stretch row printed as missed at ff (5.89 ps
against 5 ps), which gates nothing. Its three planted faults are caught, and it ends in SIGNOFF
FAIL. pq_ringcore ends in SIGNOFF PASS, with its fault caught. A release
still lacks random_jitter, which has no out_of_reach record in the locked limits (only a change
there can give one), so it stays open in `signoff/pending` until the quiet common bias of the
architecture's "Tuning bias and noise" is built and the core redrawn. Its attempts so far are
pq_vtoi's three, which lowered pq_vtoi's own share.

The project's own items in `signoff/pending` are block targets of the architecture that a block
misses at some corner, each with its best figure and the attempts made, and every row of the
specification that they bear on is met. The detector's lock-window threshold (205 to 415 ps) moves the phase
error at which pq_ctrl declares lock, its reset overlap lies 1.1 ps over its 250 ps at ss and
−40 °C, vctrl drifts by 0.5 to 1.0 % of 800 MHz while the reference is missing, the I/Q detector
needs 60 ns rather than 40 ns to settle after a chop toggle at ss, and the buffers' out against
outb skew reaches 1.01 ps on the whole IP and 2.05 ps on the mismatch run. The I/Q trim covers
about ±1.5 sigma of the untrimmed error, so the worst mismatch sample meets iq_after by 0.1° with
its trim at the end of its range, and pq_vtoi's linearity and noise and the ring's tuning slope
wait for the quiet-bias redraw, which redoes them.

## Open items

`signoff/pending` lists every row, cell and fault of the specification that is not built or not met
yet, each with its reason. `make test` prints it.
