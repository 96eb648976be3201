# PIGQUAD datasheet

PIGQUAD is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference by
N = 2P + S = 10 to 16 and gives four phases, I, Q, Ib and Qb, from 500 to 800 MHz in 50 MHz steps.
The oscillator is a two-stage quadrature ring tuned by its tail current in eight bands. A
SystemVerilog controller clocked by the reference searches the band, watches lock and trims the
I/Q phase.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.8 V ± 5 % |
| temperature | −40 to 125 °C |
| reference | 50 MHz, CMOS |
| division ratio | N = 2P + S, P = 5 to 8, S = 0 or 1 |
| output frequency | 500 to 800 MHz in 50 MHz steps |
| loop bandwidth | 2.5 MHz nominal, below 5 MHz at every corner, band and N |

## Measured figures

Each figure names the run that made it and says whether it comes from the schematic, the model
or an extracted layout. The table is filled from `signoff run` results and is kept in step with
the README's results table.

## Porting note

The ring follows "Design of a Ring-Type Quadrature Local Oscillator for HIPERLAN in a 0.35 µm SiGe
BiCMOS Process" (Taşcı and Toker), section 3: two differential delay cells in cascade, the second
cell's outputs crossed back into the first, each cell an input pair with a tail current source and
triode PMOS loads whose gate voltage, together with the tail current, sets the delay. The published
cell runs at 4.8 to 6.0 GHz from 3.3 V with bipolar emitter followers. PIGQUAD keeps the topology
and changes the following, each for the reason given.

| change | reason |
|---|---|
| Emitter followers dropped. A cross-coupled NMOS pair on each cell's tail, beside the input pair, gives the excess phase that two stages need. | SKY130 has no fast bipolar device. An NMOS source follower in their place leaves the tail almost no headroom at 1.71 V, ss and −40 °C (1.71 − 0.2 − 0.75 − 0.75 V), and an inter-stage RC pole makes f follow only the square root of the tail current, which halves the tuning gain. A cross-coupled PMOS pair beside the loads was planned, but the kit's pfet_01v8 threshold (0.8 to 1.1 V) is above the 0.4 to 0.7 V swing, so such a pair never conducts. |
| The PMOS loads are split into legs that switch with the tail legs. | The load gate bias then does not depend on the band, and the swing stays the same in every band. |
| Supply 1.8 V, all devices 1.8 V MOS. | The kit's core devices, and the supply of the SoCs that the IP serves. |
| The tail current is split into a base leg and seven thermometer legs, one band each, sized for a 1.14 step. | A ring's frequency moves up to ±30 % over corners, temperature and extraction, far more than one tuning range can cover at a useful gain. Eight geometric bands give a 2.5 spread, so 500 and 800 MHz stay inside at every corner with a constant Kvco/f. |
| A replica half-cell with the same legs sets the PMOS load gate voltage. | The published tuning bias held the PMOS drain-source voltage with a resistive divider. The replica holds the swing fixed as the tail current moves, so the frequency follows the current in every band. |
| CMOS buffers (four, including a divider tap and a matched dummy) after the ring. | The loads and the divider need rail-to-rail CMOS edges, and every ring output must see the same load to keep quadrature. |
| Each cell's PMOS gate is moved by a 5-bit trim DAC, steered by an XOR I/Q detector and a clocked comparator. | The published cell was matched to 0.15° by device size at several GHz with bipolar transistors. Small MOS loads at 1.8 V mismatch more, so the error is measured and trimmed on chip. |

The synthesizer around the ring follows "5.2 GHz Synthesized Oscillator in 0.4 µm SiGe
Technology" (Pérez Serna and Herrera Guardado), sections II.D to II.F: a programmable divider of a
dual-modulus prescaler with program and swallow counters, a phase-frequency detector with a
current-steering charge pump, and a passive filter. The paper's prescaler is CML with a 17/18
modulus and its filter is of third order. PIGQUAD's prescaler is a TSPC ÷2/3 with static-CMOS
counters, because at 1.8 V and under 1.6 GHz TSPC needs no bias current, and its filter is of second
order.
