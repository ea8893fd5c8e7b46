* Lumped coil, Q 8 at 868.3 MHz

* Loss as a parallel resistor Q w0 L, so the coil has no DC drop
.subckt coil_q8 A B l=15n
l1 A B {l}
r1 A B {8 * 2 * 3.14159265 * 868.3e6 * l}
.ends coil_q8
