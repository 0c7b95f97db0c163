Design failures
===============

Each failure met while building the first cut, with its cause and the fix now in the design.
Figures come from schematic simulations in block decks outside the sign-off run unless a bench
is named.

Mirror ratio in low range (gd_mirror)
-------------------------------------

The first mirror was a low-voltage cascode with its cascode gates on NCAS (0.65 V at tt). With
an ideal 4.12 uA input it gave 8% more output than input at tt and 17% at ff_hot. The input
bottom devices sit at only 0.22 V (0.14 V at ff_hot) of gate voltage in low range, so the input
cascode fell into triode and the input devices ran at a lower drain voltage than the outputs.
No fixed NCAS works in both ranges, because the gate voltage moves 0.13 V between them. The
first cut then used stacked diodes on its input (bottom diode plus a 26u/2u cascode diode), so
every bottom device's drain sat at the input's own gate voltage in both ranges. With an ideal
input current the output errors in high and low range were +0.03% and +0.32% at tt, -0.13% and
+0.01% at ss_cold, and +0.19% and +1.29% at ff_hot. That input put the copy cascode in triode
at low supply, and the next notes replace it.

Copy headroom at low supply (gd_pass, gd_mirror)
------------------------------------------------

The stacked-diode input put ICOPY two gate voltages above ground, 0.82 V at ss transistors with
bcs passives, 1.08 V and -40 C, where the copy cascode kept only 64 mV. The range ratio there was
5.699 and line_hi 1.88%. The mirror input now sits at one gate voltage (0.50 V in high range at
ss_cold). The copy current reaches the bottom devices through an 8.8 kohm rppd resistor, so
their drains sit 0.21 V below their gates in high range and 37 mV below in low range, where the
gate voltage is small. A third copy unit in gd_pass (MP2 with its own cascode) feeds a cascode
diode whose source returns to the same bottom node, so the output cascodes hold every output
bottom at the input bottom's drain voltage in both ranges. The copy cascode now has 0.35 V in
high range at that crossing (dc bench, ``signoff sim signoff/crossings/crossings.toml dc
--corner x_ss_bcs_cold``, schematic), the ratio is 5.804 and line_hi 0.23%.

- Input cascode window. A wide-swing input with its own cascode on the cascode gate line was
  tried first, with an ideal cascode bias swept in 50 mV steps (own deck outside CI). In low
  range the input bottom's gate voltage is only 0.26 V at tt and 0.19 V at ff_hot, which cannot
  hold both the bottom device and the input cascode in saturation. At tt the low-range error
  was +1.2% or more for every bias that kept the high-range error below 0.7%. The resistor
  needs no such window.
- Drain-voltage sensitivity. The kit's devices change their current by 0.2% to 0.4% per
  100 mV of drain voltage even at 9.2 um length, and a 26u/2u cascode moves its gate voltage by
  26 to 30 mV per volt of drain voltage. The replica cascode diode sits at its own gate voltage
  (0.07 V to 0.35 V) while the output cascodes see 0.1 V to 0.9 V with the lane loads, and this
  mismatch made the +1.29% low-range error at ff_hot. Four devices in series cut it. The
  cascodes are now 4 x 20u/1u (12 mV per volt) and every bottom device 4 x 9.2u/2.3u, which has
  about half the sensitivity of one 9.2u/9.2u device at 0.5 V. With ideal copy currents the
  mirror bench gives +0.08% and +0.04% at tt, -0.02% and -0.01% at ss_cold, and +0.76% and
  +0.56% at ff_hot in high and low range (schematic). The ff_hot residue is still the cascode
  shift at 1.1 V of output voltage.
- Clamp leakage. The first 1u/0.5u gate clamps leaked 28 nA each at ff_hot (0.45 V of drain),
  which took about 0.6% from the low-range input and hid part of the error above. The clamps
  are now 0.3u/0.13u, whose short channel has a high threshold (about 1 nA).
- Bias copy headroom. With a 7.9 kohm resistor the cascode diode put IBIAS at 0.75 V at the
  same crossing, and the bias copy ran 0.69% low in high range because its cascode had about
  0.1 V left. The outputs carry a third of the sum of the three copies, so this cost 0.23% of
  range ratio. The 8.8 kohm resistor leaves that cascode 0.14 V (vsd_bias_cas_hi), and the
  three copies together run 0.25% low in high range there.
- Compliance. The wide-swing bottoms moved the compliance deviation at ss_cold from 2.12% to
  0.06% (compliance bench, schematic), so the stretch goal is met. Both figures were taken
  from 0.325 V up (see the compliance window under the datasheet benches below).

The third copy adds 12 uA of supply current in high range (224 uA at tt) and one more gate on G.

Overlap delay with an odd inversion count (gd_rsw)
--------------------------------------------------

The first overlap delay had three inverters, so the delayed select was the complement of the
select and both switch pairs stayed on in both ranges. The stub-loop check (ideal amplifier,
ideal VC) showed both gates at VDD. The chain is now two inverters.

Averages of expressions (benches)
---------------------------------

ngspice's ``meas ... avg`` takes a vector, not an expression. The dc bench first averaged
``v(b)-v(vc)`` directly and failed. The known-answer test in tests/test_measures.py caught it.
Every averaged difference or sum is now a ``let`` vector first.

Ripple averages through the lane capacitance (benches)
------------------------------------------------------

With the sense source between the lane capacitance and the diode, the 100 uA spikes that
charge 1 pF on each 0.5 ns edge were averaged from sampled points, and the known-answer test
read 0.42% for a 0.50% shift. The sense source now sits between the output pin and the lane
(capacitance and diode), so it reads the pin current, which carries no such spikes.

Error amplifier (gd_ea)
-----------------------

- Slow start. B took 1.3 us to settle, because right after enable the input error is only
  14 mV and the Miller capacitor must swing about 1.1 V. A start boost, cut off by a 4u/1u copy
  of the pass device on OUT, feeds 2.5 uA into the first stage until the pass conducts.
- Gain at ff_hot. The first cut gave 52.6 dB, because a PB-biased second-stage load needs
  0.34 V of Vsd at ff_hot and went into triode. The load gate is now mirrored from the first
  stage's mirror branch, with wider mirror devices (about 69 dB).
- Hidden feedback. A PMOS boost switch gated from the sense node leaked OUT back into the first
  stage and cost 6 dB at ff_hot. An inverter and an NMOS switch that rests at VSS replaced it.
