lento-peak datasheet
====================

lento-peak is a buffered sub-1 V voltage reference for the IHP SG13G2 process. It runs from a
1.08 to 1.32 V supply over -40 to 105 C and gives about 0.52 V into a 10 pF load. Its main figure
is the integrated output noise from 10 Hz to 1 MHz, at most 50 uVrms in the low-noise range. A
pin selects a low-power range, which draws an eighth of the current, for idle lanes, and may
change while the IP runs.

A self-biased peaking current mirror in weak inversion (a PMOS pair with a ratio of 3 and an NMOS
forcing mirror) makes a PTAT current I = n VT ln(3) / R. A copy of I flows through R1 into a
diode-connected NMOS, so the rising drop across R1 cancels the falling gate-source voltage of the
diode. An RC filter of 2 MOhm and 50 pF removes the core's noise above a few kilohertz, and a
two-stage Miller OTA buffers the filtered voltage. A copy of the Miller capacitor from the OTA's
mirror node to vss makes the load supply the current that the Miller capacitor draws on supply
ripple, so that the input pair needs no error for it. The core and the output leg are eight
identical slices, and the low-power range switches seven of them off. Both ranges therefore run at the same
current densities and share one tempco.

Block diagram
-------------

::

                    en, low_power (pins, to every block that switches)
                          |
     +----------------------------- reference -----------------------------------+
     |  startup --inject--> ngate   ptat_core   pmirror --> output_leg --vraw------+--> noise_filter --vfilt--> buffer --+--> vout
     |     ^                         |      \                                      |     2 MOhm rhigh       (inp)     |   10 pF
     |     +-------sense (pgate)-----+       +-- ibias (PTAT copy) ----------------+---------------------------> ibias  |
     +-----------------------------------------------------------------------------+                          inn <-----+

The start-up injects current into the core until the core conducts, and then turns itself off.
The buffer takes its bias from the core's PTAT copy. A power-up control in the buffer keeps its
output stage from raising vout while the first stage lacks the headroom to follow, on any supply
ramp and after a dip of the supply (below, "Power-up and brown-out").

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
     - High selects the low-power range (one slice of eight), low the low-noise range. It may change while the IP runs (below, "Using the ranges and the enable").
   * - vout
     - Buffered reference into 10 pF and no DC load

The pins' positions and metals on the drawn macro are given below, in "Integration".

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
     - 10 us to 10 ms are characterised, with en tied to vdd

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
corners in both ranges, the mismatch bench at typical and the range change bench at the three
corners, with ``signoff sim``. It runs outside CI.

Note that the generated tables and the plots below still hold the run on commit 6c05724, before
the core's cascodes, because ``make datasheet`` was not run again on this revision. The README's
results table gives this revision's figures, from ``signoff sim`` runs of every bench at the three
corners in both ranges on revision a37274b. From those runs, line regulation is at most
0.82 mV/V (fast_hot, low-noise range), supply rejection at 10 Hz at least 65.2 dB (typical,
low-noise range), the supply current 193.4 / 27.2 uA at typical and the integrated noise at most
31.0 uVrms (fast_hot).

The core's range switches miss the specification's 1 % of their segments: in the low-noise range
the taps onto pmirror and pgate measure 58 %, 29 % and 139 % of R at typical, slow_cold and
fast_hot. The leg's links onto vraw measure 0.32 %, 0.34 % and 0.27 % of R1, and the buffer's Rz2
switch 0.29 %, 0.55 % and 0.33 % of Rz2 (``signoff sim signoff/lento_peak.toml switches --corner
C --at low_power=0 --samples 0`` on revision a37274b, every block extracted).

Typ is the typical corner. Min and Max are the least and greatest value over the three corners,
so they can come from different corners. The Limit column gives the specification's row, or the
project's own row for the area. A limit marked "at typical" applies at that corner alone, and a
stretch row gates nothing.

.. begin generated characteristics
.. Generated by make datasheet (scripts/datasheet.py) down to the end marker; do not edit.

These figures come from ``make datasheet`` on commit 6c05724b8facb0ff5feb7acde5db2888134d4bf7, which ran:

``signoff sim signoff/lento_peak.toml settle tempco noise stability startup psrr line model ramps brownout release --corner typical,slow_cold,fast_hot --at low_power=0,1 --samples 0 --out build/datasheet/corners -j 4``

