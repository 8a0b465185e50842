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
``bash .ci/run`` made on a clean clone of commit df67ebd, whose CSA had the
shared cascode gate, the old replica bank and the 14 um reset that later
commits replaced, so its figures are not those of the current circuits
(spec checks 1059 s on 8 cores, beside the run of the CSA core). The README
gives the binding rows of the current circuits. The whole CI run took 19.9 minutes and 144.0
CPU-minutes. The column From names the
netlist that the figure was simulated on. Every transistor figure is from
the channel's schematic with the drawn CSA core extracted (Magic's C-only
extraction with parallel fingers merged), and the sequencer in the channel
and supply ramp benches is its routed netlist.

+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Characteristic                                                                    | Row                             | Min     | Typ    | Max    | Unit        | Limit        | From                                                     |
+===================================================================================+=================================+=========+========+========+=============+==============+==========================================================+
| Output pulse for 1 fC after wake-up, whole channel, typical                       | function_typical                | 100.9   | 100.9  | 100.9  | mV          | 60 to 140    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Output pulse for 1 fC after wake-up, whole channel                                | function                        | 94.83   | 100.9  | 101.5  | mV          | 60 to 140    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| ENC at 5 pF and 1 us peaking, .noise estimate, amplifier core extracted           | enc                             | 174.9   | 197    | 230.5  | e-          | at most 250  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Peaking time, no trim                                                             | peaking                         | 0.886   | 0.986  | 1.136  | us          | 0.8 to 1.2   | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Charge gain at the shaper peak, no trim                                           | gain                            | 96.24   | 100.8  | 101.5  | mV/fC       | 60 to 140    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Deviation from a straight line up to 1 fC, share of the peak                      | linearity                       | 0.755   | 0.9684 | 1.461  | %           | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Output baseline error 40 us after power-down is released                          | wakeup_baseline                 | 0.031   | 0.1466 | 1.919  | mV          | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Gain error 40 us after power-down is released                                     | wakeup_gain                     | 0.06198 | 0.1008 | 0.5247 | %           | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Amplifier loop phase margin, detector 2 to 8 pF                                   | phase_margin                    | 74.09   | 76.03  | 96.68  | deg         | at least 55  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Active power                                                                      | power                           | 1.766   | 1.766  | 1.766  | mW          | at most 3    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Model peak amplitude against the transistors                                      | model_agreement                 | 0.9347  | 1.278  | 1.423  | %           | at most 5    | model, parameters from the schematic, csa_core extracted |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Phase margin of the cascode regulation loop                                       | booster_margin                  | 71.41   | 74.1   | 75.46  | deg         | at least 55  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Least phase margin of the shaper's feedback transconductors                       | shaper_margin                   | 72      | 73     | 74.23  | deg         | at least 55  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Reference within 1% of its final current, after power-down release or supply ramp | startup                         | 1.265   | 1.308  | 1.409  | us          | at most 10   | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Charge gain, every mismatch sample                                                | gain_mismatch                   | 96.68   |        | 101.8  | mV/fC       | 60 to 140    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Peaking time, every mismatch sample                                               | peaking_mismatch                | 0.981   |        | 1.001  | us          | 0.8 to 1.2   | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Deviation from a straight line, every mismatch sample                             | linearity_mismatch              | 0.9149  |        | 1.203  | %           | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Self-checking sequencer testbench around the channel model                        | logic_bench                     | 0       | 0      | 0      | checks      | at most 0    | RTL and model                                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Outputs still unknown after reset in Icarus                                       | logic_reset                     | 0       | 0      | 0      | outputs     | at most 0    | RTL and model                                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Worst setup slack at the slow and fast corners, 5% derate                         | logic_setup_slack               | 88.07   | 88.07  | 88.07  | ns          | at least 0   | routed layout                                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Worst hold slack at the slow and fast corners, 5% derate                          | logic_hold_slack                | 0.1018  | 0.1018 | 0.1018 | ns          | at least 0   | routed layout                                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Violations after detailed routing                                                 | logic_routing                   | 0       | 0      | 0      | violations  | at most 0    | routed layout                                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| ENC at 5 pF, stretch                                                              | enc_stretch (stretch)           | 174.9   | 197    | 230.5  | e-          | at most 150  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Supply current in power-down at 85 C, stretch                                     | pd_current (stretch)            | 1.088   | 3.801  | 10.89  | uA          | at most 1    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| CSA reset decay constant, from the 1 fC tail                                      | reset_decay                     |         |        |        | us          | 5 to 20      | not measured                                             |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| CSA reset decay constant, every mismatch sample                                   | reset_decay_mismatch            | 11.76   |        | 14.36  | us          | 5 to 20      | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| CSA reset decay constant, every mismatch sample at the extreme corners            | reset_decay_mismatch_corners    | 8.046   |        | 18.55  | us          | 5 to 20      | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Peaking time, every mismatch sample at the extreme corners                        | peaking_mismatch_corners        | 0.886   |        | 1.091  | us          | 0.8 to 1.2   | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Least SRST level during a supply ramp with PD high                                | supply_ramp_srst                | 0.9999  | 1      | 1      | of DVDD     | at least 0.9 | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Least distance of READY from DVDD during a supply ramp with PD high               | supply_ramp_ready               | 1       | 1      | 1      | of DVDD     | at least 0.9 | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Output pulse for 1 fC, 18 us after PD falls after a supply ramp                   | supply_ramp_function            | 94.02   | 101    | 102    | mV          | 60 to 140    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| CSA reset decay constant, fast_hot at the lowest supply                           | reset_decay_low_supply          | 8.042   |        | 8.042  | us          | 5 to 20      | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| CSA reset decay constant, every mismatch sample, fast_hot at the lowest supply    | reset_decay_low_supply_mismatch | 7.283   |        | 8.712  | us          | 5 to 20      | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| CSA loop phase margin with SRST closed, detector 2 to 8 pF                        | srst_margin                     | 60.9    | 61.74  | 75.86  | deg         | at least 55  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Phase margin of the CSA input replica in unity feedback                           | replica_margin                  | 73.55   | 73.55  | 80.08  | deg         | at least 55  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Phase margin of the reference's core loop through xshift                          | reference_margin                | 78.94   | 82.62  | 87.58  | deg         | at least 55  | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Output baseline error 40 us after power-down is released, every mismatch sample   | wake_baseline_mismatch          | 0.017   |        | 29.59  | mV          | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Gain error 40 us after power-down is released, every mismatch sample              | wake_gain_mismatch              | 0.02946 |        | 6.185  | %           | at most 2    | schematic, csa_core extracted                            |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Routed sequencer netlist against its RTL, sequential equivalence                  | routed_equivalence              | 0       | 0      | 0      | differences | at most 0    | routed netlist and RTL                                   |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+
| Charge gain of the model with parameters from the corner's block simulations      | model_gain                      | 96.92   | 102.5  | 103.4  | mV/fC       | 60 to 140    | model, parameters from the schematic, csa_core extracted |
+-----------------------------------------------------------------------------------+---------------------------------+---------+--------+--------+-------------+--------------+----------------------------------------------------------+