- Overshoot. With a 10 uA boost and a 1 uA cut-off, the low-range pass current peaked at nine
  times its final value. The boost is now 2.5 uA with a 0.3 uA cut-off.
- Pair Vsg. Wide single-finger pair devices showed a higher Vsg, so the pair uses 5 um
  fingers (8 in each source half and 16 in each drain half) to keep the ss_cold headroom.
- Gain ceiling at ff_hot. The first cut reached 68.4 dB and 67.8 dB (loop bench, schematic).
  At 125 C the long NMOS gives a gm/gds of only 40 to 80, and doubling L from 8 um to 16 um
  raised it from 64 to 79. The mirror device's drain sits at its own Vgs and the pair had
  0.2 V of Vsd, so the plain two-stage circuit tops out near 70 dB there.
- Folded cascode. A folded first stage with a PMOS cascode mirror gave 81 dB to 90 dB, but its
  diode-side cascode drain follows VDD while the output sits at the second stage's Vgs. The
  NMOS cascodes have too little gain at 125 C to hide that difference, and the dc bench gave
  0.21 mV to 0.43 mV of systematic offset at ff_hot (about 0.19 mV of it from an
  unmatched power-down leak on the output node). NMOS low-voltage cascode mirrors do not fit
  at all, because the long-channel threshold falls to about 0.08 V at ff_hot. We dropped it.
- Self-cascode. Each pair device and each mirror device is now a source half and a drain half
  of four and twelve times the W/L, with no extra bias. This gave 76 dB at ff_hot with the
  first-cut second stage and kept the offset at 0.02 mV.
- Offset from an unmatched second stage. A plain 2.4u/4u second stage against the
  self-cascode mirror put 0.14 mV of systematic offset on the input at ff_hot (dc bench),
  because its gate, which is the first stage's output, sat above the mirror's gate. The second
  stage is now three fingers of the mirror's own two devices, which brought the offset to
  0.01 mV.
- Settling after the gain fix. The first self-cascode version settled in 1.86 us at ss_cold
  (settle_hi), against 1.65 us before, because its crossover fell from 1.3 MHz to 1.0 MHz.
  Boost sources from 1.5u/2u to 4u/2u only reached 1.76 us to 1.81 us, since the tail after
  the boost cut-off is the loop's linear response with a time constant near 0.2 us. A smaller
  Miller capacitor (26u by 26u) reached 1.54 us but left 60 degrees of low-range phase margin
  at ff_hot, because the three 4.8u/8u second-stage devices put the non-dominant poles near
  10 MHz. The matched second stage has less than half of that gate area, so the capacitor is
  now 22u by 22u with 25 kohm, which gives 1.30 us at ss_cold and 78 degrees at ff_hot.
- Bench load. The first ea bench loaded the pass device with 33.3 kohm to ground. That raised
  the loop's plant gain 29 times over the network's 1.15 kohm output resistance, the loop did
  not settle in the operating-point transient, and the bench read -268 mV of offset. The bench
  now uses the network's Thevenin equivalent at B and stops when the pass current is not
  within 10% of 12 uA.

Ready signal held part way after a supply ramp (gd_ea with gd_bias)
-------------------------------------------------------------------

In the first whole-circuit startup run at tt, the copy started by a 10 us supply ramp never
came up: the outputs stayed at 3 nA. The loop bench's operating point found the same state.
The amplifier took PB through a pass gate switched by its EN input (BIASOK), with a pull-up
on the local side for the off state. With BIASOK half way, the pull-up and the pass gate were
both partly on and lifted PB, which lowered the bias current until the bias block's ready
comparator sat at balance, holding BIASOK half way. The amplifier's tail now takes PB
directly; while BIASOK is low its current goes to VSS through the off-state pull-down on the
common source. The ramp case then settles 0.33 us after the ramp's end at tt (startup bench).

Bias block (gd_bias)
--------------------

- False low state at ss. The first start-up device injected from PB into the cascode gate
  node. At low supply PB fell below that node, the current reversed and held the core at about
  1.6 uA with BIASOK low. The start-up current now comes from VDD.
- Early release during the ramp. A cascode in the ready comparator's replica starved it while
  the core sat at leakage level, so the comparator declared the core ready at zero current.
  The cascode was removed and replica resistor segments make up for the drain-voltage effect.
- Supply sensitivity. The weak-inversion NMOS of the core moved the current by about 10% over
  1.08 V to 1.32 V even at L = 2 um. Cascodes on both core branches brought it to 1.7% at tt.
- Overshoot. A strong start-up device kept injecting until the comparator flipped and gave
  1.68 times the final current at ff_hot. A 0.5u/8u device cut it to 1.28 times.
- The NCAS leg was removed once the mirror stopped using a separate cascode bias.

VC buffer (gd_fvf)
------------------

- Headroom. The first 2u/2u mirror (Vsg 0.72 V) put the NMOS cascode into triode at ss_cold,
  and the PMOS cascode lost headroom at ff_hot (30 dB, 2.4 mV offset). Wide moderate-inversion
  mirror and cascode devices with a resistor-biased cascode fixed it.
- Compensation. 1 pF with 15 kohm gave 34 to 46 degrees. 10 pF gave margin but 1.2 us of
  start-up, because the 5 uA tail slews it. The cell has 5 pF with 6 kohm and a start-up boost
  that pulls the shunt gate down while VC is below about 0.15 V to 0.36 V.
- First boost. A plain 0.5u/1u NMOS chattered at start-up and leaked 26 nA at ff_hot, which cost
  gain and 0.5 mV of offset. It is now a 0.13u switch in series with a 20 uA NB-limited sink.
- Gain at ff_hot. With 5 uA branches the gain was 51.5 dB from the devices' output conductance
  at 125 C. Halving the branch currents brought it to about 55 dB.
- Pull-down current. One 6u/2u device sank 18 uA instead of 15 uA (narrow-width effect against
  the 2u unit). Three 2u/2u instances give 15.0 uA.

Range ratio at ss_cold and amplifier gain at ff_hot (gd_pass, gd_ea)
--------------------------------------------------------------------

The first whole-circuit sign-off run missed two rows. range_ratio was 5.713 at ss_cold against
at least 5.7459, and ea_gain_lo was 64.9 dB at ff_hot against 66 dB. The pass and copy
cascodes (8u/0.5u) left the pass device's drain voltage range dependent, so P0 and P1 split
differently in the two ranges. The second stage's PMOS load (12u/4u) needed too much Vsd when
OUT sits near VDD at ff_hot. The cascodes are now 16u/0.5u and the load and its diode 36u/4u.
The next sign-off run gave a ratio of 5.762 at ss_cold and 5.795 at tt, and 68.4 dB and 67.8 dB
of gain at ff_hot. A variant with 8u/1u pass devices gave a better ratio, but its amplifier
overshoot took settle_hi at ss_cold to 1.93 us to 2.03 us in the startup bench, so it was not
kept.

