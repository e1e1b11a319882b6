lento-peak datasheet
====================

lento-peak is a buffered sub-1 V voltage reference for the IHP SG13G2 process. It runs from a
1.08 to 1.32 V supply over -40 to 105 C and gives about 0.52 V into a 10 pF load. Its main figure
is the integrated output noise from 10 Hz to 1 MHz, at most 50 uVrms in the low-noise range. A
static pin selects a low-power range, which draws an eighth of the current, for idle lanes.

A self-biased peaking current mirror in weak inversion (a PMOS pair with a ratio of 3 and an NMOS
forcing mirror) makes a PTAT current I = n VT ln(3) / R. A copy of I flows through R1 into a
diode-connected NMOS, so the rising drop across R1 cancels the falling gate-source voltage of the
diode. An RC filter of 2 MOhm and 50 pF removes the core's noise above a few kilohertz, and a
two-stage Miller OTA buffers the filtered voltage. The core and the output leg are eight identical
slices, and the low-power range switches seven of them off. Both ranges therefore run at the same
current densities and share one tempco.

Block diagram
-------------

::

                    en, low_power (static pins, to every block that switches)
                          |
     +----------------------------- reference -----------------------------------+
     |  startup --inject--> ngate   ptat_core   pmirror --> output_leg --vraw------+--> noise_filter --vfilt--> buffer --+--> vout
     |     ^                         |      \                                      |     2 MOhm rhigh       (inp)     |   10 pF
     |     +-------sense (pgate)-----+       +-- ibias (PTAT copy) ----------------+---------------------------> ibias  |
     +-----------------------------------------------------------------------------+                          inn <-----+

The start-up injects current into the core until the core conducts, and then turns itself off.
The buffer takes its bias from the core's PTAT copy and holds its output at ground until that
bias flows, so the output does not rise above its final value at power-up.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Pin
     - Function
   * - vdd, vss
     - Supply, 1.08 to 1.32 V
   * - en
     - High to run. Low stops every current, disables the start-up and pulls vout to vss.
   * - low_power
     - High selects the low-power range (one slice of eight), low the low-noise range. Static.
   * - vout
     - Buffered reference into 10 pF and no DC load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply voltage (vdd to vss)
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Load on vout
     - 10 pF to vss, no DC load
   * - en and low_power levels
     - vss or vdd, driven from logic on the same supply
   * - Supply ramp at power-up
     - 10 us and 1 ms are characterised

Every figure in this datasheet is simulated at the three corners of the specification:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 105 C
     - bcs

Electrical characteristics
--------------------------

The table and the plots are written by ``make datasheet``, which runs every bench at the three
corners in both ranges, and the mismatch bench at typical, with ``signoff sim``. It runs outside
CI and took about 8 minutes on 4 cores without the model bench.

Typ is the typical corner. Min and Max are the least and greatest value over the three corners,
so they can come from different corners. The Limit column gives the specification's row, or the
project's own row for the area. A limit marked "at typical" applies at that corner alone, and a
stretch row gates nothing.

.. include:: datasheet_table.rst

The supply current limits hold at typical, where the specification states them. At fast_hot the
current is higher (the Max column), and your supply budget must allow for it. The power-up
overshoot is the settle bench's printed peak of vout minus its final value, and both figures
resolve 1 uV.

Typical curves
--------------

Every plot below comes from the ``make datasheet`` run named above, and its footer names the
commit and the bench. Solid lines are the low-noise range and dashed lines the low-power range.

.. figure:: datasheet_vout_temperature.png
   :width: 700

   Output voltage against temperature at the three corners, with the box tempco of each curve
   (``make datasheet``, tempco bench). The lower panels show the model minus the circuit from
   the model bench of the same run, or say that the bench was not run.

.. figure:: datasheet_noise.png
   :width: 600

   Output noise density at the three corners in both ranges, with the noise integrated from
   10 Hz to 1 MHz (``make datasheet``, noise bench). The filter pole sets the fall above 1 kHz.

