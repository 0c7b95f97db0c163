Goalder datasheet
=================

Goalder is a bias-current generator for the CDR and driver lanes of an optical-link
transceiver on IHP SG13G2. It sinks four matched currents of 12 uA, or 2.06 uA in its low
range, from a 1.2 V supply. A 0.4 V reference is held across an rppd T-network transresistor
(33.3 kohm in high range, 194 kohm in low range), and the current through it is copied by a
cascoded PMOS pass device and a cascoded four-output NMOS mirror. The network's shunt arms
return to VC, which gd_fvf holds at VREF: a flipped voltage follower whose follower device is
replaced by an amplifier pair (a folded PMOS pair). The first shunt is a 7-bit trim bank. The
electrical characteristics and the curves are taken at its middle code 64 (TRIM6 alone high),
which leaves the network as the specification draws it, so they are untrimmed. The trimmed
figures are given under Trim.

The controller gd_ctrl takes the enable and range pins through two-flop synchronisers, drives
the analog circuit and raises READY once the outputs have settled after the last change. A
real-number SystemVerilog model (model/goalder_model.sv) stands in for the circuit in lane and
system simulations.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - block
     - direction
     - function
   * - VDD, VSS
     - analog
     - supply
     - 1.2 V nominal
   * - VREF
     - analog
     - input
     - 0.4 V reference, gate load only
   * - IOUT1 to IOUT4
     - analog
     - output
     - sink currents into the lanes' diode-connected PMOS inputs
   * - CLK
     - gd_ctrl
     - input
     - 25 MHz, 10 MHz minimum, 50 MHz maximum
   * - RST_N
     - gd_ctrl
     - input
     - asynchronous reset, active low
   * - EN
     - gd_ctrl
     - input
     - 1 enables the outputs, 0 powers the circuit down with every node at a rail
   * - RANGE
     - gd_ctrl
     - input
     - 0 selects 12 uA, 1 selects 2.06 uA
   * - TRIM[6:0]
     - gd_ctrl
     - input
     - trim code, binary, TRIM[6] the most significant; 64 leaves the network untrimmed
   * - READY
     - gd_ctrl
     - output
     - 1 once every output has settled after the last change of EN, RANGE or the trim code

gd_ctrl's outputs en_a, range_a and trim_a drive the analog circuit's EN, RANGE and TRIM0 to
TRIM6 inputs. The controller and its timing are described in the README.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - VREF
     -
     - 0.4
     -
     - V
   * - VREF source resistance
     -
     - 10
     -
     - kohm
   * - output pin voltage. Below 0.425 V the high-range current falls when hot and the range
       ratio misses its row. 0.3 V is met at ss_cold alone, the specification's compliance goal.
     - 0.425
     -
     - 1.0
     - V
   * - CLK frequency. EN reaches the analog circuit up to three CLK periods after the pin, so
       at 10 MHz the slowest settling from en_a in the README's results table (settle_lo,
       1.53 us at ss_cold) ends 1.82 us after the pin, within the specification's 2 us.
     - 10
     - 25
     - 50
     - MHz

The figures were simulated at the three corners of the sign-off:

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - resistors, capacitors
     - VDD
     - temperature
   * - tt
     - typical
     - typical
     - 1.2 V
     - 27 C
   * - ss_cold
     - slow
     - wcs
     - 1.08 V
     - -40 C
   * - ff_hot
     - fast
     - bcs
     - 1.32 V
     - 125 C

Each output drives a lane input, modelled as a diode-connected PMOS of 100 um by 0.5 um with
1 pF of wiring. VREF comes through 10 kohm, and EN and RANGE through 1 kohm with real edges.

Electrical characteristics
--------------------------

The tables of this section describe the circuit of commit 0fa54ab, before the amplifier was
resized, the trim was added and the leaves were drawn, and the README's results table holds the
present circuit's figures. Every table is taken at the middle trim code 64, untrimmed, and is
printed by tools/datasheet_table.py. Each cell gives the minimum, the typical (tt) and the
maximum over the three corners, the tt value alone for a statistic, or one named corner where CI
runs a row at that corner alone. The columns come from these runs:

- Schematic: `make datasheet` on commit 0fa54ab, every block from its schematic
  (`signoff sim signoff/datasheet/datasheet.toml ... --schematic`).
- Extracted core: the CI run of `make test` on commit 0fa54ab, with gd_tnet and gd_ea as
  extracted by signoff and the other blocks from their schematics. The sigmas come from the
  300 mismatch samples of `make mismatch` on commit 0fa54ab, with the core extracted
  in the same way.
