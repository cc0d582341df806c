* a capacitor whose value is not a number
.subckt core a b vss
C0 a b 5e-17f
.ends core
