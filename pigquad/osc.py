"""Oscillator bench: band ends of ring core, V-to-I and buffers."""

import math
import re

from pigquad import core, measure
from pigquad.spice import Bench, bench_main, figures, progress, require

# d ln f / d ln tail in one band at vmid
SLOPE_BAND = 7
SLOPE_STEP = 0.1                      # vctrl either side of vmid for d ln f / d ln itune
TAIL = "taila"
RING_NODES = ("ip", "in", "qp", "qn")
KCL_TOLERANCE = 0.01
METER_KINDS = ("tune", "leg", "pair")
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")


def overlap_pct(low, high):
    """Least overlap of adjacent bands, as a share of the narrower band's span.

    low[k] and high[k] are band k's frequencies at the ends of the tuning window.
    """
    if len(low) != len(high) or len(low) < 2:
        raise measure.MeasureError("need the ends of at least two bands")
    worst = math.inf
    for k in range(len(low) - 1):
        span = min(high[k] - low[k], high[k + 1] - low[k + 1])
        if span <= 0:
            raise measure.MeasureError(f"band {k} or {k + 1} does not tune upward")
        worst = min(worst, 100.0 * (high[k] - low[k + 1]) / span)
    return worst


def metered_core(text, tail=TAIL):
    """A copy of the netlist with a 0 V meter on every terminal on the tail net in pq_ringcore.

    Returns the copy and the meters' ngspice names by kind: tune legs (gate on itune), the other
    legs (static legs and trim units) and the pairs (gate on a ring node). A meter reads the current
    from the tail into its device, so legs read positive and pairs negative.
    """
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "pq_ringcore"]), None)
    if start is None:
        raise measure.MeasureError("the netlist has no pq_ringcore")
    stop = next((k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if stop is None:
        raise measure.MeasureError("pq_ringcore has no .ends")

    # join continuation lines inside the core
    body = []
    for line in lines[start + 1:stop]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        else:
            body.append(line)

    edited, meters = [], {kind: [] for kind in METER_KINDS}
    for line in body:
        fields = line.split()
        lowered = [field.lower() for field in fields]
        if len(fields) < 6 or lowered[0][0] != "x" or not MOSFET.match(lowered[5]):
            edited.append(line)
            continue
        terminals = [index for index in (1, 3) if lowered[index] == tail]
        if not terminals:
            edited.append(line)
            continue
        if len(terminals) > 1:
            raise measure.MeasureError(f"{fields[0]} has both drain and source on {tail}")
        meter = f"vm_{lowered[0]}"
        fields[terminals[0]] = f"{tail}_{meter}"
        edited += [" ".join(fields), f"{meter} {tail} {tail}_{meter} 0"]
        gate = lowered[2]
        kind = "tune" if gate == "itune" else "pair" if gate in RING_NODES else "leg"
        meters[kind].append(f"v.xring.{meter}")
    empty = [kind for kind in METER_KINDS if not meters[kind]]
    if empty:
        raise measure.MeasureError(f"no {', '.join(empty)} devices on {tail}: not the flat extracted core")
    return "\n".join(lines[:start + 1] + edited + lines[stop:]) + "\n", meters


def tune_share(tune, legs, pairs):
    """The tune legs' share of the tail, with the pairs' current checking that no leg was missed."""
    tail = tune + legs
    if not (tune > 0 and legs > 0):
        raise measure.MeasureError(f"tail legs carry {tune:.4g} A (tune) and {legs:.4g} A (other)")
    if abs(tail + pairs) > KCL_TOLERANCE * tail:
        raise measure.MeasureError(f"the legs carry {tail:.6g} A but the pairs {-pairs:.6g} A")
    return tune / tail


def tail_slope(itune_slope, share):
    """d ln f / d ln tail from d ln f / d ln itune, as the tail moves by share of itune's relative step."""
    if not 0 < share <= 1:
        raise measure.MeasureError(f"tune share {share} is outside (0, 1]")
    return itune_slope / share


def share_deck(bench, vdd, netlist, volts, meters):
    """Operating points of the osc fixture in SLOPE_BAND at each vctrl, with itune and the tail's meters."""
    path = core.TUNING_PATH.replace("Xvtoi vdd 0 vctrl itune ", "Xvtoi vdd 0 vctrl itune_vtoi ")
    if path == core.TUNING_PATH:
        raise measure.MeasureError("the tuning path no longer drives itune from pq_vtoi")
    lines = ["PIGQUAD tune legs' share of cell a's tail", f".include {bench.header}", f".include {netlist}",
             f".param vdd={vdd}", f".temp {bench.temp}", core.fixture(vdd), path, "Vitune itune_vtoi itune 0",
             ".control", "set num_threads=1", "set numdgt=12"]
    lines += core.band_lines(SLOPE_BAND, vdd)
    for index, volt in enumerate(volts):
        lines += [f"alter vctrl dc = {volt}", "op", f"let itune_{index} = i(vitune)"]
        for kind in METER_KINDS:
            lines.append(f"let {kind}_{index} = " + " + ".join(f"i({meter})" for meter in meters[kind]))
        lines.append("print " + " ".join(f"{name}_{index}" for name in ("itune",) + METER_KINDS))
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def main():
    bench = Bench()
    vdd = bench.vdd
    for path in bench.folder.glob("*.txt"):
        path.unlink()

    v_low, v_mid, v_high = core.window(vdd)
    slope_volts = [v_mid - SLOPE_STEP, v_mid + SLOPE_STEP]
    points = [(band, vctrl) for band in core.BANDS for vctrl in (v_low, v_high)]
    points += [(SLOPE_BAND, vctrl) for vctrl in slope_volts]
    deck, runs = core.tuning_deck(bench, vdd, points)
    bench.run("osc_tuning", deck)
    table = {}
    for band, vctrl, name in runs:
        table[band, vctrl] = core.run_frequency(bench.folder / name, vdd)
        progress(f"band {band} vctrl {vctrl:.3f} V: {table[band, vctrl] / 1e6:.1f} MHz")

    with open(bench.folder / "tuning.csv", "w") as table_file:
        table_file.write("band,vctrl_v,f_mhz\n")
        for (band, vctrl), value in sorted(table.items()):
            table_file.write(f"{band},{vctrl:.4f},{value / 1e6:.3f}\n")

    # tune legs' share of cell a's tail at vmid, and itune either side
    netlist, meters = metered_core(bench.netlist.read_text())
    metered = bench.folder / "cells_metered.spice"
    metered.write_text(netlist)
    volts = [slope_volts[0], v_mid, slope_volts[1]]
    found = figures(bench.run("tail_share", share_deck(bench, vdd, metered, volts, meters)))
    itune = require(found, *[f"itune_{index}" for index in range(len(volts))])
    tune, legs, pairs = require(found, "tune_1", "leg_1", "pair_1")
    share = tune_share(tune, legs, pairs)
    if not all(current > 0 for current in itune):
        raise measure.MeasureError(f"itune {itune} does not flow into the core")
    itune_slope = core.log_slope(table[SLOPE_BAND, slope_volts[0]], table[SLOPE_BAND, slope_volts[1]], itune[0], itune[2])
    progress(f"band {SLOPE_BAND} at vmid: itune {itune[1] * 1e6:.2f} uA, tail {(tune + legs) * 1e6:.1f} uA, "
             f"tune legs {tune * 1e6:.1f} uA ({len(meters['tune'])} legs), share {share:.4f}, "
             f"d ln f / d ln itune {itune_slope:.4f} over {itune[0] * 1e6:.2f} to {itune[2] * 1e6:.2f} uA")

    low = [table[band, v_low] for band in core.BANDS]
    high = [table[band, v_high] for band in core.BANDS]
    lines = [
        measure.format_figure("f_lo_mhz", min(low) / 1e6),
        measure.format_figure("f_hi_mhz", max(high) / 1e6),
        measure.format_figure("overlap_min_pct", overlap_pct(low, high)),
        measure.format_figure(f"dlnf_dlni_b{SLOPE_BAND}", itune_slope),
        measure.format_figure(f"tune_share_b{SLOPE_BAND}", share),
        measure.format_figure(f"dlnf_dlntail_b{SLOPE_BAND}", tail_slope(itune_slope, share)),
    ]
    for band in core.BANDS:
        lines += [
            measure.format_figure(f"f_lo_b{band}_mhz", low[band] / 1e6),
            measure.format_figure(f"f_hi_b{band}_mhz", high[band] / 1e6),
        ]
    print("\n".join(lines))


if __name__ == "__main__":
    bench_main(main, "osc bench")
