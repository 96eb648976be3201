"""Loop bench: settling run with the behavioural oscillator, then the whole IP on transistors in lock."""

import subprocess
from dataclasses import dataclass

import numpy as np

from pigquad import measure, osc
from pigquad.spice import ROOT, Bench, SimulationError, bench_main, figures, progress, require

F_REF = 50e6
N_DIV = 16
P_CODE, S_CODE = 8, 0                 # N = 2P + S
VCTRL_OFFSET = 0.05                   # settling run starts this far above the lock voltage
PHASE_START_DEG = 60.0                # feedback this far behind the reference at the first compare
SETTLE_CYCLES = 100                   # reference cycles with the pump running
HOLD_CYCLES = 20                      # lock must hold this long to count as settled
PHASE_LIMIT_DEG = 5.0
FREQ_LIMIT_PCT = 0.1
LOCK_CYCLES = 10                      # reference cycles of the whole IP started in lock
LOCK_START_DEG = 1.0                  # feedback behind the reference at that run's first compare
JUDGE_CYCLES = 5                      # the last ones, over which lock is judged
STEPS_PER_CYCLE = 50
SETTLE_MAX_STEP = 100e-12
REF_DELAY = 5e-9
FIRST_COMPARE = 1                     # reference edge at which the divider's first edge lands
LOOP_VECTORS = ["ref", "fb", "i", "vctrl", "lockwin", "refok", "idd"]
SETTLE_VECTORS = ["ref", "fb", "vctrl"]
DIVIDER_LATENCY = 2.77                # clk cycles from rst release to the first fb edge, first estimate
OPEN_LOOP_STEP = 0.05                 # open-loop runs at the estimate +- this
OPEN_LOOP_SETTLE = 12e-9
OPEN_LOOP_STOP = 35e-9
RING_STEP = 0.04                      # itune step for the ring's tuning delay
RING_STEP_TIME = 25e-9
RING_STEP_STOP = 70e-9
MODEL_HOLD_PHASE = 0.75               # pq_fbosc holds fb low, a quarter of its period before a rising edge
MODEL_START_LEAD = 0.2e-9             # vctrl read this long before the first compared reference edge
MODEL_ICP_SPAN = 0.02                 # pump current swept this far either side of the lock voltage


@dataclass
class Preset:
    """Band and lock voltage for N_DIV, found on the corner's own transistors."""
    band: int
    volts: list
    freqs: list
    vlock: float

    @property
    def slope(self):
        return (self.freqs[1] - self.freqs[0]) / (self.volts[1] - self.volts[0])

    def frequency(self, vctrl):
        return self.freqs[0] + self.slope * (vctrl - self.volts[0])


def band_search(bench, vdd, target):
    """Binary search and one neighbour comparison for the band whose vmid frequency is nearest the
    target, as the controller does; returns the band and the frequencies that were measured."""
    measured = {}

    def frequency_at(band):
        if band not in measured:
            deck, runs = osc.tuning_deck(bench, vdd, [(band, vdd / 2)])
            bench.run(f"band_{band}", deck)
            measured[band] = osc.run_frequency(bench.folder / runs[0][2], vdd)
            progress(f"band {band} at vmid: {measured[band] / 1e6:.1f} MHz")
        return measured[band]

    # find the lowest band at or above the target
    low, high = min(osc.BANDS), max(osc.BANDS)
    while low < high:
        middle = (low + high) // 2
        if frequency_at(middle) < target:
            low = middle + 1
        else:
            high = middle

    # compare with the band below
    candidates = [band for band in (low - 1, low) if band in osc.BANDS]
    return min(candidates, key=lambda band: abs(frequency_at(band) - target)), measured


def release_time(f_start, phase_deg, latency=DIVIDER_LATENCY):
    """Divider release that puts its second edge phase_deg behind reference edge FIRST_COMPARE + 1."""
    period = 1.0 / F_REF
    first_fb = REF_DELAY + (FIRST_COMPARE + 1 + phase_deg / 360.0) * period - N_DIV / f_start
    return first_fb - latency / f_start