- Model: the real-number model in the same CI run, with the parameters that the model bench
  extracted at each corner.

The supply rejection, noise, disabled and low-range compliance figures come from the
datasheet's own benches (psrr, noise, off, sweep), which run outside CI, so they have a
schematic column only. The noise densities are estimates from .noise at the settled operating
point, since ngspice's devices are silent in transient. The supply rejection is
``-20 log10(|dI/I| / |dVDD|)`` of IOUT1, in dB re 1/V. It includes the current into the
lane's 1 pF of wiring, whose node follows VDD through the lane's diode-connected input.

Normal operation (EN = 1)
~~~~~~~~~~~~~~~~~~~~~~~~~

+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Parameter                                                  | Conditions                   | Bench      | Schematic                     | Extracted core                   | Model                 | Unit    |
+============================================================+==============================+============+===============================+==================================+=======================+=========+
| Output current, high range                                 | RANGE = 0, each output       | dc         | 11.01 / 12.02 / 13.18         | 11 / 12.01 / 13.16               | 11.01 / 12.01 / 13.17 | uA      |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Output current, low range                                  | RANGE = 1, each output       | dc         | 1.891 / 2.061 / 2.25          | 1.89 / 2.059 / 2.248             | 1.891 / 2.06 / 2.255  | uA      |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Range ratio                                                | high range / low range       | dc         | 5.819 / 5.832 / 5.856         | 5.82 / 5.832 / 5.856             | 5.825 / 5.831 / 5.84  |         |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Supply current                                             | high range, outputs included | dc         | 184.9 / 223.2 / 271.7         | 185 / 223.2 / 271.8              |                       | uA      |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Line regulation, high range                                | VDD 1.08 V to 1.32 V, DC     | line       | 0.1232 / 0.1232 / 0.2368      | 0.1256 / 0.1256 / 0.241          |                       | %       |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Line regulation, low range                                 | VDD 1.08 V to 1.32 V, DC     | line       | 0.02456 / 0.02456 / 0.2837    | 0.02049 / 0.02049 / 0.2785       |                       | %       |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Compliance, high range                                     | V(IOUT) 0.3 V to 1.0 V       | compliance | 0.4811 / 1.742 / 7.168        | 0.4813 (ss_cold)                 |                       | %       |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Compliance, low range (not rerun since 0fa54ab)            | V(IOUT) 0.3 V to 1.0 V       | sweep      | 0.1289 / 0.1289 / 0.478       |                                  |                       | %       |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Mean shift under supply ripple, high range                 | 50 mV, 100 MHz square wave   | ripple     | 0.004723 / 0.004723 / 0.05838 | 0.003818 / 0.04359 / 0.1588      |                       | %       |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Mean shift under supply ripple, low range                  | 50 mV, 100 MHz square wave   | ripple     | 0.02863 / 0.09096 / 0.2474    | 0.06806 / 0.1429 / 0.3474        |                       | %       |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Supply rejection, high range (not rerun since 0fa54ab)     | 1 kHz                        | psrr       | 38.2 / 44.55 / 45.2           |                                  |                       | dB      |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Supply rejection, high range (not rerun since 0fa54ab)     | 1 MHz                        | psrr       | -10.17 / -8.799 / -7.399      |                                  |                       | dB      |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Supply rejection, low range (not rerun since 0fa54ab)      | 1 kHz                        | psrr       | 33.24 / 50.01 / 50.01         |                                  |                       | dB      |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Supply rejection, low range (not rerun since 0fa54ab)      | 1 MHz                        | psrr       | -10.32 / -8.509 / -6.784      |                                  |                       | dB      |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Output noise density, high range (not rerun since 0fa54ab) | 1 kHz, .noise estimate       | noise      | 125.2 / 150.8 / 181           |                                  |                       | pA/rtHz |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Output noise density, high range (not rerun since 0fa54ab) | 1 MHz, .noise estimate       | noise      | 15.97 / 19.32 / 23.71         |                                  |                       | pA/rtHz |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Output noise density, low range (not rerun since 0fa54ab)  | 1 kHz, .noise estimate       | noise      | 24.63 / 28.16 / 32.57         |                                  |                       | pA/rtHz |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Output noise density, low range (not rerun since 0fa54ab)  | 1 MHz, .noise estimate       | noise      | 3.362 / 3.848 / 4.534         |                                  |                       | pA/rtHz |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Amplifier DC gain, high range                              | in the loop                  | loop       | 81.06 / 87.33 / 89.12         | 81.18 / 88.3 / 91.38             |                       | dB      |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Amplifier DC gain, low range                               | in the loop                  | loop       | 78.97 / 87.35 / 89.95         | 79.15 / 88.21 / 92.03            |                       | dB      |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Amplifier input error, high range                          | magnitude                    | dc         | 0.003227 / 0.004167 / 0.01036 | 0.004448 / 0.006761 / 0.01801    |                       | mV      |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Amplifier input error, low range                           | magnitude                    | dc         | 0.001896 / 0.003367 / 0.01007 | 1.747e-05 / 1.747e-05 / 0.002117 |                       | mV      |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Phase margin, amplifier loop, high range                   |                              | loop       | 87.92 / 90.81 / 92.04         | 87.14 / 90.11 / 91.44            |                       | deg     |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Phase margin, amplifier loop, low range                    |                              | loop       | 77.57 / 81.73 / 84.07         | 75.01 / 78.87 / 80.9             |                       | deg     |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Phase margin, VC buffer, high range                        |                              | loop       | 79.98 / 84.34 / 96.64         | 78.5 / 83.1 / 95.63              |                       | deg     |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+
| Phase margin, VC buffer, low range                         |                              | loop       | 82.07 / 85.77 / 94.84         | 81.08 / 84.99 / 94.22            |                       | deg     |
+------------------------------------------------------------+------------------------------+------------+-------------------------------+----------------------------------+-----------------------+---------+

