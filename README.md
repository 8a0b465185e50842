# decayshaper

decayshaper is a duty-cycled charge readout channel in IHP SG13G2 for a tiled
pixel chip that reads drift charge from a gas TPC without avalanche gain. A
PMOS-input regulated-folded-cascode charge-sensitive amplifier (CSA) with a
cap_cmim feedback capacitor and a continuous-reset transistor integrates the
charge of a 2 to 8 pF collection electrode. A CR-RC² shaper of gm-C stages
turns the CSA step into a unipolar pulse peaking 1 us after the charge, and an
NMOS source follower drives the next stage. A weak-inversion beta-multiplier
reference on rppd biases every block, and a small SystemVerilog sequencer
sequences the wake-up after each power-down. All devices are sg13_lv, at 1.08
to 1.32 V from -20 to 85 C.

```
             +------------- bias (rppd beta multiplier, start-up, PD) --------------+
             |                    |                    |               |            |
IN --+-->[csa: PMOS in, regulated]-->Cd-->[OTA, Cfb || gm]-->[gm-C RC]-->[gm-C RC]-->[follower]--> OUT
     |    [folded cascode]             differentiator         integrator  integrator  2 pF load
   Cdet   Cf (cap_cmim) || reset NMOS || SRST switch + rppd
                              ^
CLK, PD --> [wake_sequencer] --+ SRST                         READY -->
```

## Results

The table below gives the binding rows of the specification at their worst
corner of five, from the sign-off run that `bash .ci/run` made with an empty
HOME on a clean clone of commit f4999a7, whose circuits and benches this
commit keeps. That run took 24.8 minutes on 8 cores and 163.3
CPU-minutes (162.1 user, 1.2 system), and both configurations ended
SIGNOFF OPEN. Every transistor figure is from the schematic of the channel
with the drawn CSA core extracted (Magic's C-only extraction, parallel
fingers merged) and the routed sequencer netlist.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function | 60 to 140 mV | 95.3 mV | slow_hot | met |
| enc | at most 250 e- | 226.7 e- | fast_hot | met |
| peaking | 0.8 to 1.2 us | 1.126 us | slow_hot | met |
| gain | 60 to 140 mV/fC | 95.7 mV/fC | slow_hot | met |
| linearity | at most 2 % | 0.58 % | slow_hot | met |
| wakeup_baseline | at most 2 mV | 1.45 mV | slow_cold_high | met |
| wakeup_gain | at most 2 % | 0.23 % | fast_hot | met |
| phase_margin, 2 to 8 pF | at least 55 deg | 74.1 deg | slow_cold_high, 2 pF | met |
| power | at most 3 mW | 1.77 mW | typical | met |
| model_agreement | at most 5 % | 1.39 % | slow_hot | met (model against the channel) |
| logic_setup_slack, logic_hold_slack | at least 0 ns | 88.07 ns, 0.102 ns | flow | met (routed layout) |
| logic_routing | 0 violations | 0 | flow | met |
| enc_stretch (stretch) | at most 150 e- | 226.7 e- | fast_hot | missed, gates nothing |
| pd_current, pd_current_85 (stretch) | at most 1 uA | 14.4 uA | fast_hot | missed, gates nothing |

The rows of the project's own that the same run missed are latch_release
(the CSA started from the node values of its former latched state takes
122 to 358 us, not 10 us, to bring its loop back), rest_drift (0.068 mV
against 0.01 mV over 100 us from the operating point) and replica_margin
(46.3 deg), with the core's open_loop_gain at fast_hot (79.68 dB). Each is
listed in signoff/pending with its reason. The datasheet, doc/datasheet.rst,
gives every row's least, typical and greatest figure from the same run. The
ENC budget in doc/enc_budget.rst and the runs at the crossings of the
specified ranges in doc/crossings.rst are records of earlier circuits, and
each names its run.

## Logic flow