def open_loop(bench, vdd, band, vctrl, name):
    """Whole IP with the pump parked and vctrl held on the filter: its edges and output frequency."""
    release = release_time(N_DIV * F_REF, LOCK_START_DEG)
    deck = loop_deck(bench, vdd, band, vctrl, release, enable=1.0, stop=OPEN_LOOP_STOP, name=name)
    bench.run(name, deck)
    time, vectors = measure.read_wrdata(bench.folder / f"{name}.txt", LOOP_VECTORS)
    edges = {key: measure.rising_edges(time, vectors[key], vdd / 2) for key in ("ref", "fb", "i")}
    out = edges["i"][edges["i"] > OPEN_LOOP_SETTLE]
    if len(out) < 10:
        raise measure.MeasureError(f"{name}: only {len(out)} output edges, the ring did not run")
    return measure.frequency(out), edges, release


def lock_estimate(vdd, f_mid, target):
    """vctrl for the target from the band's vmid frequency and a Kvco of about 0.25 f per volt."""
    return osc.window(vdd)[1] + (target / f_mid - 1.0) / 0.25


def lock_from_points(volts, freqs, target, window):
    """Lock voltage and Kvco from two tuning points."""
    (v_low, v_high), (f_low, f_high) = volts, freqs
    if not v_high > v_low:
        raise measure.MeasureError(f"tuning points at {v_low:.3f} and {v_high:.3f} V do not rise")
    if not f_high > f_low:
        raise measure.MeasureError(f"the band does not tune upward: {f_low / 1e6:.2f} MHz at {v_low:.3f} V, "
                                   f"{f_high / 1e6:.2f} MHz at {v_high:.3f} V")
    kvco = (f_high - f_low) / (v_high - v_low)
    vlock = v_low + (target - f_low) / kvco
    if not window[0] <= vlock <= window[-1]:
        raise measure.MeasureError(f"the band reaches {target / 1e6:.1f} MHz at {vlock:.3f} V, outside "
                                   f"the window {window[0]:.2f} to {window[-1]:.2f} V")
    return vlock, kvco


def lock_voltage(bench, vdd, band, f_mid, target, frequencies=None):
    """vctrl at which the whole IP reaches the target, from two open-loop runs about an estimate.

    A bench that measures the two points on a smaller circuit passes its own frequencies(volts).
    """
    estimate = lock_estimate(vdd, f_mid, target)
    volts = [estimate - OPEN_LOOP_STEP, estimate + OPEN_LOOP_STEP]
    if frequencies is None:
        freqs = [open_loop(bench, vdd, band, volt, f"open_loop_{index}")[0] for index, volt in enumerate(volts)]
        label = "open loop"
    else:
        freqs = frequencies(volts)
        label = "tuning points"
    progress(f"{label}: {freqs[0] / 1e6:.2f} MHz at {volts[0]:.3f} V, {freqs[1] / 1e6:.2f} MHz at {volts[1]:.3f} V")
    vlock, _ = lock_from_points(volts, freqs, target, osc.window(vdd))
    return Preset(band, volts, freqs, vlock)


def preset(bench):
    """Band search at vmid, then the lock voltage in that band, on the corner's own transistors."""
    for path in bench.folder.glob("*.txt"):
        path.unlink()
    target = N_DIV * F_REF
    band, centre = band_search(bench, bench.vdd, target)
    found = lock_voltage(bench, bench.vdd, band, centre[band], target)
    progress(f"preset: band {band}, lock at vctrl {found.vlock:.3f} V")
    return found


def reference(ref_delay):
    """50 MHz reference: pulse source through 50 ohm and two inverters on their own supply."""
    period = 1.0 / F_REF
    return f"""
* reference: pulse source through 50 ohm and two inverters on their own supply
Vdrv vdrv 0 {{vdd}}
Vrefsrc refsrc 0 PULSE(0 {{vdd}} {ref_delay} 100p 100p {period / 2 - 100e-12} {period})
Rrefsrc refsrc refa 50
XRP1 refb refa vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN1 refb refa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 ref refb vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN2 ref refb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def loop_deck(bench, vdd, band, vstart, release, enable, stop, ref_delay=REF_DELAY, name="loop"):
    """Whole PLL on transistors from preset codes, the divider released and the pump enabled at given times.

    With enable past stop the run is an open-loop one with vctrl held on the filter.
    """
    bits = osc.band_sources(band, vdd)
    p_bits = [vdd if (P_CODE >> bit) & 1 else 0.0 for bit in range(4)]
    step = 1.0 / (N_DIV * F_REF * STEPS_PER_CYCLE)
    deck = bench.deck_head("PIGQUAD transistor loop", "ip/pq_top.sp")
    deck += f"""
