csa_core bench: open-loop gain of the amplifier in the CSA's own boosters and bias
* ------------------------------------------------------------------------------
* core.sp  open-loop gain of the csa amplifier core
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/bias.spice
.include ../circuits/csa.spice

.param vdd  = 1.2
.param cdet = 5p

* ------------------------------------------------------------------------------
* Supplies and control pins
* ------------------------------------------------------------------------------

vvdd    VDD     0       {vdd}
vvss    VSS     0       0
vlow    LOW     VSS     0
xbuf_pd PD      LOW     VDD VSS  sg13g2_buf_1
xbuf_sr SRST    LOW     VDD VSS  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Reference and CSA blocks
* ------------------------------------------------------------------------------
* The core sits between its own boosters, bias mirrors, replica and feedback
* network. The charge loop is broken at the amplifier input by the probe, so
* the DC operating point is still set by the reset transistor.

xref    PD ICSAN ICSAP IRST ISH ISF VREF VDD VSS  bias
xish    ISH     ISH     VSS VSS  sg13_lv_nmos w=20u l=2u
xisf    ISF     ISF     VSS VSS  sg13_lv_nmos w=4u l=1u
xw_icsan ICSAN  VSS     cparasitic c=10f
xw_icsap ICSAP  VSS     cparasitic c=10f
xw_irst  IRST   VSS     cparasitic c=10f

xbias   ICSAN PB ICSAP NF PF NS SRST SRSTB VDD VSS  csa_bias
xamp    GATE OUT CG NF PF VDD VSS                   csa_amp
xrep    CG NF PF ICSAP VR VDD VSS                   csa_replica
xfb     IN OUT SRST SRSTB VR IRST NF NS VDD VSS     csa_feedback

* ------------------------------------------------------------------------------
* Tian probe and loads
* ------------------------------------------------------------------------------

vprobe  IN      GATE    dc 0 ac 0
iprobe  0       IN      dc 0 ac 0
cdet    IN      VSS     {cdet}
xcd     OUT     VIRT    cap_cmim w=28.3u l=28.3u
vvirt   VIRT    VSS     0.55
xw_out  OUT     VSS     cparasitic c=30f

.control
set num_threads=1
option method=gear reltol=1e-3

* Where the operating point falls back to a transient, the 30 us mirror
* filters must settle, so the fallback runs for 1 ms.
optran 1 1 1 0.1u 1m 10u
save v(in) v(gate) v(out) i(vprobe)

* voltage injection
alter vprobe acmag=1
ac dec 20 1 10g
set voltage = $curplot
let gain = v(out)/v(gate)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 10g
set current = $curplot

* Tian loop gain, positive at DC for negative feedback
let loop = -1/(1 - 1/(2*({$voltage}.i(vprobe)*{$current}.v(in) - {$voltage}.v(in)*{$current}.i(vprobe)) + {$voltage}.v(in) + {$current}.i(vprobe)))

* figures at 10 Hz
let open_loop_gain_db = db({$voltage}.gain[20])
let loop_gain_db = db(loop[20])
print open_loop_gain_db
print loop_gain_db

* phase margin at the last falling crossover, interpolated
let magnitude = db(loop)
let phase = 180 + cph(loop)*180/pi
let index = vector(length(magnitude))
let last = length(magnitude) - 1
let k = vecmax((magnitude gt 0)*index)
if k < last
  if magnitude[0] > 0
    let phase_margin_deg = phase[k] + (phase[k+1] - phase[k])*magnitude[k]/(magnitude[k] - magnitude[k+1])
    print phase_margin_deg
  end
end
.endc

.end