Loop bench operating point at ss_cold (benches)
-----------------------------------------------

With the wider amplifier load, the loop bench failed at ss_cold with "Transient op failed,
timestep too small" on the second of its three operating points. ngspice's gmin and source
stepping fail on the four self-biased copies and leave NaN in the bias block, and the
transient fallback then starts from that state. The bench now skips the stepping and takes
the operating point from a 20 us transient start (``optran 0 0 0 50n 20u 0``). Its output
currents then agree with the dc bench to 0.02% at ss_cold.

With the self-cascode amplifier the same transient start stopped with "timestep too small" at
the passives crossing (ss transistors, bcs passives, -40 C, 1.08 V), and every loop figure
became NaN, while the same circuit with its instances in another order ran. The bench now
integrates with Gear, as the startup bench does, and gives 72.8 degrees of amplifier phase
margin there in low range.

Merging the repaired blocks (benches, signoff/goalder.toml)
-----------------------------------------------------------

- Pass pair ports. The ea bench was written against the two-copy gd_pass and lost its operating
  point once the bias copy added IBIAS. The bench now ends that copy in a 0.5 V source, and the
  stand-in pass pair of its tests carries the port too.
- Input error below a nanovolt. With the new amplifier the dc bench printed ea_offset_lo as
  1.75e-05 mV at tt, and signoff took the figure for one that lacks its unit's prefix, so the row
  read "not measured". The dc bench's entry lists verr_hi_mv and verr_lo_mv in as_printed.
- Output folder of the mismatch run. ``make mismatch`` first wrote its log inside the folder
  that it gave signoff as --out, and signoff refused a folder that held a file of another
  writer. The run now goes to build/mismatch/run with its log beside it.

Drawn network and rule measurement (gd_tnet, tools/rules.py)
------------------------------------------------------------

- Shielded edges. The first rule script paired whole metal regions and measured the space
  between them. Lines that share an edge merge into one region, so two wide straps beside each
  other gave no pair at all and a margin of zero. The script now measures edge pairs of each
  wide line against the rest of its layer, and a known-answer case puts a wide line closer
  than the rule to its neighbour.
- Supply reason. The first tnet row had no supply reason, and signoff rejected it because the
  deck has no ``{vdd}``. The network is passive, so the row now says that the corners set only
  its process, resistor corner and temperature.
- Corners of a layout measurement. The rules rows first ran at every corner, which repeated the
  same GDS measurement three times. They now run at tt with the reason that the GDS is the same
  at every corner.
- Resistor block layer. Magic writes rppd without the EXTBlock layer, and signoff does not
  add it. Both layout scripts give the layer as a mask hint over each resistor body.
- Port order. xschem writes the subcircuit's ports in the order of the pin lines in the file,
  not in the order of the symbol. The redrawn gd_tnet came out with its ports out of order
  until the pin lines were put in the order D, VC, B, C that the levels above use.

Trimmed network layout (gd_tnet)
--------------------------------

The trim bank took gd_tnet from 16 to 31 unit columns and added an array of 33 rppd strips above
them. These are the failures met on the way to its DRC, LVS and rt_ratio sign-off.

- Lost block layer. The first script set the EXTBlock mask hints right after placing the
  devices, as before, and then painted the ring round both arrays. The GDS held only the first
  of the 64 hints, so LVS found no resistor at all. The hints are now set last, just before the
  cell is saved.
- Strip head area. A 0.5 um strip's head pad is 0.36 by 0.37 um, 0.133 um2 of Metal2 against
  0.144 um2 (M2.d). Every strip head with a stub or a bridge is larger, but the two dummies'
  heads failed. Each dummy head now has its own Metal2 extension.
- Shunt-tap fault. The old fault moved the A-VC shunt's lower head to the s2 track, which
  shifted the ratio by -4%. With the trim, the fixed shunt carries 0.6 of the shunt's
  conductance and T6's branch the rest, which still lands on A at the middle code. With RF1's
  lower head on the s2 track the drawn ratio moved by only -1.32% at every corner (``signoff
  run signoff/gd_tnet.toml --only spec`` on the patched script), and both of the fixed part's
  A heads on s2 give -1.46% by node analysis, so rt_ratio cannot catch that slip. The planted
  fault now draws RF1's lower head on D, a tap on the first arm at its driven end, which moves
  the drawn ratio by -1.90% at every corner (``signoff run signoff/gd_tnet.toml``).

Amplifier layout (gd_ea)
------------------------

The layout script places the kit's Magic device cells in rows and draws each wire explicitly,
with no router. Every row has a band of gate tracks above it and a band of strip tracks below
it, with Metal2 stubs down from the strips and up from the gates, Metal3 tracks and Metal4
risers between the bands. These are the failures met on the way to a clean KLayout DRC and LVS
and to the extracted figures.

- Gate vias of short devices. On the 0.13 um switches the kit cell's via on the gate contact
  left its Metal2 0.12 um from the Metal2 of the strips (M2.b, 0.21 um). These gates are drawn
  without the cell's via, and the via sits 0.3 um above the contact on a Metal1 extension. Its
  Metal2 stub first started at the via's edge (M2.c1) and now starts 0.05 um below it.
- Small Metal. The 0.3 um wide MK has strips whose Metal1 covers 0.06 um2 (M1.d, 0.09 um2), so
  narrow devices get a Metal1 patch on each strip. The gate pads of the 0.5 um drain halves of
  the pair hold 0.08 um2 of Metal2 (M2.d, 0.144 um2), so every gate shorter than 0.72 um gets its
  own stub. Riser via stacks on the ties grew from 0.38 by 0.3 um to 0.38 by 0.4 um for the same
  rule on Metal2 and Metal3.
- Latch-up in the load row. With one n-well tie below the row, the top of the 18 um tall load
  lay more than 20 um from a tie (LU.a). The row has a second tie between its gate pads and its
  gate band.
- Shorts at the resistor. Beside the wider self-cascode pair, RZ's last head and its via stack
  landed on the OUT riser, so LVS found no Miller capacitor (both plates on one net). In the
  next floorplan the stub from RZ's first head crossed MK's gate pad and joined first to
  mirror. RZ now stands under CC in a column right of every row.
