shaper design bench
* ------------------------------------------------------------------------------
* shaper_design.sp  shaper pulse, levels, current and output noise
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/shaper.spice

.param vdd=1.2

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* The operating point and the noise are taken awake. At 0 s IN drops by 0.5 V
* and SRST closes, then IN rises back while SRST is high, as the CSA output
* does at wake-up. SRST opens at 2 us. A second SRST pulse with IN still shows
* the injection step alone. A 1 fC step (4.35 mV) and a 0.1 fC step follow.
vdd     vdd   0     {vdd}
vsrst   srst  0     dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0)
vin     src   0     dc 0.6 ac 1 pwl(0 0.1 0.2u 0.1 1.2u 0.6 16u 0.6 16.02u 0.60435 32u 0.60435 32.02u 0.604785)
rsrc    src   in    2k noisy=0
iish    0     ish   dc 1u
vref    vref  0     dc 0.58

* ------------------------------------------------------------------------------
* Shaper
* ------------------------------------------------------------------------------

xshaper in out srst ish vref vdd 0 shaper

.options method=gear reltol=1e-4

.control
set num_threads=1
noise v(out) vin dec 20 1 1g
setplot noise2
let output_noise_mv = 1e3*onoise_total
print output_noise_mv
setplot const

save v(out) v(xshaper.diff) vdd#branch
tran 5n 44u 0 10n

meas tran restore avg v(xshaper.diff) from=1.9u to=1.99u
meas tran rest    avg v(xshaper.diff) from=14u  to=15.9u
meas tran base1   avg v(out) from=14u    to=15.9u
meas tran top1    max v(out) from=16u    to=26u
meas tran when1   when v(out)=top1-10u rise=1 from=16u to=26u
meas tran base2   avg v(out) from=30u    to=31.9u
meas tran top2    max v(out) from=32u    to=42u
meas tran high0   max v(out) from=8u     to=15.9u
meas tran low0    min v(out) from=8u     to=15.9u
meas tran supply  avg i(vdd) from=14u    to=15.9u

let peak_mv           = 1e3*(top1 - base1)
let peak_time_us      = 1e6*(when1 - 16.01u)
let out_dc_v          = base1
let shaper_current_ua = -1e6*supply
let linearity_ratio   = ((top2 - base2)/0.435)/((top1 - base1)/4.35)
let rise              = abs(high0 - base1)
let fall              = abs(low0 - base1)
let srst_step_mv      = 1e3*(rise + fall + abs(rise - fall))/2
let restore_error_mv  = 1e3*(restore - rest)
print peak_mv
print peak_time_us
print out_dc_v
print shaper_current_ua
print linearity_ratio
print srst_step_mv
print restore_error_mv

.endc

.end
