* Lumped coil models
*
* Each winding is an inductance with the series resistance that gives Q = 15
* at 28 GHz and 27 C (R = 2*pi*28G*L/15). The resistance is frequency-independent,
* so Q scales with frequency; at 28 GHz it matches the planned on-chip coils.
*
* At 28 GHz the current flows in a skin about 0.5 um deep in the 3 um TopMetal2,
* so the resistance goes as the square root of the metal's resistivity and takes
* half its temperature coefficient. The SG13G2 Process Specification (section 2.13,
* TC1RSTM2) gives 3800 ppm/K, which makes Q 17.2 at -40 C and 13.1 at 105 C.
* This law is an estimate.

.param coil_q = 15
.param coil_f0 = 28e9
.param coil_tc1 = 1.9e-3

* single coil
.subckt coil a b l=300p
L1 a mid {l}
R1 mid b {2*3.141592653589793*coil_f0*l/coil_q} tc1={coil_tc1} noisy=1
.ends coil

* two coupled windings of one transformer, dots at a1 and a2
.subckt coil_pair a1 b1 a2 b2 l=300p k=0.7
L1 a1 mid1 {l}
R1 mid1 b1 {2*3.141592653589793*coil_f0*l/coil_q} tc1={coil_tc1} noisy=1
L2 a2 mid2 {l}
R2 mid2 b2 {2*3.141592653589793*coil_f0*l/coil_q} tc1={coil_tc1} noisy=1
K12 L1 L2 {k}
.ends coil_pair
