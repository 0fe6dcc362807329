* Estimated wire loads on the leaves' port nets

* Signal nets run about 100 um on Metal2 to Metal3 (about 0.2 fF/um with fringe).
* The couplings' MIM bottom plates add about 25 fF/um^2 x 2000 um^2 on the receiving side.
* Bias and control nets are longer but slow, and get 30 fF.

.subckt wire_signal n vss
c1 n vss 20f
.ends wire_signal

.subckt wire_bias n vss
c1 n vss 30f
.ends wire_bias

.subckt wire_plate n vss
c1 n vss 50f
.ends wire_plate