``signoff sim signoff/lento_peak.toml mismatch --corner typical --at low_power=0,1 --samples 50 --out build/datasheet/mismatch -j 4``

The reference, noise filter and buffer cells are the netlists extracted from their layouts.

The model's block benches simulate the reference's children output_leg, ptat_core and startup alone, from the schematics that the reference's size table types out.

.. list-table:: Electrical characteristics (min and max over typical, slow_cold and fast_hot)
   :header-rows: 1
   :widths: 34 10 8 8 8 8 24

   * - Parameter
     - Range
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Output voltage
     - low-noise
     - 476.4
     - 516.8
     - 566.2
     - mV
     - 450 to 900 at typical, 400 to 950
   * - Output voltage
     - low-power
     - 472.8
     - 516.1
     - 565.7
     - mV
     - 450 to 900 at typical, 400 to 950
   * - Output sigma over mean, 50 seeds, typical only
     - low-noise
     - n/a
     - 0.33
     - n/a
     - %
     - at most 1.5
   * - Output sigma over mean, 50 seeds, typical only
     - low-power
     - n/a
     - 0.94
     - n/a
     - %
     - at most 1.5
   * - Box tempco, -40 to 105 C
     - low-noise
     - 37.1
     - 37.2
     - 102.0
     - ppm/C
     - at most 200, at most 100 at typical (stretch)
   * - Box tempco, -40 to 105 C
     - low-power
     - 24.4
     - 24.4
     - 59.1
     - ppm/C
     - at most 200, at most 100 at typical (stretch)
   * - Integrated output noise, 10 Hz to 1 MHz
     - low-noise
     - 21.7
     - 25.5
     - 30.2
     - uVrms
     - at most 50
   * - Integrated output noise, 10 Hz to 1 MHz
     - low-power
     - 54.0
     - 63.4
     - 74.8
     - uVrms
     - none
   * - Phase margin with 10 pF
     - low-noise
     - 75.8
     - 78.6
     - 81.2
     - deg
     - at least 55
   * - Phase margin with 10 pF
     - low-power
     - 98.9
     - 100.1
     - 100.5
     - deg
     - at least 55
   * - Settling within 1 % after a 10 us supply ramp
     - low-noise
     - 0.29
     - 0.52
     - 0.83
     - ms
     - at most 2
   * - Settling within 1 % after a 10 us supply ramp
     - low-power
     - 0.34
     - 0.57
     - 0.89
     - ms
     - at most 2
   * - Settling within 1 % after the end of a 1 ms supply ramp
     - low-noise
     - 0.00
     - 0.00
     - 0.43
     - ms
     - at most 2
   * - Settling within 1 % after the end of a 1 ms supply ramp
     - low-power
     - 0.00
     - 0.06
     - 0.52
     - ms
     - at most 2
   * - Settling within 1 % after en rises
     - low-noise
     - 0.30
     - 0.53
     - 0.84
     - ms
     - at most 2
   * - Settling within 1 % after en rises
     - low-power
     - 0.34
     - 0.58
     - 0.90
     - ms
     - at most 2
   * - Supply current
     - low-noise
     - 134.4
     - 192.9
     - 272.8
     - uA
     - at most 240 at typical
   * - Supply current
     - low-power
     - 18.2
     - 26.2
     - 38.7
     - uA
     - at most 30 at typical
   * - Supply rejection at 100 kHz
     - low-noise
     - 47.7
     - 49.2
     - 49.4
     - dB
     - at least 40 (stretch)
   * - Supply rejection at 100 kHz
     - low-power
     - 43.3
     - 46.6
     - 46.6
     - dB
     - at least 40 (stretch)
   * - Line regulation, 1.08 to 1.32 V
     - low-noise
     - 2.88
     - 3.39
     - 8.01
     - mV/V
     - none
   * - Line regulation, 1.08 to 1.32 V
     - low-power
     - 3.30
     - 4.04
     - 9.39
     - mV/V
     - none
   * - Line regulation, 1.08 to 1.32 V
     - low-noise
     - 0.51
     - 0.66
     - 1.69
     - %/V
     - none
   * - Line regulation, 1.08 to 1.32 V
     - low-power
     - 0.58
     - 0.78
     - 1.99
     - %/V
     - none
   * - Power-up overshoot (peak above final, 10 us ramp)
     - low-noise
     - 0.000
     - 0.000
     - 0.000
     - mV
     - none
   * - Power-up overshoot (peak above final, 10 us ramp)
     - low-power
     - 0.000
     - 0.000
     - 0.000
     - mV
     - none
   * - Area of the drawn reference cell
     - both
     - n/a
     - 39,565
     - n/a
     - um2
     - at most 40000
   * - Area of the drawn noise filter cell
     - both
     - n/a
     - 44,281
     - n/a
     - um2
     - at most 50900
   * - Area of the drawn buffer cell
     - both
     - n/a
     - 59,628
     - n/a
     - um2
     - at most 68572
   * - Area of the drawn macro cell
     - both
     - n/a
     - 174,280
     - n/a
     - um2
     - at most 200422

