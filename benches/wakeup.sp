decayshaper wake-up: one channel awake, then woken from power-down
* ------------------------------------------------------------------------------
* wakeup.sp  wake-up error of one analog channel
* ------------------------------------------------------------------------------
* The same instance runs twice, so a mismatch sample is compared with itself.
* The first run is awake from the operating point, the second is woken from
* power-down, and both see 1 fC at 41 us.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/decayshaper_analog.spice

.param vdd=1.2
.param woken=0
.param charge=1f t_release=2u t_open=3.925u t_charge=41u edge=1n width=20n

* ------------------------------------------------------------------------------
* Supply and control pins
* ------------------------------------------------------------------------------
* SRST opens 1.925 us after PD falls, as the sequencer releases it.

vsupply  vdd     0 {vdd}
vpd      pd_src  0 pwl(0 {vdd*woken} {t_release} {vdd*woken} {t_release+edge} 0)
vsrst    srst_src 0 pwl(0 {vdd*woken} {t_open} {vdd*woken} {t_open+edge} 0)
xbuf_pd  pd      pd_src   vdd 0 sg13g2_buf_1
xbuf_sr  srst    srst_src vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Detector and load
* ------------------------------------------------------------------------------

cdet     in      0 5p
idet     in      0 pulse(0 {charge/width} {t_charge} {edge} {edge} {width-edge} 1)
xdut     in out pd srst vdd 0 decayshaper_analog
cload    out     0 2p

.control
set num_threads=1
save out

* awake
* A 20 ns step limit holds the peak to about 0.1%, where a free step grows
* to hundreds of ns in the quiet stretch before the charge. A failed measure
* keeps the -1e30 that precedes it, and each result is kept in a variable
* because the second transient opens a new plot.
tran 5n 43.5u 0 20n
let base = -1e30
let top = -1e30
meas tran base avg v(out) from=40.5u to=40.95u
meas tran top max v(out) from=41u to=43.5u
set base_awake = "$&base"
set top_awake = "$&top"

* woken from power-down
alterparam woken=1
reset
tran 5n 43.5u 0 20n
let base = -1e30
let top = -1e30
meas tran base avg v(out) from=40.5u to=40.95u
meas tran top max v(out) from=41u to=43.5u
set base_woken = "$&base"
set top_woken = "$&top"

* figures
if ($base_awake > -1e29) & ($base_woken > -1e29)
  let baseline_error_mv = abs($base_woken - $base_awake)*1e3
  print baseline_error_mv
  if ($top_awake > -1e29) & ($top_woken > -1e29)
    let peak_awake_mv = ($top_awake - $base_awake)*1e3
    let peak_woken_mv = ($top_woken - $base_woken)*1e3
    let gain_error_pct = abs(peak_woken_mv/peak_awake_mv - 1)*100
    print peak_awake_mv peak_woken_mv gain_error_pct
  end
end
.endc

.end
