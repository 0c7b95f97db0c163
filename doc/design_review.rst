Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding
below came with a worked failing case. The table keeps the case, its severity, the fix we carry
and the test or run that covers it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The B-VC shunt stays wired in high range, so the output resistance at B is
       R_u || 4.8 R_u = 1.15 kohm. The error gain is 29 in both ranges, not 5 and 29, and the
       plan's crossover shift between ranges was wrong.
     - stability and ratio budgets wrong
     - Corrected network table; ratio error is 29 (e_hi - e_lo) / 0.4 V; one crossover target
       for both ranges.
     - ``tnet`` bench (R_T and R_out in both ranges next to the node analysis);
       ``loop`` bench in both ranges.
   * - DR2
     - VC carries 48 to 58 uA, so 1 ohm between the amplifier's INN tap and the shunt junction
       moves the output by 0.35%. One via fails iout_hi_typ.
     - blocks iout and ratio rows
     - Separate force and sense straps on VC, B and C, leaving the unit terminals apart
       (``gd_tnet`` as drawn, see FR7).
     - ``dc`` rows with the extracted network; LVS of ``gd_tnet`` in its own configuration.
   * - DR3
     - A decoupling capacitor on G large enough to hold 2 mV of supply ripple puts the G pole
       at 4 MHz or below.
     - EA stability impossible
     - G is not decoupled. P0 and P1 share G, VDD and PCAS and rectify alike.
     - ``ripple`` and ``loop`` rows at every corner.
   * - DR4
     - The amplifier's second-stage gate follows G's ripple through Cc. In weak inversion at
       ss_cold its mean current rises 38%, a 1.4% output shift.
     - risk to ripple rows
     - Second stage in strong inversion. The first cut reached 0.22 V of overdrive at tt and
       0.16 V at ss_cold (amplifier block deck on the schematic, outside CI). The FR2 amplifier
       has 0.20 V at tt and 0.14 V at ss_cold (Vgs - Vth of MN3S at the ea bench's operating
       point, schematic), and the amplifier with the halved offset 0.21 V and 0.12 V (our own
       deck of gd_ea into the pass pair, schematic).
     - ``ripple`` rows at ss_cold (0.29% and 0.38% with the core extracted, signoff run of
       commit 3051c3e, against 0.16% and 0.35% before).
   * - DR5
     - G moves 240 mV over the supply range. At 66 dB the input error changes by 60 to 120 uV,
       0.44% to 0.87% of output current.
     - risk to line rows at ff_hot
     - Amplifier target 75 dB at ff_hot; buffer at least 48 dB to its gate node. The first cut
       amplifier gave 68.4 dB (high range) and 67.8 dB (low range) at ff_hot, short of the target.
       The FR2 amplifier gives 81.2 dB and 79.1 dB there, and line_hi reads 0.24% (loop and
       line benches of the CI run).
     - ``line`` and ``loop`` gain rows at ff_hot.
   * - DR6
     - A weak-inversion pass device at ff_hot puts G within 80 mV of VDD in low range, the
       amplifier load goes into triode and the gain collapses.
     - blocks low-range rows at ff_hot
     - P0 and P1 4u/1u in strong inversion.
     - ``loop`` gain_ea_lo and ``dc`` verr_lo at ff_hot; ``dc`` prints VDD - V(G) in each
       range (ghead_hi_mv, ghead_lo_mv).
   * - DR7
     - With the pair's drain driving the shunt gate, that node cannot rise above about
       0.63 V, while the shunt needs about 0.95 V.
     - risk to iout, line and ratio rows
     - Folded buffer in ``gd_fvf``.
     - ``fvf`` bench (VC - VREF with the network as load, both ranges, every corner);
       ``line`` rows.
   * - DR8
     - A MIM on VC compensated as the high-impedance node costs about 0.13 us per pF at
       enable.
     - risk to settling and buffer stability
     - No MIM on VC; compensation at the shunt gate node.
     - ``startup`` rows at ss_cold; ``loop`` pm_fvf rows.
   * - DR9
     - Output devices sized for matching put 2 to 5 pF on the mirror gate, which 2.06 uA
       charges slowly.
     - risk to settle_lo at ss_cold
     - Copy branch at k = 2 into the mirror input. Since FR1 the bias-leg copy returns to the
       same bottom node, so three units carry three copies' current.
     - ``startup`` settle_lo at ss_cold; ``match`` dout.
   * - DR10
     - A lane load that sets 0.5 V at tt gives 0.30 V at ss_cold and 1.08 V, below the mirror's
       compliance.
     - risk to line and matching at ss_cold
     - Bench lanes specified by pin voltage: 100u/0.5u diode PMOS, 0.56 V at 12 uA at ss_cold
       and 1.08 V.
     - ``line`` rows at ss_cold; ``compliance`` bench.
   * - DR11
     - If the pass current overshoots five times, VC floats up and the amplifier pair starves.
     - risk to start-up after a supply ramp
     - Strong-inversion pass, a small NB sink on VC, G held at VDD until BIASOK.
     - ``startup`` ramp_settle at every corner.
   * - DR12
     - Kit-cell logic at 156 MHz in every transient puts CI far past 30 minutes.
     - CI time budget impossible
     - 25 MHz controller clock, controller only in ``dc``, mismatch at the typical corner only.
     - The wall time printed by ``.ci/run``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2.1
     - No transistor run timed settling after a range change. Going from 12 uA to 2.06 uA
       needs about 6.2 time constants to 1%, and READY counts a fixed time.
     - READY could mark a wrong current as valid
     - ``rangestep`` bench: RANGE steps both ways on the whole circuit at every corner, held
       to 2 us by our own rows range_settle_down and range_settle_up. The controller's READY
       count (96 cycles, 1.92 us at 50 MHz) covers the worst range change over the corners
       and crossings (0.672 us), and the model's range-change time constant is fitted to the
       worse of the two range changes at each corner.
     - ``rangestep`` bench; the ``ctrl`` bench, whose READY_UNSETTLED check follows the
       model with the slowest corner's parameters through both range changes (README,
       Controller). On the transistors READY is checked after enable only (rows
       ready_after_settle_hi and ready_after_settle_lo of the ``dc`` bench).

