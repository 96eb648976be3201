"""Block measurements at the corner."""

import math

import numpy as np

from pigquad import core, measure
from pigquad.spice import SimulationError, figures, read_subcircuits, require

F_REF = 50e6
REF_DELAY = 5e-9
PATH_STEP = 0.015                     # vctrl step for the tuning path's group delay, each way
PATH_STEP_TIME = 25e-9
PATH_STEP_STOP = 70e-9
PATH_PROBES = {"tune_gate": "v(xvtoi.tune_gate)", "itune": "i(vitune)", "itune_gate": "v(itune)",
               "tune_leg": "v(xring.xcella.st0)", "vp": "v(xring.vp)"}
PATH_INSTANCES = {"xvtoi": "pq_vtoi", "xring": "pq_ringcore"}
DELAY_FB_LAG = 3e-9                   # fb behind ref in the detector-to-pump delay run, so the up current settles
FILTER_HIGH_HZ = 10e9
FILTER_MID_HZ = 1e6

# pump codes
CODES = range(64)
CODE_NOMINAL = 32

# pq_vtoi noise analysis
NOISE_START_HZ = 10e3
NOISE_STOP_HZ = 26e6          # the last decade point below it is 25.1 MHz, past the band's end
NOISE_POINTS_PER_DECADE = 10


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


def ring_master(bench, drain):
    """The ring's tune master, read from the simulated netlist, with its drain moved to drain.

    The master is every device of pq_ringcore that is diode-connected on itune, with the resistors
    from its source node to vss that degenerate it: lines of the schematic, or fingers and pieces
    of the extracted netlist. Each is copied with its own parameters."""
    lines = pq_ringcore_lines(bench.netlist)
    diodes = [fields for fields in lines if len(fields) > 5 and fields[5].startswith("sky130_fd_pr__nfet")
              and fields[1] == fields[2] == "itune" and fields[4] == "vss"]
    if not diodes:
        raise SimulationError(f"{bench.netlist}: pq_ringcore has no tune master diode on itune")
    sources = {fields[3] for fields in diodes}
    if len(sources) != 1:
        raise SimulationError(f"{bench.netlist}: the tune master's fingers have different sources: {sorted(sources)}")
    source = sources.pop()
    node = "0" if source == "vss" else f"{drain}_s"
    copies = []
    for index, fields in enumerate(diodes):
        copies.append(f"Xmaster{index} {drain} itune {node} 0 {' '.join(fields[5:])}")
    if source != "vss":
        resistors = [fields for fields in lines if len(fields) > 4 and fields[4].startswith("sky130_fd_pr__res")
                     and {fields[1], fields[2]} == {source, "vss"}]
        if not resistors:
            raise SimulationError(f"{bench.netlist}: no resistor from the tune master's source {source} to vss")
        for index, fields in enumerate(resistors):
            copies.append(f"Xmaster_r{index} {drain}_s 0 0 {' '.join(fields[4:])}")
    return "\n".join(copies)


def pq_ringcore_lines(netlist):
    """Instance lines of pq_ringcore's own level as lowercase fields."""
    found = read_subcircuits(netlist.read_text())
    return found["pq_ringcore"][1] if "pq_ringcore" in found else []


def itune_points(bench, vdd, volts):
    """itune of pq_vtoi into the ring's mirror master at each vctrl, from operating points."""
    deck = bench.deck_head("PIGQUAD itune against vctrl")
    deck += f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {volts[0]}
Xvtoi vdd 0 vctrl itune vmid vcalh vcall 0 0 0 0 0 vdd ibcp pq_vtoi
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


def pump_states(vdd, index, idle_extra=""):
    """Control lines that read the current into vctrl with the pump idle, up and down, printed as
    idle_INDEX, up_INDEX and down_INDEX, with idle_extra run in the idle state."""
    # Current out of the pump into vctrl flows down through Vctrl, so i(vctrl) is positive.
    lines = ""
    for state, (up_on, down_on) in {"idle": (0, 0), "up": (1, 0), "down": (0, 1)}.items():
        lines += (f"alter vup dc = {up_on * vdd}\nalter vupb dc = {vdd - up_on * vdd}\n"
                  f"alter vdn dc = {down_on * vdd}\nalter vdnb dc = {vdd - down_on * vdd}\nop\n"
                  f"let {state}_{index} = i(vctrl)\nprint {state}_{index}\n")
        if state == "idle":
            lines += idle_extra
    return lines


