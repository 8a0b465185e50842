csa_core bench: open-loop gain of the amplifier in the CSA's own boosters and bias
* ------------------------------------------------------------------------------
* core.sp  open-loop gain of the csa amplifier core
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.spice
.include ../circuits/csa.spice

.param vdd  = 1.2
.param cdet = 5p

* ------------------------------------------------------------------------------
* Supplies and control pins
* ------------------------------------------------------------------------------
* PD and SRST are held by ideal sources. A logic buffer shared by the three
* copies tied them together through its output node during the first Newton
* iterations, for no gain in a small-signal bench.

vvdd    VDD     0       {vdd}
vvss    VSS     0       0
vpd     PD      VSS     0
vsrst   SRST    VSS     0

* ------------------------------------------------------------------------------
* Reference and CSA blocks
* ------------------------------------------------------------------------------
* The core sits between its own boosters, bias mirrors, replica, replica
* boost and feedback network. The charge loop is broken at the amplifier
* input by the probe, so the DC operating point is still set by the reset
* transistor.

xref      PD ICSAN ICSAP IRST IRSTB ISH ISF VREF VDD VSS                 bias
xish    ISH     ISH     VSS VSS  sg13_lv_nmos w=20u l=2u
xisf    ISF     ISF     VSS VSS  sg13_lv_nmos w=4u l=1u
xw_icsan ICSAN  VSS     cparasitic c=10f
xw_icsap ICSAP  VSS     cparasitic c=10f
xw_irst  IRST   VSS     cparasitic c=10f

xbias   ICSAN PB ICSAP NF PF NS SRST SRSTB VDD VSS  csa_bias
xamp    GATE OUT CG NF PF VDD VSS                   csa_amp
xrep      NF PF ICSAP VR VR RCG VDD VSS                                  csa_replica
xfb       IN OUT SRST SRSTB VR IRST VDD VSS                              csa_feedback
xrb       IRST IRSTB VR SRSTB VDD VDD VSS                                csa_replica_boost

* ------------------------------------------------------------------------------
* Tian probe and loads
* ------------------------------------------------------------------------------

vprobe  IN      GATE    dc 0 ac 0
iprobe  0       IN      dc 0 ac 0
cdet    IN      VSS     {cdet}
xcd     OUT     VIRT    cap_cmim w=28.3u l=28.3u
vvirt   VIRT    VSS     0.55
xw_out  OUT     VSS     cparasitic c=30f

* ------------------------------------------------------------------------------
* Booster loops
* ------------------------------------------------------------------------------
* Copy B has the probe in the fold booster loop and copy L in the load booster
* loop, each with its own reference.

xref_b    PD ICSAN_B ICSAP_B IRST_B IRSTB_B ISH_B ISF_B VREF_B VDD VSS   bias
xish_b    ISH_B ISH_B VSS VSS  sg13_lv_nmos w=20u l=2u
xisf_b    ISF_B ISF_B VSS VSS  sg13_lv_nmos w=4u l=1u
xbias_b   ICSAN_B PB_B ICSAP_B NF_B PF_B NS_B SRST SRSTB_B VDD VSS     csa_bias
xcore_b   IN_B OUT_B FOLD_B CG_B LOADC_B PG_B NF_B PF_B VDD VSS        csa_core
xboost_b  FOLD_B BOOST_B NF_B VDD VSS                                  csa_booster
xlboost_b LOADC_B PG_B NF_B VDD VSS                                    csa_load_booster
xrep_b    NF_B PF_B ICSAP_B VR_B VR_B RCG_B VDD VSS                      csa_replica
xfb_b     IN_B OUT_B SRST SRSTB_B VR_B IRST_B VDD VSS                    csa_feedback
xrb_b     IRST_B IRSTB_B VR_B SRSTB_B VDD VDD VSS                        csa_replica_boost
vprobe_b  BOOST_B CG_B  dc 0 ac 0
iprobe_b  0     BOOST_B dc 0 ac 0
cdet_b    IN_B  VSS     {cdet}
xcd_b     OUT_B VIRT_B  cap_cmim w=28.3u l=28.3u
vvirt_b   VIRT_B VSS    0.55
xw_b      OUT_B VSS     cparasitic c=30f