- Narrow drain halves. Drawing the mirror family's 9.6 um drain halves as 2.4 um fingers, to
  place MN1D and MN2D as ABBA, gave 78.2 dB of DC gain at ff_hot in the extracted ea bench
  against 81.0 dB on the schematic. With the schematic's single 9.6 um finger the extracted
  gain is 81.2 dB. Only the source halves are split, into 1.2 um fingers, and every unit of the
  mirror family is drawn alike so that the second stage still repeats the mirror's unit.

Random offset of the amplifier (gd_ea, tools/offset_shares.py)
---------------------------------------------------------------

The amplifier's random offset was 0.975 mV sigma (200 seeds of our own deck of gd_ea alone
into the pass pair, schematic), and the network turns 1 mV into 7.25% of output current.
``make offset`` and the same deck put most of it in the load's source halves (0.82 mV), then
in the pair's source halves (0.32 mV). The amplifier now has 0.37 mV. These are the failures
met on the way.

- One sample. ``signoff sim ... --samples 1`` is refused (it takes 0, or 2 and more), so
  ``make offset`` asks for two samples and reads the deck and cells of the first.
- Sum of the shares. The first check held the whole within a factor of 1.5 of the root sum of
  squares of the shares. Every group runs on the same seeds, so their sigmas rise and fall
  together, and after the resizing 30 seeds gave 2.89% for the shares against 1.89% for the
  whole. The band is now three standard errors of a sigma from that many samples (1.75 at
  30 seeds).
- Mismatch in the ea bench. ``signoff sim ... ea --samples 100`` lost 8 of its samples,
  because the bench stops when the pass current is more than 10% off 12 uA, which an offset
  of 1.4 mV does. The amplifier's own offset was taken from our deck without that check.
- Second stage on the load's unit. A load three times longer, with the second stage still
  three copies of the load's unit, put so much gate area on first that the amplifier's
  unity-gain frequency fell from 40 MHz to 14 MHz (own deck, tt). The second stage now has a
  short unit of its own: MN3 is three copies of MR1, which sets its load current, so first
  sits at mirror's voltage at balance whatever the load's size.
- Current of the short unit. A 3 um unit with the load's W/L carried 10.5 uA at tt and 5.1 uA
  at ss_cold in the second stage, against 15 uA and 10 uA with the load's own unit, because
  the short device's threshold is about 40 mV higher. MR1 now has twice the load's W/L, which
  gives about 21, 10 and 36 uA at tt, ss_cold and ff_hot (own deck, schematic).
- Load overdrive. A 2.4u/9u load left the pair 0.07 V of Vsd and 42 dB of gain at ff_hot.
  The load's W/L is now 0.53, which leaves the pair 0.22 V there.
- Degenerated load. 20 kohm under each load source brought the offset to 0.60 mV without more
  gate area, but took the same headroom: 55 dB of gain at ff_hot. Twice the tail current,
  with twice the Miller capacitor, gave 0.905 mV only, because the pair leaves weak inversion
  and the load's gm rises with the current. Neither was kept.
- Pair capacitance in low range. The pair's gate loads C through the network's 6.7 kohm in low
  range. An 80u/2u and 160u/1u pair alone took pm_ea_lo from 81.7 to 63.9 degrees at tt, and
  0.3 pF on INP costs 6.5 degrees (loop bench, schematic). The pair is now 60u/1.5u and
  120u/0.75u, 180 um of width a side against 120 um, which keeps the W/L for weak inversion.
  The same capacitance on VC took pm_fvf_hi from 83 to 70 degrees at tt (core extracted).
- Mirror pole. The longer load puts a pole-zero pair near the low range's 5 MHz crossover.
  With the 9 um load and the old 25 kohm the low-range margin fell to 57 to 61 degrees. A
  larger nulling resistor moves the left-half-plane zero down and gives the phase back:
  52 kohm gives 72.5 to 75.9 degrees with the core extracted. 70 kohm raised the low range's
  crossover and left 15 degrees at ss_cold. A 1.09 pF Miller capacitor also gave the margin
  back, but settle_hi then took 1.9 us at ss_cold.
- Ripple at ss_cold. The short unit runs the second stage at 0.12 V of overdrive at ss_cold,
  against 0.14 V before, and ripple_hi there rose from 0.16% to 0.29% (core extracted). The
  row's limit is 2%, so we kept it.
- RZ under CC. Drawn as nine 44 um segments, RZ was wider than CC, so the TopMetal1 strap from
  its last head missed the plate. LVS found zero split in two and DRC a TM1.b space. RZ is
  now seven 57 um segments, as wide as before.
- Load row. With the 12 um load, the source-half row, which also held MR1, MN3 and MK, grew to
  100 um and pushed CC and RZ out. The second stage's source halves and MK moved to the
  drain-half row.
- Drain-half fingers. The load's drain halves (19.2 um) and MN3's (38.4 um) are drawn as
  9.6 um and 6.4 um fingers, so that the drain-half row keeps its tie within the LU.b
  distance. The schematic gives the same finger counts (ng = 2 and 6), so that the extracted
  gain follows it.

Real-number model and its bench (model/goalder_model.sv, tools/model_bench.py)
------------------------------------------------------------------------------

- Parameter names in Icarus. The first model read each name into a `string` and chose the
  parameter with a `case` on string literals. Icarus 13 compiles that, then prints
  "VVP ERROR: %cmp/u operand width mismatch" for every line and goes on, so every output read
  NaN and vvp still exited with 0. Names are now read into a 128-bit vector, which compares with
  a literal as Verilog defines. The bench fails on any VVP ERROR line or NaN in the model's
  output, and tests/test_model_bench.py holds a garbled, an unknown and a missing parameter.
- Parameters in the control section. The block decks take the chained values (range currents,
  mirror input levels, Thevenin source) as `.param` lines, which ngspice does not expand inside
  `.control`. The decks now carry each value that a measure needs as a node voltage (a source
  such as vunit_hi) and read that node, and the pass deck sweeps VDD - G with a source between
  the two instead of a sweep range written as an expression.
- Copy ratio at zero current. The pass deck first formed ICOPY / I_pass over the whole gate
  sweep, which divides by zero where the linear stand-in of the tests carries no current. The
  deck now finds each current at the crossing where the pass current equals the range's current
  and divides there.
- Unit suffix in the parameter file. The model read each line with ``%s %f``, which takes
  "5.5k" as 5.5 and drops the suffix, so a hand-edited file would have set a 5.5 ohm output
  resistance without a message. The garbled-parameter test of the trim's new parameters found
  it. The model now reads a third field and stops on any text after the number.
