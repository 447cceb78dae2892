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
* The buffer carries a whole pump current while only UP or only DN is on, so its tails are sized for it.
xbuffer out dummy dummy ib vdd vss cp_buffer

.ends cp
