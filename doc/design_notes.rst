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

* Each slice is a whole peaking branch of its own: M1 through its own R into its own forcing-mirror
  sink, fed from its own M2 units and forcing-mirror diode. Only the gates of M1 and M2 are on the
  pgate and pmirror buses, so no switch sits between the peaking pair and its bus. The slice's M1
  drain and the bottom of its R are tapped onto the pmirror and pgate nodes of slice 0 through
  taps, which carry only the mismatch between slices (design notes, "Range change while
  running").
* The taps are NMOS, whose gates at vdd put no current that follows vdd into the buses (design
  notes, "Line regulation"); they conduct in weak inversion (design notes, "Range switch
  resistance"). The forcing-mirror drain switches are NMOS, on the low side.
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
* The dummy bars at the left end of the resistor rows keep 0.3 um from the vdd strap, since both
  are wider than 0.3 um and the kit's rule M1.e asks 0.22 um beside such a line
  ("Space beside wide Metal1" under "Design failures").

Extraction is capacitance only, so the script sums the metal and vias of each string's links at
typical (110 mOhm/sq on Metal1, 88 mOhm/sq above, 9 Ohm a via, from the kit's extraction rules).
The links add 18.3 Ohm to each R string against a budget of 36.4 Ohm (0.1 % of 36.4 kOhm), and
62.1 Ohm to each R1 string against 197.6 Ohm (``tests/test_layout.py``). The same tests compare the
623 fingers of the extracted MOS devices with the schematic's finger width and length, which the
lvs check of signoff does not compare.

Layout of the noise filter
--------------------------

``layout/noise_filter.py`` draws ``noise_filter`` from the X lines of ``cells/noise_filter.spice``.
It follows the rhigh chain from vraw to vfilt and stops on a broken chain, on segments or plates of
unequal size, and on a plate whose first node is not vss.

.. image:: noise_filter_layout.png
   :width: 600

The cell is 272.5 by 162.5 um (44,281 um2, ``signoff run signoff/noise_filter.toml``).

* The eight rhigh segments of 1 by 183 um lie along x at the bottom, at a 2 um pitch, each with the
  PCell's own length, with one dummy row below and one above whose heads are on vss. The segments
  are linked on Metal1 at alternating ends.
* The eight cap_cmim plates of 64.5 um stand in a 4 by 2 array at a 67 um pitch above the
  resistors. The kit's PCell puts the MIM's Metal5 plate (MINUS) below and the TopMetal1 plate
  (PLUS) above, and signoff's lvs takes the top plate as the first node, so the netlist names vss
  first on every plate. The kit's cap_cmim model is a capacitor with 55 mOhm in series with its
  first pin, so the swap moves no figure.
* The Metal5 plates form one sheet of vfilt. The top plates are strapped on TopMetal1 to a vss bar
  above the array, so only vss lies over vfilt, and no metal from Metal1 to Metal4 runs under the
  array. vfilt reaches the sheet by a Metal4 riser left of the plates.
* A ring of ptap1 ties every 5 um runs round the block on vss, with one more row between the
  resistors and the plates. The ports vraw, vfilt and vss are Metal3 stubs at the left edge.

The time constant of the extracted filter loaded by the buffer as a follower is 0.112 ms at
typical (``filter_step``, ``signoff run signoff/noise_filter.toml``), against 0.1112 ms for the
schematic with the same load and 0.1093 ms for the extracted filter alone (scratch deck without
the buffer). The buffer's input adds about 2.5 %.

Layout of the buffer
--------------------

``layout/buffer.py`` draws ``buffer`` from the X lines of ``cells/buffer.spice`` with the device,
band and track helpers of ``layout/reference.py``. Two long resistors are written in the netlist
as the straight segments that are drawn. The offset's second segment (rppd 0.5 by 1,050 um) is
seven units of 0.5 by 150 um, the size of the first segment, so the two drops match as a count,
and the bias filter (rhigh 1 by 368 um) is four segments of 92 um. The extra heads add about
0.15 % and 0.1 % to the two (the models' end resistance).

.. image:: buffer_layout.png
   :width: 600

The cell is 392.4 by 151.9 um (59,628 um2, ``signoff run signoff/buffer.toml``). From the bottom
up it holds one row of plates, the bias row, two pair rows and the PMOS row.

* Plate row: Rz2, Rz1 and the Rz2 switch at the left, then the four 57.7 um plates in one
  orientation in the order CCa, CMa, CMb, CCb, so Cc and CM share a centre, then CL, CR and CP.
  Each plate is reached through TopMetal1 and Metal5 tabs above the row.
* Bias row: the 37 units of 4 by 8 um between two dummies, in the order twelve M6, four tail, MRT,
  MBa, MNB, MBb, MRS, four tail and twelve M6, so MB sits at the centre and the tail and the sink
  are symmetric about it.
* Input pair: two rows of a dummy, a replica unit, ten alternating M1 and M2 units and a dummy,
  ABAB over BABA, so the ten units of each side share a centroid. The small NMOS devices sit to
  the left of the rows, with a row of substrate ties above.
* PMOS row, one N-well: the M5 units beside the vdd strap, then M3a, M4a, M4b, M3b between
  dummies, then the control's PMOS devices.
* Resistor column: the eight offset units between two dummies and the four rhigh segments stand
  upright to the right of the vss strap.
* Wiring as in the reference: Metal2 risers, a Metal3 track for each net in each band and Metal4
  columns over the left 20.6 um. The ports are on Metal4 at the top edge, and vdd and vss are 2 um
  Metal1 straps. The out net runs on 1.2 um Metal3 tracks and a 1.2 um Metal4 column with three
  Via3 cuts at each track, and the vss rail under the bias row is 3 um wide (about 13 Ohm end to
  end).

The phase margin of the extracted buffer alone (``buffer_loop``, ``signoff run
signoff/buffer.toml``) is 76.9 and 96.8 deg at typical, 81.2 and 100.6 deg at slow_cold and 72.4
and 92.2 deg at fast_hot, in the low-noise and low-power ranges, 0.2 to 0.5 deg under the
schematic's.

The same bench's power-up with the bias arriving 30 us after the supply, as a 1 us step, carries
vout up to 0.937 V at fast_hot against a final 0.552 V (0.887 V on the schematic). The input sits
at its full value while the bias is absent, so the first stage slews from a clamped output once
the bias steps in. No row holds this figure. In the whole circuit the bias and vraw rise together
and the filter makes vfilt lag, and the startup bench shows at most 0.00004 mV above the final
value after en rises (``make datasheet`` on 2ff7899, three corners, both ranges).

Layout of the macro
-------------------

``layout/lento_peak.py`` reads the three blocks' GDS, places them as instances and joins them with
straight tracks, and writes ``build/gds/lento_peak.gds`` and the abstract
``build/lef/lento_peak.lef``.

.. image:: lento_peak_layout.png
   :width: 600

The macro is 504.5 by 345.45 um (174,280 um2, ``signoff run signoff/lento_peak_macro.toml``).

* The buffer sits at the origin with its ports facing up. The reference is mirrored over it, its
  ports facing down, and the filter stands to its right beyond a 7.2 um gap. The filter is not
  mirrored, because its ports already lie near its lower edge.
* A channel of 17.5 um between the rows holds one Metal3 row for each net, from the top: vraw, a
  vss row, vfilt, a free row, vout (1.2 um), low_power, ibias and en. ibias has a free row on each
  side. The blocks' Metal4 columns run on into the channel, and the filter's three ports come out
  on Metal4 columns in the gap, below its plate array. No track crosses the plate array on any
  layer. Every crossing is at a right angle, Metal3 against Metal4. The blocks' port orders force
  one vraw and vfilt crossing in the gap (0.14 fF extracted).
* The two vdd straps are joined by a 2 um Metal1 bar across the channel, and the vdd pin sits on a
  via stack on that bar.
* The pins vdd, en, low_power and vout are Metal3 at the left edge, and vss is a 12 um Metal4 pin
  at the right edge. The inner nets vraw, vfilt and ibias are labelled in the top cell.

Star ground
~~~~~~~~~~~

Each block returns its current on its own vss leg of Metal3, Metal4 and Metal5 in parallel, with
via arrays at both ends, and the legs meet only in the vss pin. The script sums each leg at
typical from the kit's sheet and via resistances.

.. list-table:: vss legs to the star pin (``python3 layout/lento_peak.py``)
   :header-rows: 1

   * - Leg
     - Width (um)
     - Resistance (Ohm)
   * - noise filter
     - 2
     - 4.40
   * - reference
     - 4
     - 2.97
   * - buffer
     - 4
     - 1.62

The only metal that the leg diode's return shares with the buffer's is the pin itself, 2 um deep
across a 4 um leg, 0.044 Ohm, or 6 uV at the buffer's 140 uA. The test
``test_star_ground_keeps_the_buffer_return_out_of_vout`` holds it under 0.1 mV. The reference's own current, about 50 uA in the
low-noise range, drops about 0.15 mV across its leg, which moves vout by as much against the pin.
That drop is the reference's own, constant at a given corner, and no simulation holds it, because
extraction is capacitance only.

LEF
~~~

The LEF gives the macro's size, each pin on its own metal, and obstructions on Metal1 to Metal5,
TopMetal1 and TopMetal2 over the whole macro, with an opening of 0.4 um above and below each pin on
its own metal (layer names from the kit's technology LEF). The test
``test_lef_obstructs_every_metal_over_the_macro`` checks that every metal through TopMetal2 is
obstructed everywhere but within 0.4 um of a pin, and signoff's lef check compares the LEF with the
layout.

Wire loads between the blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches of the whole circuit list the three blocks as drawn cells, so the wires inside each
block are in its extraction, and only the macro's joining tracks were estimates (30 fF on vfilt
and ibias, 50 fF on vout, none on vraw). ``benches/top_wires.spice`` now holds, for each net, the
macro's extracted capacitance less the blocks' own (``python3 scripts/wire_loads.py`` after
``signoff extract`` of the macro and of each block): 23.9 fF on vraw, 27.7 fF on vfilt, 3.5 fF on
ibias and 4.5 fF on vout. The noise, stability and supply-rejection benches at the three corners in
both ranges (``signoff sim signoff/lento_peak.toml noise stability psrr --corner
typical,slow_cold,fast_hot --at low_power=0,1 --samples 0``) moved by at most 0.001 uVrms of noise,
0.001 deg of phase margin, 0.001 dB of gain margin and 0.009 dB of supply rejection from the
figures of ``signoff run signoff/lento_peak.toml`` on d5a2a72 with the estimates. The largest move
in the ``make datasheet`` run on 6c05724 is in the dip to 0.45 V at slow_cold, from 10.27 to
10.45 mV in the low-power range and from 6.07 to 5.78 mV in the low-noise range, where vraw now
carries 23.9 fF that it lacked before.

The macro extracted as one gives vout after a 10 us supply ramp of 0.5168 and 0.5161 V at typical,
0.5662 and 0.5657 V at slow_cold and 0.4764 and 0.4728 V at fast_hot, in the low-noise and
low-power ranges (``macro_settle``), the same as the whole circuit with the blocks extracted apart
to 0.03 mV.

Results with the three blocks extracted
---------------------------------------

With the filter and the buffer given their layouts in ``signoff/lento_peak.toml``, every bench of
the whole circuit simulates the three extracted blocks, joined by the estimated wire loads between
them. ``signoff run signoff/lento_peak.toml`` on revision d5a2a72 met every locked row at the three
corners in both ranges, caught both faults, and missed only the project's own row
``dip_450mv_peak`` (10.27 mV against 10 mV at slow_cold in the low-power range, 10.85 mV before),
which stays listed in ``signoff/pending``. The model row is judged on the schematics of the
reference's children, as before, because the model's block benches simulate them alone.

.. list-table:: Rows with the filter and the buffer from their schematics (a280125) / extracted (d5a2a72), low-noise range; low-power range after the semicolon
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row
     - typical
     - slow_cold
     - fast_hot
   * - Supply current (uA), typical only
     - 192.9 / 192.9; 26.2 / 26.2
     - 
     - 
   * - Output noise, low-noise range (uVrms)
     - 25.6 / 25.5
     - 21.7 / 21.7
     - 30.2 / 30.2
   * - Phase margin (deg)
     - 78.99 / 78.60; 100.28 / 100.05
     - 81.57 / 81.20; 100.74 / 100.55
     - 76.15 / 75.75; 99.09 / 98.85
   * - Gain margin (dB)
     - 22.81 / 23.76; 29.11 / 31.93
     - 23.55 / 24.59; 30.11 / 33.60
     - 21.35 / 22.19; 27.32 / 29.47
   * - Supply rejection at 100 kHz (dB)
     - 48.92 / 49.15; 46.83 / 46.62
     - 49.17 / 49.37; 43.53 / 43.28
     - 47.54 / 47.72; 47.68 / 46.31
   * - Settling after a 10 us ramp (ms)
     - 0.516 / 0.521; 0.567 / 0.572
     - 0.823 / 0.829; 0.884 / 0.891
     - 0.289 / 0.292; 0.334 / 0.338
   * - Settling after en rises (ms)
     - 0.522 / 0.527; 0.572 / 0.578
     - 0.829 / 0.836; 0.889 / 0.896
     - 0.295 / 0.298; 0.339 / 0.343
   * - vout after start-up (V)
     - 0.5168 / 0.5168; 0.5161 / 0.5161
     - 0.5662 / 0.5662; 0.5657 / 0.5657
     - 0.4765 / 0.4764; 0.4728 / 0.4728
   * - Range change, idle / wake excursion (mV)
     - 1.17 / 1.42 before, 1.15 / 1.61 after
     - 1.11 / 0.92 before, 1.08 / 1.38 after
     - 3.64 / 3.64 before, 3.68 / 3.68 after

The extracted filter's time constant is 0.7 % longer than the schematic's (0.112 against
0.1112 ms with the buffer as its load, ``filter_step``), and the settling times grew by about 1 %.
The extracted buffer lost up to 0.4 deg of phase margin and gained 0.8 to 3 dB of gain margin.
Supply rejection moved by up to 1.4 dB (fast_hot, low-power range), and the least figure fell from
43.53 to 43.28 dB. The peak of the power-up control's hold node at a range change rose from
28.6 mV (slow_cold, the worst of the three corners on a280125) to 52.2 mV at slow_cold, against the
project's own limit of 0.1 V, while vout's excursion stayed within 3.7 mV.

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

The leg diode carries current that never passes the copy's channel, so the model takes a leakage
term from a block bench of the output leg. That bench runs ``output_leg`` alone, with its pmirror
input driven at the M2 gate voltage that the ``ptat_core`` bench gives and vraw unloaded, one
operating point a temperature. It reads the copy's channel current from the devices' ``ids``, and
the drain and source currents of the string switch SF of slice 0. The drain current less the
copy's channel is the leakage into R1, and the source current less the copy's channel is the
leakage into the diode. The model adds each of them to the intended copy of the core current, so
the copy ratio stays 1 and a copy that is drawn wrong still shows as model error. At fast_hot and
105 C the leakage into the diode is 36 nA in the low-noise range and 31 nA in the low-power range.
Most of it is the gate current of SF, whose gate is at vdd. The leakage into R1 stays within
2.6 nA.

No voltage or current of the whole circuit enters the prediction. The bench runs the tempco and
noise decks of ``benches/`` on the extracted reference only to compare their vout and noise with
the model's. The fit of A + B T + C T ln(T) to the prediction leaves at most 0.51 mV, at fast_hot
in the low-noise range, where the leakage adds curvature. The noise is built at the corner's
temperature from the reference's density at vraw, the filter's transfer and own density at vfilt,
and the buffer's gain and input-referred density. The runs below are ``signoff sim
signoff/lento_peak.toml model --corner typical,slow_cold,fast_hot --at low_power=0,1 --samples 0``
(reference extracted), made on the revision that added the leakage term, before the range
inverters of "Range change while running" were weakened.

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
     - 0.33
     - 0.4873
     - 0.574
     - -84.0
     - 25.4
     - 25.5
   * - typical, low-power
     - 0.27
     - 0.4705
     - 0.984
     - -146.5
     - 63.8
     - 63.2
   * - slow_cold, low-noise
     - 0.54
     - 0.5171
     - 1.063
     - -156.8
     - 21.6
     - 21.7
   * - slow_cold, low-power
     - 0.49
     - 0.5030
     - 1.410
     - -209.9
     - 54.3
     - 53.9
   * - fast_hot, low-noise
     - 0.22
     - 0.4557
     - 0.129
     - -13.1
     - 29.9
     - 30.0
   * - fast_hot, low-power
     - 0.15
     - 0.4277
     - 0.799
     - -114.5
     - 74.9
     - 73.7

Without the leakage term the same run gave 0.64, 0.41, 0.55, 0.50, 1.62 and 0.50 mV in the order
of the table. The largest, 1.62 mV at 105 C at fast_hot in the low-noise range, grew with
temperature, with the model below the circuit, because the diode carried 1.626 uA against
1.590 uA in the copy's channels. The leakage term brings it to 0.22 mV, and the largest difference
at any corner is now 0.54 mV (slow_cold, low-noise range).

On the circuit of "Range change while running" (each slice a branch of its own, the sequencer and
the buffer's bias filter) the sign-off run gives 0.34, 0.28, 0.54, 0.49, 0.21 and 0.48 mV in the
order of the table (row ``model_agreement``, ``signoff run signoff/lento_peak.toml`` on revision
6e7d25f); the 2 mV limit holds at every corner.

The planted fault ``wide_leg_copy`` draws the leg copy 5 % wider in the size table. On a patched
copy (``make cells gds``), the drawn checks pass (``signoff run signoff/reference.toml --only
drawn``: drc, lvs and pex), and the model bench at typical in the low-power range gives 15.46 mV
against 0.27 mV unpatched (``signoff sim signoff/lento_peak.toml model --corner typical --at
low_power=1 --samples 0``, with the leakage term), while A, B and C stay as they were. The leg
bench does not hide the fault, because a wider copy raises the copy's channel and the leg's totals
alike, and the model takes only their differences.

Crossings
---------

The specification asks for the corners where the slow and cold, the fast and hot at low supply, and
the passives against the transistors cross. ``crossings/crossings.toml`` holds seven such corners
with the cells, layout key, options and benches of ``signoff/lento_peak.toml``, and ``make
crossings`` runs each block's shortest bench there with ``signoff sim``: the start-up (settle),
the core and leg (tempco, which prints the headroom rows), the filter (noise), the buffer
(stability) and the switches. It runs outside CI.

It was run once on the schematic after the change to unit strings, then on the extracted reference
after each change that moved its figures: the power-up hold, the buffer's supply rejection, the
range change while running and the power-up control of the buffer. The table below is a ``make
crossings`` run on revision 2ff7899, with the reference, the noise filter and the buffer
extracted (the circuit of ``signoff run signoff/lento_peak.toml`` on d5a2a72). Besides
each block's shortest bench it holds the startup bench (the peak of vout above its final value
during the 1 ms ramp), the range_change bench, which changes the range itself, and the ramps and
brownout benches of the power-up control, and the crossing fs, 1.32 V, 105 C with typical passives,
where the review found the slow-ramp overshoot at its largest. The tempco sweep sets its own
temperature, so crossings that differ only in temperature give the same tempco row. ``python3
scripts/crossings_table.py`` prints the table from the logs in ``build/crossings``. Its switches
figures come from the switches bench before it measured the taps and links as resistances, and
give the Rz2 switch alone (design notes, "Range switch resistance").

The core has since been changed (cascodes, taps and links, "Line regulation" below), and ``make
crossings``, which now also runs the line and range_steps benches and the crossing sf, 1.08 V,
-40 C, was not run again on it, so the table below is the core before its cascodes.

.. begin generated crossings table
.. Generated by scripts/crossings_table.py from the logs of make crossings; do not edit.

.. list-table:: Crossings with the three blocks extracted (``make crossings``), low-noise / low-power range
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
     - vout 0.567 / 0.567 V, settled in 0.83 / 0.89 ms, injector VSG 6.3 / 6.3 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 38.6 / 32.3 ppm/C, least VSD of M1 8.53 / 8.53 VT, least diode VGS 0.289 / 0.289 V, injector VSG at most 6.3 / 6.3 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 21.5 uVrms (low-power range 53.6, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 80.9 / 101.1 deg, gain margin 25.6 / 34.9 dB, input pair VDS 0.486 / 0.534 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 0.19 % (Rz2 switch 29 Ohm)
     - 1 %
   * - 
     - startup
     - LN / LP
     - peak above final during the 1 ms ramp 0.0 / 0.0 mV, settled 0.32 / 0.40 ms after the ramp and 0.83 / 0.89 ms after en
     - none, 2 ms, 2 ms
   * - 
     - range_change
     - idle / wake
     - excursion 1.72 / 2.12 mV, injector VSG 0.662 / 0.013 V, hold 54.48 / 66.75 mV, least ibias 9.6 / 12.1 % of final, back within 0.1 % in 120 / 64 us
     - 5 mV, 0.1 V, 0.1 V (own rows, at the corners)
   * - 
     - ramps
     - LN / LP
     - peak above final on the 10 us, 100 us, 1 ms, 10 ms ramps and the 1 ms ramp with a range edge 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0 mV, settled at most 0.83 / 0.89 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - 
     - brownout
     - LN / LP
     - peak above final from the dip to 0.8 V 0.0 / 0.0 mV and to 0.45 V 7.5 / 11.6 mV, back within 1 % in 0.02 / 0.00 and 0.00 / 0.01 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - ff, 1.08 V, 105 C, passives bcs
     - settle
     - LN / LP
     - vout 0.475 / 0.470 V, settled in 0.29 / 0.34 ms, injector VSG 2.2 / 2.2 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 88.9 / 49.4 ppm/C, least VSD of M1 5.87 / 5.87 VT, least diode VGS 0.185 / 0.185 V, injector VSG at most 4.4 / 4.4 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 30.3 uVrms (low-power range 75.3, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 75.8 / 98.3 deg, gain margin 21.7 / 28.7 dB, input pair VDS 0.286 / 0.372 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 0.48 % (Rz2 switch 63 Ohm)
     - 1 %
   * - 
     - startup
     - LN / LP
     - peak above final during the 1 ms ramp 0.0 / 0.0 mV, settled 0.00 / 0.00 ms after the ramp and 0.30 / 0.35 ms after en
     - none, 2 ms, 2 ms
   * - 
     - range_change
     - idle / wake
     - excursion 4.02 / 4.02 mV, injector VSG 0.007 / 0.005 V, hold 28.35 / 27.35 mV, least ibias 70.9 / 12.3 % of final, back within 0.1 % in 166 / 156 us
     - 5 mV, 0.1 V, 0.1 V (own rows, at the corners)
   * - 
     - ramps
     - LN / LP
     - peak above final on the 10 us, 100 us, 1 ms, 10 ms ramps and the 1 ms ramp with a range edge 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0 mV, settled at most 0.29 / 0.34 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - 
     - brownout
     - LN / LP
     - peak above final from the dip to 0.8 V 1.2 / 0.0 mV and to 0.45 V 0.0 / 0.0 mV, back within 1 % in 0.00 / 0.00 and 0.21 / 0.24 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - ss, 1.08 V, 105 C, passives bcs
     - settle
     - LN / LP
     - vout 0.587 / 0.585 V, settled in 0.29 / 0.34 ms, injector VSG 1.7 / 1.7 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 110.5 / 101.8 ppm/C, least VSD of M1 8.84 / 8.84 VT, least diode VGS 0.297 / 0.297 V, injector VSG at most 3.2 / 3.2 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 34.7 uVrms (low-power range 78.3, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 77.0 / 98.1 deg, gain margin 21.5 / 28.1 dB, input pair VDS 0.148 / 0.235 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 1.00 % (Rz2 switch 132 Ohm)
     - 1 %
   * - 
     - startup
     - LN / LP
     - peak above final during the 1 ms ramp 0.0 / 0.0 mV, settled 0.00 / 0.00 ms after the ramp and 0.30 / 0.35 ms after en
     - none, 2 ms, 2 ms
   * - 
     - range_change
     - idle / wake
     - excursion 1.29 / 2.05 mV, injector VSG 0.007 / 0.004 V, hold 128.03 / 126.22 mV, least ibias 71.5 / 12.4 % of final, back within 0.1 % in 118 / 112 us
     - 5 mV, 0.1 V, 0.1 V (own rows, at the corners)
   * - 
     - ramps
     - LN / LP
     - peak above final on the 10 us, 100 us, 1 ms, 10 ms ramps and the 1 ms ramp with a range edge 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0 mV, settled at most 0.29 / 0.34 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - 
     - brownout
     - LN / LP
     - peak above final from the dip to 0.8 V 0.0 / 0.0 mV and to 0.45 V 0.0 / 0.0 mV, back within 1 % in 0.11 / 0.13 and 0.23 / 0.19 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - ff, 1.32 V, -40 C, passives wcs
     - settle
     - LN / LP
     - vout 0.457 / 0.457 V, settled in 0.83 / 0.89 ms, injector VSG 8.1 / 8.1 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 21.1 / 40.9 ppm/C, least VSD of M1 5.57 / 5.56 VT, least diode VGS 0.177 / 0.177 V, injector VSG at most 8.1 / 8.1 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 20.6 uVrms (low-power range 51.2, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 81.0 / 101.2 deg, gain margin 25.7 / 35.6 dB, input pair VDS 0.618 / 0.665 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 0.12 % (Rz2 switch 19 Ohm)
     - 1 %
   * - 
     - startup
     - LN / LP
     - peak above final during the 1 ms ramp 0.0 / 0.0 mV, settled 0.20 / 0.28 ms after the ramp and 0.83 / 0.89 ms after en
     - none, 2 ms, 2 ms
   * - 
     - range_change
     - idle / wake
     - excursion 1.84 / 2.25 mV, injector VSG 0.627 / 0.015 V, hold 28.75 / 46.67 mV, least ibias -1.6 / 12.1 % of final, back within 0.1 % in 178 / 105 us
     - 5 mV, 0.1 V, 0.1 V (own rows, at the corners)
   * - 
     - ramps
     - LN / LP
     - peak above final on the 10 us, 100 us, 1 ms, 10 ms ramps and the 1 ms ramp with a range edge 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0 mV, settled at most 0.83 / 0.89 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - 
     - brownout
     - LN / LP
     - peak above final from the dip to 0.8 V 0.0 / 6.5 mV and to 0.45 V 0.0 / 107.6 mV, back within 1 % in 0.00 / 0.00 and 0.48 / 0.24 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - ff, 1.32 V, 105 C, passives wcs
     - settle
     - LN / LP
     - vout 0.459 / 0.455 V, settled in 0.59 / 0.66 ms, injector VSG 3.6 / 3.6 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 21.1 / 40.9 ppm/C, least VSD of M1 5.57 / 5.56 VT, least diode VGS 0.177 / 0.177 V, injector VSG at most 8.1 / 8.1 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 28.3 uVrms (low-power range 69.6, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 80.7 / 102.7 deg, gain margin 23.0 / 31.5 dB, input pair VDS 0.548 / 0.625 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 0.26 % (Rz2 switch 42 Ohm)
     - 1 %
   * - 
     - startup
     - LN / LP
     - peak above final during the 1 ms ramp 0.0 / 0.0 mV, settled 0.00 / 0.03 ms after the ramp and 0.60 / 0.66 ms after en
     - none, 2 ms, 2 ms
   * - 
     - range_change
     - idle / wake
     - excursion 3.89 / 3.89 mV, injector VSG 0.011 / 0.007 V, hold 24.03 / 31.18 mV, least ibias 60.0 / 12.3 % of final, back within 0.1 % in 274 / 288 us
     - 5 mV, 0.1 V, 0.1 V (own rows, at the corners)
   * - 
     - ramps
     - LN / LP
     - peak above final on the 10 us, 100 us, 1 ms, 10 ms ramps and the 1 ms ramp with a range edge 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0 mV, settled at most 0.59 / 0.66 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - 
     - brownout
     - LN / LP
     - peak above final from the dip to 0.8 V 0.0 / 0.0 mV and to 0.45 V 0.0 / 0.0 mV, back within 1 % in 0.00 / 0.00 and 0.36 / 0.40 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - ss, 1.08 V, -40 C, passives bcs
     - settle
     - LN / LP
     - vout 0.577 / 0.577 V, settled in 0.41 / 0.45 ms, injector VSG 3.2 / 3.2 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 110.5 / 101.8 ppm/C, least VSD of M1 8.84 / 8.84 VT, least diode VGS 0.297 / 0.297 V, injector VSG at most 3.2 / 3.2 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 23.0 uVrms (low-power range 57.9, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 76.6 / 97.3 deg, gain margin 23.7 / 31.4 dB, input pair VDS 0.232 / 0.286 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 0.77 % (Rz2 switch 100 Ohm)
     - 1 %
   * - 
     - startup
     - LN / LP
     - peak above final during the 1 ms ramp 0.0 / 0.0 mV, settled 0.06 / 0.14 ms after the ramp and 0.42 / 0.46 ms after en
     - none, 2 ms, 2 ms
   * - 
     - range_change
     - idle / wake
     - excursion 1.29 / 1.22 mV, injector VSG 0.013 / 0.008 V, hold 54.71 / 48.39 mV, least ibias 38.1 / 12.3 % of final, back within 0.1 % in 7 / 68 us
     - 5 mV, 0.1 V, 0.1 V (own rows, at the corners)
   * - 
     - ramps
     - LN / LP
     - peak above final on the 10 us, 100 us, 1 ms, 10 ms ramps and the 1 ms ramp with a range edge 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0 mV, settled at most 0.41 / 0.45 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - 
     - brownout
     - LN / LP
     - peak above final from the dip to 0.8 V 0.0 / 0.0 mV and to 0.45 V 13.3 / 6.3 mV, back within 1 % in 0.10 / 0.00 and 0.00 / 0.07 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - fs, 1.32 V, 105 C, passives typical
     - settle
     - LN / LP
     - vout 0.492 / 0.491 V, settled in 0.43 / 0.49 ms, injector VSG 3.3 / 3.3 mV
     - 0.4 to 0.95 V, 2 ms, 0.1 V
   * - 
     - tempco
     - LN / LP
     - 50.2 / 33.9 ppm/C, least VSD of M1 7.94 / 7.94 VT, least diode VGS 0.207 / 0.207 V, injector VSG at most 7.0 / 7.0 mV
     - 200 ppm/C, 5 VT, 0.16 V, 0.1 V
   * - 
     - noise
     - LN
     - 30.1 uVrms (low-power range 74.4, judged by no row)
     - 50 uVrms
   * - 
     - stability
     - LN / LP
     - phase margin 78.1 / 100.8 deg, gain margin 22.6 / 30.2 dB, input pair VDS 0.451 / 0.534 V
     - 55 deg, 10 dB, 0.1 V
   * - 
     - switches
     - LN
     - 0.30 % (Rz2 switch 44 Ohm)
     - 1 %
   * - 
     - startup
     - LN / LP
     - peak above final during the 1 ms ramp 0.0 / 0.0 mV, settled 0.00 / 0.00 ms after the ramp and 0.44 / 0.49 ms after en
     - none, 2 ms, 2 ms
   * - 
     - range_change
     - idle / wake
     - excursion 1.70 / 1.81 mV, injector VSG 0.011 / 0.007 V, hold 11.31 / 28.55 mV, least ibias 63.4 / 12.3 % of final, back within 0.1 % in 125 / 162 us
     - 5 mV, 0.1 V, 0.1 V (own rows, at the corners)
   * - 
     - ramps
     - LN / LP
     - peak above final on the 10 us, 100 us, 1 ms, 10 ms ramps and the 1 ms ramp with a range edge 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0, 0.0 / 0.0 mV, settled at most 0.43 / 0.49 ms
     - 10 mV, 2 ms (own rows, at the corners)
   * - 
     - brownout
     - LN / LP
     - peak above final from the dip to 0.8 V 2.3 / 0.0 mV and to 0.45 V 0.0 / 0.0 mV, back within 1 % in 0.00 / 0.00 and 0.30 / 0.33 ms
     - 10 mV, 2 ms (own rows, at the corners)

.. end generated crossings table

Every row of the specification is met at every crossing, and no operating point fell back to a
transient one (the target counts none: "crossings: 0 failed"). The supply current is judged at
typical only, and at ss, 1.08 V and 105 C with bcs passives it reaches 273.8 uA in the low-noise
range, and 38.1 uA at ff, 1.08 V and 105 C in the low-power range, above the typical limits of 240
and 30 uA. The tightest margins are the Rz2 switch at ss, 1.08 V and 105 C with bcs passives
(0.998 % of Rz2 against 1 %), the headroom of M1 at ff with wcs passives (5.56 VT against 5), the
input pair's VDS at ss, 1.08 V and 105 C (0.148 V against 0.1 V) and vout at ff with wcs passives
(0.455 V, inside the 0.4 V limit of every corner and just over the 0.45 V of typical).

Every ramp of the power-up control stays within 0.1 mV of its final value at every crossing, the
fs, 1.32 V, 105 C crossing of the review included, and the startup bench shows no slow-ramp
overshoot at any crossing. The dip to 0.45 V misses the project's own 10 mV at three cold
crossings, as at slow_cold in the low-power range: 107.6 mV at ff, 1.32 V, -40 C with wcs
passives in the low-power range (47.6 mV with the filter and the buffer on their schematics, run
on a280125), 13.3 mV at ss, 1.08 V, -40 C with bcs passives in the low-noise range (14.2 mV) and
11.6 mV at ss, 1.32 V, -40 C in the low-power range (10.2 mV). At ff, -40 C the peak is a pulse of
2.4 us above 10 mV while the supply returns from 0.45 V, after which vout falls 40 mV below its
final value and settles within 0.24 ms. The dip to 0.8 V stays within 6.5 mV.

The project's own range rows, which hold at the three corners, are still missed at some crossings.
vout stays within 4.02 mV of its value before each edge at every crossing, against up to
8.16 mV before the Rz2 switch's edges were slowed. At the two crossings at 1.32 V and -40 C with
wcs passives the idle edge still lets the core's current fall to 9.6 % and below zero (-1.6 %)
of its final value, and the start-up injects (VSG 0.66 and 0.63 V), which is the core's ("Range
change while running"). At ss, 1.08 V, 105 C with bcs passives, the crossing with the least
first-stage headroom, the power-up control's hold node peaks at 128 and 126 mV on the two edges
against the row's 0.1 V, while vout moves by 1.3 and 2.1 mV. ``signoff/pending`` lists both.

Design failures
---------------

Space beside wide Metal1
   Beside a Metal1 line wider than 0.3 um the kit asks 0.22 um over a run above 1 um (M1.e), and
   likewise on the other metals (M1.f, Mn.e, Mn.f, TM2.bR). The kit's deck, which signoff's drc
   runs, checks each layer against its own wide part with shielding: an edge of the layer that lies
   on the wide part's own edge hides the space beyond it, so two wide lines 0.20 um apart pass it.
   ``layout/metal_space.py`` measures these rules with no shielding, on the reference, the noise
   filter, the buffer and the macro (``tests/test_layout.py``, with known answers on a cell of
   cases), and the left dummy bars of the resistor rows keep 0.3 um from the vdd strap. The
   row ``wide_metal_space`` of ``signoff/pending`` records the deck's gap.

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

Model bench without the whole circuit
   When the wires between the blocks moved out of ``cells/lento_peak.spice`` into
   ``benches/top_wires.spice``, the benches began to include ``top_wires.spice`` by a path relative
   to ``benches/``. The model's command bench reads ``benches/tempco.sp`` into a deck of its own
   folder and made only ``../cells/`` includes absolute, so ngspice could not find the file and the
   model bench stopped at every corner (``make datasheet`` on revision 3057d16). The bench now
   resolves every relative include against ``benches/``, and the same run at typical gave 0.34 mV
   of model error, as before (``signoff sim signoff/lento_peak.toml model --corner typical --at
   low_power=0 --samples 0``).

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

Range sequencer in a loop
   The first sequencer of "Range change while running" made on, off and late from each other:
   late = NAND(low_power, off), on = NOR(low_power, off) and off from late and on, so that each
   step waited for the one before it. Its DC state is unique, but its gates form a loop, and on the
   extracted reference Newton's first solve failed in the low-power range: gmin and source stepping
   failed too, and ngspice fell back to its transient operating point in the tempco, mismatch,
   switches, psrr and stability benches (``signoff run signoff/lento_peak.toml`` on that revision).
   Its default 10 us ended before the filter and the core settled, so the box tempco at fast_hot
   came out at 6857 ppm/C (vout near 0 V from -40 to -20 C), and at typical the stability bench
   found a loop gain of 0.0005 at 10 Hz. In the extracted netlist of that stability run (scratch:
   the run's own deck with ``op`` alone), the operating point converged at once when the
   sequencer's outputs were ideal sources, and also when its devices kept their sizes but read
   low_power or its complement in place of on, off and late. The sequencer is now loop
   free: on and off are two weak inverters in a chain from low_power, late = NAND(low_power, off),
   and late_b its complement, so every node is a function of low_power alone in DC. The order of
   the steps is kept: at the idle edge late falls only once off is fully high, and at the wake
   edge late rises first, through the strong pull-up gated by low_power, while on and off follow
   through the weak inverters.

   A longer transient operating point (ngspice's ``optran`` at 3 ms in 1 us steps, in place of
   10 us) was tried first. With the loop in place, an operating point of the fast_hot tempco deck
   at -40 C (scratch) gave vout 0.4690 V with it, the value that the same sweep run from 105 C down
   to -40 C reaches, against 0.0056 V with the default. It was left out of the ``[spice]``
   settings: it only made the fallback's point look settled, while the loop-free sequencer removes
   the need for the fallback. The runs of this document on revisions 6e7d25f and 0ae49ca still had
   it set, and none of them needed the fallback (no run log of the sign-off, ``make crossings``,
   ``make datasheet`` or ``make typical`` run holds "Transient op"), so their figures stand without
   it. signoff notes each run that needs the fallback, and ``make crossings`` counts it as failed.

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

Range change while running
--------------------------

The low_power pin is static, but the lanes that it serves go idle and wake while the chip runs, so
the pin changes while the IP runs. ``benches/range_change.sp`` ramps the supply in 10 us, raises
low_power at 2.5 ms (the idle edge, from the low-noise to the low-power range) and lowers it at
4 ms (the wake edge), each in 100 ns through the 10 kOhm of the other benches, with 10 pF on vout.
``python3 -m lento_peak.measure range-change`` reads its record and prints for each edge the
largest excursion of vout from its last value before the edge, the time until vout stays within
1 % and within 0.1 % of the value that it reaches at the end of the edge's window (the next edge,
or the end of the run), the peak of the buffer's hold node, the peak VSG of the start-up injector
and the least ibias as a share of its value at the end of the window. On the wake edge ibias
starts at its low-power value, about 12 % of the final one, so a figure near 12 % there shows no
dip. The project's own rows hold the excursion to 5 mV (1 % of vout) on both edges, and the
injector VSG and the hold's peak to 0.1 V, at the three corners.

Cause
~~~~~

Before the change (the circuit of the first sign-off, with this bench added: ``signoff sim
signoff/lento_peak.toml range_change --corner typical --samples 0``, reference extracted), vout
jumped by 55.9 mV on the idle edge and 43.8 mV on the wake edge at typical, and the injector VSG
reached 0.39 V. The same bench on the schematic (``--schematic``) gave excursions of 38 to 82 mV
at the three corners and at ff, 1.32 V, -40 C with wcs passives, and injector VSG of 0.43 V at
typical, 0.38 V at fast_hot and 0.84 V at that crossing. Three things added up:

* Strong inverters drove all range switches within nanoseconds, and the switches did not open
  together. The NMOS-only drain switches of a slice's forcing mirror cut first, while the PMOS
  halves of the M1 drain and R string transmission gates still conducted, so for a moment seven
  M1 units fed strings with no sink, and the peaking loop's current fell towards its zero-current
  state until the start-up injected again.
* The R string switches carried their string's current and sat in series with the loop's R, so
  while they opened, their rising resistance changed R of the running loop.
* The 120/1 um and 60/0.5 um string switches moved their channel charge onto the pgate bus at
  each edge.

The buffer's tail and sink copy ibias with no filter, so every dip of the core's current reached
the output stage at once, and a deep dip released the sense of the power-up hold, which engaged
and pulled vout to ground.

Attempt 1, weak range inverters and a latched hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold was latched once released (XMHK1 and XMHK2 in ``cells/buffer.spice``), and opens again
only with en low, so it acts at power-up alone. The range inverters of the core, the leg and the
buffer were made weak (0.3/10 and 0.6/10 um). Run: ``signoff sim signoff/lento_peak.toml
range_change --corner typical,slow_cold,fast_hot --samples 0`` on that revision, reference
extracted.

.. list-table:: Attempt 1, idle / wake edge
   :header-rows: 1

   * - Corner
     - Excursion of vout
     - Injector VSG at most
     - Hold at most
   * - typical
     - 6.80 / 8.02 mV
     - 0.281 V
     - 2 mV
   * - slow_cold
     - 5.02 / 9.78 mV
     - 0.022 / 0.059 V
     - 2 mV
   * - fast_hot
     - 21.27 / 6.81 mV
     - 0.712 V
     - 2 mV

The hold no longer engaged, but the core's current still collapsed at the idle edge at fast_hot,
and no corner met 5 mV on both edges.

Attempt 2, a sequencer and a forcing mirror of each slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A sequencer of three weak gates (on, off, late) opened the string and drain transmission gates
before the forcing-mirror drain switches at the idle edge, and in the other order at the wake
edge, and each slice got its own forcing-mirror gate, parked at vss when off. Run: the same bench
on the schematic (``--schematic``), at the three corners and at the crossing ff, 1.32 V, -40 C,
wcs passives (``crossings/crossings.toml``).

The excursion at typical fell to 5.3 / 11.1 mV and the injector VSG to 0.05 V there, but at
slow_cold and at the crossing the injector VSG reached 0.62 V on the idle edge, and the hold rose to
0.19 V at the crossing. The string switches still carried their string's current while they
opened.

Attempt 3, taps, a sequencer and a bias filter (kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each slice became a whole peaking branch: M1 through its own R into its own forcing-mirror sink
MF1, fed from its own M2 units and forcing-mirror diode MF2 (``core_slice`` in
``cells/slices.py``). Only the gates of M1 and M2 stay on the buses. The slice's M1 drain and the
bottom of its R are tapped onto pmirror and pgate through transmission gates of 10/1 and 4/2 um,
which carry only the mismatch between slices, so no switch carries a string's current and the
120/1 um string switches are gone. A sequencer in the core orders the steps. At the idle edge on
falls (the taps' NMOS halves open), then off rises (their PMOS halves), then late falls: the
slice's forcing-mirror drain switches open and its forcing-mirror gates are parked at vss. At the
wake edge late rises first and the taps close after it. The buffer's tail, sink and hold sense take
their gates through a 368 um rhigh resistor from the bias mirror (XRB), about 4 us with their
gates, so that a step of ibias reaches the output stage as a ramp. The leg's range inverter is an
ordinary one again.

The first form of this sequencer made its gates from each other in a loop, which stopped Newton's
first solve on the extracted reference (below, "Range sequencer in a loop"). With it, the bench at
the three corners gave 3.27 / 3.53 mV at typical, 4.96 / 2.23 mV at slow_cold and 3.52 / 4.23 mV
at fast_hot. The kept sequencer is loop free, and the table below is its run: ``signoff sim
signoff/lento_peak.toml range_change --corner typical,slow_cold,fast_hot --samples 0``, reference
extracted, on the revision that made it.

.. list-table:: Attempt 3 (kept), idle / wake edge, reference extracted
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Excursion of vout
     - 3.26 / 3.00 mV
     - 4.93 / 1.92 mV
     - 3.31 / 4.13 mV
     - 5 mV (own row)
   * - Back within 1 %
     - 0 / 0 us
     - 0 / 0 us
     - 0 / 0.52 us
     - 
   * - Back within 0.1 %
     - 9.3 / 78.1 us
     - 21.7 / 1.5 us
     - 113.8 / 130.6 us
     - 
   * - Injector VSG at most
     - 12.2 / 8.8 mV
     - 23.9 / 8.9 mV
     - 9.6 / 6.1 mV
     - 0.1 V (own row)
   * - Hold at most
     - 0.38 / 0.50 mV
     - 0.27 / 0.32 mV
     - 0.55 / 0.87 mV
     - 0.1 V (own row)
   * - Least ibias, share of final
     - 47.3 / 12.2 %
     - 35.2 / 12.2 %
     - 65.5 / 12.2 %
     - 

A time of 0 us means that vout never left the 1 % band. The slow part of the 0.1 % settling is
the filter: the core's vraw moves to the new range's value, which differs by a few millivolts, and
vfilt follows with the filter's 0.1 ms. Both edges meet 5 mV at the three corners, with the least
margin at slow_cold on the idle edge (4.93 mV). On the idle edge the core's current still dips, to
35 % of its final value at slow_cold, but the start-up does not inject and the hold stays within
1 mV of ground.

What is still open
~~~~~~~~~~~~~~~~~~

At the crossing ff, 1.32 V, -40 C with wcs passives the idle edge still lets the core's current
collapse: ibias falls to 1.8 % of its final value and the start-up injects (VSG 0.63 V), while the
hold stays at 0.5 mV. vout moves by 8.2 mV on the idle edge and 5.8 mV on the wake edge (``signoff
sim crossings/crossings.toml range_change --corner ff_cold_wcs_passives --samples 0``, reference
extracted, kept design). With the sequencer in a loop the same run gave 17.7 %, 0.49 V, 8.2 mV and
6.5 mV. It stays in ``signoff/pending``, with the figures of the other crossings in "Crossings"
below.

A record of the core's nodes at that crossing and at typical (scratch: the bench with the bus,
sequencer and slice-1 nodes written out, schematic, edges at 1.2 and 2 ms, with the sequencer in a
loop) shows the cause. The sequencer is not slow: on falls within 0.15 us of the pin and late
falls about 1 us after it, at typical as at the crossing. When late falls, the seven cut slices'
M2 drains rise from about 0.4 V to vdd and their M1 drains from about 1 V to vdd, and their
gate-drain capacitance lifts pmirror by 15 to 20 mV and pgate by 26 to 36 mV within a microsecond.
The running slice's current then falls until the loop recovers, in about 5 us. At ff and -40 C
the same lift costs more of the current. A capacitor of 150 fF from late to each bus, which moves
against the drains (scratch: ideal capacitors added to the same record's netlist), kept the
injector under 35 mV and the least ibias at 47 % on the idle edge at the crossing, but it raised
the injector to 0.20 V on the wake edge, where late rises about a microsecond before the slices'
drains fall. It was not adopted. A late edge slowed to tens of microseconds, or a bus capacitance
several times larger, would spread or shrink the lift; neither is built, and the reference's area
(39,565 um2 against the project's own 40,000 um2) leaves no room for the second.

The excursion of 8.2 mV at the crossing is not the core's: vout is back within 1 % after 0.23 us,
while the core's dip lasts microseconds, and with the capacitors above it stayed at 8.1 mV. A later
scratch run with the Rz2 switch's gate held through the edges showed that it is the buffer's, from
the switch's channel charge, and the switch's gate now moves in about 10 us ("Power-up control of
the buffer", "The range edge's spike").

Miller capacitor in two plates
------------------------------

Cc and its copy CM were each one cap_cmim of 81.6 by 81.6 um (6,659 um2), and the kit's rule MIM.g
allows at most 5,625 um2 in one MIM device, so the buffer would fail drc once drawn. Each is now two
parallel plates of 57.7 by 57.7 um (3,329 um2 each, 6,659 um2 in all), XCCa and XCCb for Cc and
XCMa and XCMb for CM, split alike so that the two still match. The runs before and after are
``signoff sim signoff/lento_peak.toml stability psrr --corner typical,slow_cold,fast_hot --at
low_power=0,1 --samples 0`` (reference extracted) on the revision before the split and on the same
revision with the split alone.

.. list-table:: Before / after the split, low-noise range; low-power range where it differs
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Gain margin (dB)
     - psrr at 100 kHz (dB)
   * - typical
     - 79.00 / 79.01; low-power 100.27 / 100.27
     - 22.84 / 22.84; low-power 29.23 / 29.23
     - 51.10 / 51.10; low-power 48.10 / 48.09
   * - slow_cold
     - 81.45 / 81.46; low-power 100.61 / 100.62
     - 23.64 / 23.64; low-power 30.30 / 30.30
     - 51.25 / 51.25; low-power 43.81 / 43.80
   * - fast_hot
     - 76.33 / 76.34; low-power 99.24 / 99.25
     - 21.24 / 21.24; low-power 27.35 / 27.35
     - 49.78 / 49.78; low-power 49.09 / 49.09

The split moves no figure by more than 0.01. The drc of the drawn buffer is not run yet, since the
buffer is not drawn.

Output overshoot on a slow supply ramp
--------------------------------------

The startup bench ramps the supply in 1 ms and now prints ``ramp_overshoot_mv``, the peak of vout
from the start of the ramp to 2.99 ms less its value at 2.99 ms. On the kept design it is 77.7 mV
at fast_hot in the low-noise range (peak 0.555 V against a final 0.477 V) and under 0.1 mV at
every other corner and range (``signoff run signoff/lento_peak.toml``, reference extracted). At the
crossings (``make crossings``, table above) it is 110.1 mV at ff, 1.08 V, 105 C with bcs passives
and 90.7 mV at ss, 1.08 V, 105 C with bcs passives, both in the low-noise range, and 0 elsewhere.
These figures were written here as a bound, which they were not: they are the worst of the corners
and crossings run, and a later run found 138.6 mV at fs, 1.32 V, 105 C ("Power-up control of the
buffer", design failure). The 10 us ramp of the settle bench showed none at any corner or crossing.

A record of the buffer's nodes during the ramp at fast_hot in the low-noise range (scratch: the
startup bench with vdd, vfilt, drive, tail, mirror and hold written out, schematic) shows the
cause. The reference runs, and the hold releases, from about 0.25 V of supply, long before the
buffer has the headroom of its first stage. While vdd is near 0.6 V, the load diode M3 holds the
mirror node at vdd less its VSG, about 0.22 V, and the tail follows the input at vout less the
pair's VGS, also near 0.21 V. The pair device on the feedback side, M1, is left with a few
millivolts across it, so a rising vout squeezes its current instead of raising it. The feedback
of the follower then has the wrong sign, drive stays low and M5 pulls vout up with the supply, to
0.16 V above vfilt at 0.5 ms. Once vdd passes about 0.8 V, M1 leaves triode, the loop takes over,
and vout falls back to vfilt within the settling time of the table. It needs hot devices, the
low-noise range's eight-fold current (a larger VSG of M3), and a ramp slow enough to spend about
0.2 ms in that window, which is why the cold corners, the low-power range and the 10 us ramp show
none.

The cause was not removed in this revision. "Power-up control of the buffer" below removes it.

Power-up control of the buffer
------------------------------

The hold of "Output overshoot at power-up", its latch and its sense are gone. The review of the
range change (design review, cases 21 to 29) found that the latch flipped where every device is in
weak inversion and stopped a 1 ms ramp at slow_cold on 'timestep too small', that the slow-ramp
overshoot of the section above reached 138.6 mV at a crossing that had not been run, that a
brown-out to 0.8 V rode vout up on its return, and that the idle edge's spike had not been put to
a run. One control in ``cells/buffer.spice`` now keeps the output stage from raising vout whenever
the first stage lacks the headroom to keep the loop's sign, from the first millivolts of supply and
with no memory.

How it judges the headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~

A replica of half the first stage sits beside it, with its gates on vfilt and its tail from the
same filtered bias as the tail of the first stage, so that no clamp touches it and it follows the
stage's own density in both ranges. Two pair units, A and B, share the replica's tail. A's load has
the density of M3, and an rppd string in A's drain takes about 2.5 VT off A's drain-source voltage,
since that drop is the bias current times an rppd resistor, which is PTAT. In the low-power range
the current is an eighth, so a second segment of seven times the first adds in there. B's load is
four times as wide as A's, which keeps B about 1.8 VT above A at any current, also while the bias
collapses. When A's drain-source voltage falls to about 1 VT, A's share of the tail falls under a
third. Three copies of A's current are compared with a saturated copy of the whole tail: above a
third, the comparison node sits near vdd and every clamp is off. Below, the rest of the copy's
current flows through a diode, and copies of it clamp: sixteen times it pulls drive to vdd, against
up to the whole tail through M2, and twice it holds vout at vss. The ratio holds at any bias, so a
dip of ibias at a range change moves neither side, and the clamps are currents with no voltage
gain on the way.

The review proposed a replica at the low-noise range's density in both ranges (case 29). In the
low-power range its tail and the copy would then need the low-noise current, about 5 uA at these
sizes, beside the 26.2 uA that the range already draws against the limit of 30 uA at typical, and
its mirror ratio would have to switch by eight at each range edge. The replica runs at the stage's
own density instead, from the same filtered bias as the stage's tail, so that a lane that wakes
part-way up a ramp brings the replica to the low-noise density with the stage itself. The row
``ramp_range_peak`` holds that case (a 1 ms ramp on which low_power falls at 60 % of the supply,
and the reverse in the other run), met at the three corners and the seven crossings.

A bias-present term covers the case where no current flows at all: from the first millivolts of a
ramp, and in a supply dip to 0.45 V at slow_cold, where the core's bias collapses. Twice a copy of
the bias is compared with a weak pull-down that needs no bias (four 0.15/25 um NMOS devices in
series, 0.2 to 0.35 uA at 1.2 V). Until the copy wins, a small PMOS holds drive at vdd and an NMOS
holds vout at vss against the supply's step through Cc while drive follows vdd. The term only gates
the release, so the control still engages on lost headroom with the bias present.

The offset's second segment is switched by a PMOS whose gate rises in 18 to 31 us after the idle
edge (two 0.15/20 um devices charging 3.75 pF), later than the bias filter brings the bias down,
and falls at once at the wake edge, so the offset never exceeds its share at a range change. Two
devices in series hold the pull-down's leakage under the pull-up down to 0.4 V at fast_hot; with one
1/0.5 um device the gate sat at 26 mV at 0.5 V of supply at fast_hot and left the low-power range
with an eighth of its offset (scratch operating points of the buffer alone).

The control adds 13.9 uA to the supply current in the low-noise range and 2.1 uA in the low-power
range at typical (rows below). Its devices sit off the signal path, and the noise row did not move.

Attempts on the ramp and brown-out rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows are the project's own (``ramp_*_peak`` at most 10 mV above the final value and
``ramp_*_settle`` within 2 ms, on the 10 us, 100 us, 1 ms and 10 ms ramps and on a 1 ms ramp on
which low_power changes at 60 % of the supply; ``dip_800mv_*`` and ``dip_450mv_*`` after 100 us
dips while running). The benches are ``benches/ramps.sp`` and ``benches/brownout.sp``, with en
tied to vdd through 10 kOhm, and ``python3 -m lento_peak.measure supply`` reads each record. That
measurement takes the last sample of its window as the final value, so a rise still under way when
the window ends reads as settled; its test of that case is kept as a listed miss (an expected
failure in ``tests/test_measure.py``), and every window of the benches ends at least 2.4 ms after
its event. Each attempt below was run with ``signoff sim
signoff/lento_peak.toml ramps`` or ``brownout`` at the corner named, ``--samples 0``, with the
reference extracted and the filter and the buffer on their schematics.

1. The buffer as it was (revision f047edd with these benches): the 10 ms ramp at typical in the
   low-noise range peaked 131.0 mV above its final value, and every other ramp there and in the
   low-power range met the rows.
2. A replica with its verdict switched to the clamps by a chain of inverters: runs stopped on
   'timestep too small' where the clamps let go, at some print and maximum steps (below). A
   replica with a single rail-to-rail comparison node had the same stops.
3. Proportional clamps, with the tail switched off by the shortfall and ramped back over about
   5 us: no run stopped, but the loop came back with a starved tail, and the 10 ms ramp peaked
   32.1 mV above final at slow_cold and 23.5 mV at typical in the low-noise range, and 15.9 mV at
   typical in the low-power range. The tail stays on in the kept design.
4. Proportional clamps with the tail on: the 10 ms ramps met (at most 0.01 mV), but the 10 us
   ramp at typical in the low-power range peaked 30.0 to 35.0 mV above final, because drive
   followed vdd and pushed vout up through Cc while the bias was still absent, and the 0.45 V dip
   at slow_cold peaked 319.7 mV above final in the low-power range.
5. The replica's tail and copy on the filtered bias instead of ibias, so that they follow the first
   stage's tail through a dip: the 0.45 V dip at slow_cold fell to 243.2 mV in the low-power range
   and stayed at 90.7 mV in the low-noise range.
6. The bias-present term: the 10 us ramp at typical in the low-power range fell to under 0.001 mV,
   and the 0.45 V dip at slow_cold to 11.6 mV in the low-power range.
7. B's load four times as wide, so that B keeps its lead over A with the bias collapsed: the 0.45 V
   dip at slow_cold in the low-noise range fell from 90.7 to 5.7 mV, and stayed at 11.4 mV in the
   low-power range. The kept design's smaller PMOS on drive in the bias-present term (below,
   "Runs that stopped") gives 10.85 mV there (``signoff run signoff/lento_peak.toml`` on revision
   a280125).

The kept design meets every ramp and dip row at the three corners in both ranges, except the
0.45 V dip at slow_cold in the low-power range (``signoff run signoff/lento_peak.toml`` on revision
a280125, and the datasheet's power-up table). There the core's bias collapses
during the dip, the bias-present term holds vout at vss until the bias returns about 7 us after
the supply, and the loop then slews vout up from vss in the low-power range's 4 uA of tail; the
peak is the overshoot at the end of that slew. Attempts 5 to 7 are the three recorded attempts on
that row, and it stays in ``signoff/pending`` with its figure.

The 10 us ramp of the settle bench still shows a pulse under the final value in its first
microseconds at fast_hot: 148 mV in the low-noise range and 188 mV in the low-power range, against
final values of 477 and 473 mV (start-up plot of ``make datasheet`` on 531830d). It comes while the
supply is under about 0.5 V, where neither part of the control has the current to hold vout at
vss. No row holds a pulse under the final value, and the datasheet states it.

Runs that stopped
~~~~~~~~~~~~~~~~~

Attempt 2 failed on the simulator, not on a row. Scratch decks of the buffer alone, with its bias
from an ideal PTAT source and vfilt from a source through the filter's RC, ran each supply ramp at
six pairs of print step and maximum step (2/5, 0.5/5, 1/2, 2/10, 5/20 and 0.2/1 us, or 2/20 us in
place of the last on the slow ramps), at typical in both ranges, slow_cold and fast_hot. With the
clamps switched by inverters from the replica, 2 to 5 runs of each 18 to 36 stopped where the
clamps let go, against none of 18 for the buffer as it was. With the proportional clamps and the
tail on, before the bias-present term, 4 of 48 slow-ramp runs stopped, all with a 20 us maximum
step. The kept design stopped in none of 48 slow-ramp runs (1 ms and 10 ms ramps) and in 1 of 24
runs with a 10 us ramp (typical, low-noise range, 2/10 us, at 68 us, where the control lets go).
No run of the project's benches stopped in the sign-off, ``make crossings`` or ``make
datasheet``; each keeps a maximum step of 5 us. The one stop is listed in ``signoff/pending``, since
an integrator's power-up run with other steps can still meet it.

A rail-to-rail term stays in the bias-present branch, whose PMOS on drive is 0.5/4 um: with 8/1 um
it fought the first stage in the operating point of the model's core block bench at typical in the
low-power range, which fell back to a transient operating point and voided ``model_agreement``.
A single 0.15/100 um pull-down in place of the four in series carried no current in the kit's
model at all, and one of 0.15/80 um did not mend the operating point, so the stack stays.

Release supply
~~~~~~~~~~~~~~

The bench ``release`` ramps the supply in 2 ms with en tied to vdd and prints the supply at which
vout first comes within 1 % of its final value.

.. list-table:: Supply at which vout first follows vfilt within 1 % of its final value, 2 ms ramp
   :header-rows: 1

   * - Corner or crossing
     - Low-noise (V)
     - Low-power (V)
   * - typical (tt, 1.2 V, 27 C)
     - 0.906
     - 0.376
   * - slow_cold (ss, 1.08 V, -40 C, wcs)
     - 0.571
     - 0.625
   * - fast_hot (ff, 1.32 V, 105 C, bcs)
     - 0.912
     - 0.857
   * - ss, 1.32 V, -40 C, passives wcs
     - 0.602
     - 0.651
   * - ff, 1.08 V, 105 C, passives bcs
     - 0.912
     - 0.859
   * - ss, 1.08 V, 105 C, passives bcs
     - 1.055
     - 0.992
   * - ff, 1.32 V, -40 C, passives wcs
     - 0.795
     - 0.469
   * - ff, 1.32 V, 105 C, passives wcs
     - 0.875
     - 0.827
   * - ss, 1.08 V, -40 C, passives bcs
     - 0.527
     - 0.594
   * - fs, 1.32 V, 105 C, passives typical
     - 0.982
     - 0.928

The runs are ``signoff sim crossings/crossings.toml release --corner CORNERS --at low_power=0,1
--samples 0`` with the three corners and the seven crossings, on revision 7b0eac3, whose circuit
is that of a280125, reference extracted. The figure depends on vfilt as well as on the headroom:
where the release comes early (0.38 V at typical in the low-power range), the reference's vfilt
was still low enough on the ramp that the first stage had its headroom, and vout followed it from
there. No run showed vout above vfilt during the ramp (at most 0.16 mV above the final value, at
ss, 1.08 V, 105 C). The latest release is at ss, 1.08 V, 105 C in the low-noise range, the
crossing with the least first-stage headroom, 25 mV under the least supply. With mismatch, ten
fixed seeds (``--samples 10``) gave 1.046 to 1.057 V (sigma 3.5 mV) there in the low-noise range
and 0.974 to 1.001 V (sigma 7.6 mV) in the low-power range, and 0.899 to 0.907 V and 0.369 to
0.378 V at typical. Ten seeds pin a sigma only roughly, and the other corners and crossings were
run without mismatch.

The range edge's spike
~~~~~~~~~~~~~~~~~~~~~~

A scratch run separated the buffer's part of the idle edge from the core's: the range_change bench
at ff, 1.32 V, -40 C with wcs passives, once as it was and once with the Rz2 switch's gate held at
its low-noise level through the edges (``signoff sim`` of a scratch configuration that includes
``crossings/crossings.toml`` and replaces the buffer's netlist by a copy with the switch's gate on
an ideal source; reference extracted). The idle edge moved vout by 7.45 mV as it was and by
1.95 mV with the gate held, and the wake edge by 5.38 and 2.53 mV, while the core's current fell to
2.2 and 1.5 % of its final value in the two runs alike. The spike was the buffer's, from the
switch's channel charge. The switch's gate now has a driver of its own with edges of about 10 us
(a 0.15/20 um PMOS and a 0.15/40 um NMOS). With it, the same crossing gives 1.89 mV on the idle
edge and 1.30 mV on the wake edge, and slow_cold 1.11 and 0.92 mV, against 4.93 and 1.92 mV on
revision 6e7d25f (``signoff sim crossings/crossings.toml range_change --corner
typical,slow_cold,fast_hot,ff_cold_wcs_passives --samples 0``). The start-up still injects at the
cold crossings (0.63 V at ff), which is the core's, as "What is still open" above gives.

Rows before and after
~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Rows before (f047edd) / after (a280125), low-noise range; low-power range after the semicolon
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row
     - typical
     - slow_cold
     - fast_hot
   * - Supply current (uA), typical only
     - 179.0 / 192.9; 24.1 / 26.2
     - 124.8 / 134.4; 16.8 / 18.2 (judged at typical only)
     - 252.9 / 272.8; 35.6 / 38.7 (judged at typical only)
   * - Output noise, low-noise range (uVrms)
     - 25.6 / 25.6
     - 21.7 / 21.7
     - 30.2 / 30.2
   * - Phase margin (deg)
     - 79.03 / 78.99; 100.39 / 100.28
     - 81.59 / 81.57; 100.82 / 100.74
     - 76.14 / 76.15; 99.18 / 99.09
   * - Gain margin (dB)
     - 22.83 / 22.81; 29.18 / 29.11
     - 23.56 / 23.55; 30.21 / 30.11
     - 21.39 / 21.35; 27.38 / 27.32
   * - Supply rejection at 100 kHz (dB)
     - 50.47 / 48.92; 46.73 / 46.83
     - 50.65 / 49.17; 43.28 / 43.53
     - 49.13 / 47.54; 49.27 / 47.68
   * - Settling after a 10 us ramp (ms)
     - 0.514 / 0.516; 0.564 / 0.567
     - 0.819 / 0.823; 0.881 / 0.884
     - 0.288 / 0.289; 0.333 / 0.334
   * - Settling after a 1 ms ramp (ms)
     - 0.000 / 0.000; 0.051 / 0.052
     - 0.422 / 0.425; 0.515 / 0.518
     - 0.000 / 0.000; 0.000 / 0.000
   * - Settling after en rises (ms)
     - 0.520 / 0.522; 0.570 / 0.572
     - 0.826 / 0.829; 0.886 / 0.889
     - 0.293 / 0.295; 0.337 / 0.339
   * - Peak above final on the 1 ms ramp of the startup bench (mV)
     - 0.0 / 0.0; 0.0 / 0.0
     - 0.0 / 0.0; 0.0 / 0.0
     - 77.7 / 0.0; 0.0 / 0.0
   * - vout after start-up (V)
     - 0.5168 / 0.5168; 0.5161 / 0.5161
     - 0.5662 / 0.5662; 0.5657 / 0.5657
     - 0.4769 / 0.4765; 0.4735 / 0.4728
   * - Range change, idle / wake excursion (mV)
     - 3.26 / 3.00 before, 1.17 / 1.42 after
     - 4.93 / 1.92 before, 1.11 / 0.92 after
     - 3.31 / 4.13 before, 3.64 / 3.64 after

The "before" runs are ``signoff sim signoff/lento_peak.toml settle noise stability psrr startup
--corner typical,slow_cold,fast_hot --at low_power=0,1 --samples 0`` on revision f047edd, and the
range change before is the datasheet's table of revision 6e7d25f (the same circuit). The "after"
figures are the rows of ``signoff run signoff/lento_peak.toml`` on revision a280125. Both have the
reference extracted. The control adds 13.9 uA (7.8 %) in the low-noise range and 2.1 uA in the
low-power range at typical, against the limits of 240 and 30 uA, and moves no margin or noise
figure by more than 0.1. Supply rejection at 100 kHz fell by 1.5 to 1.6 dB in the low-noise range
and at fast_hot in the low-power range, to at least 47.5 dB there, and rose by 0.1 to 0.25 dB
elsewhere; the stretch row's least figure (slow_cold, low-power range) is 43.53 dB against
43.28 dB. The slow-ramp peak of 77.7 mV at fast_hot is gone. The model agrees with
the transistors within 0.55 mV (row ``model_agreement``, same run).

Design failure: a worst case written as a bound
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

"Output overshoot on a slow supply ramp" and the datasheet called 110.1 mV a bound on the slow-ramp
overshoot. It was the worst of the corners and crossings that had been run, and the review found
138.6 mV at a crossing that had not. Cause: a figure was stretched beyond the runs that made it.
Fix: the overshoot is removed, and figures now name the corners and crossings where they were run.

Line regulation
---------------

The figure is the largest magnitude of vout's slope over the supply sweep of ``benches/line.sp``
(1.08 to 1.32 V in 10 mV steps), between adjacent points or end to end, whichever is larger, with
vraw's beside it (``python3 -m lento_peak.measure line``). The project's own row
``line_regulation`` holds vout's figure to 1 mV/V at the three corners in both ranges. A signed
end-to-end slope would pass a curve that bends, or that falls by more than the row allows.

Cause
~~~~~

Before the change (``signoff sim signoff/lento_peak.toml line --corner typical,slow_cold,fast_hot
--at low_power=0,1 --samples 0`` on revision e72508d, every block extracted) vout moved 3.39 /
4.04 mV/V at typical, 2.88 / 3.30 at slow_cold and 8.01 / 9.39 at fast_hot, end to end, in the
low-noise / low-power range. Scratch runs of the schematic at the three corners, with the nodes
of slice 0 written out, split it up. At fast_hot in the low-noise range the drop across R rose by
6.4 %/V and the leg's current by 2.0 %/V, the leg diode's VGS by 3.4 mV/V, vraw by 9.1 mV/V and
vout by 8.3 mV/V. Each suspect was then removed in turn, with ideal holds (a voltage source that
sets a drain at a chosen node and a current-controlled source that hands its current on) and with
switches replaced by shorts:

* Holding M2's drain at M1's VSD and MF1's drain at MF2's took the core current's slope from
  6.4 to 0.8 %/V, but vraw still moved 9.9 mV/V. The leg diode's VGS moved 3.5 mV/V while the
  copy's current moved only 2.2 %/V.
* The rest was gate current. The kit's PSP model carries gate tunnelling current, and it grows
  steeply with the gate-channel voltage. The R1 string switch SF (30/0.5 um, gate at vdd, channel
  at the diode's 0.19 V) put 9 nA into the diode at 1.08 V and about 40 nA at 1.32 V at fast_hot,
  against the leg's 1.6 uA. The link SG (gate at vdd, channel at vraw) added 0.64 mV/V at
  fast_hot. The PMOS halves of the core's taps (gate at vss, channel at pmirror and pgate) added
  1.2 mV/V at fast_hot. The NMOS halves see only one VSG from gate to channel and added nothing
  measurable, nor did the drain switches SD, SE and SB.
* With all three holds ideal and SF, SG and the taps' PMOS halves gone, vraw moved 0.02 to
  0.11 mV/V at the three corners. Holding only MF1 and the copy, not M2, gave -0.09, 0.02 and
  -0.11 mV/V, because a copy held at a fixed VSD cancels most of M2's share in the peaking law.
  Holding the bias copies as well moved vout by less than 0.03 mV/V, so they are not held.

Design
~~~~~~

The core and the leg were changed as follows (``cells/slices.py``):

* M2 and the leg copy each get a PMOS cascode of 16/1 um (MCP, MCC) on one bias, pcas, so that
  both hold their drains at the same VSD, and MF1 gets an NMOS cascode of 10/1 um (MFC) on ncas,
  which holds its drain about 50 mV under MF2's.
* pcas is vdd less the VSG of a 1/4 um PMOS diode (MBP) at half an MF current (MBS, 1/30 um on
  ngate), and ncas is one MF diode at MF's density (MBF) plus a diode of a quarter of MFC's
  density (MBN), fed by a copy of MBP (MBQ). Both come from ngate, so they rise as soon as the
  start-up injects, and the core cannot wait on its own cascodes. The bias draws half an MF
  current twice, about 1.6 uA at typical.
* The leg's string switch SF is gone. MCC stops an off slice's leg by its gate, which two small
  PMOS switch between pcas and vdd. The R1 string ends at the diode.
* The links SG are PMOS with their gates at vss (off at vdd), and the taps are NMOS only. An off
  link's gate still leaks into vraw from vdd, which raised the low-power range's slope at fast_hot,
  so the links are 0.5/1 um, narrower than before.

The bias copies MB stay unheld (above).

Rows before and after
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/lento_peak.toml line --corner typical,slow_cold,fast_hot --at
low_power=0,1 --samples 0``, every block extracted, vout's figure with vraw's in brackets, in
mV/V, low-noise / low-power range:

.. list-table:: Line regulation
   :header-rows: 1

   * - Revision
     - typical
     - slow_cold
     - fast_hot
   * - e72508d, end to end (the old figure)
     - 3.39 / 4.04
     - 2.88 / 3.30
     - 8.01 / 9.39
   * - 123d741, cascodes
     - 0.59 (0.29) / 0.22 (0.39)
     - 0.12 (0.33) / 0.46 (0.46)
     - 0.84 (0.50) / 0.59 (0.24)
   * - 42b6681, short NMOS disable pulls and a weak pull-up of late
     - 0.59 (0.29) / 0.27 (0.44)
     - 0.12 (0.33) / 0.44 (0.46)
     - 0.76 (0.57) / 0.88 (0.79)
   * - 5d1cfb5, narrow links
     - 0.59 (0.30) / 0.23 (0.40)
     - 0.13 (0.33) / 0.44 (0.46)
     - 0.79 (0.53) / 0.76 (0.68)

The figure is the steepest part of the sweep, which at fast_hot lies at its top, where the gate
currents that remain grow fastest: the slope between adjacent points of vout rises from about
-0.1 mV/V at 1.08 V to 0.9 mV/V at 1.32 V (42b6681, low-power range). The same deck with reltol
tightened to 1e-6 gave the same figure within 0.004 mV/V, so it is not the solver's tolerance.

At the crossings (``signoff sim crossings/crossings.toml line --corner`` every crossing ``--at
low_power=0,1 --samples 0`` on revision 8b40101) vraw stays within 0.86 mV/V, and vout within
0.13 to 0.87 mV/V except at three, which stay listed in ``signoff/pending``. At ss, 1.08 V, 105 C
with bcs passives in the low-noise range vout droops by 0.18 mV in the sweep's first 10 mV (18.3
mV/V), where the buffer's first stage runs out of headroom at 1.08 V (design review 26), and falls
by 1.3 mV/V at the top. At ff, 1.32 V, 105 C with wcs passives in the low-power range the gate
currents at the top of the sweep give 1.55 mV/V, and at fs, 1.32 V, 105 C in the low-noise range
the buffer's own slope gives 1.06 mV/V. The line bench sweeps the whole supply range at each
crossing, so crossings that differ only in their supply give the same figures.

The extracted circuit now runs slower in the low-power range once it has settled. On a 10 us ramp
at typical (scratch copies of the ramps deck on the extractions of e72508d and 03c056a), the first
0.5 ms took about three Newton iterations a time point on both (1,247 for 396 and 1,950 for 553),
but the whole 2.51 ms took 51 s before the cascodes and 217 s after them, with 11,486 iterations
for 1,205 time points, about ten a point. The schematic shows no such rise, and extra resistors of 1 GOhm on the off slices' floating nodes did
not lower it, so its cause was not found. The ramps deck at fast_hot in the low-power range then
ran past its 30 minutes on a loaded machine, and past 20 minutes at typical and fast_hot in a CI
run on a clean clone of 286e91d, so the ramps and brownout benches have time-outs of 60 minutes.

The supply current at typical is 193.4 / 27.2 uA (192.9 / 26.2 before), the cascode bias's two
half MF currents included. Noise in the low-noise range is 25.9, 21.9 and 31.0 uVrms at typical,
slow_cold and fast_hot, phase margin at least 75.7 deg, gain margin at least 22.2 dB, supply
rejection at 100 kHz at least 43.1 dB and at 10 Hz at least 65.2 dB, the tempco at most 96.8
ppm/C and the model within 0.39 mV of the transistors (``signoff sim signoff/lento_peak.toml
settle noise stability psrr startup model tempco --corner typical,slow_cold,fast_hot --at
low_power=0,1 --samples 0`` on 123d741). The reference is 224.8 by 176.7 um (39,722 um2), within
the project's own 40,000 um2.

Stack budget
~~~~~~~~~~~~

The room comes from the operating point of the core before the change: at ss, 1.08 V, -40 C, the
supply less vraw leaves 0.51 V for the copy and its cascode, and M2's drain sits on MF2's diode at
0.47 V, which leaves 0.61 V for M2, its cascode and the drain switch. M1's own VSD is VSG2, about
0.38 V there. Each held device must keep VDS at or above VDSsat + 2 VT at its own inversion
coefficient, and each cascode must stay in saturation. The table gives the drawn sizes' operating
points (scratch operating points of the schematic, slice 0, low-noise range; VDSsat is the PSP
model's own ``vdss``).

.. list-table:: Stack budget, VDS / VDSsat in V (VDSsat + 2 VT in brackets)
   :header-rows: 1

   * - Device
     - ss, 1.08 V, -40 C
     - ss, 1.08 V, 105 C
     - fast_hot (1.32 V)
   * - M2 (held)
     - 0.128 / 0.081 (0.121)
     - 0.238 / 0.132 (0.197)
     - 0.234 / 0.132 (0.197)
   * - MCP, M2's cascode
     - 0.486 / 0.085
     - 0.195 / 0.141 (0.206)
     - 0.528 / 0.140
   * - leg copy MC (held)
     - 0.128 / 0.081 (0.121)
     - 0.239 / 0.132 (0.197)
     - 0.234 / 0.132 (0.197)
   * - MCC, the copy's cascode
     - 0.390 / 0.085
     - 0.259 / 0.140
     - 0.616 / 0.140
   * - MF1 (held)
     - 0.427 / 0.197 (0.237)
     - 0.559 / 0.402 (0.467)
     - 0.527 / 0.390 (0.455)
   * - MFC, MF1's cascode
     - 0.240 / 0.087
     - 0.180 / 0.139 (0.204)
     - 0.550 / 0.139

Every held device keeps VDSsat + 2 VT, M2 and the copy by 7 mV at ss, 1.08 V, -40 C, where the
difference between MBP's and the cascodes' VSG is least. At ss, 1.08 V, 105 C the two cascodes
MCP and MFC stay in saturation (1.39 and 1.30 times VDSsat) but 11 and 24 mV under VDSsat + 2 VT,
because MF2's diode then sits at 0.62 V. The row ``least_saturation`` reads the least VDS/VDSsat
of the three held devices and the three cascodes over the tempco sweep, from replicas in the
bench that sit at the drawn devices' terminal voltages (an extracted netlist names devices only
by their nets).

Ranges that agree
-----------------

The row ``range_match`` holds the difference between vout just before the idle edge (the
low-noise range settled) and just before the wake edge (the low-power range settled) in one run
of the range_change bench to 0.5 mV at the three corners. On revision e72508d it was 0.75 mV at
typical, 0.46 mV at slow_cold and 3.68 mV at fast_hot (``signoff sim signoff/lento_peak.toml
range_change --corner typical,slow_cold,fast_hot --samples 0``, every block extracted).

Cause
~~~~~

The difference was split at fast_hot by scratch operating points of the schematic (matched to the
extracted transient within 3 uV), each of which removed one suspect. Figures are the low-noise
range less the low-power range, on the core of revision e72508d unless named.

.. list-table:: Parts of the range difference, fast_hot, mV
   :header-rows: 1

   * - Run
     - vraw
     - vout
   * - As built, vout = vraw + filter + buffer
     - 2.79
     - 3.86 = 2.79 - 0.34 + 1.41
   * - Low-power range with only slice 0 kept (the off slices removed)
     - 0.96
     -
   * - The same, and the vraw pull-down PV removed
     - -0.11
     -
   * - Off PMOS tap halves removed
     - moves the low-power vraw by +1.22
     -
   * - Off M2, MB and MC units removed
     - +0.25, +0.25 and +0.36
     -
   * - Off links SG and bias switches SB removed
     - 0.00
     -
   * - Buffer alone, vfilt and ibias ideal at each range's value
     -
     - offset +1.25 (low-noise), -0.15 (low-power)

The leg diode's density and the switches' drops are not causes: with PV and every off-slice
device removed, the core's part is -0.11 mV. Four parts remain:

* Leakage of the off slices into the buses: the PMOS tap halves (gone with the line-regulation
  change) and the gate current of the off PMOS units, whose gates stay on pgate and pmirror while
  their drains rise to vdd (about 80 pA a unit at fast_hot).
* The vraw pull-down PV, a 0.3/2 um NMOS that leaks 5.8 nA at fast_hot, into one leg in the
  low-power range and into eight in the low-noise range. The kit's NMOS leaks less when short
  (0.6 nA at 0.3/0.13 um), so PV, PB and NG are now 0.3/0.13 um.
* The buffer's offset, which differs between the ranges because the first stage's drive node sits
  59 mV above the mirror node in the low-noise range and 25 mV above it in the low-power range.
* The filter: the buffer's input current through 2 MOhm, -0.34 mV.

At typical and slow_cold the buffer's part dominates (0.70 and 0.49 mV).

Attempts
~~~~~~~~

Each attempt below names the figure before and after it and the run that made it. The row stays in
``signoff/pending`` with the kept design's figures.

#. Cascodes on the core and the leg, the taps NMOS only (revision 123d741). The PMOS tap halves,
   whose off leakage moved the low-power vraw by 1.22 mV, are gone. ``range_match`` went from
   0.75 / 0.46 / 3.68 mV to 0.78 / 0.46 / 3.19 mV at typical / slow_cold / fast_hot
   (``signoff sim signoff/lento_peak.toml range_change --corner typical,slow_cold,fast_hot
   --samples 0`` on 1d82337).
#. Short NMOS disable pulls PV, PB and NG, 0.3/0.13 um in place of 0.3/2 um (revision 338ab1b).
   The difference of the settled vout of the settle bench went to 0.77 / 0.47 / 1.87 mV
   (``signoff sim signoff/lento_peak.toml settle --corner typical,slow_cold,fast_hot --at
   low_power=0,1 --samples 0`` on 42b6681). Kept.
#. The gates of M1, M2 and the bias copy on each slice's own drain1 and rbottom nodes, so that an
   off slice's units sit with their gates at vdd (drawn, then taken back). The core's part at
   fast_hot fell from 1.22 to 0.49 mV (scratch operating points of the schematic), but the
   floating nodes of the off slices raised the low-power range's line figure at fast_hot from
   0.76 to 1.01 mV/V (``signoff sim signoff/lento_peak.toml line --corner fast_hot --at
   low_power=0,1 --samples 0``), over its own row, so it was not kept.
#. The buffer's load at 10/0.75 um and the replica's tail copy at 3/8 um, so that the drive node
   sits at the mirror node in both ranges (a copy of revision 03c056a with attempt 2). The
   settle bench gave 0.24 / 0.07 / 0.97 mV, but the buffer no longer cancelled the filter's share
   of the line slope, and the low-power line figure at fast_hot rose from 0.59 to 1.41 mV/V.
#. The same with the input pair as 10/8 um units, which halves the gate-drain tunnelling current
   into the filter, and the load at 12/1 um (revision 7d2e1f5). The settle bench gave 0.15 /
   0.08 / 0.52 mV and the line figure stayed at most 0.81 mV/V, with 39.6 uVrms of noise at
   fast_hot and a phase margin of at least 69.5 deg (``signoff sim signoff/lento_peak.toml line
   settle noise stability --corner typical,slow_cold,fast_hot --at low_power=0,1 --samples 0``).
   But the brownout bench stopped on 'timestep too small' at slow_cold in the low-power range, at
   the falling edge of the 0.8 V dip, with the replica's tail copy at 3/8 um and at 4/8 um alike,
   and a copy of the tree without the weak pull-up of late stopped the range_change bench at the
   wake edge at typical. The buffer went back to its 20/4 um pair and 16/2 um load (revision
   dffc133).

The core's part that remains at fast_hot is the off slices' gate current (attempt 3 would remove
it at the cost of the line row), and the buffer's part needs a first stage whose offset does not
depend on its bias, within the power-up control's dynamics. Both go with the buffer's next sizing
(the current and area work), where its tail, sink and control are sized again.

The random part
~~~~~~~~~~~~~~~

The low-power range is one slice and the low-noise range the mean of eight, so on one die the two
ranges also differ by a random part, about sqrt(7/8) of the low-power range's own sigma. The
datasheet states it from ``signoff sim signoff/lento_peak.toml range_change --corner typical
--samples 50``. It is not mended here. It falls only with a larger slice or a trim of each range.

On revision a37274b the leg's links sit in N-wells at vraw (design notes, "Range switch
resistance"), and the off links' gates at vdd feed vraw in the low-power range: the differences
are 0.76, 0.46 and 2.65 mV at typical, slow_cold and fast_hot.

Range edges
-----------

A range toggle run as an integrator runs it (supply ramp of 10 us, en tied to vdd through
10 kOhm, low-noise range first, idle edge at 3 ms and wake edge at 6 ms with 1 us edges, print
step 2 us and maximum step 5 us) stopped on 'timestep too small' about 0.3 us into the wake edge
at slow_cold and at sf, 1.08 V, -40 C on revision e72508d.

Cause
~~~~~

The stop was reproduced with a copy of the old ``benches/range_change.sp`` (blocks instantiated
directly, estimated wire loads) and those steps and edges, at slow_cold on the extracted blocks.
The same toggle through ``benches/top_wires.spice``, or with the run's end moved from 6.1 to
6.0004 ms, completed, so whether a run stops is nearly chaotic and one completed run proves
little. Records of the sequencer, the taps of slice 1 and the buffer's control nodes through the
wake edge (scratch decks from the generated ones, slow_cold) showed:

* Every stop came when the pin had fallen to 0.73 to 0.82 V (6.00029 ms with a 1 us edge, 6.0030
  to 6.0032 ms with a 10 us edge), where IMP1, the 4/0.5 um pull-up of late that the pin gates,
  leaves weak inversion.
* Nothing ran away before the stop. The simulator had grown its step through the quiet part of
  the edge, to 0.12 us with a 1 us edge and 1.25 us with a 10 us edge, and the next step had to
  cross the whole switching of late: late rose from 6 mV to 1.01 V in about 60 ns, and all seven
  off slices' M2 drains fell from 1.08 V to 0.05 V within 28 ns as their drain switches closed.
  The Newton solve over that step produced a NaN that no smaller step cleared. The taps close
  about 1.3 us later and take no part.

Fix
~~~

IMP1 is now a weak 0.3/5 um device, the size of the sequencer's other slow devices, so late ramps
over a fraction of a microsecond in place of snapping. Its DC state is unchanged, and it still
rises before the taps close, because it loads about a tenth of the gate that on does.

Runs that complete
~~~~~~~~~~~~~~~~~~

The toggle was run at print / maximum steps of 2 / 5, 0.5 / 5 and 2 / 10 us with 1 and 10 us
edges, as copies of the old range_change deck, on the core before its cascodes (revision 03c056a's
reference with and without the fix, every block extracted). At slow_cold and at sf, 1.08 V, -40 C,
4 of the 8 runs made before the fix completed, and all 12 after it. The wake excursion with a 1 us
edge rose from 1.03 to 1.12 mV at slow_cold (2 / 10 us) and from 1.11 to 1.20 mV at sf, 1.08 V,
-40 C (2 / 5 us). The runs at typical, fast_hot and the other cold crossings were not made, and
``make range-grid``, which runs the whole grid on the sign-off's own toggle bench, was not run on
the final revision. The same fix moved the 0.45 V dip's peak in the low-power range at slow_cold
from 10.45 to 10.67 mV on that core, whose row was then listed; on the cascoded core the dip's
peak is 0.0005 mV there (``signoff sim signoff/lento_peak.toml brownout --corner slow_cold
--at low_power=1 --samples 0`` on dffc133), so its row is met and no longer listed.

In CI the bench ``range_steps`` toggles the range with 1 us edges at a print step of 2 us and a
maximum step of 5 us at the three corners, so that a stop fails the sign-off, and its rows hold
each edge's excursion to 5 mV.

Range switch resistance
-----------------------

The specification holds each MOS switch's on-resistance below 1 % of its segment at every corner.
The switches that join rppd segments are the core's taps (SAN from a slice's M1 drain onto
pmirror, SRN from the bottom of its R onto pgate, against R, 7 units), the leg's links (SG from a
slice's top onto vraw, against R1, 38 units) and the buffer's Rz2 switch.

Cause
~~~~~

The taps sit about one PMOS VSG under vdd (pmirror at 0.70, 0.90 and 1.13 V at slow_cold,
typical and fast_hot, low-noise range), so an NMOS tap with its gate at vdd has 0.2 to 0.4 V of
drive against a threshold that the body effect raises, and conducts in weak inversion. A link
sees vraw (0.47 to 0.56 V) as its whole gate drive, with its body at vdd. Both were sized as
joins that carry no DC current, with no budget for their resistance.

The switches bench divided each tap's drop by its string's. The taps carry only the mismatch
between slices and the links nothing, so that share read near zero whatever the resistance, and
the links were not measured. The bench now measures each switch on a replica that
``cells/slices.py`` types out with the cells, inside a probe that it types too: the replica sits at the drawn switch's terminal
voltages, copied by controlled sources, with its drain 0.5 mV above and below, and 1 mV over the
two currents' difference is its on-resistance, divided by its own segment's resistance at its
drawn span. On the landed circuit (``signoff sim signoff/lento_peak.toml switches --corner
typical,slow_cold,fast_hot --at low_power=0 --samples 0`` on dd6d8ba, every block extracted):

.. list-table:: Range switches as drawn, share of their segments, low-noise range
   :header-rows: 1

   * - Corner
     - Taps (worst slice)
     - Links
     - Rz2 switch
   * - typical
     - 58.1 % (21.2 kOhm at pmirror)
     - 158.4 % (313 kOhm)
     - 0.29 %
   * - slow_cold
     - 29.4 %
     - 129.6 %
     - 0.55 %
   * - fast_hot
     - 139.0 % (46.3 kOhm at pmirror)
     - 143.9 %
     - 0.33 %

Scratch operating points of single devices at the same terminal voltages (plain ngspice on the
kit's corner models) set the sizes that the attempts below use: a PMOS tap with its gate at vss
needs about 60 um at L = 0.13 um, in fingers of 10 um at most, to stay under 1 % at slow_cold
(333 Ohm at 60 um against 397 Ohm); it then draws 4.5 nA of gate current at fast_hot, about
15 nA/V as vdd moves; and an off PMOS tap at VSG = 0 leaks 114 nA (40 um) at fast_hot. A PMOS
link in an n-well of its own at vraw has no body effect, and vraw is its whole gate drive.

Fix of the links
~~~~~~~~~~~~~~~~

Each link SG is now a PMOS of 40/0.25 um (8 fingers) in an n-well of its own, tied to vraw by
an ntap beside it, 1.8 um from the supply's wells; its gate is ``off`` as before. On the
schematic 40/0.13 um gave 0.45 % at slow_cold and 60/0.25 um 0.22 %, the longer device being the
better one at the kit's short-channel corner; at 0.13 um the fingers leave no Metal2 room between
the risers. The off links' gates sit at vdd over a well at vraw, and their gate current enters
vraw in the low-power range: at fast_hot the two ranges' outputs move apart by 0.29 mV with
20/0.25 um links and 0.98 mV with 60/0.25 um (``range_change`` on the schematic, 2.37 mV with the
old links), so the link is no wider than its margin needs. The reference keeps its outline,
224.8 by 176.7 um.

.. list-table:: Range switches with the links in N-wells at vraw, share of their segments,
   low-noise range (``signoff sim ... switches`` on a37274b, every block extracted)
   :header-rows: 1

   * - Corner
     - Taps (worst slice)
     - Links
     - Rz2 switch
   * - typical
     - 58.1 %
     - 0.32 %
     - 0.29 %
   * - slow_cold
     - 29.4 %
     - 0.34 %
     - 0.55 %
   * - fast_hot
     - 139.0 %
     - 0.27 %
     - 0.33 %

Every bench was run on a37274b at the three corners in both ranges (``signoff sim``, every block
extracted). Every row is met but ``switch_resistance``, from the taps, and ``range_match`` at
typical and fast_hot: 0.76, 0.46 and 2.65 mV at typical, slow_cold and fast_hot, against 0.77,
0.47 and 2.01 mV with the old links. Line regulation is at most 0.82 mV/V (0.79 before), and the
model now agrees within 0.20 mV at the three corners in both ranges, its leg bench at fast_hot in
the low-noise range included. The README's table gives the rest.

Attempts on the taps
~~~~~~~~~~~~~~~~~~~~

Each attempt ran on the schematic, in a scratch copy of the tree with its benches' probes renamed
to the schematic's nets: ``signoff sim signoff/lento_peak.toml BENCH --corner C --at
low_power=X --samples 0 --schematic``. Each also held the links' change above. On the same
footing the landed circuit gives 0.62 mV/V of line regulation at fast_hot in the low-noise range.

1. Taps SAN and SRN as PMOS 80/0.13 um (8 fingers) with their gates on ``off``; each M1's gate fed
   from pgate through an NMOS pass of 0.5/0.5 um, with a PMOS pull-up that stops M1 when the slice
   is off, because an off PMOS tap with M1's drain at vdd would leak. switch_resistance: 0.95 %
   at slow_cold, 0.33 % at fast_hot (the taps 0.08 %), and at typical the operating point did not
   converge. Line regulation at fast_hot: 6.18 mV/V in the low-noise range and 6.72 mV/V in the
   low-power range, against 1 mV/V. Splits at fast_hot, low-noise range: the PMOS taps onto pgate
   alone give 0.65 mV/V, those onto pmirror alone 3.49 mV/V, from their gate current, which M1's
   drain supplies instead of R, and the NMOS pass of M1 with NMOS taps 2.99 mV/V, because its
   0.24 V of drive at fast_hot cannot hold M1's gate against the pull-up's leakage.
2. The gates of the taps onto pmirror on a level two PMOS VSGs under vdd (two 1/4 um diodes from a
   1/30 um sink on ngate), switched to vdd for the off slices, so that their VSG and gate current
   hold as vdd moves, and M1's gate pass a PMOS of 0.3/2 um on ``off``. switch_resistance is met:
   0.29 %, 0.63 % and 0.33 % at typical, slow_cold and fast_hot, the taps' worst 0.63 % at
   slow_cold. Line regulation at fast_hot: 0.42 mV/V in the low-noise range, met, and 1.75 mV/V
   in the low-power range, missed. An off slice's M1, stopped at VSG = 0, leaks 5.1 nA at
   fast_hot (scratch operating point of one 32/2 um unit), and the off taps pass it to the
   buses: about 36 nA from seven slices, against the 1.1 uA of slice 0.
3. As 2, with a PMOS of 40/0.13 um in each M1's source, on ``off``, so that an off M1 is a stack
   of two off devices. switch_resistance: 0.29 %, 0.63 % and 0.33 %, met. Line regulation at
   fast_hot: 0.77 mV/V in the low-noise range and 1.24 mV/V in the low-power range, missed. vout
   after settling at fast_hot is 0.4715 V in the low-noise range and 0.4671 V in the low-power
   range (settle bench), 4.4 mV apart. With the source switch and without M1's gate pass, the
   low-power line sweep at fast_hot settled at the zero-current state.
4. As 3, with the taps onto pgate on the level too. switch_resistance: 0.29 %, 0.94 % and
   0.33 %. Line regulation: 0.96 mV/V at fast_hot in the low-power range, but 1.05 mV/V at
   typical in the low-noise range. Every bench but stability and model (whose probes the scratch
   copy did not rename) was run at the three corners in both ranges, and the range change broke:
   the idle edge's excursion is 8.93 mV at fast_hot and 5.60 mV at typical against 5 mV, the injector's VSG reaches 0.42 to 0.81 V against 0.1 V, and ``range_match`` is
   0.52 mV at slow_cold. At each edge the gates of seven M1 units, parked at vdd, are joined to
   pgate or pulled from it, and their charge moves pgate so far that the core's current falls
   to 1 to 14 % of its value. Noise (32.1 uVrms at most) and tempco held.
5. As 4, with the source switches' gates on the level as well, so that their resistance holds
   as vdd moves. switch_resistance: 0.29 %, 0.94 % and 0.33 %. Line regulation: 0.98, 0.53 and
   0.76 mV/V in the low-noise range and 0.38, 0.18 and 1.04 mV/V in the low-power range at
   typical, slow_cold and fast_hot. The range change was not run; its edges are those of 4.

The replicas of attempts 2 and 3 first held the gates of the taps onto pmirror at vss; run again
with each replica's gate on its drawn switch's gate net, as the bench now does, they give the
same worst shares. None of the tap attempts was drawn. Each misses a row that the landed circuit
meets: the taps need an off slice that leaks nothing into the buses at fast_hot and whose M1
gates do not move pgate at an edge, and neither was found. The taps stay NMOS, and
``switch_resistance`` stays listed in ``signoff/pending`` with their figures.