A row whose cells are empty gave no figure in at least one of its runs, and
a row is judged at its worst run. The rows that are not met, and the open
items behind them, are listed in signoff/pending. In short:

* reset_decay gives no figure at slow_cold_high, where the 1 fC step has not
  fallen by 1/e within the pulse bench's 32 us record. The operating point
  there is no rest state, so the output drifts under the decay. The other
  corners read 8.86 to 16.87 us.
* wake_baseline_mismatch and wake_gain_mismatch hold at slow_hot (at most
  0.50 mV and 0.86%), while one fast_hot sample of ten is 29.6 mV and 6.19%
  off 40 us after release.
* The stretch rows (ENC of 150 e- and 1 uA in power-down at 85 C) are
  missed and gate nothing.

The channel's operating point in the channel and wakeup benches is reached
by ngspice's transient fallback, and the CSA has a second, latched state.
Which state a run finds depends on the order of the netlist's elements. The
extracted core's netlist is therefore written in a fixed order. With
Magic's own order, wakeup_baseline and wakeup_gain read 30.6 mV and 372% at
slow_hot and three slow_cold samples of reset_decay_mismatch_corners gave no
figure, where this run meets all three rows.

The drawn CSA core has its own configuration, signoff/csa_core.toml, with
one row, given below from the run made beside the channel's.

