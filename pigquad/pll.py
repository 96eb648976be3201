"""Whole-IP decks, lock presets and the behavioural oscillator."""

import importlib.util
import subprocess
from dataclasses import dataclass

from pigquad import core, measure
from pigquad.blocks import F_REF, REF_DELAY, itune_points, reference, ring_master
from pigquad.spice import ROOT, SimulationError, progress

N_DIV = 16
P_CODE, S_CODE = 8, 0                 # N = 2P + S
VCTRL_OFFSET = 0.05                   # settling run starts this far above the lock voltage
PHASE_START_DEG = 60.0                # feedback this far behind the reference at the first compare
SETTLE_CYCLES = 100                   # reference cycles with the pump running
HOLD_CYCLES = 20                      # lock must hold this long to count as settled
LOCK_START_DEG = 1.0                  # feedback behind the reference at that run's first compare
STEPS_PER_CYCLE = 50
SETTLE_MAX_STEP = 100e-12
FIRST_COMPARE = 1                     # reference edge at which the divider's first edge lands
LOOP_VECTORS = ["ref", "fb", "i", "vctrl", "lockwin", "refok", "idd"]
SETTLE_VECTORS = ["ref", "fb", "vctrl"]
DIVIDER_LATENCY = 2.77                # clk cycles from rst release to the first fb edge, first estimate
OPEN_LOOP_STEP = 0.05                 # open-loop runs at the estimate +- this
OPEN_LOOP_SETTLE = 12e-9
OPEN_LOOP_STOP = 35e-9
MODEL_HOLD_PHASE = 0.75               # pq_fbosc holds fb low, a quarter of its period before a rising edge


def load_model(name):
    """A module of model/, the loop written as its equations (loop) or its noise budget (noise)."""
    spec = importlib.util.spec_from_file_location(f"pigquad_{name}_model", ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
    return core.window(vdd)[1] + (target / f_mid - 1.0) / 0.25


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
    vlock, _ = lock_from_points(volts, freqs, target, core.window(vdd))
    return Preset(band, volts, freqs, vlock)


def core_lock_voltage(bench, target, name):
    """Band search at vmid, then the lock voltage from two tuning points of the core alone, in one deck."""
    vdd = bench.vdd
    band, measured = core.band_search(bench, vdd, target)

    def frequencies(volts):
        deck, runs = core.tuning_deck(bench, vdd, [(band, volt) for volt in volts])
        bench.run(name, deck)
        return [core.run_frequency(bench.folder / run, vdd) for _, _, run in runs]

    return lock_voltage(bench, vdd, band, measured[band], target, frequencies)


def preset(bench):
    """Band search at vmid, then the lock voltage in that band, on the corner's own transistors."""
    for path in bench.folder.glob("*.txt"):
        path.unlink()
    target = N_DIV * F_REF
    band, centre = core.band_search(bench, bench.vdd, target)
    found = lock_voltage(bench, bench.vdd, band, centre[band], target)
    progress(f"preset: band {band}, lock at vctrl {found.vlock:.3f} V")
    return found


def loop_deck(bench, vdd, band, vstart, release, enable, stop, ref_delay=REF_DELAY, name="loop"):
    """Whole PLL on transistors from preset codes, the divider released and the pump enabled at given times.

    With enable past stop the run is an open-loop one with vctrl held on the filter.
    """
    bits = core.band_sources(band, vdd)
    p_bits = [vdd if (P_CODE >> bit) & 1 else 0.0 for bit in range(4)]
    step = 1.0 / (N_DIV * F_REF * STEPS_PER_CYCLE)
    deck = bench.deck_head("PIGQUAD transistor loop", "ip/pq_top.sp")
    deck += f"""
Vdd vdd 0 {{vdd}}
{reference(ref_delay)}
* preset codes: band {band}, trims at mid code, pump code 32 and the vmid level as pq_ctrl ties them, N = {N_DIV}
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
+ p0 p1 p2 p3 s rst cp_en vc_hold chop tlow tlow tlow tlow tlow thigh tlow tlow
+ i ib q qb fb8 lockwin refok cmp pq_top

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
Xlf vctrl 0 vc_hold vhold vdd pq_lf
Xhold vdd 0 vmid vcalh vcall 0 0 vhold pq_hold
Xvtoi vdd 0 vctrl itune vmid vcalh vcall 0 0 0 0 0 vdd ibcp pq_vtoi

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
        tau = core.ring_delay(bench, vdd, found.band, currents[2])
    fit = OscillatorFit(f0=found.freqs[0], i0=currents[0], kvci=kvci, tau=tau)
    progress(f"fit: itune {currents[0] * 1e6:.2f} to {currents[1] * 1e6:.2f} uA, "
             f"{kvci / 1e12:.3f} MHz/uA, tuning delay {tau * 1e9:.3f} ns")
    return fit, currents
