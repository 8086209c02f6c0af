* Supply sensitivity of the core currents from 1.08 to 1.32 V, idle LNA
.include spice/lna.spice
.include benches/klu.inc

vsupply vdd 0 {vdd}
vport rfin_src 0 0
rsource rfin_src rfin 50

.include benches/idle_tester.inc

xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

* Currents from the drop across each load or degeneration resistor over its
* value at the operating point (R_CG 399 ohm, R_CS 66.5 ohm, tail 16.8 ohm),
* because the extracted core will renumber its devices. At typical these agree
* with the device currents within 0.2%. The drops are taken from the core's
* own supply nets, behind the route resistances.
.control
dc vsupply 1.08 1.32 0.12
let cg_ma = 1000*(v(xlna.vdd_core) - v(xlna.xcore.cg_out))/399
let cs_ma = 1000*(v(xlna.vdd_core) - v(xlna.xcore.cs_out))/66.5
let tail_p_ma = 1000*(v(xlna.xcore.xbuf_tail_p) - v(xlna.vss_core))/16.8
let tail_n_ma = 1000*(v(xlna.xcore.xbuf_tail_n) - v(xlna.vss_core))/16.8
let supply_ma = -1000*i(vsupply)

let cg_ma_1v2 = cg_ma[1]
let cs_ma_1v2 = cs_ma[1]
let tail_p_ma_1v2 = tail_p_ma[1]
let tail_n_ma_1v2 = tail_n_ma[1]
let supply_ma_1v2 = supply_ma[1]
print cg_ma_1v2 cs_ma_1v2 tail_p_ma_1v2 tail_n_ma_1v2 supply_ma_1v2

* spread of each current over the three supplies, in percent of its 1.2 V value
let cg_change_pct = 100*(vecmax(cg_ma) - vecmin(cg_ma))/cg_ma[1]
let cs_change_pct = 100*(vecmax(cs_ma) - vecmin(cs_ma))/cs_ma[1]
let tail_p_change_pct = 100*(vecmax(tail_p_ma) - vecmin(tail_p_ma))/tail_p_ma[1]
let tail_n_change_pct = 100*(vecmax(tail_n_ma) - vecmin(tail_n_ma))/tail_n_ma[1]
print cg_change_pct cs_change_pct tail_p_change_pct tail_n_change_pct
let current_change_pct = cg_change_pct
if cs_change_pct > current_change_pct
  let current_change_pct = cs_change_pct
end
if tail_p_change_pct > current_change_pct
  let current_change_pct = tail_p_change_pct
end
if tail_n_change_pct > current_change_pct
  let current_change_pct = tail_n_change_pct
end
print current_change_pct
.endc
.end
