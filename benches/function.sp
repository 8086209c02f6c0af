* Whole LNA in transient: -30 dBm at 3.5 GHz, test bus stepped by the test sequencer in Icarus through d_cosim
.include spice/lna.spice
.include benches/klu.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param precharge=0

vsupply vdd 0 {vdd}

* tone of -30 dBm available (20 mV open-circuit peak) from 8.445 us on
vtone source 0 dc 0 sin(0 20m 3.5e9 8.445u)
rsource source rfin 50

xlna rfin outp outn atb tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 ten vdd 0 lna
cmixer_p outp 0 150f
cmixer_n outn 0 150f

* The sequencer's buffers get their own source at the LNA's supply voltage, so
* that the power figure stays the LNA's own. A 0 V ammeter between vdd and the
* buffers stopped the first time step of the extracted core.
vlogic vdd_logic 0 {vdd}

* Tester: clk, rst_n, scan_en and scan_in through 1 kohm with 1 ns edges. The
* clock rises at every multiple of 50 ns and the data move on its falling
* edges. Reset is held through power-up until 125 ns. The four scan loads,
* bit 0 (mask bit 0) first and the run bit last:
*   175 ns   0x423b  replica, detector, CS, buffer and bias monitors, settle 8, tone off
*   4225 ns  0x4404  CG monitor, settle 16, tone off
*   6075 ns  0x4003  replica and detector, settle 0, tone off
*   7375 ns  0x4003  replica and detector, settle 0, tone on from 5 ns before the detector's select
* The first two passes read atb at the rising clock edge that ends the third
* valid cycle, 550 ns after the select rises, and 950 ns for the CG monitor,
* which needs about 1 us. In the pairs the replica is read 190 ns after its
* select (late in its last valid cycle) and the detector 115 ns after its own
* (in its third). The tone starts after the replica's read, so the detector is
* read 120 ns after the tone starts, inside the datasheet's read window. The off
* and on pairs are read at the same points, so the switch kick cancels.
vclk clk_drive 0 pulse(0 {vdd} 50n 1n 1n 24n 50n)
vrst_n rst_n_drive 0 pwl(0 0 125n 0 126n {vdd})
vscan_en scan_en_drive 0 pwl(0n 0 175n 0 176n {vdd} 925n {vdd} 926n 0 4225n 0 4226n {vdd} 4975n {vdd} 4976n 0
+ 6075n 0 6076n {vdd} 6825n {vdd} 6826n 0 7375n 0 7376n {vdd} 8125n {vdd} 8126n 0)
vscan_in scan_in_drive 0 pwl(0n 0 175n 0 176n {vdd} 275n {vdd} 276n 0 325n 0 326n {vdd} 475n {vdd} 476n 0
+ 625n 0 626n {vdd} 675n {vdd} 676n 0 875n 0 876n {vdd} 925n {vdd} 926n 0
+ 4325n 0 4326n {vdd} 4375n {vdd} 4376n 0 4725n 0 4726n {vdd} 4775n {vdd} 4776n 0 4925n 0 4926n {vdd} 4975n {vdd} 4976n 0
+ 6075n 0 6076n {vdd} 6175n {vdd} 6176n 0 6775n 0 6776n {vdd} 6825n {vdd} 6826n 0
+ 7375n 0 7376n {vdd} 7475n {vdd} 7476n 0 8075n 0 8076n {vdd} 8125n {vdd} 8126n 0)
rclk clk_drive clk 1k
rrst_n rst_n_drive rst_n 1k
rscan_en scan_en_drive scan_en 1k
rscan_in scan_in_drive scan_in 1k

