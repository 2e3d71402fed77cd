* Serializer input load

.subckt serload inp inn vdd vss

* wire estimate
cwp inp vss 30f
cwn inn vss 30f

* input pair
xmp outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xmn outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1

* loads
xrp vdd outn vss rppd w=1u l=1.3u b=0 m=1
xrn vdd outp vss rppd w=1u l=1.3u b=0 m=1

* tail mirror, 11:1 for about 1 mA
* The 100 uA reference is an ideal source because the serializer lies outside the IP.
ibias vdd bias 100u
xmd bias bias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xmt tail bias vss vss sg13_lv_nmos w=88u l=0.5u ng=22 m=1

.ends serload
