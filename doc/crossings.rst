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
   * - x_fast_cold
     - ff
     - bcs
     - -40 C
     - 1.32 V
   * - x_fast_cold_low
     - ff
     - bcs
     - -40 C
     - 1.08 V
   * - x_ff_wcs_cold
     - ff
     - wcs
     - -40 C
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

Amplifier with the halved offset
--------------------------------

The amplifier was then resized to halve its random offset (doc/design_failures.rst). The
whole-circuit benches that it bears on ran again at each crossing on commit 3051c3e, with
gd_tnet and gd_ea extracted and the other blocks from their schematics:
``signoff sim signoff/crossings/crossings.toml loop dc startup rangestep --corner CROSSING -j 2``
and ``... line ripple ...`` in a second pass. The block benches and the compliance bench were
not run again at the crossings. No row is missed at any crossing, apart from the typical-corner
rows noted above.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - x_slow_cold
     - x_fast_hot_low
     - x_ss_bcs_cold
     - x_ff_wcs_hot
   * - iout_hi, iout_lo, uA
     - dc
     - 12.068, 2.0740
     - 13.143, 2.2571
     - 13.364, 2.2975
     - 10.860, 1.8513
   * - range_ratio (35/6 = 5.8333)
     - dc
     - 5.8188 (-0.25%)
     - 5.8228 (-0.18%)
     - 5.8169 (-0.28%)
     - 5.8663 (+0.57%)
   * - amplifier input error hi, lo, mV
     - dc
     - 0.0041, 0.0001
     - 0.0053, 0.0250
     - 0.0046, 0.0001
     - 0.0000, 0.0171
   * - supply current, high range, uA
     - dc
     - 205.2
     - 284.8
     - 228.7
     - 234.5
   * - amplifier gain hi, lo, dB
     - loop
     - 91.4, 92.4
     - 77.1, 75.7
     - 90.8, 91.9
     - 82.2, 79.4
   * - amplifier phase margin hi, lo, deg
     - loop
     - 88.6, 72.6
     - 84.6, 71.6
     - 85.2, 69.3
     - 91.8, 80.5
   * - buffer phase margin hi, lo, deg
     - loop
     - 72.9, 80.8
     - 83.4, 94.3
     - 72.9, 81.5
     - 74.8, 88.7
   * - settle_hi, settle_lo, us
     - startup
     - 1.281, 1.416
     - 0.929, 0.789
     - 1.166, 1.291
     - 1.172, 1.047
   * - bias_start_en, ramp_settle, us
     - startup
     - 0.267, 0.168
     - 0.149, 0.178
     - 0.265, 0.113
     - 0.172, 0.333
   * - range_settle_down, range_settle_up, us
     - rangestep
     - 0.378, 0.495
     - 0.457, 0.533
     - 0.330, 0.418
     - 0.580, 0.716
   * - ready_margin_hi_us, ready_margin_lo_us
     - dc
     - 0.660, 0.524
     - 1.011, 1.151
     - 0.770, 0.648
     - 0.770, 0.894
   * - line_hi, line_lo, %
     - line
     - 0.175, 0.031
     - 0.240, 0.263
     - 0.201, 0.035
     - 0.285, 0.268
   * - ripple_hi, ripple_lo, %
     - ripple
     - 0.266, 0.388
     - 0.139, 0.222
     - 0.239, 0.396
     - 0.064, 0.096

Every amplifier gain is at least 75.7 dB and every amplifier phase margin at least 69.3 degrees
at the crossings, and the buffer's at least 72.9 degrees.

Fast transistors at -40 C
-------------------------

Fast transistors at -40 C give both loops their highest gain, and the first four crossings
have none. The loop bench alone ran at the three fast and cold crossings with gd_fvf's RZ at
2.1 kohm and every leaf but gd_bias extracted, at code 64 and at both end codes
(``signoff sim signoff/crossings/crossings.toml loop --corner CROSSING``). x_fast_cold is also
the corner of signoff/fast_cold.toml, which CI runs. The other benches were not run there.

