* A behind a resistor into a capacitor, B held on a capacitor of its own
.subckt rc_load A B VDD VSS
r1 A inner 25k
c1 inner VSS 2f
c2 B VSS 1f
.ends rc_load
