OTA
===

``hoybq_ota`` is the unit amplifier of the macro, a single-stage folded cascode biased from one unit current. Every OTA position of the filter uses a position OTA ``hoybq_ota_xN``, whose core is N times the unit's while its bias leg is drawn once and fed by the same single unit current. Gain and swing stay the unit's, while gm, slew and supply current scale with N and the input-referred noise density falls as 1/√N. ``hoybq_ota`` is the position OTA of one core, and the cells for N = 2, 3 and 6 are the other counts that the allocation asks for (``design/capacitors.toml``).

Circuit
-------

The OTA is a single-stage folded cascode with a PMOS input pair (``in_p``, ``in_n``) and NMOS folding sinks (``sink_l``, ``sink_r``). NMOS cascodes (``ncas``) fold the signal up into a wide-swing PMOS cascode mirror (``pcas``, ``mir``), whose left side is the diode, so the output is taken on the right. INP is the gate on the diode side and INN the gate on the output side. There is no compensation capacitor, and the load capacitance sets the dominant pole. The phase margin is therefore lowest into small loads. It is 85° into 10 pF and falls to about 60° into 0.5 to 1 pF, where the unity-gain frequency of a few MHz reaches the non-dominant poles of the cell.

The cell makes its own bias from one unit current. The bias tree sources 0.5 uA into IBIAS, where it flows through the cascoded NMOS reference (``nrefc``, ``nref``) to VSS. From that reference:

- ``nleg`` pulls 0.5 uA out of the PMOS diode ``pdio``, which gives the gate voltage of the tail (four times the diode, 2 uA),
- ``pleg`` copies half of that into the long NMOS diode ``ncb``, which gives the NMOS cascode voltage (vcn),
- ``nlegb`` pulls half the unit current out of the long PMOS diode ``pcb``, which gives the PMOS cascode voltage (vcp).

The vbp leg is deliberately not cascoded. With a cascode on vcn there, the bias had a second stable state with vcn near 0 V and no current anywhere: vcn needs vbp, which needed vcn. The extracted cell fell into it at slow_cold (the gain deck found a dead OTA at -127 dB), and a supply ramp from 0 V settled there at both ramp rates tried (1 us and 1 ms, slow_cold, schematic). Without that cascode every leg hangs off IBIAS, and the test that ramps VDD from 0 V with all nodes discharged, fast (1 us) and slow (1 ms), finds the working state (vcn 1.06 V and 6.5 uA from VDD at slow_cold). The same test runs on the position OTA of six cores (see below).

The sinks fold 1.21 times the tail current (2.50 against 2.07 uA at tt, 1.208 to 1.216 over the three corners in the .op of ``benches/ota_margins.py``), so a full slew in either direction leaves the folding branch on the losing side with I_sink - I_tail, 0.43 to 0.45 uA, and the cascodes never cut off. The slew rate is set by the tail in both directions.

Position OTAs
-------------

A position OTA of N cores is rendered from the unit's template with every core device (input pair, tail, folding sinks, both cascodes and the mirror) drawn with N times the unit's fingers, at the unit's finger width and length. The local bias (nref, nrefc, nleg, pdio, pleg, ncb, nlegb, pcb) is drawn once. The sinks mirror nref and the tail mirrors pdio, so the one unit current at IBIAS sets N times the unit's current in the core, at the unit's current density in every device.

We chose a sizing parameter of one template over N abutted core cells beside one bias cell. Fingers times N keeps the current density exact, since every finger is the unit's finger, and leaves one device of each kind in the schematic, so a transient of a position costs what the unit's does. The input pair stays one pair of four blocks in the order ABBA with a common centroid (section Layout), while abutted cores would break it into N separate pairs with their own gradients. One template and one layout generator serve every N, and ``hoybq_ota`` keeps its devices, layout and LEF exactly. The price is the cell's shape, which grows in width only (below). Abutted cores would have allowed stacking in two tiers, and the layout generator can take that on if a section's floorplan needs a squarer cell.