.. list-table::
   :header-rows: 1

   * - figure, at codes 64 / 0 / 127
     - x_fast_cold
     - x_fast_cold_low
     - x_ff_wcs_cold
   * - buffer phase margin hi, deg
     - 78.2 / 76.6 / 78.5
     - 79.0 / 77.3 / 79.2
     - 85.0 / 83.0 / 85.5
   * - buffer phase margin lo, deg
     - 74.5 / 73.0 / 74.8
     - 75.2 / 73.8 / 75.6
     - 82.4 / 81.1 / 82.6
   * - amplifier phase margin hi, deg
     - 86.7 / 83.5 / 88.6
     - 85.8 / 82.5 / 87.7
     - 93.8 / 90.6 / 95.5
   * - amplifier phase margin lo, deg
     - 71.3 / 65.7 / 74.1
     - 70.1 / 64.9 / 73.0
     - 76.6 / 66.0 / 80.6
   * - amplifier gain hi, lo, dB, code 64
     - 94.4, 93.6
     - 92.4, 92.4
     - 95.6, 94.8

Before RZ was cut from 4.7 kohm, the buffer read 54.6 deg in high range at x_fast_cold and
48.7 deg at code 0 (doc/design_failures.rst).

Mismatch
--------

``make mismatch`` runs ``signoff sim signoff/goalder.toml match --corner tt --samples 300`` at
tt, with the drawn core extracted and the other blocks from their schematics. CI keeps the
specification's 30 samples. The figures below come from the same command with ``-j 2`` on
commit 3051c3e, whose circuit has the amplifier with the halved offset, and from the 30-sample
run ``signoff sim signoff/goalder.toml match --corner tt`` on the same commit. The 300 samples
took 12.8 minutes on 2 jobs.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
     - sigma, 300 samples
     - range over the samples
     - sigma, 30 samples
   * - IOUT1 - IOUT2 over their mean, high range
     - out_match
     - 1%
     - 0.476%
     - -1.491% to +1.190%
     - 0.401%
   * - range-ratio error from 35/6
     - ratio_sigma
     - 3% (stretch)
     - 1.050%
     - -2.869% to +3.424%
     - 0.881%
   * - high-range current, error from 12 uA
     - abs_sigma
     - 4%
     - 2.587%
     - -9.40% to +8.45%
     - 3.019%

Mismatch also moves the absolute current, mostly through the amplifier's input offset. That
offset appears across the network's output resistance, 1/29 of its transresistance in either
range, so 1 mV of it moves the outputs by 7.25%. The specification leaves the absolute current
untrimmed. Our own row abs_sigma holds its spread, because the network's trim can cover four
sigma of it only while the sigma stays near 3.5% or below. Before the amplifier was resized
(commit 0fa54ab, same command with 6 jobs) the 300 samples gave 0.440%, 1.057% and 7.0% (38.2 uA
to 57.3 uA for the four outputs together).

Mismatch shares
~~~~~~~~~~~~~~~

``make offset`` takes the deck and cells of one schematic sample of the match bench and reruns
them with ``mm_ok=0`` on every kit device but one group, for seeds 1 to 30
(tools/offset_shares.py). It prints each group's sigma of abs_err_hi_pct, the loop's input
error V(B) - V(VC) in high range, which with mismatch in the amplifier alone is its
input-referred offset, and the whole with every device mismatched. The groups' sigmas add in
root sum of squares to the whole within the sampling error of 30 seeds. Every figure below is
from the schematic.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - before, %
     - after, %
     - loop error before, mV
     - loop error after, mV
   * - ea_pair
     - MP1S, MP2S, MP1D, MP2D
     - 3.445
     - 2.324
     - 0.475
     - 0.320
   * - ea_load
     - MN1S, MN2S, MN1D, MN2D
     - 4.710
     - 1.262
     - 0.649
     - 0.174
   * - ea_rest
     - the rest of gd_ea
     - 0.058
     - 0.039
     - 0.008
     - 0.005
   * - pass_copies
     - MP0, MP1A, MP1B, MP2
     - 0.849
     - 0.850
     - 0
     - 0
   * - pass_cascodes
     - MC0, MC1A, MC1B, MC2
     - 0.019
     - 0.019
     - 0
     - 0
   * - mirror
     - gd_mirror
     - 0.287
     - 0.287
     - 0
     - 0
   * - fvf_pair
     - MPA, MPB
     - 0.096
     - 0.096
     - 0
     - 0
   * - fvf_rest
     - the rest of gd_fvf
     - 0.620
     - 0.620
     - 0
     - 0
   * - bias
     - gd_bias
     - 0.005
     - 0.005
     - 0
     - 0
   * - rsw
     - gd_rsw
     - 0.000
     - 0.000
     - 0
     - 0
   * - tnet
     - gd_tnet
     - 0.377
     - 0.377
     - 0
     - 0
   * - lanes
     - the bench's lane loads
     - 0.000
     - 0.000
     - 0
     - 0
   * - all
     - every device
     - 4.895
     - 1.891
     - 0.675
     - 0.255
   * - root sum of squares
     - the groups above
     - 5.949
     - 2.887
     -
     -

