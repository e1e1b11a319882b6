* lento_peak
.subckt lento_peak vdd vss en low_power vout
Xref vdd vss en low_power vraw ibias reference
Xfilter vraw vfilt vss noise_filter
Xbuf vdd vss en low_power vfilt vout vout ibias buffer

* wire loads, estimated until the blocks are drawn
Cwire_vfilt vfilt vss 30f
Cwire_ibias ibias vss 30f
Cwire_vout vout vss 50f
.ends lento_peak