Vdd vdd 0 {{vdd}}
{reference(ref_delay)}
* preset codes: band {band}, trims at mid code, N = {N_DIV}
Vb0 band0 0 {bits[0]}
Vb1 band1 0 {bits[1]}
Vb2 band2 0 {bits[2]}
Vt0 tlow 0 0
Vt4 thigh 0 {{vdd}}
Vp0 p0 0 {p_bits[0]}
Vp1 p1 0 {p_bits[1]}
Vp2 p2 0 {p_bits[2]}
Vp3 p3 0 {p_bits[3]}
Vs s 0 {vdd if S_CODE else 0}
Vhold vc_hold 0 0
Vchop chop 0 0
Vrst rst 0 PWL(0 {{vdd}} {release} {{vdd}} {release + 100e-12} 0)
Vcpen cp_en 0 PWL(0 0 {enable} 0 {enable + 100e-12} {{vdd}})

Xtop vdd 0 ref band0 band1 band2 tlow tlow tlow tlow thigh tlow tlow tlow tlow thigh
+ p0 p1 p2 p3 s rst cp_en vc_hold chop i ib q qb fb8 lockwin refok cmp pq_top

* pin loads and controller inputs
Cpin_i i 0 30f
Cpin_ib ib 0 30f
Cpin_q q 0 30f
Cpin_qb qb 0 30f
Cin_fb8 fb8 0 3f
Cin_lockwin lockwin 0 3f
Cin_refok refok 0 3f
Cin_cmp cmp 0 3f

.ic v(xtop.vctrl)={vstart} v(xtop.ip)={{vdd}} v(xtop.in)={{vdd - 0.6}}
.options method=trap klu
.control
set num_threads=1
set numdgt=12
tran {step} {stop} 0 {step}
wrdata {name}.txt v(ref) v(xtop.fb) v(i) v(xtop.vctrl) v(lockwin) v(refok) i(vdd)
.endc
.end
"""
    return deck


def ring_master(bench, drain):
    """The ring's own itune mirror master, read from the simulated netlist, with its drain moved.

    The master is every device of pq_ringcore that is diode-connected on itune with its source at
    vss: one line in the schematic, one line a finger in the extracted netlist."""
    inside = False
    model, length, width = None, None, 0.0
    for line in bench.netlist.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "pq_ringcore"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(fields) < 6:
            continue
        first, gate, second = (field.lower() for field in fields[1:4])
        if gate != "itune" or {first, second} != {"itune", "vss"}:
            continue
        values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in values or "l" not in values:
            raise SimulationError(f"{bench.netlist}: itune mirror device without w and l: {line}")
        if length is not None and float(values["l"]) != length:
            raise SimulationError(f"{bench.netlist}: itune mirror devices of different lengths")
        model, length = fields[5], float(values["l"])
        width += float(values["w"])
    if model is None:
        raise SimulationError(f"{bench.netlist}: pq_ringcore has no itune mirror master")
    return f"Xmaster {drain} itune 0 0 {model} w={width:.6g} l={length:.6g}"


def itune_points(bench, vdd, volts):
    """itune of pq_vtoi into the ring's mirror master at each vctrl, from operating points."""
    deck = bench.deck_head("PIGQUAD itune against vctrl")
    deck += f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {volts[0]}
Xvtoi vdd 0 vctrl itune vmid ibcp pq_vtoi
Xcp vdd 0 0 vdd 0 vdd ibcp 0 0 vctrl pq_cp
Vsense itune itune_m 0
{ring_master(bench, "itune_m")}
.control
set num_threads=1
set numdgt=12
"""
    for index, volt in enumerate(volts):
        deck += f"alter vctrl dc = {volt}\nop\nlet itune_{index} = i(vsense)\nprint itune_{index}\n"
    deck += ".endc\n.end\n"
    found = figures(bench.run("itune", deck))
    return require(found, *[f"itune_{index}" for index in range(len(volts))])


def ring_delay(bench, vdd, band, itune):
    """Group delay from the ring's itune to its frequency, from a small current step."""
    high = itune * (1 + RING_STEP)
    stimulus = f"""
* itune from a current source with its own compliance
Iitune vdd itune PWL(0 {itune} {RING_STEP_TIME - 50e-12} {itune} {RING_STEP_TIME + 50e-12} {high})
"""
    return osc.step_delay(bench, vdd, band, stimulus, RING_STEP_TIME, RING_STEP_STOP, "ring_step")


