* Charge pump references
.subckt cp_bias ib ngate nbias upcascode dncascode vrefp vrefn vdd vss

* Take the reference from ib
xreference ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=2 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ a tenth of the UP source, less for its larger drain voltage

* Copy it for the DN side
xcopy1 copyx ib vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6 $ unit of the UP source, 400 um2 in all
xcopy2 copyx ib vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6 $ unit of the UP source, 400 um2 in all
xcopycascode ngate upcascode copyx vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ UP cascode, so that copyx follows x

* Turn it into the DN gate
xdiodecascode ngate dncascode ny vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ DN cascode, so that ny follows y
xdiode1 ny ngate vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ unit of the DN source, 400 um2 in all at 4 uA per square
xdiode2 ny ngate vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ unit of the DN source, 400 um2 in all at 4 uA per square
xdiode3 ny ngate vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ unit of the DN source, 400 um2 in all at 4 uA per square
xdiode4 ny ngate vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ unit of the DN source, 400 um2 in all at 4 uA per square

* Bias the amplifier tails
xtailsource nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA
xtaildiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA per square like the DN mirror

* Set the booster references
xrefpsink vrefp nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
xrefpres vdd vrefp vss sky130_fd_pr__res_high_po w=0.69 l=86 $ 40 kOhm, 0.2 V at 5 uA
xrefnsource vrefn ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
xrefnres vrefn vss vss sky130_fd_pr__res_high_po w=0.69 l=86 $ 40 kOhm, 0.2 V at 5 uA

.ends cp_bias