Disabled (EN = 0)
~~~~~~~~~~~~~~~~~

+------------------------------------------------------+-----------------------------+-------+--------------------------+----------------+-------+------+
| Parameter                                            | Conditions                  | Bench | Schematic                | Extracted core | Model | Unit |
+======================================================+=============================+=======+==========================+================+=======+======+
| Output leakage, high range (not rerun since 0fa54ab) | largest of the four outputs | off   | 0.003759 / 0.5748 / 43.6 |                |       | nA   |
+------------------------------------------------------+-----------------------------+-------+--------------------------+----------------+-------+------+
| Output leakage, low range (not rerun since 0fa54ab)  | largest of the four outputs | off   | 0.003759 / 0.5748 / 43.6 |                |       | nA   |
+------------------------------------------------------+-----------------------------+-------+--------------------------+----------------+-------+------+
| Supply current (not rerun since 0fa54ab)             | RANGE = 0                   | off   | 0.7831 / 22.52 / 1463    |                |       | nA   |
+------------------------------------------------------+-----------------------------+-------+--------------------------+----------------+-------+------+

Power-up
~~~~~~~~

+----------------------------------+--------------------------------------------------------------+---------+--------------------------+--------------------------+-----------------------+------+
| Parameter                        | Conditions                                                   | Bench   | Schematic                | Extracted core           | Model                 | Unit |
+==================================+==============================================================+=========+==========================+==========================+=======================+======+
| Settling from EN, high range     | to within 1%, from en_a; the EN pin adds up to 3 CLK periods | startup | 0.8658 / 0.9645 / 1.295  | 0.8484 / 0.9401 / 1.26   | 0.849 / 0.939 / 1.265 | us   |
+----------------------------------+--------------------------------------------------------------+---------+--------------------------+--------------------------+-----------------------+------+
| Settling from EN, low range      | to within 1%, from en_a; the EN pin adds up to 3 CLK periods | startup | 0.7958 / 0.8945 / 1.195  | 0.8134 / 0.8851 / 1.196  |                       | us   |
+----------------------------------+--------------------------------------------------------------+---------+--------------------------+--------------------------+-----------------------+------+
| Bias start from EN               |                                                              | startup | 0.1478 / 0.1828 / 0.2664 | 0.147 / 0.181 / 0.2681   |                       | us   |
+----------------------------------+--------------------------------------------------------------+---------+--------------------------+--------------------------+-----------------------+------+
| Settling after the supply ramp   | 0 V to VDD in 10 us, EN tied to VDD                          | startup | 0.1875 / 0.1875 / 0.2125 | 0.1925 / 0.1925 / 0.2125 |                       | us   |
+----------------------------------+--------------------------------------------------------------+---------+--------------------------+--------------------------+-----------------------+------+
| READY from EN                    | 50 MHz clock                                                 | dc      | 1.992 / 1.992 / 1.992    | 1.992 / 1.992 / 1.992    |                       | us   |
+----------------------------------+--------------------------------------------------------------+---------+--------------------------+--------------------------+-----------------------+------+
| READY after settling, high range | margin to the 1% settling                                    | dc      | 0.6438 / 0.971 / 1.078   | 0.6779 / 0.9979 / 1.09   |                       | us   |
+----------------------------------+--------------------------------------------------------------+---------+--------------------------+--------------------------+-----------------------+------+
| READY after settling, low range  | margin to the 1% settling                                    | dc      | 0.74 / 1.048 / 1.142     | 0.741 / 1.054 / 1.128    |                       | us   |
+----------------------------------+--------------------------------------------------------------+---------+--------------------------+--------------------------+-----------------------+------+

