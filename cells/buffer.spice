* output buffer
.subckt buffer vdd vss en low_power inp inn out ibias

* make en_b and low_power_b locally
XMI1 en_b en vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1
XMI2 en_b en vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 m=1
XML1 low_power_b low_power vdd vdd sg13_lv_pmos w=0.6e-6 l=10e-6 ng=1 m=1
XML2 low_power_b low_power vss vss sg13_lv_nmos w=0.3e-6 l=10e-6 ng=1 m=1

* mirror accuracy: long L holds down the DIBL error of every copy
XMBa ibias ibias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMBb ibias ibias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1

* bias filter: about 4 us with the gates of the tail and the sink, so that a step of ibias at a
* range change reaches the buffer as a ramp
* drawn as four straight segments of 92 um, which fit beside the offset units
XRBa ibias filter1 vss rhigh w=1e-6 l=92e-6 b=0 m=1
XRBb filter1 filter2 vss rhigh w=1e-6 l=92e-6 b=0 m=1
XRBc filter2 filter3 vss rhigh w=1e-6 l=92e-6 b=0 m=1
XRBd filter3 bias vss rhigh w=1e-6 l=92e-6 b=0 m=1

* current: tail of eight units, 32 uA in the low-noise range
XMTa tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTb tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTc tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTd tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTe tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTf tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTg tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMTh tail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1

* noise: ten 20/4 units a side give 800 um2 against 1/f noise
* bandwidth: weak inversion, gm of the pair sets the unity-gain frequency
XM1a mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1b mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1c mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1d mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1e mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1f mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1g mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1h mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1i mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM1j mirror inn tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2a drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2b drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2c drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2d drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2e drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2f drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2g drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2h drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2i drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XM2j drive inp tail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1

* offset: load at the current density of the second stage, which gives both pair
* devices the same drain voltage
XM3a mirror mirror vdd vdd sg13_lv_pmos w=16e-6 l=2e-6 ng=2 m=1
XM3b mirror mirror vdd vdd sg13_lv_pmos w=16e-6 l=2e-6 ng=2 m=1
XM4a drive mirror vdd vdd sg13_lv_pmos w=16e-6 l=2e-6 ng=2 m=1
XM4b drive mirror vdd vdd sg13_lv_pmos w=16e-6 l=2e-6 ng=2 m=1

* second pole: short L keeps the drive node light for a given gm
XM5a out drive vdd vdd sg13_lv_pmos w=20e-6 l=0.5e-6 ng=2 m=1
XM5b out drive vdd vdd sg13_lv_pmos w=20e-6 l=0.5e-6 ng=2 m=1
XM5c out drive vdd vdd sg13_lv_pmos w=20e-6 l=0.5e-6 ng=2 m=1
XM5d out drive vdd vdd sg13_lv_pmos w=20e-6 l=0.5e-6 ng=2 m=1
XM5e out drive vdd vdd sg13_lv_pmos w=20e-6 l=0.5e-6 ng=2 m=1

* current: sink of 24 units, about 100 uA in the low-noise range
XM6a out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6b out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6c out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6d out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6e out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6f out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6g out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6h out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6i out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6j out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6k out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6l out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6m out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6n out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6o out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6p out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6q out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6r out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6s out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6t out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6u out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6v out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6w out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XM6x out bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1

* compensation: Cc of 10 pF between Rz1 and Rz2, as two plates
* Rz tracks 1/gm of the load M3 in each range (about 2.1 kOhm, and 16.5 kOhm in the low-power
* range), so that the current of Cc lags the supply as much as the current of its copy CM does.
XRZ1 drive miller vss rppd w=1e-6 l=8e-6 b=0 m=1
* Two 57.7 um plates, because the kit allows at most 5,625 um2 in one MIM device (MIM.g).
XCCa miller lower cap_cmim w=57.7e-6 l=57.7e-6 m=1
XCCb miller lower cap_cmim w=57.7e-6 l=57.7e-6 m=1
XRZ2 lower out vss rppd w=1e-6 l=56e-6 b=0 m=1

