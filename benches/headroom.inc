* Vds - Vdsat of each stacked device at the operating point, unit 1 of each
.control
op
let hr_cg = @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcg.xm1.nsg13_lv_nmos[vdss]
let hr_cs = @n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcs.xm1.nsg13_lv_nmos[vdss]
let hr_cascode = @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vds] - @n.xlna.xcore.xcs.xm3.nsg13_lv_nmos[vdss]
let hr_follower = @n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm1.nsg13_lv_nmos[vdss]
let hr_tail = @n.xlna.xcore.xbuf.xm5.nsg13_lv_nmos[vds] - @n.xlna.xcore.xbuf.xm5.nsg13_lv_nmos[vdss]
print hr_cg hr_cs hr_cascode hr_follower hr_tail
.endc