The sequencer goes from rtl/wake_sequencer.sv to a routed block through the
stock OpenROAD flow of the kit (OpenROAD-flow-scripts, platform ihp-sg13g2).
`make flow` runs flow/run_flow.py, which calls the flow's own Makefile with
flow/config.mk and flow/constraint.sdc and keeps every output under
build/flow. The flow repairs timing at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) libraries together, with a second timing repair after the
clock tree so that it sees the propagated clock. The script then times the
routed database with the flow's extracted SPEF in one OpenROAD session for each
corner and prints the worst slack of the two and the detailed router's
violation count. The bench `flow` of signoff/decayshaper.toml runs it. The
flow itself runs again only when rtl/wake_sequencer.sv, flow/config.mk,
flow/constraint.sdc or flow/run_flow.py is newer than its last run
(build/flow/routed.done). Otherwise `make flow` only times the routed
database again and prints the figures from that run's reports, so `make
test` runs the flow once, before `signoff run`.

The constraints are listed below.

| Item | Value |
|---|---|
| Clock (CLK) | 100 ns |
| Clock uncertainty | 0.2 ns |
| Input delay of PD, output delay of SRST and READY | 10 ns |
| Drivers of CLK and PD | sg13g2_buf_1, sg13g2_buf_2 |
| Load on SRST and READY | 20 fF |
| Derate | 0.95 early, 1.05 late, on cells and nets |

The block is 150 by 150 um with the core 20 um inside the die, because IHP's
power ring needs a core of at least 100 um. It holds 121 cells besides fill,
16 of them flip-flops, 27 hold delay cells and 5 clock buffers behind the
kit's clock gate, at 18% utilisation. The slack per corner, from the routed
layout, was read from the run `signoff sim signoff/decayshaper.toml flow
--corner typical -j 2` of an earlier commit, whose flow took 51 s on 2
cores. The flow of this commit gives the same figures.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (1.08 V, 125 C) | 88.07 ns | 0.531 ns |
| fast (1.32 V, -40 C) | 89.07 ns | 0.102 ns |

The detailed router left 0 violations. The flow's SPEF comes from one set of
OpenRCX rules, which both corners share. The kit's minimal KLayout deck, run
once on this GDS through the flow's `drc` target, reported only its 15 global
density and fill rules, which the chip's fill must meet. The picture below
shows the routed block (Metal1 to TopMetal2), drawn by
scripts/plot_sequencer_layout.py with `make flow-plot` after `make flow`.

![Routed wake-up sequencer](doc/plots/sequencer_layout.png)

### Routed netlist in the channel

`make routed` compiles the flow's final netlist (6_final.v) in Icarus with
the kit's Verilog models of the cells that it instantiates, which
scripts/kit_cells.py cuts out of the kit's cell file, into
build/rtl/wake_sequencer_routed.vvp. The channel top circuits/decayshaper.spice
runs that file through d_cosim, so the channel and supply_ramp benches
simulate the routed logic at zero delay. The logic bench keeps the RTL. The
kit's flops clear while RESET_B is low, so the routed netlist's outputs are
defined from PD's first event (1 ns into the channel bench), where the RTL's
flops cleared only on the PD pulse at 200 ns.

The table compares the two benches at typical with the RTL and with the routed
netlist, from `signoff sim signoff/decayshaper.toml channel --corner typical`
and the same for supply_ramp, run on the schematic CSA core before the
channel moved onto the extracted one. The other figures that they print
differ by at most 0.07%.

| Figure | RTL | Routed netlist |
|---|---|---|
| channel srst_release_us | 1.9249 | 1.9249 |
| channel ready_rise_us | 39.925 | 39.925 |
| channel peak_mv | 101.04 | 101.04 |
| channel baseline_error_mv | 0.0582 | 0.0580 |
| channel gain_error_pct | 0.0889 | 0.0893 |
| channel pd_current_ua | 0.5536 | 0.5510 |
| channel pd_current_ua at 85 C | 3.897 | 3.889 |
| supply_ramp ramp_srst_share | 0.99997 | 0.99997 |
| supply_ramp ramp_ready_share | 1 | 1 |
| supply_ramp ramp_release_us | 1.9249 | 1.9249 |
| supply_ramp ramp_peak_mv | 101.39 | 101.39 |

### Equivalence with the RTL

The bench `equivalence` (`make -s equivalence`, flow/equivalence.py) proves
that the routed netlist equals the RTL, and the row routed_equivalence holds
its failure count at 0. flow/equivalence.ys reads the RTL with read_slang and
the netlist with the cell functions of the kit's typical Liberty, deletes fill,
decap and antenna cells, and turns the gated clock, the clock gate's latch and
the asynchronous clear into logic of one global step (clk2fflogic). Every
register starts at 0, which is the cleared value of every flop on both sides.
yosys-abc's dsec then proves the two AIGER files sequentially equivalent,
which needs no correspondence between their registers (the synthesis
re-encodes the state machine into three flops in place of the RTL's two). The kit's Liberty gives the clock gate sg13g2_lgcp_1
as a statetable, which Yosys does not read, so flow/sg13g2_lgcp_1.v writes out
its function for both sides.

The check reads the netlist as it stands in build/ and never runs the flow.
It fails without a figure when the netlist, yosys or yosys-abc is missing,
when a tool fails or takes over 120 s, and when dsec gives no single verdict
or leaves the networks undecided. The planted fault rtl_edited_after_flow
moves the SRST release by one clock edge in the RTL after the flow has run,
which the logic bench allows. On a patched copy `signoff sim` printed
routed_equivalence_failures = 1 for the equivalence bench and 0 failures for
the logic bench. That run was not signoff's own fault check. The whole
check takes under 2 s, of which dsec takes 0.05 s on the equal netlists and
1.3 s to find the difference.

## Channel model

The Verilog-A module `decayshaper_model` in model/decayshaper.va describes
the channel by its equations. OpenVAF compiles it into
build/model/decayshaper.osdi (`make model`), which ngspice loads with
`pre_osdi`. Its ports are `in`, `out`, `pd`, `srst`, `bias` and `vss`, and
every parameter defaults to the typical corner of the model bench.

The CSA is an inverting amplifier of gain a0 with one pole (tau_a), which
senses the input against its rest level vin_dc. Cf connects the input to the
CSA output, and the continuous reset is the conductance Cf/tau_f across it.
A charge Q on the input, with the bench's detector capacitance and the
amplifier's own input capacitance cin, therefore gives a step of Q/Cf whose
rise slows with the detector and which decays with tau_f. The differentiator
is an amplifier with Cd into its summing node and Cfb in parallel with an
rppd resistor, not a gm-C stage. The model writes it as the state equations
of k_d s tau_d / (1 + s tau_d + s² tau_d tau_dp), where tau_dp is the
amplifier's own response. Each gm-C integrator is C dV/dt = Gm (k u - V),
with the two mirror poles of its transconductor, which gives
k / (1 + s tau (1 + s tau_p)²). The follower scales by k_fol and adds the
output baseline vout_base.

The noise sources sit at the CSA input. The amplifier carries a series white
voltage noise (en_white) and a series flicker noise (kf_flicker/f in V²/Hz),
and the input carries a parallel shot noise 2qI of i_shot, which stands for
the reset device and the gate leakage. ngspice runs .noise on the compiled
model, and the model bench prints the model's ENC from it.

Wake-up is written as continuous dynamics driven by PD. A bias state b
relaxes towards 1 - pd_level with the reference's start-up time constant
tau_b, where pd_level is a tanh step of V(pd) at vdd/2, 20 mV wide. The CSA's
gain scales with b, every time constant of the integrators scales with 1/b
above a floor of 1%, and the output baseline scales with b. V(bias, vss)
equals b. While SRST is high the CSA is closed through the SRST resistance
(g_srst, the 48 kohm line) and the differentiator is held at rest. A charge
q_srst that SRST may inject on release (zero by default) recovers through
the reset decay.

### Parameters

Every parameter below is extracted at the corner by the command bench
`model` (scripts/model_bench.py). It simulates the blocks through
signoff's netlist, writes a model card, and runs the compiled model and the
transistor channel on the same 1 fC pulse as benches/pulse.sp. The blocks
are simulated in three runs: the channel at rest (operating point, AC and
.noise), the reference alone with stand-in loads, and the shaper and
follower on their own reference, driven by the CSA's step for 1 fC. The
parameters vdd, level_width, g_srst, q_srst, tau_hold and b_floor are set by
hand.

| Parameter | Description | Source |
|---|---|---|
| vin_dc, vout_base | rest levels of IN and OUT | operating point of the channel |
| cf, tau_f, cin | feedback capacitance, reset decay, input capacitance | node equation at IN, fitted to the channel's AC response from 1 kHz to 3 MHz |
| a0, tau_a | open-loop gain and pole of the CSA | V(csa_out)/V(IN) in the same run, gain at 1 to 3 kHz, GBW at 30 kHz to 1 MHz |
| tau_dp, tau_1p, tau_2p | inner response of each shaper stage | AC of each stage's input and output nodes, 10 kHz to 1.5 MHz |
| k_d, tau_d, k_1, tau_1, k_2, tau_2 | gain and time constant of each shaper stage | each stage's input and output in the shaper's run, fitted in time, on a step of Q/Cf that rises over 20 ns and decays with tau_f |
| k_fol | follower gain | the shaper's run |
| en_white, kf_flicker, i_shot | noise at the CSA input | input-referred current noise at IN with 5 pF, from 1 kHz to 10 MHz |
| tau_b | reference start-up | 1% settling of ISH after PD falls, divided by ln 100, bias block with its loads |

The gains and time constants of the shaper stages are fitted to the CSA's
step for 1 fC, because the shaper is not linear at that amplitude. At
typical the step gives the second integrator 0.423 us where the AC gives
0.407 us (sign-off run of the results table), and an earlier form of this
bench that used the AC values read 5.3% high. The AC values are printed
beside the fitted ones (model_k_d_ac and the like).
The model itself is linear, so it holds at 1 fC and reads a few percent
high for small charges.

### Agreement

The table gives the model bench at the five corners, from the sign-off run
of the results table, on the schematic channel with the CSA core extracted.
The bench takes under a minute per corner.

| Figure | typical | slow_cold | fast_hot | slow_hot | slow_cold_high |
|---|---|---|---|---|---|
| peak error against the transistors (%) | 1.15 | 0.91 | 1.33 | 1.39 | 0.98 |
| model gain (mV/fC) | 102.7 | 100.1 | 102.5 | 96.9 | 103.3 |
| transistor gain (mV/fC) | 101.5 | 99.2 | 101.2 | 95.6 | 102.3 |
| model peak time (us) | 0.950 | 1.036 | 0.858 | 1.091 | 1.024 |
| transistor peak time (us) | 0.971 | 1.059 | 0.879 | 1.123 | 1.053 |
| Cf (fF) | 231.0 | 254.0 | 207.9 | 253.9 | 254.0 |
| tau_f (us) | 11.1 | 15.8 | 7.0 | 14.3 | 16.0 |
| series white noise (nV/√Hz) | 1.37 | 1.31 | 1.46 | 1.61 | 1.26 |
| series noise at 1 kHz (nV/√Hz) | 53.3 | 48.6 | 60.2 | 62.3 | 48.1 |
| i_shot (nA) | 1.80 | 1.05 | 3.78 | 1.66 | 1.03 |
| tau_b (us) | 0.277 | 0.289 | 0.267 | 0.296 | 0.287 |
| model ENC (e-) | 179 | 156 | 214 | 200 | 155 |

The model peaks 21 to 32 ns before the transistors. Its ENC counts the
CSA's input noise through the model's own shaping, and lies within 14 e- of
the noise bench's ENC in the datasheet at every corner.

The planted fault feedback_cap_halved draws Cf at half its area in
circuits/csa.spice, and model_gain must catch it. signoff's faults check of
the run above read model_gain at 194.5 to 208.5 mV/fC under the fault, so
the row fails at every corner.

## Operating conditions

The channel is specified at 1.08 to 1.32 V on VDD and DVDD (at the same
voltage) from -20 to 85 C. PD must be held high while VDD and DVDD ramp up,
because the sequencer's flops are cleared by PD alone. A supply ramp with PD
low is not supported. The supply_ramp bench ramps both supplies over 10 us
with PD high and checks SRST and READY from the time DVDD passes half its
final value, because the sequencer runs as a gate-level netlist behind logic
bridges and its state below that level is not simulated.

## Ports

The channel top `decayshaper` has the ports below.

| Port | Direction | Description |
|---|---|---|
| IN | analog in | collection electrode, DC-coupled, 2 to 8 pF |
| OUT | analog out | shaped pulse, positive for electrons, 2 pF load |
| PD | digital in | power-down, high is off; acts on the reference and clears the sequencer |
| CLK | digital in | sequencer clock, 10 MHz, may run or stop at any time |
| READY | digital out | high once baseline and gain have settled after PD falls |
| VDD, VSS | supply | analog supply, 1.08 to 1.32 V |
| DVDD, DVSS | supply | sequencer supply, at the same voltage as VDD |

The analog part `decayshaper_analog` has the ports IN, OUT, PD, SRST, VDD and
VSS. SRST high holds the CSA and the differentiator in reset.

## Set-up and use

The project needs the tools in the table below, at these versions or later.
The last line that `signoff` prints is its verdict, and only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, signoff/pending, which CI prints.

| Tool | Version | Used for |
|---|---|---|
| signoff | 1.6 | the project's sign-off command |
| ngspice | 45, with OSDI and d_cosim | every bench |
| OpenVAF (OpenVAF-reloaded) | a build whose OSDI files ngspice 45 loads | the channel model |
| Icarus Verilog | 13.0 | the sequencer, alone and inside ngspice |
| Magic | 8.3.629 | the CSA core's extraction |
| netgen | 1.5 | LVS, through signoff |
| KLayout | 0.30 | DRC, through signoff, and the flow's layout picture |
| OpenROAD-flow-scripts | OpenROAD 26Q2, Yosys 0.69 | the sequencer's flow, under `$FLOW_HOME` (default /opt/orfs/flow) |
| IHP SG13G2 PDK | 0.3.0 | models, cells and rules, under `$PDK_ROOT` (default /opt/pdk) |
| Python | 3.11, with NumPy, matplotlib, pytest and gdstk 1.0.2 | scripts and tests; `make setup` installs the packages from PyPI |
| GNU Make | 4.4 | every target |

Two commands do all set-up and work on a fresh machine:

```
make channel        # the whole channel at typical, with its plot in doc/plots/
bash .ci/run        # installs what is missing and runs make test
```

`make flow` runs the sequencer through the OpenROAD flow, and `make
flow-plot` then draws its picture. `make test` runs the unit tests of the
measurement scripts, builds the model and the routed sequencer's netlist,
draws the CSA core and extracts it with Magic (`make layout`, which writes
build/layout/csa_core.spice with parallel fingers merged), then runs
`signoff run` whole on each configuration in signoff/ and prints the
pending list. `make channel` finishes with its plot whenever the bench ran
and printed every figure, and says so when signoff sim reports a missed
row; an ngspice error or a figure that is not printed stops it. A single bench runs at one corner with
`make pulse CORNER=slow_cold` (also noise, loop, startup and channel), the
model bench with `signoff sim signoff/decayshaper.toml model --corner
typical`, and a design bench with `signoff sim signoff/decayshaper.toml csa_design --corner
typical`. `make tables` writes the gm/ID and buffer delay tables to
build/tables. `make crossings` runs the blocks' benches at the crossing
corners of crossings/decayshaper_crossings.toml, outside CI. The long
records on the model run with `make model-linearity`, `make model-noise` and
`make model-enc` (doc/model_records.rst). The datasheet's recovery and
supply rejection figures come from the design benches recovery and
supply_rejection, its ENC budget from the noise bench of
signoff/csa_core.toml split by `scripts/enc_budget.py`, and its table of
characteristics from a sign-off run by `scripts/datasheet_table.py
signoff/decayshaper.toml build/signoff/decayshaper/spec/values.csv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, the CSA core, decayshaper_analog and the channel top |
| layout/ | the gdstk script that draws the CSA core, and its Magic extraction with the script that mends the merged netlist |
| crossings/ | the crossing corners, run by make crossings and not by CI |
| model/ | the Verilog-A model of the channel |
| rtl/ | the wake-up sequencer |
| flow/ | the OpenROAD flow script of the sequencer, its configuration and constraints, and the equivalence check of the routed netlist |
| tb/ | the sequencer's self-checking testbench and its channel stand-in |
| benches/ | ngspice decks that signoff runs |
| scripts/ | table generation and post-processing of the benches |
| signoff/ | the sign-off configurations of the channel and the CSA core, the locked limits and the pending list |
| tests/ | unit tests of the measurement scripts, their cases and the planted faults |
| doc/ | datasheet, ENC budget, model records, crossings, design review and design notes |
