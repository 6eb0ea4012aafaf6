* tupelo-tile loop: the leaf blocks wired as in the block diagram
* Logic controls arrive as 0/vdd levels and enter each block through its own inverter.

.subckt tupelo_pll vdd vss ref_in clk_out div_out vctrl vc1
+ p0 p1 p2 p3 p4 b0 b1 b2 b3 enable pump_en preset gear ofs os0 os1 psel_lo psel_hi

xbias vdd vss enable preset psel_lo psel_hi vbn_cp vbp_cp vbn_ring vbp_ring vmid bias
xpfd vdd vss ref_in div_out pump_en up upb dn dnb pfd
xcp vdd vss up upb dn dnb pump_en gear ofs os0 os1 vbn_cp vbp_cp vctrl cp
xlf vdd vss vctrl vc1 vmid preset gear lf
xring vdd vss vctrl b0 b1 b2 b3 enable vbn_ring vbp_ring ckp ckn ring

* ckp feeds the tile clock, ckn the divider; both see the same first inverter
xbuf vdd vss ckp clk_out clkbuf
xdiv vdd vss ckn p0 p1 p2 p3 p4 div_out divider

* wire loads between blocks
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_vctrl vctrl 0 {cwire}
cw_vc1 vc1 0 {cwire}
cw_vmid vmid 0 {cwire}
cw_vbn_cp vbn_cp 0 {cwire}
cw_vbp_cp vbp_cp 0 {cwire}
cw_vbn_ring vbn_ring 0 {cwire}
cw_vbp_ring vbp_ring 0 {cwire}
cw_ckp ckp 0 {cwire}
cw_ckn ckn 0 {cwire}
cw_div div_out 0 {cwire}
cw_ref ref_in 0 {cwire}
cw_clk clk_out 0 {cwire}
.ends tupelo_pll