def dc_sweep(bench, vdd, volts, code=CODE_NOMINAL):
    """itune into the ring's mirror master, and the pump's up and down currents, against vctrl.

    The pump is biased by pq_vtoi at a pump code, as in pq_top, and its output is held at vctrl.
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
Xvtoi vdd 0 vctrl itune vmid vcalh vcall {icp_pins(code)} ibcp pq_vtoi
Xcp vdd 0 up upb dn dnb ibcp en en vctrl pq_cp
Vsense itune itune_m 0
{ring_master(bench, "itune_m")}
.control
set num_threads=1
set numdgt=12
"""
    for index, volt in enumerate(volts):
        deck += f"alter vctrl dc = {volt}\n" + pump_states(vdd, index, f"let itune_{index} = i(vsense)\nprint itune_{index}\n")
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
Xhold vdd 0 vmid vmid vmid 0 0 vhold pq_hold
Xlf vin 0 vc_hold vhold vdd pq_lf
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
{reference(REF_DELAY)}
* fb through the same driver, a little later
Vfbsrc fbsrc 0 PULSE(0 {{vdd}} {REF_DELAY + DELAY_FB_LAG} 100p 100p {period / 2 - 100e-12} {period})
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
Xvtoi vdd 0 vctrl itune vmid vcalh vcall 0 0 0 0 0 vdd ibcp pq_vtoi
Vsense itune itune_m 0
{ring_master(bench, "itune_m")}
.options method=trap klu
.control
set num_threads=1
set numdgt=12
tran 5p {REF_DELAY + 2 * period} 0 5p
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


def netlist_nodes(text):
    """Each subcircuit's nodes and its instances' subcircuits, from a SPICE netlist."""
    subckts = {}
    for name, (ports, lines) in read_subcircuits(text).items():
        nodes, instances = set(ports), {}
        for fields in lines:
            fields = [field for field in fields if "=" not in field]
            if fields[0].startswith("x") and len(fields) > 2:
                nodes.update(fields[1:-1])
                instances[fields[0]] = fields[-1]
        subckts[name] = (nodes, instances)
    return subckts


def probe_present(subckts, vector):
    """Whether an ngspice vector of the step deck names a node that the netlist holds. Nodes of
    the deck itself (no instance path) and currents are always there."""
    inner = vector[2:-1].lower()
    if not vector.startswith("v(") or "." not in inner:
        return True
    names = inner.split(".")
    subckt = PATH_INSTANCES.get(names[0])
    for name in names[1:-1]:
        subckt = subckts.get(subckt, (set(), {}))[1].get(name)
    return subckt in subckts and names[-1] in subckts[subckt][0]


def path_delay(bench, vdd, band, vlock):
    """Group delay from vctrl through pq_vtoi and the ring to its frequency, for a small step."""
    return path_step(bench, vdd, band, vlock)[0]


def path_step(bench, vdd, band, vlock):
    """The tuning path's group delay, as path_delay gives it, and the lag of each node of the path
    (PATH_PROBES) behind the same step."""
    low, high = vlock - PATH_STEP, vlock + PATH_STEP
    stimulus = f"""
* vctrl stepped at a low impedance, pump parked as ibcp's load, itune sensed
Vctrl vctrl 0 PWL(0 {low} {PATH_STEP_TIME - 50e-12} {low} {PATH_STEP_TIME + 50e-12} {high})
Xvtoi vdd 0 vctrl itune_out vmid vcalh vcall 0 0 0 0 0 vdd ibcp pq_vtoi
Vitune itune_out itune 0
Xcp vdd 0 0 vdd 0 vdd ibcp 0 0 vctrl pq_cp
"""
    # probe only the nodes that this netlist holds, because an extracted core renames its own
    subckts = netlist_nodes(bench.netlist.read_text())
    probes = {name: vector for name, vector in PATH_PROBES.items() if probe_present(subckts, vector)}
    tau = core.step_delay(bench, vdd, band, stimulus, PATH_STEP_TIME, PATH_STEP_STOP, "path_step",
                          probes=list(probes.values()))
    time, vectors = measure.read_wrdata(bench.folder / "path_step_probes.txt", list(probes))
    before = (PATH_STEP_TIME - 13e-9, PATH_STEP_TIME)
    after = (PATH_STEP_STOP - 15e-9, PATH_STEP_STOP)
    lags = {name: measure.step_lag(time, vectors[name], PATH_STEP_TIME, before, after) for name in probes}
    return tau, lags


