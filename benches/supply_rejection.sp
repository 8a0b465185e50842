decayshaper supply rejection: input charge equivalent to VDD ripple
* ------------------------------------------------------------------------------
* supply_rejection.sp  VDD ripple referred to the input
* ------------------------------------------------------------------------------
* The ripple's output amplitude is divided by the 1 fC pulse height, which
* gives the charge whose pulse is as large as the ripple. The PD and SRST
* buffers hang on the same supply, as in the channel.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/decayshaper_analog.spice

.param vdd=1.2
.param charge=1f t_charge=1u edge=1n width=20n
.param vdd_share=0

* supply with ripple, control pins through kit buffers
vsupply  vdd 0 dc {vdd} ac 1
vlow     low 0 0
xbuf_pd  pd   low vdd 0 sg13g2_buf_1
xbuf_sr  srst low vdd 0 sg13g2_buf_1

* detector and load
* vdd_share is the part of the detector capacitance returned to VDD instead
* of VSS, to show how much of the ripple enters through the detector.
cdet   in 0   {5p*(1 - vdd_share) + 1e-18}
cdetv  in vdd {5p*vdd_share + 1e-18}
idet   in 0 pulse(0 {charge/width} {t_charge} {edge} {edge} {width-edge} 1)
xdut   in out pd srst vdd 0 decayshaper_analog
cload  out 0 2p

.control
save out

* 1 fC height
tran 2n 3.6u
meas tran base avg v(out) from=0.5u to=0.99u
meas tran top max v(out) from=1u to=3.6u
let height_mv_fc = (top - base)*1e3
set height = $&height_mv_fc
print height_mv_fc

* ripple gain, then fC and electrons per mV of ripple
ac dec 20 10k 10meg
let ripple = mag(v(out))
meas ac ripple_100k find ripple at=100k
meas ac ripple_1meg  find ripple at=1meg
let supply_charge_100k_fc_mv = ripple_100k/$height
let supply_charge_1meg_fc_mv = ripple_1meg/$height
let supply_charge_100k_e_mv = supply_charge_100k_fc_mv*1e-15/1.602176634e-19
let supply_charge_1meg_e_mv = supply_charge_1meg_fc_mv*1e-15/1.602176634e-19
print supply_charge_100k_e_mv
print supply_charge_1meg_e_mv
.endc

.end
