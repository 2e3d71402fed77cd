# Leaf ports

PORTS = {
    "vco": "tp tn vctrl band3 band2 band1 band0 en ib vdd vss",
    "vcobuf": "inp inn ct en ib vdd vss",
    "spdiv": "dp dn trim2 trim1 trim0 vlo vhi vss",
    "outbuf": "inp inn outp outn ib vdd vss",
    "sampler": "vp vn clks clksb hp hn vdd vss",
    "gmcell": "hp hn pulse en gm1 gm0 vctrl ib vdd vss",
    "pulser": "ref clks clksb pulse clk125 ib vdd vss",
    "lpf": "vctrl vmid vlo vhi hold2 hold1 hold0 vdd vss",
    "vwin": "vctrl vwlo vwhi clk low high vdd vss",
    "pfd": "ref fb up dn en vdd vss",
    "cp": "up dn en vctrl ib vdd vss",
    "cmldiv2": "inp inn outp outn en ib vdd vss",
    "divmux": "ap an bp bn sel out ib vdd vss",
    "tspc15": "in rst out vdd vss",
    "tspc8": "in rst out vdd vss",
    "bias": "en ib_vco ib_vcobuf ib_outbuf ib_gm ib_pulser ib_cp ib_cmldiv ib_divmux "
            "vmid vlo vhi vwlo vwhi vdd vss",
}