def compile_model(bench):
    """Build the behavioural oscillator from model/ into the run folder."""
    source = ROOT / "model" / "pq_fbosc.va"
    target = bench.folder / "pq_fbosc.osdi"
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"openvaf: {error}") from error
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {source}: {result.stdout}{result.stderr}")
    return target


@dataclass
class OscillatorFit:
    """pq_fbosc parameters at one corner: frequency against itune and the ring's tuning delay."""
    f0: float
    i0: float
    kvci: float
    tau: float

    def card(self, vdd):
        return (f".model pq_fbosc_fit pq_fbosc f0={self.f0:.9g} i0={self.i0:.9g} kvci={self.kvci:.9g} "
                f"ndiv={N_DIV} tau={self.tau:.6g} phase0={MODEL_HOLD_PHASE} vdd={vdd}")


def settle_deck(bench, vdd, fit, osdi, vstart, f_start, phase_deg=PHASE_START_DEG, cycles=SETTLE_CYCLES,
                max_step=SETTLE_MAX_STEP, name="settle", vectors=SETTLE_VECTORS, options="method=trap klu"):
    """pq_pfd, pq_cp, pq_lf and pq_vtoi on transistors around the behavioural oscillator and divider."""
    period = 1.0 / F_REF
    latency = (1 - MODEL_HOLD_PHASE) * N_DIV
    release = release_time(f_start, phase_deg, latency)
    enable = release + latency / f_start + 2e-9
    stop = REF_DELAY + (FIRST_COMPARE + cycles + 0.75) * period
    deck = bench.deck_head("PIGQUAD loop settling run, behavioural oscillator")
    deck += f"""
Vdd vdd 0 {{vdd}}
{reference(REF_DELAY)}
Vhold vc_hold 0 0
Vrst rst 0 PWL(0 {{vdd}} {release} {{vdd}} {release + 100e-12} 0)
Vcpen cp_en 0 PWL(0 0 {enable} 0 {enable + 100e-12} {{vdd}})

* detector, pump, filter and tuning path on transistors
Xpfd vdd 0 ref fb up upb dn dnb lockwin refok pq_pfd
Xcp vdd 0 up upb dn dnb ibcp cp_en refok vctrl pq_cp
Xlf vctrl 0 vc_hold vhold pq_lf
Xhold vdd 0 vmid vhold pq_hold
Xvtoi vdd 0 vctrl itune vmid ibcp pq_vtoi

* oscillator and divider, behavioural and fitted at this corner, sinking itune into the ring's mirror master
Nosc itune itune_m rst fbmodel pq_fbosc_fit
{fit.card(vdd)}
{ring_master(bench, "itune_m")}

* fb driven through two inverters, as the divider's output
XFP1 fbb fbmodel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFN1 fbb fbmodel 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFP2 fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XFN2 fb fbb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads as in pq_top, controller inputs
Cw_fb fb 0 5f
Cw_vctrl vctrl 0 5f
Cw_itune itune 0 3f
Cin_lockwin lockwin 0 3f
Cin_refok refok 0 3f

.ic v(vctrl)={vstart}
.options {options}
.control
pre_osdi {osdi}
set num_threads=1
set numdgt=12
tran 10p {stop} 0 {max_step}
wrdata {name}.txt {" ".join(f"v({vector})" for vector in vectors)}
.endc
.end
"""
    return deck, enable


