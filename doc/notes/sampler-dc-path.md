# Sampler hold nodes without a DC path

## What failed

The pd block bench found no operating point at slow-cold, and an rshunt on every node cured it.
The hold nodes (hp, hn) and the dummy nodes (dp, dn) connect only to MIMs, gates and the drains
of their switches. With clks or clksb static in an operating point, one pair of them floats.

## Fix

Each of the four nodes now leaks to vbias through a minimum NMOS with its gate and source on
vbias (Mleakp, Mleakn, Mleakdp, Mleakdn). At Vgs = 0 the device is in subthreshold, so it gives
every node a DC path in GOhm range and barely touches the held value in the 2 ns hold phase. It
cannot hold a floating node against gate leakage, though. With clksb static low the dummy node
of the new sampler settles at about 0.82 V at tt in an operating point, because the PMOS gate
replica behind it leaks about 0.1 nA from vdd (op of the sampler with the gm cell, tt). In
operation every node is refreshed in each reference cycle, so this only matters to a bench that
takes an ac load from an operating point, which must pin the floating node itself.

The detector deck of the pd bench now finds its operating point without rshunt at tt directly
and at both crossings and ss_hot after ngspice's dynamic gmin stepping (pd bench runs listed in
the note on the detector at the corners and crossings). The weak leakers are the reason the
stepping is still needed at the cold and hot ends.

Estimated wire loads of 3 fF sit on hp, hn, dp and dn alike, and 2 fF on each coupling node, so
a wire load does not unbalance the dummy.
