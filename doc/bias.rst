Bias core and current tree
==========================

``hoybq_bias`` makes the one bias current of the macro and hands a copy of it to every OTA. Each output sources the unit current of ``design/sizing.toml`` (0.5 uA) into the IBIAS pin of one unit OTA or of the VCM buffer. Only currents leave the cell, so no bias voltage is routed across the macro.

Circuit
-------

The core is a beta multiplier in weak inversion. ``n2`` is eight times as wide as the diode ``n1`` and has the PTAT resistor ``r1`` (rppd, 70 kOhm) in its source, and the PMOS mirror ``p3``/``p4`` forces equal currents in both branches. The loop settles where the current times ``r1`` equals the difference of the two gate-source voltages, n Vt ln 8. That gives 0.93 uA at tt, rising with absolute temperature.

A PTAT current alone rises 31 % from 0 to 85 °C, so a second current falling with temperature is added. ``pb`` copies the core current into ``n7``, and the follower ``n10`` holds the gate-source voltage of ``n7`` across the CTAT resistor ``r2`` (rppd, 0.96 MOhm). The current through ``r2`` and ``n10`` (0.60 uA at tt) falls with temperature as VGS does. ``n7`` and ``n10`` form a loop whose only high-impedance node is the gate of ``n10``, so it needs no compensation.

Both shares are summed at the tree reference ``p``. ``n10`` draws its CTAT current from ``p`` directly, and ``pshare``, ``nshare`` and ``nsum`` fold a 0.38 uA copy of the PTAT current down and draw it from ``p`` as well. The reference is two output units in parallel (``pref_a``, ``pref_b`` with their cascodes ``prefc_a``, ``prefc_b``), so every output unit (``poutK``, ``pcasK``) carries half the sum. The reference and the outputs are low-voltage cascodes, biased by the long PMOS diode ``ppc``, so every mirror device sees the same drain voltage whatever the OTA presents at IBIAS. The ratio of the two shares (the width of ``pshare`` and the length of ``r2``) was chosen for a flat current over 0 to 85 °C, and the two resistor lengths then scaled together to centre the spread over the corners and crossings.

The start-up circuit is the PMOS ``kick`` from the PMOS gate line ``x`` to the NMOS gate line ``y``. In the zero-current state ``x`` sits at VDD and the gate of ``kick`` (``z``) is held low by the four-diode stack ``load1`` to ``load4``, so ``kick`` pulls ``x`` down and ``y`` up and the core starts. Once the core runs, the small mirror ``sense`` pulls ``z`` up to VDD, 1.1 V above the source of ``kick``, and ``kick`` is off. At the operating point it carries 6e-24 A at tt and 3e-17 A at fast_hot. The stack limits what ``sense`` draws to 3.3 nA at tt and 27 nA at fast_hot (``benches/bias.py --quiescent`` at each corner, schematic).

.. list-table:: Devices, and their currents at tt on the schematic (``.op`` of ``benches/bias.py``)
   :header-rows: 1

   * - device
     - type
     - W/L (um)
     - fingers
     - current (uA)
   * - n1
     - nmos
     - 20 / 2
     - 4
     - 0.93
   * - n2
     - nmos
     - 160 / 2
     - 32
     - 0.93
   * - p3, p4, pb
     - pmos
     - 4 / 10
     - 1
     - 0.93
   * - r1
     - rppd
     - 0.5 / 45.27, 2 bends
     -
     - 0.93
   * - n7
     - nmos
     - 20 / 2
     - 4
     - 0.93
   * - n10
     - nmos
     - 4 / 2
     - 1
     - 0.60
   * - r2
     - rppd
     - 0.5 / 50.13, 36 bends
     -
     - 0.60
   * - pshare
     - pmos
     - 1.6 / 10
     - 1
     - 0.38
   * - nshare, nsum
     - nmos
     - 4 / 16
     - 1
     - 0.38
   * - pref_a, pref_b, poutK
     - pmos
     - 2 / 8
     - 1
     - 0.49
   * - prefc_a, prefc_b, pcasK
     - pmos
     - 2 / 2
     - 1
     - 0.49
   * - ppc
     - pmos
     - 0.4 / 40
     - 1
     - 0.17
   * - npc
     - nmos
     - 1 / 8
     - 1
     - 0.17
   * - kick
     - pmos
     - 0.5 / 2
     - 1
     - 0
   * - sense
     - pmos
     - 0.3 / 30
     - 1
     - 0.003
   * - load1 to load4
     - nmos
     - 0.3 / 10
     - 1
     - 0.003