.. list-table:: Position OTA cells (``make`` builds each, signoff judges each)
   :header-rows: 1

   * - cell
     - cores
     - input pair
     - devices (schematic / extracted)
     - size (um)
     - area (um²)
     - positions
   * - hoybq_ota
     - 1
     - 40 / 1 um, 8 fingers
     - 19 / 78
     - 107.1 × 27.8
     - 2973
     - hold, s1.1, s4.1, s4.2
   * - hoybq_ota_x2
     - 2
     - 80 / 1 um, 16 fingers
     - 19 / 148
     - 207.7 × 27.8
     - 5765
     - s1.2, s2.1
   * - hoybq_ota_x3
     - 3
     - 120 / 1 um, 24 fingers
     - 19 / 218
     - 308.2 × 27.8
     - 8556
     - s3.1
   * - hoybq_ota_x4
     - 4
     - 160 / 1 um, 32 fingers
     - 19 / 288
     - 408.8 × 27.8
     - 11348
     - s2.2
   * - hoybq_ota_x6
     - 6
     - 240 / 1 um, 48 fingers
     - 19 / 428
     - 609.9 × 27.8
     - 16931
     - s3.2

The areas are signoff's LVS figures (CELL.area_um2), the extracted device counts those of ``signoff extract signoff/hoybq.toml CELL``, where Magic gives every finger a device of its own.

Each position OTA draws N core currents and one bias leg's, which includes the unit current that the tree sources into IBIAS. The ota bench prints the supply current (idd_ua, the operating point's current from VDD with IBIAS drawn from VDD too), and the core and leg currents follow from the cells of one and six cores. In the signoff run of 24 December 2026 on the extracted cells, the unit drew 6.539, 6.535 and 6.545 uA and six cores 31.573, 31.560 and 31.602 uA at tt, slow_cold and fast_hot, so a core takes 5.007, 5.005 and 5.011 uA and the bias leg 1.532, 1.530 and 1.534 uA. The cells of two, three and four cores drew 11.546, 16.553 and 21.559 uA at tt, within 2 nA of 1.532 + N · 5.007. The allocation reads the fast_hot pair from ``design/ota_unit.toml``. As a hand check, ``benches/ota.py --cell CELL --corner CORNER --hand`` adds up the drain currents of the core's PMOS sources (tail and both mirror devices) and of the bias leg's PMOS devices (pdio, pleg, pcb) plus the unit current from the schematic's operating point. At tt it gives 5.007 and 1.532 uA for the unit and 30.040 and 1.532 uA for six cores, which sum to the simulated 6.539 and 31.573 uA.

The vbp leg keeps the unit's protection against the zero-current state, because it is the unit's leg and still hangs off IBIAS alone. ``test_bias_leaves_the_zero_state`` ramps VDD, IBIAS's source and VCM from 0 V with every node discharged, in 1 us and in 1 ms, at slow_cold on the schematic, for the unit and for six cores. 200 us after the ramp the six cores sit at vcn = 1.058 V with OUT at 1.500 V and draw 31.39 uA after the fast ramp and 31.56 uA after the slow one, and the unit 6.535 uA after both.

Ports
-----

Every position OTA has the unit's ports, in the same order.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - INP
     - input
     - non-inverting input
   * - INN
     - input
     - inverting input
   * - OUT
     - output
     - single-ended output
   * - IBIAS
     - input
     - unit current, 0.5 uA sourced into the pin
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground and substrate

Sizes
-----

The sizes are in ``design/sizing.toml``, hand-written for this first version. The input pair is wide (40/1 um) to reach a high gm/Id and to keep its flicker noise down. Sinks and mirror devices are long (8 um) and narrow, so their gm, and with it their share of the noise, stays low. The cascode bias diodes are long (12 um and 8 um) to put the sinks and mirror devices just above saturation, which sets the swing.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W/L (um)
     - fingers
     - current (uA, tt)
   * - in_p, in_n
     - pmos
     - 40 / 1
     - 8
     - 1.03
   * - tail
     - pmos
     - 8 / 4
     - 4
     - 2.07
   * - sink_l, sink_r
     - nmos
     - 10 / 8
     - 5
     - 2.50
   * - ncas_l, ncas_r
     - nmos
     - 12 / 2
     - 6
     - 1.47
   * - pcas_l, pcas_r
     - pmos
     - 16 / 1
     - 8
     - 1.47
   * - mir_l, mir_r
     - pmos
     - 12 / 8
     - 6
     - 1.47
   * - nref, nleg
     - nmos
     - 2 / 8
     - 1
     - 0.50, 0.52
   * - nrefc
     - nmos
     - 2 / 1
     - 1
     - 0.50
   * - pdio
     - pmos
     - 2 / 4
     - 1
     - 0.52
   * - pleg / ncb
     - pmos / nmos
     - 1 / 4, 0.5 / 12
     - 1
     - 0.27
   * - nlegb / pcb
     - nmos / pmos
     - 1 / 8, 0.5 / 8
     - 1
     - 0.24