* short Rz2 in the low-noise range
* The switch sits on the output side, where VGS is at least 0.48 V at slow_cold, and stays under
* 1 % of Rz2 there (switches bench). Its capacitance loads only the output.
XMRZ lower rz_gate out vss sg13_lv_nmos w=160e-6 l=1e-6 ng=16 m=1
* drive its gate with edges of about 10 us
* The channel charge of the switch, about 1 pC, moved vout by 5 mV at a range edge when its gate
* followed the range inverter within a microsecond.
XMZ1 rz_gate low_power vdd vdd sg13_lv_pmos w=0.15e-6 l=20e-6 ng=1 m=1
XMZ2 rz_gate low_power vss vss sg13_lv_nmos w=0.15e-6 l=40e-6 ng=1 m=1

* supply current of Cc: the same plate from the mirror node to vss
* The drive node follows vdd, so Cc draws a current from it in proportion to the supply ripple,
* which the pair would otherwise supply from an input error. The copy makes M3 draw the same
* current, and M4 delivers it to drive.
XCMa mirror vss cap_cmim w=57.7e-6 l=57.7e-6 m=1
XCMb mirror vss cap_cmim w=57.7e-6 l=57.7e-6 m=1

* stop the bias, turn off the second stage and discharge the output
XMOFF1 ibias en_b vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1
XMOFF2 drive en vdd vdd sg13_lv_pmos w=1e-6 l=0.5e-6 ng=1 m=1
XMOFF3 out en_b vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1

* power-up control: half a first stage that no clamp touches
* A and B share a tail from the bias at the stage's own density. A's load has the density of M3
* and an offset in its drain, so A loses its share of the tail once its drain-source voltage falls
* to a few VT, the headroom that the real pair needs to keep the loop's sign. B's load is four
* times as wide, which keeps B about 1.8 VT above A at any current, also with the bias collapsed.
XMRA rdrain inp rtail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XMRB rother inp rtail vss sg13_lv_nmos w=20e-6 l=4e-6 ng=1 m=1
XMRT rtail bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMRL rload rload vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=1 m=1
XMRK rother rother vdd vdd sg13_lv_pmos w=16e-6 l=2e-6 ng=2 m=1

* offset: about 2.5 VT of PTAT drop in A's drain, from the bias current through rppd
* The low-power range has an eighth of the current, so a second segment of seven times the
* first adds in there. Its switch closes at once at the wake edge and opens 18 to 31 us after
* the idle edge, once the bias has fallen, so the drop never exceeds its share at a range change.
* The switch sits at the upper end, where its gate drive is largest.
* The second segment is seven units of the first one's size, so the two drops match as a count.
XRRO2a rload segment1 vss rppd w=0.5e-6 l=150e-6 b=0 m=1
XRRO2b segment1 segment2 vss rppd w=0.5e-6 l=150e-6 b=0 m=1
XRRO2c segment2 segment3 vss rppd w=0.5e-6 l=150e-6 b=0 m=1
XRRO2d segment3 segment4 vss rppd w=0.5e-6 l=150e-6 b=0 m=1
XRRO2e segment4 segment5 vss rppd w=0.5e-6 l=150e-6 b=0 m=1
XRRO2f segment5 segment6 vss rppd w=0.5e-6 l=150e-6 b=0 m=1
XRRO2g segment6 rmiddle vss rppd w=0.5e-6 l=150e-6 b=0 m=1
XMRW rload long_offset rmiddle vdd sg13_lv_pmos w=20e-6 l=0.5e-6 ng=4 m=1
XRRO1 rmiddle rdrain vss rppd w=0.5e-6 l=150e-6 b=0 m=1
* slow rise: two 0.15/20 um devices charge 3.75 pF, about 18 to 31 us to the switch's turn-off,
* later than the bias filter brings the bias down to its new range
* The cap to vdd keeps the switch open from the first millivolts of a ramp in either range. Two
* devices in series hold the pull-down's leakage under the pull-up's, down to 0.4 V at fast_hot.
XMLW1 long_offset low_power_b weak1 vdd sg13_lv_pmos w=0.15e-6 l=20e-6 ng=1 m=1
XMLW2 weak1 low_power_b vdd vdd sg13_lv_pmos w=0.15e-6 l=20e-6 ng=1 m=1
XMLN long_offset low_power_b lower_leak vss sg13_lv_nmos w=0.3e-6 l=1e-6 ng=1 m=1
XMLM lower_leak low_power_b vss vss sg13_lv_nmos w=0.3e-6 l=1e-6 ng=1 m=1
XCL long_offset vdd cap_cmim w=50e-6 l=50e-6 m=1

