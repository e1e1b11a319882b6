Design notes
============

These notes record how the first cut was sized and each design failure met on the way, with its
cause and fix. Figures name the run that made them. Runs named ``signoff sim ... BENCH --corner C``
are the project's benches. Runs named "scratch" were plain ngspice decks on the same kit corners,
outside the project, and are described here so that you can repeat them.

Sizing
------

The ``vgs_sweep`` bench (``signoff sim signoff/lento_peak.toml vgs_sweep --corner C``) gives the
gate-source voltage of diode-connected devices at 1 uA against length.

.. list-table:: VGS against L at 1 uA (PMOS W/L 16, NMOS W/L 4)
   :header-rows: 1

   * - L (um)
     - PMOS VSG fast_hot
     - PMOS VSG slow_cold
     - NMOS VGS fast_hot
     - NMOS VGS slow_cold
   * - 0.13
     - 
     - 
     - 0.345
     - 0.561
   * - 0.5
     - 0.237
     - 0.439
     - 0.167
     - 0.371
   * - 1
     - 0.227
     - 0.427
     - 0.130
     - 0.323
   * - 2
     - 0.221
     - 0.421
     - 0.101
     - 0.284
   * - 4
     - 0.218
     - 0.419
     - 0.090
     - 0.264
   * - 8
     - 0.217
     - 0.418
     - 
     - 

A long NMOS sits near 0.1 V at fast_hot, under the 5 VT (0.16 V) that M1 needs, which confirms the
PMOS peaking pair. The PMOS stays above 0.21 V at any length, so its length is free for noise and
matching. The pair unit is 32/2 um (W/L 16, 64 um2). At 1.15 uA its gm/ID is 25 /V at typical
(scratch operating point of ``reference``), an inversion coefficient near 0.25, and the M2 units
run at a third of that. The leg diode must be short to stay above 0.16 V at fast_hot and to
extrapolate to a zero-tempco output near 0.52 V. An 8/0.15 um diode gives 0.187 V at fast_hot and
105 C, and vraw of 0.516 V at typical and 0.567 V at slow_cold.

The kit's NMOS VGS falls by only 0.6 to 0.9 mV/K, so R1/R came out at 5.4 (R 140 um and R1 760 um of
1 um rppd) instead of the 7 to 11 of the plan. The lower ratio also lowers the gain from the pair's
offset and noise to the output.

Departures from the plan
------------------------

Three details of the slices differ from the plan, each for a failure recorded below.

* Only the forcing-mirror gates of an off slice are held at their rail. The PMOS gates stay on the
  pgate and pmirror buses, and an off slice is cut by switches in its drains and strings, so no
  switch sits between the peaking pair and its bus.
* The M1 drain switch, the forcing-mirror drain switch and the R string switch are transmission
  gates, because these nodes sit near 0.55 V at slow_cold and near 1.1 V at fast_hot.
* Every switch that is off sees a negative gate drive, which keeps the leakage of seven off slices
  off the buses at fast_hot.

With en low the supply current is 0.12 uA at typical and 1.8 uA at fast_hot (scratch operating
point of the tempco deck with en tied low), which is leakage.

One table of sizes
------------------

Every W, L, finger count and resistor length of ``reference``, the start-up's included, sits in the
tables of ``cells/slices.py``, which types out ``startup.spice``, ``ptat_core.spice`` and
``output_leg.spice`` and which the layout script imports. R and R1 are series strings of one rppd
unit of 1 by 20 um, 7 and 38 units a slice, so that R1/R is the count 38/7. The bias copy MB of a
slice is written as the three 32/2 um units that the array draws, in place of one 96/2 um device of
ten fingers.

The strings add the head resistance of each unit, and the three MB units have 12 fingers where the
one device had 10. The runs below, at typical after the change, give:

.. list-table:: Typical corner after the change to unit strings
   :header-rows: 1

   * - Bench (``signoff sim signoff/lento_peak.toml BENCH --corner typical``)
     - Low-noise range
     - Low-power range
   * - settle: settle time, vout, supply current
     - 0.514 ms, 0.5156 V, 178.7 uA
     - 0.563 ms, 0.5149 V, 23.9 uA
   * - tempco: box tempco, least VSD of M1, least leg diode VGS
     - 31.9 ppm/C, 6.84 VT, 0.232 V
     - 20.3 ppm/C, 6.84 VT, 0.232 V
   * - switches (``--at low_power=0``): worst switch share of its string
     - 0.47 %
     - not judged (one slice)

The settle bench at this corner gave 0.88 ms before the change, and vout moved by under 1 mV.

Layout of the reference
-----------------------

``layout/reference.py`` draws ``reference`` (start-up, core and leg) with the kit's PCells, and
``make gds`` writes ``build/gds/reference.gds``. The script reads every device, size and net from
the tables of ``cells/slices.py``, so schematic and layout change together.

.. image:: reference_layout.png
   :width: 600

The cell is 226.7 by 176.0 um (39,904 um2, ``signoff run signoff/reference.toml``). From the
bottom up it holds the resistor block, eight slice bands and one band of start-up and control
devices.

