* lento_peak with the wires between its blocks
* The benches list the three blocks as drawn cells, whose extractions hold every wire inside them.
* The wires that join the blocks are drawn in the macro, outside those cells, so their capacitance
* is added here.
.subckt lento_peak vdd vss en low_power vout
Xref vdd vss en low_power vraw ibias reference
Xfilter vraw vfilt vss noise_filter
Xbuf vdd vss en low_power vfilt vout vout ibias buffer

* wire loads, estimated until the macro is extracted
Cwire_vfilt vfilt vss 30f
Cwire_ibias ibias vss 30f
Cwire_vout vout vss 50f
.ends lento_peak