.. end generated characteristics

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
   the model bench of the same run.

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

Low selects the low-noise range, in which all eight slices run. High selects the low-power range,
in which one slice runs and the buffer's bias falls by eight. The supply current then falls by
about eight and the output noise rises, while the output voltage of the two ranges agrees within
a few millivolts (the table above).

low_power may change while the IP runs, as the lane that it serves goes idle and wakes. The
range_change bench raises the pin (idle) and lowers it again (wake) in 100 ns while the IP runs,
with 10 pF on vout and every block extracted:

.. begin generated range
.. end generated range

On both edges vout stays within 5 mV (1 %) of its value before the edge at the three corners, and
neither the start-up nor the buffer's power-up control acts. vout then moves to the new range's own
value through the filter's 0.1 ms. The first row of the table is the systematic difference between
the two ranges' settled outputs, from the same runs.

On one die the two ranges also differ by a random part, because the low-power range is one slice
and the low-noise range the mean of eight. ``signoff sim signoff/lento_peak.toml range_change
--corner typical --samples 50`` on revision 5d1cfb5 (every block extracted, 50 fixed seeds; not
run again on later revisions) gave a step from the low-noise to the low-power range of -0.86 mV mean
and 4.49 mV sigma, with -8.53 mV at the worst seed (seed 34) and +7.81 mV at the other extreme.
Allow for it wherever a lane's bias must hold through a range change. It is not trimmed.

The range_steps bench toggles the range with 1 us edges at an integrator's print step of 2 us and
maximum step of 5 us, and completes at the three corners (``signoff run
signoff/lento_peak.toml``). ``make range-grid`` runs it at three pairs of print and maximum steps
with 1 and 10 us edges at the three corners and three cold crossings. It was not run on this
revision (design notes, "Range edges").

Tie en high, or drive it from logic on the same supply. When en falls, every current stops, the
start-up is disabled and vout is pulled to vss. When en rises again, the start-up restarts the
core and vout settles within the time in the table.

Power-up and brown-out
~~~~~~~~~~~~~~~~~~~~~~

The buffer compares the headroom of its first stage with that of a replica of half the stage, as a
ratio of currents. While the replica reports too little headroom, the control holds the output
stage off and, on the ramps and dips of the table below, vout at or below its final value. Once
the core's bias and the headroom are both there, it lets go, and vout follows vfilt. The control
has no memory, so a dip of the supply while the IP runs engages it as well, within about a
microsecond. It needs no action from you: tie en to vdd or drive it, and ramp the supply at any
speed from 10 us to 10 ms.

The table below comes from the ``make datasheet`` run named above (benches ``ramps``, ``brownout``
and ``release``, 10 pF on vout, en tied to vdd through 10 kOhm). The release supply is the supply
from which vout follows vfilt within 1 % of its final value on a 2 ms ramp. It depends on vfilt as
well as on the headroom: where it is low, vfilt was itself still low on the ramp, and the first
stage had its headroom. Each peak is that of vout above its final value, from the start of the ramp
or of the dip. Settling counts from the end of the ramp, or from the supply's return after a
dip. Each dip falls in 5 us, stays 100 us at its depth and returns in 5 us. A supply that returns
within about 1 us lifts vout far above its final value for a few microseconds; this case fails.

.. begin generated power-up
.. Generated by make datasheet (scripts/datasheet.py) down to the end marker; do not edit.

