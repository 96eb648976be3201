# PIGQUAD datasheet

PIGQUAD is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference by
N = 2P + S = 10 to 16 and gives four phases, I, Q, Ib and Qb, from 500 to 800 MHz in 50 MHz steps.
The oscillator is a two-stage quadrature ring tuned by its tail current in eight bands. A
SystemVerilog controller clocked by the reference searches the band, watches lock and trims the
I/Q phase.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.8 V ± 5 % |
| temperature | −40 to 125 °C |
| reference | 50 MHz, CMOS |
| division ratio | N = 2P + S, P = 5 to 8, S = 0 or 1 |
| output frequency | 500 to 800 MHz in 50 MHz steps |
| loop bandwidth | 2.5 MHz nominal, below 5 MHz at every corner, band and N, as the closed loop's −3 dB frequency in the loop model, with the detector's sampling as half a reference period of delay |

## Pins

The analog IP (`ip/pq_top.sp`) has the pins below. Every digital input is a 1.8 V CMOS level.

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
| icp0..icp5 | in | pump current code, Icp = (28 + code)/60 of the nominal, code 32 the nominal (116 µA at tt) |
| lev0, lev1 | in | level that vc_hold ties vctrl and C1 to: vmid, or vcalh (lev0 alone, about vmid + 0.2 V), or vcall (lev1 alone, about vmid − 0.25 V) |
| i, ib, q, qb | out | quadrature CMOS outputs |
| fb8 | out | feedback divided by 8, for the controller's frequency count |
| lockwin | out | high when the detector's phase error exceeds its threshold, 285 ps at tt and 205 to 415 ps over the corners (pfd.sp) |
| refok | out | low after two missing reference periods |
| cmp | out | I/Q comparator decision |

## Controller

pq_ctrl (`rtl/`) is clocked by the reference and drives the analog IP's digital inputs. Its ports and registers are given below, and the README describes its sequence.

The band that band search picks is held while the loop is locked. The loop then follows a change
of temperature or supply only through vctrl, inside the band's tuning window of 0.45 V to
vdd − 0.45 V. After a large change the lock point can leave that window, and lock can be lost. A
lock lost that way starts a new band search once an fb8 count is more than 3 off 128 or the lock
wait times out, and the outputs are not locked until lock returns. To place the lock point again
after a large change while the loop is still locked, request a band search (CONTROL bit 1) or a
new bandwidth calibration (CONTROL bit 2), during which the outputs are not locked either.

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
| icp | out | 6 | pump current code from the bandwidth calibration, or the forced code |
| lev | out | 2 | hold level: 00 vmid, 01 vcalh, 10 vcall, stepped only during the calibration's counts |
| locked, band_fail, iq_fail | out | 1 each | status |

| address | register | bits | access |
|---|---|---|---|
| 0 | N | [4:0] N, reset value 13 | read and write. A write outside 10 to 16 is refused and sets n_error. An accepted write that changes N clears locked and starts a band search. |
| 1 | CONTROL | [0] I/Q calibration request, [1] band search request, [2] bandwidth calibration request | write, reads 0 |
| 2 | STATUS | [0] locked, [1] band_fail, [2] iq_fail, [3] n_error, [4] searching, [5] I/Q calibrating, [6] refok, [7] bw_fail | read. Writing 1 to bit 3 clears n_error. |
| 3 | BAND | [2:0] | read |
| 4, 5 | TRIMA, TRIMB | [4:0] | read |
| 6 | ICP | [5:0] applied pump code, [6] bw_busy (counts or code step), [7] bypass | read. A write sets bypass from bit 7 and the forced code from bits 5:0 (reset: bypass 0, code 32). |
| 7 | none | reads 0 | |

### Bandwidth calibration

