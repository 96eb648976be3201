"""itune noise of pq_vtoi into the ring's mirror master."""

import numpy as np

from pigquad import loopbench, measure

NOISE_START_HZ = 10e3
NOISE_STOP_HZ = 26e6          # the last decade point below it is 25.1 MHz, past the band's end
NOISE_POINTS_PER_DECADE = 10


def noise_deck(bench, vctrl):
    """A .noise of pq_vtoi with the pump parked on ibcp and the ring's master on itune."""
    deck = bench.deck_head("PIGQUAD pq_vtoi itune noise")
    deck += f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 dc {vctrl} ac 1
Xvtoi vdd 0 vctrl itune vmid ibcp pq_vtoi
Xcp vdd 0 0 vdd 0 vdd ibcp 0 0 vctrl pq_cp
Vsense itune itune_m 0
{loopbench.ring_master(bench, "itune_m")}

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