def noise_deck(bench, vctrl):
    """A .noise of pq_vtoi with the pump parked on ibcp and the ring's master on itune."""
    deck = bench.deck_head("PIGQUAD pq_vtoi itune noise")
    deck += f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 dc {vctrl} ac 1
Xvtoi vdd 0 vctrl itune vmid vcalh vcall 0 0 0 0 0 vdd ibcp pq_vtoi
Xcp vdd 0 0 vdd 0 vdd ibcp 0 0 vctrl pq_cp
Vsense itune itune_m 0
{ring_master(bench, "itune_m")}

* read itune as a voltage
Hsense noise_out 0 Vsense 1

.control
set num_threads=1
set numdgt=12
op
noise v(noise_out) Vctrl dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ} {NOISE_STOP_HZ}
setplot noise1
wrdata vtoi_noise.txt onoise_spectrum
.endc
.end
"""
    return deck


def read_noise(path):
    """Frequencies and itune noise (A/rtHz) from the deck's wrdata file."""
    freqs, vectors = measure.read_wrdata(path, ["itune"])
    current_noise = vectors["itune"]
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise measure.MeasureError(f"{path}: frequencies do not rise")
    if np.any(current_noise < 0):
        raise measure.MeasureError(f"{path}: negative noise density, which a device model gave")
    return freqs, current_noise


def vtoi_noise(bench, vdd, vctrl):
    """itune noise at log-spaced points from 10 kHz to past 25 MHz, at vctrl.

    The default sparse solver is used, because KLU breaks .noise. vdd comes from the deck's own
    parameter, so it is checked against the bench's.
    """
    if abs(vdd - bench.vdd) > 1e-9:
        raise ValueError(f"vdd {vdd} V differs from the bench's {bench.vdd} V")
    path = bench.folder / "vtoi_noise.txt"
    if path.exists():
        path.unlink()
    bench.run("vtoi_noise", noise_deck(bench, vctrl))
    return read_noise(path)


# Pump code and calibration levels

LEVELS = ("mid", "high", "low")       # vmid, vcalh, vcall, as lev[1:0] = 00, 01, 10 pick them
LEVEL_START = 200e-9
LEVEL_STOP = 2.2e-6
LEVEL_WAIT = 32 / F_REF               # pq_ctrl's hold wait before each count
LEVEL_SETTLED = 200e-9                # the level is read over the run's last 200 ns
LEVEL_TAU_FRACTION = math.exp(-3)     # the time constant from the fall to e^-3 of the step


def icp_pins(code):
    """pq_vtoi's icp0 .. icp5 tied for a code."""
    if code not in CODES:
        raise ValueError(f"pump code {code} outside 0 to 63")
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(6))