"Before" is commit 1211b3f and "after" commit 3051c3e. The groups share their seeds, so their
sigmas move together, and the 30-seed whole lies below their sum (ratio 1.22 before, 1.53
after, against a band of 1.75). Thirty seeds leave each sigma about 13% uncertain. The
amplifier alone, in our own deck of gd_ea into the pass pair over 200 seeds, gives these
input-referred offsets (schematic):

.. list-table::
   :header-rows: 1

   * - devices
     - before, mV
     - after, mV
   * - pair source halves
     - 0.320
     - 0.220
   * - pair drain halves
     - 0.155
     - 0.098
   * - load source halves
     - 0.816
     - 0.202
   * - load drain halves
     - 0.140
     - 0.059
   * - every amplifier device
     - 0.975
     - 0.368

With the amplifier at 0.37 mV, the copy ratio of gd_pass and the buffer's folding devices are
the next shares (0.85% and 0.62% of current). Enlarging P0 and its copies was not needed to
meet abs_sigma, so gd_pass is unchanged.

Margins
-------

The worst figure of each gating row over the three corners and the four crossings, and its
distance from the limit, for the amplifier with the halved offset. The corners come from
``signoff run -j 2`` on commit 3051c3e and the crossings from the runs above. Rows of the
typical corner are judged at tt alone, and the match rows at tt with 30 samples. The model
bench runs at the three corners alone. The controller and flow rows are not changed by the
amplifier. The two stretch rows keep margin too: compliance reads 0.48% at ss_cold against 2%,
and ratio_sigma 0.88% (1.05% with 300 samples) against 3%.

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
     - limit
     - margin
   * - iout_hi_typ, iout_lo_typ
     - 12.01, 2.060 uA
     - tt
     - 12 uA and 2.06 uA within 2%
     - 0.23 uA and 0.041 uA to the nearer limit
   * - iout_hi
     - 13.36 uA, 10.86 uA
     - x_ss_bcs_cold, x_ff_wcs_hot
     - 10.2 uA to 13.8 uA
     - 0.44 uA, 0.66 uA
   * - iout_lo
     - 2.298 uA, 1.851 uA
     - x_ss_bcs_cold, x_ff_wcs_hot
     - 1.751 uA to 2.369 uA
     - 0.071 uA, 0.100 uA
   * - range_ratio
     - 5.8663, 5.8169
     - x_ff_wcs_hot, x_ss_bcs_cold
     - 5.7459 to 5.9205
     - 0.054, 0.071 (0.9% and 1.2% of 35/6)
   * - ea_gain_hi, ea_gain_lo
     - 77.1 dB, 75.0 dB
     - x_fast_hot_low, ff_hot
     - 66 dB
     - 11.1 dB, 9.0 dB
   * - ea_offset_hi, ea_offset_lo
     - 0.005 mV, 0.026 mV
     - x_fast_hot_low, ff_hot
     - 0.25 mV
     - 0.22 mV
   * - ripple_hi, ripple_lo
     - 0.29%, 0.40%
     - ss_cold, x_ss_bcs_cold
     - 2%
     - 1.71%, 1.60%
   * - out_match
     - 0.40% (0.48% with 300 samples)
     - tt
     - 1%
     - 0.60%
   * - abs_sigma
     - 3.02% (2.59% with 300 samples)
     - tt
     - 4%
     - 0.98%
   * - pm_ea_hi, pm_ea_lo
     - 84.6, 69.3 deg
     - x_fast_hot_low, x_ss_bcs_cold
     - 55 deg
     - 30 deg, 14 deg
   * - pm_fvf_hi, pm_fvf_lo
     - 69.6, 79.8 deg
     - tt, ss_cold
     - 55 deg
     - 15 deg, 25 deg
   * - settle_hi, settle_lo
     - 1.40 us, 1.48 us
     - ss_cold
     - 2 us
     - 0.60 us, 0.52 us
   * - bias_start_en, ramp_settle
     - 0.27 us, 0.33 us
     - ss_cold, x_ff_wcs_hot
     - 2 us
     - 1.73 us, 1.67 us
   * - line_hi, line_lo
     - 0.285%, 0.268%
     - x_ff_wcs_hot
     - 1%
     - 0.72%
   * - idd_hi_typ
     - 232 uA
     - tt
     - 300 uA
     - 68 uA
   * - range_settle_down, range_settle_up
     - 0.58 us, 0.72 us
     - x_ff_wcs_hot
     - 2 us
     - 1.42 us, 1.28 us
   * - lu_b_tnet, lu_b_ea
     - 0 um, 14.32 um
     - layout
     - 20 um
     - 20 um, 5.68 um
   * - wide_space_tnet, wide_space_ea
     - 0.12 um, 0.265 um
     - layout
     - no negative margin
     - 0.12 um, 0.265 um
   * - model_hi, model_lo
     - 0.107%, 0.351%
     - ss_cold, ff_hot
     - 2%
     - 1.89%, 1.65%
   * - ready_after_settle_hi, ready_after_settle_lo
     - 0.534 us, 0.462 us
     - ss_cold
     - READY after the 1% settling
     - 0.534 us, 0.462 us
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
moves about 10% at its corners. The range ratio uses at most 0.57% of its 1.5% band.