* Each slice band carries one row of twelve PMOS units (a dummy at each end), then the slice's
  PMOS switches, NMOS switches, forcing mirror and leg devices. The units follow the order
  D B C D A B B C C D (A = M1, B = M2, C = bias copy, D = leg copy), so M1 and the three M2 units
  of a slice share a centroid. The bands run slice 7, 5, 3, 1, 0, 2, 4, 6 from the bottom, and the
  upper four rows are mirrored, so each pair of slices r and 7 - r is symmetric about the
  array's centre in both axes.
* The forcing-mirror devices of a slice have one finger each, so the pair can only alternate. They
  are stacked as dummy, MF1, MF2, dummy, with the sources joined down one end.
* The resistor block holds 360 rppd units of 1 by 20 um in two rows, with two dummies at each
  row end. Each slice is a group of 45 units, with its 7 R units spread evenly among its 38 R1
  units. R1 neighbours are linked on Metal1, a step over an R unit on Metal2, and the R units on
  Metal1 lanes beyond the heads.
* Wiring is straight: a Metal2 riser from each terminal to a Metal3 track of its net across the
  band, and a Metal4 column for each net that leaves its band. A tap row under every band holds
  ntap1 ties in the N-well and ptap1 ties elsewhere, every 5 um, so each N+ area is within 20 um of
  a substrate tie.

