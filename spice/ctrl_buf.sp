* Control buffer
.subckt ctrl_buf vctrl vtune vrep_lo vrep vrep_hi en ib vdd vss

* Bias both tail lines
xbias ib en ngate vdd vss ctrl_bias

* Follow vctrl into the varactors
* The varactor wells load vtune with 2 to 4 pF, and that load sets the buffer's dominant pole.
xmain vctrl vtune vtune ib ngate vdd vss ctrl_amp units=8

* Divide vdd for the varactor gates
* Three taps 0.18 vdd apart bias the VCO's three varactor groups.
xmn_divider_enable divider_low en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kOhm on, under 1% of the lowest leg
xres_divider_a vdd reference_hi vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 110 kOhm in all, 16 uA
xres_divider_b reference_hi reference vss sky130_fd_pr__res_high_po w=0.35 l=20 $ puts reference_hi at 0.82 vdd, halfway from the middle tap to vdd
xres_divider_c reference reference_lo vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ puts the middle tap at 0.64 vdd
xres_divider_d reference_lo divider_low vss sky130_fd_pr__res_high_po w=0.35 l=50.2 $ puts reference_lo at 0.46 vdd, 0.72 of the middle tap

* Follow each tap in a replica of one half
* Each replica copies the main buffer's current density, so its offset and drift match those of vtune.
* When the tank starts, the varactors' swing draws charge through the gate resistors. Half the main buffer's size lets a replica restore its tap in about 100 ns, where one eighth took 400 ns.
xreplica_lo reference_lo vrep_lo vrep_lo ib ngate vdd vss ctrl_amp units=4
xreplica reference vrep vrep ib ngate vdd vss ctrl_amp units=4
xreplica_hi reference_hi vrep_hi vrep_hi ib ngate vdd vss ctrl_amp units=4
xcap_replica_lo vrep_lo vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ 1.5 pF, half the varactor wells' load on the main buffer, so the replica has the main buffer's current to load capacitance
xcap_replica vrep vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ as the lowest tap
xcap_replica_hi vrep_hi vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ as the lowest tap

.ends ctrl_buf

* Tail bias lines
.subckt ctrl_bias ib en ngate vdd vss

* Mirror the input current
xmp_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, long for a steady mirror
xmp_off ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds the mirror gate at vdd
xmp_copy ngate ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the NMOS diode
xmn_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same shape as each tail finger

.ends ctrl_bias

* Rail-to-rail buffer core
* The core is a cell of its own so that a testbench can open the main buffer's loop. Every width scales with units, the finger count.
.subckt ctrl_amp inp inn out pgate ngate vdd vss units=8

* NMOS pair for the upper part of the range
* The pair sits in an isolated p-well (deep n-well) with its body on the tail, which bootstraps its gate-to-body capacitance off vctrl.
xmn_tail ntail ngate vss vss sky130_fd_pr__nfet_01v8 w={3*units} l=1 nf={units} ad={0.87*units} as={0.87*units} pd={6.58*units} ps={6.58*units} $ 15 uA a unit, 120 uA in the main buffer for 50 MHz into the varactors
xmn_inp nmirror inp ntail ntail sky130_fd_pr__nfet_01v8_lvt w={2.5*units} l=0.5 nf={units} ad={0.725*units} as={0.725*units} pd={5.58*units} ps={5.58*units} $ low threshold, short for gain at 30 fF of input
xmn_inn out inn ntail ntail sky130_fd_pr__nfet_01v8_lvt w={2.5*units} l=0.5 nf={units} ad={0.725*units} as={0.725*units} pd={5.58*units} ps={5.58*units} $ same as the input side
xmp_load_a nmirror nmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w={3*units} l=1 nf={units} ad={0.87*units} as={0.87*units} pd={6.58*units} ps={6.58*units} $ low threshold keeps the pair saturated at 1.2 V
xmp_load_b out nmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w={3*units} l=1 nf={units} ad={0.87*units} as={0.87*units} pd={6.58*units} ps={6.58*units} $ same as the diode side

* PMOS pair for the lower part of the range
xmp_tail ptail pgate vdd vdd sky130_fd_pr__pfet_01v8 w={3*units} l=1 nf={units} ad={0.87*units} as={0.87*units} pd={6.58*units} ps={6.58*units} $ 15 uA a unit
xmp_inp pmirror inp ptail ptail sky130_fd_pr__pfet_01v8_lvt w={3*units} l=0.5 nf={units} ad={0.87*units} as={0.87*units} pd={6.58*units} ps={6.58*units} $ low threshold, well on its source, small so its gate area stays off vctrl when the pair is cut
xmp_inn out inn ptail ptail sky130_fd_pr__pfet_01v8_lvt w={3*units} l=0.5 nf={units} ad={0.87*units} as={0.87*units} pd={6.58*units} ps={6.58*units} $ same as the input side
xmn_load_a pmirror pmirror vss vss sky130_fd_pr__nfet_01v8_lvt w={3*units} l=1 nf={units} ad={0.87*units} as={0.87*units} pd={6.58*units} ps={6.58*units} $ low threshold keeps the pair saturated at 0.5 V, long for output resistance
xmn_load_b out pmirror vss vss sky130_fd_pr__nfet_01v8_lvt w={3*units} l=1 nf={units} ad={0.87*units} as={0.87*units} pd={6.58*units} ps={6.58*units} $ same as the diode side

.ends ctrl_amp