* compare three copies of A's current with a saturated copy of the whole tail
* While A carries more than a third of the tail, sense sits near vdd and every clamp is off. The
* ratio holds at any bias, so a dip of ibias at a range change moves neither side. The copy's
* drain sits higher than the tail's, which adds about 10 % to its current.
XMRMa sense rload vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=1 m=1
XMRMb sense rload vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=1 m=1
XMRMc sense rload vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=1 m=1
XMRS sense bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
* keep the gates of the mirror at vdd while the replica carries no current
XCR rload vdd cap_cmim w=15e-6 l=15e-6 m=1

* shortfall: the rest of the copy's current flows through a diode, and its copies clamp
* Every clamp is a current in proportion to the shortfall, with no voltage gain on the way. Clamps
* switched by inverters from sense made slow power-up runs stop on 'timestep too small' at some
* print steps, where they let go.
XMCD sense sense vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=1 m=1
* sixteen times the shortfall pulls drive to vdd, against up to the whole tail through M2
XMHDa drive sense vdd vdd sg13_lv_pmos w=32e-6 l=2e-6 ng=4 m=1
XMHDb drive sense vdd vdd sg13_lv_pmos w=32e-6 l=2e-6 ng=4 m=1
* bias present: a copy of the bias against a weak pull-down that needs no bias
* With the bias collapsed, from the first millivolts of a ramp or in a supply dip to 0.45 V at
* slow_cold, no shortfall current flows, so this term holds drive at vdd until the bias is back.
* It releases once twice the copy exceeds the pull-down's 0.2 to 0.35 uA, under the low-power
* bias, and the bias filter spreads any dip of ibias at a range change.
XMNB present_mirror bias vss vss sg13_lv_nmos w=4e-6 l=8e-6 ng=1 m=1
XMPB present_mirror present_mirror vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=1 m=1
XMPQ present present_mirror vdd vdd sg13_lv_pmos w=8e-6 l=2e-6 ng=2 m=1
XMWA present vdd weak5 vss sg13_lv_nmos w=0.15e-6 l=25e-6 ng=1 m=1
XMWB weak5 vdd weak6 vss sg13_lv_nmos w=0.15e-6 l=25e-6 ng=1 m=1
XMWC weak6 vdd weak7 vss sg13_lv_nmos w=0.15e-6 l=25e-6 ng=1 m=1
XMWD weak7 vdd vss vss sg13_lv_nmos w=0.15e-6 l=25e-6 ng=1 m=1
XCP present vss cap_cmim w=15e-6 l=15e-6 m=1
* A small device is enough, since the tail is off with the bias. A wider one fought the first stage
* in the operating point of the core's block bench, which then fell back to a transient one.
XMHS drive present vdd vdd sg13_lv_pmos w=0.5e-6 l=4e-6 ng=1 m=1
* and holds the output at vss, against the supply's step through Cc while drive follows vdd
XMAI1 absent present vdd vdd sg13_lv_pmos w=1e-6 l=1e-6 ng=1 m=1
XMAI2 absent present vss vss sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=1
XMHA out absent vss vss sg13_lv_nmos w=4e-6 l=0.5e-6 ng=1 m=1

* hold carries the shortfall, and twice it holds the output at vss
XMCK hold sense vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=1 m=1
XMKD hold hold vss vss sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=1
XMHO out hold vss vss sg13_lv_nmos w=2e-6 l=1e-6 ng=1 m=1

.ends buffer