Review of the first circuit
---------------------------

The first circuit met every row at the three corners, and was then reviewed in the same way
with its simulated failing cases. The figures in the last column come from the CI run of the
README (lock corners, gd_tnet and gd_ea extracted, the other blocks schematic) and from the
``make crossings`` and ``make mismatch`` runs recorded in doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FR1
     - The stacked-diode mirror input put ICOPY two gate voltages above ground. At ss with bcs
       passives, -40 C and 1.08 V the copy cascode kept 64 mV of Vsd, range_ratio read 5.699
       and line_hi 1.9%.
     - blocks range_ratio and line at a crossing
     - Wide-swing mirror. Three bottom units take the copy current through an 8.8 kohm rppd
       level shift, so the input sits one gate voltage above ground. A third pass copy (IBIAS)
       feeds the cascode diode, whose source returns to the bottom node, so the cascode bias
       follows the range. The dc bench prints the copy cascode's Vsd in each range.
     - dc: copy cascode Vsd in high and low range 0.42 V and 0.52 V at tt, 0.39 V and 0.47 V
       at ss_cold, 0.39 V and 0.54 V at ff_hot, 0.35 V and 0.43 V at the passives crossing, and
       0.19 V at worst (fast, hot, 1.08 V, high range). Rows range_ratio_bcs (5.8167)
       and line_hi_bcs (0.200%) in signoff/passives.toml.
   * - FR2
     - gain_ea_lo 67.8 dB at ff_hot against the 75 dB target on which the line and ratio
       budgets rest.
     - thin margin on the gain rows
     - Self-cascode input pair and mirror load, and a second stage made of the mirror's own
       unit, so its systematic offset stays small. Since the random offset was halved, the
       second stage repeats a short unit of its own (MR1), which sets its load current, so the
       long load does not load its input (doc/design_failures.rst, random offset). The folded cascode that was tried gave the
       gain but 0.2 mV to 0.4 mV of offset at ff_hot. At ss_cold the tail keeps only 15 mV of
       Vds above saturation (ea bench operating point, schematic), and the gain there is still
       91 dB.
     - loop: at least 75.0 dB at every corner (ff_hot low range, core extracted, signoff run
       of commit 3051c3e) and 75.7 dB at every crossing (fast, hot, 1.08 V, loop bench of the same commit). gd_ea alone, extracted,
       into the pass pair: 77.6 dB at ff_hot (signoff/gd_ea.toml).
   * - FR3
     - range_ratio -1.2% at ss_cold, and the mirror alone +1.29% in low range at ff_hot with
       an ideal input.
     - thin margin on range_ratio
     - The FR1 mirror, with its cascodes and bottoms as series stacks of four (the kit's
       devices move their current with drain voltage even at 9.2 um), and gate clamps of
       0.3u/0.13u in place of 1u/0.5u devices that leaked 28 nA at ff_hot. The mirror's own
       low-range error at ff_hot is +0.56%, not zero. The rest is the drain-voltage difference
       between the outputs and the input units at ff_hot, and the bias copy's cascode has no
       room at ss_cold to narrow it.
     - range_ratio 5.8321, 5.8199 and 5.8562 at tt, ss_cold and ff_hot (-0.02%, -0.23%,
       +0.39%) and -0.28% to +0.58% at the crossings. Mirror bench, ideal input: ratio error
       +0.20% at ff_hot.
   * - FR4
     - settle_hi 1.65 us at ss_cold on the schematic, before the drawn core adds capacitance.
     - thin margin on the settle rows
     - Miller capacitor 0.73 pF (was 1.35 pF), made possible by the smaller second stage, whose
       higher second pole keeps the margin. The nulling resistor went from 25 kohm to 52 kohm
       with the longer load of the halved offset.
     - startup with the core extracted (signoff run of commit 3051c3e): settle_hi 1.03, 1.40
       and 0.90 us, settle_lo 1.04, 1.48 and 0.77 us at tt, ss_cold and ff_hot.
   * - FR5
     - gd_ea.sch was a grid of devices joined by labels, written by tools/mksch.py from a
       device list.
     - schematics cannot be read at a design review
     - Every leaf's .sch is drawn by hand in signal flow with a size note beside each device.
       tools/mksch.py and the .cell files are gone, and the faults patch the .sch.
     - Netlists of gd_rsw, gd_fvf and gd_bias built from the last written schematics and from
       the drawings, sorted, are identical (run once, recorded in the commit message). gd_tnet,
       gd_ea, gd_pass and gd_mirror were redesigned by FR1 to FR4 and FR7.
   * - FR6
     - goalder_open in the loop bench repeated goalder and goalder_core line by line, so the
       stability rows could judge a stale circuit.
     - stability rows can judge a stale copy
     - tools/loop_copy.py compares goalder_open with goalder and the inlined goalder_core
       instance for instance, the opened pairs GX/GY and VX/VY each mapping to one net.
     - tests/test_loop_copy.py (a matching copy, a changed value, swapped pins, opened nets,
       missing and extra instances, missing or garbled input) and the project files in the same
       test run: 0 differences.
   * - FR7
     - The six 0.5 ohm Kelvin-link estimates were plain resistors, which a drawn cell's
       schematic cannot hold, and the extraction is capacitance only.
     - blocks drawing gd_tnet
     - One port per node (D, VC, B, C). Each Kelvin node has a force strap and a separate
       sense strap leaving one unit's head, both labelled with the node's name, so LVS sees
       one net per node and no ideal element. The split into force and sense users is made by
       routing at the level above, where the same net goes to the force and sense pins of
       gd_fvf and gd_rsw. The strap resistance is not simulated, because the extraction is
       capacitance only. The 'tool:' row on Rparasitic went with the link resistors.
     - LVS of gd_tnet in signoff/gd_tnet.toml (64 devices and 12 ports since the trim), and its shunt-tap fault
       caught by LVS and by the rt_ratio row.
   * - FR8
     - Compliance 2.12% at ss_cold against the 2% stretch goal, because the output cascodes'
       gate sat two gate voltages above ground.
     - stretch goal missed
     - The FR1 wide-swing output cascodes.
     - compliance 0.48% at ss_cold (met, core extracted, CI run of commit 0fa54ab). The same
       bench reads 1.74% at tt and 7.17% at ff_hot on the schematic (``make datasheet``),
       where the specification sets no limit.