def pump_codes(bench, vdd):
    """The pump's up and down currents at every code, output held at vmid."""
    deck = bench.deck_head("PIGQUAD pump current at every code")
    sources = "\n".join(f"Vicp{bit} icp{bit} 0 0" for bit in range(6))
    deck += f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {{vdd / 2}}
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Ven en 0 {{vdd}}
{sources}
Xvtoi vdd 0 vctrl itune vmid vcalh vcall icp0 icp1 icp2 icp3 icp4 icp5 ibcp pq_vtoi
Xcp vdd 0 up upb dn dnb ibcp en en vctrl pq_cp
Vsense itune itune_m 0
{ring_master(bench, "itune_m")}
.control
set num_threads=1
set numdgt=12
"""
    for code in CODES:
        deck += "".join(f"alter vicp{bit} dc = {vdd if (code >> bit) & 1 else 0}\n" for bit in range(6))
        deck += pump_states(vdd, code)
    deck += ".endc\n.end\n"
    found = figures(bench.run("pump_codes", deck))
    idle = np.array(require(found, *[f"idle_{code}" for code in CODES]))
    up = np.array(require(found, *[f"up_{code}" for code in CODES])) - idle
    down = idle - np.array(require(found, *[f"down_{code}" for code in CODES]))
    if np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasureError("the pump does not source and sink at every code")
    average = 0.5 * (up + down)
    if np.any(np.diff(average) <= 0):
        worst = int(np.argmin(np.diff(average)))
        raise measure.MeasureError(f"the pump current falls from code {worst} to {worst + 1}")
    return up, down


def level_settling(time, c1, start, wait):
    """Settled level, time constant and error at the end of the wait, for C1 after a level step.

    The level is C1's mean over the run's last LEVEL_SETTLED. The time constant comes from the
    last time that the error stood above e^-3 of its value at the step.
    """
    time, c1 = np.asarray(time, dtype=float), np.asarray(c1, dtype=float)
    if time[-1] - start < wait or time[-1] - LEVEL_SETTLED <= start + wait:
        raise measure.MeasureError("the run ends before the wait and the settled window")
    level = float(np.mean(c1[time >= time[-1] - LEVEL_SETTLED]))
    error = c1 - level
    step = float(np.interp(start, time, error))
    if abs(step) < 1e-3:
        raise measure.MeasureError(f"a level step of {step * 1e3:.2f} mV is too small to time")
    after = time >= start
    above = np.nonzero(np.abs(error[after]) > abs(step) * LEVEL_TAU_FRACTION)[0]
    if len(above) == 0:
        raise measure.MeasureError("C1 never stood above e^-3 of the step after it")
    crossing = float(time[after][above[-1]])
    tau = (crossing - start) / -math.log(LEVEL_TAU_FRACTION)
    if not tau > 0:
        raise measure.MeasureError("C1 settled before the level stepped")
    return level, tau, float(np.interp(start + wait, time, error))


def hold_levels(bench, vdd):
    """C1 held at each calibration level through pq_hold, after the step from the level before it.

    Returns {level: (C1's settled voltage, time constant, error at the end of the hold wait)}.
    """
    deck = bench.deck_head("PIGQUAD calibration levels through pq_hold")
    deck += f"""
.subckt level_path vdd lev0 lev1 vctrl vzero
Xvtoi vdd 0 vctrl itune vmid vcalh vcall 0 0 0 0 0 vdd ibcp pq_vtoi
Xhold vdd 0 vmid vcalh vcall lev0 lev1 vhold pq_hold
Xlf vctrl 0 vdd vhold vdd pq_lf
Xcp vdd 0 0 vdd 0 vdd ibcp 0 vdd vctrl pq_cp
Vzero vzero xlf.vzero 0
Vsense itune itune_m 0
{ring_master(bench, "itune_m")}
.ends level_path

Vdd vdd 0 {{vdd}}
Vlev_up lev_up 0 PWL(0 0 {LEVEL_START} 0 {LEVEL_START + 50e-12} {{vdd}})
Vlev_down lev_down 0 PWL(0 {{vdd}} {LEVEL_START} {{vdd}} {LEVEL_START + 50e-12} 0)
Xhigh vdd lev_up 0 vc_high vz_high level_path
Xlow vdd lev_down lev_up vc_low vz_low level_path
Xmid vdd 0 lev_down vc_mid vz_mid level_path
.control
set num_threads=1
tran 2n {LEVEL_STOP} 0 2n
wrdata hold_levels.txt v(vz_mid) v(vz_high) v(vz_low)
.endc
.end
"""
    path = bench.folder / "hold_levels.txt"
    path.unlink(missing_ok=True)
    bench.run("hold_levels", deck)
    time, vectors = measure.read_wrdata(path, list(LEVELS))
    return {level: level_settling(time, vectors[level], LEVEL_START, LEVEL_WAIT) for level in LEVELS}
