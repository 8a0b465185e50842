decayshaper channel: wake-up, 1 fC pulse, power
* ------------------------------------------------------------------------------
* channel.sp  whole channel with its sequencer, wake-up to pulse
* ------------------------------------------------------------------------------
* Two channels run side by side in one transient. The first wakes up through
* its sequencer (PD released at 2 us) and sees 1 fC at 41 us, so its pulse peaks
* 40 us after the release. The second is the awake reference: PD and SRST low
* from the operating point on, the same charge at the same time. Its baseline
* and peak are the settled values that the first must reach.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/decayshaper.spice

.param vdd=1.2 dvdd=1.2
.param charge=1f t_release=2u t_charge=41u edge=1n width=20n

* ------------------------------------------------------------------------------
* Supplies through 1 ohm
* ------------------------------------------------------------------------------
vsupply   supply   0 {vdd}
rsupply   supply   vdd_a 1
vdsupply  dsupply  0 {dvdd}
rdsupply  dsupply  dvdd_a 1
vref_supply supply_ref 0 {vdd}
rref_supply supply_ref vdd_ref 1

* ------------------------------------------------------------------------------
* Channel under wake-up
* ------------------------------------------------------------------------------
* The operating point is taken in power-down, as after a long drift gap. PD
* drops for 1 ns at 200 ns so that the sequencer's flops, which clear on PD's
* rising edge in simulation, start from a defined state.
vpd    pd_src  0 pwl(0 {dvdd} 200n {dvdd} {200n+edge} 0 {201n+edge} 0 {201n+2*edge} {dvdd} {t_release} {dvdd} {t_release+edge} 0)
rpd    pd_src  pd 50
vclk   clk_src 0 pulse(0 {dvdd} 23n {edge} {edge} {50n-edge} 100n)
rclk   clk_src clk 50
cdet   in 0 5p
idet   in 0 pulse(0 {charge/width} {t_charge} {edge} {edge} {width-edge} 1)
xdut   in out pd clk ready vdd_a 0 dvdd_a 0 decayshaper
cload  out 0 2p
cready ready 0 10f

* ------------------------------------------------------------------------------
* Awake reference
* ------------------------------------------------------------------------------
vlow        low_src 0 0
xbuf_pd_ref pd_ref  low_src vdd_ref 0 sg13g2_buf_1
xbuf_sr_ref srst_ref low_src vdd_ref 0 sg13g2_buf_1
cdet_ref    in_ref 0 5p
idet_ref    in_ref 0 pulse(0 {charge/width} {t_charge} {edge} {edge} {width-edge} 1)
xref        in_ref out_ref pd_ref srst_ref vdd_ref 0 decayshaper_analog
cload_ref   out_ref 0 2p

.control
save out out_ref ready supply dsupply vsupply#branch vdsupply#branch xdut.srst xdut.xanalog.csa_out
save @n.xdut.xanalog.xcsa.xamp.xcore.xinput.nsg13_lv_pmos[ids]
tran 5n 44u

* power-down current after settling, both supplies
let supply_current = -(i(vsupply) + i(vdsupply))
let supply_power = -(i(vsupply)*v(supply) + i(vdsupply)*v(dsupply))
meas tran pd_current_a avg supply_current from=1.5u to=1.9u

* active power, awake and settled, before the charge
meas tran active_w avg supply_power from=35u to=40.5u

* SRST release, READY and baselines
meas tran srst_release when v(xdut.srst)=0.55 fall=1
meas tran ready_rise when v(ready)=0.55 rise=1
meas tran base_wake avg v(out) from=40.5u to=40.95u
meas tran base_ref avg v(out_ref) from=40.5u to=40.95u
meas tran top_wake max v(out) from=41u to=43.5u
meas tran top_ref max v(out_ref) from=41u to=43.5u

* input-device current when SRST opens, against its settled value
meas tran input_release find @n.xdut.xanalog.xcsa.xamp.xcore.xinput.nsg13_lv_pmos[ids] at=$&srst_release
meas tran input_settled avg @n.xdut.xanalog.xcsa.xamp.xcore.xinput.nsg13_lv_pmos[ids] from=39u to=40.5u

let pd_current_ua = pd_current_a*1e6
let active_mw = active_w*1e3
let srst_release_us = (srst_release - 2u)*1e6
let ready_rise_us = (ready_rise - 2u)*1e6
let peak_mv = (top_wake - base_wake)*1e3
let peak_ref_mv = (top_ref - base_ref)*1e3
let baseline_error_mv = abs(base_wake - base_ref)*1e3
let gain_error_pct = abs(peak_mv/peak_ref_mv - 1)*100
let out_baseline_v = base_ref
let input_release_ma = abs(input_release)*1e3
let input_release_error_pct = (input_release/input_settled - 1)*100
print pd_current_ua active_mw srst_release_us peak_mv peak_ref_mv baseline_error_mv gain_error_pct out_baseline_v
print input_release_ma input_release_error_pct ready_rise_us

* waveforms for the datasheet plot
wrdata channel_wave.txt out out_ref xdut.srst xdut.xanalog.csa_out
.endc

.end