Margins of the present circuit
------------------------------

The table above is that of commit 3051c3e. On the present circuit (gd_fvf's RZ at 2.1 kohm,
every leaf but gd_bias extracted) the rows nearest their limits in the fresh-clone CI run of
commit f9ea66d, over tt, ss_cold, ff_hot, the passives crossing and the fast and cold crossing,
are these. The four crossings of the first table were not rerun on this circuit, and the three
fast and cold crossings ran the loop bench alone (section above).

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - at
     - limit
     - margin
   * - range_ratio_ends
     - 5.7594
     - ss_cold, code 0
     - 5.7459 to 5.9205
     - 0.0135 (0.23%)
   * - range_ratio, range_ratio_bcs
     - 5.8266, 5.8232
     - ss_cold, ss_bcs_cold
     - 5.7459 to 5.9205
     - 1.4%, 1.3%
   * - iout_hi_typ, iout_lo_typ
     - 12.017 uA, 2.0614 uA
     - tt
     - 2% of nominal
     - 1.9%, 1.9%
   * - iout_hi, iout_lo
     - 13.145 uA, 2.2514 uA
     - ff_hot
     - 13.8 uA, 2.369 uA
     - 0.655 uA, 0.118 uA
   * - trim_reach
     - 3.41%
     - ff_hot
     - at least 3.3%
     - 0.11%
   * - abs_sigma
     - 3.06%
     - tt, 30 samples
     - 3.3%
     - 0.24%
   * - ea_gain_lo_ends, ea_gain_hi_ends
     - 73.7 dB, 77.6 dB
     - ff_hot
     - 66 dB
     - 7.7 dB, 11.6 dB
   * - settle_lo, settle_hi
     - 1.527 us, 1.392 us
     - ss_cold
     - 2 us
     - 0.47 us, 0.61 us
   * - ready_after_settle_lo
     - 0.411 us
     - ss_cold
     - at least 0
     - 0.411 us
   * - pm_ea_lo_ends
     - 68.3 deg
     - ss_cold, code 0
     - 55 deg
     - 13.3 deg
   * - pm_fvf_lo_ends_fast_cold
     - 73.0 deg
     - ff, bcs, -40 C, 1.32 V, code 0
     - 55 deg
     - 18.0 deg

At the three fast and cold crossings the amplifier loop's margin falls to 64.9 deg in low range
at code 0 (x_fast_cold_low), 9.9 deg above its limit. The same loop's gain margin, which no row
bounds, is lowest at x_ff_wcs_cold, 1.9 dB in low range at code 0 (doc/design_failures.rst).
