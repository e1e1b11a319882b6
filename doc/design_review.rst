Design review
=============

The plan was reviewed before any circuit was designed, by readers who had no part in it and saw only
the specification and the plan. Each finding below is a failing case worked by hand from the kit's
process data, then checked against the first-cut simulations. The plan was corrected, and no limit
was eased. A second reading of the plan and the specification added case 10.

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
       0.16 V) over the tempco sweep, both ranges, every corner. Crossing ff, 1.08 V, 105 C run once
       (``make crossings``).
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
     - Rows ``injector_off_sweep`` and ``injector_off_settled`` (injector VSG at most 0.1 V). Crossing
       ff, -40 C, 1.32 V, resistors and capacitors at wcs, low-power range, run once.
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
     - Rz is one fixed rppd resistor. Only the R and R1 strings are switched.
     - Row ``phase_margin`` in both ranges at every corner, swept to 1 GHz. The switches bench reads
       only the R and R1 strings and prints no figure when a string carries under 1 mV.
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
     - R1 switches at 0.1 % of their strings or less. The model is not built yet.
     - Row ``model_agreement``, pending until the model lands.
   * - 9
     - The area budget counted only the filter capacitor.
     - medium
     - Area budgeted block by block, about 0.1 mm2.
     - An area row on ``reference`` once it is drawn, pending until then.
   * - 10
     - A model that takes the drop across R1 from the whole circuit and adds the leg VGS and the
       buffer offset reproduces vout by Kirchhoff's law, so a 5 % copy-ratio error (about 15 mV)
       would leave the agreement row near zero.
     - medium
     - The model must predict the R1 drop from the core current of a ``ptat_core`` block bench and
       the resistance of R1 from its own bench, at the same corner and temperatures, with no voltage
       taken from the whole circuit. Not built yet.
     - Row ``model_agreement`` and a model test with a known 5 % copy error, pending until the model
       lands.

The reviewers also found sound: the supply current sums, the sign and size of the peaking loop gain,
the absence of a zero-current state, filter settling at slow_cold, the on-resistance of the R and
R1 switches, leakage into the 2 MOhm node, start-up under slow ramps and the CPU time of the
sign-off run.