Review of the signed-off circuit and of the trim plan
-----------------------------------------------------

After sign-off the circuit was rerun outside its corners and its plan for a trim was reviewed
against its budgets. The findings SR1 to SR7 are what a user of the IP would still meet, and T1
to T5 are faults in the first trim plan. SR2 to SR4 are taken up by later steps of the plan and
are listed with the step that covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SR1
     - The amplifier's random offset, about 1 mV sigma, appears across the network's output
       resistance (1/29 of R_T), so the 300-sample run spread the high-range current with a
       sigma of 7.0%, and the rppd corners add -9% to +11%.
     - absolute current unknown to about 30% per die
     - A 7-bit trim of the A-VC shunt (gd_tnet's trim bank, gd_trim's switches), binary in
       conductance from 0.6 to 1.394 per R_u, with the untrimmed network at the middle code
       64. The amplifier's offset contributors were found one device group at a time and the
       dominant ones enlarged (see the offset table in the README).
     - trim bench rows trim_27c, trim_hi, trim_lo, trim_sigma, trim_step_max, trim_step_min,
       trim_reach and trim_checks; abs_sigma on the match bench.
   * - SR2
     - 50 mV of supply sine at 4 MHz moves the output current by 24% peak to peak at tt,
       because G does not follow VDD above the amplifier loop's bandwidth.
     - output follows supply ripple near the loop crossover
     - Planned as the step after every leaf is drawn: G made to follow VDD above the loop's
       bandwidth under the same Miller compensation, with a supply-rejection row of our own.
     - The datasheet's rejection curve (``make datasheet``) until that step.
   * - SR3
     - Five of seven leaves are simulated from schematics with wire-load estimates, and there
       is no macro view.
     - matching and copy ratio rest on undrawn blocks
     - Every leaf drawn by its own Magic Tcl script with the matching it needs and signed off
       alone. gd_mirror, gd_pass, gd_fvf, gd_trim and gd_rsw join gd_tnet and gd_ea as
       extracted in the whole circuit; gd_bias is drawn but open on its start-up time at
       ss_cold. The macro view is the step after supply rejection.
     - signoff/gd_mirror.toml, gd_pass.toml, gd_fvf.toml, gd_trim.toml, gd_rsw.toml and
       gd_bias.toml, the rules rows of every drawn cell, and signoff/pending for gd_bias.
   * - SR4
     - The metal that a Kelvin junction shares with its sense strap is not in any simulation,
       because the extraction is capacitance only.
     - an unmeasured error of up to 0.35% per ohm
     - tools/kelvin.py solves the Metal2, Via1 and Metal1 of each junction from the GDS for the
       sense potential per ampere of force current and multiplies it by the junction's highest
       current and the network's error gain. The first drawing shared the head pad's Via1 cuts
       (0.758%); each sense strap now has its own pad and cut, and the figure is 0.0001%.
     - kelvin_err (at most 0.1%) on the kelvin bench; tests/test_kelvin.py.
   * - SR5
     - The README called gd_fvf a folded voltage follower.
     - naming
     - gd_fvf is a flipped voltage follower whose follower device is replaced by an amplifier
       pair (a folded PMOS pair), as the README and datasheet now say.
     - README, first paragraphs; datasheet, introduction.
   * - SR6
     - ff transistors, -40 C, 1.32 V: buffer phase margin 54.6 deg, crossing over at 24.5 MHz
       into the amplifier loop's closed-loop peak.
     - misses a row
     - gd_fvf's RZ 4.7 to 2.1 kohm, crossover 11.8 MHz.
     - signoff/fast_cold.toml.
   * - SR7
     - Pins at 0.40 V and 125 C give a range ratio of 5.726, and a 5 MHz clock a settling of
       2.12 us from the EN pin.
     - datasheet too wide
     - Pin minimum 0.425 V, CLK minimum 10 MHz.
     - Datasheet's operating conditions.
   * - T1
     - A Kelvin tap on the first shunt cannot trim, because INN and gd_fvf's sense are one net
       and the B-VC shunt's top moves with the tap. High-value parallel branches cannot give the
       reach.
     - neither switch arrangement in the plan can trim
     - Conductance-weighted parallel branches from VC to A, each switch in series with its own
       branch at its A end, where it has 70 mV more gate drive than at VC. Each switch is sized
       with its branch (1.25u to 80u at 0.13u) and budgeted at 2% of its branch at most.
     - trimsw bench and its row trim_switch; the locked line and range_ratio rows run at the
       middle code with the switch in place.
   * - T2
     - Trimming the B-VC shunt along with the first moves the ratio by tens of percent.
     - breaks range_ratio
     - The B-VC shunt stays one fixed unit.
     - range_ratio_ends at codes 0 and 127 at every corner.
   * - T3
     - A code linear in t puts code 0 near t = 0.47, where the ratio fails at ff_hot, and a
       step check over the carries alone misses its 1.43% end step.
     - range_ratio at code 0, unseen by the step check
     - The code is linear in conductance, G = 0.6 + code / 160, so t runs from 1.667 to
       0.717. The steps are judged at both ends and at every carry.
     - trim_step_max and trim_step_min at every corner; range_ratio_ends; the planted fault
       tests/faults/trim_msb_switch.patch.
   * - T4
     - A search on reset operating points can land in a false state of the self-biased loops
       and throw the code half its range away.
     - a wrong code, silently
     - Every evaluation is a 3 us transient after enable, averaged over its last 0.5 us, and
       is checked for its pass current against 0.4 V / R_T(code), its VC and its G headroom.
       The chosen code's neighbours must bracket the target, or the bench prints no figure.
     - trim_checks and trim_sweep_checks at every corner; tests/test_trim_bench.py.
   * - T5
     - The fine bits as whole units would need about 165 units, more rppd than the single
       resistor the T-network avoids.
     - fine bits cannot be built as units
     - T6, T5 and the fixed part are whole units in the common-centroid array (16 units). T4 to
       T0 are chains of 1 to 16 strips of 10 R_u (rppd 0.5u x 27.05u) in an array of their own
       beside it, so a strip's weight error moves only its own bit.
     - LVS and rt_ratio of gd_tnet in signoff/gd_tnet.toml; trim_step_max and trim_step_min.