The loop's bandwidth follows Icp·R·Kvco/N. Icp·R tracks over the corners, but Kvco/N does not, so
pq_ctrl measures the tuning law after the bias wait and sets the pump code from it. In band 4,
with the pump parked, it holds vctrl and C1 at vmid, vcalh, vcall, vcall, vcalh and vmid, and counts
half reference cycles over 256 fb8 periods at each. The first level is held for 5700 cycles after
reset, so that the core's bias lines have settled to about 0.1 % in frequency, and every later
level for 32 cycles. The six counts give ln f as a quadratic in vctrl, and the symmetric order
cancels a linear drift. After band search the chosen band's count places its lock point, and the
code step (63 cycles) sets 28 + code = K / slope, with the slope at the lock point weighted by the
band.
The pump then runs with that code.

| step | reference cycles | at N = 13 |
|---|---|---|
| bias wait | 128 | 2.6 µs |
| first-level hold | 5,700 | 114 µs |
| six levels: 256 fb8 periods each, 32-cycle wait before each later one | about 8,000 to 18,000 over N and the corners | about 250 µs |
| law step | 59 to 93 | 1.2 to 1.9 µs |
| band search | about 600 | 12 µs |
| code step | 63 | 1.3 µs |

You can force the code by writing ICP with bit 7 set, and with bypass set before the bias wait ends
the counts are skipped. CONTROL bit 2 repeats the counts, which you can use after a large change of
temperature or supply. A reference stop or an N write during the counts restarts them, and a later
N write reuses the stored law. bw_fail is set when the law's slope is too small to resolve (a dead
tuning path) or the code would pass either end, and the code is then clamped.

The model bench runs the calibration through pq_ctrl in d_cosim around the behavioural loop built
from the corner's block runs (each band's law as a five-point table, the core's start-up residue,
Icp at every code, the hold levels and their settling), then writes every N in turn (CI run of
f95c451, model).

| corner | codes at N = 10 to 16 | bandwidth against 2.55 MHz | reset to lock at N = 13 |
|---|---|---|---|
| tt | 48, 44, 41, 36, 43, 37, 31 | at most 2.54 % off | 377.6 µs |
| ss | 49, 46, 41, 51, 44, 38, 46 | at most 4.95 % off | 429.4 µs |
| ff | 30, 40, 36, 32, 27, 34, 27 | at most 3.94 % off | 335.9 µs |

The bandwidth is judged at every band and N where band search can keep the band (its count within
8 of 128). The spread between corners comes mostly from Icp·R / vdd, which runs 1.9 % high at ss
and 1.2 % low at ff against tt, and which the calibration cannot see. Lock after the band search,
code step included, takes 1.1 to 2.5 µs.

## Performance

Every figure below comes from the whole `signoff run` of commit 91bc09c in a fresh clone
(`.ci/run`), and it is the worst over the corners that the row holds. "Extracted" means the drawn
ring core, extracted in Magic for capacitance, among the other blocks' schematics with estimated
wire loads. "Model" means the behavioural loop built from block runs at the same corner.
"Estimate" means a figure from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis. Two rows miss their limits and stand in `signoff/pending`: random_jitter,
with its attempts, and logic_bench, where two of its 39 cases end one code past their tolerance.
The deterministic-jitter stretch row misses its goal at ff.

