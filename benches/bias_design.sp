bias design bench, currents and VREF against supply
* ------------------------------------------------------------------------------
* bias_design.sp  reference currents and VREF against supply
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice

.param vdd=1.2

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vsupply vdd  0    {vdd}
vpd     pd   0    0
vrstsrc rsts 0    0.6

xbias   pd icsan icsap irst irstb ish isf vref vdd 0  bias

* ------------------------------------------------------------------------------
* Stand-in loads
* ------------------------------------------------------------------------------

vmcsan  icsan lcsan 0
vmcsap  lcsap icsap 0
vmsh    ish   lsh   0
vmsf    isf   lsf   0
vmrst   irst  lrst  0

xlcsan  lcsan lcsan 0    0    sg13_lv_nmos w=3u  l=1u
xlcsap  lcsap lcsap vdd  vdd  sg13_lv_pmos w=20u l=2u
xlshc   lsh   lsh   lshu 0    sg13_lv_nmos w=20u l=0.5u
xlsh    lshu  lshu  0    0    sg13_lv_nmos w=20u l=2u
xlsf    lsf   lsf   0    0    sg13_lv_nmos w=4u  l=1u
xlrst   lrst  lrst  rsts 0    sg13_lv_nmos w=1u  l=1u

* ------------------------------------------------------------------------------
* Supply sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
save i(vmcsan) i(vmcsap) i(vmsh) i(vmsf) i(vmrst) v(vref) i(vsupply)
dc vsupply 1.08 1.32 0.12
let i_unit_ua  = i(vmsh)*1e6
let icsan_ua   = i(vmcsan)*1e6
let icsap_ua   = i(vmcsap)*1e6
let isf_ua     = i(vmsf)*1e6
let irst_na    = i(vmrst)*1e9
let bias_ua    = -i(vsupply)*1e6 - icsan_ua
set width=250
print i_unit_ua icsan_ua icsap_ua isf_ua irst_na vref bias_ua
.endc

.end