xref_l    PD ICSAN_L ICSAP_L IRST_L IRSTB_L ISH_L ISF_L VREF_L VDD VSS   bias
xish_l    ISH_L ISH_L VSS VSS  sg13_lv_nmos w=20u l=2u
xisf_l    ISF_L ISF_L VSS VSS  sg13_lv_nmos w=4u l=1u
xbias_l   ICSAN_L PB_L ICSAP_L NF_L PF_L NS_L SRST SRSTB_L VDD VSS     csa_bias
xcore_l   IN_L OUT_L FOLD_L CG_L LOADC_L PG_L NF_L PF_L VDD VSS        csa_core
xboost_l  FOLD_L CG_L NF_L VDD VSS                                     csa_booster
xlboost_l LOADC_L BOOST_L NF_L VDD VSS                                 csa_load_booster
xrep_l    NF_L PF_L ICSAP_L VR_L VR_L RCG_L VDD VSS                      csa_replica
xfb_l     IN_L OUT_L SRST SRSTB_L VR_L IRST_L VDD VSS                    csa_feedback
xrb_l     IRST_L IRSTB_L VR_L SRSTB_L VDD VDD VSS                        csa_replica_boost
vprobe_l  BOOST_L PG_L  dc 0 ac 0
iprobe_l  0     BOOST_L dc 0 ac 0
cdet_l    IN_L  VSS     {cdet}
xcd_l     OUT_L VIRT_L  cap_cmim w=28.3u l=28.3u
vvirt_l   VIRT_L VSS    0.55
xw_l      OUT_L VSS     cparasitic c=30f

xw_icsan_b ICSAN_B VSS cparasitic c=10f
xw_icsap_b ICSAP_B VSS cparasitic c=10f
xw_irst_b  IRST_B  VSS cparasitic c=10f
xw_icsan_l ICSAN_L VSS cparasitic c=10f
xw_icsap_l ICSAP_L VSS cparasitic c=10f
xw_irst_l  IRST_L  VSS cparasitic c=10f

.control
save v(in) v(gate) v(out) i(vprobe) v(boost_b) i(vprobe_b) v(boost_l) i(vprobe_l)

* voltage injection
alter vprobe acmag=1
alter vprobe_b acmag=1
alter vprobe_l acmag=1
ac dec 20 1 10g
set voltage = $curplot
let gain = v(out)/v(gate)

* current injection
alter vprobe acmag=0
alter vprobe_b acmag=0
alter vprobe_l acmag=0
alter iprobe acmag=1
alter iprobe_b acmag=1
alter iprobe_l acmag=1
ac dec 20 1 10g
set current = $curplot

* Tian loop gain, positive at DC for negative feedback
let loop = -1/(1 - 1/(2*({$voltage}.i(vprobe)*{$current}.v(in) - {$voltage}.v(in)*{$current}.i(vprobe)) + {$voltage}.v(in) + {$current}.i(vprobe)))
let loop_b = -1/(1 - 1/(2*({$voltage}.i(vprobe_b)*{$current}.v(boost_b) - {$voltage}.v(boost_b)*{$current}.i(vprobe_b)) + {$voltage}.v(boost_b) + {$current}.i(vprobe_b)))
let loop_l = -1/(1 - 1/(2*({$voltage}.i(vprobe_l)*{$current}.v(boost_l) - {$voltage}.v(boost_l)*{$current}.i(vprobe_l)) + {$voltage}.v(boost_l) + {$current}.i(vprobe_l)))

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
let magnitude = db(loop_b)
let phase = 180 + cph(loop_b)*180/pi
let k = vecmax((magnitude gt 0)*index)
if k < last
  if magnitude[0] > 0
    let fold_booster_margin_deg = phase[k] + (phase[k+1] - phase[k])*magnitude[k]/(magnitude[k] - magnitude[k+1])
    print fold_booster_margin_deg
  end
end
let magnitude = db(loop_l)
let phase = 180 + cph(loop_l)*180/pi
let k = vecmax((magnitude gt 0)*index)
if k < last
  if magnitude[0] > 0
    let load_booster_margin_deg = phase[k] + (phase[k+1] - phase[k])*magnitude[k]/(magnitude[k] - magnitude[k+1])
    print load_booster_margin_deg
  end
end
.endc

.end