| row | limit | result | corners | source |
|---|---|---|---|---|
| range_low | at most 500 MHz | 477.2 MHz (ff, −40 °C) | tt, ss, ff at −40 and 125 °C | osc bench, extracted |
| range_high | at least 800 MHz | 838.0 MHz (ss, 125 °C) | as range_low | osc bench, extracted |
| band_overlap | at least 10 % | 14.1 % (ss, 125 °C) | as range_low | osc bench, extracted |
| phase_margin | at least 55° | 63.4° (ff, CI run of f95c451) | tt, ss, ff | model bench, model from extracted bands |
| bandwidth_max | at most 5 MHz | 2.68 MHz (ff, CI run of f95c451) | tt, ss, ff | model bench, model, closed-loop −3 dB bandwidth with the detector's sampling as half a reference period of delay |
| bandwidth_nominal | 2.25 to 2.75 MHz | 2.55 MHz (CI run of f95c451) | tt, N = 13 | model bench, model, as bandwidth_max |
| lock_time | at most 8 µs | 3.12 µs (ss, CI run of f95c451) | tt, ss, ff | model bench, model with pq_ctrl, from the band search's end through the code step |
| bandwidth_calibrated (project) | at most 6 % from 2.55 MHz | 4.95 % (ss, CI run of f95c451) | tt, ss, ff | model bench, model with pq_ctrl's calibrated code |
| calibration_code_agreement (project) | at most 1 code | 1 (tt, CI run of f95c451) | tt, ss, ff | model bench, pq_ctrl against its reference arithmetic |
| lock_tt_phase, lock_phase | at most 5° | 0.28° (tt), 0.36° (ss) | tt; tt, ss, ff | loop bench, whole IP in lock, extracted |
| lock_tt_freq, lock_freq | at most 0.1 % | 0.026 % (tt), 0.026 % (tt) | tt; tt, ss, ff | loop bench, extracted |
| model_agreement | at most 20 % | 2.16 % (ff) | tt, ss, ff | loop bench, model against the settling run |
| deterministic_jitter (stretch) | at most 5 ps | 5.54 ps (ff), missed | tt, ss, ff | loop bench, whole IP in lock, extracted |
| random_jitter | at most 12 ps | 16.2 ps, unmet (CI run of f95c451) | ss | jitter bench, estimate on the extracted core |
| ref_spur | at most −35 dBc | −94.1 dBc | ss | spur bench, schematic pump and detector with the extracted core's gain |
| ref_spur_stretch | at most −45 dBc | −94.1 dBc | ss | as ref_spur |
| iq_after | at most 1.5° | 0.569° (sample 8) | tt, 8 mismatch samples | iq bench, extracted, fundamental of Q against I and of Qb against Ib |
| iq_before (stretch) | reported | 0.22 to 2.15° | tt, 8 mismatch samples | iq bench, extracted, fundamental of Q against I and of Qb against Ib |
| power | at most 14 mW | 12.22 mW | tt, 800 MHz | power bench, whole IP, extracted |
| duty | at most 3 % | 0.26 % (ff, 125 °C) | tt, ss, ff at −40 and 125 °C | buf bench, extracted |
| duty_mismatch | at most 3 % | 0.95 % (sample 2) | tt, 8 mismatch samples | buf bench, extracted |
| logic_bench | 0 failures | 2 of 39 cases fail (cal_n_write_count1 and 3, code 48 against 46), listed in `signoff/pending` | none | logic bench on 0e4a1f8, Icarus through d_cosim |
| logic_reset | 0 unknown bits | 0 | none | Icarus |
| logic_routed | 0 violations | 0 | none | flow bench, stock sky130hd flow |
| logic_slack | at least 0 ns | 0.111 ns | slow and fast libraries, 5 % derate | flow bench on 0e4a1f8 |
| ctrl_power_lock (project) | at most 0.9 mW | 0.654 mW | tt library, workload in lock | flow bench on 0e4a1f8, routed netlist in Icarus |
| ringcore_area (stretch) | reported | 120,412 µm² | none | drawn layout |

A single edge also moves with its pin's duty error, by 1.8° for each 1 % of duty.

The controller adds 0.654 mW in lock at tt, from its routed netlist simulated under a lock
workload (flow bench on 0e4a1f8), to the power row's analog 12.22 mW, 12.87 mW in all against
14 mW. The two figures come from two benches, and a row for their sum is not built yet
(`signoff/pending`, ip_power_row). The controller's cells take 22,275 µm², over the 15,000 µm² that
the plan keeps for it (ctrl_area_power). The README describes every bench.

## Random jitter by source

The jitter bench estimates the random jitter at ss (125 °C, 1.71 V), band 7 and N = 16 from the
extracted core's simulated sensitivities and each device's noise, shaped by the loop and integrated
from 10 kHz to 25 MHz (CI run of 91bc09c). The pump runs at the code that the bandwidth calibration
gives there (45), and the loop at 2.64 MHz. The last column repeats the split with the pump current
set for 2.55 MHz, the bandwidth that the architecture's shares assume.

