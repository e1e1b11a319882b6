* reference
.include startup.spice
.include ptat_core.spice
.include output_leg.spice

.subckt reference vdd vss en low_power vraw ibias
Xstart vdd vss en pgate ngate startup
Xcore vdd vss en low_power pgate pmirror ngate ibias pcas ptat_core
Xleg vdd vss en low_power pmirror pcas vraw output_leg

.ends reference