def fit_oscillator(bench, found, tau=None):
    """pq_fbosc fitted to the whole IP's open-loop frequencies and the ring's own tuning delay.

    A given tau is used as it stands and the ring's step run is skipped.
    """
    vdd = bench.vdd
    currents = itune_points(bench, vdd, found.volts + [found.vlock])
    kvci = (found.freqs[1] - found.freqs[0]) / (currents[1] - currents[0])
    if tau is None:
        tau = ring_delay(bench, vdd, found.band, currents[2])
    fit = OscillatorFit(f0=found.freqs[0], i0=currents[0], kvci=kvci, tau=tau)
    progress(f"fit: itune {currents[0] * 1e6:.2f} to {currents[1] * 1e6:.2f} uA, "
             f"{kvci / 1e12:.3f} MHz/uA, tuning delay {tau * 1e9:.3f} ns")
    return fit, currents


@dataclass
class Settling:
    """The settling run's phase error at each feedback edge and what it settled to."""
    time: float
    phases: np.ndarray
    vstart: float
    vctrl_settled: float


def settling_run(bench, found, fit):
    """From PHASE_START_DEG and VCTRL_OFFSET to lock."""
    vdd = bench.vdd
    osdi = compile_model(bench)
    vstart = found.vlock + VCTRL_OFFSET
    deck, enable = settle_deck(bench, vdd, fit, osdi, vstart, found.frequency(vstart))
    bench.run("settle", deck)
    time, vectors = measure.read_wrdata(bench.folder / "settle.txt", SETTLE_VECTORS)
    ref = measure.rising_edges(time, vectors["ref"], vdd / 2)
    fb = measure.rising_edges(time, vectors["fb"], vdd / 2)
    ref, fb = ref[ref > enable], fb[fb > enable]
    phase = measure.phase_errors_deg(ref, fb, 1.0 / F_REF)
    freq = 100.0 * np.abs(1.0 / (F_REF * np.diff(fb)) - 1.0)
    settled = measure.settle_time(fb[1:], np.abs(phase[1:]), freq, PHASE_LIMIT_DEG, FREQ_LIMIT_PCT, HOLD_CYCLES)
    held = time >= fb[-HOLD_CYCLES]
    at_start = float(np.interp(ref[0] - MODEL_START_LEAD, time, vectors["vctrl"]))
    return Settling(settled - enable, phase, at_start, float(np.mean(vectors["vctrl"][held])))


def model_agreement(bench, found, fit, settling):
    """model/loop.py's time-domain loop from the settling run's start, on the blocks' own figures.

    Icp at the lock voltage, the filter and the detector-to-pump delay come from block runs at this
    corner, Kvco from the whole IP's open-loop runs and the tuning pole from the ring's tuning delay.
    Returns the largest gap between the two phase-error trajectories in percent of the first error.
    """
    # modelbench imports this module, so it is imported here rather than at the top
    from pigquad import modelbench

    vdd = bench.vdd
    loop_model = modelbench.load_model("loop")
    volts = [found.vlock - MODEL_ICP_SPAN, found.vlock, found.vlock + MODEL_ICP_SPAN]
    _, up, down = modelbench.dc_sweep(bench, vdd, volts)
    r, c1, c2 = modelbench.filter_values(bench)
    delay = modelbench.pump_delay(bench)
    loop = loop_model.Loop(icp=0.5 * float(up[1] + down[1]), r=r, c1=c1, c2=c2, kvco=found.slope, n=N_DIV,
                           f_ref=F_REF, pole_hz=1.0 / (2 * np.pi * fit.tau), delay=delay)
    progress(f"model: Icp {loop.icp * 1e6:.2f} uA, filter {r / 1e3:.3f} kohm {c1 * 1e12:.2f} pF "
             f"{c2 * 1e12:.3f} pF, pump delay {delay * 1e12:.0f} ps, start {settling.phases[0]:.2f} deg "
             f"and {(settling.vstart - found.vlock) * 1e3:.1f} mV")
    count = len(settling.phases)
    model = loop_model.settle(loop, settling.phases[0], settling.vstart - found.vlock, count + 2)
    if len(model) < count:
        raise measure.MeasureError(f"the model gave {len(model)} feedback edges against {count} in the settling run")
    gap = np.abs(model[:count] - settling.phases)
    worst = int(np.argmax(gap))
    progress(f"model against the settling run: largest gap {gap[worst]:.2f} deg at feedback edge {worst}")
    return 100.0 * float(gap[worst]) / abs(settling.phases[0])


