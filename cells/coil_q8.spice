* Lumped coil, Q 8 at 868.3 MHz

* DC resistance scale, for the bias bench's spread of the coil's resistance
.param coil_dc_scale=1

* Whole Q-8 loss as the spiral's series metal resistance w0 L / 8 at 27 C
* The temperature coefficients are those of the kit's top metal (met5), so Q is 6.7 at 85 C
* and 9.6 at -20 C.
.subckt coil_q8 A B l=15n
l1 A MID {l}
r1 MID B {coil_dc_scale * 2 * 3.14159265 * 868.3e6 * l / 8} tc1=3.5e-3 tc2=-7.5e-7
.ends coil_q8
