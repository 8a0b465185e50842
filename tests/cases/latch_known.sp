known settling for the latch-release measurement
* ------------------------------------------------------------------------------
* latch_known.sp  exponential returns with known settling times
* ------------------------------------------------------------------------------
* xdut and xref stand in for the channels with the CSA's node names. Each
* node of xdut starts a step away from xref's and returns with its own time
* constant, so it crosses its bound at tau*ln(|step|/bound).

.param in_latched=0.6
.param cg_step=-0.5 cg_tau=1u fold_step=0.1 fold_tau=2u vr_step=0.3 vr_tau=0.5u
.param in_step=-0.02 in_tau=3u out_step=0.4 out_tau=50u

.subckt ideal_amp params: active=0
bfold fold 0 v = 0.5 + active*fold_step*exp(-time/fold_tau)
rfold fold 0 1meg
.ends ideal_amp

.subckt ideal_csa params: active=0
xamp  ideal_amp active={active}
bcg   cg 0 v = 0.8 + active*cg_step*exp(-time/cg_tau)
bvr   vr 0 v = 0.7 + active*vr_step*exp(-time/vr_tau)
rcg   cg 0 1meg
rvr   vr 0 1meg
.ends ideal_csa

.subckt ideal_channel params: active=0
xcsa  ideal_csa active={active}
bout  csa_out 0 v = 0.6 + active*out_step*exp(-time/out_tau)
rout  csa_out 0 1meg
.ends ideal_channel

xdut   ideal_channel active=1
xref   ideal_channel active=0
bin    in     0 v = 0.6 + in_step*exp(-time/in_tau)
bin0   in_ref 0 v = 0.6
rin    in     0 1meg
rin0   in_ref 0 1meg

.include ../../benches/latch_measure.inc

.end