| source | share | at 2.64 MHz | at 2.55 MHz |
|---|---|---|---|
| ring: input and latch pairs, loads | 10 ps with the tail legs | 13.1 ps | 13.4 ps |
| ring: tail legs, their switches and resistors, trim units | | 2.7 ps | 2.7 ps |
| pq_vtoi and vmid | 3.3 ps | 2.6 ps | 2.6 ps |
| tune master | 3 ps | 4.5 ps | 4.5 ps |
| replica half-cell | 3 ps | 7.3 ps | 7.4 ps |
| replica amplifier, static line, swing reference | 2.3 ps | 2.1 ps | 2.1 ps |
| pq_cp and pq_lf's resistor | 1.5 ps | 1.2 ps | 1.2 ps |
| pq_pfd and pq_div output stages | 0.5 ps | 0.2 ps | 0.2 ps |
| total | 11.7 ps | 16.3 ps | 16.5 ps |

The limit is 12 ps, so the row stands unmet after three recorded attempts. The ring's pairs alone
exceed it, and the replica half-cell and the tune master are over their shares. pq_vtoi and the
pump are inside theirs.

## Plots

The tuning curves are the model bench's bands at tt, and the lock transient lays the settling run
at tt over the whole transistor loop of `make loop-full` at tt (extracted core of d080653). The
phase noise is the jitter bench's estimate at ss by source, after the loop at the calibrated pump
code. They were drawn by `scripts/plots.py` from the CI run of 91bc09c and that loop-full run, which
predates the quieter tune amplifier and the bandwidth calibration.

![tuning curves](plots/tuning_curves.png)

![lock transient](plots/lock_transient.png)

![phase noise by source](plots/phase_noise.png)

## Block figures

The table below gives each block's own figures. pq_ringcore's come from its extracted layout,
every other block's from its schematic with estimated wire loads.
Each testbench in `benches/` is a deck bench of `signoff/pigquad.toml` with no row, so you can repeat
any figure with `signoff sim signoff/pigquad.toml NAME --corner C`, or all of them with
`make blocks CORNER=C`. The tt column comes from one `signoff sim` of every block bench at tt at
commit 5529e90, except the pq_ringcore rows, which come from ring.sp on the extracted core of
d3c04a3 (`signoff sim`, tt), the pq_vtoi rows, which come from vtoi.sp on ca9fe42 at tt, ss (125 °C) and ff (−40 °C), and the pq_buf rows, which come from bufalone.sp at tt, ss (125 °C)
and ff (−40 °C) on d3e2d5f (`signoff sim`), whose buffer is the present one. pq_hold's figures are
given below the table. The other blocks have not changed since 5529e90. The
column of the worst value over ss and ff at −40 and 125 °C comes from earlier design runs of the
same decks, which were not repeated here, and it is blank for pq_ringcore, whose drawn core has
not been run there on this deck. Where it is blank, no such run exists
for the present block. The pq_vtoi rows in that column come from its ss (125 °C) and ff (−40 °C)
runs only, and `doc/crossings.md` adds the four crossing corners for the blocks that did not
change. At the four crossings vtoi.sp on ca9fe42 gives 70.7 to 76.2 nV/√Hz at 1 MHz and
122 to 146 nV/√Hz at 100 kHz referred to vctrl, a slope within −1.3 and +5.3 % of its mean (the
+5.3 % at ss with low R and C, an open item) and a pole of 275 MHz or more, while `doc/crossings.md`
still holds the earlier tune amplifier's run.