The unit draws 6.5 uA at every corner, the 0.5 uA of IBIAS included.

With OUT at VCM the folding sinks sit only 74 to 83 mV above their saturation voltage, the thinnest margin in the signal path, and the mirror devices 118 to 147 mV. The sinks' Vds is the floor under ncas_r, so the low swing edge is the sinks' saturation voltage plus this margin plus the saturation voltage of ncas_r. With OUT moved to 0.4 V it is ncas_r that reaches the edge of saturation (-8, +2 and -40 mV at tt, slow_cold and fast_hot), while the sinks keep 65 to 75 mV. The table gives Vds - Vdsat with OUT at VCM, where Vdsat is the PSP model's own saturation voltage (vdss), for the lesser device of each pair. It comes from ``benches/ota_margins.py`` on the schematic, which prints every device at VCM and at 0.4 V.

.. list-table::
   :header-rows: 1

   * - devices
     - tt (mV)
     - slow_cold (mV)
     - fast_hot (mV)
   * - in_p, in_n
     - 2168
     - 2054
     - 2228
   * - tail
     - 524
     - 361
     - 705
   * - sink_l, sink_r
     - 78
     - 81
     - 74
   * - ncas_l, ncas_r
     - 1237
     - 1098
     - 1353
   * - pcas_l, pcas_r
     - 461
     - 562
     - 299
   * - mir_l, mir_r
     - 127
     - 118
     - 146

Layout
------

``layout/hoybq_ota.py`` draws every position OTA from the same sizing file and takes its wiring from the rendered netlist (``-rd cell=hoybq_ota_xN`` picks the cell). Every device is an IHP PCell (nmosHV, pmosHV). The two NMOS rows share a routing channel, and so do the two PMOS rows inside one n-well. The input pair is drawn as four blocks side by side in the upper PMOS row, in_p, in_n, in_n and in_p from left to right (ABBA). Each block is one PCell of half its device's fingers, 4N fingers and 20N um of width for N cores, so the two halves share a centroid along the row, but their fingers are not interleaved within a block. The OTA layout issue redraws the pair. Core devices grow in finger count, so the rows grow in width while the height stays 27.8 um. The cell sits in a closed p+ ring on VSS, and the n-well in a closed n+ ring on VDD. Ports are labelled on metal in the top cell, with INP, INN and IBIAS reaching the left edge and OUT the right edge. The LEF of each cell (``lef/``) gives these pins and the cell's size.

Performance
-----------

The ota bench (``benches/ota.py``, ``--cell hoybq_ota_xN`` for N cores) closes a unity-feedback loop through 10^13 H with 1 F from INN to ground. The loop sets the operating point at DC and is open above a few uHz, so the gain at 0.1 Hz is the open-loop DC gain. Phase margin and unity-gain frequency come from the same loop with 10 pF on OUT. The swing is taken from 71 such operating points, with a DC shift in the loop that moves OUT while the inputs stay at VCM. It is the output range over which the open-loop gain stays at or above 60 dB, the limit of the ota_gain row. The slew rates are the 20 to 80 % slopes of a 1 V step in unity gain into 20 pF, and the lowest folding-branch current is read from 0 V probes in series with the NMOS cascodes while OUT is between 10 and 90 % of its step.

The tables give the figures that the ota benches printed in ``signoff run signoff/hoybq.toml --only spec`` of 24 December 2026, on the extracted cells as Magic gives them (every finger a device). Since then the benches of two or more cores merge parallel fingers first (see Simulation cost), which moves none of these figures by more than the last digit given, except the lowest folding-branch current. The column of four cores comes from the signoff run that added the cell (24 December 2026), with its bench merged.