* Input buffers, bridges and the sequencer. The clock goes to its bridge
* without a std-cell buffer, which at transistor level tripled the solver
* iterations where the tone is off.
xin_rst_n rst_n_buffered rst_n vdd_logic 0 sg13g2_buf_1
xin_scan_en scan_en_buffered scan_en vdd_logic 0 sg13g2_buf_1
xin_scan_in scan_in_buffered scan_in vdd_logic 0 sg13g2_buf_1
ato_logic [clk rst_n_buffered scan_en_buffered scan_in_buffered]
+ [clk_logic rst_n_logic scan_en_logic scan_in_logic] to_logic
asequencer [clk_logic rst_n_logic scan_en_logic scan_in_logic]
+ [scan_out_logic valid_logic ten_logic tsel5_logic tsel4_logic tsel3_logic tsel2_logic tsel1_logic tsel0_logic]
+ test_sequencer
ato_analog [scan_out_logic valid_logic ten_logic tsel5_logic tsel4_logic tsel3_logic tsel2_logic tsel1_logic tsel0_logic]
+ [scan_out_bridge valid_bridge ten_bridge tsel5_bridge tsel4_bridge tsel3_bridge tsel2_bridge tsel1_bridge tsel0_bridge] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
.model test_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/test_sequencer_cosim.vvp"] delay=50p

* output buffers to the LNA pins and to the tester's 2 pF inputs
xout_tsel0 tsel0 tsel0_bridge vdd_logic 0 sg13g2_buf_2
xout_tsel1 tsel1 tsel1_bridge vdd_logic 0 sg13g2_buf_2
xout_tsel2 tsel2 tsel2_bridge vdd_logic 0 sg13g2_buf_2
xout_tsel3 tsel3 tsel3_bridge vdd_logic 0 sg13g2_buf_2
xout_tsel4 tsel4 tsel4_bridge vdd_logic 0 sg13g2_buf_2
xout_tsel5 tsel5 tsel5_bridge vdd_logic 0 sg13g2_buf_2
xout_ten ten ten_bridge vdd_logic 0 sg13g2_buf_2
xout_valid valid valid_bridge vdd_logic 0 sg13g2_buf_2
xout_scan_out scan_out scan_out_bridge vdd_logic 0 sg13g2_buf_2
cvalid valid 0 2p
cscan_out scan_out 0 2p

* Tester's 2 pF on atb, precharged from 8 to 3 ns before each select rises:
* to {precharge} volts in the first two passes and to the held tone-off
* readings in the pairs
catb atb 0 2p
vprecharge_on precharge_on 0 pwl(0n 0 992n 0 993n 1 997n 1 998n 0 1642n 0 1643n 1 1647n 1 1648n 0
+ 2292n 0 2293n 1 2297n 1 2298n 0 2942n 0 2943n 1 2947n 1 2948n 0 3592n 0 3593n 1 3597n 1 3598n 0
+ 5042n 0 5043n 1 5047n 1 5048n 0)
vprecharge_level precharge_level 0 {precharge}
sprecharge atb precharge_level precharge_on 0 tester_switch
vsample_rep sample_rep 0 pwl(0 0 1555n 0 1556n 1 1575n 1 1576n 0)
vsample_det sample_det 0 pwl(0 0 2205n 0 2206n 1 2225n 1 2226n 0)
vprecharge_rep precharge_rep 0 pwl(0 0 6892n 0 6893n 1 6897n 1 6898n 0 8192n 0 8193n 1 8197n 1 8198n 0)
vprecharge_det precharge_det 0 pwl(0 0 7142n 0 7143n 1 7147n 1 7148n 0 8442n 0 8443n 1 8447n 1 8448n 0)
.include benches/tester_hold.inc
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* references for the gain over the last 20 ns (70 periods) before the detector's read
bref_sin ref_sin 0 v=sin(2*3.14159265*3.5e9*(time - 8.445u))
bref_cos ref_cos 0 v=cos(2*3.14159265*3.5e9*(time - 8.445u))
bout_sin out_sin 0 v=(v(outp) - v(outn))*v(ref_sin)
bout_cos out_cos 0 v=(v(outp) - v(outn))*v(ref_cos)
bin_sin in_sin 0 v=v(rfin)*v(ref_sin)
bin_cos in_cos 0 v=v(rfin)*v(ref_cos)
btemp die_temp 0 v=temper

