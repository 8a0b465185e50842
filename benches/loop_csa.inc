* ------------------------------------------------------------------------------
* loop_csa.inc  loop gains of the csa and its cascode boosters
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and control pins
* ------------------------------------------------------------------------------
* Five copies of the csa, each with its own bias block, share the supply: A has
* the probe in the charge loop, S the same with SRST closed, B the probe in the
* fold booster loop, L the probe in the load booster loop and R the probe in
* the input replica's loop. The charge loop is broken at the amplifier input,
* where it meets the second path from the output through the cascode gate and
* the input replica to the reset gate. Every copy drives the shaper's own
* differentiator, with its bias and reference filter, as in the channel. A
* sixth bias block, Q, has the probe in its core loop at the follower xshift.
*
* PD and SRST come from ideal sources. With one logic buffer on each pin, every
* copy hung on the same driven node, and the operating point of the whole deck
* failed gmin stepping at slow_cold_high and fell back to a transient.

vvdd    VDD     0       {vdd}
vvss    VSS     0       0
vpd     PD      VSS     0
vsrstlo SRSTLOW VSS     0
vsrsthi SRSTHI  VSS     {vdd}

* ------------------------------------------------------------------------------
* Charge loop, SRST open
* ------------------------------------------------------------------------------

xref_a    PD ICSAN_A ICSAP_A IRST_A IRSTB_A ISH_A ISF_A VREF_A VDD VSS   bias
xisf_a    ISF_A ISF_A VSS VSS  sg13_lv_nmos w=4u l=1u
xbias_a   ICSAN_A PB_A ICSAP_A NF_A PF_A NS_A SRSTLOW SRSTB_A VDD VSS  csa_bias
xamp_a    GATE_A OUT_A CG_A NF_A PF_A VDD VSS                          csa_amp
xrep_a    NF_A PF_A ICSAP_A VR_A VR_A RCG_A VDD VSS                      csa_replica
xfb_a     IN_A OUT_A SRSTLOW SRSTB_A VR_A IRST_A VDD VSS                 csa_feedback
xrb_a     IRST_A IRSTB_A VR_A SRSTB_A VDD VDD VSS                        csa_replica_boost
vprobe_a  IN_A  GATE_A  dc 0 ac 0
iprobe_a  0     IN_A    dc 0 ac 0
cdet_a    IN_A  VSS     {cdet}
xsb_a     ISH_A NBIAS_A VSS                                    shaper_bias
xsf_a     VREF_A QUIET_A SRSTLOW VDD VSS                           shaper_filter
xsd_a     OUT_A DIFF_A SUM_A SUM_A SRSTLOW NBIAS_A ISH_A QUIET_A VDD VSS  shaper_differentiator
xw_a      OUT_A VSS     cparasitic c=30f
xw_qa     QUIET_A VSS   cparasitic c=10f
xw_da     DIFF_A VSS    cparasitic c=10f

* ------------------------------------------------------------------------------
* Charge loop, SRST closed
* ------------------------------------------------------------------------------

xref_s    PD ICSAN_S ICSAP_S IRST_S IRSTB_S ISH_S ISF_S VREF_S VDD VSS   bias
xisf_s    ISF_S ISF_S VSS VSS  sg13_lv_nmos w=4u l=1u
xbias_s   ICSAN_S PB_S ICSAP_S NF_S PF_S NS_S SRSTHI SRSTB_S VDD VSS   csa_bias
xamp_s    GATE_S OUT_S CG_S NF_S PF_S VDD VSS                          csa_amp
xrep_s    NF_S PF_S ICSAP_S VR_S VR_S RCG_S VDD VSS                      csa_replica
xfb_s     IN_S OUT_S SRSTHI SRSTB_S VR_S IRST_S VDD VSS                  csa_feedback
xrb_s     IRST_S IRSTB_S VR_S SRSTB_S VDD VDD VSS                        csa_replica_boost
vprobe_s  IN_S  GATE_S  dc 0 ac 0
iprobe_s  0     IN_S    dc 0 ac 0
cdet_s    IN_S  VSS     {cdet}
xsb_s     ISH_S NBIAS_S VSS                                    shaper_bias
xsf_s     VREF_S QUIET_S SRSTHI VDD VSS                           shaper_filter
xsd_s     OUT_S DIFF_S SUM_S SUM_S SRSTHI NBIAS_S ISH_S QUIET_S VDD VSS  shaper_differentiator
xw_s      OUT_S VSS     cparasitic c=30f
xw_qs     QUIET_S VSS   cparasitic c=10f
xw_ds     DIFF_S VSS    cparasitic c=10f

* ------------------------------------------------------------------------------
* Fold booster loop
* ------------------------------------------------------------------------------

