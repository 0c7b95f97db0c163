Crossings and mismatch
======================

The locked corners pair slow transistors with cold, low supply and slow passives, and fast
transistors with hot, high supply and fast passives. We also run the circuit between and beyond
them, where the transistors and the passives or the supply pull the other way. These runs are
outside CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - resistors, capacitors
     - temperature
     - supply
   * - x_slow_cold
     - ss
     - typical
     - -40 C
     - 1.08 V
   * - x_fast_hot_low
     - ff
     - bcs
     - 125 C
     - 1.08 V
   * - x_ss_bcs_cold
     - ss
     - bcs
     - -40 C
     - 1.08 V
   * - x_ff_wcs_hot
     - ff
     - wcs
     - 125 C
     - 1.32 V

``make crossings`` runs, at each crossing,
``signoff sim signoff/crossings/crossings.toml tnet fvf ea mirror dc line loop startup rangestep ripple compliance --corner CROSSING -j 4``.
The figures below came from two passes of the same benches, named where they are given.
gd_bias and gd_rsw have no block bench of their own and are judged inside the dc, line and
loop benches. The rows iout_hi_typ, iout_lo_typ and idd_hi_typ belong to the typical corner
and are judged at tt alone in the sign-off, but ``signoff sim`` judges them at every corner it
is given. iout_hi_typ and iout_lo_typ read "missed" at the three crossings that move the
resistors or the transistors away from typical, which is why the target exits non-zero. The
compliance stretch row, which the specification sets at ss_cold, reads "missed" at the two hot
crossings. No other row is missed at any crossing.

First circuit
-------------

The first circuit was run with all blocks from their schematics by
``signoff sim signoff/crossings/crossings.toml tnet fvf dc line --corner CROSSING -j 2``, and
its amplifier gain by the loop bench at two crossings. It missed two rows at the passives
crossing and two at slow and cold (FR1 in doc/design_review.rst).

.. list-table::
   :header-rows: 1

   * - figure
     - x_slow_cold
     - x_fast_hot_low
     - x_ss_bcs_cold
     - x_ff_wcs_hot
   * - range_ratio (5.7459 to 5.9205)
     - 5.7441 (missed)
     - 5.765
     - 5.6987 (missed)
     - 5.802
   * - line_hi, % (at most 1)
     - 1.094 (missed)
     - 0.385
     - 1.883 (missed)
     - 0.11
   * - iout_hi, iout_lo, uA
     - 11.93, 2.077
     - 12.98, 2.252
     - 13.11, 2.300
     - 10.72, 1.847
   * - amplifier gain hi, lo, dB
     -
     - 66.99, 67.29
     -
     - 70.4, 69.6

Repaired circuit
----------------

