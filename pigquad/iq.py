"""I/Q bench: quadrature error before and after correction."""

from pigquad import cosim, measure, quadrature
from pigquad.measure import MeasureError
from pigquad.spice import Bench, bench_main, progress

# the logic's cold start at N = 16, long enough to lock and calibrate once
LOGIC_N = 16
LOGIC_CYCLES = 1100


# Logic

def calibrate(bench, model, offset):
    """Final trima, trimb and iq_fail of pq_ctrl's cold start against the fitted detector.

    The model keeps the logic bench's detector latency of three cycles, which the sweep does not measure.
    """
    run = cosim.Run("iq_calibration", LOGIC_CYCLES, n=LOGIC_N, iq_offset=[(0, offset)],
                    comparator_offset=model["comparator_offset"], trim_lsb=model["lsb"],
                    detector_gain=model["gain"])
    osdi, vvp = cosim.build(bench.folder)
    progress(f"logic: cold start at N = {LOGIC_N}, {LOGIC_CYCLES} reference cycles")
    trace, _ = cosim.simulate(run, bench.folder, osdi, vvp)
    found = cosim.calibrations(trace, run)
    if not found:
        raise MeasureError("pq_ctrl finished no calibration")
    _, trima, trimb, _ = found[0]
    stop = trace.stop
    if trace.word(cosim.TRIMA, stop) != trima or trace.word(cosim.TRIMB, stop) != trimb:
        raise MeasureError("the trim code moved after the calibration")
    iq_fail = trace.at("iq_fail", stop)
    if iq_fail < 0:
        raise MeasureError("iq_fail is unknown")
    return trima, trimb, iq_fail, trace.at("locked", stop)


# Bench

def main():
    bench = Bench()
    vdd = bench.vdd
    for path in bench.folder.glob("iq_*.txt"):
        path.unlink()

    # tune to 800 MHz at the mid code
    band, vctrl, f, before = quadrature.tune(bench)
    progress(f"mid code: Q/I {before['qi']:+.3f} deg, Qb/Ib {before['qbib']:+.3f} deg")

    # error against the trim code
    points = [(f"code{code}", band, vctrl, code, quadrature.mirror(code), quadrature.FULL)
              for code in quadrature.LINE_CODES]
    bench.run("iq_line", quadrature.core_deck(bench, vdd, points))
    codes, means = [quadrature.MID_CODE], [quadrature.mean_error(before)]
    for code in quadrature.LINE_CODES:
        errors, _ = quadrature.core_errors(bench, f"code{code}", quadrature.FULL)
        progress(f"code {code}: Q/I {errors['qi']:+.3f} deg, Qb/Ib {errors['qbib']:+.3f} deg")
        codes.append(code)
        means.append(quadrature.mean_error(errors))
    step, at_mid = quadrature.trim_line(codes, means)
    progress(f"trim step {step:+.4f} deg a code")

    # fit the detector and hand it to the logic
    chop_low, chop_high = quadrature.measure_detector(bench)
    model = quadrature.model_detector(chop_low, chop_high, step)
    offset = model["sign"] * at_mid - model["centre"]
    progress(f"model: offset {offset:+.3f} deg, lsb {model['lsb']:.4f} deg, gain {1e3 * model['gain']:.2f} mV/deg, "
             f"comparator offset {1e3 * model['comparator_offset']:.2f} mV")
    trima, trimb, iq_fail, locked = calibrate(bench, model, offset)
    progress(f"logic: trima {trima}, trimb {trimb}, iq_fail {iq_fail}, locked {locked}")

    # the calibrated code on the core
    bench.run("iq_after", quadrature.core_deck(bench, vdd, [("after", band, vctrl, trima, trimb, quadrature.FULL)]))
    after, _ = quadrature.core_errors(bench, "after", quadrature.FULL)
    progress(f"calibrated: Q/I {after['qi']:+.3f} deg, Qb/Ib {after['qbib']:+.3f} deg")

    comparator = -0.5 * (chop_low["threshold"] + chop_high["threshold"])
    lines = [
        ("err_before_deg", quadrature.worst_error(before)[1]),
        ("err_after_deg", quadrature.worst_error(after)[1]),
        ("err_before_qi_deg", before["qi"]),
        ("err_before_qbib_deg", before["qbib"]),
        ("err_after_qi_deg", after["qi"]),
        ("err_after_qbib_deg", after["qbib"]),
        ("trim_step_deg", step),
        ("det_gain_mv_per_deg", 1e3 * 0.5 * (chop_low["gain"] - chop_high["gain"])),
        ("det_offset_chop0_mv", 1e3 * chop_low["offset"]),
        ("det_offset_chop1_mv", 1e3 * chop_high["offset"]),
        ("cmp_offset_mv", 1e3 * comparator),
        ("det_offset_deg", 0.5 * (chop_low["trip"] + chop_high["trip"])),
        ("trima", trima),
        ("trimb", trimb),
        ("iq_fail", iq_fail),
        ("logic_locked", locked),
        ("f_mhz", f / 1e6),
        ("band", band),
        ("vctrl_v", vctrl),
    ]
    print("\n".join(measure.format_figure(name, value) for name, value in lines))


if __name__ == "__main__":
    bench_main(main, "iq bench")
