# Goalder

Goalder is a bias-current generator for the CDR and driver lanes of an optical-link transceiver
on IHP SG13G2. It sinks four matched currents of 12 uA, or 2.06 uA in its low range, from the
1.2 V supply (1.08 V to 1.32 V, -40 C to 125 C). The current is set by a 0.4 V reference across
an rppd T-network transresistor, so the low range needs 14 units of 1.3875 kohm instead of one
194 kohm resistor.

The network's driven end is grounded and its shunt arms return to VC, which a folded voltage
follower holds at VREF. A two-stage Miller amplifier drives the gate G of a PMOS pass device so
that the network's output node (B in high range, C in low range) equals VC, and the pass device
then carries 0.4 V / R_T. The range switches move the sense tap and the pass device's drain
between B and C, so no switch carries network current and neither on-resistance enters R_T.
Three cascoded copies of the pass device share G. Two feed the mirror input (ICOPY) and one
feeds the cascode bias leg (IBIAS), so the output cascodes' bias follows the range. The mirror's
input sits one gate voltage above ground, through a level-shift resistor, and every output
carries one copy's current.

```
 VREF --[10k bench]--+--> gd_fvf (VC buffer) ------------ VC --------------+
                                   |                                       |
 EN ---> gd_bias (beta multiplier + start-up) -- PB, NB, PCAS, BIASOK       |
                                   |                                       |
                    gd_ea (two-stage Miller) <--- INN = VC                  |
                      |        ^ INP                                       |
                      |   gd_rsw sense mux: B or C                          |
                      v                                                    |
  VDD -- gd_pass: P0 + cascode ----> gd_rsw drive mux ----> B or C of gd_tnet (D = VSS)
            |  G shared
            +-- P1A, P1B + cascodes --> ICOPY --+
            +-- P2 + cascode ---------> IBIAS --+--> gd_mirror (wide-swing, 3:1:1:1:1) --> IOUT1 .. IOUT4
```

| range | RANGE | sensed node | R_T | output current |
|---|---|---|---|---|
| high | 0 | B | 24 R_u = 33.3 kohm | 12.01 uA |
| low | 1 | C | 140 R_u = 194.25 kohm | 2.059 uA |

The network and the amplifier are drawn (layout/gd_tnet.tcl, layout/gd_ea.tcl). Each of VC, B
and C leaves gd_tnet as one port, with a force strap and a separate sense strap from one unit's
head, so the amplifier's sense taps carry no network current. The levels above pass the same
net to the force and sense pins of gd_fvf and gd_rsw.

| gd_tnet | gd_ea |
|---|---|
| ![gd_tnet layout](layout/gd_tnet.png) | ![gd_ea layout](layout/gd_ea.png) |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal |
| VREF | input | 0.4 V reference, gate load only |
| EN | input | 1 enables; 0 powers down with every node at a rail |
| RANGE | input | 0 = 12 uA, 1 = 2.06 uA |
| IOUT1 to IOUT4 | output | sink currents into the lanes' diode-connected PMOS inputs |

## Results

All figures below come from one `signoff run signoff/goalder.toml` on the schematic netlists
(no layout is drawn yet), run on 2026-12-25. Each row names the bench that made it. The match
bench runs 30 mismatch samples at tt with a fixed seed and gives a sigma. Every row that
gates is met at every corner it runs at. The specification judges range_ratio and the ripple
rows on the extracted core, so these two rows will be run again once the core is drawn.

