.include transconductor.spice
.include ring.spice

.subckt vco_core inp inn nbias pbias pcasc en p1 p2 p3 p1_b p2_b p3_b n1 n2 n3 n1_b n2_b n3_b
+ rail_p rail_n vdd vss
xgm inp inn rail_p rail_n nbias pbias pcasc en vdd vss transconductor
xring_p p1 p2 p3 p1_b p2_b p3_b rail_p en vdd vss ring
xring_n n1 n2 n3 n1_b n2_b n3_b rail_n en vdd vss ring
.ends