.. list-table:: tt
   :header-rows: 1

   * - figure
     - hoybq_ota
     - hoybq_ota_x2
     - hoybq_ota_x3
     - hoybq_ota_x4
     - hoybq_ota_x6
   * - DC gain (dB)
     - 90.5
     - 90.5
     - 90.5
     - 90.5
     - 90.5
   * - unity-gain frequency, 10 pF (kHz)
     - 368
     - 721
     - 1051
     - 1356
     - 1899
   * - phase margin, 10 pF (deg)
     - 85.2
     - 80.8
     - 77.1
     - 74.0
     - 69.3
   * - swing low (V)
     - 0.377
     - 0.377
     - 0.377
     - 0.377
     - 0.377
   * - swing high (V)
     - 2.945
     - 2.945
     - 2.945
     - 2.945
     - 2.945
   * - input noise at 1 kHz (nV/√Hz)
     - 149
     - 105
     - 86
     - 74
     - 61
   * - input noise, 0.3 to 3.4 kHz (uVrms)
     - 7.46
     - 5.28
     - 4.31
     - 3.74
     - 3.05
   * - slew rising, 20 pF (V/us)
     - 0.102
     - 0.203
     - 0.303
     - 0.401
     - 0.594
   * - slew falling, 20 pF (V/us)
     - 0.102
     - 0.204
     - 0.304
     - 0.404
     - 0.603
   * - lowest folding-branch current (uA)
     - 0.41
     - 0.83
     - 1.27
     - 1.58
     - 2.11
   * - supply current (uA)
     - 6.54
     - 11.55
     - 16.55
     - 21.56
     - 31.57

.. list-table:: slow_cold
   :header-rows: 1

   * - figure
     - hoybq_ota
     - hoybq_ota_x2
     - hoybq_ota_x3
     - hoybq_ota_x4
     - hoybq_ota_x6
   * - DC gain (dB)
     - 90.7
     - 90.7
     - 90.7
     - 90.7
     - 90.7
   * - unity-gain frequency, 10 pF (kHz)
     - 389
     - 762
     - 1112
     - 1435
     - 2010
   * - phase margin, 10 pF (deg)
     - 85.2
     - 80.8
     - 77.1
     - 74.0
     - 69.3
   * - swing low (V)
     - 0.365
     - 0.365
     - 0.365
     - 0.365
     - 0.365
   * - swing high (V)
     - 2.690
     - 2.690
     - 2.690
     - 2.690
     - 2.690
   * - input noise at 1 kHz (nV/√Hz)
     - 143
     - 101
     - 83
     - 72
     - 59
   * - input noise, 0.3 to 3.4 kHz (uVrms)
     - 7.19
     - 5.08
     - 4.15
     - 3.60
     - 2.93
   * - slew rising, 20 pF (V/us)
     - 0.102
     - 0.202
     - 0.302
     - 0.400
     - 0.592
   * - slew falling, 20 pF (V/us)
     - 0.102
     - 0.203
     - 0.303
     - 0.402
     - 0.601
   * - lowest folding-branch current (uA)
     - 0.44
     - 0.82
     - 1.20
     - 1.54
     - 2.12
   * - supply current (uA)
     - 6.54
     - 11.54
     - 16.55
     - 21.55
     - 31.56

.. list-table:: fast_hot
   :header-rows: 1

   * - figure
     - hoybq_ota
     - hoybq_ota_x2
     - hoybq_ota_x3
     - hoybq_ota_x4
     - hoybq_ota_x6
   * - DC gain (dB)
     - 89.5
     - 89.5
     - 89.5
     - 89.5
     - 89.5
   * - unity-gain frequency, 10 pF (kHz)
     - 322
     - 632
     - 922
     - 1190
     - 1668
   * - phase margin, 10 pF (deg)
     - 85.3
     - 81.0
     - 77.2
     - 74.1
     - 69.5
   * - swing low (V)
     - 0.410
     - 0.410
     - 0.410
     - 0.410
     - 0.410
   * - swing high (V)
     - 3.110
     - 3.110
     - 3.110
     - 3.110
     - 3.110
   * - input noise at 1 kHz (nV/√Hz)
     - 164
     - 116
     - 95
     - 82
     - 67
   * - input noise, 0.3 to 3.4 kHz (uVrms)
     - 8.24
     - 5.83
     - 4.76
     - 4.13
     - 3.37
   * - slew rising, 20 pF (V/us)
     - 0.102
     - 0.204
     - 0.304
     - 0.403
     - 0.596
   * - slew falling, 20 pF (V/us)
     - 0.102
     - 0.204
     - 0.304
     - 0.404
     - 0.604
   * - lowest folding-branch current (uA)
     - 0.40
     - 0.81
     - 1.23
     - 1.59
     - 2.12
   * - supply current (uA)
     - 6.54
     - 11.56
     - 16.57
     - 21.58
     - 31.60