xref_b    PD ICSAN_B ICSAP_B IRST_B IRSTB_B ISH_B ISF_B VREF_B VDD VSS   bias
xisf_b    ISF_B ISF_B VSS VSS  sg13_lv_nmos w=4u l=1u
xbias_b   ICSAN_B PB_B ICSAP_B NF_B PF_B NS_B SRSTLOW SRSTB_B VDD VSS  csa_bias
xcore_b   IN_B OUT_B FOLD_B CG_B LOADC_B PG_B NF_B PF_B VDD VSS        csa_core
xboost_b  FOLD_B BOOST_B NF_B VDD VSS                                  csa_booster
xlboost_b LOADC_B PG_B NF_B VDD VSS                                    csa_load_booster
xrep_b    NF_B PF_B ICSAP_B VR_B VR_B RCG_B VDD VSS                      csa_replica
xfb_b     IN_B OUT_B SRSTLOW SRSTB_B VR_B IRST_B VDD VSS                 csa_feedback
xrb_b     IRST_B IRSTB_B VR_B SRSTB_B VDD VDD VSS                        csa_replica_boost
vprobe_b  BOOST_B CG_B  dc 0 ac 0
iprobe_b  0     BOOST_B dc 0 ac 0
cdet_b    IN_B  VSS     {cdet}
xsb_b     ISH_B NBIAS_B VSS                                    shaper_bias
xsf_b     VREF_B QUIET_B SRSTLOW VDD VSS                           shaper_filter
xsd_b     OUT_B DIFF_B SUM_B SUM_B SRSTLOW NBIAS_B ISH_B QUIET_B VDD VSS  shaper_differentiator
xw_b      OUT_B VSS     cparasitic c=30f
xw_qb     QUIET_B VSS   cparasitic c=10f
xw_db     DIFF_B VSS    cparasitic c=10f

* ------------------------------------------------------------------------------
* Load booster loop
* ------------------------------------------------------------------------------

xref_l    PD ICSAN_L ICSAP_L IRST_L IRSTB_L ISH_L ISF_L VREF_L VDD VSS   bias
xisf_l    ISF_L ISF_L VSS VSS  sg13_lv_nmos w=4u l=1u
xbias_l   ICSAN_L PB_L ICSAP_L NF_L PF_L NS_L SRSTLOW SRSTB_L VDD VSS  csa_bias
xcore_l   IN_L OUT_L FOLD_L CG_L LOADC_L PG_L NF_L PF_L VDD VSS        csa_core
xboost_l  FOLD_L CG_L NF_L VDD VSS                                     csa_booster
xlboost_l LOADC_L BOOST_L NF_L VDD VSS                                 csa_load_booster
xrep_l    NF_L PF_L ICSAP_L VR_L VR_L RCG_L VDD VSS                      csa_replica
xfb_l     IN_L OUT_L SRSTLOW SRSTB_L VR_L IRST_L VDD VSS                 csa_feedback
xrb_l     IRST_L IRSTB_L VR_L SRSTB_L VDD VDD VSS                        csa_replica_boost
vprobe_l  BOOST_L PG_L  dc 0 ac 0
iprobe_l  0     BOOST_L dc 0 ac 0
cdet_l    IN_L  VSS     {cdet}
xsb_l     ISH_L NBIAS_L VSS                                    shaper_bias
xsf_l     VREF_L QUIET_L SRSTLOW VDD VSS                           shaper_filter
xsd_l     OUT_L DIFF_L SUM_L SUM_L SRSTLOW NBIAS_L ISH_L QUIET_L VDD VSS  shaper_differentiator
xw_l      OUT_L VSS     cparasitic c=30f
xw_ql     QUIET_L VSS   cparasitic c=10f
xw_dl     DIFF_L VSS    cparasitic c=10f

* ------------------------------------------------------------------------------
* Input replica loop
* ------------------------------------------------------------------------------

xref_r    PD ICSAN_R ICSAP_R IRST_R IRSTB_R ISH_R ISF_R VREF_R VDD VSS   bias
xisf_r    ISF_R ISF_R VSS VSS  sg13_lv_nmos w=4u l=1u
xbias_r   ICSAN_R PB_R ICSAP_R NF_R PF_R NS_R SRSTLOW SRSTB_R VDD VSS  csa_bias
xamp_r    IN_R OUT_R CG_R NF_R PF_R VDD VSS                            csa_amp
xrep_r    NF_R PF_R ICSAP_R VR_R SENSE_R RCG_R VDD VSS                   csa_replica
xfb_r     IN_R OUT_R SRSTLOW SRSTB_R VR_R IRST_R VDD VSS                 csa_feedback
xrb_r     IRST_R IRSTB_R VR_R SRSTB_R VDD VDD VSS                        csa_replica_boost
vprobe_r  VR_R  SENSE_R dc 0 ac 0
iprobe_r  0     VR_R    dc 0 ac 0
cdet_r    IN_R  VSS     {cdet}
xsb_r     ISH_R NBIAS_R VSS                                    shaper_bias
xsf_r     VREF_R QUIET_R SRSTLOW VDD VSS                       shaper_filter
xsd_r     OUT_R DIFF_R SUM_R SUM_R SRSTLOW NBIAS_R ISH_R QUIET_R VDD VSS  shaper_differentiator
xw_r      OUT_R VSS     cparasitic c=30f
xw_qr     QUIET_R VSS   cparasitic c=10f
xw_dr     DIFF_R VSS    cparasitic c=10f