.. list-table:: Power-up and brown-out (min and max over typical, slow_cold and fast_hot)
   :header-rows: 1
   :widths: 40 10 8 8 8 6 20

   * - Event
     - Range
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Supply from which vout follows vfilt within 1 %, 2 ms ramp
     - low-noise
     - 0.572
     - 0.906
     - 0.912
     - V
     - none
   * - Supply from which vout follows vfilt within 1 %, 2 ms ramp
     - low-power
     - 0.379
     - 0.379
     - 0.858
     - V
     - none
   * - 10 us supply ramp, peak above final
     - low-noise
     - 0.00
     - 0.00
     - 0.00
     - mV
     - at most 10
   * - 10 us supply ramp, peak above final
     - low-power
     - 0.00
     - 0.00
     - 0.00
     - mV
     - at most 10
   * - 10 us supply ramp, back within 1 %
     - low-noise
     - 0.29
     - 0.52
     - 0.83
     - ms
     - at most 2
   * - 10 us supply ramp, back within 1 %
     - low-power
     - 0.34
     - 0.57
     - 0.89
     - ms
     - at most 2
   * - 100 us supply ramp, peak above final
     - low-noise
     - 0.00
     - 0.00
     - 0.00
     - mV
     - at most 10
   * - 100 us supply ramp, peak above final
     - low-power
     - 0.00
     - 0.00
     - 0.00
     - mV
     - at most 10
   * - 100 us supply ramp, back within 1 %
     - low-noise
     - 0.23
     - 0.47
     - 0.79
     - ms
     - at most 2
   * - 100 us supply ramp, back within 1 %
     - low-power
     - 0.27
     - 0.53
     - 0.86
     - ms
     - at most 2
   * - 1 ms supply ramp, peak above final
     - low-noise
     - 0.00
     - 0.00
     - 0.00
     - mV
     - at most 10
   * - 1 ms supply ramp, peak above final
     - low-power
     - 0.00
     - 0.00
     - 0.00
     - mV
     - at most 10
   * - 1 ms supply ramp, back within 1 %
     - low-noise
     - 0.00
     - 0.00
     - 0.43
     - ms
     - at most 2
   * - 1 ms supply ramp, back within 1 %
     - low-power
     - 0.00
     - 0.06
     - 0.52
     - ms
     - at most 2
   * - 10 ms supply ramp, peak above final
     - low-noise
     - 0.00
     - 0.01
     - 0.01
     - mV
     - at most 10
   * - 10 ms supply ramp, peak above final
     - low-power
     - 0.00
     - 0.00
     - 0.00
     - mV
     - at most 10
   * - 10 ms supply ramp, back within 1 %
     - low-noise
     - 0.00
     - 0.00
     - 0.00
     - ms
     - at most 2
   * - 10 ms supply ramp, back within 1 %
     - low-power
     - 0.00
     - 0.00
     - 0.00
     - ms
     - at most 2
   * - 1 ms ramp, range pin changing at 60 % of the supply, peak above final
     - low-noise
     - 0.00
     - 0.00
     - 0.00
     - mV
     - at most 10
   * - 1 ms ramp, range pin changing at 60 % of the supply, peak above final
     - low-power
     - 0.00
     - 0.00
     - 0.00
     - mV
     - at most 10
   * - 1 ms ramp, range pin changing at 60 % of the supply, back within 1 %
     - low-noise
     - 0.00
     - 0.01
     - 0.45
     - ms
     - at most 2
   * - 1 ms ramp, range pin changing at 60 % of the supply, back within 1 %
     - low-power
     - 0.00
     - 0.03
     - 0.51
     - ms
     - at most 2
   * - 100 us dip to 0.8 V while running, peak above final
     - low-noise
     - 0.00
     - 0.28
     - 0.55
     - mV
     - at most 10
   * - 100 us dip to 0.8 V while running, peak above final
     - low-power
     - 0.00
     - 0.00
     - 0.00
     - mV
     - at most 10
   * - 100 us dip to 0.8 V while running, back within 1 %
     - low-noise
     - 0.00
     - 0.00
     - 0.02
     - ms
     - at most 2
   * - 100 us dip to 0.8 V while running, back within 1 %
     - low-power
     - 0.00
     - 0.00
     - 0.00
     - ms
     - at most 2
   * - 100 us dip to 0.45 V while running, peak above final
     - low-noise
     - 0.00
     - 0.00
     - 5.78
     - mV
     - at most 10
   * - 100 us dip to 0.45 V while running, peak above final
     - low-power
     - 0.00
     - 0.00
     - 10.45
     - mV
     - at most 10
   * - 100 us dip to 0.45 V while running, back within 1 %
     - low-noise
     - 0.00
     - 0.36
     - 0.36
     - ms
     - at most 2
   * - 100 us dip to 0.45 V while running, back within 1 %
     - low-power
     - 0.01
     - 0.23
     - 0.24
     - ms
     - at most 2