Range change (EN = 1)
~~~~~~~~~~~~~~~~~~~~~

+-----------------------------+---------------------------+-----------+--------------------------+--------------------------+----------------------+------+
| Parameter                   | Conditions                | Bench     | Schematic                | Extracted core           | Model                | Unit |
+=============================+===========================+===========+==========================+==========================+======================+======+
| Settling, high to low range | RANGE rises, to within 1% | rangestep | 0.3848 / 0.3848 / 0.4401 | 0.3839 / 0.3839 / 0.4396 | 0.482 / 0.482 / 0.53 | us   |
+-----------------------------+---------------------------+-----------+--------------------------+--------------------------+----------------------+------+
| Settling, low to high range | RANGE falls, to within 1% | rangestep | 0.4788 / 0.4788 / 0.5281 | 0.483 / 0.483 / 0.5304   | 0.482 / 0.482 / 0.53 | us   |
+-----------------------------+---------------------------+-----------+--------------------------+--------------------------+----------------------+------+

Matching
~~~~~~~~

+------------------------+------------------------------------+-------+-----------+----------------+-------+------+
| Parameter              | Conditions                         | Bench | Schematic | Extracted core | Model | Unit |
+========================+====================================+=======+===========+================+=======+======+
| Output-to-output sigma | (IOUT1 - IOUT2) / mean, high range | match |           | 0.4396         |       | %    |
+------------------------+------------------------------------+-------+-----------+----------------+-------+------+
| Range-ratio sigma      | ratio error from 35/6              | match |           | 1.057          |       | %    |
+------------------------+------------------------------------+-------+-----------+----------------+-------+------+

The 30-sample match run of CI gives an output-to-output sigma of 0.417% and a range-ratio
sigma of 0.803%.

Mismatch also moves the absolute current, which these tables leave untrimmed. Over the 300 samples of
`make mismatch` (tt, core extracted) the sum of the four high-range outputs spans 38.2 uA to
57.3 uA, a sigma of 3.35 uA or 7.0% of 48 uA. The amplifier's input offset appears across the
network's output resistance, which is 1/29 of its transresistance in either range, so 1 mV of
offset moves every output by about 7%. The amplifier has since been resized to halve its
random offset (commit 3051c3e), and 300 samples of the match bench then give an error from
12 uA of 2.59% sigma (-9.4% to +8.5%) and 3.02% over CI's 30 samples (doc/crossings.rst).
The buffer's offset moves VC and the outputs by 0.25%
per mV. A lane that needs its bias within a few percent must trim it or calibrate against it.

Notes on the tables:

- The model has one range-change time constant at each corner, fitted to the slower of the two
  steps, so the same model figure stands in both range-change rows.
- CI runs the compliance row at ss_cold alone, where the specification sets its goal. The
  output cascode needs more headroom when hot. The minimum pin voltage of the operating
  conditions comes from a copy of the dc bench that holds all four outputs of each range at
  one voltage, stepped from 0.65 V down to 0.3 V, on commit faf890b with every leaf but gd_bias
  extracted at code 64. It ran at tt, ss_cold and ff_hot and at three hot crossings (ff
  transistors with bcs passives at 1.08 V, ss with wcs passives at 1.08 V, tt at 1.32 V). At
  0.425 V every output lies within 0.96% of its value at 0.65 V and the range ratio is at
  least 5.752. At 0.42 V the high-range outputs of ff_hot and of its 1.08 V crossing lie 1.04%
  low, and at 0.40 V the ratio reads 5.726 to 5.746 at the hot corners. At ss_cold the outputs
  hold within 0.75% and the ratio reads 5.843 at 0.3 V.