+------------------------------------------------------------------------+----------------+-------+-------+-------+------+-------------+--------+
| Characteristic                                                         | Row            | Min   | Typ   | Max   | Unit | Limit       | From   |
+========================================================================+================+=======+=======+=======+======+=============+========+
| Amplifier open-loop gain at 10 Hz, core in the CSA's boosters and bias | open_loop_gain | 79.84 | 81.73 | 83.21 | dB   | at least 80 | layout |
+------------------------------------------------------------------------+----------------+-------+-------+-------+------+-------------+--------+

The core bench reads 81.73, 83.21, 79.84, 80.13 and 82.78 dB at typical,
slow_cold, fast_hot, slow_hot and slow_cold_high on the extracted core, so
fast_hot misses the 80 dB by 0.16 dB. The whole configuration took 18 s of
spec checks in the same CI run.

The output pulses for 0.1 to 1 fC at typical are plotted below, from the
pulse bench of the same run (schematic with the CSA core extracted,
scripts/plot_pulses.py). Each
curve is taken above its baseline, and the charge arrives at 1 us.

.. image:: plots/pulses.png

5 Overload recovery
===================

A large charge drives the CSA and the shaper far out of their linear range.
The recovery bench (benches/recovery.sp) puts 10 fC or 100 fC into the
awake channel at 1 us. The large charge's own record gives the last time at
which OUT is more than 2 mV off its baseline, and a 1 fC test charge in a
run of its own after each delay gives the gain, with the large charge's
record taken off at the test pulse's peak. The figures are from the
schematic with the CSA core extracted, made by ``signoff sim
signoff/decayshaper.toml recovery --corner
typical,slow_cold,fast_hot,slow_hot,slow_cold_high --samples 0`` (64
CPU-minutes on 5 cores).

The time until the baseline is back within 2 mV for good is given below.

+-----------------+---------+-----------+----------+----------+----------------+
| Large charge    | typical | slow_cold | fast_hot | slow_hot | slow_cold_high |
+=================+=========+===========+==========+==========+================+
| 10 fC (us)      | 60.0    | 74.1      | 42.4     | 69.4     | 2.8            |
+-----------------+---------+-----------+----------+----------+----------------+
| 100 fC (us)     | 5.3     | 6.1       | 131.4    | 6.2      | 6.0            |
+-----------------+---------+-----------+----------+----------+----------------+

The gain error of the 1 fC test pulse after each delay, in percent of the
settled 1 fC pulse, is given below.

+--------+---------+-----------+----------+----------+----------------+
| Delay  | typical | slow_cold | fast_hot | slow_hot | slow_cold_high |
+========+=========+===========+==========+==========+================+
| after 10 fC                                                         |
+--------+---------+-----------+----------+----------+----------------+
| 5 us   | 4.71    | 4.04      | 5.73     | -4.11    | 3.27           |
+--------+---------+-----------+----------+----------+----------------+
| 10 us  | 4.22    | 3.76      | 4.61     | -3.64    | 2.92           |
+--------+---------+-----------+----------+----------+----------------+
| 20 us  | 3.03    | 3.08      | 2.28     | -2.72    | 2.09           |
+--------+---------+-----------+----------+----------+----------------+
| 40 us  | 1.01    | 1.55      | 0.24     | -1.24    | 0.29           |
+--------+---------+-----------+----------+----------+----------------+
| 80 us  | 0.05    | 0.18      | -0.04    | -0.14    | -1.52          |
+--------+---------+-----------+----------+----------+----------------+
| 150 us | 0.00    | 0.00      | -0.04    | 0.00     | -1.81          |
+--------+---------+-----------+----------+----------+----------------+
| after 100 fC                                                        |
+--------+---------+-----------+----------+----------+----------------+
| 5 us   | -100.0  | -99.83    | -77.62   | -100.2   | -99.29         |
+--------+---------+-----------+----------+----------+----------------+
| 10 us  | -60.78  | -21.68    | -77.04   | -58.64   | -21.24         |
+--------+---------+-----------+----------+----------+----------------+
| 20 us  | -56.97  | -21.54    | -75.32   | -54.86   | -21.07         |
+--------+---------+-----------+----------+----------+----------------+
| 40 us  | -44.93  | -21.36    | -67.63   | -45.31   | -20.80         |
+--------+---------+-----------+----------+----------+----------------+
| 80 us  | -25.06  | -21.08    | 6.44     | -33.08   | -20.41         |
+--------+---------+-----------+----------+----------+----------------+
| 150 us | 5.81    | -15.39    | -0.08    | -6.11    | -18.68         |
+--------+---------+-----------+----------+----------+----------------+

