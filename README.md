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

RESULTS_TABLE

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
| rst | in | divider reset, active high; added to the architecture's divider port list so that a run can start the divider in a known state |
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
