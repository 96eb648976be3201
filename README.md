# PIGQUAD

PIGQUAD is an integer-N charge-pump PLL IP for the SKY130 kit at 1.8 V. From a 50 MHz reference it
gives four phases, I, Q, Ib and Qb, from 500 to 800 MHz in 50 MHz steps (N = 2P + S = 10 to 16). The
oscillator is a two-stage quadrature ring of differential cells with NMOS tails and triode PMOS
loads, tuned by its tail current in eight switched bands, with CMOS buffers and an I/Q correction
loop that trims each cell's PMOS gate. Every analog block is hand-written SPICE on the kit's
nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po devices.

```
 ref ─►┌────────┐up/dn ┌───────┐    ┌───────┐vctrl┌─────────┐itune┌─────────────┐ip,in ┌────────┐─► I, Ib
       │ pq_pfd ├─────►│ pq_cp ├───►│ pq_lf ├────►│ pq_vtoi ├────►│ pq_ringcore ├──┬──►│ pq_buf │
 fb ──►│        │refok │       │◄───┴───────┘     │         │     │ 2 cells     │  │   └────────┘
       └┬──┬────┘─────►└───▲───┘   ibcp           └────┬────┘     │ 7 legs      │  └──►┌────────┐ clk  ┌────────┐
        │  │               └───────────────────────────┘          │ trim DACs   │      │ pq_buf ├─────►│ pq_div ├─► fb, fb8
        │  │refok (pin)                                           │             │qp,qn └────────┘      └────────┘
        │  ▼                                                      │             ├──┬──►┌────────┐─► Q, Qb
        │ lockwin                                                 └──────▲──────┘  │   │ pq_buf │
        ▼                                                                │         │   └────────┘
 ┌──────────────────────────────────────┐  band, trima, trimb            │         └──►┌────────┐ dummy load
 │ pq_ctrl (SystemVerilog, ref clock)   ├────────────────────────────────┘             │ pq_buf ├─► (as pq_div's clock)
 │ sequencer, band search, lock, I/Q    │  p, s, cp_en, vc_hold, chop                  └────────┘
 │ trim, registers                      │◄── fb8, lockwin, refok, iqcmp ◄── pq_iqdet ◄── I, Q, Ib, Qb
 └──────────────────────────────────────┘
```

pq_ctrl, the controller, is not built yet. Until it is, the benches drive its outputs (band,
trims, P, S, cp_en, vc_hold, chop, the divider's reset) as static preset codes.

## Results

Every figure below comes from the schematic (estimated wire loads, no extraction) in the whole
`signoff run` of commit ca99ea1, made with `.ci/run` in a fresh clone, unless the row says
otherwise. The model, the spur, I/Q, duty, jitter and logic rows have no bench yet and stand in
`signoff/pending`.

| row | limit | result | bench and corners |
|---|---|---|---|
| lock_tt_phase | at most 5° | 1.60° | loop, tt |
| lock_tt_freq | at most 0.1 % | 0.013 % | loop, tt |
| lock_phase | at most 5° | 3.81° (ss) | loop, tt, ss, ff |
| lock_freq | at most 0.1 % | 0.028 % (ss) | loop, tt, ss, ff |
| range_low | at most 500 MHz | 439.6 MHz (ff, 125 °C) | osc, tt, ss, ff at −40 and 125 °C |
| range_high | at least 800 MHz | 997.7 MHz (ss, 125 °C) | osc, as above |
| band_overlap | at least 10 % | 22.3 % (ss, 125 °C) | osc, as above |
| power | at most 14 mW | 7.79 mW | power, tt, N = 16 in lock |

The worst value over the corners is given. The loop starts at N = 16 in the band that a search at
vmid picks, with vctrl 50 mV above its lock value and the first divider edge that the pump acts
on 61 to 77° behind the reference, and runs 100 reference cycles. Lock is judged over the last 20.
The lock transient (tt) and the tuning curves (tt, −40 °C) in `doc/plots/` were drawn by
`make plots` from `signoff sim` runs of the same commit, whose figures equal those above.

| bench | runs | wall time of one run | what a run holds |
|---|---|---|---|
| osc | 6 (3 corners, −40 and 125 °C) | 14 to 16 min | ring core, pq_vtoi, four pq_buf, pq_cp as ibcp load, 40 transients |
| loop | 3 (tt, ss, ff) | 33 to 47 min | band search and two open-loop runs of the whole IP, then the closed loop |
| power | 1 (tt) | 22 min | band search and open-loop runs, then 30 reference cycles in lock |

The times were taken from the files' time stamps in that run, with 8 cores shared by up to ten
runs at once, so they overstate the CPU time of a run. The whole `signoff run` took 61 minutes
and ended in SIGNOFF OPEN, with every failure on the pending list. The three loop runs alone come
to about 120 CPU-minutes, half of the 240 that CI may spend with its planted faults.

Each block also has its own testbench in `benches/` (pfd, cp, pfd_cp, vtoi, ring, bufalone, div,
iqdet), which prints the block figures of the datasheet. Only pfd_cp is listed in
`signoff/pigquad.toml` (`make refstop`), and `signoff run` does not run it because no row uses it.
The others were run in ngspice with the corner's model header, as `signoff` writes it, and the
block's subcircuits placed in front. CI runs none of them.

## Commands

| command | what it does |
|---|---|
| `make` | runs the main job: the transistor loop at the typical corner, with its figures |
| `make test` | the unit tests, the list of open items, then `signoff run signoff/pigquad.toml` whole (the CI job) |
| `make osc`, `make power` | one bench at the typical corner |
| `make plots` | redraws `doc/plots/` from the last oscillator and loop runs |

`bash .ci/run` installs what the checks use and runs `make test`.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5 % |
| ref | in | 50 MHz CMOS reference |
| band0..band2 | in | oscillator band, 0 to 7 |
| trima0..trima4, trimb0..trimb4 | in | trim codes of the two cells, mid code 16 |
| p0..p3, s | in | division ratio N = 2P + S, P = 5 to 8, S = 0 or 1 |
| rst | in | divider reset, active high, so that the controller or a testbench can start the divider in a known state |
| cp_en | in | low parks the charge pump |
| vc_hold | in | high ties vctrl to vmid for band search |
| chop | in | swaps I with Ib at one input of the I/Q detector |
| i, ib, q, qb | out | quadrature CMOS outputs |
| fb8 | out | feedback divided by 8, for the controller's frequency count |
| lockwin | out | high when the detector's phase error exceeds about 280 ps |
| refok | out | low after two missing reference periods |
| cmp | out | I/Q comparator decision |

The leaf blocks and their port orders are in `ip/`, one block a file. `ip/pq_top.sp` wires them
and is included only by benches.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`. |
| ngspice 45 | every simulation, one thread a run |
| Python 3 with NumPy | benches' measurements and the loop model; pytest for the unit tests; Matplotlib for `make plots` only |
| SKY130 (`$PDK_ROOT/sky130A`) | device models, supplied to each run by `signoff` |

## Open items

`signoff/pending` lists every row, cell and fault of the specification that is not built or not met
yet, each with its reason. `make test` prints it.
