=======================
decayshaper datasheet
=======================

1 Description
=============

decayshaper is a duty-cycled charge readout channel in IHP SG13G2 for a
tiled pixel chip that reads drift charge from a gas TPC without avalanche
gain. A PMOS-input regulated-folded-cascode charge-sensitive amplifier (CSA)
integrates the charge of a 2 to 8 pF collection electrode on a cap_cmim
feedback capacitor, and a subthreshold NMOS across it, biased by a replica
at the input's DC level, discharges it with a decay constant of 5 to 20 us.
A CR-RC² shaper turns the CSA step into a unipolar pulse that peaks 1 us
after the charge, and an NMOS source follower drives the next stage. A
weak-inversion beta-multiplier reference on rppd biases every block, so that
the integrators' transconductances follow ln(K)/R and the shaping times
follow R·C. Between drift windows the channel is powered down, and a small
sequencer holds the CSA in reset while the bias wakes up and raises READY
once baseline and gain have settled. Every device is sg13_lv.

The block diagram is shown below.

::

               +----------- reference (rppd beta multiplier, start-up, PD) -----------+
               |                   |                    |               |             |
  IN --+-->[CSA, PMOS input, RFC]--Cd-->[amplifier, Cfb || Rf]-->[gm-C]-->[gm-C]-->[follower]--> OUT
       |    Cf || reset NMOS          differentiator            integrator integrator  2 pF load
     Cdet   || SRST switch + rppd
                          ^
  CLK, PD --> [wake_sequencer] --+ SRST                                   READY -->

The differentiator is an amplifier with Cd into its summing node and a
feedback of Cfb in parallel with 1.66 Mohm of rppd, not a gm-C stage. A
divided feedback transconductor was tried first, and its mirror branches
made several times the noise of a plain resistor, more than the shaper's
share of the noise budget allows. The rppd resistor tracks the reference's own rppd, so the
differentiator's time constant still follows R·C. The two integrators are
gm-C stages, each a degenerated input transconductor into an NMOS gate
capacitor with a degenerated unity-feedback transconductor.

2 Ports
=======

The ports of the channel top ``decayshaper`` are listed below.

+------------+-------------+-----------------------------------------------------------+
| Port       | Direction   | Description                                               |
+============+=============+===========================================================+
| IN         | analog in   | collection electrode, DC-coupled, 2 to 8 pF               |
+------------+-------------+-----------------------------------------------------------+
| OUT        | analog out  | shaped pulse, positive for electrons, 2 pF load           |
+------------+-------------+-----------------------------------------------------------+
| PD         | digital in  | power-down, high is off; clears the sequencer             |
+------------+-------------+-----------------------------------------------------------+
| CLK        | digital in  | sequencer clock, 10 MHz, may run or stop at any time      |
+------------+-------------+-----------------------------------------------------------+
| READY      | digital out | high once baseline and gain have settled after PD falls   |
+------------+-------------+-----------------------------------------------------------+
| VDD, VSS   | supply      | analog supply                                             |
+------------+-------------+-----------------------------------------------------------+
| DVDD, DVSS | supply      | sequencer supply, at the same voltage as VDD              |
+------------+-------------+-----------------------------------------------------------+

The analog part ``decayshaper_analog`` has the ports IN, OUT, PD, SRST, VDD
and VSS, where SRST high holds the CSA and the differentiator in reset.

3 Operating conditions
======================

The channel is specified over the conditions below. PD must be held high
while VDD and DVDD ramp up, because the sequencer's flops are cleared by PD
alone. A supply ramp with PD low is not supported.

+---------------------------+----------------+-----------------------------------+
| Condition                 | Range          | Note                              |
+===========================+================+===================================+
| VDD, DVDD                 | 1.08 to 1.32 V | equal                             |
+---------------------------+----------------+-----------------------------------+
| Temperature               | -20 to 85 C    |                                   |
+---------------------------+----------------+-----------------------------------+
| Detector capacitance      | 2 to 8 pF      | 5 pF nominal                      |
+---------------------------+----------------+-----------------------------------+
| Load on OUT               | 2 pF           |                                   |
+---------------------------+----------------+-----------------------------------+
| CLK                       | 10 MHz         | may stop at any time              |
+---------------------------+----------------+-----------------------------------+
| PD during a supply ramp   | high           | held until both supplies settle   |
+---------------------------+----------------+-----------------------------------+

