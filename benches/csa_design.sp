csa design bench, wake-up and 1 fC electron pulse at 5 pF
* ------------------------------------------------------------------------------
* csa_design.sp  charge step, decay and operating point of the csa
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/bias.spice
.include ../circuits/csa.spice

.param vdd   = 1.2
.param cdet  = 5p
.param qin   = 1f
.param tq    = 60u
.param twake = 0.5u
.param trel  = {twake + 2u}
.param hold  = 1
.csparam tq    = {tq}
.csparam twake = {twake}
.csparam trel  = {trel}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdd    VDD     0       {vdd}
vcsa    VDD     VDDCSA  0
vvss    VSS     0       0
vlow    LOW     VSS     0
vsrstin SRSTIN  VSS     pwl(0 {vdd*hold} {trel} {vdd*hold} {trel+1n} 0)
vpdin   PDIN    VSS     pwl(0 {vdd} {twake} {vdd} {twake+1n} 0)
xbuf_pd PD      LOW     VDD VSS  sg13g2_buf_1
xbuf_sr SRST    SRSTIN  VDD VSS  sg13g2_buf_1
xbuf_pw PDW     PDIN    VDD VSS  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Bias block
* ------------------------------------------------------------------------------
* SRST is released at trel with the bias already settled, so the output step
* at trel comes from the filter bypass and the reset switch alone.

xref    PD ICSAN ICSAP IRST IRSTB ISH ISF VREF VDD VSS  bias
xish    ISH     ISH     VSS VSS  sg13_lv_nmos w=20u l=2u
xisf    ISF     ISF     VSS VSS  sg13_lv_nmos w=4u l=1u
xw_icsan ICSAN  VSS     cparasitic c=10f
xw_icsap ICSAP  VSS     cparasitic c=10f
xw_irst  IRST   VSS     cparasitic c=10f

* ------------------------------------------------------------------------------
* Detector and charge
* ------------------------------------------------------------------------------
* Electron charge leaves IN as a positive current, so OUT rises.

cdet    IN      VSS     {cdet}
iq      IN      VSS     pulse(0 {qin/20n} {tq} 1n 1n 19n 1)

* ------------------------------------------------------------------------------
* Shaper input load
* ------------------------------------------------------------------------------

xcd     OUT     VIRTUAL cap_cmim w=28.3u l=28.3u
vvirt   VIRTUAL VSS     0.55
xw_load OUT     VSS     cparasitic c=10f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xcsa    IN OUT SRST ICSAN ICSAP IRST IRSTB VDDCSA VSS  csa

* ------------------------------------------------------------------------------
* Wake-up copy
* ------------------------------------------------------------------------------
* The second csa has its own bias block, which holds PD high through the
* operating point and releases it at twake. Its SRST opens with the first
* copy's, so the first copy gives the settled levels that it must reach.

xrefw   PDW ICSANW ICSAPW IRSTW IRSTBW ISHW ISFW VREFW VDD VSS  bias
xishw   ISHW    ISHW    VSS VSS  sg13_lv_nmos w=20u l=2u
xisfw   ISFW    ISFW    VSS VSS  sg13_lv_nmos w=4u l=1u
xw_icsanw ICSANW VSS    cparasitic c=10f
xw_icsapw ICSAPW VSS    cparasitic c=10f
xw_irstw  IRSTW  VSS    cparasitic c=10f
cdetw   INW     VSS     {cdet}
xcdw    OUTW    VIRTUALW cap_cmim w=28.3u l=28.3u
vvirtw  VIRTUALW VSS    0.55
xw_loadw OUTW   VSS     cparasitic c=10f
vcsaw   VDD     VDDCSAW 0
xcsaw   INW OUTW SRST ICSANW ICSAPW IRSTW IRSTBW VDDCSAW VSS  csa

.control
set num_threads=1
option method=gear reltol=1e-4
save v(in) v(out) v(xcsa.xamp.fold) i(vcsa) v(inw) v(outw) i(vcsaw)
save @n.xcsa.xfb.xrepl.nsg13_lv_nmos[ids] @n.xcsaw.xfb.xrepl.nsg13_lv_nmos[ids] v(irst) v(xcsa.vr)

* input gate current, positive out of the gate into IN
op
let gate_current = @n.xcsa.xamp.xcore.xinput.nsg13_lv_pmos[ige]

tran 5n 100u

* operating point
let t0 = tq - 0.5u
let tend = tq + 2u
let in_dc = -1e30
let out_dc = -1e30
let fold_dc = -1e30
let supply = -1e30
meas tran in_dc find v(in) at=$&t0
meas tran out_dc find v(out) at=$&t0
meas tran fold_dc find v(xcsa.xamp.fold) at=$&t0
meas tran supply avg i(vcsa) from=30u to=$&t0