After 10 fC the gain is within 2% between 20 and 40 us at every corner but
slow_cold_high, and the channel has recovered once the baseline is, after
42 to 74 us. The baseline tail is the CSA's reset decay seen through the
differentiator without pole-zero cancellation, so it is longest where tau_f
is longest. At slow_cold_high, where the reset decay is lost in the drift
of the operating point (pending reset_decay), the gain is still 1.8% low
after 150 us, and the output is within 2 mV of its baseline from 2.8 us on
while the gain is still off, so the baseline figure alone does not show the
recovery there.

After 100 fC the CSA output saturates and the channel is blind. Its output
returns to the baseline within about 6 us at four corners only because the
saturated CSA passes no signal, and the gain is still 5.8 to 18.7% off
after 150 us there. At fast_hot, where tau_f is shortest, the gain is
within 2% between 80 and 150 us and the baseline after 131 us. A hit of
100 fC must therefore be taken to blind the channel for more than 150 us,
except at fast_hot.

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
| extracted core               | 197.0   | 174.9     | 230.5    | 196.3    | 175.2          |
+------------------------------+---------+-----------+----------+----------+----------------+

The merged extraction that the benches simulate reads within 0.1% of
signoff's own extraction with one device for each finger (196.96 against
197.11 e- at typical).

The ENC budget, split by source at every corner, is given in the ENC budget
document (doc/enc_budget.rst). The input device's flicker noise is the
largest part, 125.5 to 153.8 e-, so the stretch figure of 150 e- is out of
reach of this input device. The shares at the five corners are plotted
below (extracted core, same run).

.. image:: plots/noise_shares.png

The ENC against detector capacitance is plotted below. The line is the
model (``make model-enc``, typical defaults) and the points are the noise
bench on the extracted core at typical (``signoff sim
signoff/decayshaper.toml noise --corner typical --at cdet=2p,5p,8p``),
which reads 136.8, 197.0 and 266.9 e- at 2, 5 and 8 pF. The model reads
below the transistors, because it carries the CSA's noise sources only.

.. image:: plots/model_enc.png

8 Wake-up
=========

After PD falls the reference settles within 1.27 to 1.41 us (startup row of
section 4), and the sequencer opens SRST 1.925 us after PD falls (channel
bench of the same run) and raises READY 40 us after it. The plot below
shows the channel bench at typical (schematic with the CSA core extracted
and the routed sequencer, from ``make channel``): OUT of the channel that
wakes up beside an awake reference channel, SRST, and the CSA output, with
a 1 fC pulse 40 us after the release.

.. image:: plots/channel.png

The supply current in power-down (the stretch row pd_current) is leakage of
the sg13_lv devices and rises to about 10.9 uA at 85 C on the fast process
(sign-off run of section 4, schematic with the CSA core extracted).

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
| peak error against transistors (%)     | 1.28    | 1.21      | 1.42     | 1.39     | 0.93           |
+----------------------------------------+---------+-----------+----------+----------+----------------+
| model gain (mV/fC)                     | 102.5   | 100.3     | 103.4    | 96.9     | 100.3          |
+----------------------------------------+---------+-----------+----------+----------+----------------+
| transistor gain (mV/fC)                | 101.2   | 99.1      | 102.0    | 95.6     | 101.3          |
+----------------------------------------+---------+-----------+----------+----------+----------------+
| model peak time (us)                   | 0.953   | 1.035     | 0.861    | 1.094    | 1.032          |
+----------------------------------------+---------+-----------+----------+----------+----------------+
| transistor peak time (us)              | 0.983   | 1.069     | 0.887    | 1.135    | 1.077          |
+----------------------------------------+---------+-----------+----------+----------+----------------+

The planted fault feedback_cap_halved draws Cf at half its area. It moved
the model's gain to 171.8 to 206.1 mV/fC over the first four corners (model
bench on a patched copy of an earlier release with the schematic core,
``signoff sim``), and the faults check of the sign-off run of section 4
finds the row model_gain failing under it.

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
