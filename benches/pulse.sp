decayshaper pulse: gain, peaking time and linearity, 0.1 to 1 fC
* ------------------------------------------------------------------------------
* pulse.sp  awake channel, one transient per charge
* ------------------------------------------------------------------------------
* Each charge gets its own transient from the settled operating point, so a
* pulse never rides on the tail of the one before.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/decayshaper_analog.spice

.param vdd=1.2
.param charge=1f t_charge=1u edge=1n width=20n

* supply and control pins through kit buffers
vsupply  vdd 0 {vdd}
vlow     low 0 0
xbuf_pd  pd   low vdd 0 sg13g2_buf_1
xbuf_sr  srst low vdd 0 sg13g2_buf_1

* detector and load
cdet   in 0 5p
idet   in 0 pulse(0 {charge/width} {t_charge} {edge} {edge} {width-edge} 1)
xdut   in out pd srst vdd 0 decayshaper_analog
cload  out 0 2p

.include pulse_measure.inc


.end
