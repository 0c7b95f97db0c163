# Goalder

Goalder is a bias-current generator for the CDR and driver lanes of an optical-link transceiver
on IHP SG13G2. It sinks four matched currents of 12 uA, or 2.06 uA in its low range, from the
1.2 V supply (1.08 V to 1.32 V, -40 C to 125 C). The current is set by a 0.4 V reference across
an rppd T-network transresistor, so the low range needs 14 units of 1.3875 kohm instead of one
194 kohm resistor.

The network's driven end is grounded and its shunt arms return to VC, which a flipped voltage
follower holds at VREF. In gd_fvf the follower device is replaced by a folded PMOS pair. A two-stage
Miller amplifier drives the gate G of a PMOS pass device so that the network's output node (B in
high range, C in low range) equals VC, and the pass device then carries 0.4 V / R_T. The range
switches move the sense tap and the pass device's drain between B and C, so no switch carries
network current and neither on-resistance enters R_T. Three cascoded copies of the pass device share
G. Two feed the mirror input (ICOPY) and one feeds the cascode bias leg (IBIAS), so the output
cascodes' bias follows the range. The mirror's input sits one gate voltage above ground, through a
level-shift resistor, and every output carries one copy's current. The A-VC shunt is a 7-bit trim
bank (gd_tnet's branches, gd_trim's switches) whose middle code leaves the network as the
specification draws it.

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
            |  G shared                                        A, T6..T0 |
            |                                   TRIM6..TRIM0 --> gd_trim -+
            +-- P1A, P1B + cascodes --> ICOPY --+
            +-- P2 + cascode ---------> IBIAS --+--> gd_mirror (wide-swing, 3:1:1:1:1) --> IOUT1 .. IOUT4
