decayshaper noise: ENC at 5 pF from .noise and a 1 fC pulse
* ------------------------------------------------------------------------------
* noise.sp  output noise and the pulse it is divided by
* ------------------------------------------------------------------------------
* The channel is not clocked while awake, so .noise is exact for it. The
* integrated output noise and every device's part go to noise_totals.txt, and
* the 1 fC pulse height to noise_signal.txt, for scripts/noise_figures.py.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/decayshaper_analog.spice

.param vdd=1.2
.param cdet=5p
.param charge=1f t_charge=1u edge=1n width=20n

* supply and control pins through kit buffers
vsupply  vdd 0 {vdd}
vlow     low 0 0
xbuf_pd  pd   low vdd 0 sg13g2_buf_1
xbuf_sr  srst low vdd 0 sg13g2_buf_1

* detector and load
cdet   in 0 {cdet}
idet   in 0 dc 0 ac 1 pulse(0 {charge/width} {t_charge} {edge} {edge} {width-edge} 1)
xdut   in out pd srst vdd 0 decayshaper_analog
cload  out 0 2p

.control
shell rm -f noise_totals.txt noise_signal.txt

* noise first, from the operating point, because a save list would leave
* the noise plot empty
noise v(out) idet dec 20 1 100meg 1
setplot noise2
print all > noise_totals.txt

save out
tran 2n 3.6u
meas tran base avg v(out) from=0.5u to=0.99u
meas tran top max v(out) from=1u to=3.6u
let signal_mv = (top - base)*1e3
echo "$&signal_mv" > noise_signal.txt
.endc

.end