The sign-off corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V,
-20 C, wcs passives), fast_hot (ff, 1.32 V, 85 C, bcs passives), slow_hot
(ss, 1.08 V, 85 C, wcs passives) and slow_cold_high (ss, 1.32 V, -20 C, wcs
passives).

4 Electrical characteristics
============================

The table below gives every row of the sign-off configuration
signoff/decayshaper.toml, with the least, typical and greatest figure over
the five corners, the detector capacitances of 2, 5 and 8 pF and the 10
mismatch samples where a row asks for them. The typical figure is the one at
the typical corner with no mismatch. The table was generated by
scripts/datasheet_table.py from the spec/values.csv of the sign-off run that
``bash .ci/run`` made with an empty HOME on a clean clone of commit f4999a7
(spec checks 1326 s on 8 cores, beside the run of the CSA core). The whole
CI run took 24.8 minutes and 163.3 CPU-minutes. The column From names the
netlist that the figure was simulated on. Every transistor figure is from
the channel's schematic with the drawn CSA core extracted (Magic's C-only
extraction with parallel fingers merged), and the sequencer in the channel
and supply ramp benches is its routed netlist.

+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Characteristic                                                                    | Row                             | Min      | Typ     | Max     | Unit        | Limit        | From                                                     |
+===================================================================================+=================================+==========+=========+=========+=============+==============+==========================================================+
| Output pulse for 1 fC after wake-up, whole channel, typical                       | function_typical                | 101.2    | 101.2   | 101.2   | mV          | 60 to 140    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Output pulse for 1 fC after wake-up, whole channel                                | function                        | 95.27    | 101.2   | 102.1   | mV          | 60 to 140    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| ENC at 5 pF and 1 us peaking, .noise estimate, amplifier core extracted           | enc                             | 167.7    | 192.2   | 226.7   | e-          | at most 250  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Peaking time, no trim                                                             | peaking                         | 0.881    | 0.971   | 1.126   | us          | 0.8 to 1.2   | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Charge gain at the shaper peak, no trim                                           | gain                            | 95.67    | 101.4   | 102.4   | mV/fC       | 60 to 140    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Deviation from a straight line up to 1 fC, share of the peak                      | linearity                       | 0.01129  | 0.03075 | 0.5802  | %           | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Output baseline error 40 us after power-down is released                          | wakeup_baseline                 | 0.1988   | 0.4082  | 1.448   | mV          | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Gain error 40 us after power-down is released                                     | wakeup_gain                     | 0.003989 | 0.0408  | 0.2314  | %           | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Amplifier loop phase margin, detector 2 to 8 pF                                   | phase_margin                    | 74.1     | 76.04   | 97.02   | deg         | at least 55  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Active power                                                                      | power                           | 1.775    | 1.775   | 1.775   | mW          | at most 3    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Model peak amplitude against the transistors                                      | model_agreement                 | 0.9108   | 1.153   | 1.391   | %           | at most 5    | model, parameters from the schematic, csa_core extracted |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Phase margin of the cascode regulation loop                                       | booster_margin                  | 71.69    | 74.3    | 75.63   | deg         | at least 55  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Least phase margin of the shaper's feedback transconductors                       | shaper_margin                   | 71.71    | 73.26   | 74.93   | deg         | at least 55  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Reference within 1% of its final current, after power-down release or supply ramp | startup                         | 1.263    | 1.314   | 1.401   | us          | at most 10   | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Charge gain, every mismatch sample                                                | gain_mismatch                   | 100.6    |         | 102.4   | mV/fC       | 60 to 140    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Peaking time, every mismatch sample                                               | peaking_mismatch                | 0.961    |         | 0.986   | us          | 0.8 to 1.2   | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Deviation from a straight line, every mismatch sample                             | linearity_mismatch              | 0.006071 |         | 0.07359 | %           | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Self-checking sequencer testbench around the channel model                        | logic_bench                     | 0        | 0       | 0       | checks      | at most 0    | RTL and model                                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Outputs still unknown after reset in Icarus                                       | logic_reset                     | 0        | 0       | 0       | outputs     | at most 0    | RTL and model                                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Worst setup slack at the slow and fast corners, 5% derate                         | logic_setup_slack               | 88.07    | 88.07   | 88.07   | ns          | at least 0   | routed layout                                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Worst hold slack at the slow and fast corners, 5% derate                          | logic_hold_slack                | 0.1018   | 0.1018  | 0.1018  | ns          | at least 0   | routed layout                                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Violations after detailed routing                                                 | logic_routing                   | 0        | 0       | 0       | violations  | at most 0    | routed layout                                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| ENC at 5 pF, stretch                                                              | enc_stretch (stretch)           | 167.7    | 192.2   | 226.7   | e-          | at most 150  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Supply current in power-down at 85 C, stretch                                     | pd_current (stretch)            | 2.543    |         | 14.36   | uA          | at most 1    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Supply current in power-down at 85 C, stretch                                     | pd_current_85 (stretch)         | 3.594    | 5.661   | 5.661   | uA          | at most 1    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| CSA reset decay constant, from the 1 fC tail                                      | reset_decay                     | 7.265    | 11.62   | 16.85   | us          | 5 to 20      | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| CSA reset decay constant, every mismatch sample                                   | reset_decay_mismatch            | 11.16    |         | 12.47   | us          | 5 to 20      | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| CSA reset decay constant, every mismatch sample at the extreme corners            | reset_decay_mismatch_corners    | 6.696    |         | 19.31   | us          | 5 to 20      | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Peaking time, every mismatch sample at the extreme corners                        | peaking_mismatch_corners        | 0.871    |         | 1.081   | us          | 0.8 to 1.2   | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| CSA output, channel output and IRST drift over 100 us from the operating point    | rest_drift                      | 0.002758 | 0.06827 | 0.06827 | mV          | at most 0.01 | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Deviation from a straight line up to 1 fC, fast process at -20 C and 1.32 V       | linearity_fast_cold             | 0.0597   |         | 0.0597  | %           | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Least SRST level during a supply ramp with PD high                                | supply_ramp_srst                | 0.9999   | 1       | 1       | of DVDD     | at least 0.9 | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Least distance of READY from DVDD during a supply ramp with PD high               | supply_ramp_ready               | 1        | 1       | 1       | of DVDD     | at least 0.9 | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Output pulse for 1 fC, 18 us after PD falls after a supply ramp                   | supply_ramp_function            | 95.22    | 101.5   | 102.1   | mV          | 60 to 140    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| CSA reset decay constant, fast_hot at the lowest supply                           | reset_decay_low_supply          | 6.609    |         | 6.609   | us          | 5 to 20      | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| CSA reset decay constant, every mismatch sample, fast_hot at the lowest supply    | reset_decay_low_supply_mismatch | 6.095    |         | 7.081   | us          | 5 to 20      | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| CSA loop phase margin with SRST closed, detector 2 to 8 pF                        | srst_margin                     | 60.84    | 61.59   | 75.63   | deg         | at least 55  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Phase margin of the CSA input replica in unity feedback                           | replica_margin                  | 46.33    | 46.33   | 52.24   | deg         | at least 55  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Phase margin of the reference's core loop through xshift                          | reference_margin                | 79.92    | 83.34   | 86.93   | deg         | at least 55  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Output baseline error 40 us after power-down is released, every mismatch sample   | wake_baseline_mismatch          | 0.044    |         | 1.519   | mV          | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Gain error 40 us after power-down is released, every mismatch sample              | wake_gain_mismatch              | 0.001939 |         | 0.2521  | %           | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| CG, FOLD and VR within 2 mV of rest and IN within 1 mV, from the latched values   | latch_release                   | 121.6    | 215.6   | 357.8   | us          | at most 10   | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Routed sequencer netlist against its RTL, sequential equivalence                  | routed_equivalence              | 0        | 0       | 0       | differences | at most 0    | routed netlist and RTL                                   |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+
| Charge gain of the model with parameters from the corner's block simulations      | model_gain                      | 96.88    | 102.7   | 103.3   | mV/fC       | 60 to 140    | model, parameters from the schematic, csa_core extracted |
+-----------------------------------------------------------------------------------+---------------------------------+----------+---------+---------+-------------+--------------+----------------------------------------------------------+

