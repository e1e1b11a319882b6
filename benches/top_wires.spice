* lento_peak with the wires between its blocks
* The benches list the three blocks as drawn cells, whose extractions hold every wire inside them.
* The wires that join the blocks are drawn in the macro, outside those cells, so their capacitance
* is added here.
.subckt lento_peak vdd vss en low_power vout
Xref vdd vss en low_power vraw ibias_reference reference
Xfilter vraw vfilt vss noise_filter
Xbuf vdd vss en low_power vfilt vout vout ibias buffer

* read the bias current on its way to the buffer
* The 0 V source only gives the benches i(v.xdut.vibias), and the macro has no such device.
Vibias ibias_reference ibias 0

* wire loads of the macro's joining tracks
* The macro's extracted capacitance on each net less the blocks' own (python3 scripts/wire_loads.py
* after signoff extract of the macro and of each block).
Cwire_vraw vraw vss 23.9f
Cwire_vfilt vfilt vss 27.7f
Cwire_ibias ibias vss 3.5f
Cwire_vout vout vss 4.5f
.ends lento_peak