| row | bench | limit | tt | ss_cold | ff_hot | unit | view |
|---|---|---|---|---|---|---|---|
| iout_hi_typ | dc | ≥ 11.76 and ≤ 12.24 | 11.99 |  |  | uA | schematic |
| iout_lo_typ | dc | ≥ 2.0188 and ≤ 2.1012 | 2.068 |  |  | uA | schematic |
| iout_hi | dc | ≥ 10.2 and ≤ 13.8 | 11.99 | 10.91 | 13.03 | uA | schematic |
| iout_lo | dc | ≥ 1.751 and ≤ 2.369 | 2.068 | 1.893 | 2.247 | uA | schematic |
| range_ratio | dc | ≥ 5.7459 and ≤ 5.9205 | 5.795 | 5.762 | 5.800 |  | schematic |
| ea_gain_hi | loop | ≥ 66 | 72.9 | 73.36 | 68.44 | dB | schematic |
| ea_gain_lo | loop | ≥ 66 | 73.48 | 74.34 | 67.84 | dB | schematic |
| ea_offset_hi | dc | ≤ 0.25 | 0.02051 | 0.01929 | 0.03591 | mV | schematic |
| ea_offset_lo | dc | ≤ 0.25 | 0.01812 | 0.01195 | 0.04473 | mV | schematic |
| ripple_hi | ripple | ≤ 2 | 0.03156 | 0.1872 | 0.002935 | % | schematic |
| ripple_lo | ripple | ≤ 2 | 0.1506 | 0.3477 | 0.06508 | % | schematic |
| out_match | match | ≤ 1, sigma | 0.3757 |  |  | % | schematic |
| pm_ea_hi | loop | ≥ 55 | 88.36 | 90.14 | 85.9 | deg | schematic |
| pm_ea_lo | loop | ≥ 55 | 71.77 | 73.62 | 69.31 | deg | schematic |
| pm_fvf_hi | loop | ≥ 55 | 87.22 | 82.44 | 98.59 | deg | schematic |
| pm_fvf_lo | loop | ≥ 55 | 86.92 | 82.53 | 96.84 | deg | schematic |
| settle_hi | startup | ≤ 2 | 1.293 | 1.652 | 1.189 | us | schematic |
| settle_lo | startup | ≤ 2 | 1.098 | 1.397 | 0.9391 | us | schematic |
| bias_start_en | startup | ≤ 2 | 0.183 | 0.2666 | 0.1454 | us | schematic |
| ramp_settle | startup | ≤ 2 | 0.3225 | 0.3675 | 0.3175 | us | schematic |
| line_hi | line | ≤ 1 | 0.4298 | 0.7893 | 0.3836 | % | schematic |
| line_lo | line | ≤ 1 | 0.1 | 0.1829 | 0.2185 | % | schematic |
| idd_hi_typ | dc | ≤ 300 | 211.6 |  |  | uA | schematic |
| compliance | compliance | ≤ 2 (stretch) |  | 2.124 |  | % | schematic |
| ratio_sigma | match | ≤ 3 (stretch), sigma | 0.9477 |  |  | % | schematic |
| range_settle_down | rangestep | ≤ 2 | 0.5168 | 0.5353 | 0.5583 | us | schematic |
| range_settle_up | rangestep | ≤ 2 | 0.7072 | 0.7693 | 0.7264 | us | schematic |
| model_hi, model_lo | model | ≤ 2 | not built yet | | | % | |
| ctrl_bench, ctrl_reset, flow_* | ctrl, flow | see the limits | not built yet | | | | |

range_settle_down and range_settle_up are our own rows (RANGE stepped with the outputs
settled). The compliance stretch goal is missed by 0.12% at ss_cold, where the deviation passes
2% only below 0.33 V of output voltage (a copy of the compliance deck, outside CI), and it
stands in `signoff/pending`.

The block benches print figures without a row (`make blocks`):

| figure | bench | tt | ss_cold | ff_hot | node analysis at tt |
|---|---|---|---|---|---|
| R_T high range (kohm) | tnet | 33.28 | 36.24 | 30.55 | 33.30 |
| R_T low range (kohm) | tnet | 194.06 | 211.31 | 178.16 | 194.25 |
| R_out at B, high range (kohm) | tnet | 1.149 | 1.251 | 1.055 | 1.148 |
| R_out at C, low range (kohm) | tnet | 6.699 | 7.293 | 6.150 | 6.698 |
| VC - VREF, high range (mV) | fvf | 0.089 | 0.026 | 0.122 | |
| VC - VREF, low range (mV) | fvf | 0.074 | 0.012 | 0.089 | |

The node-analysis column uses the unit resistance that the bench measures at that corner
(1.3875 kohm at tt). The simulated R_T lies 0.06% (high range) and 0.1% (low range) below it
at every corner; the bench does not separate the cause.

## Commands

`make sim` builds the netlists and the drawn core and runs the whole circuit at the typical
corner, printing the output currents of both ranges (the dc bench). `make test` runs the
project's own tests and then `signoff run` on every configuration in signoff/, and prints the
open items and the wall time. CI runs `make test` through `.ci/run`. `make blocks` runs the
block benches (tnet, fvf, mirror) at the three corners. `make crossings` and `make mismatch`
run outside CI, between and beyond the corners and with 300 mismatch samples (doc/crossings.rst).

The project needs `signoff`, the sign-off command installed on the machine, together with
xschem, ngspice, Magic, Netgen, the klayout Python module in `$PYTHON_EXE` and the IHP SG13G2
PDK under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| schematics/ | leaf cells, hand-drawn xschem schematics with a size note beside each device |
| layout/ | Magic Tcl scripts of the drawn core (gd_tnet, gd_ea) and pictures of their layout |
| spice/ | goalder_core and goalder, hand-written SPICE |
| benches/ | ngspice decks, one per bench |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| tools/ | the loop-copy comparison, the drawn-core rule measurement, the layout pictures and the results tables |
| tests/ | known-answer tests of the bench measurements and tools; planted faults |
| doc/ | design review, design-failure notes, crossing and mismatch results |

Wire loads between blocks are kit `cparasitic` estimates in the schematics and in the
hand-written levels. The whole-circuit benches simulate gd_tnet and gd_ea as extracted by
signoff (capacitance only, so strap and wire resistance is not simulated) and every other block
from its schematic.