Extraction is capacitance only, so the script sums the metal and vias of each string's links at
typical (110 mOhm/sq on Metal1, 88 mOhm/sq above, 9 Ohm a via, from the kit's extraction rules).
The links add 18.3 Ohm to each R string against a budget of 36.4 Ohm (0.1 % of 36.4 kOhm), and
62.1 Ohm to each R1 string against 197.6 Ohm (``tests/test_layout.py``). The same tests compare the
623 fingers of the extracted MOS devices with the schematic's finger width and length, which the
lvs check of signoff does not compare.

Results on the extracted reference
----------------------------------

When the reference was first extracted from its layout, ``signoff run signoff/lento_peak.toml``
met every binding row at the three corners in both ranges but the model's, which had no bench yet,
and the figures moved little from the schematic. The mismatch run of the same sign-off gave a sigma
over mean of 0.29 % in the low-noise range and 0.95 % in the low-power range, against 0.34 % and
0.73 % on the schematic and the limit of 1.5 %. The extracted netlist holds each finger as its own
instance, so the 50 fixed seeds draw another set of device offsets, and 50 samples pin a sigma
only to about 10 %. The low-power figure now sits near its budget line of 1.0 %.

Results on the schematic
------------------------

Every bench was run at the three corners in both ranges with ``signoff sim`` before the sign-off
run. The mismatch run (``signoff sim signoff/lento_peak.toml mismatch --corner typical --at
low_power=0,1 --samples 50``) gave a sigma over mean of 0.34 % in the low-noise range and 0.73 % in
the low-power range, against the budget of 0.4 % and 1.0 %.

The noise of each device group at fast_hot in the low-noise range (``make noise-table``) is below.
The filter resistor's share (10.5 uVrms) agrees with kT/C at 105 C and 45 pF (10.8 uVrms), which
shows that the rhigh model makes thermal noise in ``.noise``. M1 is over its budget line of
15 uVrms, and the total is within the limit of 50 uVrms. M1 is the first device to grow if noise
must fall.

.. list-table:: Output noise by device group, 10 Hz to 1 MHz, fast_hot, low-noise range
   :header-rows: 1

   * - Device group
     - uVrms
   * - peaking diode M1 (``xref.xcore.xm1``)
     - 19.21
   * - leg copy (``xref.xleg.xmc``)
     - 11.87
   * - filter resistor (``xfilter.xrf``)
     - 10.52
   * - buffer load (``xbuf.xm4``, ``xbuf.xm3``)
     - 8.34, 7.84
   * - leg diode (``xref.xleg.xmd``)
     - 7.25
   * - buffer input pair (``xbuf.xm2``, ``xbuf.xm1``)
     - 6.16, 5.89
   * - core resistor R (``xref.xcore.xr``)
     - 4.28
   * - leg resistor R1 (``xref.xleg.xr1``)
     - 1.35
   * - buffer bias copy (``xref.xcore.xmb``)
     - 1.19
   * - peaking units M2 (``xref.xcore.xm2``)
     - 0.56
   * - forcing mirror (``xref.xcore.xmf1``, ``xmf2``)
     - 0.16, 0.15
   * - every other group
     - under 0.7 each
   * - total at vout
     - 30.00

Model of the output
-------------------

``lento_peak/model.py`` predicts vout(T) = VGS_leg(I_leg, T) + I_leg R1(T) + Vos(T), with I_leg
the current of the core's three M2 units of one slice times the copy ratio of 1, a constant of the
model. The command bench ``model`` (``lento_peak/model_bench.py``) takes each term from a block
bench of its own at the corner that signoff sets (``lento_peak/blocks.py``):

.. list-table::
   :header-rows: 1

   * - Term
     - Block bench
   * - I_core(T), and the current into ibias
     - ``ptat_core`` with its start-up, ibias loaded by the buffer, ``.dc temp``; the M2 current is
       read from the devices' own ``ids``
   * - VGS_leg(I, T)
     - one leg diode from the size table, a current sweep from 0.1 to 5 uA at each temperature,
       interpolated in ln(I)
   * - R1(T)
     - one R1 string with its switch from the size table, at the predicted leg current and with
       its switch's source held at the predicted diode voltage
   * - Vos(T)
     - the buffer as a follower into 10 pF, at the predicted vraw and the core's bias current

No voltage or current of the whole circuit enters the prediction. The bench runs the tempco and
noise decks of ``benches/`` on the extracted reference only to compare their vout and noise with
the model's. The fit of A + B T + C T ln(T) to the prediction
leaves at most 0.33 mV. The noise is built at the corner's temperature from the reference's density
at vraw, the filter's transfer and own density at vfilt, and the buffer's gain and input-referred
density. The runs below are ``signoff sim signoff/lento_peak.toml model --corner
typical,slow_cold,fast_hot --at low_power=0,1 --samples 0`` (reference extracted).

.. list-table:: Model against the whole circuit, -40 to 105 C
   :header-rows: 1

   * - Corner, range
     - Worst difference (mV)
     - A (V)
     - B (mV/K)
     - C (uV/K)
     - Noise, model (uVrms)
     - Noise, circuit (uVrms)
   * - typical, low-noise
     - 0.64
     - 0.4823
     - 0.695
     - -102.3
     - 25.4
     - 25.5
   * - typical, low-power
     - 0.41
     - 0.4690
     - 1.018
     - -151.6
     - 64.1
     - 64.0
   * - slow_cold, low-noise
     - 0.55
     - 0.5132
     - 1.157
     - -170.9
     - 21.6
     - 21.7
   * - slow_cold, low-power
     - 0.50
     - 0.4999
     - 1.483
     - -220.8
     - 54.6
     - 55.2
   * - fast_hot, low-noise
     - 1.62
     - 0.4485
     - 0.313
     - -41.4
     - 29.9
     - 30.0
   * - fast_hot, low-power
     - 0.50
     - 0.4337
     - 0.660
     - -93.9
     - 75.1
     - 74.3

The largest difference, 1.62 mV at 105 C at fast_hot in the low-noise range, grows with
temperature, and the model lies below the circuit. The same run with the schematic reference
differs from the extracted one by under 0.04 mV, so extraction is not the cause. An operating
point of the schematic circuit at 105 C (scratch, the tempco deck with the devices'
``ids`` printed) gives 1.590 uA in the copy's channels against 1.588 uA in M2's, so the copy's
drain voltage costs only 0.12 %, but 1.626 uA in the leg diode. The extra 2.4 % reaches the leg's
nodes outside the copy's channel, most likely as junction and gate-induced leakage at 105 C, which
the isolated diode and string benches do not carry. It raises VGS by about 1 mV. The row is met
with 0.38 mV to spare, so the model was left without a leakage term.

The planted fault ``wide_leg_copy`` draws the leg copy 5 % wider in the size table. On a patched
copy (``make cells gds``), the drawn checks pass (``signoff run signoff/reference.toml --only
drawn``: drc, lvs and pex), and the model bench at typical in the low-power range gives 15.65 mV
against 0.41 mV unpatched (``signoff sim signoff/lento_peak.toml model --corner typical --at
low_power=1 --samples 0``), while A, B and C stay as they were.

Crossings
---------

The specification asks for the corners where the slow and cold, the fast and hot at low supply, and
the passives against the transistors cross. ``crossings/crossings.toml`` holds six such corners
with the cells, layout key, options and benches of ``signoff/lento_peak.toml``, and ``make
crossings`` runs each block's shortest bench there with ``signoff sim``: the start-up (settle),
the core and leg (tempco, which prints the headroom rows), the filter (noise), the buffer
(stability) and the switches. It runs outside CI.

It was run once on the schematic after the change to unit strings, and once more on the extracted
reference. The two runs agree within 1 mV on vout. The largest change is the low-power tempco at ff
with wcs passives, 15.7 ppm/C on the schematic and 20.0 ppm/C extracted. It was run a third time on
the extracted reference after the buffer gained its power-up hold (below, "Output overshoot at
power-up"), which moved that tempco to 20.7 ppm/C and no other figure by more than 0.3 ppm/C,
0.1 uVrms or 0.1 degree. The table below is a fourth run, made after the buffer's supply-rejection
change (below, "Supply rejection at 100 kHz"), once the stability bench printed the gain margin
and the switches bench read the buffer's Rz2 switch (``make crossings``, filter and buffer on their
schematics). Against the third run, the least phase margin moved from 68.9 to 74.4 degrees, the
low-power noise by up to 1.3 uVrms, and the switch share at ss, 1.08 V and 105 C from 0.75 to
0.98 %, which is now the Rz2 switch. The tempco sweep sets its own temperature, so crossings that
differ only in temperature give the same tempco row.

.. list-table:: Crossings on the extracted reference (``make crossings``), low-noise / low-power range
   :header-rows: 1
   :widths: 18 9 8 47 18

   * - Crossing
     - Bench
     - Range
     - Figures
     - Limits
   * - ss, 1.32 V, -40 C, passives wcs
     - settle
     - LN / LP
     - vout 0.566 / 0.566 V, settled in 0.82 / 0.88 ms, injector VSG 6.3 / 6.3 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 32.2 / 27.9 ppm/C, least VSD of M1 8.18 / 8.17 VT, least diode VGS 0.288 / 0.288 V, injector VSG at most 6.3 / 6.3 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 21.5 uVrms (low-power range 53.5, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 79.5 / 101.3 deg, gain margin 25.2 / 31.1 dB, input pair VDS 0.487 / 0.534 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 0.40 % (Rz2 switch 29 Ohm)
     - 1 %
   * - ff, 1.08 V, 105 C, passives bcs
     - settle
     - LN / LP
     - vout 0.474 / 0.470 V, settled in 0.29 / 0.33 ms, injector VSG 2.2 / 2.2 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 91.6 / 49.0 ppm/C, least VSD of M1 5.46 / 5.46 VT, least diode VGS 0.185 / 0.185 V, injector VSG at most 4.4 / 4.5 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 30.2 uVrms (low-power range 74.5, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 74.4 / 98.6 deg, gain margin 21.4 / 26.9 dB, input pair VDS 0.285 / 0.372 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 0.53 % (Rz2 switch 60 Ohm)
     - 1 %
   * - ss, 1.08 V, 105 C, passives bcs
     - settle
     - LN / LP
     - vout 0.585 / 0.582 V, settled in 0.29 / 0.34 ms, injector VSG 1.7 / 1.8 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 108.1 / 85.6 ppm/C, least VSD of M1 8.36 / 8.35 VT, least diode VGS 0.297 / 0.297 V, injector VSG at most 3.2 / 3.2 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 32.0 uVrms (low-power range 78.1, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 75.7 / 98.2 deg, gain margin 21.1 / 26.5 dB, input pair VDS 0.150 / 0.238 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 0.98 % (Rz2 switch 130 Ohm)
     - 1 %
   * - ff, 1.32 V, -40 C, passives wcs
     - settle
     - LN / LP
     - vout 0.457 / 0.457 V, settled in 0.82 / 0.87 ms, injector VSG 8.1 / 8.1 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 24.9 / 20.7 ppm/C, least VSD of M1 5.26 / 5.26 VT, least diode VGS 0.177 / 0.177 V, injector VSG at most 8.1 / 8.1 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 20.6 uVrms (low-power range 51.0, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 79.6 / 101.5 deg, gain margin 25.5 / 31.5 dB, input pair VDS 0.618 / 0.665 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 0.31 % (Rz2 switch 19 Ohm)
     - 1 %
   * - ff, 1.32 V, 105 C, passives wcs
     - settle
     - LN / LP
     - vout 0.459 / 0.456 V, settled in 0.59 / 0.64 ms, injector VSG 3.6 / 3.6 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 24.9 / 20.7 ppm/C, least VSD of M1 5.26 / 5.26 VT, least diode VGS 0.177 / 0.177 V, injector VSG at most 8.1 / 8.1 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 28.2 uVrms (low-power range 68.5, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 79.5 / 103.1 deg, gain margin 22.7 / 28.9 dB, input pair VDS 0.547 / 0.624 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 0.36 % (Rz2 switch 39 Ohm)
     - 1 %
   * - ss, 1.08 V, -40 C, passives bcs
     - settle
     - LN / LP
     - vout 0.576 / 0.575 V, settled in 0.40 / 0.45 ms, injector VSG 3.2 / 3.2 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 108.1 / 85.6 ppm/C, least VSD of M1 8.36 / 8.35 VT, least diode VGS 0.297 / 0.297 V, injector VSG at most 3.2 / 3.2 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 23.0 uVrms (low-power range 57.7, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 75.3 / 97.4 deg, gain margin 23.3 / 29.0 dB, input pair VDS 0.234 / 0.287 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 0.76 % (Rz2 switch 98 Ohm)
     - 1 %

Every row is met at every crossing, and no operating point fell back to a transient one. The
supply current is judged at typical only, and at 1.08 V and 105 C with bcs resistors it reaches
253.6 uA in the low-noise range and 34.8 uA in the low-power range, above the typical limits of 240
and 30 uA. The tightest margins are the Rz2 switch at ss, 1.08 V and 105 C with bcs passives (0.98 % of
Rz2 against 1 %), the headroom of M1 at ff with wcs passives (5.26 VT against 5), the input pair's
VDS at ss, 1.08 V and 105 C (0.150 V against 0.1 V) and vout at ff with wcs passives (0.456 V,
inside the 0.4 V limit of every corner and just over the 0.45 V of typical).
No block stopped working, so no row was added.

Design failures
---------------

Wide single fingers
   A 32/2 um PMOS with one finger carried a quarter of the current of four 8 um fingers, and a
   96 um one a tenth (scratch: operating points of single devices at typical). The kit's PMOS model
   loses current above about 14 um a finger, and its NMOS current per micron rises with finger
   width. The first core therefore sourced 0.25 uA at ibias instead of 8.9 uA. Every device of the
   reference now keeps a finger at or below 10 um (``FINGER_MAX`` in ``cells/slices.py``), and the
   buffer's PMOS load and second stage use two fingers. The buffer's NMOS input pair keeps one
   20 um finger a unit, since NMOS current per micron rises with finger width and both sides of the
   pair use the same unit. The ``finger_sweep`` bench (``signoff sim
   signoff/lento_peak.toml finger_sweep --corner C``, one finger at l = 2 um and VSG = 0.45 V)
   gives the PMOS current per micron below. Against an 8 um finger, a 14 um one loses 2.1 %, 1.9 %
   and 2.4 % at typical, fast_hot and slow_cold, a 16 um one 3.8 %, 3.2 % and 5.3 %, and a 20 um one
   17 %, 12 % and 27 %.

   .. list-table:: PMOS current per micron of finger width (nA/um), finger_sweep bench
      :header-rows: 1

      * - Finger (um)
        - typical
        - fast_hot
        - slow_cold
      * - 2
        - 327
        - 819
        - 78.4
      * - 8
        - 300
        - 750
        - 72.1
      * - 10
        - 298
        - 744
        - 71.5
      * - 14
        - 294
        - 736
        - 70.4
      * - 16
        - 289
        - 726
        - 68.3
      * - 20
        - 250
        - 662
        - 52.8
      * - 32
        - 68
        - 302
        - 4.5

Leg disable on the wrong phase
   The pull-down of vraw took en instead of its complement, so it shorted vraw while the IP ran
   (vraw 0.20 V at typical, scratch transient of ``reference``). It now takes the local en
   complement, and vraw is 0.643 V with the first R1.

Start-up injector left on at fast_hot
   With four 0.15/10 um devices, the weak stack matched the replica at ff and -40 C, and the
   injector VSG reached 0.45 V. The extra current raised the fast_hot tempco to 109 ppm/C
   (scratch DC temperature sweep of ``reference``, low-noise range). Eight 0.15/25 um devices
   bring the injector VSG under 7 mV at every corner.

Off slices loading the buses
   Each forcing-mirror device leaks about 1 nA through its gate at fast_hot, and an NMOS link that
   is off with VGS = 0 leaks about 12 nA. In the low-power range seven off slices hung these on the
   buses of the one live slice, and vraw differed between the ranges by 13 mV at 105 C (scratch DC
   sweep at fast_hot). The forcing-mirror gates of a slice now sit behind a PMOS link and are held
   at vss when the slice is off, and every switch that is off sees a negative gate drive. The
   ranges now agree within 2 mV over the sweep.

Gate links in the noise path
   Holding the PMOS gates of off slices needed links between each slice and the pgate and pmirror
   buses. Those links are weak at the high voltage of these nodes, and their thermal noise reached
   the pair, at half of the 25.9 uVrms at vfilt (scratch ``.noise`` of ``reference`` and the
   filter at typical). The PMOS gates are now wired to the buses, and off slices are cut only by
   switches in their drains and strings. The same run gave 22.1 uVrms.

M1 drain switch without drive at fast_hot
   An NMOS drain switch for M1 sits near 1.1 V at fast_hot with 0.2 V of gate drive. The core ran
   away and vraw rose to 1.23 V at 105 C (scratch DC sweep). The switch is now a transmission gate.

R string switch over 1 %
   An 80/1 um NMOS string switch took 5.0 % of its string at fast_hot, because the string sits near
   vdd there (scratch operating point). The switch is now a transmission gate of a 120/1 um NMOS
   and a 60/0.5 um PMOS, which takes 0.62 % at slow_cold and 0.43 % at fast_hot (switches bench).

Noise analysis without an AC source
   ``.noise`` of the whole circuit stopped with "Too many iterations without convergence" although
   the operating point had converged. The input source of the analysis had no AC value. The noise
   bench now gives the supply source ``ac 1``, and the analysis runs at every corner.

Buffer offset and current
   The first buffer had 3.5 mV of systematic offset, because the kit's NMOS has a gain of only 20
   to 50 and the pair drains sat at different voltages. The load now runs at the current density
   of the second stage, and the offset is about 0.2 mV. DIBL put the low-power buffer current 18 %
   over its ratio, which a bias length of 8 um corrected. Rz was raised from 1.35 to 2.1 kOhm,
   which took the low-power phase margin at fast_hot from 65 to 68 degrees (block bench
   ``benches/buffer_loop.sp``).

Operating point lost in the resistor strings
   With R and R1 as strings of 20 um units the reference has 360 resistor instances, and the first
   Newton solve of the DC temperature sweep was singular at -40 C in the low-noise range (typical,
   ``signoff sim signoff/lento_peak.toml tempco --corner typical``). Gmin and source stepping
   failed, and ngspice's transient operating point stopped with vfilt at 0.05 V while vraw sat at
   0.51 V, a state with current in the filter and so no DC solution. That point set the box
   tempco to 6115 ppm/C. The ``[spice]`` options now add ``rshunt=1e12``, 1 pS from every node to
   ground, the size of the gmin that ngspice already puts across every junction. The same run then
   converged at every point and gave 31.9 ppm/C. The largest current rshunt adds is 1.3 pA, at the
   supply-side nodes, against at least 100 nA a slice.

Post steps in a shell
   The sign-off command runs a post step through bash, which refused the bare ``v(vout)`` column
   name. The column is now quoted in ``signoff/lento_peak.toml``.

Output overshoot at power-up
   During the 10 us supply ramp of the settle bench the output rose above its final value, most in
   the low-power range: 0.781 V against a final 0.515 V at typical (``signoff sim
   signoff/lento_peak.toml settle --corner typical --at low_power=0,1 --samples 0``, reference
   extracted), and 0.736 V against 0.565 V at slow_cold, 0.591 V against 0.565 V in the low-noise
   range there (same bench at slow_cold). The cause is the buffer: until the reference's current
   flows, ibias is zero, so the output sink M6 is off while the gate of the second-stage PMOS M5
   starts at ground, held there by the 10 pF Miller capacitor, and M5 pulls the output up with the
   supply. The buffer now holds itself off until its bias flows: a node ``hold`` follows the
   supply through 0.1 pF and a weak PMOS stack, and is pulled to ground by a quarter-size copy of
   the bias mirror once ibias flows. While hold is high, a PMOS clamps the drive node to vdd and
   an NMOS holds the output at ground. In use hold sits within 15 mV of ground and both clamps are
   off. The buffer's own bench, with its bias started 30 us after the supply, keeps the output
   under 0.1 mV until the bias comes (``benches/buffer_loop.sp``, scratch runs at ss, -40 C,
   1.08 V and ff, 105 C, 1.32 V in both ranges).

   After the change the peak of vout during start-up equals its final value within 1 mV at the
   three corners in both ranges (``signoff run signoff/lento_peak.toml``, reference extracted,
   ``vout_peak_v`` of the settle bench):

   .. list-table:: Peak of vout during power-up, low-noise / low-power range
      :header-rows: 1

      * - Corner
        - Peak
        - Final
      * - typical
        - 0.516 / 0.515 V
        - 0.516 / 0.515 V
      * - slow_cold
        - 0.565 / 0.565 V
        - 0.565 / 0.565 V
      * - fast_hot
        - 0.476 / 0.473 V
        - 0.476 / 0.473 V

   The change cost nothing measurable elsewhere: at typical the phase margin moved from 92.44 to
   92.41 degrees in the low-noise range and from 71.60 to 71.59 in the low-power range (stability
   bench), the supply current from 23.94 to 24.00 uA in the low-power range, and the settling time
   by under 0.01 ms (settle bench). In the same sign-off run the worst phase margin stayed 68.9
   degrees and the integrated noise 30.0 uVrms.

Supply rejection at 100 kHz
---------------------------

The supply reaches the output mainly through the buffer's Miller capacitor. The drive node must
follow vdd to hold the gate-source voltage of M5, and Cc, tied to the quiet output, draws a current
of 2πf·Cc per volt of ripple from it. In the first cut the pair could supply that current only from
an input error, so the rejection is about the loop's unity-gain frequency over f. That frequency is
6.3 MHz in the low-noise range and 0.99 MHz in the low-power range at typical
(``benches/buffer_loop.sp``), which gives 36 and 20 dB at 100 kHz.

The reference adds its own ripple through the filter. At 100 kHz vfilt carries -44.0 to -49.5 dB of
the supply at the three corners, the most at fast_hot in the low-power range (scratch: the psrr deck
of the runs below with ``vdb(xdut.vfilt)`` printed). The output ripple is the sum of this ripple and
the buffer's own, and in several runs below the two partly cancel, so the output can carry less
ripple than vfilt.

Three attempts were made on the buffer. Each was run on its own revision of ``cells/buffer.spice``
after ``make gds``, so the reference is the netlist extracted from its layout, and the filter and
the buffer are simulated from their schematics. The figures below come from these commands:

.. code-block:: text

   signoff sim signoff/lento_peak.toml psrr --corner typical,slow_cold,fast_hot --at low_power=0,1 --samples 0
   signoff sim signoff/lento_peak.toml stability --corner typical,slow_cold,fast_hot --at low_power=0,1 --samples 0
   signoff sim signoff/lento_peak.toml noise --corner typical,slow_cold,fast_hot --at low_power=0 --samples 0
   signoff sim signoff/lento_peak.toml settle --corner typical --at low_power=0,1 --samples 0

The buffer's own deck, ``benches/buffer_loop.sp``, now also prints the phase margin and the gain
margin (``gain_margin_db``, the loop gain below unity where its phase first passes -180 degrees). It
was run by hand at each of the three corners in both ranges, with the corner's model sections,
temperature and vdd in a header, ``num_threads=1``, and ``PDK=ihp-sg13g2``.

.. list-table:: psrr_db at 100 kHz (psrr bench), low-noise / low-power range
   :header-rows: 1

   * - Corner
     - First cut
     - Attempt 1
     - Attempt 2
     - Attempt 3 (kept)
   * - typical
     - 36.0 / 21.2
     - 50.7 / 46.2
     - 51.0 / 40.8
     - 51.0 / 48.0
   * - slow_cold
     - 34.5 / 19.2
     - 50.3 / 47.1
     - 51.2 / 35.7
     - 51.2 / 43.8
   * - fast_hot
     - 37.4 / 23.4
     - 49.4 / 44.4
     - 49.5 / 49.2
     - 49.5 / 49.0

.. list-table:: Cost of each attempt
   :header-rows: 1

   * - Figure
     - First cut
     - Attempt 1
     - Attempt 2
     - Attempt 3 (kept)
   * - Worst phase margin (stability bench), limit 55 deg
     - 68.9 deg, fast_hot, low-power
     - 80.2 deg, slow_cold, low-noise
     - 57.6 deg, fast_hot, low-power
     - 74.2 deg, fast_hot, low-noise
   * - Least gain margin (buffer_loop bench)
     - 17.6 dB, fast_hot, low-power
     - 0.3 dB, fast_hot, low-power
     - 23.7 dB, slow_cold, low-noise
     - 24.0 dB, slow_cold, low-noise
   * - Noise, low-noise range, typical / slow_cold / fast_hot, limit 50 uVrms
     - 25.5 / 21.7 / 30.0 uVrms
     - 25.5 / 21.9 / 29.9 uVrms
     - 25.5 / 21.7 / 30.0 uVrms
     - 25.5 / 21.7 / 30.0 uVrms
   * - Supply current at typical, low-noise / low-power, limits 240 / 30 uA
     - 178.7 / 24.0 uA
     - 178.4 / 23.9 uA
     - 178.7 / 24.0 uA
     - 178.7 / 24.0 uA

Attempt 1, indirect compensation through a split-length pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each 20/4 um pair unit was split into a 20/3 um device at the tail and a 20/1 um device at the
drain, with the gates joined and the gate area unchanged. Cc was moved from drive to the split node
of the drive side (``split2``), and Rz was removed. The split node is held by the input and the
tail, not by vdd, so Cc carries no supply current, and the upper device, with three times the W/L of
the lower one, passes about three quarters of the compensation current on to drive. The rejection
rose to at least 44.4 dB.

The loop rings, however. The split node's conductance comes from the pair's own current (16 uA a
side, 2 uA in the low-power range), so above the frequency where Cc shorts the output to that node,
the local path from the output through Cc and the upper device to the gate of M5 adds a second
integration. The loop gain comes back to within 0.3 to 2.2 dB of unity where its phase passes -180
degrees, at 46 to 55 MHz in the low-noise range and 11 to 15 MHz in the low-power range (buffer_loop
bench, and the ``loop.dat`` of the stability runs). The phase margin row reads only the first unity
crossing and still gives 80 degrees, but a loop this close to oscillation cannot be kept. Scratch
variants at typical (stability bench) with 2.1 or 4.2 kOhm in series with Cc, 2 to 10 pF from drive
to vdd, a 20/2 over 20/2 split, or Cc of 5 or 20 pF kept the gain margin under 3 dB or lost the
phase margin. A 1 pF Miller part beside 8.9 pF at the split node gave 6.8 dB. A separate current
buffer with several times the pair's current would damp the ring, but the low-power range has only
6 uA of supply current left.

Because the phase margin row missed this loop, the stability bench now also prints the gain margin
where the loop's phase passes -180 degrees (``gm_db``), and a row of the project's own asks for at
least 10 dB in both ranges at every corner. On the kept buffer the loop.dat files of the ``make
datasheet`` run on e2e5ece give 22.0 to 30.4 dB, the least at fast_hot in the low-noise range
(``python3 -m lento_peak.measure gain-margin loop.dat`` in each run folder).

Attempt 2, a copy of Cc on the mirror node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Miller compensation was restored, and a second cap_cmim plate of the same 81.6 by 81.6 um (CM) was
placed from the mirror node to vss. The mirror node follows vdd as drive does, so M3 now also draws
2πf·Cc per volt of ripple, and M4 delivers that current to drive, where Cc takes it. The pair no
longer needs an input error, and in the low-noise range the rejection rose to 49.5 to 51.2 dB.

CM also puts a pole at gm3/CM into the mirror, which cost 11 to 15 degrees of phase margin. The
current of the copy lags the supply by CM/gm3 and that of Cc by Rz·Cc. With Rz at 2.1 kOhm the two
match in the low-noise range, but 1/gm3 is eight times larger in the low-power range, and the
rejection there stopped at 35.7 dB at slow_cold. Scratch runs with plates 9 % smaller or 11 % larger
lowered it in that range at both typical and slow_cold, so the residue is the lag and not the size
of the copy.

Attempt 3, Rz matched to the mirror in each range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 3 keeps CM and splits Rz into Rz1 (1/8 um rppd, from drive) and Rz2 (1/56 um rppd, on the
output side of Cc). An NMOS switch of 160/1 um across Rz2, driven by the inverse of low_power,
shorts Rz2 in the low-noise range, so Rz is about 2.1 kOhm there and 16.5 kOhm in the low-power
range, eight times as large, as 1/gm3 is. The buffer now uses its low_power pin, through a local
inverter. Because the bias current is n·VT·ln(3)/R and M3 runs in weak inversion, 1/gm3 is
proportional to the core's rppd resistor R, so an rppd Rz keeps the match over temperature and
resistor corners.

The rejection is at least 43.8 dB at the three corners in both ranges, the least at slow_cold in the
low-power range. In the low-power range the zero of Rz and Cc also moves from the right half plane
to near the unity-gain frequency, and the phase margin there rose to 99 to 101 degrees. Noise and
supply current did not change, because CM is not a noise source, Rz2 is shorted in the low-noise
range, and neither draws current.

The design review chose one fixed Rz, because a switch at mid-rail has no overdrive and carries no
DC current for the switches bench to read ("Design review", case 5). This switch sits on the output
side of Cc, where VGS is at least 0.48 V at slow_cold for vout up to 0.6 V. During the attempt it
was read by a block deck of the buffer alone, which pushed 1 uA through Rz2 and the switch and gave
at most 0.80 % of Rz2 at slow_cold over vout from 0.4 to 0.6 V. That deck was then folded into the
switches bench, so that the row ``switch_resistance`` judges this switch with the strings. The
bench pushes 1 uA from the output into the node between Cc and Rz2, which returns to the output
through the switch and Rz2, and reads Rz2 alone in a second copy of the circuit held in the
low-power range, where the switch is off.

.. list-table:: Rz2 switch in the low-noise range (``signoff sim signoff/lento_peak.toml switches --corner typical,slow_cold,fast_hot --at low_power=0 --samples 0``)
   :header-rows: 1

   * - Corner
     - Switch
     - Share of Rz2
   * - typical
     - 41 Ohm
     - 0.29 %
   * - slow_cold
     - 89 Ohm
     - 0.56 %
   * - fast_hot
     - 40 Ohm
     - 0.30 %

Rows of the kept design
~~~~~~~~~~~~~~~~~~~~~~~

Attempt 3 is kept in ``cells/buffer.spice``. Every binding row the buffer can move still holds at
the three corners in both ranges. The full sign-off on this revision (``signoff run
signoff/lento_peak.toml``, reference extracted) ends in SIGNOFF OPEN on the model row alone, and
reports the stretch row ``psrr_100k`` met with 43.8 dB at slow_cold in the low-power range. The
settle, startup and tempco benches were run with the same options as the stability bench above
(``--corner typical,slow_cold,fast_hot --at low_power=0,1 --samples 0``), and the mismatch bench
with ``--corner typical --at low_power=0,1 --samples 50``.

.. list-table:: Kept design (attempt 3), low-noise / low-power range
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - vout (settle bench)
     - 0.516 / 0.515 V
     - 0.565 / 0.565 V
     - 0.476 / 0.473 V
     - 0.4 to 0.95 V (0.45 to 0.9 V at typical)
   * - Settling after a 10 us supply ramp
     - 0.51 / 0.56 ms
     - 0.82 / 0.88 ms
     - 0.29 / 0.33 ms
     - 2 ms
   * - Settling after the end of a 1 ms supply ramp
     - 0.00 / 0.05 ms
     - 0.43 / 0.51 ms
     - 0.00 / 0.00 ms
     - 2 ms
   * - Settling after en rises again
     - 0.52 / 0.57 ms
     - 0.83 / 0.88 ms
     - 0.29 / 0.34 ms
     - 2 ms
   * - Box tempco
     - 31.8 / 20.3 ppm/C
     - 30.9 / 25.9 ppm/C
     - 104.8 / 70.0 ppm/C
     - 200 ppm/C
   * - Phase margin
     - 77.2 / 100.3 deg
     - 80.0 / 100.6 deg
     - 74.2 / 99.3 deg
     - 55 deg
   * - Input pair VDS
     - 0.387 / 0.452 V
     - 0.253 / 0.300 V
     - 0.517 / 0.604 V
     - 0.1 V

The mismatch run gave a sigma over mean of 0.30 % in the low-noise range and 0.95 % in the low-power
range (limit 1.5 %), against 0.29 % and 0.95 % in the sign-off run before the change. The peak of
vout in the settle bench equals its final value at every corner in both ranges, and the tempco
bench's headroom rows did not move (least VSD of M1 5.49 VT, least leg diode VGS 0.186 V, injector
VSG at most 6.6 mV, all at fast_hot).

In the buffer_loop bench, which starts the bias 30 us after the supply, the output now peaks at up
to 0.643 V (fast_hot, low-noise range) against at most 0.577 V before, with a final value near
0.55 V. CM holds the mirror node near vdd while the pair's current starts, so M4 is late and the pair
pulls drive low for a while. In the whole circuit the reference's current rises slowly, and the
settle bench shows no peak above the final value. During the 1 ms ramp of the startup bench at
fast_hot in the low-noise range, vout reaches 0.548 V at 0.53 ms, as it does with the first cut
(``startup.dat`` of the startup runs).

The six crossings of ``make crossings`` were not part of the row, but psrr and stability were run
there as well (``signoff sim crossings/crossings.toml BENCH --corner CROSSINGS --at low_power=0,1
--samples 0``, with the six crossing names). The first cut gave 19.3 to 37.5 dB there, and attempt 3
gives 45.2 to 53.3 dB, except at ss, 1.08 V and 105 C in the low-noise range, where it rose from
35.3 to only 39.5 dB. There the input pair has 0.150 V of VDS, and the rejection falls steeply as
the pair approaches triode. With vraw replaced by a 0.55 V source instead of its 0.582 V, and the
buffer's bias by an ideal current, the same circuit gives 54.8 dB, against 38.4 dB at 0.582 V
(scratch: the psrr deck at that crossing). Scans of CM and Rz1 moved it by under 0.4 dB. The phase
margin at the crossings lies between 74.4 and 103.1 degrees.