| block | testbench | figure | tt | worst over ss and ff at −40 and 125 °C |
|---|---|---|---|---|
| pq_pfd | pfd.sp | reset overlap | 192 ps | 155 to 251 ps |
| pq_pfd | pfd.sp | lockwin threshold | 285 ps | 205 to 415 ps |
| pq_pfd | pfd.sp | refok trip, ref stopped | 43 ns | 33 to 57 ns |
| pq_pfd | pfd.sp | power, ref and fb at 50 MHz | 90 µW | 117 µW |
| pq_cp | cp.sp | Icp (up, down) at vctrl = 0.9 V | 89.8, 90.3 µA | 87.2 to 92.5 µA |
| pq_cp | cp.sp | up/down mismatch over the window | 0.77 % | 0.93 % |
| pq_cp | cp.sp | net charge a cycle in lock | −0.20 fC | −0.65 to 0.97 fC |
| pq_lf | none | R, C1, C2, design values of the drawn kit devices | 9 kΩ, 60 pF, 1.5 pF | |
| pq_vtoi | vtoi.sp | itune at vmid, k | 53.1 µA, 1.14 /V | 42.2 to 66.7 µA, 1.08 to 1.20 /V |
| pq_vtoi | vtoi.sp | itune slope over the window against its mean | −0.7 to +3.6 % | −1.1 to +4.7 % |
| pq_vtoi | vtoi.sp | pole vctrl to itune, peaking | 640 MHz, 1.61 | 473 MHz, 1.91 |
| pq_vtoi | vtoi.sp | power | 0.49 mW | 0.65 mW |
| pq_vtoi | vtoi.sp | itune noise at 100 kHz, 1 MHz, 10 MHz | 8.0, 4.4, 3.6 pA/√Hz | 9.6, 4.8, 3.7 pA/√Hz |
| pq_vtoi | vtoi.sp | noise referred to vctrl at 100 kHz, 1 MHz | 134, 73 nV/√Hz | 134, 80 nV/√Hz |
| pq_vtoi | vtoi.sp | vcalh, vcall from vmid | +202, −252 mV | +192 to +212, −239 to −265 mV |
| pq_ringcore | ring.sp | band 0 to band 7 at pq_vtoi's itune for vmid, 25 fF loads | 428 to 928 MHz | |
| pq_ringcore | ring.sp | I/Q phase at code 16, bands 0 to 7 | 88.43 to 88.49° | |
| pq_ringcore | ring.sp | trim LSB of one cell's DAC, bands 0 to 7 | 0.21 to 0.48° | |
| pq_ringcore | ring.sp | power at 732 MHz (band 5) and 928 MHz (band 7) | 6.25, 7.61 mW | |
| pq_buf | bufalone.sp | duty error at 800 MHz | 0.02 % | 0.02 % |
| pq_buf | bufalone.sp | out against outb skew, pin load, worst of 500 and 800 MHz | 0.49 ps | 0.43 ps |
| pq_buf | bufalone.sp | power at 800 MHz, 40 fF load | 1.12 mW | 1.31 mW |
| pq_div | div.sp | fb period over clk period at N = 10, 13, 16, at 800 MHz and 1.1 times the top ring frequency | N within 0.17 % | N, every count right |
| pq_div | div.sp | power at 800 MHz, N = 10 (127.6 µA) | 0.23 mW | |
| pq_iqdet | iqdet.sp | gain | 24.6 mV/° | 23.8 to 27.8 mV/° |
| pq_iqdet | iqdet.sp | detector error left after chopping | 0.03° | 0.11° |
| pq_iqdet | iqdet.sp | power | 0.56 mW | 0.70 mW |

The ring figures in the table are taken with fixed 25 fF output loads and the current that pq_vtoi
gives at vmid. The osc bench, with the real buffers and pq_vtoi, gives the bands that the range rows
judge. The drawn core is 1.5 to 1.6° from quadrature at trim code 16 in every band, because the two inner
tracks of the ring nodes (qp and in) carry about 6 fF more wiring than the outer ones, and the trim,
which moves both cells' codes apart, covers about ±5° near 800 MHz (iq bench, CI run of d3c04a3).

pq_hold buffers the level that lev0 and lev1 pick (vmid, vcalh or vcall) onto pq_lf's hold
switches, so that charging C1 never disturbs the divider that sets I0 and Icp. The switches are
transmission gates of low-threshold devices, which pass every level at every corner. A clamp branch,
off at balance, holds the output near its level while it sinks C1 from a high level. The figures
come from hold.sp on 6ecc828 (`signoff sim` at tt, ss and ff, schematic, estimated wire loads),
where pq_vtoi, pq_hold, pq_lf and a parked pq_cp drive copies of the ring's degenerated tune master.
The count window is the first one after the 128-cycle bias wait and the 16 settling cycles (2.98 to
5.54 µs, with vc_hold raised at 0.1 µs). Each level step starts settled at the level before it in
the calibration's order (vmid, vcalh, vcall, vmid), and C1's error is taken against the hold level
at the end of a 32-cycle wait (0.64 µs). Settling times are taken against the settled hold level,
which carries the buffer's offset.

