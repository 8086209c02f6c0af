* Whole LNA in transient: -30 dBm at 3.5 GHz, test bus stepped by the test sequencer in Icarus through d_cosim
.include spice/lna.spice
.include benches/klu.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param precharge=0

vsupply vdd 0 {vdd}

* tone of -30 dBm available (20 mV open-circuit peak) from 9.53 us on
vtone source 0 dc 0 sin(0 20m 3.5e9 9.53u)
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
* edges. Reset is held through power-up until 125 ns. The three scan loads,
* bit 0 (mask bit 0) first and the run bit last:
*   175 ns   0x443f  all six sources, settle 16, tone off
*   7275 ns  0x4003  replica and detector, settle 0, tone off
*   8575 ns  0x4003  replica and detector, settle 0, tone on 60 ns before the replica's read
* In the first pass atb is read at the rising clock edge that ends the third
* valid cycle, 19 cycles (950 ns) after the select rises, because the CG
* monitor needs about 1 us. In the pairs the replica is read 190 ns after its
* select (late in its last valid cycle) and the detector 75 ns after its own
* (in its second), so that the tone, which starts 60 ns before the replica's
* read, is on for 195 ns. Reading both at their third valid cycle kept the
* tone on for 310 ns and took 18 CPU minutes at typical instead of 13. The
* off and on pairs are read at the same points, so the switch kick cancels.
vclk clk_drive 0 pulse(0 {vdd} 50n 1n 1n 24n 50n)
vrst_n rst_n_drive 0 pwl(0 0 125n 0 126n {vdd})
vscan_en scan_en_drive 0 pwl(0n 0 175n 0 176n {vdd} 925n {vdd} 926n 0 7275n 0 7276n {vdd} 8025n {vdd} 8026n 0 8575n 0 8576n {vdd} 9325n {vdd} 9326n 0)
vscan_in scan_in_drive 0 pwl(0n 0 175n 0 176n {vdd} 475n {vdd} 476n 0 675n 0 676n {vdd} 725n {vdd} 726n 0 875n 0 876n {vdd} 925n {vdd} 926n 0 7275n 0 7276n {vdd} 7375n {vdd} 7376n 0 7975n 0 7976n {vdd} 8025n {vdd} 8026n 0 8575n 0 8576n {vdd} 8675n {vdd} 8676n 0 9275n 0 9276n {vdd} 9325n {vdd} 9326n 0)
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
* to {precharge} volts in the first pass and to the held tone-off readings in
* the pairs
catb atb 0 2p
vprecharge_on precharge_on 0 pwl(0n 0 992n 0 993n 1 997n 1 998n 0 2042n 0 2043n 1 2047n 1 2048n 0 3092n 0 3093n 1 3097n 1 3098n 0 4142n 0 4143n 1 4147n 1 4148n 0 5192n 0 5193n 1 5197n 1 5198n 0 6242n 0 6243n 1 6247n 1 6248n 0)
vprecharge_level precharge_level 0 {precharge}
sprecharge atb precharge_level precharge_on 0 tester_switch
vsample_rep sample_rep 0 pwl(0 0 1955n 0 1956n 1 1975n 1 1976n 0)
vsample_det sample_det 0 pwl(0 0 3005n 0 3006n 1 3025n 1 3026n 0)
vprecharge_rep precharge_rep 0 pwl(0 0 8092n 0 8093n 1 8097n 1 8098n 0 9392n 0 9393n 1 9397n 1 9398n 0)
vprecharge_det precharge_det 0 pwl(0 0 8342n 0 8343n 1 8347n 1 8348n 0 9642n 0 9643n 1 9647n 1 9648n 0)
.include benches/tester_hold.inc
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* references for the gain over one 70 ns window, 245 periods
bref_sin ref_sin 0 v=sin(2*3.14159265*3.5e9*(time - 9.53u))
bref_cos ref_cos 0 v=cos(2*3.14159265*3.5e9*(time - 9.53u))
bout_sin out_sin 0 v=(v(outp) - v(outn))*v(ref_sin)
bout_cos out_cos 0 v=(v(outp) - v(outn))*v(ref_cos)
bin_sin in_sin 0 v=v(rfin)*v(ref_sin)
bin_cos in_cos 0 v=v(rfin)*v(ref_cos)
btemp die_temp 0 v=temper

* Trapezoidal integration keeps the tone's amplitude, where gear damps it by
* about 0.1 dB at this step and the detector's square law doubles that. With
* the tone off the clock edges set the time steps, so the maximum step is long.
.option method=trap
.tran 1n 9.726u 0 10n

.control
* XSPICE parts lower trtol to 1 for the whole circuit; keep ngspice's 7
set xtrtol=7
save vdd atb vsupply#branch out_sin out_cos in_sin in_cos die_temp
run

* bus held by nothing while reset holds ten low
meas tran atb_ten_low find v(atb) at=85n

* tone off, settled reads of the first pass
meas tran atb_replica_settled find v(atb) at=1950n
meas tran atb_detector_settled find v(atb) at=3000n
meas tran atb_cg_monitor find v(atb) at=4050n
meas tran atb_cs_monitor find v(atb) at=5100n
meas tran atb_buffer_monitor find v(atb) at=6150n
meas tran atb_bias_monitor find v(atb) at=7200n

* the pair with the tone off and on
meas tran atb_replica_off find v(atb) at=8290n
meas tran atb_detector_off find v(atb) at=8425n
meas tran atb_replica_on find v(atb) at=9590n
meas tran atb_detector_on find v(atb) at=9725n

meas tran out_s integ v(out_sin) from=9655n to=9725n
meas tran out_c integ v(out_cos) from=9655n to=9725n
meas tran in_s integ v(in_sin) from=9655n to=9725n
meas tran in_c integ v(in_cos) from=9655n to=9725n
let gain_db = 20*log10(sqrt(out_s^2 + out_c^2)/sqrt(in_s^2 + in_c^2))
let port_mv = 1000*sqrt(in_s^2 + in_c^2)*2/70e-9
let source_dbm = -30
meas tran supply_a avg i(vsupply) from=9646n to=9725n
meas tran vdd_read find v(vdd) at=9590n
meas tran temp_read find v(die_temp) at=9590n
let power_mw = -1000*supply_a*vdd_read
print gain_db
print port_mv
print source_dbm
print power_mw
.endc
.end