* ------------------------------------------------------------------------------
* Reference core loop
* ------------------------------------------------------------------------------
* The outputs go into diode loads like those of the blocks, which leave the
* core loop as it is in the channel.

xref_q    PD ICSAN_Q ICSAP_Q IRST_Q IRSTB_Q ISH_Q ISF_Q VREF_Q DRIVE_Q SHIFT_Q VDD VSS bias_core
vprobe_q  DRIVE_Q SHIFT_Q dc 0 ac 0
iprobe_q  0     DRIVE_Q dc 0 ac 0
xicsan_q  ICSAN_Q ICSAN_Q VSS VSS  sg13_lv_nmos w=3u l=1u
xicsap_q  ICSAP_Q ICSAP_Q VDD VDD  sg13_lv_pmos w=20u l=2u
xirst_q   IRST_Q IRST_Q VSS VSS    sg13_lv_nmos w=1u l=1u
xish_q    ISH_Q NBIAS_Q VSS                                    shaper_bias
xisf_q    ISF_Q ISF_Q VSS VSS      sg13_lv_nmos w=4u l=1u
xw_vref_q VREF_Q VSS    cparasitic c=15f

* ------------------------------------------------------------------------------
* Wire loads between the blocks
* ------------------------------------------------------------------------------

xw_icsan_a ICSAN_A VSS cparasitic c=10f
xw_icsap_a ICSAP_A VSS cparasitic c=10f
xw_irst_a  IRST_A  VSS cparasitic c=10f
xw_icsan_s ICSAN_S VSS cparasitic c=10f
xw_icsap_s ICSAP_S VSS cparasitic c=10f
xw_irst_s  IRST_S  VSS cparasitic c=10f
xw_icsan_b ICSAN_B VSS cparasitic c=10f
xw_icsap_b ICSAP_B VSS cparasitic c=10f
xw_irst_b  IRST_B  VSS cparasitic c=10f
xw_icsan_l ICSAN_L VSS cparasitic c=10f
xw_icsap_l ICSAP_L VSS cparasitic c=10f
xw_irst_l  IRST_L  VSS cparasitic c=10f
xw_icsan_r ICSAN_R VSS cparasitic c=10f
xw_icsap_r ICSAP_R VSS cparasitic c=10f
xw_irst_r  IRST_R  VSS cparasitic c=10f

.control
save v(in_a) v(gate_a) v(out_a) i(vprobe_a) v(in_s) i(vprobe_s) v(boost_b) i(vprobe_b) v(boost_l) i(vprobe_l)
save v(vr_r) i(vprobe_r) v(drive_q) i(vprobe_q)

* voltage injection
alter vprobe_a acmag=1
alter vprobe_s acmag=1
alter vprobe_b acmag=1
alter vprobe_l acmag=1
alter vprobe_r acmag=1
alter vprobe_q acmag=1
ac dec 40 1 10g
set csa_voltage = $curplot
let gain = db(v(out_a)/v(gate_a))

* current injection
alter vprobe_a acmag=0
alter vprobe_s acmag=0
alter vprobe_b acmag=0
alter vprobe_l acmag=0
alter vprobe_r acmag=0
alter vprobe_q acmag=0
alter iprobe_a acmag=1
alter iprobe_s acmag=1
alter iprobe_b acmag=1
alter iprobe_l acmag=1
alter iprobe_r acmag=1
alter iprobe_q acmag=1
ac dec 40 1 10g
set csa_current = $curplot