| figure | tt | ss, 125 °C | ff, −40 °C |
|---|---|---|---|
| offset of the hold level from vmid | 0.60 mV | 0.63 mV | 0.87 mV |
| offset of the hold level from vcalh and from vcall | −1.21, 2.91 mV | −1.03, 2.92 mV | −1.05, 3.27 mV |
| supply current | 50.6 µA | 45.5 µA | 60.3 µA |
| vctrl within 5 mV of its level, from C1 at 0 V and 1.55 V | 0.26, 0.18 µs | 0.42, 0.34 µs | 0.16, 0.10 µs |
| vctrl within 1 mV of its level, from C1 at 0 V and 1.55 V | 0.32, 0.40 µs | 0.54, 0.44 µs | 0.31, 0.32 µs |
| C1 within 1 mV of the hold level after a step to vcalh, vcall and vmid | 0.33, 0.12, 0.28 µs | 0.50, 0.23, 0.44 µs | 0.21, 0.07, 0.17 µs |
| C1's error at the end of the wait, at vcalh, vcall and vmid | −0.007, 0.000, 0.007 mV | −0.28, 0.005, −0.12 mV | 0.001, 0.000, 0.001 mV |
| itune over the count window, from C1 at 0 V and 1.55 V | 100.00, 100.00 % | 100.00, 100.00 % | 100.00, 100.00 % |
| itune over the count window after a 100 ns supply ramp | 100.00 % | 100.00 % | 100.00 % |
| itune within 1 % of settled after the ramp starts | 0.57 µs | 0.78 µs | 0.42 µs |
| overshoot of a 10 mV step, switches open | 6.8 % | 5.9 % | 7.7 % |

At ss and −40 °C, 1.71 V, the slowest crossing, the step from vmid to vcalh reaches 1 mV of the hold
level in 0.60 µs and ends the wait 0.76 mV short, and the discharge from 1.55 V takes 0.25 µs to
5 mV and 0.34 µs to 1 mV of its level (hold.sp on 6ecc828 through `benches/crossings.toml`). The
hold level sits −0.84 mV from vmid there, −2.87 mV from vcalh and 1.67 mV from vcall. At ff,
125 °C and 1.71 V it sits 1.99 mV from vmid, 0.84 mV from vcalh and 4.13 mV from vcall, and every
level still ends its wait within 0.01 mV of it. The levels' offsets differ by up to about 4 mV,
about 1 % of the 0.45 V between vcalh and vcall. Their cause was not isolated.

### Pump current code

The pump current is 28 units of pq_vtoi's pump mirror plus icp[5:0] units, and code 32 gives the
nominal current. A unit is 8 µm of width at l = 2 µm, and every bit is a whole number of units, so
the code steps by 1/60 of the nominal.
pq_cp's cascode bias and its replica amplifier's tails are mirrors of the same reference, so they
follow the code. The currents below are the mean of up and down at vctrl = 0.9 V from cp.sp, and the
steps come from vtoi.sp's sweep of every code with the pump sourcing into vmid (both on 57a1b57,
schematic, estimated wire loads).

| figure | tt | ss, 125 °C | ff, −40 °C |
|---|---|---|---|
| Icp at code 0, 32, 63 | 54.5, 116.1, 175.0 µA | 44.2, 94.1, 141.7 µA | 68.0, 144.4, 217.5 µA |
| step between adjacent codes, share of code 32's current | 1.59 to 1.78 % | 1.60 to 1.83 % | 1.63 to 1.71 % |
| up/down mismatch over the window at code 0, 32, 63 | 1.59, 0.80, 2.56 % | 1.95, 0.88, 2.61 % | 1.38, 0.82, 2.70 % |

At code 63 the mismatch exceeds the 2 % of the spur budget only near the window's top (it is within
1.6 % at 0.45 V and at vmid), and it stands in the open items.

## Layout

