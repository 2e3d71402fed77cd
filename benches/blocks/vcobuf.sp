Oscillator buffer operating point

.include ../corners/tt.spice
.include ../../build/bias.spice
.include ../../build/vcobuf.spice

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vss vss 0 0

* buffer current from the bias block, the other outputs into diodes
xbias vdd ibvco ibvcobuf iboutbuf ibgm ibpulser ibcp ibcmldiv ibdivmux vmid vlo vhi vwlo vwhi
+ vdd vss bias
xdvco ibvco ibvco vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdoutbuf iboutbuf iboutbuf vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdgm ibgm ibgm vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdpulser ibpulser ibpulser vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdcmldiv ibcmldiv ibcmldiv vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xddivmux ibdivmux ibdivmux vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* tank common mode on the inputs, ct coil as a short to vss
vtank tank 0 {vdd/2}
xvcobuf tank tank ct vdd ibvcobuf vbuf vss vcobuf
lct ct 0 0.8n

.control
set num_threads=1
op

* headroom of each stack device, Vds less Vdsat, PMOS taken source to drain
let nmos_vds = v(xvcobuf.x)
let nmos_vdsat = @n.xvcobuf.xm8.nsg13_lv_nmos[vdss]
let pmos_vds = v(vbuf) - v(xvcobuf.x)
let pmos_vdsat = abs(@n.xvcobuf.xm10.nsg13_lv_pmos[vdss])
let nmos_margin_v = nmos_vds - nmos_vdsat
let pmos_margin_v = pmos_vds - pmos_vdsat
let current_ma = -i(vbuf)*1e3
echo "vcobuf results, schematic, this corner"
echo "x_v = $&nmos_vds"
echo "nmos_vdsat_v = $&nmos_vdsat"
echo "pmos_vdsat_v = $&pmos_vdsat"
echo "nmos_margin_v = $&nmos_margin_v"
echo "pmos_margin_v = $&pmos_margin_v"
echo "supply_ma = $&current_ma"
if nmos_margin_v le 0 or pmos_margin_v le 0
  echo "vcobuf: FAIL a stack device is out of saturation"
  quit 1
end
.endc
.end
