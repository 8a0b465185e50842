shaper design bench
* ------------------------------------------------------------------------------
* shaper_design.sp  shaper pulse, levels, noise and wake-up
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/bias.spice
.include ../circuits/shaper.spice

.param vdd=1.2
.param t_release=2u t_open=4u

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* The operating point and the noise are taken awake. At 0 s IN drops by 0.5 V
* and SRST closes, then IN rises back while SRST is high, as the CSA output
* does at wake-up. SRST opens at 2 us. A second SRST pulse with IN still shows
* the injection step alone. A 1 fC step (4.35 mV) and a 0.1 fC step follow.
vdd     vdd   0     {vdd}
vshaper supply 0    {vdd}
vsrst   srst  0     dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0)
vin     src   0     dc 0.6 ac 1 pwl(0 0.1 0.2u 0.1 1.2u 0.6 16u 0.6 16.02u 0.60435 32u 0.60435 32.02u 0.604785)
rsrc    src   in    2k noisy=0
iish    0     ish   dc 1u
vref    vref  0     dc 0.58

* ------------------------------------------------------------------------------
* Shaper
* ------------------------------------------------------------------------------

xshaper in out srst ish vref supply 0 shaper

* ------------------------------------------------------------------------------
* Wake-up from the bias block
* ------------------------------------------------------------------------------

* The woken copy starts in power-down, PD falls at 2 us and SRST opens 2 us
* later, as the sequencer does. The awake copy beside it gives the settled
* baseline. Both see 1 fC at 41 us, and the woken IN rises from 0.1 V while
* SRST is high.
vlow       low         0           0
vpd_wake   pd_source   0           pwl(0 {vdd} {t_release} {vdd} {t_release+1n} 0)
vsr_wake   sr_source   0           pwl(0 {vdd} {t_open} {vdd} {t_open+1n} 0)
xbuf_pd    pd_wake     pd_source   vdd 0 sg13g2_buf_1
xbuf_sr    srst_wake   sr_source   vdd 0 sg13g2_buf_1
xbuf_pda   pd_awake    low         vdd 0 sg13g2_buf_1
xbuf_sra   srst_awake  low         vdd 0 sg13g2_buf_1
vin_wake   src_wake    0           pwl(0 0.1 2.5u 0.1 3.5u 0.6 41u 0.6 41.02u 0.60435)
vin_awake  src_awake   0           pwl(0 0.6 41u 0.6 41.02u 0.60435)
rsrc_wake  src_wake    in_wake     2k noisy=0
rsrc_awake src_awake   in_awake    2k noisy=0

xbias_wake pd_wake nw pw rw rwb ish_wake fw vref_wake vdd 0  bias
xbias_awake pd_awake na pa ra rab ish_awake fa vref_awake vdd 0  bias
xdn_wake    nw  nw  0   0   sg13_lv_nmos w=2u   l=1u
xdn_awake   na  na  0   0   sg13_lv_nmos w=2u   l=1u
xdp_wake    pw  pw  vdd vdd sg13_lv_pmos w=2u   l=1u
xdp_awake   pa  pa  vdd vdd sg13_lv_pmos w=2u   l=1u
xdr_wake    rw  rw  0   0   sg13_lv_nmos w=0.5u l=2u
xdr_awake   ra  ra  0   0   sg13_lv_nmos w=0.5u l=2u
xdf_wake    fw  fw  0   0   sg13_lv_nmos w=2u   l=1u
xdf_awake   fa  fa  0   0   sg13_lv_nmos w=2u   l=1u
xw_vref_wake  vref_wake  0 cparasitic c=15f
xw_vref_awake vref_awake 0 cparasitic c=15f

xwake   in_wake  out_wake  srst_wake  ish_wake  vref_wake  vdd 0 shaper
xawake  in_awake out_awake srst_awake ish_awake vref_awake vdd 0 shaper

.options method=gear reltol=1e-4

.control
set num_threads=1