def lock_run(bench, found):
    """LOCK_CYCLES reference cycles of the whole IP, from the lock voltage and LOCK_START_DEG behind.

    An open-loop run at the lock voltage gives the first divider edge and the reference edges, and
    the locked run shifts its reference so that the first compared edge lags by LOCK_START_DEG.
    Up to the pump's enable both runs are the same circuit from the same state.
    """
    vdd = bench.vdd
    period = 1.0 / F_REF
    f_lock, edges, release = open_loop(bench, vdd, found.band, found.vlock, "open_loop_lock")
    first_fb = edges["fb"][edges["fb"] > release][0]
    latency = (first_fb - release) * f_lock
    compared = first_fb + N_DIV / f_lock
    ref_edge = edges["ref"][0] + (FIRST_COMPARE + 1) * period
    ref_delay = REF_DELAY + compared - LOCK_START_DEG / 360.0 * period - ref_edge
    enable = first_fb + 2e-9
    stop = ref_delay + (FIRST_COMPARE + LOCK_CYCLES + 0.75) * period
    deck = loop_deck(bench, vdd, found.band, found.vlock, release, enable, stop, ref_delay=ref_delay, name="lock")
    bench.run("lock", deck)

    time, vectors = measure.read_wrdata(bench.folder / "lock.txt", LOOP_VECTORS)
    ref = measure.rising_edges(time, vectors["ref"], vdd / 2)
    fb = measure.rising_edges(time, vectors["fb"], vdd / 2)
    out = measure.rising_edges(time, vectors["i"], vdd / 2)
    ref, fb = ref[ref > enable], fb[fb > enable]
    ref = ref[ref < fb[-1] + period / 2]
    if len(fb) != LOCK_CYCLES or len(ref) != LOCK_CYCLES:
        raise measure.MeasureError(f"locked run: {len(fb)} feedback and {len(ref)} reference edges, "
                                   f"{LOCK_CYCLES} expected")
    counts = measure.edges_between(fb, out)
    if np.any(counts != N_DIV):
        raise measure.MeasureError(f"locked run: output edges between feedback edges {counts.tolist()}, not {N_DIV}")
    phase = measure.phase_errors_deg(ref, fb, period)
    before = float(np.interp(ref[0] - 1e-9, time, vectors["vctrl"]))
    after = float(np.interp(fb[0] + 1e-9, time, vectors["vctrl"]))
    if np.sign(after - before) != np.sign(phase[0]):
        raise measure.MeasureError(f"locked run: a {phase[0]:.2f} deg error moved vctrl by "
                                   f"{(after - before) * 1e3:.2f} mV, the wrong way")
    phase_err, freq_err = measure.lock_figures(ref, fb, out, N_DIV, F_REF, cycles=JUDGE_CYCLES)
    judged = out[(out >= ref[-JUDGE_CYCLES - 1]) & (out <= ref[-1])]
    periods = np.diff(judged)
    return {
        "phase_err_deg": phase_err,
        "freq_err_pct": freq_err,
        "lock_start_err_deg": phase[0],
        "first_correction_mv": (after - before) * 1e3,
        "dj_pp_ps": float(np.max(periods) - np.min(periods)) * 1e12,
        "divider_latency_cycles": latency,
        "f_open_lock_mhz": f_lock / 1e6,
    }


def main():
    bench = Bench()
    found = preset(bench)
    fit, currents = fit_oscillator(bench, found)
    settling = settling_run(bench, found, fit)
    step_err = model_agreement(bench, found, fit, settling)
    locked = lock_run(bench, found)

    lines = [measure.format_figure(name, value) for name, value in locked.items()]
    lines += [
        measure.format_figure("step_err_pct", step_err),
        measure.format_figure("settle_us", settling.time * 1e6),
        measure.format_figure("start_err_deg", settling.phases[0]),
        measure.format_figure("vctrl_settled_v", settling.vctrl_settled),
        measure.format_figure("band", found.band),
        measure.format_figure("vctrl_lock_v", found.vlock),
        measure.format_figure("kvco_mhz_per_v", found.slope / 1e6),
        measure.format_figure("dlnf_dlni", osc.log_slope(found.freqs[0], found.freqs[1], currents[0], currents[1])),
        measure.format_figure("tuning_delay_ns", fit.tau * 1e9),
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    bench_main(main, "loop bench")
