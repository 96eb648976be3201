"""Model bench: the blocks measured at the corner, the linear loop over every band and N, and a cold start."""

import importlib.util
import math

import numpy as np

from pigquad import logicbench, loopbench, measure, osc, vtoinoise
from pigquad.spice import ROOT, Bench, SimulationError, bench_main, figures, progress, require

N_RANGE = range(10, 17)
N_NOMINAL = 13
N_NOISE = 16                          # random jitter is judged at 800 MHz
N_COLD_START = (10, 13, 16)
COLD_START_CYCLES = 1100
F_REF = loopbench.F_REF
SWEEP_STEP = 0.01                     # vctrl step of the DC sweeps
PATH_STEP = 0.015                     # vctrl step for the tuning path's group delay, each way
PATH_STEP_TIME = 25e-9
PATH_STEP_STOP = 70e-9
DELAY_FB_LAG = 3e-9                   # fb behind ref in the detector-to-pump delay run, so the up current settles
FILTER_HIGH_HZ = 10e9
FILTER_MID_HZ = 1e6


def load_model(name):
    """A module of model/, the loop written as its equations (loop) or its noise budget (noise)."""
    spec = importlib.util.spec_from_file_location(f"pigquad_{name}_model", ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sweep_points(vdd):
    """The tuning window in SWEEP_STEP steps."""
    low, _, high = osc.window(vdd)
    count = int(round((high - low) / SWEEP_STEP)) + 1
    return list(np.linspace(low, high, count))


def dc_sweep(bench, vdd, volts):
    """itune into the ring's mirror master, and the pump's up and down currents, against vctrl.

    The pump is biased by pq_vtoi as in pq_top, and its output is held at vctrl.
    """
    deck = bench.deck_head("PIGQUAD itune and pump current against vctrl")
    deck += f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {volts[0]}
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Ven en 0 {{vdd}}
Xvtoi vdd 0 vctrl itune vmid ibcp pq_vtoi
Xcp vdd 0 up upb dn dnb ibcp en en vctrl pq_cp
Vsense itune itune_m 0
{loopbench.ring_master(bench, "itune_m")}
.control
set num_threads=1
set numdgt=12
"""
    # Current out of the pump into vctrl flows down through Vctrl, so i(vctrl) is positive.
    states = {"idle": (0, 0), "up": (1, 0), "down": (0, 1)}
    for index, volt in enumerate(volts):
        deck += f"alter vctrl dc = {volt}\n"
        for state, (up_on, down_on) in states.items():
            deck += (f"alter vup dc = {up_on * vdd}\nalter vupb dc = {vdd - up_on * vdd}\n"
                     f"alter vdn dc = {down_on * vdd}\nalter vdnb dc = {vdd - down_on * vdd}\nop\n"
                     f"let {state}_{index} = i(vctrl)\nprint {state}_{index}\n")
            if state == "idle":
                deck += f"let itune_{index} = i(vsense)\nprint itune_{index}\n"
    deck += ".endc\n.end\n"
    found = figures(bench.run("dc_sweep", deck))
    count = len(volts)
    itune = np.array(require(found, *[f"itune_{k}" for k in range(count)]))
    idle = np.array(require(found, *[f"idle_{k}" for k in range(count)]))
    up = np.array(require(found, *[f"up_{k}" for k in range(count)])) - idle
    down = idle - np.array(require(found, *[f"down_{k}" for k in range(count)]))
    if np.any(np.diff(itune) <= 0):
        raise measure.MeasureError("itune does not rise with vctrl over the sweep")
    if np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasureError("the pump does not source and sink over the sweep")
    return itune, up, down


def filter_values(bench):
    """R, C1 and C2 of pq_lf at the corner, from its admittance at two frequencies.

    The filter is C2 in parallel with R in series with C1, so Y = jwC2 + jwC1 / (1 + jwRC1). Far
    above the zero Y is jwC2, and 1 / (Y - jwC2) = R + 1 / (jwC1) at any frequency.
    """
    deck = bench.deck_head("PIGQUAD loop filter admittance")
    deck += f"""
Vdd vdd 0 {{vdd}}
Vmid vmid 0 {{vdd / 2}}
Vhold vc_hold 0 0
Vin vin 0 dc {{vdd / 2}} ac 1
Xhold vdd 0 vmid vhold pq_hold
Xlf vin 0 vc_hold vhold pq_lf
.control
set num_threads=1
set numdgt=12
ac lin 1 {FILTER_HIGH_HZ} {FILTER_HIGH_HZ}
let y_high_re = real(-i(vin))
let y_high_im = imag(-i(vin))
print y_high_re y_high_im
ac lin 1 {FILTER_MID_HZ} {FILTER_MID_HZ}
let y_mid_re = real(-i(vin))
let y_mid_im = imag(-i(vin))
print y_mid_re y_mid_im
.endc
.end
"""
    found = figures(bench.run("filter", deck))
    high_re, high_im, mid_re, mid_im = require(found, "y_high_re", "y_high_im", "y_mid_re", "y_mid_im")
    return filter_from_admittance(complex(high_re, high_im), FILTER_HIGH_HZ, complex(mid_re, mid_im), FILTER_MID_HZ)


def filter_from_admittance(y_high, f_high, y_mid, f_mid):
    """R, C1 and C2 from the admittance far above the zero and at a frequency near it."""
    c2 = y_high.imag / (2 * math.pi * f_high)
    rest = 1.0 / (y_mid - 2j * math.pi * f_mid * c2)
    r = rest.real
    c1 = -1.0 / (2 * math.pi * f_mid * rest.imag)
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise measure.MeasureError(f"filter fit gave R = {r:.4g}, C1 = {c1:.4g}, C2 = {c2:.4g}")
    return r, c1, c2


def pump_delay(bench):
    """Delay from a reference edge at pq_pfd to half the pump's current into a held vctrl."""
    period = 1.0 / F_REF
    deck = bench.deck_head("PIGQUAD detector-to-pump delay")
    deck += f"""
Vdd vdd 0 {{vdd}}
{loopbench.reference(loopbench.REF_DELAY)}
* fb through the same driver, a little later
Vfbsrc fbsrc 0 PULSE(0 {{vdd}} {loopbench.REF_DELAY + DELAY_FB_LAG} 100p 100p {period / 2 - 100e-12} {period})
Rfbsrc fbsrc fba 50
XFP1 fbb fba vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFN1 fbb fba 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFP2 fb fbb vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFN2 fb fbb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector and pump biased by pq_vtoi, vctrl held at vmid
Vctrl vctrl 0 {{vdd / 2}}
Ven en 0 {{vdd}}
Xpfd vdd 0 ref fb up upb dn dnb lockwin refok pq_pfd
Xcp vdd 0 up upb dn dnb ibcp en refok vctrl pq_cp
Xvtoi vdd 0 vctrl itune vmid ibcp pq_vtoi
Vsense itune itune_m 0
{loopbench.ring_master(bench, "itune_m")}
.options method=trap klu
.control
set num_threads=1
set numdgt=12
tran 5p {loopbench.REF_DELAY + 2 * period} 0 5p
wrdata pump_delay.txt v(ref) i(vctrl)
.endc
.end
"""
    bench.run("pump_delay", deck)
    time, vectors = measure.read_wrdata(bench.folder / "pump_delay.txt", ["ref", "pump"])
    return delay_to_half(time, vectors["ref"], vectors["pump"], bench.vdd, period)


def delay_to_half(time, ref, pump, vdd, period):
    """From the second reference edge to the pump current's first rise through half its peak."""
    edges = measure.rising_edges(time, ref, vdd / 2)
    if len(edges) < 2:
        raise measure.MeasureError("fewer than two reference edges")
    start = edges[1]
    window = (time >= start) & (time <= start + period / 2)
    if not np.any(window):
        raise measure.MeasureError("no samples after the reference edge")
    peak = float(np.max(pump[window]))
    if peak <= 0:
        raise measure.MeasureError("the pump never sourced current after the reference edge")
    rises = measure.rising_edges(time[window], pump[window], peak / 2)
    if len(rises) == 0:
        raise measure.MeasureError("the pump current never rose through half its peak")
    return float(rises[0] - start)


def path_delay(bench, vdd, band, vlock):
    """Group delay from vctrl through pq_vtoi and the ring to its frequency, for a small step."""
    low, high = vlock - PATH_STEP, vlock + PATH_STEP
    stimulus = f"""
* vctrl stepped at a low impedance, pump parked as ibcp's load
Vctrl vctrl 0 PWL(0 {low} {PATH_STEP_TIME - 50e-12} {low} {PATH_STEP_TIME + 50e-12} {high})
Xvtoi vdd 0 vctrl itune vmid ibcp pq_vtoi
Xcp vdd 0 0 vdd 0 vdd ibcp 0 0 vctrl pq_cp
"""
    return osc.step_delay(bench, vdd, band, stimulus, PATH_STEP_TIME, PATH_STEP_STOP, "path_step")


class BandLaw:
    """A band's frequency against itune: ln f = a + alpha ln I + beta (ln I)^2 through three points,
    or a power law (beta = 0) through two."""

    def __init__(self, currents, freqs):
        logs = np.log(np.asarray(currents, dtype=float))
        if len(logs) not in (2, 3) or np.any(np.diff(logs) <= 0):
            raise measure.MeasureError("a band needs two or three rising itune points")
        coefficients = np.linalg.solve(np.vander(logs, len(logs), increasing=True), np.log(freqs))
        self.a, self.alpha = coefficients[:2]
        self.beta = coefficients[2] if len(logs) == 3 else 0.0

    def frequency(self, current):
        log = np.log(current)
        return np.exp(self.a + self.alpha * log + self.beta * log * log)

    def log_slope(self, current):
        """d ln f / d ln itune."""
        return self.alpha + 2 * self.beta * np.log(current)


def lock_point(volts, itune, law, target):
    """vctrl at which a band reaches target, and Kvco there; None outside the tuning window."""
    freqs = law.frequency(itune)
    if np.any(np.diff(freqs) <= 0) or not freqs[0] <= target <= freqs[-1]:
        return None
    vlock = float(np.interp(target, freqs, volts))
    k = min(max(int(np.searchsorted(volts, vlock)), 1), len(volts) - 1)
    kvco = (freqs[k] - freqs[k - 1]) / (volts[k] - volts[k - 1])
    return vlock, float(kvco)


def main():
    bench = Bench()
    vdd = bench.vdd
    loop_model = load_model("loop")
    noise_model = load_model("noise")
    for path in bench.folder.glob("*.txt"):
        path.unlink()

    # block figures at this corner
    volts = np.array(sweep_points(vdd))
    itune, up, down = dc_sweep(bench, vdd, list(volts))
    r, c1, c2 = filter_values(bench)
    delay = pump_delay(bench)
    progress(f"filter {r / 1e3:.3f} kohm, {c1 * 1e12:.2f} pF, {c2 * 1e12:.3f} pF; pump delay {delay * 1e12:.0f} ps")

    # bands at the ends of the tuning window
    # Two points a band keep CI inside its budget. f is nearly linear in vctrl, so the power law
    # through the ends puts the centres within 0.3 % and Kvco within 4.1 % (at the window ends) of
    # a three-point law, on the bands of the CI run of 33a9e93.
    window = osc.window(vdd)
    ends = [window[0], window[2]]
    deck, runs = osc.tuning_deck(bench, vdd, [(band, volt) for band in osc.BANDS for volt in ends])
    bench.run("bands", deck)
    table = {(band, volt): osc.run_frequency(bench.folder / name, vdd) for band, volt, name in runs}
    with open(bench.folder / "bands.csv", "w") as table_file:
        table_file.write("band,vctrl_v,f_mhz\n")
        for (band, volt), value in sorted(table.items()):
            table_file.write(f"{band},{volt:.4f},{value / 1e6:.3f}\n")
    end_currents = np.interp(ends, volts, itune)
    laws = {band: BandLaw(end_currents, [table[band, volt] for volt in ends]) for band in osc.BANDS}
    mid_current = float(np.interp(window[1], volts, itune))

    # tuning path at N = 13's lock point in the band that the search picks
    centres = {band: float(laws[band].frequency(mid_current)) for band in osc.BANDS}
    chosen = {n: min(osc.BANDS, key=lambda band: abs(centres[band] - n * F_REF)) for n in N_RANGE}
    nominal = lock_point(volts, itune, laws[chosen[N_NOMINAL]], N_NOMINAL * F_REF)
    if nominal is None:
        raise SimulationError(f"band {chosen[N_NOMINAL]} does not reach {N_NOMINAL * F_REF / 1e6:.0f} MHz")
    tau = path_delay(bench, vdd, chosen[N_NOMINAL], nominal[0])
    pole_hz = 1.0 / (2 * math.pi * tau)
    progress(f"tuning path group delay {tau * 1e9:.3f} ns, pole {pole_hz / 1e6:.1f} MHz")

    # linear loop at every band and N that reaches its frequency
    margins, bandwidths, bw_nominal, noise_point = [], [], None, None
    for n in N_RANGE:
        for band in osc.BANDS:
            point = lock_point(volts, itune, laws[band], n * F_REF)
            if point is None:
                continue
            vlock, kvco = point
            icp = 0.5 * float(np.interp(vlock, volts, up) + np.interp(vlock, volts, down))
            loop = loop_model.Loop(icp=icp, r=r, c1=c1, c2=c2, kvco=kvco, n=n, f_ref=F_REF,
                                   pole_hz=pole_hz, delay=delay)
            margin, bandwidth = loop_model.phase_margin_deg(loop), loop_model.bandwidth_hz(loop)
            margins.append(margin)
            bandwidths.append(bandwidth)
            progress(f"band {band} at N {n}: vctrl {vlock:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V, "
                     f"Icp {icp * 1e6:.1f} uA, pm {margin:.1f} deg, bw {bandwidth / 1e6:.2f} MHz")
            if n == N_NOMINAL and band == chosen[n]:
                bw_nominal = bandwidth
            if n == N_NOISE and band == chosen[n]:
                noise_point = (vlock, loop)
    for n in N_RANGE:
        if lock_point(volts, itune, laws[chosen[n]], n * F_REF) is None:
            raise SimulationError(f"N = {n}: band {chosen[n]}, which the search picks, does not reach "
                                  f"{n * F_REF / 1e6:.0f} MHz inside the window")

    # pq_vtoi's itune noise through the loop at N = 16
    vlock, loop = noise_point
    current = float(np.interp(vlock, volts, itune))
    f_out = N_NOISE * F_REF
    kvci = f_out * float(laws[chosen[N_NOISE]].log_slope(current)) / current
    freqs, current_noise = vtoinoise.vtoi_noise(bench, vdd, vlock)
    vtoi_jitter = noise_model.jitter_ps(freqs, current_noise, kvci, loop, f_out)
    progress(f"pq_vtoi noise at N {N_NOISE}: {np.interp(1e6, freqs, current_noise) * 1e12:.2f} pA/rtHz "
             f"at 1 MHz, {kvci * 1e-12:.3g} MHz/uA, {vtoi_jitter:.2f} ps from 10 kHz to 25 MHz")

    # cold start of the behavioural loop with pq_ctrl, on this corner's figures
    icp_mid = 0.5 * float(np.interp(vdd / 2, volts, up + down))
    loop = logicbench.LoopModel(centres=tuple(centres[band] for band in osc.BANDS),
                                tuning=nominal[1] / (N_NOMINAL * F_REF), tau=tau, icp=icp_mid, r=r, c1=c1, c2=c2)
    # A cold start that never locks leaves lock_us unprinted, which fails its row, and the
    # bench still prints the linear loop's figures so that their rows are judged.
    osdi, vvp = logicbench.build(bench.folder)
    lock_times = []
    for n in N_COLD_START:
        run = logicbench.Run(f"cold_start_n{n}", COLD_START_CYCLES, n=n, loop=loop)
        trace, _ = logicbench.simulate(run, bench.folder, osdi, vvp)
        try:
            lock_times.append(logicbench.cold_start_lock(trace))
        except measure.MeasureError as error:
            progress(f"cold start at N {n}: no lock ({error}), so lock_us is not printed")
            lock_times = None
            break
        progress(f"cold start at N {n}: band {trace.word(logicbench.BAND, trace.stop)}, "
                 f"lock {lock_times[-1] * 1e6:.3f} us after the band search")

    lines = [
        measure.format_figure("pm_min_deg", min(margins)),
        measure.format_figure("bw_max_mhz", max(bandwidths) / 1e6),
        measure.format_figure("bw_nom_mhz", bw_nominal / 1e6),
        measure.format_figure("pole_mhz", pole_hz / 1e6),
        measure.format_figure("pump_delay_ps", delay * 1e12),
        measure.format_figure("r_kohm", r / 1e3),
        measure.format_figure("c1_pf", c1 * 1e12),
        measure.format_figure("c2_pf", c2 * 1e12),
        measure.format_figure("icp_mid_ua", icp_mid * 1e6),
        measure.format_figure("vtoi_jitter_ps", vtoi_jitter),
    ]
    for band in osc.BANDS:
        lines.append(measure.format_figure(f"dlnf_dlni_b{band}", float(laws[band].log_slope(mid_current))))
    if lock_times is not None:
        lines.append(measure.format_figure("lock_us", max(lock_times) * 1e6))
    print("\n".join(lines))


if __name__ == "__main__":
    bench_main(main, "model bench")