The ring core with its trim DACs is drawn by `layout/pq_ringcore.tcl` (Magic, the kit's device
generators) and passes DRC in the kit's KLayout deck and Magic's full rules and LVS against its
schematic (`signoff run signoff/pq_ringcore.toml`, CI run of d3c04a3). It is 929 µm by 130 µm,
120,412 µm², most of it the quiet bias's filter resistors and gate capacitors. Every other block is simulated from its schematic with estimated wire loads and has no
layout yet. The README gives the floorplan.

![ring core layout](plots/layout.png)

The picture is drawn by `scripts/layout_plot.py` from the GDS of d080653.

## Porting note

The ring follows "Design of a Ring-Type Quadrature Local Oscillator for HIPERLAN in a 0.35 µm SiGe
BiCMOS Process" (Taşcı and Toker), section 3: two differential delay cells in cascade, the second
cell's outputs crossed back into the first, each cell an input pair with a tail current source and
triode PMOS loads whose gate voltage, together with the tail current, sets the delay. The published
cell runs at 4.8 to 6.0 GHz from 3.3 V with bipolar emitter followers. PIGQUAD keeps the topology
and changes the following, each for the reason given.

| change | reason |
|---|---|
| Emitter followers dropped. A cross-coupled NMOS pair on each cell's tail, beside the input pair, gives the excess phase that two stages need. | SKY130 has no fast bipolar device. An NMOS source follower in their place leaves the tail almost no headroom at 1.71 V, ss and −40 °C (1.71 − 0.2 − 0.75 − 0.75 V), and an inter-stage RC pole makes f follow only the square root of the tail current, which halves the tuning gain. A cross-coupled PMOS pair beside the loads was planned, but the kit's pfet_01v8 threshold (0.8 to 1.1 V) is above the 0.4 to 0.7 V swing, so such a pair never conducts. |
| The PMOS loads are split into legs that switch with the tail legs. | The load gate bias then does not depend on the band, and the swing stays the same in every band. |
| Supply 1.8 V, all devices 1.8 V MOS. | The kit's core devices, and the supply of the SoCs that the IP serves. |
| The tail current is split into a base leg and seven thermometer legs, one band each, sized for a 1.125 step, and each leg into a static part on a filtered line and a tune part on itune. | A ring's frequency moves up to ±30 % over corners, temperature and extraction, far more than one tuning range can cover at a useful gain. Eight geometric bands give a 2.5 spread, so 500 and 800 MHz stay inside at every corner with a constant Kvco/f. |
| A full-scale replica half-cell with the same legs sets the PMOS load gate voltage through an error amplifier. | The published tuning bias held the PMOS drain-source voltage with a resistive divider. The replica holds the swing fixed as the tail current moves, so the frequency follows the current in every band. |
| Three quarters of each tail come from a static line filtered near 8 kHz, and only a quarter follows itune. | A MOS ring's common bias moves every cell at once, so its flicker reaches the frequency as a tuning change does. Filtering the static part and degenerating the tune part cut the common bias's jitter from 130 to 19.6 ps at ss (CI run of 6bc0273), and the smaller tune share with a larger tune master and replica to 12.2 ps (CI run of d3c04a3). |
| CMOS buffers (four, including a divider tap and a matched dummy) after the ring. | The loads and the divider need rail-to-rail CMOS edges, and every ring output must see the same load to keep quadrature. |
| Each cell's tail current is moved by a 5-bit trim DAC, steered by an XOR I/Q detector and a clocked comparator. | The published cell was matched to 0.15° by device size at several GHz with bipolar transistors. Small MOS loads at 1.8 V mismatch more, so the error is measured and trimmed on chip. |

The synthesizer around the ring follows "5.2 GHz Synthesized Oscillator in 0.4 µm SiGe
Technology" (Pérez Serna and Herrera Guardado), sections II.D to II.F: a programmable divider of a
dual-modulus prescaler with program and swallow counters, a phase-frequency detector with a
current-steering charge pump, and a passive filter. The paper's prescaler is CML with a 17/18
modulus and its filter is of third order. PIGQUAD's prescaler is a TSPC ÷2/3 with static-CMOS
counters, because at 1.8 V and under 1.6 GHz TSPC needs no bias current, and its filter is of second
order.