.. figure:: datasheet_loop.png
   :width: 600

   Loop gain and phase of the buffer with 10 pF, with the phase margin and the unity-gain
   frequency of each curve (``make datasheet``, stability bench).

.. figure:: datasheet_startup.png
   :width: 700

   Output after a 10 us supply ramp that starts at 0 s (``make datasheet``, settle bench). The
   left panel shows the first 20 us, and the right panel the settling, with the settling time to
   1 % of final and the peak above the final value.

.. figure:: datasheet_mismatch.png
   :width: 700

   Output voltage over 50 fixed mismatch seeds at typical in both ranges (``make datasheet``,
   mismatch bench).

.. figure:: datasheet_psrr.png
   :width: 600

   Supply rejection against frequency, with the 40 dB stretch target at 100 kHz as a dotted line
   (``make datasheet``, psrr bench).

Using the ranges and the enable
-------------------------------

Set low_power before the supply ramps, or while en is low. Low selects the low-noise range, in
which all eight slices run. High selects the low-power range, in which one slice runs and the
buffer's bias falls by eight. The supply current then falls by about eight and the output noise
rises, while the output voltage of the two ranges agrees within a few millivolts (the table
above). A change of low_power while the IP runs is not characterised.

Tie en high, or drive it from logic on the same supply. When en falls, every current stops, the
start-up is disabled and vout is pulled to vss. When en rises again, the start-up restarts the
core and vout settles within the time in the table.

At power-up the buffer holds its output at ground until the core's bias current flows. While
the supply is still ramping, vout can rise by up to about 0.3 V for a few microseconds before the
hold takes over (the left panel of the start-up plot, fast_hot in the low-power range). After the
ramp, vout rises to its final value without overshoot. If a circuit on vout must not see that
early pulse, keep it disabled until the supply has settled.

The buffer is characterised with 10 pF to vss and no DC load, and its phase margin holds for
that load. Its output stage sinks only a fixed bias current, so you must not connect a DC load
to vout. Count every gate and wire on vout in the 10 pF.

Temperature model
-----------------

A Python model predicts the output from block curves taken at the same corner: the leg's
gate-source voltage, the core current, the resistor tempco and the buffer offset. It fits

.. math::

   v_{out}(T) = A + B \cdot T + C \cdot T \ln T

with T in kelvin, and the specification requires it to agree with the transistors within 2 mV
from -40 to 105 C at each corner. The table below gives the fitted A, B and C at each corner and
range, the worst difference from the circuit and the integrated noise of both.

.. include:: datasheet_model.rst

Layout
------

.. figure:: reference_layout.png
   :width: 500

   The drawn reference cell (start-up, core and output leg), from ``make picture`` on the commit
   of the ``make datasheet`` run.

The reference cell is drawn with the kit's PCells, from the same size tables as its schematic.
The resistor block is placed at the bottom, the eight slices in mirrored order above it, and the
start-up and control devices at the top. Its area is given in the table of electrical
characteristics.

What is not characterised
-------------------------

The following are not covered by the figures above, and you must allow for them.

* The noise filter and the buffer are not drawn yet. They are simulated from their schematics
  with estimated wire loads, and only the reference cell is extracted from its layout. Extraction
  is capacitance only, so wire resistance is in no simulation.
* Supply rejection at 100 kHz misses the 40 dB stretch row in both ranges at every corner, worst
  in the low-power range. The Miller capacitor ties the second-stage gate to the output, so the
  rejection falls as the buffer's unity-gain frequency over f.
* The model bench is not part of the run above, so the model's A, B and C and its agreement
  with the transistors are not given yet. Until the bench exists, ``make datasheet`` stops with
  an error, and the run above was made with the model left out of its bench list.
* Mismatch is simulated at typical alone, from 50 fixed seeds, which pin a sigma to about 10 %.
  The output is untrimmed.
* Line regulation is a DC sweep of the supply from 1.08 to 1.32 V at each corner's process and
  temperature. Supply steps and ripple are covered only by the supply rejection plot.
* The integrated noise of the low-power range is printed but has no limit.
* Loads other than 10 pF, DC loads and a change of range while running are not simulated.