An empty Typ cell means that the row has no run at the typical corner
without mismatch. A row is judged at its worst run. The rows that are not
met, and the open items behind them, are listed in signoff/pending. In
short:

* latch_release is missed. Started from the node values of its latched
  state, the CSA takes 121.6 us (fast_hot) to 357.8 us (slow_cold_high) to
  bring its loop back, against 10 us.
* rest_drift is missed. Over the 100 us after the operating point, the CSA
  output, the channel output and IRST drift by up to 0.068 mV (typical),
  against 0.01 mV.
* replica_margin is missed. The CSA input replica has 46.3 to 52.2 deg of
  phase margin in unity feedback, against 55 deg.
* The stretch rows are missed and gate nothing. The ENC reaches 226.7 e-
  against 150 e-, and the power-down current at 85 C reaches 14.4 uA
  against 1 uA.

Every operating point of this run was reached without source stepping or
ngspice's transient fallback, except in three mismatch samples that needed
source stepping (pulse at slow_cold, samples 7 and 8, and wakeup at
slow_hot, sample 10).

The drawn CSA core has its own configuration, signoff/csa_core.toml, with
one row, given below from the run made beside the channel's.

+------------------------------------------------------------------------+----------------+-------+-------+-------+------+-------------+--------+
| Characteristic                                                         | Row            | Min   | Typ   | Max   | Unit | Limit       | From   |
+========================================================================+================+=======+=======+=======+======+=============+========+
| Amplifier open-loop gain at 10 Hz, core in the CSA's boosters and bias | open_loop_gain | 79.68 | 81.55 | 83.05 | dB   | at least 80 | layout |
+------------------------------------------------------------------------+----------------+-------+-------+-------+------+-------------+--------+