* Tian's loop gain, positive at DC for negative feedback
let loop_a = -1/(1 - 1/(2*({$csa_voltage}.i(vprobe_a)*{$csa_current}.v(in_a) - {$csa_voltage}.v(in_a)*{$csa_current}.i(vprobe_a)) + {$csa_voltage}.v(in_a) + {$csa_current}.i(vprobe_a)))
let loop_s = -1/(1 - 1/(2*({$csa_voltage}.i(vprobe_s)*{$csa_current}.v(in_s) - {$csa_voltage}.v(in_s)*{$csa_current}.i(vprobe_s)) + {$csa_voltage}.v(in_s) + {$csa_current}.i(vprobe_s)))
let loop_b = -1/(1 - 1/(2*({$csa_voltage}.i(vprobe_b)*{$csa_current}.v(boost_b) - {$csa_voltage}.v(boost_b)*{$csa_current}.i(vprobe_b)) + {$csa_voltage}.v(boost_b) + {$csa_current}.i(vprobe_b)))
let loop_l = -1/(1 - 1/(2*({$csa_voltage}.i(vprobe_l)*{$csa_current}.v(boost_l) - {$csa_voltage}.v(boost_l)*{$csa_current}.i(vprobe_l)) + {$csa_voltage}.v(boost_l) + {$csa_current}.i(vprobe_l)))
let loop_r = -1/(1 - 1/(2*({$csa_voltage}.i(vprobe_r)*{$csa_current}.v(vr_r) - {$csa_voltage}.v(vr_r)*{$csa_current}.i(vprobe_r)) + {$csa_voltage}.v(vr_r) + {$csa_current}.i(vprobe_r)))
let loop_q = -1/(1 - 1/(2*({$csa_voltage}.i(vprobe_q)*{$csa_current}.v(drive_q) - {$csa_voltage}.v(drive_q)*{$csa_current}.i(vprobe_q)) + {$csa_voltage}.v(drive_q) + {$csa_current}.i(vprobe_q)))
let mag_a = db(loop_a)
let mag_s = db(loop_s)
let mag_b = db(loop_b)
let mag_l = db(loop_l)
let mag_r = db(loop_r)
let mag_q = db(loop_q)
let phase_a = 180 + cph(loop_a)*180/pi
let phase_s = 180 + cph(loop_s)*180/pi
let phase_b = 180 + cph(loop_b)*180/pi
let phase_l = 180 + cph(loop_l)*180/pi
let phase_r = 180 + cph(loop_r)*180/pi
let phase_q = 180 + cph(loop_q)*180/pi
let index = vector(length(mag_a))
let last = length(mag_a) - 1

* Margins at the last falling crossover, interpolated between the two points
* around it. Vector arithmetic keeps .meas from printing its own lines.
let k = vecmax((mag_a gt 0)*index)
if k < last
  if mag_a[0] > 0
    let phase_margin_deg = phase_a[k] + (phase_a[k+1] - phase_a[k])*mag_a[k]/(mag_a[k] - mag_a[k+1])
    print phase_margin_deg
  end
end
let fold_booster_margin_deg = -1e30
let k = vecmax((mag_b gt 0)*index)
if k < last
  if mag_b[0] > 0
    let fold_booster_margin_deg = phase_b[k] + (phase_b[k+1] - phase_b[k])*mag_b[k]/(mag_b[k] - mag_b[k+1])
    print fold_booster_margin_deg
  end
end
let load_booster_margin_deg = -1e30
let k = vecmax((mag_l gt 0)*index)
if k < last
  if mag_l[0] > 0
    let load_booster_margin_deg = phase_l[k] + (phase_l[k+1] - phase_l[k])*mag_l[k]/(mag_l[k] - mag_l[k+1])
    print load_booster_margin_deg
  end
end

* booster figure, the lesser of the two loops
if fold_booster_margin_deg > -1e29
  if load_booster_margin_deg > -1e29
    let booster_margin_deg = fold_booster_margin_deg
    if load_booster_margin_deg < fold_booster_margin_deg
      let booster_margin_deg = load_booster_margin_deg
    end
    print booster_margin_deg
  end
end
let k = vecmax((mag_s gt 0)*index)
if k < last
  if mag_s[0] > 0
    let srst_margin_deg = phase_s[k] + (phase_s[k+1] - phase_s[k])*mag_s[k]/(mag_s[k] - mag_s[k+1])
    print srst_margin_deg
  end
end
let k = vecmax((mag_r gt 0)*index)
if k < last
  if mag_r[0] > 0
    let replica_margin_deg = phase_r[k] + (phase_r[k+1] - phase_r[k])*mag_r[k]/(mag_r[k] - mag_r[k+1])
    print replica_margin_deg
  end
end
let k = vecmax((mag_q gt 0)*index)
if k < last
  if mag_q[0] > 0
    let reference_margin_deg = phase_q[k] + (phase_q[k+1] - phase_q[k])*mag_q[k]/(mag_q[k] - mag_q[k+1])
    print reference_margin_deg
  end
end

* open-loop gain at 10 Hz
let csa_gain_db = real({$csa_voltage}.gain[40])
print csa_gain_db
.endc
