csa design bench, 1 fC electron pulse at 5 pF
* ------------------------------------------------------------------------------
* csa_design.sp  charge step, decay and operating point of the csa
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/csa.spice

.param vdd   = 1.2
.param cdet  = 5p
.param qin   = 1f
.param irst  = 0.5n
.param tq    = 5u
.csparam tq = {tq}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdd    VDD     0       {vdd}
vcsa    VDD     VDDCSA  0
vvss    VSS     0       0
vsrst   SRST    VSS     0

* ------------------------------------------------------------------------------
* Bias currents, typical values
* ------------------------------------------------------------------------------

iicsan  VDD     ICSAN   10u
iicsap  ICSAP   VSS     5u
iirst   VDD     IRST    {irst}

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

xcsa    IN OUT SRST ICSAN ICSAP IRST VDDCSA VSS  csa

.control
set num_threads=1
option method=gear reltol=1e-4
save v(in) v(out) v(xcsa.xamp.fold) i(vcsa)

* input gate current, positive out of the gate into IN
op
let gate_current = @n.xcsa.xamp.xcore.xinput.nsg13_lv_pmos[ige]

tran 5n 80u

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
meas tran supply avg i(vcsa) from=1u to=$&t0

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
if t20 > -1e29
  if t50 > -1e29
    let tau_f = (t20 - t50)/ln(2.5)*1e6
    echo "tau_f_us = $&tau_f"
  end
end
.endc
.end