The figures below come from a first pass with the block benches and the dc, line and loop
benches of the repaired circuit (commit 07d8382, whose circuit, benches and configurations are
those of the CI run that the README's tables come from). The whole-circuit benches simulate
gd_tnet and gd_ea extracted and the other blocks from their schematics. The block benches tnet and ea simulate the extracted cell. fvf and mirror are
schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - x_slow_cold
     - x_fast_hot_low
     - x_ss_bcs_cold
     - x_ff_wcs_hot
   * - iout_hi, uA
     - dc
     - 12.068
     - 13.130
     - 13.363
     - 10.847
   * - iout_lo, uA
     - dc
     - 2.0740
     - 2.2537
     - 2.2974
     - 1.8488
   * - range_ratio (35/6 = 5.8333)
     - dc
     - 5.8186 (-0.25%)
     - 5.8259 (-0.13%)
     - 5.8167 (-0.28%)
     - 5.8670 (+0.58%)
   * - amplifier input error hi, lo, mV
     - dc
     - 0.0049, 0.0005
     - 0.0195, 0.0029
     - 0.0055, 0.0005
     - 0.0146, 0.0009
   * - copy cascode Vsd hi, lo, V
     - dc
     - 0.374, 0.449
     - 0.187, 0.333
     - 0.351, 0.429
     - 0.473, 0.614
   * - bias-leg cascode Vsd hi, lo, V
     - dc
     - 0.173, 0.145
     - 0.133, 0.235
     - 0.143, 0.122
     - 0.438, 0.527
   * - copy Vsd less pass Vsd hi, lo, mV
     - dc
     - -0.99, +0.18
     - -1.63, +1.86
     - -1.20, +0.17
     - -0.23, +0.70
   * - supply current, high range, uA
     - dc
     - 203.6
     - 265.3
     - 226.5
     - 218.4
   * - line_hi, line_lo, %
     - line
     - 0.175, 0.031
     - 0.242, 0.278
     - 0.200, 0.035
     - 0.285, 0.270
   * - amplifier gain hi, lo, dB
     - loop
     - 90.8, 91.5
     - 79.7, 78.7
     - 90.1, 90.9
     - 82.9, 80.7
   * - amplifier phase margin hi, lo, deg
     - loop
     - 89.5, 77.0
     - 86.3, 74.2
     - 87.2, 72.8
     - 90.8, 82.8
   * - buffer phase margin hi, lo, deg
     - loop
     - 80.4, 82.3
     - 103.7, 100.9
     - 82.6, 83.6
     - 94.7, 93.9
   * - amplifier DC gain into the pass pair, dB
     - ea
     - 90.8
     - 79.8
     - 90.2
     - 82.9
   * - amplifier offset, mV
     - ea
     - -0.0048
     - -0.0167
     - -0.0049
     - -0.0132
   * - VC - VREF hi, lo, mV
     - fvf
     - 0.025, 0.013
     - 0.450, 0.425
     - 0.025, 0.013
     - 0.104, 0.063
   * - mirror error with ideal input hi, lo, %
     - mirror
     - -0.025, -0.010
     - +0.466, +0.478
     - -0.028, -0.010
     - +1.149, +0.662
   * - network ratio error, %
     - tnet
     - -6e-7
     - -6e-7
     - -5e-7
     - -6e-7

The time-domain benches ran at each crossing in a second pass,
``signoff sim signoff/crossings/crossings.toml startup rangestep ripple compliance --corner CROSSING -j 2``,
on the same circuit (commit 109a9fe, whose circuit files and benches are those of 07d8382).

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - x_slow_cold
     - x_fast_hot_low
     - x_ss_bcs_cold
     - x_ff_wcs_hot
   * - settle_hi, settle_lo, us
     - startup
     - 1.149, 1.104
     - 0.889, 0.844
     - 1.043, 1.058
     - 1.097, 0.972
   * - bias_start_en, ramp_settle, us
     - startup
     - 0.268, 0.163
     - 0.148, 0.173
     - 0.265, 0.118
     - 0.171, 0.318
   * - range_settle_down, range_settle_up, us
     - rangestep
     - 0.346, 0.463
     - 0.450, 0.520
     - 0.306, 0.398
     - 0.543, 0.672
   * - ripple_hi, ripple_lo, %
     - ripple
     - 0.127, 0.370
     - 0.046, 0.177
     - 0.098, 0.400
     - 0.018, 0.052
   * - compliance, %
     - compliance
     - 0.580
     - 7.17
     - 0.703
     - 4.88

Compliance is specified at ss_cold alone, as a stretch goal. The compliance figures above come
from the deck that holds IOUT1 at 0.3 V before its ramp, run by
``signoff sim signoff/crossings/crossings.toml compliance --corner CROSSING`` on commit 0fa54ab
(the same circuit). The earlier deck measured from 0.325 V up and read 0.056%, 4.70%, 0.144%
and 3.01%. The wide-swing outputs lose the goal when hot: 7.17% fast and hot at 1.08 V, and
7.17% at ff_hot itself (``make datasheet``, schematic).

Every range_ratio lies within 0.75% of 35/6, and every amplifier gain is at least 78 dB. The
passives crossing x_ss_bcs_cold is kept as rows of our own in signoff/passives.toml
(range_ratio_bcs and line_hi_bcs, at that corner alone), because a corner in
signoff/goalder.toml would run every locked row there. The copy's cascode keeps 0.19 V of Vsd
at its worst, fast and hot at low supply in high range, where the copy's own Vsd is 1.6 mV from
the pass device's. The widest ratio error, +0.58% at x_ff_wcs_hot, is mostly the mirror's own.
With an ideal input the mirror bench reads +1.15% in high range and +0.66% in low range there,
a ratio error of +0.48%.

Mismatch
--------

``make mismatch`` runs
``signoff sim signoff/goalder.toml match --corner tt --samples 300 -j 6`` at tt, with the drawn
core extracted and the other blocks from their schematics. CI keeps the specification's 30
samples, whose sigmas are in the last column (the CI run of the README). The 300 samples took
6.7 minutes on 6 jobs.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
     - sigma, 300 samples
     - range over the samples
     - sigma, 30 samples in CI
   * - IOUT1 - IOUT2 over their mean, high range
     - out_match
     - 1%
     - 0.440%
     - -1.115% to +1.388%
     - 0.417%
   * - range-ratio error from 35/6
     - ratio_sigma
     - 3% (stretch)
     - 1.057%
     - -2.520% to +2.749%
     - 0.803%

Mismatch also moves the absolute current. The four high-range outputs together read 38.2 uA to
57.3 uA over the 300 samples (sigma 3.35 uA, 7.0% of 48 uA), mostly from the amplifier's and
buffer's input offsets. The amplifier's offset appears across the network's output resistance,
1/29 of its transresistance in either range, so 1 mV of it moves the outputs by about 7%. No row
bounds it, because the specification leaves the absolute current untrimmed.

Margins
-------

The worst figure of each gating row over the three corners of the CI run and the four
crossings, and its distance from the limit. Rows of the typical corner are judged at tt alone,
and the match rows at tt with 30 samples. The model, controller and flow rows come from the CI
run of commit 0fa54ab. The model bench runs at the three corners alone, and the READY rows at
the crossings are in the README (Controller). The two stretch rows keep margin too: compliance
reads 0.48% at ss_cold against 2%, and ratio_sigma 0.80% (1.06% with 300 samples) against 3%.

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
     - limit
     - margin
   * - iout_hi_typ, iout_lo_typ
     - 12.01, 2.059 uA
     - tt
     - 12 uA and 2.06 uA within 2%
     - 0.23 uA and 0.040 uA to the nearer limit
   * - iout_hi
     - 13.36 uA, 10.85 uA
     - x_ss_bcs_cold, x_ff_wcs_hot
     - 10.2 uA to 13.8 uA
     - 0.44 uA, 0.65 uA
   * - iout_lo
     - 2.297 uA, 1.849 uA
     - x_ss_bcs_cold, x_ff_wcs_hot
     - 1.751 uA to 2.369 uA
     - 0.072 uA, 0.098 uA
   * - range_ratio
     - 5.8670, 5.8167
     - x_ff_wcs_hot, x_ss_bcs_cold
     - 5.7459 to 5.9205
     - 0.054, 0.071 (0.9% and 1.2% of 35/6)
   * - ea_gain_hi, ea_gain_lo
     - 79.7 dB, 78.7 dB
     - x_fast_hot_low
     - 66 dB
     - 13.7 dB, 12.7 dB
   * - ea_offset_hi, ea_offset_lo
     - 0.019 mV, 0.003 mV
     - x_fast_hot_low
     - 0.25 mV
     - 0.23 mV
   * - ripple_hi, ripple_lo
     - 0.16%, 0.40%
     - ss_cold, x_ss_bcs_cold
     - 2%
     - 1.84%, 1.60%
   * - out_match
     - 0.42% (0.44% with 300 samples)
     - tt
     - 1%
     - 0.58%
   * - pm_ea_hi, pm_ea_lo
     - 86.3, 72.8 deg
     - x_fast_hot_low, x_ss_bcs_cold
     - 55 deg
     - 31 deg, 18 deg
   * - pm_fvf_hi, pm_fvf_lo
     - 78.5, 81.1 deg
     - ss_cold
     - 55 deg
     - 23 deg, 26 deg
   * - settle_hi, settle_lo
     - 1.26 us, 1.20 us
     - ss_cold
     - 2 us
     - 0.74 us, 0.80 us
   * - bias_start_en, ramp_settle
     - 0.27 us, 0.32 us
     - x_slow_cold, x_ff_wcs_hot
     - 2 us
     - 1.73 us, 1.68 us
   * - line_hi, line_lo
     - 0.285%, 0.279%
     - x_ff_wcs_hot, ff_hot
     - 1%
     - 0.72%
   * - idd_hi_typ
     - 223 uA
     - tt
     - 300 uA
     - 77 uA
   * - range_settle_down, range_settle_up
     - 0.54 us, 0.67 us
     - x_ff_wcs_hot
     - 2 us
     - 1.46 us, 1.33 us
   * - lu_b_tnet, lu_b_ea
     - 0 um, 13.85 um
     - layout
     - 20 um
     - 20 um, 6.15 um
   * - wide_space_tnet, wide_space_ea
     - 0.12 um, 0.265 um
     - layout
     - no negative margin
     - 0.12 um, 0.265 um
   * - model_hi, model_lo
     - 0.108%, 0.353%
     - ss_cold, ff_hot
     - 2%
     - 1.89%, 1.65%
   * - ready_after_settle_hi, ready_after_settle_lo
     - 0.678 us, 0.741 us
     - ss_cold
     - READY after the 1% settling
     - 0.678 us, 0.741 us
   * - ctrl_bench, ctrl_reset
     - 0 failures, 0 unknown outputs
     - RTL
     - none
     - none left
   * - flow_drc
     - 0 violations
     - routed controller
     - none
     - none left
   * - flow_setup_slow, flow_setup_fast
     - 1.73 ns, 1.89 ns
     - routed controller
     - no negative slack
     - 1.73 ns, 1.89 ns
   * - flow_hold_slow, flow_hold_fast
     - 0.454 ns, 0.162 ns
     - routed controller
     - no negative slack
     - 0.454 ns, 0.162 ns

The untrimmed current rows are the nearest to their limits, because the rppd sheet resistance
moves about 10% at its corners. The range ratio uses at most 0.58% of its 1.5% band.
