==========================
decayshaper model records
==========================

1. Model and runs
=================

The Verilog-A model model/decayshaper.va (module ``decayshaper_model``)
stands for the whole analog channel in records too long for CI. Every record
below runs the model with its typical defaults, compiled by OpenVAF to
build/model/decayshaper.osdi, in ngspice decks of its own with a 5 pF
detector from IN to VSS, a 2 pF load on OUT and PD and SRST at VSS. A charge
is a 20 ns current pulse drawn out of IN, as in the pulse bench. Each make
target runs its deck in a folder under build/model_records/, prints its
figures and writes a plot under doc/plots/ with scripts/model_records.py.

The targets are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Target
     - Deck
     - Plot
   * - ``make model-linearity``
     - benches/model_linearity.sp
     - doc/plots/model_linearity.png
   * - ``make model-noise``
     - benches/model_noise.sp
     - doc/plots/model_noise.png
   * - ``make model-enc``
     - benches/model_noise.sp
     - doc/plots/model_enc.png

Every figure of sections 2 to 4 is from the model, unless it is marked as a
transistor figure, and was made by the targets above on the model of this
commit.

2. Linearity
============

The peak above the baseline was taken for 20 charges from 0.1 to 10 fC, one
transient each. A straight line was fitted by least squares to the ten
points up to 1 fC, and the deviation of every point is given as a share of
the line at its charge. The results of ``make model-linearity`` are given in
the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Gain of the fitted line
     - 102.52 mV/fC
   * - Largest deviation up to 1 fC, of the 1 fC peak
     - 0.0004 %
   * - Largest deviation up to 10 fC
     - 0.007 %
   * - Charge where the deviation leaves 2 %
     - not reached up to 10 fC

The model has no output swing limit, so its pulse stays linear past the
supply (the 10 fC peak is 1025 mV above a 0.334 V baseline). This record
therefore shows the model's linear equations only and says nothing about
where the transistors compress. The transistor figure up to 1 fC is the
pulse bench's linearity row.

.. image:: plots/model_linearity.png

3. Output noise
===============

The output noise was taken by ``.noise`` from 1 Hz to 100 MHz at 20 points
per decade, the band of the noise bench. scripts/model_records.py
integrates the spectrum and checks the result against ngspice's own total
within 2 % (2952.8 against 2952.3 uV rms). The ENC is ngspice's total divided
by the 1 fC peak of the same deck. The results of ``make model-noise`` at 5 pF are given in the
table below, beside the noise bench on the extracted core at typical (the
sign-off run that ``bash .ci/run`` made on a clean clone of commit df67ebd,
before the CSA's replica, reset bias and power-down state were rebuilt; the
model records have not been rerun since).

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors (extracted core)
   * - Integrated output noise
     - 2952 uV rms
     - 3193 uV rms
   * - 1 fC peak
     - 102.5 mV
     - 101.2 mV
   * - ENC at 5 pF
     - 179.7 e-
     - 197.0 e-
   * - Output noise density at 1 kHz
     - 204 nV/rtHz
     -
   * - Output noise density at 100 kHz
     - 3758 nV/rtHz
     -

The model's ENC is 8.8 % below the transistor figure at 5 pF, although its
noise parameters (en_white, kf_flicker and i_shot) are fitted to the noise
bench at typical by the model bench. The model therefore gives the shape of
the ENC against capacitance, and the transistor figure stays the one that
counts.

.. image:: plots/model_noise.png

4. ENC against detector capacitance
===================================

