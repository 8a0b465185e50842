startup bench, reference settling after power-down release and supply ramp
* ------------------------------------------------------------------------------
* startup.sp  reference start-up and power-down current
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/bias.spice

.param vdd=1.2
.param ramp=0

* ------------------------------------------------------------------------------
* Supply and power-down
* ------------------------------------------------------------------------------

* ramp=0 holds the supply and pulses PD, ramp=1 ramps the supply with PD low.
vsupply vdd   0     pwl(0 {vdd*(1-ramp)} 10u {vdd})
vpdin   pdin  0     pwl(0 {vdd*(1-ramp)} 2u {vdd*(1-ramp)} 2.001u 0 60u 0 60.001u {vdd*(1-ramp)})
vrstsrc rsts  0     0.6
vrstout rsto  0     0.75

xbuffer pd pdin vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

vmvdd   vdd   vddb  0
xbias   pd icsan icsap irst irstb ish isf vref vddb 0  bias

* ------------------------------------------------------------------------------
* Stand-in loads
* ------------------------------------------------------------------------------

* Each load is the input device of the block it stands for, with the reset
* replica's source held at the CSA input level. IRST settling is timed on
* the reset transistor's own current, because the bias output is a current
* source that looks settled while its load node is still charging.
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
vmreset rsto  lrd   0
xlreset lrd   lrst  rsts 0    sg13_lv_nmos w=1u  l=1u

xw_lcsan lcsan 0 cparasitic c=10f
xw_lcsap lcsap 0 cparasitic c=10f
xw_lsh   lsh   0 cparasitic c=10f
xw_lsf   lsf   0 cparasitic c=10f
xw_lrst  lrst  0 cparasitic c=10f
xw_vref  vref  0 cparasitic c=15f

.option method=gear reltol=1e-4 abstol=1e-15

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* settle_us is the later of the two cases. The main outputs (ICSAN, ICSAP,
* ISH, which is one I_unit, ISF and VREF) and IRST are timed separately, and
* settle_fine_us (0.1%) is taken after PD release only.
.control
set num_threads=1
save i(vmcsan) i(vmcsap) i(vmsh) i(vmsf) i(vmrst) i(vmreset) i(vmvdd) v(vref) v(pd) v(vdd)

* PD release at 2 us
tran 5n 70u 0 10n
meas tran f1 find i(vmcsan) at=59u
meas tran f2 find i(vmcsap) at=59u
meas tran f3 find i(vmsh)   at=59u
meas tran f4 find i(vmsf)   at=59u
meas tran f5 find i(vmrst)  at=59u
meas tran f7 find i(vmreset) at=59u
meas tran f6 find v(vref)   at=59u
meas tran peak_a max i(vmsh) from=2u to=59u
meas tran supply_pd avg i(vmvdd) from=65u to=70u
let release_a = -1
meas tran release_a when v(pd)={vdd/2} fall=1

let ea = abs(i(vmcsan)/f1 - 1)
let eb = abs(i(vmcsap)/f2 - 1)
let ea = 0.5*(ea + eb + abs(ea - eb))
let eb = abs(i(vmsh)/f3 - 1)
let ea = 0.5*(ea + eb + abs(ea - eb))
let eb = abs(i(vmsf)/f4 - 1)
let ea = 0.5*(ea + eb + abs(ea - eb))
let eb = abs(v(vref)/f6 - 1)
let error_a = 0.5*(ea + eb + abs(ea - eb))
let error_rst_a = abs(i(vmreset)/f7 - 1)

let settle_a = -1
let fine_a = -1
let rst_a = -1
meas tran settle_a when error_a=0.01      cross=last from=2u to=59u
meas tran fine_a   when error_a=0.001     cross=last from=2u to=59u
meas tran rst_a    when error_rst_a=0.01  cross=last from=2u to=59u

* Supply ramp, timed from 9 us where the supply passes 90%
alterparam ramp=1
reset
tran 5n 70u 0 10n
meas tran g1 find i(vmcsan) at=68u
meas tran g2 find i(vmcsap) at=68u
meas tran g3 find i(vmsh)   at=68u
meas tran g4 find i(vmsf)   at=68u
meas tran g7 find i(vmreset) at=68u
meas tran g6 find v(vref)   at=68u
let start_b = 9u

let ea = abs(i(vmcsan)/g1 - 1)
let eb = abs(i(vmcsap)/g2 - 1)
let ea = 0.5*(ea + eb + abs(ea - eb))
let eb = abs(i(vmsh)/g3 - 1)
let ea = 0.5*(ea + eb + abs(ea - eb))
let eb = abs(i(vmsf)/g4 - 1)
let ea = 0.5*(ea + eb + abs(ea - eb))
let eb = abs(v(vref)/g6 - 1)
let error_b = 0.5*(ea + eb + abs(ea - eb))
let error_rst_b = abs(i(vmreset)/g7 - 1)

let settle_b = -1
let rst_b = -1
meas tran settle_b when error_b=0.01     cross=last from=0 to=68u
meas tran rst_b    when error_rst_b=0.01 cross=last from=0 to=68u

* Report
if tran1.release_a > 0
  if (tran1.settle_a > 0) & (settle_b > 0)
    let case_a = tran1.settle_a - tran1.release_a
    let case_b = settle_b - start_b
    let settle_us = 1e6*0.5*(case_a + case_b + abs(case_a - case_b))
    echo "settle_us = $&settle_us"
  end
  if (tran1.rst_a > 0) & (rst_b > 0)
    let case_a = tran1.rst_a - tran1.release_a
    let case_b = rst_b - start_b
    let irst_settle_us = 1e6*0.5*(case_a + case_b + abs(case_a - case_b))
    echo "irst_settle_us = $&irst_settle_us"
  end
  if tran1.fine_a > 0
    let settle_fine_us = 1e6*(tran1.fine_a - tran1.release_a)
    echo "settle_fine_us = $&settle_fine_us"
  end
end
let i_unit_ua = 1e6*tran1.f3
let overshoot_pct = 100*(tran1.peak_a/tran1.f3 - 1)
let irst_na = 1e9*tran1.f5
let vref_v = tran1.f6
let pd_current_ua = 1e6*tran1.supply_pd
echo "i_unit_ua = $&i_unit_ua"
echo "overshoot_pct = $&overshoot_pct"
echo "irst_na = $&irst_na"
echo "vref_v = $&vref_v"
echo "pd_current_ua = $&pd_current_ua"
.endc

.end