.. end generated power-up

With the core before its cascodes (the table above, revision 6c05724), the core's bias collapsed
during a dip to 0.45 V, vout was held at vss until the bias returned, and at slow_cold in the
low-power range the loop's slew then ended 10.45 mV above the final value. With the cascoded core
the peak is at most 0.0007 mV at the three corners (``signoff sim signoff/lento_peak.toml
brownout``, revision a37274b). Before the cascodes, at
three cold crossings vout peaked up to 107.6 mV above its final value,
at ff, 1.32 V, -40 C with wcs passives in the low-power range as a pulse of 2.4 us above 10 mV
while the supply returns (``make crossings`` on revision 2ff7899), which was not run again. It
stays an open item of the design (design notes, "Crossings"). A supply ramp with en
held low, and dips shorter or deeper than those in the table or with edges faster than 5 us, were
not simulated by the benches; a dip whose supply returns within about 1 us fails (above).

On a fast ramp vout can still rise for a few microseconds while the supply is under about 0.5 V,
where neither part of the control has the current to hold it: up to 188 mV at fast_hot in the
low-power range, under the final value of 473 mV (the left panel of the start-up plot). A circuit
on vout sees that pulse before the supply is within its operating range.

Every run behind the table completed with a maximum time step of 5 us. In scratch runs of the
buffer alone with other print and maximum steps, one of 72 stopped on 'timestep too small' where
the control lets go (a 10 us ramp with a 10 us maximum step). If a power-up run of your chip stops
there, limit its maximum step to 5 us.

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
range, the worst difference from the circuit and the integrated noise of both. The model takes
the leakage into R1 and the leg diode, which grows above about 75 C at fast_hot, from a block
bench of the output leg, and its worst difference in the table is 0.54 mV, at slow_cold in the
low-noise range.

.. begin generated model
.. Generated by make datasheet (scripts/datasheet.py) down to the end marker; do not edit.

These figures come from the model bench of the ``make datasheet`` run on commit 6c05724, the run of the table of electrical characteristics.

.. list-table:: Model of vout(T) = A + B*T + C*T*ln(T), T in kelvin
   :header-rows: 1

   * - Corner
     - Range
     - A (V)
     - B (uV/K)
     - C (uV/K)
     - Worst difference (mV, at most 2)
     - Noise, model / circuit (uVrms)
   * - typical
     - low-noise
     - 0.483908
     - 656.613
     - -95.8069
     - 0.34
     - 25.5 / 25.5
   * - typical
     - low-power
     - 0.472346
     - 945.377
     - -140.153
     - 0.28
     - 64.1 / 63.4
   * - slow_cold
     - low-noise
     - 0.514325
     - 1135.26
     - -166.903
     - 0.54
     - 21.6 / 21.7
   * - slow_cold
     - low-power
     - 0.509812
     - 1253.7
     - -185.513
     - 0.48
     - 54.4 / 54.0
   * - fast_hot
     - low-noise
     - 0.446018
     - 362.189
     - -47.6908
     - 0.23
     - 30.1 / 30.2
   * - fast_hot
     - low-power
     - 0.411584
     - 1207.77
     - -176.382
     - 0.44
     - 76.0 / 74.8

.. end generated model

Layout
------

.. figure:: reference_layout.png
   :width: 500

   The drawn reference cell (start-up, core and output leg), from ``make picture`` on the commit
   of the ``make datasheet`` run.

The reference cell is drawn with the kit's PCells, from the same size tables as its schematic.
The resistor block is placed at the bottom, the eight slices in mirrored order above it, and the
start-up and control devices at the top.

.. figure:: noise_filter_layout.png
   :width: 500

   The drawn noise filter, from ``make picture`` on the commit of the ``make datasheet`` run.

The filter's eight rhigh segments lie at the bottom between two dummies, and its eight cap_cmim
plates stand in a 4 by 2 array above them. vfilt is on the plates' Metal5 side and vss on the
TopMetal1 side that faces up, so only vss lies over vfilt.

.. figure:: buffer_layout.png
   :width: 500

   The drawn buffer, from ``make picture`` on the commit of the ``make datasheet`` run.

