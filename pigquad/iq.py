"""I/Q bench: quadrature error before and after correction."""

from pigquad import cosim, measure, quadrature
from pigquad.measure import MeasureError
from pigquad.spice import Bench, bench_main, progress

# the logic's cold start at N = 16, long enough to lock and calibrate once
# The pump code is forced to its nominal value, so the bandwidth calibration's counts are skipped;
# the I/Q trim does not depend on the pump code.
LOGIC_N = 16
LOGIC_CYCLES = 1100
LOGIC_PUMP_CODE = 32


# Logic

def calibrate(bench, model):
    """Final trima, trimb and iq_fail of pq_ctrl's cold start against the fitted detector.

    The model keeps the logic bench's detector latency of three cycles, which the sweep does not measure.
    """
    run = cosim.Run("iq_calibration", LOGIC_CYCLES, n=LOGIC_N, bypass=LOGIC_PUMP_CODE,
                    **quadrature.logic_settings(model))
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
    step, at_mid = quadrature.trim_step(bench, band, vctrl, before)

    # fit the detector and hand it to the logic
    model, detector = quadrature.fit_detector(bench, step, at_mid)
    trima, trimb, iq_fail, locked = calibrate(bench, model)
    progress(f"logic: trima {trima}, trimb {trimb}, iq_fail {iq_fail}, locked {locked}")

    # the calibrated code on the core
    bench.run("iq_after", quadrature.core_deck(bench, vdd, [("after", band, vctrl, trima, trimb, quadrature.FULL)]))
    after, _ = quadrature.core_errors(bench, "after", quadrature.FULL)
    progress(f"calibrated: Q/I {after['qi']:+.3f} deg, Qb/Ib {after['qbib']:+.3f} deg")

    lines = [
        ("err_before_deg", quadrature.worst_error(before)[1]),
        ("err_after_deg", quadrature.worst_error(after)[1]),
        ("err_before_qi_deg", before["qi"]),
        ("err_before_qbib_deg", before["qbib"]),
        ("err_after_qi_deg", after["qi"]),
        ("err_after_qbib_deg", after["qbib"]),
        ("trim_step_deg", step),
        *detector.items(),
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