- Model runs at three codes. With the end-code rows, ``signoff sim signoff/goalder.toml model
  --corner X`` runs the bench at codes 64, 0 and 127 together by default, and each run starts
  two ngspice runs (the whole circuit beside the block chain), so six ran at once on the shared
  machine, and four with -j 2. ``make model-params`` and the README's command now pass -j 1.

Controller in the dc bench (benches/dc.cir, benches/gd_ctrl_cosim.sv)
---------------------------------------------------------------------

- One co-simulation for both instances. A first deck gave each goalder instance its own d_cosim
  instance of one compiled Icarus file. ngspice printed "This VVP simulation has already run and
  can not be reused" for the second instance, whose outputs then never moved. The wrapper
  gd_ctrl_cosim now holds both controllers behind one input vector and one output vector, and
  the dc bench has a single d_cosim instance with a shared clock and reset.
- Vector bit order. d_cosim maps the listed nodes of a vector port from its most significant bit
  down, which a scratch deck with an asymmetric wrapper showed. The wrapper packs and unpacks
  both vectors with concatenations in the order of the deck's node lists, so that the two read
  alike.

Controller flow (flow/)
-----------------------

- Power grid on a small core. The first floorplan took CORE_UTILIZATION = 40, which gave a core
  of about 49 um for the 983 um2 of synthesised cells. The platform's grid then stopped at
  PDN-0185, because its TopMetal1 straps (offset 13.6 um, 40 um in all) need a core of about
  54 um. The die is now set to 100 by 100 um with a 60 um core.
- Asynchronous ports without a clock. With only set_max_delay on EN, RANGE, en_a and range_a,
  OpenSTA's check_setup reported two inputs without an input delay, two outputs without an
  output delay and the two first synchroniser stages as unconstrained endpoints. Each of these
  ports now has a zero input or output delay on CLK, which the max delay overrides, and
  check_setup is clean. The figures script fails on any warning from that check.
- Dummy loads of the clock tree. With the trim's 28 flip-flops added, the tree builder balanced
  its leaves with six dummy loads (sg13g2_inv_1, clkload0 to clkload5), whose outputs drive no
  net. OpenSTA counted them as six unannotated drivers, and the figures script stopped on
  commit 7b4c145. The script's OpenSTA session now lists every output that drives no net and
  the unannotated drivers by name, and it accepts an unannotated driver only from the first
  list, so a driven net without parasitics still fails.
- Core full with the trim. The trim's 28 flip-flops take 1372 um2, and the synthesised cells
  came to 2747 um2, 81% of the 60 um core (commit 7b4c145). The global placer raised its target
  density from 0.65 to 0.88 (GPL-0302), and after the hold and port buffers the core was 95%
  full. It still routed without violation, but with no room left. A 70 um core in a 110 um die
  gave only 17 rows, because the rows snap to the 3.78 um row height, and the placer still
  raised the density to 0.67. The core is now 72 um (18 rows) in a 112 by 112 um die, with the
  20 um margin of before, which the platform's power ring needs 16.5 um of. Placement then runs
  at 61% with the stock density, and the core ends 67% full.

Datasheet benches and tables (benches/off.cir, Makefile, tools/datasheet_table.py)
----------------------------------------------------------------------------------

- Vector joins in ngspice. The first off deck joined the four output currents with `&` to take
  the largest. In ngspice's expressions `&` is a logical and, so every output read 1e9 nA.
  A loop over the lane names failed too, because `$k.vsense` reads as a variable named
  k.vsense. The deck now fills a four-element vector element by element and takes its maximum.
- Schematic column. The first datasheet runs used `signoff sim` as it stands, which simulates
  the extracted core wherever a layout exists, so their figures equalled CI's. The datasheet
  runs now pass `--schematic`.
- Status of a corner run. `signoff sim --corner ss_cold` judges the rows of the typical corner
  alone (iout_hi_typ, iout_lo_typ) at ss_cold as well, where they miss by design, and exits
  with 1. `make datasheet` stopped there after its first corner. It now runs every corner and
  prints the rows of each, and the plot and table scripts fail on any figure or curve that a
  bench did not write.
- Compliance window. The compliance deck stepped IOUT1 from 0.65 V to 0.3 V and began its ramp
  to 1.0 V at once, while its measurement window opened 0.5 us later, at 0.325 V. The bottom
  25 mV of the range, where the output cascode leaves saturation first, was never measured.
  The datasheet's compliance curve showed it, as it started at 0.325 V. The deck now holds the
  pin at 0.3 V for 1 us and measures from the end of the hold. At ss_cold the figure moved from
  0.056% to 0.48% and the stretch goal is still met (`signoff sim signoff/goalder.toml
  compliance --corner ss_cold`, core extracted).
- Table at one corner. The table script read every figure at all three corners, but CI runs
  the compliance row at ss_cold alone, so the script stopped on a missing tt log. A source now
  names its corners, and a cell from one corner other than tt names that corner.

Trim (gd_tnet, gd_trim, benches/trim.cir, benches/trimsw.cir)
--------------------------------------------------------------

- Reach on the falling side. The plan's example, six bits from G = 0.625 to 1.375 per R_u,
  brings the current down to x0.80 at most. At ff transistors with bcs passives, 27 C and 1.2 V
  the untrimmed high-range current is 13.33 uA (dc bench, schematic), so that code reaches a
  die at +4 sigma only for an untrimmed sigma below 2.9%. The current goes as 3 / (1 + 2 G), so
  a binary code centred on G = 1 always reaches further up than down. Seven bits of 1/160 per
  R_u (G = 0.6 to 1.394) reach x1.364 and x0.792, and cover a sigma of 3.39% on the falling side
  at ff_hot (trim bench sweep, schematic), with steps of 0.33% to 0.57%.
- Range ratio at code 0 at ss_cold. With G = 0.6 the network's own ratio is 1.04% below 35/6.
  The first whole-circuit run at code 0 gave 5.7458 at ss_cold, just under 5.7459, because the
  pass and copy devices ran at the edge of saturation: 15 uA at -40 C and 1.08 V left P0 0.178 V
  of Vsd, and the output-over-pass ratio then fell 0.47% more in high range than in low range.
  PCAS now sits 0.90 V below VDD (M17 1u/6u in gd_bias, was 1u/4u), which gives P0 and P1
  0.23 V there. The circuit's share of the ratio error at code 0 fell to -0.22%, and
  range_ratio reads 5.7599 at ss_cold with code 0 (schematic). The copy cascode keeps 0.34 V
  and the bias-leg cascode 0.14 V at ss_cold in high range, and line_hi at ss_cold moved from
  0.16% to 0.05%.
