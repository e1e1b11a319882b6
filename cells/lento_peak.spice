* lento_peak
.include reference.spice
.include noise_filter.spice
.include buffer.spice

.subckt lento_peak vdd vss en low_power vout
Xref vdd vss en low_power vraw ibias reference
Xfilter vraw vfilt vss noise_filter
Xbuf vdd vss en low_power vfilt vout vout ibias buffer
.ends lento_peak
