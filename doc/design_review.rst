Design review
=============

The plan was reviewed before any circuit was designed, by readers who had no part in it and saw only
the specification and the plan. Each finding below is a failing case worked by hand from the kit's
process data, then checked against the first-cut simulations. The plan was corrected, and no limit
was eased. A second reading of the plan and the specification added case 10. The review of the
first cut, before the reference was drawn, added cases 11 to 15 (one reader, the netlists and
benches of the first cut, no simulation). The review of the drawing plan, once the specification
was built, added cases 16 to 20 (one reader, the netlists, the drawn checks and the kit's rule
decks, and one transient run of a range change outside the project for case 19). The review of
the range change while running added cases 21 to 25 (runs of the whole circuit outside the
project's benches, with the reference extracted, at the three corners and five more corners and
crossings), and the review of the power-up control's plan added cases 26 to 29 (two readers, the
buffer's netlist, the design notes and the datasheet, no simulation; case 27 was confirmed by a
run outside the project). The review of the drawn macro added cases 30 to 34 (one reader, the
netlists of the reference and the buffer, the benches and the design notes; the figures of 30 to
33 are estimates by hand from measured operating points, and 34 and the measured figures of 31
and 32 come from runs outside the project on the drawn macro).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - With an NMOS peaking pair, VDS of M1 equals VGS of M2, which falls to 0 to 4 VT at fast_hot
       (long-channel NMOS threshold near 0.2 V), and below zero in the low-power range when the pin
       cuts the current density by eight. M1 leaves saturation and the hot end of the tempco bends.
     - high
     - PMOS peaking pair at an inversion coefficient near 0.4, and eight identical slices, so every
       density is the same in both ranges. The VGS-against-L sweep (``vgs_sweep`` bench) sets the
       sizes.
     - Rows ``core_headroom`` (least VSD of M1 at least 5 VT) and ``leg_diode_vgs`` (at least
       0.16 V) over the tempco sweep, both ranges, every corner. The same rows at the six crossing
       corners of ``make crossings``, run outside CI (design notes, "Crossings").
   * - 2
     - The ratio I·R/(n·VT) depends on the inversion coefficient, so with the density cut by eight
       one R1/R leaves 115 to 360 ppm/C in one of the ranges.
     - high
     - Closed by the sliced core of case 1.
     - Rows ``tempco_low_noise`` and ``tempco_low_power`` at every corner. The settle bench prints
       vout in both ranges.
   * - 3
     - A single long PMOS pull-up in the start-up carries about as much as the replica in the
       low-power range at ff, -40 C, 1.32 V, so the injector stays on and the core runs high.
     - high
     - The replica is one M1 unit at pgate, whose current is the same in both ranges, and the weak
       side is a stack of eight 0.15/25 um NMOS devices.
     - Rows ``injector_off_sweep`` and ``injector_off_settled`` (injector VSG at most 0.1 V), also
       at the six crossing corners of ``make crossings`` (design notes, "Crossings"). Fault
       ``strong_weak_stack`` puts the weak first stack back and is caught.
   * - 4
     - The PMOS mirror and leg copy, sized for matching only, give about 40 uVrms at fast_hot, and
       the noise table used the typical filter pole.
     - high
     - Noise budget kept per device group at fast_hot, with the leg copy as its own line.
     - Row ``noise_low_noise`` at every corner. ``make noise-table`` lists each device group, kept
       in the design notes.
   * - 5
     - A switched nulling resistor sits at mid-rail, where no switch has overdrive, and carries no
       DC current, so the switch check would divide 0 by 0.
     - high
     - The first cut kept Rz as one fixed rppd resistor. The supply-rejection work later split it
       (design notes, "Supply rejection at 100 kHz"), and its switch sits on the output side of
       Cc, where VGS is at least 0.48 V at slow_cold, never at mid-rail.
     - Row ``phase_margin`` in both ranges at every corner, swept to 1 GHz. The switches bench reads
       the Rz2 switch with a test current of 1 uA against Rz2 alone in a second circuit held in the
       low-power range, and the core's taps and the leg's links on replicas (row
       ``switch_resistance``, review row 35).
   * - 6
     - The mismatch budget had no low-power column, and one slice alone came out near 2.0 %.
     - medium
     - One slice is sized to meet the low-power column by itself.
     - Row ``output_sigma_low_power``, 50 fixed seeds on the schematic at typical.
   * - 7
     - The buffer input pair leaves saturation at slow_cold when vraw lands above about 0.65 V.
     - medium
     - vraw kept between 0.50 and 0.62 V at slow_cold through the leg diode's length.
     - Row ``input_pair_vds`` (at least 0.1 V), both ranges, every corner.
   * - 8
     - The model's current curve is not the current in R1, because the leg copy runs at another
       drain voltage and the R1 switches add their drop.
     - medium
     - R1 switches at 0.1 % of their strings or less. The model takes the current of the core's M2
       from a ``ptat_core`` block bench and the resistance of one R1 string with its switch from a
       bench of its own, so the copy's drain-voltage error shows as model error.
     - Row ``model_agreement`` at three corners in both ranges, and the model tests with a 1 % and a
       5 % copy error in ``tests/test_model.py``.
   * - 9
     - The area budget counted only the filter capacitor.
     - medium
     - Area budgeted block by block, about 0.1 mm2.
     - Row ``reference_area`` (at most 40,000 um2) in ``signoff/reference.toml``, on the drawn cell.
   * - 10
     - A model that takes the drop across R1 from the whole circuit and adds the leg VGS and the
       buffer offset reproduces vout by Kirchhoff's law, so a 5 % copy-ratio error (about 15 mV)
       would leave the agreement row near zero.
     - medium
     - The model must predict the R1 drop from the core current of a ``ptat_core`` block bench and
       the resistance of R1 from its own bench, at the same corner and temperatures, with no voltage
       taken from the whole circuit. ``lento_peak/model.py`` and its block benches in
       ``lento_peak/blocks.py`` do so.
     - Row ``model_agreement``, the model tests with a known copy error, and the fault
       ``wide_leg_copy``.

   * - 11
     - Once the reference is drawn, every bench simulates the netlist extracted from the GDS. A
       circuit fault planted as a patch to a spice file no longer reaches any simulated row, and only
       lvs fails, as it would for any schematic edit.
     - high
     - One table of sizes, ``cells/slices.py``, types out the start-up, core and leg netlists and is
       imported by ``layout/reference.py``. A circuit fault is one patch to that table, which
       changes schematic and layout alike.
     - Fault ``strong_weak_stack`` of ``signoff/lento_peak.toml`` (``build = "make cells gds"``),
       caught by row ``injector_off_sweep`` on the extracted core, and fault ``wide_leg_copy`` (the
       leg copy drawn 5 % wider in the size table), caught by row ``model_agreement``.
   * - 12
     - The lvs check sums W over parallel MOS and never compares the finger count, while the kit's
       PMOS model loses current above about 14 um a finger. The bias copy was one 96/2 um device of
       ten fingers in the schematic and three units in the planned array.
     - high
     - The bias copy is written as the three 32/2 um units that the array draws, and every MOS is
       drawn with the schematic's own w, l and ng.
     - ``test_fingers_match_the_schematic`` in ``tests/test_layout.py`` on the netlists of
       ``signoff extract`` of the reference, the noise filter and the buffer, and the 'tool:' row
       ``lvs_fingers`` in ``signoff/pending``.
   * - 13
     - Under a planted layout fault, benches can probe only nets labelled in the top cell, and an
       unlabelled probe voids the run.
     - medium
     - Every net on a track is labelled in the top cell under its flat name (``xcore_drain1_0``),
       and the benches probe those names. The layout fault is aimed at lvs.
     - ``test_every_probed_net_is_labelled`` in ``tests/test_layout.py`` (the reference and the
       buffer), and the faults ``missing_gate_contact`` of ``signoff/reference.toml``,
       ``open_filter_string`` of ``signoff/noise_filter.toml`` and ``pair_gate_swapped`` of
       ``signoff/buffer.toml``, each caught by lvs.
   * - 14
     - Extraction is capacitance only, so the metal links of the R and R1 strings carry no
       resistance in any simulation, and a few hundred microns of narrow Metal1 would spend the
       margin of the switch row.
     - medium
     - Each string's links are held to 0.1 % of the string at typical. The layout script sums the
       squares and vias it draws in each string's links and prints the resistance.
     - ``test_link_resistance_within_budget`` in ``tests/test_layout.py``.
   * - 15
     - ``signoff/reference.toml`` as first planned had no bench for ``reference_function`` and no
       ``[spice]`` options.
     - medium
     - It has the bench ``reference_settle`` (10 us ramp, vraw loaded by the filter and the
       buffer's bias input, both ranges) and the ``[spice]`` options of ``lento_peak.toml``.
     - Row ``reference_function`` at three corners in both ranges on the extracted cell
       (``signoff run signoff/reference.toml``).
   * - 16
     - Cc and its copy CM were each one cap_cmim of 81.6 by 81.6 um (6,659 um2), while the kit's
       rule MIM.g allows at most 5,625 um2 in one MIM device, so the buffer would fail drc once
       drawn.
     - high
     - Cc and CM are each two parallel plates of 57.7 by 57.7 um, split alike.
     - Stability, gain margin and supply rejection before and after the split at the three corners
       in both ranges (design notes, "Miller capacitor in two plates"), and the drc of the drawn
       buffer, which runs the kit's maximal deck with MIM.g (``signoff run signoff/buffer.toml``).
   * - 17
     - ``cells/lento_peak.spice`` holds the estimated wire loads as plain capacitors and includes
       none of its blocks, so as the macro's schematic lvs would report ideal elements and
       undefined subcircuits.
     - high
     - ``cells/lento_peak.spice`` includes the three blocks' netlists and holds no ideal element.
       The wires between the blocks are in ``benches/top_wires.spice``, which only the benches
       load, with the capacitance that the macro's extraction gives for each net.
     - The lvs check of ``signoff run signoff/lento_peak_macro.toml`` on the whole macro, and
       ``test_benches_join_the_blocks_as_the_macro_schematic_does`` in ``tests/test_layout.py``.
   * - 18
     - The filter's top plate carries vfilt, a 2 MOhm node. A LEF that obstructs only the metal
       that the macro draws leaves TopMetal2 open, and the chip's supply grid over the plates
       couples 15 to 30 uVrms of digital noise into vout.
     - high
     - The LEF obstructs every metal layer through TopMetal2 over the whole macro, and the filter's
       plates put vss on the TopMetal1 side that faces up, with no metal under the plate array.
     - ``test_lef_obstructs_every_metal_over_the_macro`` in ``tests/test_layout.py`` and the lef
       check of ``signoff run signoff/lento_peak_macro.toml``.
   * - 19
     - The range pin changes while the macro runs, when a lane goes idle or wakes. The edge from the
       low-noise to the low-power range let the core's current collapse until the start-up
       injected again, and at ff, 1.32 V, -40 C with wcs passives the buffer's power-up hold
       engaged and vout fell to 0 V for about 5 us. At the other corners vout jumped by 34 to
       70 mV for a few microseconds at each edge.
     - high
     - The hold is latched once released and opens again only with en low, so it acts at power-up
       alone. Each slice of the core is a whole branch, tapped onto the buses through switches
       that carry only the mismatch between slices, and a loop-free sequencer opens the taps
       before it stops the cut slices, and the other way round at the wake edge. The buffer's
       bias reaches its tail and sink through a filter of about 4 us (design notes, "Range
       change while running"). The latched hold was later replaced by the power-up control of
       cases 21 to 29, whose ratio of currents holds at any bias.
     - Bench ``range_change`` at the three corners (rows ``range_idle_excursion``,
       ``range_wake_excursion``, ``range_idle_injector``, ``range_wake_injector``,
       ``range_idle_hold`` and ``range_wake_hold``, met in ``signoff run
       signoff/lento_peak.toml``) and at the six crossings (``make crossings``). At the two
       crossings at 1.32 V and -40 C with wcs passives the idle edge still lets the core's
       current collapse and moves vout by up to 8.2 mV; that is listed in ``signoff/pending``.
   * - 20
     - The blocks share one vss, and the buffer returns 140 uA in the low-noise range. Any vss
       metal that the leg diode shares with that return adds its drop to vout (20 Ohm of shared
       Metal1 gives 2.8 mV), and extraction is capacitance only, so no simulation sees it.
     - medium
     - A star ground, where the reference's and the filter's vss meet the buffer's return only at
       the vss pin, on legs of Metal3 to Metal5, with the shared resistance summed by the layout
       script (0.044 Ohm).
     - ``test_star_ground_keeps_the_buffer_return_out_of_vout`` in ``tests/test_layout.py``.
   * - 21
     - A 1 ms supply ramp at slow_cold in the low-power range, with en tied to vdd through 10 kOhm
       and a print step of 2 us, stopped with 'timestep too small' at 0.488 ms (vdd about 0.53 V),
       where the latch that kept the hold from engaging at a range change flipped regeneratively
       with every device deep in weak inversion. Whether a run stopped depended on its steps.
     - high
     - The hold, its latch and its sense are replaced by one power-up control with no
       regenerative loop. Its clamps on the tail's shortfall are currents with no voltage gain on
       the way (design notes, "Power-up control of the buffer").
     - Bench ``ramps`` (10 us, 100 us, 1 ms and 10 ms ramps with en tied to vdd through 10 kOhm,
       and a 1 ms ramp with a range edge) and ``brownout`` at the three corners in both ranges in
       ``signoff run signoff/lento_peak.toml``, where a run that stops fails its rows, and at the
       seven crossings (``make crossings``). Scratch decks of the buffer ran each ramp with six
       pairs of print step and maximum step: one of 72 runs still stopped, and it is listed in
       ``signoff/pending`` (design notes).
   * - 22
     - On a 1 ms ramp vout passed its final value by 138.6 mV at fs, 1.32 V, 105 C with typical
       passives in the low-noise range, above the 110.1 mV that the datasheet and the design
       notes gave as a bound. A worst of the corners run is no bound.
     - high
     - The cause is removed: the output stage stays off while the first stage lacks headroom.
       Figures are stated with the corners and crossings where they were run.
     - Rows ``ramp_*_peak`` and ``ramp_*_settle`` (at most 10 mV above the final value, settled
       within 2 ms) at the three corners; the crossing fs, 1.32 V, 105 C with typical passives is
       added to ``make crossings``.
   * - 23
     - On the 10 us ramp vout rose by up to 0.19 V for a few microseconds at fast_hot in the
       low-power range before the hold acted.
     - medium
     - A bias-present term holds drive at vdd and the output at vss until the core's bias flows,
       and the replica's clamps hold them after. Below about 0.5 V of supply neither has the
       authority to hold vout at vss at fast_hot: the pulse stays, up to 188 mV in the
       low-power range, under the final value of 473 mV (datasheet, start-up plot).
     - Row ``ramp_10us_peak`` (peak above the final value) at the three corners in both ranges.
       The pulse under the final value has no row.
   * - 24
     - The idle edge's 8.2 mV at the two cold crossings was put down to the Rz2 switch's channel
       charge without a run that separated it, and at slow_cold the idle edge used 4.80 to
       4.93 mV of its 5 mV row.
     - medium
     - A scratch run with the Rz2 switch's gate held through the edges separated the buffer's part
       from the core's, and the switch's gate now moves in about 10 us (design notes).
     - Rows ``range_idle_excursion`` and ``range_wake_excursion`` at the three corners; the
       crossings table.
   * - 25
     - A supply step from 1.08 to 1.32 V moves vout by 2.9 to 9.6 mV/V, almost all of it in vraw,
       because the core's PMOS pair runs at 5.5 to 8.5 VT of VSD with L of 2 um. No row of the
       specification holds line regulation.
     - medium
     - Mended with findings 30 and 33: M2, the leg copies and the forcing mirror's output are
       held by cascodes, and no NMOS whose gate sits at vdd touches the core's or the leg's nodes
       (design notes, "Line regulation").
     - Row ``line_regulation`` at the three corners in both ranges, and the line bench at the
       crossings of ``make crossings``.
   * - 26
     - A plain supply threshold cannot release the output stage: the input pair's VDS falls one
       for one with vdd and is only 0.15 to 0.18 V at ss, 1.08 V, 105 C in the low-noise range.
     - high
     - The control judges the first stage's own headroom on a replica, not the supply.
     - The ramp rows, and the release supply of the ``release`` bench at the corners and
       crossings, with mismatch (design notes).
   * - 27
     - A brown-out to 0.8 V leaves the core running and ibias flowing, so a hold that acts at
       power-up only, on loss of bias, or until en falls never sees the dip, and on the return
       vout rides vdd up by 0.3 to 0.5 V.
     - high
     - The control has no memory: it engages on lost headroom within about a microsecond, and the
       bias term only gates its release.
     - Bench ``brownout`` (dips to 0.8 V and 0.45 V for 100 us while running), rows
       ``dip_800mv_*`` and ``dip_450mv_*`` at the three corners in both ranges, and the
       crossings.
   * - 28
     - A release that senses the real first stage is fooled by the clamp, since inn at vss cuts M1
       off and its VDS reads about 0.3 V high, so the control would cycle on a slow ramp.
     - high
     - The replica is half a first stage that no clamp touches, and its verdict is a ratio of
       currents (A's share of the tail against a saturated copy of it), not a gate-source
       voltage.
     - Rows ``ramp_10ms_peak`` and ``ramp_1ms_peak``; the release supply of the ``release``
       bench.
   * - 29
     - The low-noise range has about 70 mV less first-stage headroom than the low-power range, so
       a replica at the present range's density releases earlier in the low-power range, and a
       lane that wakes part-way up the ramp then rides the supply.
     - medium
     - The replica runs at the present range's density from the filtered bias, so it follows the
       stage's own density through a range edge, and its offset grows by eight in the low-power
       range (design notes, where the choice against a replica at the low-noise density in both
       ranges is given).
     - Row ``ramp_range_peak``: a 1 ms ramp on which the range pin changes at 60 % of the supply,
       into the run's range from the other.
   * - 30
     - Holding M2's drain to track M1's VSD leaves no room at ss, 1.08 V, -40 C, and a check of
       4 VT passes a cascoded forcing-mirror output left in triode, since MF runs in strong
       inversion (VDSsat about 0.26 V cold and 0.37 V hot).
     - high
     - A stack budget for each branch at ss, 1.08 V, -40 and 105 C and at fast_hot, with each held
       device at VDSsat + 2 VT from the model's own VDSsat. The measured operating point left
       room for M2 after all (its VSG is 0.38 V there, not 0.53 V), so M2, the leg copies and
       MF1 are held, by cascodes on one bias that rises with ngate at start-up.
     - Row ``least_saturation`` (least VDS/VDSsat of the three held devices and their cascodes
       over the tempco sweep) at the three corners; the crossings' tempco rows. At ss, 1.08 V,
       105 C the two cascodes MCP and MFC are in saturation but under VDSsat + 2 VT (design
       notes, "Stack budget").
   * - 31
     - A 20 us dip to 0.6 V with 1 us edges ends 118 mV above final at slow_cold in the low-power
       range, because the output clamp has about 1 uA against the 4.8 to 7.2 uA that Cc needs.
     - high
     - Belongs to the current and area work, which comes next.
     - Not covered yet.
   * - 32
     - The two ranges differ systematically by up to 4 mV, and on one die the step has a random
       part of about 4.6 mV sigma, since the low-power range is one slice and the low-noise range
       the mean of eight.
     - high
     - The systematic part was split by runs that removed one suspect at a time and mended where
       it lay (design notes, "Ranges that agree"). The random part is measured and stated in the
       datasheet. It falls only with a larger slice or a trim of each range.
     - Row ``range_match`` at the three corners; ``signoff sim signoff/lento_peak.toml
       range_change --corner typical --samples 50``, outside CI.
   * - 33
     - The line bench printed a signed end-to-end slope, which hides a slope that is not
       monotonic, and the buffer's own share of -0.3 to -1.4 mV/V would stand near a 1 mV/V
       row once the core is mended.
     - medium
     - The bench prints the largest magnitude of the slope between adjacent points and end to end,
       for vout and for vraw. The buffer's share was found and mended (design notes, "Line
       regulation").
     - Row ``line_regulation``; the measurement tests of a falling and a bent curve.
   * - 34
     - A range toggle with 1 us edges at a print step of 2 us and a maximum step of 5 us stops on
       'timestep too small' at the wake edge at slow_cold and sf, 1.08 V, -40 C.
     - high
     - The pull-up of the sequencer's late that the pin gates snapped late, and with it the drain
       switches of seven slices, within nanoseconds midway through a slow edge. It is weak now,
       so late ramps (design notes, "Range edges").
     - Bench ``range_steps`` with rows ``range_steps_idle_excursion`` and
       ``range_steps_wake_excursion`` at the three corners in CI; ``make range-grid`` outside CI.
   * - 35
     - Measured as resistances, the core's taps and the leg's links are 29 to 158 % of their
       segments; the switches bench had divided their near-zero drops by their strings'.
     - high
     - Links in N-wells at vraw. The taps are not mended: five attempts miss other rows (design
       notes, "Range switch resistance").
     - Row ``switch_resistance`` on replicas at the drawn voltages, listed in ``signoff/pending``.

The reviewers also found sound: the supply current sums, the sign and size of the peaking loop gain,
the absence of a zero-current state, filter settling at slow_cold, the on-resistance of the R and
R1 switches, leakage into the 2 MOhm node, start-up under slow ramps and the CPU time of the
sign-off run.
