* ----------------------------------------------------------------------------
* charge_plain.sp  Linear capacitors and resistors on D, G and S
* ----------------------------------------------------------------------------
* With the other terminals held, each resistor draws a current that depends
* on the swung terminal's voltage alone, the same on its rising and its
* falling ramp. The capacitance to ground of D is 2.5 fF, of G 3.5 fF and
* of S 5 fF, with C4 counted at each of its ends.
.subckt charge_plain D G S VDD VSS
C1 D VSS 2f
C4 D G 0.5f
R1 D VSS 20k
C2 G VSS 3f
C3 S VDD 5f
R3 S G 50k
.ends charge_plain