* 3.5 GHz is 3.5 periods a nanosecond, so steps on the whole-ns grid of the
* clock's corners can land on the tone's zero crossings only and miss it. These
* corners put time points on its first peaks.
vguard guard 0 pwl(0 0 8445.0714n 0 8445.2143n 1 8445.3571n 0 8445.5n 1)
rguard guard 0 1k

* Trapezoidal integration keeps the tone's amplitude, where gear damps it by
* about 0.1 dB at this step and the detector's square law doubles that. With
* the tone off the clock edges set the time steps, so the maximum step is long.
.option method=trap
.tran 1n 8.566u 0 10n

.control
* XSPICE parts lower trtol to 1 for the whole circuit; keep ngspice's 7
set xtrtol=7
save vdd atb valid vsupply#branch out_sin out_cos in_sin in_cos die_temp xlna.rep_out xlna.det_out xlna.mon_cg xlna.mon_cs xlna.mon_buf xlna.mon_bias
run

* bus held by nothing while reset holds ten low
meas tran atb_ten_low find v(atb) at=85n

* first passes, tone off: atb, the net it should carry and valid at each read
meas tran atb_replica_first find v(atb) at=1550n
meas tran net_replica_first find v(xlna.rep_out) at=1550n
meas tran valid_replica_first find v(valid) at=1550n
meas tran atb_detector_first find v(atb) at=2200n
meas tran net_detector_first find v(xlna.det_out) at=2200n
meas tran valid_detector_first find v(valid) at=2200n
meas tran atb_cs_monitor_first find v(atb) at=2850n
meas tran net_cs_monitor_first find v(xlna.mon_cs) at=2850n
meas tran valid_cs_monitor_first find v(valid) at=2850n
meas tran atb_buffer_monitor_first find v(atb) at=3500n
meas tran net_buffer_monitor_first find v(xlna.mon_buf) at=3500n
meas tran valid_buffer_monitor_first find v(valid) at=3500n
meas tran atb_bias_monitor_first find v(atb) at=4150n
meas tran net_bias_monitor_first find v(xlna.mon_bias) at=4150n
meas tran valid_bias_monitor_first find v(valid) at=4150n
meas tran atb_cg_monitor_first find v(atb) at=6000n
meas tran net_cg_monitor_first find v(xlna.mon_cg) at=6000n
meas tran valid_cg_monitor_first find v(valid) at=6000n

* the pair with the tone off and on
meas tran atb_replica_off find v(atb) at=7090n
meas tran valid_replica_off find v(valid) at=7090n
meas tran atb_detector_off find v(atb) at=7265n
meas tran valid_detector_off find v(valid) at=7265n
meas tran atb_replica_on find v(atb) at=8390n
meas tran valid_replica_on find v(valid) at=8390n
meas tran atb_detector_on find v(atb) at=8565n
meas tran valid_detector_on find v(valid) at=8565n

meas tran out_s integ v(out_sin) from=8545n to=8565n
meas tran out_c integ v(out_cos) from=8545n to=8565n
meas tran in_s integ v(in_sin) from=8545n to=8565n
meas tran in_c integ v(in_cos) from=8545n to=8565n
let gain_db = 20*log10(sqrt(out_s^2 + out_c^2)/sqrt(in_s^2 + in_c^2))
let port_mv = 1000*sqrt(in_s^2 + in_c^2)*2/20e-9
let source_dbm = -30
meas tran supply_a avg i(vsupply) from=8545n to=8565n
meas tran vdd_read find v(vdd) at=8390n
meas tran temp_read find v(die_temp) at=8390n
let power_mw = -1000*supply_a*vdd_read
print gain_db
print port_mv
print source_dbm
print power_mw
.endc
.end