```

## Results

The tables below are printed by `tools/results_table.py` from the fresh-clone `.ci/run` of
commit faf890b (an empty HOME, `make test`, 2516 s of wall time on 8 cores, above the 30 minutes
that CI aims at), whose circuit has the 7-bit trim, brought in from the pins through gd_ctrl,
and every leaf drawn. The whole circuit's configuration, the passives crossing, the fast and
cold crossing and seven of the eight leaves' own configurations ended in SIGNOFF PASS. gd_bias's own configuration ended in SIGNOFF OPEN: its
start-up row misses its budget at ss_cold once extracted and stands in `signoff/pending`, so
the whole circuit still takes gd_bias from its schematic. Each row names the bench that made
it. In the view column, "extracted but gd_bias" means that the whole-circuit bench simulated
every other leaf as extracted by signoff (signoff labels these rows "met on the schematic"
because one block is not extracted). Every row but the trim rows runs at the middle trim code
64, which leaves the network untrimmed. Where a row runs at several settings at one corner (the
rows ending in _ends at codes 0 and 127, the trimstep rows in both step directions), each
corner shows the value nearer its limit. The model rows compare the real-number model with the
same whole circuit at each corner. The match bench runs 30 mismatch samples at tt with a fixed
seed and gives a sigma; doc/crossings.rst has the 300-sample run and the crossings between the
corners, both from before the leaves were drawn, apart from the loop bench at the fast and cold
crossings.

| row | bench | limit | tt | ss_cold | ff_hot | unit | view |
|---|---|---|---|---|---|---|---|
| iout_hi_typ | dc | ≥ 11.76 and ≤ 12.24 | 12.017 |  |  | uA | extracted but gd_bias |
| iout_lo_typ | dc | ≥ 2.0188 and ≤ 2.1012 | 2.0614 |  |  | uA | extracted but gd_bias |
| iout_hi | dc | ≥ 10.2 and ≤ 13.8 | 12.017 | 11.036 | 13.145 | uA | extracted but gd_bias |
| iout_lo | dc | ≥ 1.751 and ≤ 2.369 | 2.0614 | 1.894 | 2.2514 | uA | extracted but gd_bias |
| range_ratio | dc | ≥ 5.7459 and ≤ 5.9205 | 5.8294 | 5.8266 | 5.8386 |  | extracted but gd_bias |
| ea_gain_hi | loop | ≥ 66 | 89.795 | 92.034 | 77.674 | dB | extracted but gd_bias |
| ea_gain_lo | loop | ≥ 66 | 89.824 | 92.959 | 74.77 | dB | extracted but gd_bias |
| ea_offset_hi | dc | ≤ 0.25 | 0.003185 | 0.0035479 | 0.0030204 | mV | extracted but gd_bias |
| ea_offset_lo | dc | ≤ 0.25 | 0.002344 | 5.8894e-05 | 0.02744 | mV | extracted but gd_bias |
| ripple_hi | ripple | ≤ 2 | 0.032933 | 0.13157 | 0.012915 | % | extracted but gd_bias |
| ripple_lo | ripple | ≤ 2 | 0.07883 | 0.24028 | 0.047102 | % | extracted but gd_bias |
| out_match | match | ≤ 1, sigma | 0.4986 |  |  | % | extracted but gd_bias |
| pm_ea_hi | loop | ≥ 55 | 89.494 | 90.764 | 85.033 | deg | extracted but gd_bias |
| pm_ea_lo | loop | ≥ 55 | 75.599 | 75.074 | 72.442 | deg | extracted but gd_bias |
| pm_fvf_hi | loop | ≥ 55 | 82.271 | 86.021 | 78.824 | deg | extracted but gd_bias |
| pm_fvf_lo | loop | ≥ 55 | 80.29 | 83.24 | 76.838 | deg | extracted but gd_bias |
| settle_hi | startup | ≤ 2 | 1.0125 | 1.3921 | 0.87477 | us | extracted but gd_bias |
| settle_lo | startup | ≤ 2 | 1.0125 | 1.5271 | 0.76477 | us | extracted but gd_bias |
| bias_start_en | startup | ≤ 2 | 0.18342 | 0.26988 | 0.14925 | us | extracted but gd_bias |
| ramp_settle | startup | ≤ 2 | 0.1925 | 0.2075 | 0.1875 | us | extracted but gd_bias |
| line_hi | line | ≤ 1 | 0.041608 | 0.050835 | 0.23898 | % | extracted but gd_bias |
| line_lo | line | ≤ 1 | 0.11439 | 0.1133 | 0.35558 | % | extracted but gd_bias |
| idd_hi_typ | dc | ≤ 300 | 232.36 |  |  | uA | extracted but gd_bias |
| model_hi | model | ≤ 2 | 0.015443 | 0.049093 | 0.081535 | % | model against the whole circuit |
| model_lo | model | ≤ 2 | 0.034106 | 0.022634 | 0.34907 | % | model against the whole circuit |
| ctrl_bench | ctrl | ≤ 0 | 0 |  |  |  | RTL (Icarus) |
| ctrl_reset | ctrl | ≤ 0 | 0 |  |  |  | RTL (Icarus) |
| flow_drc | flow | ≤ 0 | 0 |  |  |  | routed controller |
| flow_setup_slow | flow | ≥ 0 | 1.6745 |  |  | ns | routed controller |
| flow_hold_slow | flow | ≥ 0 | 0.3129 |  |  | ns | routed controller |
| flow_setup_fast | flow | ≥ 0 | 1.8664 |  |  | ns | routed controller |
| flow_hold_fast | flow | ≥ 0 | 0.1025 |  |  | ns | routed controller |
| compliance | compliance | ≤ 2 (stretch) |  | 0.46838 |  | % | extracted but gd_bias |
| ratio_sigma | match | ≤ 3 (stretch), sigma | 1.0607 |  |  | % | extracted but gd_bias |
| abs_sigma | match | ≤ 3.3, sigma | 3.0631 |  |  | % | extracted but gd_bias |
| range_settle_down | rangestep | ≤ 2 | 0.41086 | 0.43171 | 0.44891 | us | extracted but gd_bias |
| range_settle_up | rangestep | ≤ 2 | 0.50348 | 0.54693 | 0.50774 | us | extracted but gd_bias |
| ready_after_settle_hi | dc | ≥ 0 | 0.92791 | 0.54382 | 1.0679 | us | extracted but gd_bias |
| ready_after_settle_lo | dc | ≥ 0 | 0.92791 | 0.41099 | 1.1779 | us | extracted but gd_bias |
| ready_after_trim_hi | trimstep | ≥ 0 | 1.5087 | 1.4687 | 1.5087 | us | extracted but gd_bias |
| ready_after_trim_lo | trimstep | ≥ 0 | 1.6027 | 1.6087 | 1.5487 | us | extracted but gd_bias |
| kelvin_err | kelvin | ≤ 0.1 | 0.0001019 |  |  | % | extracted but gd_bias |
| lu_b_tnet | rules | ≤ 20 | 0 |  |  | um | layout (GDS) |
| wide_space_tnet | rules | ≥ 0 | 0.12 |  |  | um | layout (GDS) |
| lu_b_ea | rules | ≤ 20 | 14.32 |  |  | um | layout (GDS) |
| wide_space_ea | rules | ≥ 0 | 0.265 |  |  | um | layout (GDS) |
| lu_b_mirror | rules | ≤ 20 | 13.79 |  |  | um | layout (GDS) |
| wide_space_mirror | rules | ≥ 0 | 0.265 |  |  | um | layout (GDS) |
| lu_b_pass | rules | ≤ 20 | 0 |  |  | um | layout (GDS) |
| wide_space_pass | rules | ≥ 0 | 0.32 |  |  | um | layout (GDS) |
| lu_b_trim | rules | ≤ 20 | 12.45 |  |  | um | layout (GDS) |
| wide_space_trim | rules | ≥ 0 | 10 |  |  | um | layout (GDS) |
| lu_b_rsw | rules | ≤ 20 | 7.28 |  |  | um | layout (GDS) |
| wide_space_rsw | rules | ≥ 0 | 2.765 |  |  | um | layout (GDS) |
| lu_b_bias | rules | ≤ 20 | 13.08 |  |  | um | layout (GDS) |
| wide_space_bias | rules | ≥ 0 | 1.27 |  |  | um | layout (GDS) |
| lu_b_fvf | rules | ≤ 20 | 14.28 |  |  | um | layout (GDS) |
| wide_space_fvf | rules | ≥ 0 | 0.4 |  |  | um | layout (GDS) |
| trim_checks | trim | ≤ 0 | 0 | 0 | 0 |  | extracted but gd_bias |
| trim_27c | trim | ≥ -1 and ≤ 1 | 0.14 | -0.076667 | -0.17333 | % | extracted but gd_bias |
| trim_hi | trim | ≥ -3 and ≤ 3 | 0.14 | 0.70583 | -1.5292 | % | extracted but gd_bias |
| trim_lo | trim | ≥ -3.5 and ≤ 3.5 | 0.20694 | 1.1101 | -1.8668 | % | extracted but gd_bias |
| trim_sigma | trim | ≤ 0.5, sigma | 0.11206 |  |  | % | extracted but gd_bias |
| trim_switch | trimsw | ≤ 2 | 0.55929 | 1.4457 | 0.41124 | % | extracted but gd_bias |
| trim_sweep_checks | trim | ≤ 0 | 0 | 0 | 0 |  | extracted but gd_bias |
| trim_step_max | trim | ≤ 1.2 | 0.56057 | 0.55735 | 0.56292 | % | extracted but gd_bias |
| trim_step_min | trim | ≥ 0.1 | 0.32852 | 0.32795 | 0.32944 | % | extracted but gd_bias |
| trim_reach | trim | ≥ 3.3 | 6.4908 | 4.8548 | 3.4126 | % | extracted but gd_bias |
| range_ratio_ends | dc | ≥ 5.7459 and ≤ 5.9205 | 5.7659 | 5.7594 | 5.7808 |  | extracted but gd_bias |
| pm_ea_hi_ends | loop | ≥ 55 | 86.14 | 87.658 | 81.578 | deg | extracted but gd_bias |
| pm_ea_lo_ends | loop | ≥ 55 | 71.139 | 68.265 | 68.843 | deg | extracted but gd_bias |
| pm_fvf_hi_ends | loop | ≥ 55 | 80.256 | 83.894 | 77.076 | deg | extracted but gd_bias |
| pm_fvf_lo_ends | loop | ≥ 55 | 78.897 | 82.051 | 75.312 | deg | extracted but gd_bias |
| ea_gain_hi_ends | loop | ≥ 66 | 89.546 | 91.646 | 77.599 | dB | extracted but gd_bias |
| ea_gain_lo_ends | loop | ≥ 66 | 89.732 | 92.893 | 73.738 | dB | extracted but gd_bias |
| model_hi_ends | model | ≤ 2 | 0.079983 | 0.18607 | 0.099232 | % | model against the whole circuit |
| model_lo_ends | model | ≤ 2 | 0.034474 | 0.03194 | 0.34901 | % | model against the whole circuit |

range_settle_down and range_settle_up are our own rows (RANGE stepped with the outputs
settled), as are ready_after_settle_hi and ready_after_settle_lo (the time from the last output
reaching 1% of its settled value to READY rising, with gd_ctrl co-simulated in the dc bench at a
50 MHz clock), ready_after_trim_hi and ready_after_trim_lo (the same margin after the trim
code steps between 0 and 127 through gd_ctrl, in the trimstep bench, described under
[Controller](#controller)), model_hi_ends and model_lo_ends (the model rows at codes 0 and
127), the rules rows, which tools/rules.py measures on every drawn GDS (LU.b distance and
wide-metal spacing margin), and kelvin_err, which tools/kelvin.py measures on gd_tnet's GDS. lu_b_tnet reads 0 because gd_tnet has no N+ active
outside an n-well; the rules bench prints the number of such areas beside each distance (0 in
gd_tnet, 13 in gd_ea, `signoff sim signoff/goalder.toml rules --corner tt` on commit ef42ed8).
abs_sigma is our own too: the sigma of the untrimmed high-range current's error from 12 uA over
30 mismatch samples, which the trim must cover, so its limit is trim_reach's. doc/crossings.rst
has its 300-sample run and the share of each device group (`make offset`). The trim rows are
described under [Trim](#trim): trim_27c, trim_hi and trim_lo are the errors after the search at
each corner, trim_sigma their spread over the 30 samples, trim_step_max, trim_step_min and
trim_reach come from the sweep of the codes, and the _ends rows rerun the locked range-ratio,
phase-margin and gain rows at codes 0 and 127. The controller rows run once in RTL simulation
and the flow rows once, on the routed controller at the kit's slow and fast corners.

Two crossings have configurations of their own, because a corner in signoff/goalder.toml would
run every locked row there. The passives crossing (slow transistors with bcs resistors and
capacitors, -40 C, 1.08 V) in signoff/passives.toml holds the copy and mirror headroom:

| row | bench | limit | ss_bcs_cold | unit | view |
|---|---|---|---|---|---|
| range_ratio_bcs | dc | ≥ 5.7459 and ≤ 5.9205 | 5.8232 |  | extracted but gd_bias |
| line_hi_bcs | line | ≤ 1 | 0.018493 | % | extracted but gd_bias |

Fast transistors at -40 C and 1.32 V with bcs passives (signoff/fast_cold.toml) give the VC
buffer its highest loop gain, so its phase margin is held there at code 64 and at both end
codes:

| row | bench | limit | ff_bcs_cold | unit | view |
|---|---|---|---|---|---|
| pm_fvf_hi_fast_cold | loop | ≥ 55 | 78.217 | deg | extracted but gd_bias |
| pm_fvf_lo_fast_cold | loop | ≥ 55 | 74.455 | deg | extracted but gd_bias |
| pm_fvf_hi_ends_fast_cold | loop | ≥ 55 | 76.579 | deg | extracted but gd_bias |
| pm_fvf_lo_ends_fast_cold | loop | ≥ 55 | 73.01 | deg | extracted but gd_bias |

Each drawn leaf is signed off alone, with DRC, LVS and extraction, in signoff/CELL.toml; gd_bias's
row is the open one:

| cell | row | bench | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|---|
| gd_tnet | rt_ratio | tnet | ≥ -1.5 and ≤ 1.5 | -3.4068e-07 | -3.4146e-07 | -3.4137e-07 | % |
| gd_ea | ea_gain | ea | ≥ 66 | 89.765 | 91.89 | 77.648 | dB |
| gd_mirror | mirror_ratio | mirror | ≥ -0.2 and ≤ 0.2 | -0.028429 | -0.016934 | 0.0083083 | % |
| gd_pass | copy_shift | pass | ≥ -0.2 and ≤ 0.2 | 0.016212 | 0.043592 | 0.027502 | % |
| gd_fvf | vc_shift | fvf | ≥ -0.8 and ≤ 0.8 | -0.014166 | -0.013104 | -0.033084 | mV |
| gd_trim | trim_ron | trimsw | ≤ 2 | 0.55929 | 1.4457 | 0.41124 | % |
| gd_rsw | drive_drop | rsw | ≤ 50 | 7.9801 | 9.5351 | 9.3065 | mV |
| gd_bias | bias_start | bias | ≤ 0.4 | 0.23485 | 0.44534 | 0.19151 | us |

The area and extracted wiring of each leaf are under [Principle](#principle). The ea bench
loads the amplifier with the pass pair at 12 uA.

The block benches print figures without a row (`make blocks`, run on commit 5d49162, with
gd_tnet, gd_ea and gd_mirror drawn and the tnet bench's T6 tied to A, the middle code):

| figure | bench | view | tt | ss_cold | ff_hot | node analysis at tt |
|---|---|---|---|---|---|---|
| R_T high range (kohm) | tnet | extracted | 33.312 | 36.270 | 30.585 | 33.299 |
| R_T low range (kohm) | tnet | extracted | 194.32 | 211.57 | 178.41 | 194.25 |
| R_out at B, high range (kohm) | tnet | extracted | 1.1487 | 1.2507 | 1.0547 | 1.1482 |
| R_out at C, low range (kohm) | tnet | extracted | 6.7006 | 7.2956 | 6.1522 | 6.6981 |
| VC - VREF, high range (mV) | fvf | schematic | 0.089 | 0.026 | 0.122 | |
| VC - VREF, low range (mV) | fvf | schematic | 0.075 | 0.013 | 0.089 | |
| mirror error, high range, ideal input (%) | mirror | extracted | -0.014 | -0.051 | +0.447 | |
| mirror error, low range, ideal input (%) | mirror | extracted | +0.015 | -0.034 | +0.439 | |

The node-analysis column uses the unit resistance that the bench measures at that corner
(1.3875 kohm at tt). The extracted R_T lies 0.04% above it in both ranges.

## Principle

| range | RANGE | sensed node | R_T | output current |
|---|---|---|---|---|
| high | 0 | B | 24 R_u = 33.3 kohm | 12.01 uA |
| low | 1 | C | 140 R_u = 194.25 kohm | 2.059 uA |

Each leaf is drawn by a short Magic Tcl script of its own (layout/CELL.tcl), built into
build/layout by `make layout` and signed off alone in signoff/CELL.toml with DRC, LVS,
extraction and one row on that block with its next stage as load. Each of VC, B and C leaves
gd_tnet as one port, with a force strap and a separate sense strap. The sense strap has its own
pad and Via1 cut on the unit's head, so it meets the node's current only in the head's Metal1
(tools/kelvin.py, row kelvin_err). The levels above pass the same net to the force and sense
pins of gd_fvf and gd_rsw.

| cell | matching | area (um2) | wiring (fF) | own row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| gd_tnet | units and trim strips in common-centroid arrays with dummies | 6774 | 335.7 | rt_ratio (%) | ±1.5 | -3.4e-07 | -3.4e-07 | -3.4e-07 |
| gd_ea | input pair and load common centroid | 12240 | 794.6 | ea_gain (dB) | ≥ 66 | 89.77 | 91.89 | 77.65 |
| gd_mirror | inputs and outputs in one common-centroid array with dummies, each output under its cascode | 8177.2 | 408.8 | mirror_ratio (%) | ±0.2 | -0.028 | -0.017 | +0.008 |
| gd_pass | P0, P1A, P1B and P2 interdigitated about one centroid, cascodes in the same order | 624.2 | 56.1 | copy_shift (%) | ±0.2 | 0.016 | 0.044 | 0.028 |
| gd_trim | switches beside their drivers | 3008.8 | 391.2 | trim_ron (%) | ≤ 2 | 0.559 | 1.446 | 0.411 |
| gd_rsw | switches beside their level logic, sense and force kept apart | 1529.1 | 118.2 | drive_drop (mV) | ≤ 50 | 7.98 | 9.54 | 9.31 |
| gd_bias | ratioed pair common centroid, resistor with dummies | 9500.8 | 510.0 | bias_start (us) | ≤ 0.4 | 0.235 | 0.445 (open) | 0.192 |
| gd_fvf | input quad common centroid with dummies, shunt device, resistors and MIM units beside | 12249 | 317.7 | vc_shift (mV) | ±0.8 | -0.014 | -0.013 | -0.033 |

The areas are those that signoff prints for each drawn cell and the wiring is the sum of the
capacitors of signoff's extraction, both from the fresh-clone run of the results table (commit
faf890b). The eight leaves add up to 54103 um2 before they are placed and joined into a macro.
gd_bias's start-up misses its budget at ss_cold once extracted, so it is simulated from its
schematic in the whole circuit and stands open in signoff/pending.

| gd_tnet | gd_ea | gd_mirror | gd_pass |
|---|---|---|---|
| ![gd_tnet layout](layout/gd_tnet.png) | ![gd_ea layout](layout/gd_ea.png) | ![gd_mirror layout](layout/gd_mirror.png) | ![gd_pass layout](layout/gd_pass.png) |

| gd_fvf | gd_trim | gd_rsw | gd_bias |
|---|---|---|---|
| ![gd_fvf layout](layout/gd_fvf.png) | ![gd_trim layout](layout/gd_trim.png) | ![gd_rsw layout](layout/gd_rsw.png) | ![gd_bias layout](layout/gd_bias.png) |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal |
| VREF | input | 0.4 V reference, gate load only |
| EN | input | 1 enables; 0 powers down with every node at a rail |
| RANGE | input | 0 = 12 uA, 1 = 2.06 uA |
| TRIM0 to TRIM6 | input | trim code, TRIM6 the most significant bit; 1000000 (64) leaves the network untrimmed |
| IOUT1 to IOUT4 | output | sink currents into the lanes' diode-connected PMOS inputs |

## Trim

The A-VC shunt of gd_tnet is a trim bank: a fixed 5/3 R_u in parallel with seven branches whose
far ends (T6 to T0) gd_trim switches onto A. The branches are binary in conductance, 0.4 / R_u
for TRIM6 down to 1/160 of that of a unit for TRIM0, so the code sets the shunt's conductance and
both transresistances:

```
G(code) = 0.6 + code / 160          (per R_u)
R_T,hi  = 8 (1 + 2 G) R_u
R_T,lo  = 4 (24 G + 11) R_u
```

The middle code 64 (TRIM6 alone high) gives G = 1 / R_u, the network of the specification, and
every locked row is held there, with the switch in place. A code linear in conductance keeps
the steps within a factor of two of each other, from 0.33% at code 127 to 0.57% at code 0. One
code trims both ranges: the network's own range ratio moves by -1.04% at code 0 and +0.60% at
code 127, and the ratio rows hold at both ends.

| code | TRIM6..TRIM0 | G (1/R_u) | t = 1/G | R_T,hi | current against code 64 |
|---|---|---|---|---|---|
| 0 | 0000000 | 0.600 | 1.667 | 17.6 R_u | x1.364 |
| 64 | 1000000 | 1.000 | 1.000 | 24.0 R_u | x1 |
| 127 | 1111111 | 1.394 | 0.717 | 30.3 R_u | x0.792 |

TRIM6, TRIM5 and the fixed part are whole units of gd_tnet's common-centroid array (4, 8 and 4
units). TRIM4 to TRIM0 are chains of 1, 2, 4, 8 and 16 rppd strips of 10 R_u (0.5u x 27.05u) in a
strip array of their own, so a strip's weight error moves only its own bit, and the heads scale
with the weight. gd_tnet grew from 1291.4 um2 to 6774 um2 with the trim, and its extracted
wiring from 92.1 fF to 335.7 fF (`signoff run signoff/gd_tnet.toml` on commit d143d89). The
switches are NMOS at the A end of each branch, where they have 70 mV more gate drive than at VC,
each sized with its branch (80u/0.13u for TRIM6 down to 1.25u/0.13u) and driven to the rails by
two inverters. Each is in series with its own branch and is budgeted, not excluded (trimsw
bench, gd_trim on its schematic):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| TRIM6 switch on-resistance, ohm | 14.9 | 32.0 | 12.2 |
| TRIM0 switch on-resistance, ohm | 1242 | 3209 | 913 |
| largest on-resistance over its branch's resistance, % | 0.56 | 1.45 | 0.41 |
| leakage of the seven open switches, nA | 0.005 | 0.0005 | 0.23 |

The trim is searched at 27 C and 1.2 V in high range, by the trim bench (benches/trim.cir). It
runs one instance at the corner's process and resistor corner, finds the code by successive
approximation, most significant bit first, and keeps the code nearest 12.00 uA of the last
step's two. It then checks that the chosen code's neighbours bracket 12.00 uA and measures both
ranges with that code at the corner's own temperature and supply. Every evaluation is a 3 us
transient after enable, averaged over its last 0.5 us, because an operating point can settle in
a false state of the self-biased loops. An evaluation fails its checks where the pass current
(read across the 4-unit arm into the sensed node) is off 0.4 V / R_T(code) by more than 40%,
where VC is off VREF by more than 10 mV or has moved more than 1 mV at 27 C from the first
evaluation, or where G is within 0.2 V of VDD. A failed check or a missing bracket withholds
every error figure, so its rows fail. With trim_sweep = 1 the same bench runs codes 0, 127 and
both sides of every carry instead, and prints the steps, the reach and the high-range current at
each of those codes (i_code_31_ua, for example), which the datasheet plots. To run the search or
the sweep alone:

```
signoff sim signoff/goalder.toml trim --corner tt --samples 0
signoff sim signoff/goalder.toml trim --corner ff_hot --samples 0 --at trim_sweep=1 --at temp=27
```

Without `--samples 0` signoff sim also runs the 30 mismatch samples of the trim_sigma row.

The reach is the largest untrimmed sigma whose four-sigma dies the end codes still bring to
12.00 uA at 27 C and 1.2 V: the smaller of (1 - 12 uA / I(0)) / 4 and (12 uA / I(127) - 1) / 4.
Run at each corner's process and resistor corner, it covers the rppd corners (234 to 286
ohm/sq) times four sigma. The falling side at ff_hot (bcs resistors, +11% of current) binds it,
because a code binary in conductance and centred on G = 1 reaches further up than down; a
wider code would move the range ratio at code 0 beyond its row at ss_cold. The row trim_reach
and the untrimmed spread abs_sigma share one limit, 3.3%.

The untrimmed spread comes almost wholly from the amplifier's random offset, which the network
turns into current at 7.25% per mV. `make offset` reruns the match bench with the mismatch of one
device group at a time (schematic, seeds 1 to 30, tools/offset_shares.py), before the amplifier
was resized (commit 1211b3f) and after (commit 3051c3e):

| group | sigma before, % | after, % |
|---|---|---|
| amplifier input pair | 3.45 | 2.32 |
| amplifier NMOS load | 4.71 | 1.26 |
| rest of the amplifier | 0.06 | 0.04 |
| pass against copies (gd_pass) | 0.85 | 0.85 |
| output mirror | 0.29 | 0.29 |
| buffer (gd_fvf) | 0.63 | 0.63 |
| network (gd_tnet) | 0.38 | 0.38 |
| every device | 4.90 | 1.89 |

The amplifier alone (its own deck over 200 seeds, schematic) went from 0.975 mV to 0.368 mV of
input-referred offset. The load's source halves are now 6.4u/12u (offset falling as 1/L), the
pair 2.25 times larger at the same W/L, and the second stage a copy of its own short unit so that
the amplifier keeps its speed. Over 300 samples the untrimmed high-range sigma fell from 7.0%
to 2.59%.

## Real-number model

model/goalder_model.sv gives the four output currents as reals (amperes), for lane and system
simulations that cannot carry the transistors.

| port | direction | function |
|---|---|---|
| EN | input | 1 enables |
| RANGE | input | 0 = 12 uA, 1 = 2.06 uA |
| TRIM[6:0] | input | trim code, as TRIM6 to TRIM0; the middle code 64 where the port is left unconnected |
| IOUT1 to IOUT4 | output, real | output currents, A |

In each range (r is hi or lo) and at code c the output k settles to

```
VC     = VREF + e_fvf,r
e_ea   = e_ea,0 + (V_G,r - V_G,0) / A
I_pass = VC / R_T,r(c) + e_ea / R_out,r(c)
I_k    = s_k,r * k_copy,r * I_pass / 2
```

where e_ea,0 is the amplifier's input error at its own output level V_G,0 and gain A, V_G,r
the pass gate voltage that carries the range's current, k_copy,r the ratio ICOPY / I_pass and
s_k,r the share of output k of one copy unit (ICOPY / 2). With EN low every output is zero.
After EN rises each output approaches its settled value as a first-order response with
time constant tau_en, after a RANGE edge with tau_range, and after a change of TRIM with
tau_trim. A TRIM bit that is X or Z while EN is high stops the simulation.

R_T,r(c) and R_out,r(c) are straight lines in the code from code 0 to 64 and from 64 to 127,
through the network's values at those three codes. R_T is affine in the shunt's conductance G,
which is binary in the code, so the line is exact but for the trim switches' on-resistance. At
the middle code the simulated R_T lies within 0.03% of the straight line from code 0 to code 127
in both ranges (0.005% at tt, 0.03% at ss_cold, where the switches' on-resistance is highest).
R_out is not affine in G. Node analysis puts its middle value 0.27% below that line in high
range, as the extracted network gives at every corner, and the two lines through code 64
within 0.10% of it at every code. R_out carries only the amplifier's error term, at most a few
tenths of a percent of the current, so that residue moves an output by under 0.001%.

The parameters come from one file, named by the plusarg `+goalder_params=FILE`. The model bench
(`tools/model_bench.py`, the command bench named model) writes it at each corner from block
simulations through signoff's header and netlist, so the drawn core enters extracted:

| parameters | file names | deck (benches/model/) | what is simulated |
|---|---|---|---|
| R_T,r, R_out,r at codes 64, 0 and 127 | rt_hi_ohm, rout_lo_ohm; rt_hi_0_ohm, rout_lo_127_ohm and so on | tnet.cir, run once at each code | gd_tnet and gd_trim with B or C and VC held at VREF and 1 mV above |
| e_fvf,r | fvf_err_hi_v, fvf_err_lo_v | fvf.cir | gd_bias and gd_fvf into gd_tnet fed with VREF / R_T,r |
| A, e_ea,0, V_G,0 | ea_gain, ea_error_v, ea_out_v | ea.cir | gd_ea into gd_pass and the network's Thevenin equivalent at B |
| s_k,r | share_hi_1 to share_lo_4 | mirror.cir | gd_mirror fed with 2 VREF / R_T,r and VREF / R_T,r, into the lanes |
| V_G,r, k_copy,r | g_hi_v, g_lo_v, copy_hi, copy_lo | pass.cir | gd_pass swept in gate voltage, drains at VC and at the mirror's input levels |
| tau_en, tau_range, tau_trim | tau_en_s, tau_range_s, tau_trim_s | circuit.cir | the whole circuit through enable, both range changes and a trim step |

The buffer, amplifier, pass and mirror decks run at the middle code's currents. We ran them
once at the currents of codes 0 and 127 instead (a design run with the same decks, gd_tnet and
gd_ea extracted, on commit 2eabf15), and that moved the model's output by at most 0.12% at
tt (code 0, high range, mostly the mirror's share at 16.4 uA), 0.10% at ss_cold and 0.12% at
ff_hot. Against a 2% row they need not follow the code.

The whole-circuit deck runs at the row's code, which signoff hands to the command as
SIGNOFF_TRIM_CODE (the middle code where a row gives none). After the range steps, at 12 us in
high range, it steps the code to the far end: codes below 64 go to 127, and 64 and above to 0.
tau_en is the enable settling time over ln(100). tau_range is fitted so that the step down,
the slower of the two in the model, settles to 1% at the worse of the two range-change times
of the whole circuit. tau_trim is fitted so that the model's trim step settles to 1% at the
whole circuit's time for it, tau_trim = t_trim / ln(|I(c) - I(c')| / (0.01 I(c'))) with the mean
high-range currents at the row's code c and the far code c'. The bench appends its own
parameters (codes, currents, Thevenin source) at the end of every deck, because the last
`.param` of a name wins and benches/trim.inc sets the middle code.

The bench then runs the model in Icarus with the deck's stimulus and the same codes
(`+trim_code=N +trim_to=N`) and prints err_hi_pct and err_lo_pct, the largest difference of an
output's settled current from the transistors' at the row's code, and err_step_pct, the same
after the trim step (high range, no row). The bench fails on a missing or garbled figure, a
simulator error, a code outside 0 to 127, a network whose R_T does not rise with the code and
a trim step that moves the current against the code or by less than 1%.

| row | figure | limit | codes |
|---|---|---|---|
| model_hi, model_lo (locked) | model.err_hi_pct, model.err_lo_pct | at most 2% | 64 |
| model_hi_ends, model_lo_ends (our own) | model.err_hi_pct, model.err_lo_pct | at most 2% | 0 and 127 |

`signoff sim signoff/goalder.toml model --corner X` on commit 2eabf15 (the model against the
whole circuit with gd_tnet and gd_ea extracted, the other blocks from their schematics) gave:

| corner | code | err_hi_pct | err_lo_pct | trim step | t_trim, transistors / model (us) | tau_trim (ns) |
|---|---|---|---|---|---|---|
| tt | 64 | 0.017 | 0.034 | 64 to 0 | 0.258 / 0.257 | 78.7 |
| tt | 0 | 0.110 | 0.034 | 0 to 127 | 0.435 / 0.432 | 101.6 |
| tt | 127 | 0.047 | 0.034 | 127 to 0 | 0.325 / 0.323 | 87.0 |
| ss_cold | 64 | 0.055 | 0.023 | 64 to 0 | 0.277 / 0.276 | 84.6 |
| ss_cold | 0 | 0.168 | 0.033 | 0 to 127 | 0.479 / 0.478 | 112.3 |
| ss_cold | 127 | 0.022 | 0.016 | 127 to 0 | 0.355 / 0.354 | 95.3 |
| ff_hot | 64 | 0.082 | 0.352 | 64 to 0 | 0.257 / 0.256 | 78.4 |
| ff_hot | 0 | 0.035 | 0.352 | 0 to 127 | 0.436 / 0.434 | 101.9 |
| ff_hot | 127 | 0.178 | 0.314 | 127 to 0 | 0.316 / 0.315 | 84.7 |

The worst is 0.35%, in low range at ff_hot (0.31% to 0.35% at the three codes), as at the
middle code before the model took the code. The slowest trim step, 0.48 us from code 0 to 127
at ss_cold, lies well inside the controller's 96-cycle count (1.92 us at 50 MHz).

To run the model alone, with the committed parameters of the slow corner:

```
make model
```

It compiles model/goalder_model.sv with benches/model_tb.sv (`iverilog -g2012`) and prints each
output's settled current in both ranges and after the trim step, and the model's settling
times, at code 64 with a step to code 0 (`+trim_code=N` and `+trim_to=N` change them).
Parameters of another corner come from `signoff sim signoff/goalder.toml model --corner tt -j 1
--out build/model-tt`, which leaves them in build/model-tt/spec/model/tt/goalder_model.params
for the middle code and in tt_trim_code_0 and tt_trim_code_127 beside it for the end codes. The
bench runs the whole circuit beside the block chain, two ngspice runs at once, and signoff sim
would otherwise run the three codes of a corner together. model/params/ss_cold.params is
written by `make model-params` from the model bench at ss_cold and the middle code, and is read
by the controller bench.

## Controller

rtl/gd_ctrl.sv sits between the pins and the analog circuit. EN and RANGE each pass a two-flop
synchroniser and an output register, so a pin edge reaches en_a and range_a on the third rising
clock edge after it. READY falls on the edge that moves any control and rises 97 edges later,
once a count of SETTLE_CYCLES = 96 clock cycles has run out with every control still. A further
change during the count restarts it, and READY stays low while EN is low. RST_N clears every
flip-flop at once, without the clock, and sets the trim code to the middle code 64. A pulse on EN
or RANGE shorter than a clock cycle can fall between two edges, and then neither the controls nor
READY move.

The trim code TRIM[6:0] passes a two-flop synchroniser and a third stage that holds the
previous cycle's synchronised code. Bits that move together can be sampled on different edges,
so for one cycle the synchronised code can be one that was never applied. trim_a therefore takes
a new code only once the synchronised code has been the same on two successive edges. A code
applied for a whole clock cycle or more reaches trim_a on the fourth rising edge after its last
bit moved, and READY falls on that edge. trim_a follows the pins while EN is low too, so the
circuit starts at the chosen code.

| port | direction | function |
|---|---|---|
| CLK | input | configuration clock, 25 MHz (10 MHz minimum, 50 MHz maximum) |
| RST_N | input | asynchronous reset, active low |
| EN | input | enable pin, asynchronous to CLK |
| RANGE | input | range pin, asynchronous to CLK (0 = 12 uA, 1 = 2.06 uA) |
| TRIM[6:0] | input | trim code, asynchronous to CLK, TRIM[6] the most significant bit |
| en_a | output | EN to the analog circuit, synchronised |
| range_a | output | RANGE to the analog circuit, synchronised |
| trim_a[6:0] | output | the trim code to TRIM6..TRIM0 of the analog circuit, synchronised and filtered; 64 after reset |
| READY | output | 1 once the outputs have settled after the last change of en_a, range_a or trim_a |

The count is set at the 50 MHz maximum clock, where it is shortest, by the slowest settling over
every corner and crossing. The count starts on the edge that moves the control the circuit
sees, so each figure below applies from the start of the count:

| figure | bench | worst | at | cycles at 50 MHz | margin at 50 MHz | margin at 25 MHz |
|---|---|---|---|---|---|---|
| settle_hi | startup | 1.392 us | ss_cold | 70 | 0.53 us | 2.45 us |
| settle_lo | startup | 1.527 us | ss_cold | 77 | 0.39 us | 2.31 us |
| range_settle_down | rangestep | 0.580 us | x_ff_wcs_hot | 29 | 1.34 us | 3.26 us |
| range_settle_up | rangestep | 0.716 us | x_ff_wcs_hot | 36 | 1.20 us | 3.12 us |
| trim step, 0 to 127, high range | trimstep | 0.480 us | ss_cold | 24 | 1.44 us | 3.36 us |
| count | | | | 96 | 1.92 us | 3.84 us |

The corner figures are those of the results table (commit faf890b, every leaf but gd_bias
extracted) and the crossing figures those of doc/crossings.rst (commit 3051c3e, before the
leaves were drawn), except the trim step's, which is the slowest of the
trimstep bench's four steps (each range both ways between codes 0 and 127) at the three
corners on commit bd4e680; its crossings have not been run. The cycles are each figure's worst rounded up to whole cycles, and the margins
the count's time less the worst figure.

The controller is checked by two benches and a planted fault:

- The ctrl bench (`tools/ctrl_bench.sh`) runs the reset test benches/ctrl_reset_tb.sv and the
  self-checking bench benches/ctrl_tb.sv under Icarus. The reset test holds RST_N low with the
  inputs unknown or toggling, with the clock unknown, running and stopped, and prints
  reset_unknowns, the count of outputs found X or Z. The bench drives the model at 50 MHz with
  the parameters of model/params/ss_cold.params, the slowest corner, and learns each output's
  settled value in both ranges from two model instances held in each range for 20 us. It prints
  a line for every failed check and then failures.
- The dc bench runs both of its instances with their own gd_ctrl. Both controllers are compiled
  into build/gd_ctrl_cosim.vvp (`make cosim`) through the wrapper benches/gd_ctrl_cosim.sv,
  which d_cosim runs under Icarus with a 50 MHz clock. The trim pins' code (the row's trim_code,
  64 unless a row sets another) reaches both instances through their controllers' trim_a.
  ready_margin_hi_us and ready_margin_lo_us give READY's first rise less the last time any
  output of that range was outside 1% of its settled value, for the rows ready_after_settle_hi
  and ready_after_settle_lo.
- The trimstep bench (benches/trimstep.cir) runs the same co-simulation with the trim pins of
  each instance stepped at 3 us, every bit at once, between codes 0 and 127 (the current moves
  by +72% or -42%). Its two runs at each corner take each range both ways (code_up = 0 and 1).
  READY must fall on the edge that moves trim_a
  and rise again only once every output is within 1% of its new settled value (averaged over
  the last 0.5 us of 6 us), which the rows ready_after_trim_hi and ready_after_trim_lo hold.
- The planted fault tests/faults/ctrl_one_sync_stage.patch takes the controls from the first
  synchroniser stage, which the bench's latency check catches, and
  tests/faults/ctrl_trim_filter.patch leaves out the trim filter, so that a code shown for one
  cycle while bits land on different edges reaches trim_a, which TRIM_A_NEVER_APPLIED and
  TRIM_A_LATENCY catch.

The bench's checks:

| check | what must hold |
|---|---|
| RESET | READY, en_a and range_a low and trim_a at 64 while RST_N is low |
| EN_A_LATENCY, RANGE_A_LATENCY | after each rising edge, each control equals its pin as sampled two edges before |
| TRIM_A_LATENCY | after each rising edge, trim_a equals the code sampled two edges before where the sample three edges before was the same, and otherwise holds |
| TRIM_A_NEVER_APPLIED | every code that trim_a takes was held on the pins for a whole clock period, within the last six periods |
| READY_WHILE_DISABLED | READY low once EN has been low for three clock cycles |
| READY_BEFORE_COUNT | READY high only 96 cycles or more after the controls last moved |
| READY_AFTER_EN_CHANGE, READY_AFTER_RANGE_CHANGE | READY low from three cycles after a pin edge that leaves the pin unlike its control, until the count can have run out |
| READY_AFTER_TRIM_CHANGE | READY low from four cycles after a TRIM edge that leaves the pins unlike trim_a, until the count can have run out |
| READY_LIVENESS | READY high 102 cycles after the last pin edge, with EN high and RST_N released |
| READY_UNSETTLED | while READY is high, every output within 1% of its settled value in the range that range_a selects, at the code that trim_a holds |

The stimulus powers up under reset, enables, changes the range both ways, pulses EN low for
6 ns between clock edges, for 8 ns across an edge and for three cycles, toggles RANGE every
25 cycles and then every 1.5 cycles, resets in mid-count, and enables again in the other range
after EN was low. It then steps the trim code from 64 to 127 and to 0 with every bit moving at
once, moves the bits 3 ns apart across a clock edge, up and down in both ranges, moves two bits
2.5 cycles apart (0, 64, 96), changes the code every 30 cycles, changes it while EN is low, and
resets in mid-count after a trim change. The settled values are learned from model instances
held in each range at the codes 0, 64, 96 and 127, and the bench also fails where the model's
current does not fall as the code rises.

With the controller in the loop the dc bench gives, with the core extracted (`signoff sim
signoff/goalder.toml dc --corner X`, and signoff/crossings/crossings.toml for the crossings,
on commit 3051c3e; the corners are those of the results table):

| figure | tt | ss_cold | ff_hot | x_slow_cold | x_fast_hot_low | x_ss_bcs_cold | x_ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| ready_margin_hi_us | 0.908 | 0.534 | 1.044 | 0.660 | 1.011 | 0.770 | 0.770 |
| ready_margin_lo_us | 0.898 | 0.462 | 1.168 | 0.524 | 1.151 | 0.648 | 0.894 |

When the controller first joined the dc bench (commit 9904b7e), every other figure of that bench
stayed within 0.05% of the figures without it at the three corners, and the amplifier offsets
within 0.1 uV, which moves the output current by under 0.001%.

## Commands

`make sim` builds the netlists and the drawn core and runs the whole circuit at the typical
corner, printing the output currents of both ranges (the dc bench). `make test` runs the
project's own tests and then `signoff run` on every configuration in signoff/, and prints the
open items and the wall time. CI runs `make test` through `.ci/run`. `make blocks` runs the
block benches (tnet, fvf, mirror, ea) at the three corners. `make crossings` and `make mismatch`
run outside CI, between and beyond the corners and with 300 mismatch samples (doc/crossings.rst).
`make offset`, also outside CI, reruns one schematic sample of the match bench with the
mismatch of one device group at a time and prints each group's share of the high-range
current's spread (tools/offset_shares.py, about 15 minutes on 2 jobs). `make layout` builds the
drawn core, and `$PYTHON_EXE tools/layout_png.py` draws layout/gd_ea.png and layout/gd_tnet.png
from it.
The trim bench runs the search or the sweep of the codes alone (see [Trim](#trim)).
`signoff run signoff/CELL.toml` signs off one drawn leaf alone, and `$PYTHON_EXE tools/kelvin.py
build/layout/gd_tnet.gds VC B C` measures the network's Kelvin junctions from its GDS.
`tools/ctrl_bench.sh` runs the controller's reset test and bench alone, and `make cosim` compiles
the co-simulation that the dc bench loads. `make model` runs the real-number model alone and
`make flow` the controller's OpenROAD flow. `make datasheet` runs the datasheet's benches with
every block from its schematic at the three corners and draws the plots of doc/datasheet.rst
(after a `make mismatch`), and `tools/datasheet_table.py` prints the datasheet's tables from
those runs and a `make test` run.

The project needs `signoff`, the sign-off command installed on the machine, together with
xschem, ngspice with its Icarus co-simulation library (ivlng), Icarus Verilog, Magic, Netgen,
Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the klayout Python module in
`$PYTHON_EXE` and the IHP SG13G2 PDK under `PDK_ROOT`. The datasheet's plots need matplotlib
(Debian's python3-matplotlib), which CI does not use. Only a
run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## Controller flow

The controller gd_ctrl (rtl/gd_ctrl.sv) is taken through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts, platform ihp-sg13g2) from RTL to detailed routing and the final report.
`make flow` runs it alone. flow/run.sh runs the flow afresh in build/flow (log in
build/flow/flow.log), and tools/flow_figures.py then prints the figures that the flow bench of
signoff/goalder.toml hands to the flow rows. The violation count is read from the detailed
router's final report and checked against the router's metrics. Each slack is the worst over
every endpoint, with recovery and the max delays counted as setup and removal as hold. It comes
from one OpenSTA session for each corner on 6_final.odb, with the flow's extracted parasitics,
the kit's slow (1.08 V, 125 C) or fast (1.32 V, -40 C) Liberty and flow/gd_ctrl.sdc, which
holds the 5% early and late derate on cells and nets. The script fails where a report is
missing or cannot be parsed, where the flow recorded an error, and where OpenSTA warns about the
constraints or finds a net without parasitics. The only unannotated drivers it accepts are
outputs that drive no net, which are the clock tree's dummy loads.

| port | constraint in flow/gd_ctrl.sdc |
|---|---|
| CLK | 20 ns (50 MHz, the maximum), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| EN, RANGE, TRIM[6:0] | asynchronous, max delay 2 ns to the first synchroniser stage, no hold check |
| RST_N | input delay 4 ns max and 0 min on CLK, for recovery and removal (released on CLK outside) |
| READY | output delay 4 ns max and 0 min on CLK, for the lane's logic |
| en_a, range_a, trim_a[6:0] | max delay 5 ns from the register to the analog block, no hold check |

Besides the design's name, sources and constraints, flow/config.mk sets only these:

| setting | value | reason |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow and fast | repair at both extremes, so hold is repaired at the fast corner too |
| HOLD_SLACK_MARGIN | 0.1 ns | hold stays positive once the routed nets are extracted |
| DIE_AREA, CORE_AREA | 112 by 112 um, 72 um core | the platform's TopMetal straps need a core of about 54 um, and the trim's flip-flops filled a 60 um core to 95% |
| NUM_CORES | 2 | the flow would otherwise start a thread for every core |

`make flow` on commit 9b30ca6 (routed and extracted by the flow) gave the figures below, and
the flow bench (`signoff sim signoff/goalder.toml flow --corner tt`) gave the same violations
and slacks on that commit:

| figure | value |
|---|---|
| violations | 0 |
| setup_slow_ns | 1.6745 |
| hold_slow_ns | 0.3129 |
| setup_fast_ns | 1.8664 |
| hold_fast_ns | 0.1025 |
| standard cells | 149 (42 flip-flops, 12 hold buffers, 9 clock buffers), 3271 um2, 67% of the core |
| run time | 75 s on 2 cores (51 s in the flow's stages) |

The worst setup slack at both corners is that of the 2 ns bound from TRIM[6] to its first
synchroniser stage, and EN's is 29 ps larger at the slow corner. trim_a keeps at least 4.44 ns
of its 5 ns bound. The worst hold slack is at the fast corner, from the trim code's second
synchroniser stage to trim_held, which the flow repairs to its 0.1 ns margin. Of the other
cells, 20 buffer the ports, 6 split the reset net and 6 are the clock tree's dummy loads.

## Layout of the project

| folder | contents |
|---|---|
| schematics/ | leaf cells, hand-drawn xschem schematics with a size note beside each device |
| layout/ | Magic Tcl scripts of the drawn cells and pictures of their layout |
| spice/ | goalder_core and goalder, hand-written SPICE |
| benches/ | ngspice decks, one per bench, and the controller's testbenches |
| rtl/ | the controller RTL |
| flow/ | the controller's OpenROAD flow script, configuration and constraints |
| model/ | the real-number model and its committed slow-corner parameters |
| signoff/ | the whole circuit's configuration, one configuration for each drawn leaf, the passives crossing, the fast and cold crossing, the locked limits and the open items; the crossings and datasheet configurations run outside CI |
| tools/ | the model and controller benches, the flow figures, the loop-copy comparison, the rule measurement of the drawn cells, the Kelvin junction measurement, the mismatch shares, the layout pictures, the results tables and the datasheet's tables and plots |
| tests/ | known-answer tests of the bench measurements and tools; planted faults |
| doc/ | datasheet and its plots, design review, design-failure notes, crossing and mismatch results |

Wire loads between blocks are kit `cparasitic` estimates in the hand-written levels, and in the
schematics of the cells not yet in the whole circuit as drawn. The whole-circuit benches
simulate every leaf but gd_bias as extracted by signoff (capacitance only, so strap and wire
resistance is not simulated, which tools/kelvin.py covers for the Kelvin junctions) and gd_bias
from its schematic.
