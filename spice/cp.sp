* Charge pump
.subckt cp up upb dn dnb out ib vdd vss

* Derive gates and references
xbias ib ngate nbias upcascode dncascode vrefp vrefn vdd vss cp_bias

* Switch the two currents
xlegup ib upcascode x out dummy up upb vdd vss cp_leg_up
xlegdn ngate dncascode y out dummy dn dnb vdd vss cp_leg_dn

* Regulate the cascodes
xboostup vrefp x upcascode ib nbias vdd vss cp_boost_up
xboostdn vrefn y dncascode ib vdd vss cp_boost_dn

* Hold the dummy node at out
* The buffer handles about 20 uA at the ends of the range, so the dummy node drifts during long UP-only or DN-only pulses in acquisition. A railed UP booster then also moves the DN reference by a few percent until the pulses shorten.
xbuffer out dummy dummy ib nbias vdd vss cp_buffer

.ends cp