* step at SRST release and what is left of it 38 us later
let tbefore = trel - 10n
let tafter = trel + 0.3u
let tlater = trel + 38u
let out_before = -1e30
let out_after = -1e30
let out_later = -1e30
meas tran out_before find v(out) at=$&tbefore
meas tran out_after find v(out) at=$&tafter
meas tran out_later find v(out) at=$&tlater

* wake-up against the awake copy
let in_miss = abs(v(inw) - v(in)) gt 0.1m
let out_miss = abs(v(outw) - v(out)) gt 1m
let before_release = time lt trel
let in_last = vecmax(in_miss*before_release*time)
let out_last = vecmax(out_miss*before_release*time)
let in_wake_before = -1e30
let in_awake_before = -1e30
let replica_wake = -1e30
let replica_final = -1e30
let out_wake_later = -1e30
let tpd = twake - 50n
let pd_supply = -1e30
meas tran pd_supply avg i(vcsaw) from=50n to=$&tpd
meas tran in_wake_before find v(inw) at=$&tbefore
meas tran in_awake_before find v(in) at=$&tbefore
meas tran replica_wake find @n.xcsaw.xfb.xrepl.nsg13_lv_nmos[ids] at=$&tbefore
meas tran replica_final find @n.xcsa.xfb.xrepl.nsg13_lv_nmos[ids] at=$&t0
meas tran out_wake_later find v(outw) at=$&t0

* step and decay
let peak = -1e30
meas tran peak max v(out) from=$&tq to=$&tend
let level50 = out_dc + 0.5*(peak - out_dc)
let level20 = out_dc + 0.2*(peak - out_dc)
let t50 = -1e30
let t20 = -1e30
meas tran t50 when v(out)=$&level50 fall=1 td=$&tq
meas tran t20 when v(out)=$&level20 fall=1 td=$&tq

* figures
if in_dc > -1e29
  echo "in_dc_v = $&in_dc"
end
if out_dc > -1e29
  echo "out_dc_v = $&out_dc"
end
if fold_dc > -1e29
  echo "fold_dc_v = $&fold_dc"
end
if supply > -1e29
  let csa_current = supply*1e3
  echo "csa_current_ma = $&csa_current"
end
if peak > -1e29
  let step = (peak - out_dc)*1e3
  echo "csa_step_mv = $&step"
end
if length(op1.gate_current) > 0
  let gate_pa = op1.gate_current*1e12
  echo "input_gate_current_pa = $&gate_pa"
end
if out_after > -1e29
  if out_before > -1e29
    let release_step = (out_after - out_before)*1e3
    echo "release_step_mv = $&release_step"
  end
end
if out_later > -1e29
  if out_dc > -1e29
    let release_residue = (out_later - out_dc)*1e3
    echo "release_residue_mv = $&release_residue"
  end
end
if pd_supply > -1e29
  let pd_current_na = pd_supply*1e9
  echo "pd_current_na = $&pd_current_na"
end
if in_last > 0
  let wake_in_us = (in_last - twake)*1e6
  echo "wake_in_us = $&wake_in_us"
end
if out_last > 0
  let wake_out_us = (out_last - twake)*1e6
  echo "wake_out_us = $&wake_out_us"
end
if in_wake_before > -1e29
  if in_awake_before > -1e29
    let wake_in_error_mv = (in_wake_before - in_awake_before)*1e3
    echo "wake_in_error_mv = $&wake_in_error_mv"
  end
end
if replica_wake > -1e29
  if replica_final > -1e29
    let replica_error_pct = (replica_wake/replica_final - 1)*100
    echo "replica_error_pct = $&replica_error_pct"
  end
end
if out_wake_later > -1e29
  if out_dc > -1e29
    let wake_out_residue_mv = (out_wake_later - out_dc)*1e3
    echo "wake_out_residue_mv = $&wake_out_residue_mv"
  end
end
if t20 > -1e29
  if t50 > -1e29
    let tau_f = (t20 - t50)/ln(2.5)*1e6
    echo "tau_f_us = $&tau_f"
  end
end

* awake operating point
* IRST settles over hundreds of us after SRST opens, so the reset pair is
* judged here, with SRST low from the start, and not from the transient.
alterparam hold=0
reset
op
let replica_vgs_mv = (v(irst) - v(xcsa.vr))*1e3
let replica_current_na = @n.xcsa.xfb.xrepl.nsg13_lv_nmos[ids]*1e9
let reset_vds_mv = (v(in) - v(out))*1e3
print replica_vgs_mv replica_current_na reset_vds_mv
.endc
.end