Gain and swing are the same for every N to the digits given, and the swing's edges agree to 1 uV, because every finger runs at the unit's current density. The noise density falls as 1/√N (60.7 against 148.7/√6 = 60.7 nV/√Hz at tt). The slew rate grows nearly as N (0.594 V/us for six cores against 6 · 0.102 = 0.612 V/us), and the lowest folding-branch current to 2.11 uA, 85 % of six times the unit's 0.41 uA, which is still far from cutting off a cascode. The unity-gain frequency into 10 pF grows a little less than N, 1.90 MHz for six cores against 6 · 368 kHz = 2.21 MHz, because each core also brings its own output capacitance. From the schematic's operating point, gm of the six-core input device gives gm/(2π · 10 pF) = 2242 kHz, exactly 6.0 times the unit's 373.7 kHz, and the simulated 1932 kHz on the schematic implies about 1.6 pF of the cell's own on OUT (``benches/ota_margins.py --cell hoybq_ota_x6 --corner tt``).

At slow_cold (3.0 V) the swing reaches 0.37 to 2.69 V, which holds the 0.4 to 2.6 V that the plan asks for at 3.0 V. Outside CI the schematic of the unit was also run at 3.0 V and 85 °C with ff and with ss transistors (``benches/ota.py --process ff --temp 85 --vdd 3.0``, and ``ss``). There the low edge is 0.41 and 0.42 V, 10 to 20 mV short of 0.4 V. The gain and the high edge (2.62 V and more) hold. The crossings run of the whole macro will repeat this on the extracted cells.

Stability at the positions' loads
---------------------------------

The OTA has no compensation capacitor, and the load sets the dominant pole, so the phase margin is lowest into small loads and strong feedback. The loop crosses over near beta · gm / (2π C_L), so the loop sees a load of C_L / beta. For each cell, the ota bench reads the loop gain beta · A into the least and the most of these loads among the positions that use that N, over both phases (``--capacitors``, by default ``design/capacitors.toml``, whose c_load_pf and beta_phase give the load and beta of each phase from the sections' branch table, see the capacitor design note, section OTA positions). The table gives the phase margin and the crossover of beta · A, from ``benches/ota.py --cell CELL --corner CORNER --netlist build/extracted/CELL.spice --merge`` on the extracted cells (signoff run of 24 December 2026 on the chain model's allocation).

.. list-table::
   :header-rows: 1

   * - cores
     - load
     - position, phase
     - C_L (pF)
     - beta
     - tt
     - slow_cold
     - fast_hot
   * - 1
     - least
     - s1.1 phase 2
     - 1.50
     - 1
     - 68.0° at 2.05 MHz
     - 67.9° at 2.17 MHz
     - 68.2° at 1.8 MHz
   * - 1
     - most
     - s4.2 phase 1
     - 13.77
     - 0.606
     - 87.9° at 163 kHz
     - 87.9° at 172 kHz
     - 87.9° at 143 kHz
   * - 2
     - least
     - s2.1 phase 2
     - 5.76
     - 1
     - 75.5° at 1.2 MHz
     - 75.5° at 1.27 MHz
     - 75.7° at 1.05 MHz
   * - 2
     - most
     - s1.2 phase 1
     - 14.14
     - 0.366
     - 87.5° at 191 kHz
     - 87.5° at 202 kHz
     - 87.5° at 168 kHz
   * - 3
     - least
     - s3.1 phase 1
     - 7.74
     - 0.717
     - 77.9° at 979 kHz
     - 77.9° at 1.03 MHz
     - 78.0° at 859 kHz
   * - 3
     - most
     - s3.1 phase 2
     - 14.72
     - 1
     - 80.7° at 734 kHz
     - 80.7° at 776 kHz
     - 80.8° at 644 kHz
   * - 4
     - least
     - s2.2 phase 2
     - 21.31
     - 0.902
     - 82.2° at 615 kHz
     - 82.2° at 650 kHz
     - 82.3° at 540 kHz
   * - 4
     - most
     - s2.2 phase 1
     - 36.59
     - 0.607
     - 86.8° at 245 kHz
     - 86.8° at 259 kHz
     - 86.9° at 215 kHz
   * - 6
     - least
     - s3.2 phase 2
     - 4.60
     - 1
     - 62.1° at 3.38 MHz
     - 62.0° at 3.57 MHz
     - 62.4° at 2.97 MHz
   * - 6
     - most
     - s3.2 phase 1
     - 27.74
     - 0.239
     - 87.5° at 191 kHz
     - 87.5° at 202 kHz
     - 87.6° at 167 kHz

Every cell keeps 62.0° or more at every corner. The least is six cores at s3.2 in phase 2, where only the band-pass's L (4.60 pF) hangs on the output and B is alone on the virtual ground. The unit keeps 68° at s1.1 in phase 2, where V1 charges A (1.50 pF) with D alone in feedback.