- The supply rejection falls by 20 dB per decade from about 1 kHz, where the amplifier loop's
  gain begins to fall. It is lowest between 3 and 5 MHz, with -13.8 dB at tt and -16.0 dB at
  ss_cold in low range (psrr curves of `make datasheet`, schematic), where 1 mV of supply
  noise moves the outputs by 0.5% to 0.6%. The specification bounds the mean shift under
  100 MHz ripple, which the ripple rows hold below 0.35%. A lane that needs its bias clean in
  that band should filter VDD or the bias at its input.
- READY from EN is set by the controller's count of 96 cycles at 50 MHz and its three register
  stages from the pin, so it is the same at every corner.

Trim
----

The trim sets the conductance of the network's first shunt (A to VC) to G = 0.6 + code / 160
per R_u, so the high-range current goes as 3 / (1 + 2 G) of its value at the middle code 64.
A code linear in conductance keeps every step between 0.33% and 0.57%, and one code trims both
ranges. The code enters at gd_ctrl's TRIM[6:0], which passes two synchroniser stages and a
filter that takes a code only once it has been stable for a whole clock cycle. A new code
reaches trim_a, and with it the analog circuit's TRIM0 to TRIM6, on the fourth rising CLK edge
after the pins change, one edge later than an EN or RANGE change. READY falls on that edge and
rises 97 edges later, once the count of 96 cycles has run out. RST_N sets trim_a to code 64.

Procedure
~~~~~~~~~

Each die is trimmed at 27 C and 1.2 V in high range (EN = 1, RANGE = 0), by successive
approximation from the most significant bit. The current falls as the code rises.

1. Start from code 0.
2. For each bit from TRIM[6] down to TRIM[0], set the bit, wait until READY has fallen and
   risen again, and measure the mean of the four outputs. Keep the bit while the current is
   still above 12.00 uA, and clear it otherwise.
3. Apply the resulting code and the next code up (127 at most), each with its own READY
   restart, and keep the one whose current lies nearer 12.00 uA.
4. Hold the chosen code on TRIM[6:0]. After a reset the controller starts from code 64 and
   takes the code on the pins as a new code, with its own READY restart.

The trim bench (benches/trim.cir) runs this search on one instance at each corner's process
and passives. It also checks that the chosen code's two neighbours bracket 12.00 uA and that no
evaluation has settled in a false state of the self-biased loops. Each of its evaluations
applies the code before enable.