- VC check over mismatch. The first search held VC within 1 mV of VREF at every evaluation, as
  planned. The buffer's random offset is about 2 mV sigma (5.8 mV in one of eight samples), so
  whole mismatch samples failed every evaluation. VC is now held within 10 mV of VREF, and at
  27 C within 1 mV of where the first evaluation put it, which still finds a false state of the
  buffer and leaves out its static offset.
- Comparisons in ngspice's control language. `if $step < 7` stopped with "ambiguous output
  redirect", because `<` and `>` read as redirections there. The deck uses lt, gt, le, ge and eq.
- Corner temperature. signoff refuses a run whose analyses never reach the corner's
  temperature, so the sweep, which runs wholly at 27 C, is judged by rows with
  at = {trim_sweep = 1, temp = 27}.
- Switch bench source. The first switch bench held A through a 0.333 ohm resistor instead of a
  0.333 V source, so the switches saw 0.33 V more gate drive and read 8.4 ohm for the MSB at
  ss_cold. A one-device deck gave 32 ohm for the same device, which showed the slip.
- Search at the top code. With every code above 12 uA the search ended at 127 and then tried
  code 128, which the trim inputs read as code 0, and counted a false state. The known-answer
  tests found it; the next code now stays at 127.

Trim in the datasheet (benches/trim.cir, Makefile, tools/datasheet_plots.py)
-----------------------------------------------------------------------------

- Mismatch samples in a sweep run. The first sweep runs at tt and ss_cold (`signoff sim
  signoff/datasheet/datasheet.toml trim --corner X --schematic --at trim_sweep=1 --at temp=27`)
  started the 30 mismatch samples of the trim_sigma row beside the nominal run, eight ngspice
  runs at once for each corner, and were stopped. The datasheet's sweep and the README's commands now pass `--samples 0`, and the
  sweep `-j 1`. The search rows then read "not measured" in a sweep run, so its status is
  ignored as for the other datasheet runs.
- Indirect variables in ngspice's control language. The sweep's currents are kept in variables
  named current_0 to current_14, but `$current_{$step}` reads as the variable current_ followed
  by the step (a scratch deck printed the step alone). The deck now appends each evaluation's
  current to a list and prints the list by index against sweep_codes, after the checks have
  passed.

Trim through the controller (rtl/gd_ctrl.sv, benches)
-----------------------------------------------------

- Co-simulation width. The wrapper's pin vector was first declared 18 bits wide for 20 pins
  (CLK, RST_N, and EN, RANGE and seven trim bits for each of two instances). Icarus
  compiled it without a warning, and the dc bench stopped with "mismatched XSPICE/co-simulator
  input counts: 20/18". The vector is now 20 bits.
- Icarus limits in the controller bench. Icarus rejects an unpacked array parameter and a
  generate loop's index in an output port's array element, so the bench's codes are a packed
  list read by a function and each held reference writes its own local outputs, copied into
  the settled-value arrays.
- Measures at a parameter's time. `meas ... td=step_time` stopped with "cannot evaluate right
  hand side", because ngspice's measure reads td as a number. The trimstep bench's measures now
  name 3 us beside the parameter that sets the step. READY before the step is printed in volts,
  because the vdd parameter is not a vector in the control language.
- One step direction. The first trimstep bench stepped the high range from 127 to 0 and the
  low range from 0 to 127. The reverse steps at tt settled in 0.44 us (high range, to code 127)
  and 0.26 us, against 0.33 us and 0.35 us, so the slowest step was not under a row. The bench
  now runs each range both ways (code_up = 0 and 1). signoff also requires a row's parameter to
  appear as {code_up} in the deck, so the direction enters the pin subcircuit as its own
  parameter.
- A planted fault's context. The first sign-off run with the trim in the controller failed its
  faults check, because tests/faults/ctrl_one_sync_stage.patch no longer applied: its context
  lines were those of the output register before trim_a joined it. The patch now carries the
  register's new lines and still fails the ctrl bench on its latency check.

Kelvin junctions sharing their head's cuts (gd_tnet, tools/kelvin.py)
---------------------------------------------------------------------

