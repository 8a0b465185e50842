====================================
decayshaper runs at the crossings
====================================

1. Crossing corners
===================

The specification's ranges allow corners that the sign-off corners do not
reach. The table below lists the crossings that were run. They are kept in
crossings/decayshaper_crossings.toml, outside signoff/, so that CI does not
run them, and ``make crossings`` runs them. The runs recorded here were made
on the schematic CSA core with the sequencer's RTL, before the channel
benches moved onto the extracted core and the routed netlist and before
slow_cold_high became a sign-off corner, and they have not been repeated
since.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - slow_cold_typical_passives
     - ss
     - 1.08 V
     - -20 C
     - typical
   * - fast_hot_low_supply
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - typical_hot_low_supply
     - tt
     - 1.08 V
     - 85 C
     - typical
   * - fast_hot_wcs_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - slow_cold_bcs_passives
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - fast_hot_wcs_passives_low_supply
     - ff
     - 1.08 V
     - 85 C
     - wcs

2. Blocks
=========

Each block's shortest bench ran once at the first five crossings (pulse for
the CSA and the shaper, startup for the reference, follower_design for the
follower, and the loop bench for every feedback loop). All figures come from
the schematic, from one run of ``signoff sim
crossings/decayshaper_crossings.toml pulse startup follower_design loop
--corner ... --samples 0 -j 2`` on the circuits before the CSA's replica,
reset bias and power-down state were rebuilt, and have not been rerun
since. Every row that these benches hold was met at every crossing then. The table gives the
figures, with the loop margins at 2, 5 and 8 pF.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_typical_passives
     - fast_hot_low_supply
     - typical_hot_low_supply
     - fast_hot_wcs_passives
     - slow_cold_bcs_passives
   * - gain (mV/fC)
     - 102.9
     - 103.3
     - 101.7
     - 94.1
     - 106.7
   * - peaking time (us)
     - 0.961
     - 0.913
     - 1.029
     - 1.091
     - 0.859
   * - INL (%)
     - 1.09
     - 0.09
     - 0.37
     - 0.77
     - 1.24
   * - reset decay tau_f (us)
     - 13.5
     - 7.35
     - 11.8
     - 10.6
     - 19.2
   * - reference settling (us)
     - 1.29
     - 1.25
     - 1.33
     - 1.45
     - 1.21
   * - follower output level (V)
     - 0.269
     - 0.365
     - 0.362
     - 0.358
     - 0.274
   * - phase margin (deg)
     - 72.4 / 80.9 / 85.9
     - 76.7 / 87.0 / 94.8
     - 72.6 / 81.4 / 87.0
     - 71.2 / 81.4 / 88.3
     - 74.2 / 82.4 / 87.5
   * - booster margin (deg)
     - 63.0 / 69.1 / 72.9
     - 66.0 / 72.1 / 76.1
     - 64.1 / 70.5 / 74.9
     - 61.5 / 67.0 / 70.9
     - 65.0 / 71.4 / 75.3
   * - SRST-closed margin (deg)
     - 67.7 / 73.3 / 75.4
     - 61.1 / 64.0 / 65.0
     - 60.1 / 62.5 / 62.5
     - 62.8 / 68.0 / 70.2
     - 68.6 / 73.6 / 75.5
   * - shaper margin (deg)
     - 73.5
     - 73.8
     - 74.1
     - 74.3
     - 72.7
   * - replica margin (deg)
     - 73.8
     - 80.5
     - 75.3
     - 81.2
     - 73.2
   * - reference margin (deg)
     - 77.7
     - 87.8
     - 86.4
     - 90.8
     - 76.2

The reset decay constant at slow_cold_bcs_passives (19.2 us) is the
nearest to its 20 us limit of any corner or crossing. It is not held by a
row of its own, and the sign-off corner slow_cold already shows two of ten
mismatch samples above 20 us (reset_decay_mismatch_corners in
signoff/pending), so this crossing is covered by that open item.

3. Channel
==========

The channel bench runs at ff, 85 C with wcs passives at 1.32 and 1.08 V with
``signoff sim crossings/decayshaper_crossings.toml channel --corner
fast_hot_wcs_passives,fast_hot_wcs_passives_low_supply --samples 0 -j 2``.
Both runs met every binding row that the bench holds, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_wcs_passives (1.32 V)
     - fast_hot_wcs_passives_low_supply (1.08 V)
   * - 1 fC pulse after wake-up (mV)
     - 94.0
     - 93.8
   * - wake-up baseline error (mV)
     - 1.44
     - 1.40
   * - wake-up gain error (%)
     - 0.32
     - 0.34
   * - active power (mW)
     - 2.17
     - 1.69
   * - power-down current at 85 C (uA, stretch)
     - 11.9
     - 9.97
