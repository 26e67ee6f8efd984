.include transconductor.spice
.include ring.spice

.subckt vco_core inp inn nbias pbias pcasc en p1 p2 p3 n1 n2 n3 rail_p rail_n vdd vss
xgm inp inn rail_p rail_n nbias pbias pcasc vdd vss transconductor
xring_p p1 p2 p3 rail_p en vdd vss ring
xring_n n1 n2 n3 rail_n en vdd vss ring
.ends