The first measurement of the drawn network's Kelvin junctions (`$PYTHON_EXE tools/kelvin.py
build/layout/gd_tnet.gds VC B C` on commit e48ca2a) gave 1.24 ohm shared at VC, 1.65 ohm at B
and 3.98 ohm at C, an output error of up to 0.758% (VC, 66 uA at code 127 in low range) against
the row's 0.1%. Each sense strap left the same Metal2 head pad as its force strap, so the
sense shared the pad's Via1 cuts (20 ohm each at the kit's higher style) with the node's
current. The three Kelvin heads (RU8, RU12 and RM1) are now drawn without the generator's Via1
row and Metal2 pad. The script gives each a force pad over three cuts and a separate sense pad
over one cut of its own, 0.21 um apart, and stops the Metal2 head bridges at the force pad. The
sense now meets the current only in the head's Metal1 above its contacts, and the measurement
reads 0.17 mohm at VC, 0.23 mohm at B and 0.78 mohm at C, at most 0.0001% of output current.
Painting the Via1 areas over the generator's plain head Metal1 first failed V1.c1 (Metal1 end
cap of Via1), so the script paints the head Metal1 at the generator's with-via size as well.

Pass pair drawn (layout/gd_pass.tcl, benches/pass.cir)
------------------------------------------------------

The pass device and its three copies are drawn as two rows of single fingers, each device in
two fingers mirrored about the centre column, with every strip facing the band of tracks
between the rows. DRC passed on the first build. These are the failures met on the way to its
sign-off and the whole-circuit check.

- Transient operating point in the pass bench. The first pass bench started gd_bias and the
  mirror with `optran` as the ea bench does, and the transient stopped on "timestep too small"
  at node en_h before the gate sweep. The bench now starts from a nodeset of PB and NB, as the
  ea bench's own operating point does, and the sweep's first point converges.
- Plot of a sweep's results. The high range's figures were kept with `let` in the first dc
  sweep's plot, and the second sweep's plot no longer saw them ("RHS invalid"). The bench now
  reads them back from the first plot by name. The sweep's own vector (vgh-sweep) cannot be
  named in an expression either, so the gate voltage is read as v(vddh) - v(gh).
- Unnamed internal nets. The first whole-circuit dc run with the drawn pair stopped with "no
  such vector as copy_cas_h", because the dc bench probes the pass pair's internal nodes
  (pass, copya, bias) and the extraction had named them after their positions. The layout now
  labels the four internal tracks with the schematic's names.

Drawn switches and bias (gd_trim, gd_rsw, gd_bias)
--------------------------------------------------

- Tie over short gates (gd_trim). The driver rows were first drawn with a well tie above the
  PMOS row, as in gd_ea. Every gate of 0.13 um takes its via above the pad, and with 1 um
  fingers that via's Metal1 came within 0.04 um of the tie's Metal1 (21 M1.b errors). The
  driver rows are short, so the PMOS row keeps only its tie below the strip band, and LU.b still
  reads 12.45 um (tools/rules.py on build/layout/gd_trim.gds).
- TopMetal1 notch (gd_rsw). The strap from delay1's landing to CD1's top plate was first 2 um
  wide, and it left a 1.4 um notch between the landing's strap and the plate's own TopMetal1
  (TM1.b, 1.64 um). The strap is now as wide as the plate where it joins it.
- Bias diodes in narrow fingers (gd_bias). The first drawing split M12, M13, M14 and M15 into
  1 um fingers. LVS merged them, but the extracted PB sat at 674.4 mV below VDD at tt against
  685.3 mV on the schematic (bias bench), which moves every PB copy in gd_ea and gd_fvf, whose
  devices are drawn in 2 um fingers. In the whole-circuit dc bench at tt the supply current fell
  from 232.4 to 230.8 uA and the READY margins from 0.91 and 0.90 us to 0.79 and 0.77 us. The
  bias diodes and their copies are now single fingers as in the schematic, and PB sits at
  685.2 mV.
- Bias start at ss_cold (gd_bias, open). On the extracted cell the bias bench gives 0.445 us at
  ss_cold (0.235 us at tt, 0.192 us at ff_hot) against the 0.4 us budget, where the schematic
  gives 0.274 us. In a copy of the ss_cold deck with the extracted netlist edited by hand, the
  start fell to 0.318 us without the capacitors on core, and to 0.332 us without only core's
  coupling to sense, top and replica (31 fF, gate poly beside the strips of M21 to M24 and M10).
  Its 68 fF to the substrate barely matters (0.434 us without it), so no routing change can
  recover the budget. A stronger kick would: M25 at 1u/8u gives 0.348 us and at 1u/4u 0.304 us,
  but NR's start-up overshoot at ff_hot then grows from 32% to 49% and 70%. That is a circuit
  change with whole-circuit runs to follow, so gd_bias stays out of goalder.toml and its row
  is open in signoff/pending.
- Supply in the bias bench's control block (gd_bias). The first benches/bias.cir took VSG of
  PB and PCAS as vdd less the line, and ngspice gave no figure ("RHS (vdd - fpb) * 1000
  invalid"), because vdd is a deck parameter and no vector inside .control. The bench now
  averages v(vdd) over the same window as the lines.
- dc check without the co-simulation. The first `signoff sim signoff/goalder.toml dc` after
  gd_trim joined goalder.toml gave no values, because build/gd_ctrl_cosim.vvp was not built
  in the new worktree. `make cosim` (or `make sim`) builds it before the bench.

Mirror layout (gd_mirror)
-------------------------

The mirror is drawn as one row of sixteen bottom runs under a row of cascode runs, each unit
split into two halves about the centre (layout/gd_mirror.tcl). Its sign-off row holds the
high-range output error less the low-range one to the 0.2% that the range-ratio budget gives
the NMOS mirror.

- Cascode diode against the outputs' drain voltage. With MD drawn at the output cascodes'
  20u/1u, the extracted mirror bench gave 0.2005% at ff_hot against the 0.2% row (0.199% on the
  schematic), from +0.76% of error in high range and +0.56% in low range. The output cascodes'
  drains sit at the lanes' 1.02 V and 1.11 V while MD's sits at IBIAS (0.52 V and 0.31 V), so
  their gate voltage is lower and each output bottom's drain sat 5.8 mV (high range) and 7.8 mV
  (low range) above base. At ff_hot the bottoms are close to triode and move about 0.13% per mV.
  MD is now 4 x 20.5u/1u. A scratch copy of the netlist with MD's width stepped gave, on the
  mirror bench (schematic):

  ============ ========== ========== ===

  MD width     tt         ss_cold    ff_hot
  ============ ========== ========== ==========
  20u          +0.036%    -0.013%    +0.199%
  20.5u        -0.028%    -0.017%    +0.007%
  21u          -0.095%    -0.021%    -0.183%
  ============ ========== ========== ==========

  At the currents of trim code 0 (16.4 uA) the same change moved the mirror's ratio error from
  +0.44% to +0.12% at ff_hot and from -0.06% to -0.17% at ss_cold (the mirror bench's deck with
  those currents). In the whole circuit, range_ratio_ends at ss_cold went from 5.7604 to 5.7580
  (dc bench, gd_tnet, gd_ea and gd_mirror extracted, commit d86d94e).
- Metal1 at the 0.3 um clamps. MOFF1 and MOFF2 share a strip between their 0.13 um gates. The
  Metal1 that carries each gate's raised via started 0.1 um below the gate contact, 0.165 um
  from the Metal1 of the strips (M1.b, 0.18 um), and the bar that joined the two gate pads sat
  0.16 um from the shared strip. The raised Metal1 now starts at the contact's own Metal1, and
  short gates get no bar, because each has its own stub to the gate track already.

Buffer drawn (layout/gd_fvf.tcl)
--------------------------------

gd_fvf is drawn with the rows, tracks and risers of gd_ea: a PMOS row on VDD, the input pair
as a common-centroid quad in two rows on its own well (common), and two NMOS rows. RB and RZ
stand in a column right of the rows, CC beside them and CREF left of the riser bank. LVS and the
vc_shift row passed on the first build. These are the failures met on the way to a clean DRC
and to the buffer's loop rows with the drawn cell.

- MIM size. The kit's cap_cmim generator takes at most 30 um a side, and the schematic held CREF
  at 36.5 um and CC at 57.7 um. Each is now split in its schematic and layout into equal units
  (two of 25.75 um and four of 28.75 um), which keep the capacitance within 0.2% once the
  perimeter term is counted.
- Metal2 area on the narrow resistor's heads (M2.d). RB's 0.5 um heads carry 0.13 um2 of Metal2
  each, under the 0.144 um2 minimum, where two segments are joined in Metal1 only. The joined
  heads now share a Metal2 bar as well.
- Metal3 area at the strap landings (M3.d). A Metal2 strap from a resistor head that lands on
  a riser through Via2 and Via3 left a Metal3 piece of the vias' size. Each landing now gets a
  Metal3 patch, and a patch close to a track of its own net is joined to it, because the first
  patch left a 0.13 um notch on mirror (M3.b).
- Metal1 space at a 0.3 um finger (M1.b). MNBST is 0.3u/0.13u. The Metal1 under its raised gate
  via started 0.02 um below the kit pad's and came 0.165 um from the strips' Metal1. It now
  starts level with the kit pad's, 0.185 um from the strips.
- Buffer loop phase margin with the drawn wiring. The first loop run with gd_fvf extracted
  (`signoff sim signoff/goalder.toml loop --corner tt`) gave pm_fvf_hi 53.5 deg and 48.6 deg at
  code 0, against 64.0 deg and 59.6 deg with the schematic in the same run. Scratch runs of the
  extracted deck with the wiring capacitance of one group of nets taken out put 6 deg on the
  fold nodes, which had 13 fF between them where their tracks and risers ran side by side,
  3.6 deg on gate, which ran beside pcas, and 4 deg on mirror, pcas, ncas and common. The
  tracks and risers were reordered so that none of these nets runs beside another, with an
  empty track between the fold nodes, which gave 58.6 deg and 53.8 deg at code 0. What remains
  is load (about 23 fF on each fold node and 26 fF on gate), so RZ was cut from 46 um
  (6.0 kohm) to 36 um (4.7 kohm). The lower gain above the zero brings the crossover down from
  22 MHz to 20 MHz, and the drawn buffer gives 67.4 deg and 61.7 deg at code 0. The next note
  cuts RZ again for fast transistors at -40 C.

Buffer phase margin at fast transistors and -40 C (gd_fvf)
----------------------------------------------------------

At ff transistors with bcs passives, -40 C and 1.32 V the drawn buffer read pm_fvf_hi 54.61 deg
at code 64 and 48.75 deg at code 0 (pm_fvf_lo 66.90 and 57.56 deg), with the crossover at
24.5 MHz. The locked corners pair fast transistors only with 125 C, where the margin was 87 deg,
and the crossings had no fast and cold case. The loop bench also swept only 20 points a decade
and read 55.90 deg there, because the phase falls from -87 deg to -128 deg between 16 MHz and
25 MHz. The bench now takes 100 points a decade, and 200 points move both margins by under
0.04 deg. signoff/fast_cold.toml holds both margins at that crossing, at code 64 and at both end
codes (``signoff sim signoff/fast_cold.toml loop --corner ff_bcs_cold``, with ``--at
trim_code=0,127`` for the end codes, every leaf but gd_bias extracted).

We located the phase fall in scratch copies of that deck with the amplifier loops left out
(200 points a decade from 100 kHz, code 64).

- With gd_fvf's extracted wiring capacitance removed the margin was 59.9 deg, and with gd_fvf
  from its schematic 58.4 deg, so the drawn wiring costs only about 4 deg.
- With the pass gates held by a source at their operating point, which opens the amplifier
  loop, the margin was 87.1 deg and the fall was gone (-102 deg at 25 MHz, against -121 deg).
- The amplifier loop itself has about 5 dB of gain margin at this corner. Its gain rises from
  -8 dB at 10 MHz to -6 dB at 20 MHz while its phase passes -180 deg near 24 MHz, so the closed
  amplifier loop peaks there, and that peak is part of the load that the buffer drives on VC.

Above RZ's zero (6.8 MHz with 4.7 kohm and 5 pF) the buffer's loop gain is nearly flat, set by
the pair, RZ, the shunt device and the load on VC. Fast transistors at -40 C held it 2 dB to
4 dB above unity up to 21 MHz, so the crossover slid into the amplifier loop's peak. A larger
A-VC conductance (lower codes) raises that gain further.

RZ is now 16 um (2.1 kohm). The zero moves to 15 MHz and the gain above it stays under unity,
so the crossover sits at 11.8 MHz in high range and 12.9 MHz in low range at that crossing, well
below the peak. The same runs on the drawn and extracted buffer give 78.22 deg and 74.45 deg at
code 64, 76.58 deg and 73.01 deg at code 0, and 78.45 deg and 74.80 deg at code 127. In the
scratch deck RZ of 9 um lost too much lead (67.9 deg at code 64), and 14 um to 22 um all gave
at least 70 deg wherever they were tried. 16 um keeps nearly the margin of 18 um and, like 14 um, still more than 60 deg where
the loop gain is raised by a further 2 dB, where 18 um falls to 44.6 deg. Five or six CC units
gave more margin again, but were not run on the start-up bench and were not taken. RB was
centred on RZ. Centred on the shorter RZ it stood 2.1 um above the cell, and hung from RZ's top
its mirror strap met the top row's gate strip track, so RB keeps the place it had, its centre
19.025 um under RZ's landing.

Against the results run of commit 438da45, ``signoff sim signoff/goalder.toml startup ripple
--corner ss_cold`` on the mended buffer gives 30 ns more low-range settling (settle_lo 1.497 us
to 1.527 us, settle_hi 1.387 us to 1.392 us) and a smaller ripple shift (ripple_hi 0.227% to
0.132%, ripple_lo 0.283% to 0.240%). The amplifier loop's gain margin, read off the loop curves
of the same runs, is not a row. It moved from 6.0 dB to 5.3 dB in high range at the fast and
cold crossing with this change, and it reads 1.9 dB at its lowest, in low range at code 0 with
ff transistors, wcs passives, -40 C and 1.32 V (``signoff sim signoff/crossings/crossings.toml
loop --corner x_ff_wcs_cold``), and 4.8 dB in low range at ss_cold.

Planted faults in drawn cells (tests/faults/)
---------------------------------------------

The first sign-off run with gd_rsw and gd_trim extracted failed its faults check: select_swapped,
sense_from_force and trim_msb_switch no longer moved their rows (iout_lo_typ, model_hi and
trim_step_min). Each patched only the cell's schematic, and the whole circuit now simulates the
cell as drawn, so the slip reached no simulation. A designer who makes the slip makes it in both
views, so each patch now carries the same change to the layout script too and builds the
layout. With both views patched LVS passes, and in a faults run on this tree the rows failed
again: iout_lo_typ read 12.02 uA at tt, model_hi 57% to 73%, and trim_step_min -0.87% to
-1.07%.