* operating points of the awake copy: ids, vgs, vds, vdsat, gm and gds of
* the differentiator's amplifier, then the integrators' capacitors and inputs
op
echo "ota xin1    $&@n.xawake.xdiff.xamp.xin1.nsg13_lv_nmos[ids] $&@n.xawake.xdiff.xamp.xin1.nsg13_lv_nmos[vgs] $&@n.xawake.xdiff.xamp.xin1.nsg13_lv_nmos[vds] $&@n.xawake.xdiff.xamp.xin1.nsg13_lv_nmos[vdss] $&@n.xawake.xdiff.xamp.xin1.nsg13_lv_nmos[gm] $&@n.xawake.xdiff.xamp.xin1.nsg13_lv_nmos[gds]"
echo "ota xin2    $&@n.xawake.xdiff.xamp.xin2.nsg13_lv_nmos[ids] $&@n.xawake.xdiff.xamp.xin2.nsg13_lv_nmos[vgs] $&@n.xawake.xdiff.xamp.xin2.nsg13_lv_nmos[vds] $&@n.xawake.xdiff.xamp.xin2.nsg13_lv_nmos[vdss] $&@n.xawake.xdiff.xamp.xin2.nsg13_lv_nmos[gm] $&@n.xawake.xdiff.xamp.xin2.nsg13_lv_nmos[gds]"
echo "ota xload1  $&@n.xawake.xdiff.xamp.xload1.nsg13_lv_pmos[ids] $&@n.xawake.xdiff.xamp.xload1.nsg13_lv_pmos[vgs] $&@n.xawake.xdiff.xamp.xload1.nsg13_lv_pmos[vds] $&@n.xawake.xdiff.xamp.xload1.nsg13_lv_pmos[vdss] $&@n.xawake.xdiff.xamp.xload1.nsg13_lv_pmos[gm] $&@n.xawake.xdiff.xamp.xload1.nsg13_lv_pmos[gds]"
echo "ota xload2  $&@n.xawake.xdiff.xamp.xload2.nsg13_lv_pmos[ids] $&@n.xawake.xdiff.xamp.xload2.nsg13_lv_pmos[vgs] $&@n.xawake.xdiff.xamp.xload2.nsg13_lv_pmos[vds] $&@n.xawake.xdiff.xamp.xload2.nsg13_lv_pmos[vdss] $&@n.xawake.xdiff.xamp.xload2.nsg13_lv_pmos[gm] $&@n.xawake.xdiff.xamp.xload2.nsg13_lv_pmos[gds]"
echo "ota xdrive  $&@n.xawake.xdiff.xamp.xdrive.nsg13_lv_pmos[ids] $&@n.xawake.xdiff.xamp.xdrive.nsg13_lv_pmos[vgs] $&@n.xawake.xdiff.xamp.xdrive.nsg13_lv_pmos[vds] $&@n.xawake.xdiff.xamp.xdrive.nsg13_lv_pmos[vdss] $&@n.xawake.xdiff.xamp.xdrive.nsg13_lv_pmos[gm] $&@n.xawake.xdiff.xamp.xdrive.nsg13_lv_pmos[gds]"
echo "ota xsink   $&@n.xawake.xdiff.xamp.xsink.nsg13_lv_nmos[ids] $&@n.xawake.xdiff.xamp.xsink.nsg13_lv_nmos[vgs] $&@n.xawake.xdiff.xamp.xsink.nsg13_lv_nmos[vds] $&@n.xawake.xdiff.xamp.xsink.nsg13_lv_nmos[vdss] $&@n.xawake.xdiff.xamp.xsink.nsg13_lv_nmos[gm] $&@n.xawake.xdiff.xamp.xsink.nsg13_lv_nmos[gds]"
echo "ota xcasc1  $&@n.xawake.xdiff.xamp.xcasc1.nsg13_lv_nmos[ids] $&@n.xawake.xdiff.xamp.xcasc1.nsg13_lv_nmos[vgs] $&@n.xawake.xdiff.xamp.xcasc1.nsg13_lv_nmos[vds] $&@n.xawake.xdiff.xamp.xcasc1.nsg13_lv_nmos[vdss] $&@n.xawake.xdiff.xamp.xcasc1.nsg13_lv_nmos[gm] $&@n.xawake.xdiff.xamp.xcasc1.nsg13_lv_nmos[gds]"
echo "cap xint1 $&@n.xawake.xint1.xcint.nsg13_lv_nmos[cgg] $&@n.xawake.xint1.xcint.nsg13_lv_nmos[vgs]"
echo "gm xint1.xgmin $&@n.xawake.xint1.xgmin.xin1.nsg13_lv_nmos[ids] $&@n.xawake.xint1.xgmin.xin1.nsg13_lv_nmos[gm] $&@n.xawake.xint1.xgmin.xin1.nsg13_lv_nmos[vgs] $&@n.xawake.xint1.xgmin.xin1.nsg13_lv_nmos[vds]"
echo "gm xint1.xgmfb $&@n.xawake.xint1.xgmfb.xin1.nsg13_lv_nmos[ids] $&@n.xawake.xint1.xgmfb.xin1.nsg13_lv_nmos[gm] $&@n.xawake.xint1.xgmfb.xin1.nsg13_lv_nmos[vgs] $&@n.xawake.xint1.xgmfb.xin1.nsg13_lv_nmos[vds]"
echo "cap xint2 $&@n.xawake.xint2.xcint.nsg13_lv_nmos[cgg] $&@n.xawake.xint2.xcint.nsg13_lv_nmos[vgs]"
echo "gm xint2.xgmin $&@n.xawake.xint2.xgmin.xin1.nsg13_lv_nmos[ids] $&@n.xawake.xint2.xgmin.xin1.nsg13_lv_nmos[gm] $&@n.xawake.xint2.xgmin.xin1.nsg13_lv_nmos[vgs] $&@n.xawake.xint2.xgmin.xin1.nsg13_lv_nmos[vds]"
echo "gm xint2.xgmfb $&@n.xawake.xint2.xgmfb.xin1.nsg13_lv_nmos[ids] $&@n.xawake.xint2.xgmfb.xin1.nsg13_lv_nmos[gm] $&@n.xawake.xint2.xgmfb.xin1.nsg13_lv_nmos[vgs] $&@n.xawake.xint2.xgmfb.xin1.nsg13_lv_nmos[vds]"

