.subckt resco_top vdd vss en vtune band0 band1 band2 vref iref outp outn fdiv

* BIAS AND ENABLE
xbias en iref vref band0 band1 band2 quiet quietb enb enn startb nbias pb nstart nbuf vbpd vrefq vrefb vlo vdd vss resco_bias

* 810 MHZ TANK AND CORE
xlo ta tb vdd resco_ind_lo
xcore ta tb tail vgb enb startb nstart vss resco_core
* The varactor gates and the off band switches take their bias from copies of vref, which
* stays up through sleep, so the tuning needs no settling after a wake.
xvar ta tb vtune vrefq vss resco_varactor
xbank ta tb band0 band1 band2 vrefb vlo vdd vss resco_bandbank

* AMPLITUDE LOOP
xdet ta tb vdet vbpd vdd vss resco_detector
xota vdet vref vgb nbias enn vdd vss resco_ota
xhand vdet vref vgb nbias pb vbpd enb enn start startb quiet quietb nstart vdd vss resco_handover

* TRIPLER AND BUFFER
xmix ta tb tail mp mn nbuf enb vdd vss resco_mixer
xlmix mp mn vdd resco_ind_hi
xbuf mp mn outp outn nbuf vss resco_buffer
xlout outp outn vdd resco_ind_hi

* DIVIDER
xdiv ta tb enn fdiv vdd vss resco_divider
.ends resco_top