``make model-enc`` runs the deck of section 3 from 2 to 8 pF in 1 pF steps.
The transistor points are from the noise bench on the extracted core at typical,
``signoff sim signoff/decayshaper.toml noise --corner typical --at
cdet=2p,5p,8p``, for which benches/noise.sp takes its detector capacitance
from the parameter cdet (5 pF by default). The results are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Detector
     - Model ENC
     - Transistor ENC (extracted core)
     - Model against transistors
   * - 2 pF
     - 128.7 e-
     - 136.8 e-
     - -5.9 %
   * - 3 pF
     - 144.4 e-
     -
     -
   * - 4 pF
     - 161.6 e-
     -
     -
   * - 5 pF
     - 179.7 e-
     - 197.0 e-
     - -8.7 %
   * - 6 pF
     - 198.6 e-
     -
     -
   * - 7 pF
     - 218.0 e-
     -
     -
   * - 8 pF
     - 237.9 e-
     - 266.9 e-
     - -10.9 %

The specification's ENC limit of 250 e- applies at 5 pF. At 8 pF the
transistors read 266.9 e-, which no row holds.

.. image:: plots/model_enc.png

5. Sequencer testbench around the model
=======================================

``make logic-bench`` runs the Icarus testbench of the sequencer
(tb/wake_sequencer_tb.sv) and then benches/logic_model.sp, in which the
compiled sequencer (d_cosim with Icarus) drives the PD and SRST pins of the
model. The clock is 10 MHz and PD has 1 ns edges, both through 100 ohm.
PD rises 10 ns into the run, because d_cosim passes no event for the level
of the operating point, and then falls three times, at 13, 47 and 81 ns
after a clock edge, for 64, 75 and 61.2 us. It is high for at least 2.5 us
between the cycles.

The deck holds four model instances. Two are woken by the sequencer (quiet
and probe) and two stay awake from the operating point (awake and
reference). Probe and awake receive 1 fC through a capacitor of 1 fC / VDD
from a copy of READY of opposite sign, so the test charge is an electron
charge that arrives with READY's edge. The same copy draws the opposite
charge when READY falls, and its tail still lies on the awake channel in the
next cycle (0.25 mV at READY), so each pulse is taken above its own level at
READY. scripts/logic_model.py reads the
waveforms and checks each cycle. scripts/logic_total.py adds the failures of
both testbenches into the one ``failures`` figure of the logic_bench row.

The checks are given in the table below.

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - Bias settling
     - V(bias) stays within 0.1 % of 1 from at most 2 us after PD falls
   * - SRST release
     - SRST opens once per cycle, with V(bias) within 0.1 % of 1
   * - Baseline at READY
     - OUT of quiet within 2 mV of the reference's OUT when READY rises
   * - Baseline after READY
     - the same, from READY until PD rises
   * - Gain at READY
     - the peak of probe above quiet within 2 % of the peak of awake above reference, each above its level at READY
   * - READY fall
     - READY falls within 50 ns of PD rising
   * - Outputs in power-down
     - SRST high and READY low from 50 ns after PD rises until PD falls

The figures of one ``signoff sim signoff/decayshaper.toml logic --corner
typical`` run with the model of this commit are given in the table below.
The worst of the three cycles is shown.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Failed cycles
   * - Bias settling after PD falls
     - 1.911 us
     - 0
   * - Bias error when SRST opens
     - 0.095 %
     - 0
   * - Baseline error at READY
     - 0 mV
     - 0
   * - Baseline error from READY to PD
     - 0.032 mV
     - 0
   * - Gain error at READY
     - 0.019 %
     - 0
   * - READY fall after PD rises
     - 1.6 ns
     - 0
   * - Outputs in power-down
     -
     - 0

The logic_bench row reads 0 failures with this model, and the Icarus
testbench reads none either. The margins are small. The model's bias state
has a time constant of 0.276 us (tau_b), which comes within 0.1 % of 1 after
1.911 us, and SRST opens 1.92 to 1.99 us after PD falls, so the bias is
0.075 to 0.095 % off 1 at the release. The release check fails for a tau_b
above 0.278 us, and the settling check above 0.289 us. With an earlier model whose tau_b was 0.3 us, the bias settled
in 2.085 us, was 0.166 % off when SRST opened, and the row read 6 failures.
The model's baseline is exactly settled at READY because its SRST charge
injection (q_srst) is zero, so the baseline checks hold the model's own
recovery only.