The core bench reads 81.55, 83.05, 79.68, 80.20 and 82.50 dB at typical,
slow_cold, fast_hot, slow_hot and slow_cold_high on the extracted core, so
fast_hot misses the 80 dB by 0.32 dB. The whole configuration took 16 s of
spec checks in the same CI run.

The output pulses for 0.1 to 1 fC at typical are plotted below, from the
pulse bench of the same run (schematic with the CSA core extracted,
scripts/plot_pulses.py). Each curve is taken above its baseline, and the
charge arrives at 1 us.

.. image:: plots/pulses.png

5 Overload recovery
===================

A large charge drives the CSA and the shaper far out of their linear range.
The recovery bench (benches/recovery.sp) puts 10 fC or 100 fC into the
awake channel at 1 us, with 5 pF at IN and 2 pF on OUT. The large charge's
own record gives the last time at which OUT comes back within 2 mV of its
baseline, and OUT's offset from the baseline at the end of the record,
160 us after the charge. A 1 fC test charge in a run of its own after each
delay gives the gain, with the large charge's record taken off at the test
pulse's peak. The figures are from the schematic channel with the CSA core
extracted, made at typical only by ``signoff sim signoff/decayshaper.toml
recovery --corner typical --samples 0`` on commit f4999a7 (16 CPU-minutes).
The other corners have not been run on these circuits.

The baseline after each large charge is given below.

+--------------+--------------------------------+----------------------+
| Large charge | Last return within 2 mV        | Offset at 160 us     |
+==============+================================+======================+
| 10 fC        | 54.3 us                        | -0.02 mV             |
+--------------+--------------------------------+----------------------+
| 100 fC       | none within the record         | -33.0 mV             |
+--------------+--------------------------------+----------------------+

The gain error of the 1 fC test pulse after each delay, in percent of the
settled 1 fC pulse (101.5 mV), is given below.

+--------+-------------+--------------+
| Delay  | after 10 fC | after 100 fC |
+========+=============+==============+
| 5 us   | 1.84        | -99.80       |
+--------+-------------+--------------+
| 10 us  | 1.54        | -61.82       |
+--------+-------------+--------------+
| 20 us  | 0.91        | -56.99       |
+--------+-------------+--------------+
| 40 us  | 0.17        | -42.28       |
+--------+-------------+--------------+
| 80 us  | -0.04       | -25.90       |
+--------+-------------+--------------+
| 150 us | -0.05       | 1.77         |
+--------+-------------+--------------+

