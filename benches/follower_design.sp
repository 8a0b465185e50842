follower design bench, baseline, gain and pulse
* ------------------------------------------------------------------------------
* follower_design.sp  follower baseline, gain and pulse
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/bias.spice
.include ../circuits/follower.spice

.param vdd=1.2
.param amplitude=0.14

* ------------------------------------------------------------------------------
* Supply, bias and input
* ------------------------------------------------------------------------------

vsupply vdd  0    {vdd}
vpdin   pdin 0    pwl(0 0 16u 0 16.001u {vdd})
xbuffer pd   pdin vdd 0 sg13g2_buf_1
vmbias  vdd  vddb 0
xbias   pd icsan icsap irst irstb ish isf vref vddb 0  bias

xlcsan  icsan icsan 0    0    sg13_lv_nmos w=3u  l=1u
xlcsap  icsap icsap vdd  vdd  sg13_lv_pmos w=20u l=2u
xlshc   ish   ish   lshu 0    sg13_lv_nmos w=20u l=0.5u
xlsh    lshu  lshu  0    0    sg13_lv_nmos w=20u l=2u

* The shaper output is stood in for by VREF plus a CR-RC^2 pulse peaking at 1 us.
bpulse  pulse 0   v = v(vref) + {amplitude}*(time>10u ? pow((time-10u)/1u, 2)*exp(2-2*(time-10u)/1u) : 0)
vin     pulse in  dc 0 ac 1

vmfollow vdd vddf 0
xfollow in out isf vddf 0 follower
cload   out  0    2p

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(in) v(out) v(vref) i(vmfollow) i(vmbias) i(vin)

* Input capacitance, seen by the shaper's last integrator
op
ac lin 1 100k 100k
let follower_cin_ff = -imag(i(vin))/(2*pi*100k)*1e15
echo "follower_cin_ff = $&follower_cin_ff"

* Baseline and gain, then power-down from 16 us
tran 5n 30u 0 10n
meas tran out_dc find v(out) at=9.9u
meas tran in_dc  find v(in)  at=9.9u
meas tran out_peak max v(out) from=10u to=14u
meas tran in_peak  max v(in)  from=10u to=14u
meas tran follower_pd avg i(vmfollow) from=25u to=30u
meas tran bias_pd     avg i(vmbias)   from=25u to=30u
let gain = (out_peak - out_dc)/(in_peak - in_dc)
let follower_pd_ua = 1e6*follower_pd
let bias_pd_ua = 1e6*bias_pd
echo "follower_out_dc_v = $&out_dc"
echo "follower_in_dc_v = $&in_dc"
echo "follower_gain = $&gain"
echo "follower_pd_ua = $&follower_pd_ua"
echo "bias_pd_ua = $&bias_pd_ua"
.endc

.end