For the unit and six cores into fixed loads, ``benches/ota_margins.py --cell CELL --netlist build/extracted/CELL.spice --stability-only`` gives:

.. list-table::
   :header-rows: 1

   * - cores
     - load (pF)
     - tt
     - slow_cold
     - fast_hot
   * - 1
     - 0.1
     - 60.1° at 12.7 MHz
     - 59.5° at 13.4 MHz
     - 60.9° at 11.2 MHz
   * - 1
     - 0.5
     - 59.6° at 4.44 MHz
     - 59.4° at 4.7 MHz
     - 59.9° at 3.91 MHz
   * - 1
     - 1
     - 63.9° at 2.77 MHz
     - 63.8° at 2.94 MHz
     - 64.1° at 2.44 MHz
   * - 1
     - 2
     - 71.3° at 1.63 MHz
     - 71.3° at 1.73 MHz
     - 71.5° at 1.43 MHz
   * - 1
     - 10
     - 85.2° at 368 kHz
     - 85.2° at 389 kHz
     - 85.3° at 322 kHz
   * - 6
     - 0.1
     - 48.8° at 38.9 MHz
     - 47.9° at 40.6 MHz
     - 50.2° at 34.7 MHz
   * - 6
     - 0.5
     - 60.8° at 15.3 MHz
     - 60.1° at 16.1 MHz
     - 61.6° at 13.5 MHz
   * - 6
     - 1
     - 60.1° at 9.45 MHz
     - 59.7° at 9.98 MHz
     - 60.7° at 8.33 MHz
   * - 6
     - 2
     - 59.1° at 5.91 MHz
     - 58.8° at 6.25 MHz
     - 59.5° at 5.2 MHz
   * - 6
     - 10
     - 69.3° at 1.9 MHz
     - 69.3° at 2.01 MHz
     - 69.5° at 1.67 MHz

Six cores into 0.1 pF keep 48 to 50°, the least of the table. On the schematic every margin of the unit is 0.2 to 1.4° higher. In the same runs the open-loop phase of the unit is already about -117° at 3 MHz at tt, whatever the load.

Hand checks
-----------

The DC gain was compared with gm·ro from the operating point of the schematic, A = gm_in · (R_up || R_down), where each side is a cascode, R = (1 + (gm + gmb)·ro_cascode)·R_below + ro_cascode. ``benches/ota.py --corner CORNER --hand`` prints both for the schematic, and the test ``test_simulated_gain_agrees_with_gm_ro`` repeats the comparison at tt with a 3 dB tolerance.

.. list-table::
   :header-rows: 1

   * - corner
     - gm·ro (dB)
     - simulated (dB)
   * - tt
     - 90.66
     - 90.53
   * - slow_cold
     - 90.72
     - 90.66
   * - fast_hot
     - 89.92
     - 89.54

The slew rate of 0.102 V/us matches I_tail/C = 2.07 uA / 20 pF = 0.103 V/us, and the lowest folding-branch current of 0.40 to 0.44 uA matches I_sink - I_tail = 2.50 - 2.07 = 0.43 uA.

The unity-gain frequency into 10 pF matches gm/(2πC) of the input device from the operating point: 374 against 369 kHz at tt, 395 against 390 kHz at slow_cold and 328 against 323 kHz at fast_hot (``benches/ota_margins.py`` on the schematic prints ``hand_ugf_1x_10pf_khz`` beside ``ugf_1x_10pf_khz``). The test ``test_ugf_into_10_pf_agrees_with_gm_over_c`` repeats this at tt with a 25 % tolerance, and ``test_phase_margin_of_a_known_two_pole_response`` checks the margin reading against 51.8° by hand.

Noise
-----