After 10 fC the gain is within 2% at every delay from 5 us, and the
baseline is back within 2 mV after 54 us. The baseline tail is the CSA's reset decay seen
through the differentiator without pole-zero cancellation.

After 100 fC the CSA output saturates and the channel is blind. Once the
CSA leaves saturation, the output swings below its baseline, and it is not
back within 2 mV by the end of the record. The gain is still 26% low
80 us after the charge and within 2% at 150 us. At typical a hit of 100 fC
must therefore be taken to blind the channel for at least 80 us, and to
shift its baseline by a third of a 1 fC pulse for longer than 160 us.

6 Supply rejection
==================

Ripple on VDD reaches OUT mainly through the detector capacitance. The CSA's
input device has its source at VDD, so the input node follows VDD, while the
electrode's capacitance returns to VSS, and every millivolt of ripple moves
Cdet times that millivolt of charge into the input. The table gives the
charge at IN whose pulse would be as high as the output ripple, per
millivolt of VDD ripple, with a 5 pF detector. The figures are from the
schematic with the CSA core extracted, made by ``signoff sim
signoff/decayshaper.toml supply_rejection --corner
typical,slow_cold,fast_hot,slow_hot,slow_cold_high --samples 0``
(benches/supply_rejection.sp, an AC run with the ripple on VDD beside a
1 fC transient).

+----------------------------+---------+-----------+----------+----------+----------------+
| Ripple frequency           | typical | slow_cold | fast_hot | slow_hot | slow_cold_high |
+============================+=========+===========+==========+==========+================+
| 100 kHz (e- per mV)        | 21780   | 24150     | 19230    | 22450    | 24380          |
+----------------------------+---------+-----------+----------+----------+----------------+
| 1 MHz (e- per mV)          | 19030   | 15310     | 24120    | 11840    | 15880          |
+----------------------------+---------+-----------+----------+----------+----------------+

One millivolt of ripple is thus worth 2 to 4 fC, or 60 to 140 times the
noise. With the detector capacitance returned to VDD instead of VSS
(``--at vdd_share=1``, typical) the same ripple is worth 599 e- at 100 kHz
and 514 e- at 1 MHz, so the electrode's return and the CSA's supply must be
the same quiet net on the pixel chip, or VDD must be filtered to well below
0.1 mV in the shaper's band.

7 Noise
=======

The ENC at 5 pF and 1 us peaking is a .noise estimate. The channel is not
clocked while it is awake, so the estimate needs no periodic analysis. The
table gives the ENC with the drawn CSA core extracted (C only), from the
noise bench of the sign-off run of section 4.

+------------------------------+---------+-----------+----------+----------+----------------+
| ENC at 5 pF (e- rms)         | typical | slow_cold | fast_hot | slow_hot | slow_cold_high |
+==============================+=========+===========+==========+==========+================+
| extracted core               | 192.2   | 170.2     | 226.7    | 209.0    | 167.7          |
+------------------------------+---------+-----------+----------+----------+----------------+

The input device's flicker noise is the largest part, 119.6 to 148.7 e-
over the corners (scripts/enc_budget.py on the noise runs of the same run,
extracted core).
At slow_hot it leaves about 20 e- in quadrature of the stretch figure of
150 e- for every other source, so that figure is out of reach of this input
device.

8 Wake-up
=========

After PD falls the reference settles within 1.26 to 1.40 us (startup row of
section 4). The sequencer opens SRST 1.925 us after PD falls and raises
READY 39.9 us after PD falls (channel bench at typical, same run). The plot
below shows that run of the channel bench (schematic with the CSA core
extracted and the routed sequencer, drawn by scripts/plot_channel.py): OUT
of the channel that wakes up beside an awake reference channel, SRST, and
the CSA output, with a 1 fC pulse 40 us after the release.

.. image:: plots/channel.png

The supply current in power-down is given below for each run of the channel
bench in the same run (schematic with the CSA core extracted). The stretch
rows pd_current and pd_current_85 take the four runs at 85 C.