For rppd, l is one of the b + 1 straight parts, as the kit's model and PCell take it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - IB0 to IB8
     - output
     - unit current (0.5 uA) sourced into the IBIAS pin of one unit OTA, one pin per copy (``ota_outputs`` in ``design/sizing.toml``)
   * - IBVCM
     - output
     - unit current for the VCM buffer
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground and substrate

The number of OTA outputs is a parameter until the capacitance allocation fixes the number of unit OTAs. Netlist, layout, LEF and symbol (``python -m hoybq.symbol``) all follow it.

Layout
------

The cell is 146.4 x 65.7 um. The transistors sit in the four rows of the layout module, like the OTA's, with the output mirrors and the reference pair in the middle of the lower PMOS row and their cascodes in the upper one. The two resistors lie in a bank below the NMOS rows, between two bars of the substrate ring and outside the thick-oxide boxes. There are no dummy devices or dummy resistor strips, and ``n1`` and ``n2`` are placed side by side rather than interleaved, so gradients across the core are not rejected. The LEF places every IB pin on the right edge.

Performance
-----------

``benches/bias.py`` loads every output with a diode of the size of the OTA's ``nref`` through a 0 V ammeter, so each output sees the voltage that an OTA input presents at that corner. It prints ``error_pct`` for every output against the unit current in four states:

- the operating point,
- 2 ms after VDD ramps from 0 V in 1 us with every node discharged (``uic``),
- the same after a 10 ms ramp,
- 1 ms after the core is forced into its zero-current state with ``.ic`` (PMOS gates at VDD, NMOS gates at 0 V) and VDD held.

The ramps alone cannot show that the start-up circuit works. With the gate of ``kick`` tied to its source, both ramps still start the core at all three corners, because the displacement currents of the ramp itself lift ``y``. Only the held zero state tells: without the kick the outputs are still at -99.9 % after 1 ms at tt and slow_cold (``benches/bias.py --corner slow_cold --netlist`` of such a copy). The planted fault ``startup_never_kicks`` is exactly this change, and ``signoff run`` catches it in bias_current.

The locked row bias_current takes the worst ``error_pct`` at 0, 27 and 85 °C over 10 mismatch samples. signoff draws a row's samples at the typical corner only, so our own row bias_current_corners draws the same samples at slow_cold and fast_hot. Both rows run on the extracted cell.

Spread over corners, crossings and temperature
----------------------------------------------

