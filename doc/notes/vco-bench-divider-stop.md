# Oscillator bench with a divider that no trim code stops

The oscillator bench measures the pull of a stopped divider by starting the divider unkicked at
the trim code at the far end of the bank. The MIM-coupled divider divides there too at tt and
ff_cold (it locks about 10 % either side of its centre at every code), so the bench failed with
no stopped state, which also failed its band rows (vco bench by hand on the joined blocks).

Where the far code still divides, no code that the trim search can set stops the divider, so the
pull of a stopped divider cannot occur at that corner. The bench now logs that and leaves the pull
out, and the pending list says where it was not measured. At ss_hot the far code stops the
divider and the pull is 2.2 MHz.