+-------------------------------------------+--------------+
| Process, supply and temperature           | Current (uA) |
+===========================================+==============+
| tt, 1.2 V, 27 C (typical)                 | 3.38         |
+-------------------------------------------+--------------+
| ss, 1.08 V, -20 C (slow_cold)             | 2.33         |
+-------------------------------------------+--------------+
| ss, 1.32 V, -20 C (slow_cold_high)        | 3.66         |
+-------------------------------------------+--------------+
| tt, 1.2 V, 85 C                           | 5.66         |
+-------------------------------------------+--------------+
| ss, 1.08 V, 85 C (slow_hot)               | 2.54         |
+-------------------------------------------+--------------+
| ss, 1.32 V, 85 C                          | 3.59         |
+-------------------------------------------+--------------+
| ff, 1.32 V, 85 C (fast_hot)               | 14.36        |
+-------------------------------------------+--------------+

9 Model
=======

The Verilog-A model (model/decayshaper.va, module ``decayshaper_model``)
describes the channel by its equations: the CSA as an amplifier of finite
gain and bandwidth with Cf and the continuous reset across it, the
differentiator and the two integrators as their own state equations, the
follower's gain and the output baseline, the noise as series white, series
flicker and parallel shot sources at the CSA input, and wake-up as a bias
state that follows PD with first-order dynamics. Its parameters are
simulated at each corner by the command bench ``model``
(scripts/model_bench.py), which then runs the model and the transistor
channel on the same 1 fC pulse, with the CSA core extracted in both the
block runs and the transistor channel. The table gives the agreement from
the sign-off run of section 4.

+----------------------------------------+---------+-----------+----------+----------+----------------+
| Figure                                 | typical | slow_cold | fast_hot | slow_hot | slow_cold_high |
+========================================+=========+===========+==========+==========+================+
| peak error against transistors (%)     | 1.15    | 0.91      | 1.33     | 1.39     | 0.98           |
+----------------------------------------+---------+-----------+----------+----------+----------------+
| model gain (mV/fC)                     | 102.7   | 100.1     | 102.5    | 96.9     | 103.3          |
+----------------------------------------+---------+-----------+----------+----------+----------------+
| transistor gain (mV/fC)                | 101.5   | 99.2      | 101.2    | 95.6     | 102.3          |
+----------------------------------------+---------+-----------+----------+----------+----------------+
| model peak time (us)                   | 0.950   | 1.036     | 0.858    | 1.091    | 1.024          |
+----------------------------------------+---------+-----------+----------+----------+----------------+
| transistor peak time (us)              | 0.971   | 1.059     | 0.879    | 1.123    | 1.053          |
+----------------------------------------+---------+-----------+----------+----------+----------------+

The planted fault feedback_cap_halved draws Cf at half its area. Under it
the faults check of the same run read model_gain at 194.5 to 208.5 mV/fC
over the five corners, so the row fails at every corner.

The model is linear. Records too long for CI (linearity to 10 fC, the
output noise spectrum and ENC against detector capacitance) run on it as
make targets and are recorded in the model records document
(doc/model_records.rst).

10 Layout
=========

The CSA core is drawn by layout/csa_core.py (200 by 105 um, gdstk). It has
no DRC error in the kit's KLayout deck, Magic and netgen match it to
circuits/csa_core.spice, and its C-only extraction carries 2530 fF of
wiring (signoff/csa_core.toml). The benches simulate Magic's extraction of
it with parallel fingers merged into 7 devices and all 41 capacitors
(``make layout``), which signoff matches to the schematic. The input device
is one band of 200 fingers with a dummy gate at each end, in one NWell with
the PMOS load rows, and the NMOS sink rows and the cascode sit below it.

.. image:: plots/csa_core.png

The sequencer is routed by the kit's stock OpenROAD flow on a 150 by 150 um
block (``make flow``), with no routing violation and a worst setup and hold
slack of 88.07 and 0.102 ns over the slow and fast libraries with a 5%
derate. Its final netlist runs in the channel benches through d_cosim, and
yosys-abc's dsec proves it equal to the RTL in every sign-off run (row
routed_equivalence).

.. image:: plots/sequencer_layout.png