The buffer holds its plates at the bottom, with Cc and its copy CM side by side in one orientation
around one centre, then the row of bias units with MB at its centre, the input pair in two
common-centroid rows, and the PMOS row.

Each block is drawn with the kit's PCells from its own netlist and has its own sign-off of DRC,
LVS and extraction. The project's own script ``layout/metal_space.py`` also measures the kit's
wide-metal spacing rules on each block and on the macro. The areas of the three cells are given in
the table of electrical characteristics.

Integration
-----------

The macro ``lento_peak`` is one top cell of 504.5 by 345.45 um (174,280 um2) that holds the three
drawn blocks. The buffer sits at the bottom, the reference above it at the left and the noise
filter above it at the right, with a channel of Metal3 tracks between the rows that joins them.
``make gds`` writes the GDS to ``build/gds/lento_peak.gds`` and the abstract to
``build/lef/lento_peak.lef``, both from ``layout/lento_peak.py``.

.. figure:: lento_peak_layout.png
   :width: 600

   The drawn macro with its three blocks named, from ``make picture`` on the commit of the ``make
   datasheet`` run.

.. list-table:: Pins of the macro (origin at the lower left corner)
   :header-rows: 1
   :widths: 14 12 18 20 14 22

   * - Pin
     - Metal
     - x (um)
     - y (um)
     - Width (um)
     - Use
   * - vdd
     - Metal3
     - 0 to 1
     - 155.95 to 157.95
     - 2.0
     - supply
   * - en
     - Metal3
     - 0 to 1
     - 158.75 to 159.15
     - 0.4
     - digital input, static
   * - low_power
     - Metal3
     - 0 to 1
     - 161.75 to 162.15
     - 0.4
     - digital input
   * - vout
     - Metal3
     - 0 to 1
     - 163.35 to 164.55
     - 1.2
     - analog output
   * - vss
     - Metal4
     - 502.5 to 504.5
     - 152.95 to 164.95
     - 12.0
     - ground, the star point

The LEF obstructs every metal from Metal1 to TopMetal2 over the whole macro, and leaves open only
0.4 um beside each pin on its own metal. Route no signal and no supply strap of the chip over the
macro. The filter's vfilt node sits at 2 MOhm under the plate array, and a strap crossing it
would couple the chip's supply noise into vout.

Connect vss to the chip's analog ground at the vss pin. Inside the macro the returns of the
reference, the filter and the buffer run on separate legs of Metal3 to Metal5 and meet only in
that pin, so the buffer's return current (up to 140 uA in the low-noise range) adds no drop to
the ground of the leg diode that sets vout. The metal that the two returns share is 0.044 Ohm, or
about 6 uV at 140 uA. Feed vdd from a clean analog supply. The supply current is given in the
table of electrical characteristics.

vout is characterised into 10 pF with no DC load. Keep the load capacitance near 10 pF, since the
buffer's phase margin is held at that load, and draw no DC current from vout.

What is not characterised
-------------------------

The following are not covered by the figures above, and you must allow for them.

* The benches simulate the three blocks, each extracted from its own layout, joined by the
  capacitance that the macro's extraction gives for the tracks between them. The macro extracted
  as one is simulated only by its own settling bench (``signoff run
  signoff/lento_peak_macro.toml``). Extraction is capacitance only, so wire resistance is in no
  simulation, and the star ground's shared resistance is summed by the layout script instead.
* Mismatch is simulated at typical alone, from 50 fixed seeds, which pin a sigma to about 10 %.
  The output is untrimmed.
* Line regulation is a DC sweep of the supply from 1.08 to 1.32 V at each corner's process and
  temperature. Supply steps and ripple are covered only by the supply rejection plot.
* The integrated noise of the low-power range is printed but has no limit.
* Loads other than 10 pF and DC loads are not simulated. A change of range while running is
  simulated with 100 ns edges, and with 1 us edges at an integrator's steps, at the three corners.
  Before the core's cascodes it missed its injector and hold limits at three crossings, and the
  crossings were not run again since (above).
* After a supply dip to 0.45 V, vout ended more than 10 mV above its final value at three cold
  crossings before the core's cascodes (design notes). At the three corners it is now within
  0.01 mV, and the crossings were not run again.
* Dips shorter or deeper than those in the table, and dips whose supply falls or returns faster
  than in 5 us, were not simulated by the benches. A supply that returns within about 1 us lifts
  vout far above its final value for a few microseconds, which fails the 10 mV of the dip rows.
