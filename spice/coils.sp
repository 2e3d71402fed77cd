* LEPOD coils

* Centre-tapped pi model, Q 10 at f0. The two halves couple with k, so the
* end-to-end inductance is 2*lhalf*(1+k) = ldiff. cend is the shunt
* capacitance of each end to the substrate, ctap that of the centre tap.
.subckt coil_pi a b ct sub ldiff=1n f0=5g k=0.5 cend=10f ctap=5f
.param lhalf={ldiff/(2*(1+k))}
.param rhalf={2*3.14159265*f0*ldiff/10/2}
l1 a n1 {lhalf}
r1 n1 ct {rhalf}
l2 ct n2 {lhalf}
r2 n2 b {rhalf}
k12 l1 l2 {k}
ca a sub {cend}
cb b sub {cend}
cc ct sub {ctap}
.ends coil_pi

* oscillator coil: 0.5 nH across tp-tn at 7.5 GHz
.subckt osc_coil a b ct sub
x1 a b ct sub coil_pi ldiff=0.5n f0=7.5g k=0.5 cend=8f ctap=4f
.ends osc_coil

* divider coil: 3.2 nH across dp-dn at 3.75 GHz, centre tap driven at 7.5 GHz
.subckt div_coil a b ct sub ldiv=3.2n
x1 a b ct sub coil_pi ldiff={ldiv} f0=3.75g k=0.5 cend=15f ctap=8f
.ends div_coil

* ct coil: ct to vss, resonates the centre-tap node at 7.5 GHz
.subckt ct_coil a b sub lct=1.0n
x1 a b mid sub coil_pi ldiff={lct} f0=7.5g k=0.5 cend=8f ctap=4f
.ends ct_coil
