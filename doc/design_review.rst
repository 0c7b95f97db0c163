Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding
below came with a worked failing case. The table keeps the case, its severity, the fix we carry
and the test or run that covers it. Where the covering run is not built yet, the step that adds
it is named and the item stands in ``signoff/pending``.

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
     - Second stage in strong inversion. The first cut reaches 0.22 V of overdrive at tt and
       0.16 V at ss_cold (amplifier block deck on the schematic, outside CI).
     - ``ripple`` rows at ss_cold.
   * - DR5
     - G moves 240 mV over the supply range. At 66 dB the input error changes by 60 to 120 uV,
       0.44% to 0.87% of output current.
     - risk to line rows at ff_hot
     - Amplifier target 75 dB at ff_hot; buffer at least 48 dB to its gate node. The first cut
       amplifier gives 68.4 dB (high range) and 67.8 dB (low range) at ff_hot in the loop bench
       of the sign-off run, short of the target; line_hi is 0.38% there.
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
     - Copy branch at k = 2 into a two-unit mirror input.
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
       count and the model's settling time are to be set from the worst result.
     - ``rangestep`` bench; the controller and model steps (pending ``ctrl-bench``,
       ``model-bench``).