The table gives the least and greatest ``error_pct`` of every output in every state, over 10 mismatch samples, on the extracted cell. It comes from ``python -m hoybq.simulation.crossings --netlist build/extracted/hoybq_bias.spice`` (seeds 1 to 10, the kit's mismatch sections), which runs the bias bench at the three CI corners and at the four crossings of ``design/crossings.toml``, each at 0, 27 and 85 °C.

.. list-table:: error_pct, least to greatest (%)
   :header-rows: 1

   * - condition
     - transistors, passives, VDD
     - 0 °C
     - 27 °C
     - 85 °C
   * - tt
     - tt, typ, 3.3 V
     - -3.9 to +1.8
     - -3.7 to +1.7
     - -3.9 to +1.2
   * - slow_cold
     - ss, wcs, 3.0 V
     - -9.7 to -4.5
     - -9.6 to -4.5
     - -9.9 to -5.2
   * - fast_hot
     - ff, bcs, 3.6 V
     - +3.1 to +9.3
     - +3.4 to +9.4
     - +3.5 to +9.0
   * - fast_hot_3v0
     - ff, bcs, 3.0 V
     - +1.9 to +8.1
     - +2.3 to +8.2
     - +2.3 to +7.8
   * - fast_wcs_hot_3v0
     - ff, wcs, 3.0 V
     - -18.3 to -13.1
     - -18.1 to -13.1
     - -18.3 to -13.7
   * - slow_bcs_hot
     - ss, bcs, 3.6 V
     - +13.6 to +19.8
     - +13.9 to +19.8
     - +13.8 to +19.3
   * - slow_hot_3v0
     - ss, wcs, 3.0 V
     - -9.7 to -4.5
     - -9.6 to -4.5
     - -9.9 to -5.2

slow_hot_3v0 differs from slow_cold only in its temperature, which the row sets, so its figures repeat slow_cold's.

Over 0 to 85 °C each bound in the table moves by 0.8 % at most, so the temperature compensation works at every corner. What remains is rppd's ±10 % sheet resistance, which both shares follow, the VGS spread of ``n7`` (ss and ff transistors move the current by +4.6 % and -4.8 % against tt, at 27 °C and 3.3 V with typical resistors), about 1 % from the supply between 3.0 and 3.6 V, and mismatch (about ±3 % within one corner). The process and supply figures are from ``benches/bias.py --process ss --res typ --temp 27 --vdd 3.3`` and its neighbours on the schematic. At the CI corners ss goes with wcs and ff with bcs, so process and resistor partly cancel. At the crossings they add. Fast transistors with wcs passives reach -18.3 % and slow transistors with bcs passives +19.8 %, against the plan's target of ±15 %. The locked row allows ±25 % and holds everywhere, but the supply budget, which counted on +15 % at the ss/bcs/85 °C crossing, must take +20 % there. This is listed as the miss ``bias_spread_15pct``.

Trying to trade the CTAT share for a lower process spread did not help. With ``n7`` in deeper weak inversion (a quarter of the bias current in ``pb``), the share needed for a flat slope shrank, but the relative spread between ss and ff stayed at 9.2 % against 9.4 % (the op at 27 °C, typical resistors, schematic, on an earlier sizing with 2/8 share mirrors).

Start-up
--------

``benches/bias.py --start`` forces the zero-current state as above and prints the time until the slowest output stays at 90 % of the unit current. On the extracted cell it is 0.86 us at tt, 1.48 us at slow_cold and 0.57 us at fast_hot (``signoff run``, row bias_start, max 10 us). With the kick removed, the core at slow_cold stays dead for the whole 20 us of the run.

Current drawn
-------------

With every output loaded, the cell draws 9.24 uA from VDD at tt, 8.28 uA at slow_cold and 10.77 uA at fast_hot (``supply_ua`` of ``benches/bias.py`` on the extracted cell). The outputs account for 4.9 uA of that at tt. The core, the CTAT leg, the folded PTAT share, the reference and the cascode bias draw the rest (``core_ua``): 4.33, 3.67 and 5.49 uA, inside the 10 uA of the plan's supply budget.

Hand check
----------

``python -m hoybq.simulation.bias_hand`` computes the unit current from the formulas, using only the sizing, the kit's sheet resistance of each passive corner and diode curves of single devices. The PTAT term solves I r1 (1 + eta) = VGS(n1, I) - VGS(n2, I), where eta is the body-effect slope of ``n2`` with its source at I r1. ``n2``'s source sits 65 mV above the substrate, which raises its VGS noticeably, and without eta the hand PTAT share comes out about a third high. In weak inversion the difference would be n Vt ln 8, and the loop's effective n is 1.14 here. The CTAT term is VGS(n7) at the core current over r2. Each resistor is rsh times its length over its width plus 12 nm, plus 35 ohm um / w for each head, as in the kit's model (``test_rppd_resistance_by_hand_agrees_with_the_model`` holds this to 0.5 %).

.. list-table:: Unit current by hand and simulated (schematic .op), in uA
   :header-rows: 1

   * - corner
     - temp (°C)
     - PTAT share
     - CTAT share
     - hand
     - simulated
   * - tt
     - 0
     - 0.162
     - 0.312
     - 0.474
     - 0.491
   * - tt
     - 27
     - 0.176
     - 0.299
     - 0.475
     - 0.492
   * - tt
     - 85
     - 0.207
     - 0.267
     - 0.474
     - 0.490
   * - slow_cold
     - 0
     - 0.146
     - 0.303
     - 0.449
     - 0.461
   * - slow_cold
     - 85
     - 0.187
     - 0.261
     - 0.447
     - 0.459
   * - fast_hot
     - 0
     - 0.182
     - 0.322
     - 0.504
     - 0.527
   * - fast_hot
     - 85
     - 0.232
     - 0.274
     - 0.505
     - 0.528

The hand figures lie 2.6 to 4.4 % below the simulation. The spread from slow_cold to fast_hot is 12.2 % by hand and 14.0 % simulated, and both are flat over temperature. The rest of the difference is the drain voltage of ``n2`` and ``p4``, which the single-device curves leave out.
