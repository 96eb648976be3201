Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked concrete
cases through it. A second reading of the plan against the specification added S1 to S3, a
review of the built blocks after the first landing added T1 to T5, the first extraction of the
drawn ring core added L1 and L2, a review of the tuning bias and of CI's cost added U1 to U5, and a
review of the ring noise plan and the phase select added V1 to V5, and a review of the bandwidth
calibration added W1 to W4, and a review of the calibration as built, of the ring's shared tail and
of the lean controller added X1 to X6 and Y1 to Y5 (Y1 and Y3,
which bear on the split tail of X5, get their rows with it). Each row
gives the failing case, its severity, the fix, and the test or run that covers it. Where no test
covers a finding yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The per-run limits times the runs that the rows imply came to about 520 CPU-minutes, over
       65 minutes on 8 cores.
     - serious
     - A budget of 240 CPU-minutes with the planted faults. Impulse-sensitivity kicks in one
       transient, fine steps only at the end of the loop run, per-step cost measured on the first
       bench.
     - CPU time of each bench from a whole CI run, in the README's cost table (see T2).
   * - R2
     - At 800 MHz and ss the prescaler's 20 to 25 fF on I alone delays I by 7 to 17 ps (2 to 5°),
       and an I/Q bench without the divider never sees it.
     - serious
     - Four pq_buf instances: the divider tap on ip/in and a dummy on qp/qn loaded like the
       divider's clock input. Chop swaps I with Ib at one XOR input.
     - pq_top wires the four buffers and every loop and oscillator run carries them. The buf bench
       (duty and duty_mismatch) and the iq bench (iq_after, with Qb against Ib as well as Q against
       I, 8 mismatch samples) load the core with all four.
   * - R3
     - A 20 MHz pole from vctrl to frequency and 2 ns of loop delay take the worst phase margin to
       52.5° while a memoryless model still reads 57°.
     - serious
     - Start values 90 µA, 9 kΩ, 60 pF, 1.5 pF. Tuning-path pole above 40 MHz, carried by the
       model with the loop delay.
     - The model bench measures the tuning path's group delay from a small vctrl step at N = 13's
       lock point and the detector-to-pump delay, and ``model/loop.py`` carries both into the
       phase_margin row.
   * - R4
     - Two poles a stage make f follow the square root of itune, which halves Kvco and the
       bandwidth and leaves 750 MHz between bands at tt.
     - serious
     - A cross-coupled pair for the excess phase, no inter-stage RC. It is an NMOS pair on the
       cell's tail, because the kit's PMOS threshold lies above the swing.
     - Rows range_low, range_high and band_overlap (osc bench). The model bench prints
       d ln f / d ln itune of every band at vmid.
   * - R5
     - Three binary tail legs make equal steps where a geometric ladder is needed, so band 7 tops
       out near 690 MHz at the slow shift.
     - serious
     - band[2:0] decoded into seven thermometer legs sized for 1.14 steps, the same legs in the
       replica.
     - osc bench, rows range_high and band_overlap.
   * - R6
     - One fb8 period is 12.5 % of a count, and fb8 toggles within a few hundred ps of the sampling
       ref edge, so a steady lock reads 7 or 9 and restarts band search.
     - serious
     - Count over 16 fb8 periods, trip beyond 3 counts, capture fb8 on ref's falling edge.
     - Logic bench case steady_lock (fb8 within 1 ps of ref for 300 cycles, lock kept).
   * - R7
     - A stopped reference leaves dn high, the pump runs vctrl to its floor, and the controller
       still reads locked. A dead ring never ends a band-search count.
     - serious
     - pq_pfd drops refok after two missing ref periods and pq_cp parks. refok is a pin and a
       controller input. Every count has a time-out.
     - ``benches/pfd_cp.sp`` (ref stopped for 200 ns, ``make refstop``). The pump parks and holds,
       but vctrl moves 21 to 43 mV before refok falls, against 20 mV, which is listed as open.
       Logic bench cases ref_stop and dead_ring.
   * - R8
     - The model oscillator is in exact quadrature, so calibration around the model is scripted,
       and a one-cycle slip of comparator latency against chop goes unseen.
     - serious
     - Model oscillator with trim inputs, I/Q offset and gain per code, a behavioural detector with
       offset, chop and latency of 2 or 3 cycles, iqcmp captured on ref's falling edge.
     - Logic bench cases iq_plus3 and iq_minus3 at latency 2 and 3, on typical figures. The model
       bench measures the trim step and pq_iqdet's gain and offsets on transistors at tt, ss and ff
       and runs its cold starts on them.
   * - R9
     - −94 dBc/Hz at 1 MHz with a 300 kHz flicker corner gives 7.2 to 8.5 ps, not 7 ps, and the
       tuning bias had no share.
     - minor
     - Oscillator budget −96 dBc/Hz, flicker corner reported, pq_vtoi and vmid in the jitter
       split.
     - Jitter bench split by source at ss (row random_jitter): the ring's own devices, the common
       bias nodes, pq_vtoi and vmid, the pump and filter resistor, and the detector and divider.
       The estimate misses the row (pending, ``random_jitter``).
   * - R10
     - A 10 to 20° reference phase step restarted a 12 µs band search.
     - minor
     - lockwin alone only clears locked. Band search restarts on a count error or a lock-wait
       time-out.
     - Logic bench case phase_step.
   * - R11
     - N = 13 locks 4.5 % above its band's centre, which puts the nominal bandwidth at 2.37 MHz
       against 2.25 to 2.75 MHz.
     - minor
     - Icp set at tt from the Kvco measured at the lock point of N = 13.
     - Model bench, row bandwidth_nominal (Icp as pq_top biases the pump, Kvco at N = 13's lock
       point).
   * - R12
     - The power table summed to 10.5 mW, not the 11.5 mW stated.
     - minor
     - Table restated with four buffers, 11.4 mW.
     - power bench, row power.
   * - S1
     - Chopped one-bit decisions summed over both chop states tie whenever the error is smaller
       than the comparator offset (24 mV, 1.2°), so a binary search stops near 1.2° and the total
       reaches 1.9° against 1.5°.
     - serious
     - The controller finds the trip code in each chop state apart and applies the mean of the two
       codes, and tracks the same way.
     - Logic bench case iq_cmp_offset_large (24 mV offset, 0.5° error).
   * - S2
     - If chop swaps both I with Ib and the comparator inputs, the swaps cancel. The signal keeps
       its sign, demodulation sums it to zero, and the comparator offset is never chopped.
     - serious
     - chop swaps only I with Ib at one XOR input. The comparator inputs stay fixed and the
       controller demodulates.
     - ``benches/iqdet.sp`` decides both signs of a 0.5° error in both chop states.
   * - S3
     - At N = 15 the search picks band 4. A write of N = 16 pulls in with under one cycle slip, the
       fb8 count stays within 3, and the loop locks at vctrl = 1.41 V, outside the window.
     - serious
     - Every accepted write that changes N clears locked and starts a band search.
     - Logic bench cases n_15_to_16 and n_16_to_15.
   * - T1
     - pq_lf's hold ties C1 (60 pF) to vmid, the divider node that also sets I0 and Icp, so itune
       reads 61 % of its settled value over the first count window from C1 at 0 V and 123 % from
       1.55 V, and band search picks the wrong band.
     - serious
     - The hold level comes from pq_hold, a class-AB buffer of vmid that draws no current from it,
       and C1 is precharged during the bias wait. The bias wait is 128 reference cycles (2.56 µs),
       sized from the power-up case with the reworked pq_vtoi of T3, which settles in 0.95 to 1.60 µs.
     - ``benches/hold.sp`` at tt, ss and ff (``signoff sim`` of 0febd46): itune over the first count
       window is within 0.01 % of settled from C1 at 0 V and 1.55 V, and 100.06 to 100.25 % after a
       100 ns supply ramp. With pq_hold's output clamp (hold.sp at 6647eba, tt, ss, ff and the four
       crossings), vctrl reaches vmid within 5 mV in 0.69 µs at worst (ss, −40 °C, 1.71 V, from
       1.55 V).
   * - T2
     - The whole transistor loop took 33 to 48 minutes a corner and every bench hit its time limit
       in a clean-clone run, which ended in SIGNOFF FAIL after 80 minutes.
     - serious
     - The loop uses the specification's split: a settling run of transistor pq_pfd, pq_cp, pq_lf
       and pq_vtoi around the Verilog-A oscillator and divider fitted at the corner, and ten
       reference cycles of the whole transistor IP started in lock. The osc bench prints the band
       ends only, the power bench starts in lock, and the whole transistor loop stays as
       ``make loop-full``.
     - The README's cost table, from the whole CI run.
   * - T3
     - pq_vtoi's itune noise (5.1 pA/√Hz at 1 MHz, 25 pA/√Hz at 100 kHz) integrates to 13 ps or
       more through the loop, above the 12 ps of random jitter alone.
     - serious
     - The static part of itune is filtered at 4.4 kHz (3 MΩ, 12 pF) behind a bypass that an RC
       timer holds closed after power-up. The output units, the copy units and the tune amplifier's
       mirrors are degenerated and resized, with the DC curve kept within 0.13 % of the old one.
     - ``benches/vtoi.sp`` at tt and ss: 4.6 and 2.5 pA/√Hz at 100 kHz and 1 MHz (tt). The model
       bench prints the jitter this gives through the loop at N = 16 (``vtoi_jitter_ps``), about
       11 ps against the 3 ps share, because a flat floor near 2 pA/√Hz from 1 to 25 MHz remains
       (pending, ``vtoi_noise``).
   * - T4
     - A tracker that searches trip codes in each chop state visits codes Vos/(G·LSB) from the
       mean, 2 codes or 1.6° at a 24 mV comparator offset.
     - serious
     - Calibrate after lock, apply the mean of the two trip codes and freeze it until a relock or a
       calibration request.
     - Logic bench case iq_cmp_offset_large: ten calibration requests with a 24 mV comparator
       offset, each error logged and held to 1.5°.
   * - T5
     - Lock figures taken at the end of a settling run judge its residue. A linear loop from the
       bench's start state reads 1.4 to 1.6° at tt and 3.7 to 4.1° at ss there.
     - minor
     - The lock rows come from the whole transistor IP started in lock. The settling run goes on
       until the phase error stays under 5° and the frequency error under 0.1 % for 20 cycles,
       and prints when.
     - loop bench at tt, ss and ff (phase_err_deg, freq_err_pct, settle_us).
   * - L1
     - The extracted ring core runs at 0.63 to 0.67 of its schematic. Each of ip, in, qp and qn
       carries about 91 fF of wiring, and band 7 at the top of the tuning window reached 649 MHz at
       ss and 125 °C against 800 MHz (ring bench on the first layout to pass DRC and LVS).
     - serious
     - Ring nodes interleaved on the channel tracks (ip, qp, in, qn), so that no node runs beside
       its complement. The itune mirror master narrowed from 5.4 to 3.9 µm, 1.38 times the tail
       current in every band. Icp and the filter were checked, not changed, against the extracted
       core's gain (bandwidth_nominal, phase_margin and bandwidth_max in the model bench).
     - ring bench at tt, ss and ff at −40 and 125 °C (top_band_drawn), and the osc, model, loop,
       buf and power benches, which all simulate the extracted core.
   * - L2
     - Magic extracts every gate finger as a device, and a transient of the extracted core took 1.6
       times as long as the schematic's. With parallel fingers merged into one device with nf
       (``scripts/merge_fingers.py``, 1.38 times the schematic) the whole CI run of d988194 still
       took 275 CPU-minutes and 63 minutes.
     - serious
     - Shorter oscillator runs (four periods after 3 ns and two periods of settling), a five-cycle
       power run, and the loop bench started first.
     - README cost table from the whole CI run.
   * - U1
     - The itune master (3.9/0.5 µm) has 3.4·10⁻⁷/√Hz of flicker at 1 MHz, and its gate noise moves
       every tail and the replica like a tuning change, about 53 to 58 ps at ss, which
       vtoi_jitter_ps cannot see because it reads the current into the master.
     - serious
     - Built: static legs (two thirds of each tail) on vstat, filtered at 8 kHz behind a timed
       bypass from a resistor-fed 11/2 µm master; tune legs (a third) on itune through a
       2.67/0.3 µm master, every tune leg and the master degenerated to the same drop; a
       full-scale replica, a 40/1 µm amplifier pair and a filtered swing reference. The master's
       noise is filtered rather than degenerated, because the legs it mirrors are not. Since
       resized for V3: three quarters static, a quarter tune, and a 4/0.3 µm tune master.
     - Jitter bench split by source at ss (CI run of 6bc0273): tune master 9.3 ps, static master and line
       1.4 ps, replica amplifier 2.3 ps, swing reference 0.5 ps, replica half-cell 12.5 ps, pq_vtoi
       11.5 ps; common bias 19.6 ps in all against its 4 ps (130.1 ps before). random_jitter stays
       in ``signoff/pending`` at 30.2 ps. On the resized core (CI run of d3c04a3) the common bias gives
       12.2 ps and the estimate 19.6 ps (V3).
   * - U2
     - A master long enough for flicker, with legs of the same length, puts about 43 pF on itune,
       a 5 MHz tuning pole and 52.3° of phase margin at ss.
     - serious
     - Built: the long static legs hang on vstat, off the tuning path; the tune master and legs
       are at 0.3 µm, a third of the width of the first cut, with 3.45 kΩ of degeneration on the
       master, and pq_vtoi's output units at 2.75/0.5 µm.
     - Model bench pole_mhz (CI run of 6bc0273): 50.3, 47.6 and 66.6 MHz at tt, ss and ff, and
       50.1 MHz at the ss, −40 °C, 1.71 V crossing (``make crossings``' model run, bd9630d). On
       the resized core, with the tune master at 4/0.3 µm and 2.3 kΩ (CI run of d3c04a3): 52.4, 49.2 and
       77.5 MHz, and 45.5 MHz at that crossing (d080653).
   * - U3
     - The band legs' 0.84/0.15 µm gate pass gates add about 6 ps at ss and 125 °C, and at ss,
       −40 °C and 1.71 V their PMOS half is off (930 kΩ), which puts 2 to 4 MHz poles on most of
       the tail and takes the phase margin to about 50° in band 7.
     - serious
     - Built: every leg gate sits on its line (vstat, itune or vp); each tail leg is switched at its
       source by an NMOS driven to vdd and each load leg at its source by a PMOS, one for each side.
     - Model bench at the ss, −40 °C, 1.71 V crossing in ``make crossings`` (bd9630d): pole 50.1
       MHz, least phase margin 64.2°.
   * - U4
     - The jitter split of the first plan cannot be met: the band-7 tail legs alone give about
       8.8 ps at full tuning sensitivity, over the oscillator's 6.7 ps.
     - serious
     - Shares of pump and filter resistor 1.5 ps, ring 8 ps, common bias 4 ps, and detector,
       divider and reference 3 ps. ``model/noise.py`` carries the allocation.
     - Jitter bench split by source at ss against these shares (CI run of 6bc0273): ring 23.0 ps, common bias
       19.6 ps, pump and filter resistor 1.48 ps, detector, divider and reference 0.20 ps. The last
       two are inside their shares.
   * - U5
     - The CI run of 37df6ff took 236 CPU-minutes, and the spur, jitter, iq and flow benches add
       about 53, some 71 minutes at that run's average of 4 busy cores.
     - serious
     - Rows ordered longest bench first in the locked limits, vtoi_gain_doubled aimed at
       bandwidth_nominal (tt alone), and the spur bench's gain from a two-point run of its own.
       band_leg_wrong_output stays on band_overlap, whose six osc runs of about 3 minutes go at
       once. The rows at tt alone (the loop bench, bandwidth_nominal, power) were not tried with it.
     - The README's cost table, from the whole clean-clone CI run of 6bc0273 on the quiet-bias
       core (36.7 minutes, 203.1 CPU-minutes with the faults).
   * - V1
     - The select cannot change safely on a ref edge. In lock fb rises with ref and falls with ref's
       falling edge at N = 12 and 16, so a select that changes at either edge can give a second fb
       edge, about 10 ns of down current (0.59 pC at ss), hidden by the 16-cycle lockwin mask.
     - serious
     - The phase select re-registers its select on the falling edge of its last retiming stage,
       when all four stages are low.
     - Not built yet. The phase select's transistor case, which steps the select at eight phases
       of ref and across a wrap and counts one fb edge a reference period, will cover it.
   * - V2
     - The first retiming stage had half a period of set-up. pq_div launches fbd on its clock's
       falling edge, 0.37 to 0.68 ns later, and a first stage on I meets that edge near 735 MHz at
       ss, so fb moves by a whole period and locked clears.
     - serious
     - The first stage samples one whole period after the launch edge (Ib, then Qb, I and Q), from
       500 to 880 MHz at every corner.
     - Not built yet. The psel bench at every N at ss and at the ss, −40 °C, 1.71 V crossing,
       printing stage 1's set-up and hold, will cover it, with its planted fault that clocks the
       first stage on I.
   * - V3
     - The jitter budget could not close with the levers that the plan named: at the power left and
       the top band's margin the pairs reach about 9 ps, and the tune span, pq_vtoi and the tune
       master leave the common bias at 8.7 ps or more.
     - serious
     - Shares from each lever's floor: ring 10, pq_vtoi 3.3, tune master 3, replica half-cell 3,
       replica amplifier with static line and swing reference 2.3, pump and filter resistor 1.5,
       detector, divider and reference 0.5 ps, 11.7 ps at about 2.55 MHz at ss and N = 16. Built in
       part: pairs of 73.44/0.17 µm, every tail, load and replica leg at 1.725 times the current,
       tune legs at a quarter of the tail, the tune master at 1.5 times itune, and the replica's
       static base leg at twice a cell's length.
     - Jitter bench split by source at ss against these shares (CI run of d3c04a3), at the measured 2.07 MHz and at 2.55 MHz: ring 15.2
       and 13.7 ps, pq_vtoi 7.2 and 6.5 ps, tune master 5.1 and 4.5 ps, replica half-cell 8.1 and
       7.4 ps, replica amplifier with static line and swing reference 2.4 and 2.2 ps, pump and filter
       resistor 1.2 and 1.2 ps, detector and divider 0.2 and 0.2 ps; 19.6 and 17.6 ps in all. The
       lines, the pump and the detector are inside their shares. random_jitter stays
       in ``signoff/pending``.
   * - V4
     - A pump current that follows N raises the bandwidth at ff to about 4.6 MHz at N = 16, because
       Kvco follows f and the bandwidth is about flat over N at a corner.
     - serious
     - The pump current is set from a measured Kvco (the bandwidth calibration), for about 2.55 MHz
       at ss and N = 16 and within ±6 % at every corner, band and N.
     - Model bench with the calibrated code (CI run of 91bc09c): the project's row bandwidth_calibrated
       holds the bandwidth within −3.8 to −0.3 % at tt, −0.7 to +4.3 % at ss and −4.4 to −1.1 % at ff of 2.55 MHz at every band
       and N that band search can keep, with bw_max 2.66 MHz. The jitter bench at ss runs at the
       calibrated code (code 45, 2.64 MHz, 16.3 ps).
   * - V5
     - A wrap of the select gives one period of large error: codes c and c + 4 give the same phase,
       and if the select and the swallowed period fall on different fb edges the detector sees
       −0.94 or +1.25 ns for a cycle at 800 MHz.
     - serious
     - The select and the swallow take effect on the same fb edge.
     - Not built yet. The phase select's transistor case across a wrap and the model's skew sweep
       across a wrap, settled within 2 µs, will cover it.
   * - W1
     - One slope at vmid in band 4 misses the slope at each band's lock point, because d ln f /
       d vctrl falls about 15 % across the window, so Icp·Kvco would be set 8 to 13 % high at tt and
       N = 13.
     - serious
     - Three levels in band 4 give ln f as a quadratic in vctrl, and the chosen band's vmid count
       places its lock point. The model takes each band's three-point law.
     - Model bench (CI run of 91bc09c): each band's three-point law in the behavioural oscillator, pq_ctrl's
       three-level counts through d_cosim, and bandwidth_calibrated at every band and N at tt, ss
       and ff. The bands' slopes differ more than the review assumed (band 7's is 1.05 to 1.09
       times band 4's), so the slope is weighted by a fixed band table.
   * - W2
     - A ±10 % hold of Icp·Kvco/N does not fit the nominal bandwidth row.
     - serious
     - The bandwidth within ±6 % of 2.55 MHz, a 6-bit pump code in steps of at most 2.5 %, and
       256 fb8 periods a level.
     - icp[5:0] steps by 1.59 to 1.83 % of code 32's current (vtoi.sp on 57a1b57). Counts of 256
       fb8 periods a level in half reference cycles, and bandwidth_calibrated within 6 % (CI run of
       91bc09c, worst 4.40 % at ff).
   * - W3
     - The NMOS hold switches cannot pass vcalh at ss, −40 °C and 1.71 V, so C1 would be about
       110 mV short after its wait.
     - serious
     - Hold switches that pass every level, and a hold case at each level at that crossing and
       at ff.
     - hold.sp's level cases on 2c82c69 (tt, ss, ff and the ss, −40 °C, 1.71 V crossing): with low-threshold
       transmission gates C1 is within 0.76 mV of each level at the end of a 32-cycle wait, and
       reaches 1 mV in 0.60 µs at worst (vcalh at that crossing).
   * - W4
     - The calibration absorbs the planted V-to-I gain fault, so it escapes.
     - serious
     - A circuit fault that the calibration cannot measure (pq_lf's R at twice its length) moves a
       model row, and the doubled gain stays as a case of its own.
     - The fault lf_r_doubled is caught by bandwidth_nominal at tt (5.26 MHz, phase margin 48.4°) and
       cal_outer_swapped by bandwidth_calibrated (52 to 82 % off, every code 63 with bw_fail) in the CI
       run of 91bc09c. ``make absorbed`` on ed39ee6 ran the model bench at tt with
       vtoi_gain_doubled applied: the codes fell to 13 to 24 (31 to 48 without it) and
       bandwidth_calibrated read 3.1 %, so the calibration absorbs the doubled gain.
   * - X1
     - The first calibration count carries the core's start-up residue (0.78 % fast at ff at the
       first count), which moves the fitted curvature and so the code by up to 10 %.
     - serious
     - pq_ctrl holds the first level for CAL_FIRST_WAIT = 5700 reference cycles (114 µs) before its
       first count, and the model oscillator starts from the residue that the model bench measures
       in a start-up run of its own at the corner.
     - corestart.sp's held-ring case on 96c20a8: the lines leave +0.089 % at ff and +0.114 % at
       ss, −40 °C, 1.71 V after 100 µs and +0.035 and +0.048 % after 150 µs. With the residue and the
       first wait of 32 cycles, bandwidth_calibrated read 17.7, 13.5 and 9.4 % (model bench on
       fabaa1c); with the hold, 3.94 % at ff (model bench on 0e4a1f8).
   * - X2
     - The model's law is the calibration's own quadratic, so the fit's shape error is unseen.
     - serious
     - pq_vco.va and LoopModel take each band's law as a table of five measured points with a
       continuous slope, and the model bench prints the calibration's slope error
       (cal_slope_err_pct).
     - model bench: cal_slope_err_pct −2.06 % and bandwidth_calibrated 3.94 % at ff on 0e4a1f8.
   * - X3
     - The reference-stop bench biased the pump from an ideal source.
     - serious
     - pfd_cp.sp biases pq_cp and pq_hold through pq_vtoi, at code 32 and at the highest calibrated
       code of each corner.
     - pfd_cp bench on 108b37b: −39.2 to −46.7 mV in 200 ns; refstop_vctrl_move in
       ``signoff/pending``.
   * - X4
     - A crossing figure of pq_vtoi's slope was stale.
     - minor
     - The vtoi bench rerun at the four crossings.
     - vtoi at the crossings on 96c20a8: −0.73/+4.54 % at ff, 125 °C, 1.71 V and −0.73/+5.26 % at ss
       with low R and C (vtoi_linearity). The hold and pfd_cp benches were not rerun there.
   * - X5
     - The shared tail steers the pairs' flicker into the frequency.
     - serious
     - A latch tail of its own in pq_dcell. Not built yet.
     - Open: random_jitter stands in ``signoff/pending``.
   * - X6
     - The controller is past its power and area.
     - serious
     - One shared counter, three sums, the law as B and g, a per-band division of a constant for the
       code, clock gates on the arithmetic, band search and the frozen I/Q accumulator, and power
       from a workload.
     - flow bench on 0e4a1f8: 301 flip-flops and 8 clock gates, 22,275 µm² (over the plan's 15,000
       µm², ctrl_area_power), 0.654 mW in lock from the workload (ctrl_power_lock), flow 7.2 min.
   * - Y2
     - Gating the shared counter would break band search and the counts.
     - serious
     - The counter, its fb8 samplers and its time-out stay on the free-running clock.
     - logic bench on 0e4a1f8: a reference stop and an N write inside each of the six counts, band
       search under bypass and a reference stop in lock. Two N-write cases end one code past the
       tolerance (``signoff/pending``).
   * - Y4
     - The four-count order cancels a linear drift in the curvature but not in the slope.
     - serious
     - The order vmid, vcalh, vcall, vcall, vcalh, vmid, and the first count after the hold of X1.
     - test_bwcal.py (first count 0.2 to 0.36 % off), logic bench order checks, model bench on
       0e4a1f8.
   * - Y5
     - The controller's power would not be the tt figure, and a VCD of the RTL would not annotate
       the clock tree.
     - serious
     - The routed netlist in Icarus with the kit's cell models under a lock workload, read with the
       tt library, every sequential and clock pin annotated or the bench fails.
     - flow bench on 0e4a1f8: 1,180 of 1,180 sequential pins and 474 of 474 clock pins annotated.