noise v(out) vin dec 20 1 1g
setplot noise2
let output_noise_mv = 1e3*onoise_total
print output_noise_mv
setplot const

save v(out) v(xshaper.diff) vshaper#branch out_wake out_awake xawake.diff xawake.int1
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
meas tran supply  avg i(vshaper) from=14u to=15.9u

* baselines 38.5 us after SRST opens, as in the channel bench
meas tran base_wake  avg v(out_wake)  from=40.5u to=40.95u
meas tran base_awake avg v(out_awake) from=40.5u to=40.95u
meas tran top_wake   max v(out_wake)  from=41u   to=43.5u
meas tran top_awake  max v(out_awake) from=41u   to=43.5u
meas tran when_awake when v(out_awake)=top_awake-10u rise=1 from=41u to=43.5u

* stages of the awake copy
meas tran diff_base  avg v(xawake.diff) from=40.5u to=40.95u
meas tran diff_early find v(xawake.diff) at=41.2u
meas tran diff_late  find v(xawake.diff) at=41.7u
meas tran int1_base  avg v(xawake.int1) from=40.5u to=40.95u
meas tran int1_top   min v(xawake.int1) from=41u to=43.5u
meas tran int1_at    min_at v(xawake.int1) from=41u to=43.5u

let peak_mv           = 1e3*(top1 - base1)
let peak_time_us      = 1e6*(when1 - 16.01u)
let out_dc_v          = base1
let shaper_current_ua = -1e6*supply
let linearity_ratio   = ((top2 - base2)/0.435)/((top1 - base1)/4.35)
let rise              = abs(high0 - base1)
let fall              = abs(low0 - base1)
let srst_step_mv      = 1e3*(rise + fall + abs(rise - fall))/2
let restore_error_mv  = 1e3*(restore - rest)
let wake_baseline_mv  = 1e3*(base_wake - base_awake)
let wake_gain_pct     = 100*((top_wake - base_wake)/(top_awake - base_awake) - 1)
let awake_peak_mv     = 1e3*(top_awake - base_awake)
let awake_peak_us     = 1e6*(when_awake - 41.01u)
let diff_tau_us       = 0.5/ln((diff_early - diff_base)/(diff_late - diff_base))
let diff_mv           = 1e3*(diff_early - diff_base)
let int1_mv           = 1e3*(int1_top - int1_base)
let int1_time_us      = 1e6*(int1_at - 41.01u)
print peak_mv
print peak_time_us
print out_dc_v
print shaper_current_ua
print linearity_ratio
print srst_step_mv
print restore_error_mv
print wake_baseline_mv
print wake_gain_pct
print awake_peak_mv
print awake_peak_us
print diff_tau_us
print diff_mv
print int1_mv
print int1_time_us
.endc

.end