A code changed on a running circuit settles well inside READY's count. The trimstep bench steps
every TRIM pin at once between codes 0 and 127, both ways in each range, with gd_ctrl
co-simulated at 50 MHz. The table gives the time from the clock edge that moves trim_a to the
last time any output lies outside 1% of its new value (`signoff sim signoff/goalder.toml
trimstep --corner X` on commit bd4e680, gd_tnet and gd_ea extracted, the other blocks from
their schematics, to the bench's 10 ns time step). READY rose at least 1.46 us after that
time in every run.

.. list-table:: Settling after a trim step
   :header-rows: 1

   * - range, step
     - tt
     - ss_cold
     - ff_hot
     - unit
   * - high, 0 to 127 (current -42%)
     - 0.44
     - 0.48
     - 0.44
     - us
   * - high, 127 to 0 (current +72%)
     - 0.33
     - 0.36
     - 0.32
     - us
   * - low, 0 to 127
     - 0.35
     - 0.34
     - 0.40
     - us
   * - low, 127 to 0
     - 0.26
     - 0.27
     - 0.30
     - us

.. list-table:: Codes
   :header-rows: 1

   * - code
     - TRIM[6:0]
     - G (1/R_u)
     - current against code 64, node analysis
     - current against code 64, tt
     - step to the next code, node analysis
     - step to the next code, tt
   * - 0
     - 0000000
     - 0.600
     - x1.3636
     - x1.3638
     - 0.565%
     - 0.565%
   * - 31
     - 0011111
     - 0.794
     - x1.1594
     - x1.1595
     - 0.481%
     - 0.485%
   * - 63
     - 0111111
     - 0.994
     - x1.0042
     - x1.0042
     - 0.417%
     - 0.420%
   * - 64
     - 1000000
     - 1.000
     - x1
     - x1
     - 0.415%
     -
   * - 126
     - 1111110
     - 1.388
     - x0.7947
     - x0.7951
     - 0.330%
     - 0.329%
   * - 127
     - 1111111
     - 1.394
     - x0.7921
     - x0.7924
     -
     -

The tt columns come from the trim sweep of the plot below (schematic), and a step is the fall
of the high-range current from the lower code, in percent of its current.

Trimmed accuracy
~~~~~~~~~~~~~~~~

The figures below are those of the results table in the README, which came from the
fresh-clone CI run of commit 6cece59 (`make test`, gd_tnet and gd_ea as extracted by signoff,
gd_trim and the other blocks from their schematics). The errors are taken after the search at
each corner's process and passives. trim_hi and trim_lo keep the code found at 27 C and 1.2 V
and run at the corner's own temperature and supply. The steps and the reach come from the sweep
of the codes at 27 C and 1.2 V. The reach is the largest untrimmed sigma for which the end codes
still bring a die at four sigma to 12.00 uA, and it must cover the untrimmed spread, 2.95% sigma
in the same run (abs_sigma). The falling side at ff_hot binds it.

.. list-table::
   :header-rows: 1

   * - row
     - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - unit
   * - trim_27c
     - high-range error from 12.00 uA, 27 C and 1.2 V
     - -1 to 1
     - -0.19
     - -0.02
     - -0.05
     - %
   * - trim_hi
     - high-range error from 12.00 uA at the corner
     - -3 to 3
     - -0.19
     - 0.72
     - -1.24
     - %
   * - trim_lo
     - low-range error from 12.00 uA x 6/35 at the corner
     - -3.5 to 3.5
     - -0.19
     - 1.13
     - -1.76
     - %
   * - trim_sigma
     - sigma of the trim_hi error, 30 mismatch samples
     - at most 0.5
     - 0.11
     -
     -
     - %
   * - trim_step_max
     - largest step, both ends and every carry
     - at most 1.2
     - 0.57
     - 0.56
     - 0.57
     - %
   * - trim_step_min
     - smallest step, both ends and every carry
     - at least 0.1
     - 0.33
     - 0.33
     - 0.33
     - %
   * - trim_reach
     - largest untrimmed sigma that the end codes cover at four sigma
     - at least 3.3
     - 6.48
     - 4.89
     - 3.39
     - %

No evaluation failed its checks in that run (trim_checks and trim_sweep_checks are 0 at every
corner).

.. figure:: plots/trim_code.png

   The mean high-range output current against the trim code at 27 C and 1.2 V, at the process
   and passives of each corner, with 12.00 uA marked. The points are the codes of the trim
   sweep (both ends and both sides of every carry). Trim bench with trim_sweep = 1, schematic,
   commit e162fb6, run as `make datasheet` runs it (`signoff sim
   signoff/datasheet/datasheet.toml trim --corner X --schematic --samples 0 -j 1 --at
   trim_sweep=1 --at temp=27`).

.. list-table:: Current of the plot
   :header-rows: 1

   * - corner
     - code 0
     - code 64
     - code 127
     - unit
   * - tt
     - 16.41
     - 12.03
     - 9.54
     - uA
   * - ss_cold
     - 14.92
     - 10.96
     - 8.69
     - uA
   * - ff_hot
     - 18.23
     - 13.36
     - 10.57
     - uA

Curves
------

The plots are made by tools/datasheet_plots.py from the curves and values.csv files of
`make datasheet` and the per-sample logs of `make mismatch`, both on commit 0fa54ab.
Every curve but the mismatch histogram is from the schematic, and every curve is at the middle
trim code 64.

.. figure:: plots/supply.png

   IOUT1 against VDD in both ranges, as a change from its value at 1.2 V. The grey band is
   the supply range and the lines mark the 1% limit. The supply is stepped in 20 mV steps and
   each level is averaged once settled.

.. figure:: plots/compliance.png

   IOUT1 against its own pin voltage from 0.3 V to 1.0 V, as a change from its value at 0.65 V.
   The pin is held at 0.3 V for 1 us before the ramp, and the lines mark the 2% goal.

.. figure:: plots/startup.png

   IOUT1 after EN rises at the pin in both ranges. The vertical line is the 2 us limit.

.. figure:: plots/rangestep.png

   IOUT1 after a RANGE edge, from high to low range and back.

.. figure:: plots/loop.png

   Loop gain and phase of the error-amplifier loop in both ranges, with the crossover
   frequency and phase margin of each corner in the legend.

.. figure:: plots/psrr.png

   Supply rejection of IOUT1 against frequency in both ranges.

.. figure:: plots/noise.png

   Current noise density of IOUT1 into its lane, an estimate from .noise.

.. figure:: plots/mismatch.png

   Histograms of the output-to-output difference and of the range-ratio error over 300
   mismatch samples at tt, with the core extracted.

.. figure:: plots/layout.png

   The drawn core: the T-network gd_tnet (1291.4 um2) and the error amplifier gd_ea
   (10064 um2).