The bench also runs .noise in the same loop and prints the input-referred density at 1 kHz and its rms over 0.3 to 3.4 kHz. At fast_hot these are 164 nV/√Hz and 8.2 uVrms on the extracted cell (table above). Flicker noise dominates the band. The ngspice noise summary of the schematic at fast_hot (``noise v(out) Vcm dec 10 300 3400 1`` on the bench's loop, run once outside CI) gives the sinks 47 % of the in-band output noise power, the input pair 44 % and the mirror 9 %. Longer sinks and a larger input pair are the levers when the filter's noise budget is set.

N cores divide the input-referred noise power by N: 0.3 to 3.4 kHz, six cores read 3.05 uVrms at tt against 7.46/√6 = 3.05 uVrms, two cores 5.28 against 5.28, and three 4.31 against 4.31 (tables above).

Simulation cost
---------------

For the CI time budget, ``benches/sc_integrator.py`` runs the OTA in a damped switched-capacitor integrator (1 pF sampling, 4 pF integrating, 0.5 pF damping, transmission-gate switches, 32 kHz clock in two equal phases, a 0.3 V sine of 1 kHz at the input) for 20 and for 120 clock periods, and takes the CPU time per period from the difference, so the operating point and start-up are left out. Every capacitor node starts at VCM through .ic. Without it all switches are open at t = 0, and the operating point falls back to a transient one that depends on the tolerances under test and leaves an offset that takes about 100 periods to decay. The figures below were taken with non-overlap gaps of 0.5 us. The bench now takes the macro's gap and edges from ``design/clock.toml`` (0.2 us and 20 ns), and its period from the specification's clock.

The cost only means something at a known accuracy. The bench therefore runs the 120 periods once more at a tight reference setting (reltol 1e-6, maxstep 20 ns) and reads OUT 10 ns before the end of every integrating phase. The phase-end error is the largest difference from the reference after the first five periods. It is also given as a percentage of the step, the largest change of the reference's phase-end output from one period to the next (63.2 mV in this deck). At the bench's default setting (reltol 1e-3, which is the ngspice default, maxstep 200 ns, tstep 50 ns) the phase-end output is about 0.4 mV off, because the current that Newton leaves unconverged ends up as charge on the integrating node. The bench's accurate setting (reltol 1e-5, maxstep 750 ns, tstep 50 ns) keeps the error under 0.01 % of the step for 1.8 times the CPU time. All figures are from one core at tt. The schematic is rendered from the sizing, and the extracted netlist comes from ``signoff extract signoff/hoybq.toml hoybq_ota``.

.. list-table::
   :header-rows: 1

   * - OTA netlist
     - PSP instances
     - setting
     - CPU per period (ms)
     - phase-end error (uV)
     - error (% of step)
   * - schematic
     - 19 + 16 in switches
     - accurate
     - 128
     - 4.0
     - 0.0064
   * - extracted (Magic, capacitance only)
     - 78 + 16 in switches
     - accurate
     - 356
     - 3.0
     - 0.0047
   * - schematic
     - 19 + 16 in switches
     - default
     - 72
     - 406
     - 0.64
   * - extracted (Magic, capacitance only)
     - 78 + 16 in switches
     - default
     - 200
     - 340
     - 0.54

The rows come from ``benches/sc_integrator.py --setting accurate`` and ``--setting default``, with ``--netlist build/extracted/hoybq_ota.spice`` for the extracted cell. The search for the accurate setting ran on the schematic with ``benches/sc_integrator.py --reltol R --maxstep S`` (tstep 50 ns):

.. list-table::
   :header-rows: 1

   * - reltol
     - maxstep
     - CPU per period (ms)
     - phase-end error (uV)
     - error (% of step)
   * - 1e-3
     - 200 ns
     - 72
     - 406
     - 0.64
   * - 2e-5
     - 500 ns
     - 115
     - 12.9
     - 0.020
   * - 1e-5
     - 1 us
     - 129
     - 6.6
     - 0.0105
   * - 1e-5
     - 750 ns
     - 128
     - 4.0
     - 0.0064
   * - 1e-5
     - 500 ns
     - 133
     - 2.9
     - 0.0046
   * - 5e-6
     - 1 us
     - 150
     - 2.4
     - 0.0039

Note that reltol 1e-5 with maxstep 1 us lands just above 0.01 %, while 750 ns costs no more and stays well under it. Repeated runs of the same setting gave CPU times within 1 % of each other. The reference itself is good to about 1.6 uV, the difference that a still tighter run (``benches/sc_integrator.py --reltol 1e-7 --maxstep 10e-9 --tstep 10e-9``, 1.27 s per period) shows against it.

Merged parallel devices
~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts every finger as a device of its own, so the extracted unit has 78 PSP instances instead of 19 and the cell of six cores 428. ``hoybq.simulation.merge`` merges exactly parallel devices back into one, as the kit's LVS does: devices of one subcircuit with the same model, gate and bulk, the same pair of drain and source nodes in either order, the same length and the same finger width become one device with the summed width and fingers. Junction areas and perimeters are summed onto the node that each sits on, so a finger drawn with drain and source swapped adds its ad to the merged as. Every extracted cell comes back with the schematic's 19 devices and finger counts, and a schematic comes back unchanged. ``benches/ota.py --merge`` and ``benches/sc_integrator.py --merge`` simulate the merged netlist, and ``python -m hoybq.simulation.merge IN OUT`` writes one. The tests check the sums, every kind of device that must not merge, and the operating-point current and off-state drain capacitance of a four-finger case merged and unmerged within 1e-6.

The merge is exact at DC and for the junctions, but not quite for the gate. The kit's model gives every device one gate contact resistance (rgo, 35 Ω) whatever its finger count, so a merged device has more gate resistance than its fingers in parallel, and so does the schematic's, which draws each core device as one instance with ng fingers. A check of ours on a single device (not a committed test) found the drain's small-signal admittance 3.5 % higher at 100 MHz with 4 fingers merged, and 53 % higher with 48, far above the unity-gain frequencies here.

On the extracted cell of six cores, merging moves the ota bench's figures by much less than their margins. The unmerged figures are from the signoff run of 24 December 2026, and the merged ones from ``benches/ota.py --cell hoybq_ota_x6 --corner CORNER --netlist build/extracted/hoybq_ota_x6.spice --merge`` on the same extraction.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, unmerged / merged
     - slow_cold, unmerged / merged
     - fast_hot, unmerged / merged
   * - DC gain (dB)
     - 90.5316 / 90.5315
     - 90.6562 / 90.6562
     - 89.5443 / 89.5441
   * - unity-gain frequency, 10 pF (kHz)
     - 1899.3 / 1898.1
     - 2010.3 / 2008.9
     - 1668.2 / 1667.1
   * - phase margin, 10 pF (deg)
     - 69.27 / 69.38
     - 69.25 / 69.36
     - 69.51 / 69.61
   * - phase margin, 3.97 pF with beta 1 (deg)
     - 60.99 / 61.27
     - 60.82 / 61.11
     - 61.31 / 61.57
   * - input noise, 0.3 to 3.4 kHz (uVrms)
     - 3.047 / 3.052
     - 2.935 / 2.940
     - 3.365 / 3.372
   * - lowest folding-branch current (uA)
     - 2.110 / 2.157
     - 2.117 / 2.217
     - 2.117 / 2.247

The DC gain moves by at most 0.0002 dB against its 29.5 dB of margin over the 60 dB row, and the unity-gain frequency by 0.07 %. The lowest folding-branch current moves by 2 to 6 %, here and on the cells of one to three cores, because it is the least sample of a transient waveform and follows the simulator's time points, and it stays far from zero. So signoff runs the benches of two or more cores merged (each takes 14 to 15 s of CPU a corner merged). Unmerged, the swing sweep alone of six cores takes about 4.5 s an operating point at slow_cold, where every one of its 71 points needs gmin stepping, and the signoff run of 24 December spent 704 s on its spec group on four cores.

In the SC integrator (``benches/sc_integrator.py --cell CELL --netlist build/extracted/CELL.spice --setting accurate --compare-merge``, tt, one core each, runs of 24 December 2026), merging cuts the cost of six cores by 16 times:

.. list-table::
   :header-rows: 1

   * - cell, extracted
     - PSP instances, unmerged / merged
     - CPU per period, unmerged (ms)
     - CPU per period, merged (ms)
     - phase-end difference, merged against unmerged (uV)
     - (% of step)
   * - hoybq_ota
     - 78 / 19
     - 286
     - 111
     - 3.3
     - 0.0053
   * - hoybq_ota_x6
     - 428 / 19
     - 1836
     - 114
     - 6.2
     - 0.0099

Both use the bench's switches and capacitors, whatever the cell, and the unmerged run at the reference setting as reference. On the machine of these runs the unmerged unit costs 286 ms a period, where the table above, from an earlier machine, gives 356 ms. The cell of one core ran 20 and 120 periods, six cores 20 and 100, so that the unmerged reference of six cores took 15 minutes. Against that reference the unmerged runs read 3.0 and 3.7 uV and the merged ones 3.8 and 7.8 uV (0.0124 % of the 63.2 mV step for six cores, just past the 0.01 % that the accurate setting was chosen for). The merged and unmerged references differ by 5.8 uV themselves, so the difference lies in the netlists and not in the time steps, most likely in the gate resistance above. It is a tenth of the 0.1 % at which the allocation settles each position, and about a sixth of the 0.05 to 0.08 % that the settling share of the error budget probably needs, so merged netlists serve the filter's transients. A bench whose figure needs better than 0.02 % of the step must run unmerged or be checked against an unmerged run.
